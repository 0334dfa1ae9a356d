"""Verilog models with specify delays read from a Liberty file.

    python3 -m limber.verilog LIB OUT_FOLDER
"""

import sys
from pathlib import Path

from . import libparse
from .char import boolean

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
ENTRY = (2, 2)                      # index_1 and index_2 positions of the specify delay


class VerilogError(ValueError):
    pass


def table_entry(timing, kind, entry=ENTRY):
    group = timing.one(kind)
    values = libparse.numbers(group.get("values")[0])
    i, j = entry
    if i >= len(values) or j >= len(values[i]):
        raise VerilogError(f"{kind} table is smaller than entry {entry}")
    slews = libparse.numbers(group.get("index_1")[0])[0]
    loads = libparse.numbers(group.get("index_2")[0])[0]
    return values[i][j], slews[i], loads[j]


def worst_entry(timing, entry=(0, 0)):
    """The larger of the rise and fall constraint at one table entry, as (edge, value)."""
    values = {}
    for edge in ("rise", "fall"):
        table = libparse.numbers(timing.one(f"{edge}_constraint").get("values")[0])
        i, j = entry
        if i >= len(table) or j >= len(table[i]):
            raise VerilogError(f"{edge}_constraint table is smaller than entry {entry}")
        values[edge] = table[i][j]
    edge = max(values, key=lambda name: values[name])
    return edge, values[edge]


def scalar(timing, kind):
    return libparse.numbers(timing.one(kind).get("values")[0])[0][0]


def condition_of(timing):
    if "when" not in timing.attributes:
        return ""
    return boolean.to_verilog(boolean.parse(timing.get("when")))


def mode_pin_checks(cell, clock, pin):
    """$setuphold of a mode pin's edges on the rising clock, for each edge that Liberty constrains."""
    name = pin.args[0]
    values = {}
    for timing in pin.all("timing"):
        kind = timing.get("timing_type")
        if kind not in ("setup_rising", "hold_rising") or timing.get("related_pin") != clock:
            raise VerilogError(f"{cell.args[0]}: {name} has a {kind} check on {timing.get('related_pin')}")
        for edge in ("rise", "fall"):
            if timing.all(f"{edge}_constraint"):
                values.setdefault(edge, {})[kind] = scalar(timing, f"{edge}_constraint")
    checks = []
    for edge, found in values.items():
        if set(found) != {"setup_rising", "hold_rising"}:
            raise VerilogError(f"{cell.args[0]}: {name} {edge} lacks a setup or hold check")
        checks.append(f"    $setuphold(posedge {clock}, {'posedge' if edge == 'rise' else 'negedge'} {name}, "
                      f"{found['setup_rising']:.4f}, {found['hold_rising']:.4f});")
    return checks


