"""Liberty for each corner from the characteriser's JSON in build/char.

    python3 -m limber.liberty OUT_FOLDER [CORNER ...]     limber_CORNER.lib, every corner of the limits by default
"""

import json
import sys
from pathlib import Path

from . import layouts
from . import rules as r
from .char import boolean, corners, engine

GENERATOR = "limber/liberty.py"
POWER_PINS = (("VPWR", "primary_power", "VPB"), ("VGND", "primary_ground", "VNB"),
              ("VPB", "nwell", None), ("VNB", "pwell", None))


class LibertyError(ValueError):
    pass


def number(value):
    return f"{value:.6g}"


def row(values):
    return '"' + ", ".join(number(v) for v in values) + '"'


def area_um2(cell):
    if cell not in layouts.SITES:
        raise LibertyError(f"no layout generator for {cell}, so no area")
    return layouts.SITES[cell] * r.SITE_WIDTH * r.CELL_HEIGHT / 1e6


def load(corner, cells=None, char=engine.CHAR):
    char = Path(char)
    names = cells
    if not names and char.is_dir():
        names = sorted(path.name for path in char.iterdir() if (path / f"{corner}.json").is_file())
    if not names:
        raise LibertyError(f"no characterised cell for {corner} in {char}")
    results = []
    for name in names:
        path = char / name / f"{corner}.json"
        if not path.is_file():
            raise LibertyError(f"{name} has no characterisation at {corner} ({path})")
        try:
            result = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise LibertyError(f"{path}: {error}") from None
        for key in ("cell", "corner", "thresholds", "index", "inputs", "outputs", "arcs", "leakage"):
            if key not in result:
                raise LibertyError(f"{path} has no '{key}'")
        if result["corner"]["name"] != corner or result["cell"] != name:
            raise LibertyError(f"{path} holds {result['cell']} at {result['corner']['name']}")
        results.append(result)
    first = results[0]
    for result in results[1:]:
        for key in ("corner", "thresholds", "index"):
            if key == "index":
                same = result[key]["slew_ns"] == first[key]["slew_ns"]
            else:
                same = result[key] == first[key]
            if not same:
                raise LibertyError(f"{result['cell']} and {first['cell']} differ in {key}")
    return results


def table(lines, indent, name, template, slews, loads, values):
    pad = " " * indent
    lines.append(f"{pad}{name} ({template}) {{")
    lines.append(f"{pad}  index_1 ({row(slews)});")
    lines.append(f"{pad}  index_2 ({row(loads)});")
    lines.append(f"{pad}  values ( \\")
    lines.append(",\\\n".join(f"{pad}    {row(values_row)}" for values_row in values) + ");")
    lines.append(f"{pad}}}")


def cell_group(result, lines):
    name = result["cell"]
    slews = result["index"]["slew_ns"]
    loads = result["index"]["load_pf"]
    leakage = result["leakage"]
    lines.append(f"  cell ({name}) {{")
    lines.append(f"    area : {number(area_um2(name))};")
    lines.append(f"    cell_leakage_power : {number(sum(s['power_nw'] for s in leakage) / len(leakage))};")
    for state in leakage:
        lines.append(f'    leakage_power () {{ when : "{state["when"]}"; value : {number(state["power_nw"])}; }}')
    for pin, kind, bias in POWER_PINS:
        lines.append(f"    pg_pin ({pin}) {{")
        lines.append(f"      pg_type : {kind};")
        lines.append(f"      voltage_name : {pin};")
        if bias:
            lines.append(f"      related_bias_pin : {bias};")
        else:
            lines.append("      physical_connection : device_layer;")
        lines.append("    }")
    if "ff" in result:
        flop_pins(result, lines)
        lines.append("  }")
        return
    for pin, caps in result["inputs"].items():
        input_pin_head(lines, pin, caps, slews[-1])
        lines.append("    }")
    for output, info in result["outputs"].items():
        function = boolean.to_liberty(boolean.parse(info["function"]))
        lines += [f"    pin ({output}) {{", "      direction : output;",
                  f'      function : "{function}";',
                  f"      max_capacitance : {number(info['max_capacitance_pf'])};",
                  "      related_power_pin : VPWR;", "      related_ground_pin : VGND;"]
        for arc in (a for a in result["arcs"] if a["output"] == output):
            lines.append("      timing () {")
            lines.append(f'        related_pin : "{arc["pin"]}";')
            lines.append(f"        timing_sense : {arc['sense']};")
            lines.append("        timing_type : combinational;")
            if arc["when"]:
                lines.append(f'        when : "{arc["when"]}";')
                lines.append(f'        sdf_cond : "{arc["when"]}";')
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                table(lines, 8, kind, "delay_template", slews, loads, arc[kind])
            lines.append("      }")
        for arc in (a for a in result["arcs"] if a["output"] == output):
            lines.append("      internal_power () {")
            lines.append(f'        related_pin : "{arc["pin"]}";')
            if arc["when"]:
                lines.append(f'        when : "{arc["when"]}";')
            table(lines, 8, "rise_power", "energy_template", slews, loads, arc["rise_energy_pj"])
            table(lines, 8, "fall_power", "energy_template", slews, loads, arc["fall_energy_pj"])
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")


def input_pin_head(lines, pin, caps, max_transition, clock=False):
    rise, fall = caps["rise_capacitance_pf"], caps["fall_capacitance_pf"]
    lines += [f"    pin ({pin}) {{", "      direction : input;"]
    if clock:
        lines.append("      clock : true;")
    lines += [f"      capacitance : {number((rise + fall) / 2)};",
              f"      rise_capacitance : {number(rise)};",
              f"      fall_capacitance : {number(fall)};",
              f"      max_transition : {number(max_transition)};",
              "      related_power_pin : VPWR;", "      related_ground_pin : VGND;"]


def vector(lines, indent, name, template, index, values):
    pad = " " * indent
    lines += [f"{pad}{name} ({template}) {{", f"{pad}  index_1 ({row(index)});",
              f"{pad}  values ({row(values)});", f"{pad}}}"]


def condition_lines(lines, indent, when, sdf=True):
    if when:
        lines.append(f'{" " * indent}when : "{when}";')
        if sdf:
            lines.append(f'{" " * indent}sdf_cond : "{when}";')


def both(*conditions):
    return "&".join(c for c in conditions if c)


def flop_pins(result, lines):
    """Pins of a rising-edge flip-flop, with each figure once for every state of its mode pins."""
    ff = result["ff"]
    clock, data = ff["clocked_on"], ff["next_state"]
    slews = result["index"]["slew_ns"]
    loads = result["index"]["load_pf"]
    constraint_slews = result["index"]["constraint_slew_ns"]
    modes = result["modes"]
    if not modes:
        raise LibertyError(f"{result['cell']}: no characterised mode")
    lines += ["    ff (IQ, IQN) {", f'      clocked_on : "{clock}";', f'      next_state : "{data}";', "    }"]

    input_pin_head(lines, clock, result["inputs"][clock], slews[-1], clock=True)
    for mode in modes:
        lines.append("      internal_power () {")
        condition_lines(lines, 8, mode["when"], sdf=False)
        for edge in ("rise", "fall"):
            vector(lines, 8, f"{edge}_power", "input_energy_template", slews, mode["energy"]["clock"][edge])
        lines.append("      }")
    for mode in modes:
        lines += ["      timing () {", f'        related_pin : "{clock}";', "        timing_type : min_pulse_width;"]
        condition_lines(lines, 8, mode["when"])
        for edge, kind in (("rise", "pulse_high"), ("fall", "pulse_low")):
            lines.append(f'        {edge}_constraint (scalar) {{ values ("{number(mode["pulse_width"][kind])}"); }}')
        lines.append("      }")
    lines.append("    }")

    input_pin_head(lines, data, result["inputs"][data], slews[-1])
    for mode in modes:
        for level, clock_state in ((1, clock), (0, f"!{clock}")):
            lines.append("      internal_power () {")
            condition_lines(lines, 8, both(mode["when"], clock_state), sdf=False)
            for edge in ("rise", "fall"):
                vector(lines, 8, f"{edge}_power", "input_energy_template", slews,
                       mode["energy"][f"data_clock_{level}"][edge])
            lines.append("      }")
    for kind in ("setup", "hold"):
        for mode in modes:
            lines += ["      timing () {", f'        related_pin : "{clock}";', f"        timing_type : {kind}_rising;"]
            condition_lines(lines, 8, mode["when"])
            for edge in ("rise", "fall"):
                table(lines, 8, f"{edge}_constraint", "constraint_template", constraint_slews, constraint_slews,
                      mode[kind][edge])
            lines.append("      }")
    lines.append("    }")

    if ff.get("modes"):
        mode_pin(result, lines)

    for output, info in result["outputs"].items():
        lines += [f"    pin ({output}) {{", "      direction : output;", f'      function : "{info["function"]}";',
                  f"      max_capacitance : {number(info['max_capacitance_pf'])};",
                  "      related_power_pin : VPWR;", "      related_ground_pin : VGND;"]
        for mode in modes:
            lines += ["      timing () {", f'        related_pin : "{clock}";', "        timing_sense : non_unate;",
                      "        timing_type : rising_edge;"]
            condition_lines(lines, 8, mode["when"])
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                table(lines, 8, kind, "delay_template", slews, loads, mode["clock_to_q"][kind])
            lines.append("      }")
        for mode in modes:
            lines += ["      internal_power () {", f'        related_pin : "{clock}";']
            condition_lines(lines, 8, mode["when"], sdf=False)
            table(lines, 8, "rise_power", "energy_template", slews, loads, mode["clock_to_q"]["rise_energy_pj"])
            table(lines, 8, "fall_power", "energy_template", slews, loads, mode["clock_to_q"]["fall_energy_pj"])
            lines.append("      }")
        lines.append("    }")