def flop_body(cell, outputs):
    """Behaviour and specify block of a rising-edge flip-flop."""
    ff = cell.one("ff")
    clock, data = ff.get("clocked_on"), ff.get("next_state")
    state = ff.args[0]
    lines = [f"  reg {state};", "", f"  always @(posedge {clock})",
             f"    {state} <= {boolean.to_verilog(boolean.parse(data))};", ""]
    paths, checks = [], []
    for pin in outputs:
        function = pin.get("function")
        if function != state:
            raise VerilogError(f"{cell.args[0]}: output {pin.args[0]} is '{function}', not the state {state}")
        lines.append(f"  assign {pin.args[0]} = {state};")
        for timing in pin.all("timing"):
            if timing.get("timing_type") != "rising_edge":
                raise VerilogError(f"{cell.args[0]}: {pin.args[0]} has a {timing.get('timing_type')} arc")
            rise, slew, load = table_entry(timing, "cell_rise")
            fall, _, _ = table_entry(timing, "cell_fall")
            condition = condition_of(timing)
            prefix = f"if ({condition}) " if condition else ""
            paths.append(f"    {prefix}(posedge {timing.get('related_pin')} => ({pin.args[0]} +: {data})) = "
                         f"({rise:.4f}, {fall:.4f});")
    pins = {pin.args[0]: pin for pin in cell.all("pin")}
    constraint_slew = None
    setups = {}
    for timing in pins[data].all("timing"):
        kind = timing.get("timing_type")
        if kind not in ("setup_rising", "hold_rising"):
            raise VerilogError(f"{cell.args[0]}: {data} has a {kind} check")
        setups.setdefault(condition_of(timing), {})[kind] = worst_entry(timing)[1]
        constraint_slew = libparse.numbers(timing.one("rise_constraint").get("index_1")[0])[0][0]
    for condition, values in setups.items():
        if set(values) != {"setup_rising", "hold_rising"}:
            raise VerilogError(f"{cell.args[0]}: {data} lacks a setup or hold check")
        event = f"posedge {clock}" + (f" &&& ({condition})" if condition else "")
        checks.append(f"    $setuphold({event}, {data}, {values['setup_rising']:.4f}, {values['hold_rising']:.4f});")
    for name, pin in pins.items():
        if name in (clock, data) or pin.get("direction") != "input":
            continue
        checks += mode_pin_checks(cell, clock, pin)
    for timing in pins[clock].all("timing"):
        if timing.get("timing_type") != "min_pulse_width":
            raise VerilogError(f"{cell.args[0]}: {clock} has a {timing.get('timing_type')} check")
        condition = condition_of(timing)
        for edge, kind in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
            event = f"{edge} {clock}" + (f" &&& ({condition})" if condition else "")
            checks.append(f"    $width({event}, {scalar(timing, kind):.4f});")
    if not paths or not checks:
        raise VerilogError(f"{cell.args[0]} has no clock-to-Q arc or no timing check")
    lines += ["", f"  // clock-to-Q at clock slew {slew:g} ns and load {load:g} pF; setup and hold at slew "
              f"{constraint_slew:g} ns, the later of the rise and fall constraints",
              "  specify", *paths, *checks, "  endspecify"]
    return lines


def module(cell, source):
    name = cell.args[0]
    inputs = [pin.args[0] for pin in cell.all("pin") if pin.get("direction") == "input"]
    outputs = [pin for pin in cell.all("pin") if pin.get("direction") == "output"]
    if not outputs:
        raise VerilogError(f"{name} has no output pin")
    ports = inputs + [pin.args[0] for pin in outputs]
    lines = [f"// Generated by limber/verilog.py from {source}; do not edit.",
             "`timescale 1ns / 1ps", "`celldefine",
             f"module {name} ({', '.join(ports)}",
             "`ifdef USE_POWER_PINS", f"    , {', '.join(SUPPLIES)}", "`endif", ");"]
    lines += [f"  input {pin};" for pin in inputs]
    lines += [f"  output {pin.args[0]};" for pin in outputs]
    lines += ["`ifdef USE_POWER_PINS", f"  inout {', '.join(SUPPLIES)};", "`endif", ""]
    if cell.all("ff"):
        lines += flop_body(cell, outputs)
        lines += ["endmodule", "`endcelldefine"]
        return "\n".join(lines) + "\n"
    paths = []
    for pin in outputs:
        tree = boolean.parse(pin.get("function"))
        lines.append(f"  assign {pin.args[0]} = {boolean.to_verilog(tree)};")
        for timing in pin.all("timing"):
            rise, slew, load = table_entry(timing, "cell_rise")
            fall, _, _ = table_entry(timing, "cell_fall")
            condition = ""
            if "when" in timing.attributes:
                condition = f"if ({boolean.to_verilog(boolean.parse(timing.get('when')))}) "
            paths.append(f"    {condition}({timing.get('related_pin')} => {pin.args[0]}) = "
                         f"({rise:.4f}, {fall:.4f});")
    if paths:
        lines += ["", f"  // cell_rise and cell_fall at input slew {slew:g} ns and load {load:g} pF",
                  "  specify", *paths, "  endspecify"]
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def write_all(liberty, out):
    library = libparse.read(liberty)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in library.all("cell"):
        path = out / f"{cell.args[0]}.v"
        path.write_text(module(cell, Path(liberty).as_posix()))
        written.append(path)
    if not written:
        raise VerilogError(f"{liberty} holds no cell")
    return written


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    for path in write_all(argv[0], argv[1]):
        print(f"wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1:])