def mode_pin(result, lines):
    """The mode pin: capacitance, energy with CLK high and low, and setup and hold on each edge with a window."""
    ff = result["ff"]
    clock = ff["clocked_on"]
    slews = result["index"]["slew_ns"]
    info = result.get("mode_pin")
    if info is None:
        raise LibertyError(f"{result['cell']}: mode pins {', '.join(ff['modes'])} but no mode_pin results")
    pin = info.get("pin")
    if ff["modes"] != [pin] or pin not in result["inputs"]:
        raise LibertyError(f"{result['cell']}: mode_pin results are for {pin!r}, not the mode pins {ff['modes']}")
    for key in ("energy", "edges"):
        if key not in info:
            raise LibertyError(f"{result['cell']}: mode_pin results have no '{key}'")
    for name, edge in ((n, e) for n in ("clock_0", "clock_1") for e in ("rise", "fall")):
        if len(info["energy"].get(name, {}).get(edge, [])) != len(slews):
            raise LibertyError(f"{result['cell']}: {pin} has no {edge} energy at {name}")
    if set(info["edges"]) != {"rise", "fall"}:
        raise LibertyError(f"{result['cell']}: {pin} results cover edges {sorted(info['edges'])}, not rise and fall")
    input_pin_head(lines, pin, result["inputs"][pin], slews[-1])
    for name, clock_state in (("clock_1", clock), ("clock_0", f"!{clock}")):
        energy = info["energy"][name]
        lines.append("      internal_power () {")
        condition_lines(lines, 8, clock_state, sdf=False)
        for edge in ("rise", "fall"):
            vector(lines, 8, f"{edge}_power", "input_energy_template", slews, energy[edge])
        lines.append("      }")
    found = {}
    for edge in ("rise", "fall"):
        bounds = info["edges"][edge]
        setup, hold = bounds.get("setup_ns"), bounds.get("hold_ns")
        if (setup is None) != (hold is None):
            raise LibertyError(f"{result['cell']}: {pin} {edge} has a setup or a hold but not both")
        for value in (setup, hold):
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
                raise LibertyError(f"{result['cell']}: {pin} {edge} constraint {value!r} is no number")
        if setup is not None:
            found[edge] = {"setup": setup, "hold": hold}
    for kind in ("setup", "hold") if found else ():
        lines += ["      timing () {", f'        related_pin : "{clock}";', f"        timing_type : {kind}_rising;"]
        for edge, values in found.items():
            lines.append(f'        {edge}_constraint (scalar) {{ values ("{number(values[kind])}"); }}')
        lines.append("      }")
    lines.append("    }")


def write(corner_name, results):
    corner = results[0]["corner"]
    thresholds = results[0]["thresholds"]
    slews = results[0]["index"]["slew_ns"]
    loads = results[0]["index"]["load_pf"]
    vdd = corner["vdd"]
    lines = [f"/* Generated by {GENERATOR} from the characterisation in build/char; do not edit. */",
             f"library (limber_{corner_name}) {{",
             "  technology (cmos);",
             "  delay_model : table_lookup;",
             '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
             '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1nW";',
             "  capacitive_load_unit (1, pf);",
             "  nom_process : 1;", f"  nom_voltage : {number(vdd)};",
             f"  nom_temperature : {number(corner['temp'])};",
             f"  operating_conditions ({corner_name}) {{",
             "    process : 1;", f"    voltage : {number(vdd)};",
             f"    temperature : {number(corner['temp'])};", "  }",
             f"  default_operating_conditions : {corner_name};"]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : {number(thresholds['input'] * 100)};",
                  f"  output_threshold_pct_{edge} : {number(thresholds['output'] * 100)};",
                  f"  slew_lower_threshold_pct_{edge} : {number(thresholds['slew_low'] * 100)};",
                  f"  slew_upper_threshold_pct_{edge} : {number(thresholds['slew_high'] * 100)};"]
    lines += ["  slew_derate_from_library : 1;",
              f"  default_max_transition : {number(slews[-1])};",
              "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;",
              "  default_inout_pin_cap : 0;", "  default_leakage_power_density : 0;",
              "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;"]
    for pin, level in (("VPWR", vdd), ("VGND", 0), ("VPB", vdd), ("VNB", 0)):
        lines.append(f"  voltage_map ({pin}, {number(level)});")
    for kind, name in (("lu_table_template", "delay_template"), ("power_lut_template", "energy_template")):
        lines += [f"  {kind} ({name}) {{", "    variable_1 : input_net_transition;" if kind == "lu_table_template"
                  else "    variable_1 : input_transition_time;",
                  "    variable_2 : total_output_net_capacitance;",
                  f"    index_1 ({row(slews)});", f"    index_2 ({row(loads)});", "  }"]
    lines += ["  power_lut_template (input_energy_template) {", "    variable_1 : input_transition_time;",
              f"    index_1 ({row(slews)});", "  }"]
    constraint_slews = next((r["index"]["constraint_slew_ns"] for r in results if "ff" in r), None)
    if constraint_slews:
        lines += ["  lu_table_template (constraint_template) {", "    variable_1 : related_pin_transition;",
                  "    variable_2 : constrained_pin_transition;", f"    index_1 ({row(constraint_slews)});",
                  f"    index_2 ({row(constraint_slews)});", "  }"]
    for result in results:
        cell_group(result, lines)
    lines.append("}")
    return "\n".join(lines) + "\n"


def main(argv):
    if not argv:
        raise SystemExit(__doc__)
    out = Path(argv[0])
    names = argv[1:] or [corner.name for corner in corners.ci_pair()]
    out.mkdir(parents=True, exist_ok=True)
    for corner in names:
        results = load(corner)
        path = out / f"limber_{corner}.lib"
        path.write_text(write(corner, results))
        print(f"wrote {path} ({len(results)} cells)")


if __name__ == "__main__":
    main(sys.argv[1:])
