"""The datasheet: each limber cell beside the kit's cell, both measured by limber.char on the netlists of `signoff extract`.

    python3 -m limber.datasheet            runs the sweeps and cycle benches, then writes doc/datasheet.rst
    python3 -m limber.datasheet --render   rewrites doc/datasheet.rst and the plots from doc/datasheet/figures.json
"""

import argparse
import datetime
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import clocking_study, layouts, sdc
from . import rules as r
from .char import corners, describe, engine, sequential

GENERATOR = "limber/datasheet.py"
DOC = Path("doc")
FOLDER = DOC / "datasheet"
FIGURES = FOLDER / "figures.json"
KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
KIT_DESCRIPTIONS = describe.DESCRIPTIONS.with_name("kit_cells.toml")

FLOPS = {"limber_dff_1": "sky130_fd_sc_hd__dfxtp_1"}
SDC_CELL = "limber_sdcff_1"
SDC_BASE = "limber_dff_1"           # the conventional flip-flop of Table I
SDC_MODES = {"sdc0": ("!SDC", {"SDC": 0}), "sdc1": ("SDC", {"SDC": 1})}
CLOCKING = clocking_study.OUT
CLOCK_SLEW = 0.04                   # ns, the slews and load of every figure
DATA_SLEW = 0.04
LOAD_INDEX = sequential.CONSTRAINT_LOAD


class DatasheetError(RuntimeError):
    pass


# AREAS
def our_area(cell):
    if cell not in layouts.SITES:
        raise DatasheetError(f"no layout generator for {cell}")
    return layouts.SITES[cell] * r.SITE_WIDTH * r.CELL_HEIGHT / 1e6


def kit_area(cell, lef=None):
    path = Path(lef) if lef else r.pdk_root() / KIT_LEF
    if not path.is_file():
        raise DatasheetError(f"no kit LEF at {path}")
    found = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", path.read_text(), re.M | re.S)
    if not found:
        raise DatasheetError(f"{path} has no macro {cell}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", found.group(1), re.M)
    if not size:
        raise DatasheetError(f"{path}: macro {cell} has no SIZE")
    return float(size.group(1)) * float(size.group(2))


# FIGURES OF ONE FLIP-FLOP
def agreement_ps(clock_slew=CLOCK_SLEW, data_slew=DATA_SLEW, late=0.0):
    """How far the sweep's push-out may lie from the bisection's: one sweep step and one bisection step."""
    fail_end, pass_end = sequential.bracket("setup", clock_slew, data_slew, late)
    return (sequential.SWEEP_STEP + (pass_end - fail_end) / 2 ** sequential.SEARCH_STEPS) * 1e12


def check_agreement(cell, corner, edge, bisection_ps, sweep_ps, limit_ps):
    if abs(bisection_ps - sweep_ps) > limit_ps:
        raise DatasheetError(f"{cell} at {corner}, {edge} D: the bisection's setup {bisection_ps:.1f} ps and the "
                             f"sweep's push-out {sweep_ps:.1f} ps differ by more than {limit_ps:.1f} ps")


def char_result(cell, corner, kit, modes=1):
    path = engine.CHAR / ("kit" if kit else "") / cell / f"{corner}.json"
    if not path.is_file():
        raise DatasheetError(f"no characterisation {path}; run `make char` and `make char-kit`")
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if "modes" not in result or len(result["modes"]) != modes:
        raise DatasheetError(f"{path} is not a flip-flop with {'one mode' if modes == 1 else f'{modes} modes'}")
    return result


def mode_of(result, when):
    found = [mode for mode in result["modes"] if mode["when"] == when]
    if len(found) != 1:
        raise DatasheetError(f"{result['cell']}: {len(found)} modes with when = '{when}'")
    return found[0]


def flop_figures(cell, corner, kit, sweeps, cycles, when="", modes=1):
    """Table figures of one flip-flop at one corner and mode, from its characterisation, sweeps and cycle bench."""
    result = char_result(cell, corner.name, kit, modes)
    mode = mode_of(result, when)
    i = engine.SLEW_INDEX_NS.index(CLOCK_SLEW)
    c = sequential.CONSTRAINT_SLEWS_NS.index(CLOCK_SLEW)
    d = sequential.CONSTRAINT_SLEWS_NS.index(DATA_SLEW)
    figures = {
        "area_um2": kit_area(cell) if kit else our_area(cell),
        "clock_to_q_rise_ps": mode["clock_to_q"]["cell_rise"][i][LOAD_INDEX] * 1e3,
        "clock_to_q_fall_ps": mode["clock_to_q"]["cell_fall"][i][LOAD_INDEX] * 1e3,
        "pulse_high_ps": mode["pulse_width"]["pulse_high"] * 1e3,
        "pulse_low_ps": mode["pulse_width"]["pulse_low"] * 1e3,
        "energy_still_fj": cycles["still_pj"] * 1e3,
        "energy_toggle_fj": cycles["toggle_pj"] * 1e3,
        "clock_pin_still_fj": cycles["clock_pin_pj"] * 1e3,
        "clock_pin_toggle_fj": cycles["clock_pin_toggle_pj"] * 1e3,
        "energy_total_still_fj": (cycles["still_pj"] + cycles["clock_pin_pj"]) * 1e3,
        "energy_total_toggle_fj": (cycles["toggle_pj"] + cycles["clock_pin_toggle_pj"]) * 1e3,
        "data_pin_toggle_fj": cycles["data_pin_toggle_pj"] * 1e3,
        "leakage_mean_nw": sum(s["power_nw"] for s in result["leakage"]) / len(result["leakage"]),
        "clock_capacitance_ff": max(result["inputs"][result["ff"]["clocked_on"]].values()) * 1e3,
        "data_capacitance_ff": max(result["inputs"][result["ff"]["next_state"]].values()) * 1e3,
    }
    late = mode.get("setup_failing_end_late_ns", {}).get(str(CLOCK_SLEW), 0.0) * 1e-9
    limit = agreement_ps(late=late)
    for edge in ("rise", "fall"):
        points = sweeps[edge]["points"]
        best = sequential.minimum_d_to_q(points)
        bisection = mode["setup"][edge][c][d] * 1e3
        sweep_push = sequential.push_out_offset(points) * 1e3
        check_agreement(cell, corner.name, edge, bisection, sweep_push, limit)
        figures.update({
            f"setup_pushout_{edge}_ps": bisection,
            f"setup_sweep_pushout_{edge}_ps": sweep_push,
            f"setup_min_dq_{edge}_ps": best["offset_ns"] * 1e3,
            f"min_dq_{edge}_ps": best["d_to_q_ns"] * 1e3,
            f"hold_{edge}_ps": mode["hold"][edge][c][d] * 1e3,
        })
    return figures


def measure(pairs, corner_list, jobs):
    """Sweeps and cycle benches for every cell of every pair and corner, in a pool."""
    ours = describe.load()
    theirs = describe.load(KIT_DESCRIPTIONS)
    loads = {}
    jobs_list = []
    for cell, kit_cell in pairs.items():
        for name, kit, known in ((cell, False, ours), (kit_cell, True, theirs)):
            if name not in known:
                raise DatasheetError(f"no description of {name}")
            description = known[name]
            load = engine.load_index(description.max_load_pf)[LOAD_INDEX]
            loads[name] = load
            out = engine.CHAR / "kit" if kit else engine.CHAR
            offsets = sequential.sweep_offsets(CLOCK_SLEW, DATA_SLEW)
            for corner in corner_list:
                for edge in ("rise", "fall"):
                    jobs_list.append((name, corner.name, edge, lambda d=description, c=corner, e=edge, o=out:
                                      sequential.setup_sweep(d, c, e, offsets, CLOCK_SLEW, DATA_SLEW, load, out=o)))
                jobs_list.append((name, corner.name, "cycles", lambda d=description, c=corner, o=out:
                                  sequential.cycle_energies(d, c, CLOCK_SLEW, DATA_SLEW, load, out=o)))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(lambda job: (job[:3], job[3]()), jobs_list))
    runs = {}
    for (name, corner, what), value in done:
        runs.setdefault(name, {}).setdefault(corner, {})[what] = value

    figures = {"cells": {}, "loads_pf": loads}
    for cell, kit_cell in pairs.items():
        for name, kit in ((cell, False), (kit_cell, True)):
            for corner in corner_list:
                run = runs[name][corner.name]
                entry = figures["cells"].setdefault(name, {})
                entry[corner.name] = flop_figures(name, corner, kit, {e: run[e] for e in ("rise", "fall")},
                                                  run["cycles"])
                entry[corner.name]["sweep"] = {e: run[e]["points"] for e in ("rise", "fall")}
    return figures


def gain_bench(corner, netlist=engine.EXTRACTED / f"{SDC_CELL}.spice"):
    """The sdc_gain bench at a corner, its printed lines kept beside the page."""
    folder = engine.CHAR / "sweep" / SDC_CELL / corner.name / "sdc_gain"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(corners.header(corner)) + "\n")
    (folder / ".spiceinit").write_text(engine.SPICEINIT)
    raw = sdc.run_gain(header.resolve(), Path(netlist).resolve(), folder)
    return {"raw_ps": {name: value * 1e12 for name, value in raw.items()}, "ratios": sdc.gain_figures(raw)}


def measure_sdc(corner_list, jobs):
    """Sweeps and cycle benches of limber_sdcff_1 in each SDC mode, and the sdc_gain bench, at each corner."""
    description = describe.load()[SDC_CELL]
    load = engine.load_index(description.max_load_pf)[LOAD_INDEX]
    jobs_list = []
    for corner in corner_list:
        result = char_result(SDC_CELL, corner.name, False, len(SDC_MODES))
        for key, (when, modes) in SDC_MODES.items():
            # a mode whose latches close later sweeps from as far out as its setup search did
            late = mode_of(result, when).get("setup_failing_end_late_ns", {}).get(str(CLOCK_SLEW), 0.0) * 1e-9
            offsets = sequential.sweep_offsets(CLOCK_SLEW, DATA_SLEW, late=late)
            for edge in ("rise", "fall"):
                jobs_list.append((corner.name, key, edge, lambda c=corner, e=edge, m=modes, o=offsets, s=late:
                                  sequential.setup_sweep(description, c, e, o, CLOCK_SLEW, DATA_SLEW, load,
                                                         modes=m, late=s)))
            jobs_list.append((corner.name, key, "cycles", lambda c=corner, m=modes:
                              sequential.cycle_energies(description, c, CLOCK_SLEW, DATA_SLEW, load, modes=m)))
        jobs_list.append((corner.name, "gain", "bench", lambda c=corner: gain_bench(c)))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(lambda job: (job[:3], job[3]()), jobs_list))
    runs = {}
    for (corner, key, what), value in done:
        runs.setdefault(corner, {}).setdefault(key, {})[what] = value
    out = {}
    for corner in corner_list:
        entry = out.setdefault(corner.name, {})
        for key, (when, _) in SDC_MODES.items():
            run = runs[corner.name][key]
            entry[key] = flop_figures(SDC_CELL, corner, False, {e: run[e] for e in ("rise", "fall")},
                                      run["cycles"], when=when, modes=len(SDC_MODES))
            entry[key]["sweep"] = {e: run[e]["points"] for e in ("rise", "fall")}
        entry["gain"] = runs[corner.name]["gain"]["bench"]
    return {"corners": out, "load_pf": load}


# RUN RECORD
def run_record(jobs):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git could not name the commit: {error}") from None
    return {"command": "make datasheet", "commit": commit, "uncommitted_changes": bool(dirty),
            "date": datetime.date.today().isoformat(), "workers": jobs, "cores": engine.workers()}


def run_name(run):
    tree = " with uncommitted changes" if run["uncommitted_changes"] else ""
    return f"`{run['command']}` at commit {run['commit']}{tree} on {run['date']}"


# PLOTS
def sweep_points(entry, edge):
    """The captured points of a sweep up to its last regular offset, as offsets and delays in ps."""
    points = [p for p in entry["sweep"][edge] if p["clock_to_q_ns"] is not None
              and p["offset_ns"] <= sequential.SWEEP_LAST * 1e9 + 1e-6]
    return ([p["offset_ns"] * 1e3 for p in points], [p["clock_to_q_ns"] * 1e3 for p in points],
            [p["d_to_q_ns"] * 1e3 for p in points])


def edge_plot(corner, path, draw):
    """One panel each for rising and falling D; draw(axis, edge) adds the curves."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    fig, axes = pyplot.subplots(1, 2, figsize=(10, 4.2), sharey=True)
    for axis, edge in zip(axes, ("rise", "fall")):
        draw(axis, edge)
        axis.set_title(f"{'rising' if edge == 'rise' else 'falling'} D, {corner}")
        axis.set_xlabel("D-to-CLK offset (ps)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("delay (ps)")
    axes[0].legend(fontsize=7)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=110, metadata={"Software": None})
    pyplot.close(fig)


def plot_setup(figures, pairs, corner, path):
    styles = {False: "-", True: "--"}

    def draw(axis, edge):
        for cell, kit_cell in pairs.items():
            for name, kit in ((cell, False), (kit_cell, True)):
                entry = figures["cells"][name][corner]
                offsets, clock_to_q, d_to_q = sweep_points(entry, edge)
                axis.plot(offsets, clock_to_q, styles[kit], color="tab:blue", label=f"{name} clock-to-Q")
                axis.plot(offsets, d_to_q, styles[kit], color="tab:red", label=f"{name} D-to-Q")
                axis.plot([entry[f"setup_min_dq_{edge}_ps"]], [entry[f"min_dq_{edge}_ps"]], "o", color="tab:red")
                axis.axvline(entry[f"setup_pushout_{edge}_ps"], linestyle=styles[kit], color="grey", linewidth=0.8)

    edge_plot(corner, path, draw)


def plot_sdc(figures, corner, path):
    curves = [(SDC_BASE, figures["cells"][SDC_BASE][corner], "tab:grey"),
              (f"{SDC_CELL} SDC = 0", figures["sdc"]["corners"][corner]["sdc0"], "tab:blue"),
              (f"{SDC_CELL} SDC = 1", figures["sdc"]["corners"][corner]["sdc1"], "tab:red")]

    def draw(axis, edge):
        for label, entry, colour in curves:
            offsets, clock_to_q, d_to_q = sweep_points(entry, edge)
            axis.plot(offsets, d_to_q, "-", color=colour, label=f"{label} D-to-Q")
            axis.plot(offsets, clock_to_q, ":", color=colour, label=f"{label} clock-to-Q")
            axis.plot([entry[f"setup_min_dq_{edge}_ps"]], [entry[f"min_dq_{edge}_ps"]], "o", color=colour)

    edge_plot(corner, path, draw)


# DOCUMENT
def figure(entry, key, where):
    if key not in entry:
        raise DatasheetError(f"the figures hold no {key} for {where}; they predate this generator, so run "
                             "make datasheet")
    return entry[key]


ROWS = [
    ("Area", "um2", "area_um2", 2),
    ("Clock-to-Q, Q rising", "ps", "clock_to_q_rise_ps", 1),
    ("Clock-to-Q, Q falling", "ps", "clock_to_q_fall_ps", 1),
    ("Setup by 10% push-out, D rising", "ps", "setup_pushout_rise_ps", 1),
    ("Setup by 10% push-out, D falling", "ps", "setup_pushout_fall_ps", 1),
    ("Setup at least D-to-Q, D rising", "ps", "setup_min_dq_rise_ps", 1),
    ("Setup at least D-to-Q, D falling", "ps", "setup_min_dq_fall_ps", 1),
    ("Least D-to-Q, D rising", "ps", "min_dq_rise_ps", 1),
    ("Least D-to-Q, D falling", "ps", "min_dq_fall_ps", 1),
    ("Hold, D rising", "ps", "hold_rise_ps", 1),
    ("Hold, D falling", "ps", "hold_fall_ps", 1),
    ("Least CLK high pulse", "ps", "pulse_high_ps", 1),
    ("Least CLK low pulse", "ps", "pulse_low_ps", 1),
    ("Energy a clock cycle, D still", "fJ", "energy_still_fj", 2),
    ("Energy a clock cycle, D toggling", "fJ", "energy_toggle_fj", 2),
    ("CLK pin energy a cycle, D still", "fJ", "clock_pin_still_fj", 2),
    ("CLK pin energy a cycle, D toggling", "fJ", "clock_pin_toggle_fj", 2),
    ("Energy a cycle with the CLK pin, D still", "fJ", "energy_total_still_fj", 2),
    ("Energy a cycle with the CLK pin, D toggling", "fJ", "energy_total_toggle_fj", 2),
    ("D pin energy a cycle, D toggling", "fJ", "data_pin_toggle_fj", 2),
    ("Leakage, mean of the eight states", "nW", "leakage_mean_nw", 3),
    ("CLK capacitance", "fF", "clock_capacitance_ff", 2),
    ("D capacitance", "fF", "data_capacitance_ff", 2),
]


SDC_ROWS = [
    ("Setup by 10% push-out, D rising", "ps", "setup_pushout_rise_ps", 1),
    ("Setup by 10% push-out, D falling", "ps", "setup_pushout_fall_ps", 1),
    ("Setup at least D-to-Q, D rising", "ps", "setup_min_dq_rise_ps", 1),
    ("Setup at least D-to-Q, D falling", "ps", "setup_min_dq_fall_ps", 1),
    ("Clock-to-Q, Q rising", "ps", "clock_to_q_rise_ps", 1),
    ("Clock-to-Q, Q falling", "ps", "clock_to_q_fall_ps", 1),
    ("Least D-to-Q, D rising", "ps", "min_dq_rise_ps", 1),
    ("Least D-to-Q, D falling", "ps", "min_dq_fall_ps", 1),
    ("Hold, D rising", "ps", "hold_rise_ps", 1),
    ("Hold, D falling", "ps", "hold_fall_ps", 1),
    ("Energy a clock cycle, D still", "fJ", "energy_still_fj", 2),
    ("Energy a clock cycle, D toggling", "fJ", "energy_toggle_fj", 2),
    ("CLK pin energy a cycle, D still", "fJ", "clock_pin_still_fj", 2),
    ("CLK pin energy a cycle, D toggling", "fJ", "clock_pin_toggle_fj", 2),
    ("Energy a cycle with the CLK pin, D still", "fJ", "energy_total_still_fj", 2),
    ("Energy a cycle with the CLK pin, D toggling", "fJ", "energy_total_toggle_fj", 2),
    ("D pin energy a cycle, D toggling", "fJ", "data_pin_toggle_fj", 2),
    ("Area", "um2", "area_um2", 2),
]
GAIN_LIMITS = {"dq_ratio": ("sdc_dq_ratio", 0.9), "tcq_ratio": ("sdc_tcq_ratio", 1.0)}


def render_sdc(figures):
    run = figures["run"]
    corner_names = figures["corners"]
    sdc_figures = figures["sdc"]
    title = f"{SDC_CELL} at SDC = 0 and 1 beside {SDC_BASE}"
    lines = [title, "-" * len(title), "",
             f"{SDC_CELL} is {SDC_BASE} with an SDC inverter, a NAND of clk_b and SDC that gives the delayed",
             "clock clk_d (resting high at SDC = 0), a selector of two transmission gates that passes CLK at",
             "SDC = 0 and clk_d at SDC = 1 onto the master's clock, an always-on gate equal to one side of the",
             "selector on the slave's clock, and a tri-state inverter beside the output inverter that is on at",
             "SDC = 1. Only the master's pass pfet and keeper nfet take the selected clock. The slave, the master's",
             "pass nfet and keeper pfet stay on CLK and clk_b, so at SDC = 1 the master closes about one gate",
             "delay after the slave opens. A third nfet on clk_s cuts the master keeper's pull-down, so that it",
             "lets go when CLK falls, before the pass nfet opens. This differs on purpose from Fig. 3 of the reference paper, where one",
             "phase of each latch moves, and from the first build of this cell, where both latches moved (see",
             "doc/sdcff.rst).", "",
             "The rows follow Table I of the paper, measured as in the section above (CLK and D slews of",
             f"{CLOCK_SLEW * 1e3:g} ps, {sdc_figures['load_pf'] * 1e3:.2f} fF on Q). {SDC_BASE} is the paper's",
             "conventional flip-flop.", ""]
    header = ["Figure", "Unit"]
    for corner in corner_names:
        header += [f"{SDC_BASE} {corner}", f"SDC = 0 {corner}", f"SDC = 1 {corner}"]
    lines += [".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - " + "\n     - ".join(header))
    for label, unit, key, digits in SDC_ROWS:
        cells = [label, unit]
        for corner in corner_names:
            entry = sdc_figures["corners"][corner]
            for value in (figure(figures["cells"][SDC_BASE][corner], key, f"{SDC_BASE} at {corner}"),
                          figure(entry["sdc0"], key, f"{SDC_CELL} at SDC = 0 at {corner}"),
                          figure(entry["sdc1"], key, f"{SDC_CELL} at SDC = 1 at {corner}")):
                cells.append(f"{value:.{digits}f}")
        lines.append("   * - " + "\n     - ".join(cells))
    lines.append("")
    for corner in corner_names:
        lines += [f".. figure:: datasheet/sdc_{corner}.png", "",
                  f"   D-to-Q (solid) and clock-to-Q (dotted) against the D-to-CLK offset at {corner}, as in",
                  f"   Fig. 4 of the paper. Dots mark the least D-to-Q. Made by {run_name(run)}.", ""]

    lines += ["The sdc_gain bench loads Q with the D inputs of four more cells that share CLK and SDC, drives",
              f"CLK and D with {sdc.GAIN_SLEW * 1e12:.0f} ps ramps (20% to 80%), and finds the least D-to-Q by a",
              f"golden-section search of {sdc.SEARCH_STEPS} steps over the offset. A ratio is SDC = 1 over",
              "SDC = 0, the worse of the two data edges. The specification's limits are 0.9 (D-to-Q) and",
              f"1.0 (clock-to-Q). The values below were made by {run_name(run)}, at the corner temperatures",
              "only. signoff runs the same bench at -40, 25 and 125 C.", ""]
    header = ["Figure", "Unit"] + corner_names
    lines += [".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - " + "\n     - ".join(header))
    names = list(next(iter(sdc_figures["corners"].values()))["gain"]["raw_ps"])
    for name in names:
        if name.startswith("setup_"):
            continue
        kind, edge, mode = name.split("_")
        label = {"tcq": "Clock-to-Q", "dq": "Least D-to-Q"}[kind]
        label += f", {'Q' if kind == 'tcq' else 'D'} {'rising' if edge == 'rise' else 'falling'}, SDC = {mode[-1]}"
        cells = [label, "ps"] + [f"{sdc_figures['corners'][c]['gain']['raw_ps'][name]:.1f}" for c in corner_names]
        lines.append("   * - " + "\n     - ".join(cells))
    for ratio, (row, limit) in GAIN_LIMITS.items():
        cells = [f"{row} (limit {limit:g})", "ratio"]
        cells += [f"{sdc_figures['corners'][c]['gain']['ratios'][ratio]:.3f}" for c in corner_names]
        lines.append("   * - " + "\n     - ".join(cells))
    lines.append("")
    lines += render_clocking()
    return lines


def render_clocking(path=CLOCKING):
    if not path.is_file():
        raise DatasheetError(f"no {path}; run make clocking-study")
    study = json.loads(path.read_text())
    choice = study.get("choice")
    if not choice:
        raise DatasheetError(f"{path} holds no choice; run make clocking-study with every variant")
    lines = ["Choice of the clocking", "~~~~~~~~~~~~~~~~~~~~~~", "",
             f"{len(study['variants'])} clockings were run on the schematic, from ``{study['run']}``. The chain is",
             "the sdc_shift bench at 50 ps of skew in both modes at six corner and temperature points, the SDC = 0",
             f"columns are against {SDC_BASE} on the same trials, and the ratios come from the sdc_gain bench.",
             f"The rule picks the {choice['variant'].replace('_', ' ')} variant ({choice['reason']}). The cell",
             f"is built as the {clocking_study.BUILT.replace('_', ' ')} variant, because after extraction the",
             "keeper of the first pulled a driving Q below half the supply at the falling CLK edge at SDC = 1",
             "(doc/sdcff.rst).", ""]
    lines += clocking_study.table(study)
    return lines


def render(figures):
    run = figures["run"]
    corner_names = figures["corners"]
    pairs = figures["pairs"]
    lines = [".. Generated by limber/datasheet.py from doc/datasheet/figures.json; do not edit.", "",
             "Datasheet", "=========", "",
             "Each cell on this page is set beside the sky130_fd_sc_hd cell of the same function. Both are",
             "measured by the same bench: limber.char and ngspice on the netlist that `signoff extract` writes",
             "(RC extraction), with the kit's cell extracted from its own GDS through signoff/kit.toml. The",
             "kit's Liberty is not used. The page holds "
             + ", ".join(pairs) + " so far, and then " + SDC_CELL + " beside " + SDC_BASE + ".", "",
             f"Every number and plot on this page was made by {run_name(run)}, with {run['workers']} ngspice",
             f"workers on {run['cores']} cores that the run could use.", ""]
    for cell, kit_cell in pairs.items():
        title = f"{cell} beside {kit_cell}"
        lines += [title, "-" * len(title), ""]
        loads = figures["loads_pf"]
        lines += [f"Delays and constraints are taken at CLK and D slews of {CLOCK_SLEW * 1e3:g} ps (20% to 80%,",
                  f"straight ramps) with {loads[cell] * 1e3:.2f} fF on Q. Setup is given two ways: the",
                  "D-to-CLK offset at which clock-to-Q has grown by 10% (the Liberty value, found by",
                  "bisection), and the offset of the least D-to-Q delay (the reference paper's metric, Section II),",
                  "found by a sweep in 2 ps steps up to 0.3 ns. The sweep ends with one point at the bisection's",
                  "passing end, whose clock-to-Q is the reference of both methods, and its own 10% push-out lies within",
                  f"{agreement_ps():.1f} ps of the bisection's. Hold is the offset after CLK at which clock-to-Q",
                  "pushes out by 10% or Q takes the new value. The energy a cycle is drawn from VPWR and VPB less",
                  f"the load's CV2, with a {sequential.CYCLE_PERIOD * 1e9:g} ns clock, and D either held (the mean of",
                  "0 and 1) or toggled once a cycle so that Q toggles too.", "",
                  "The CLK pin energy is the charge that the CLK source delivers from the start of each rising ramp",
                  "to the start of the falling ramp, times VDD, which is what the clock driver draws from its own",
                  "supply for this pin. The rows with the CLK pin add it to the cell's energy. The D pin energy is",
                  "taken in the same way over each rise of D, which comes once in two cycles.", ""]
        header = ["Figure", "Unit"]
        for corner in corner_names:
            header += [f"{cell} {corner}", f"{kit_cell} {corner}"]
        lines += [".. list-table::", "   :header-rows: 1", ""]
        lines.append("   * - " + "\n     - ".join(header))
        for label, unit, key, digits in ROWS:
            cells = [label, unit]
            for corner in corner_names:
                for name in (cell, kit_cell):
                    value = figure(figures["cells"][name][corner], key, f"{name} at {corner}")
                    cells.append(f"{value:.{digits}f}")
            lines.append("   * - " + "\n     - ".join(cells))
        lines.append("")
        for corner in corner_names:
            lines += [f".. figure:: datasheet/setup_{cell}_{corner}.png", "",
                      f"   Clock-to-Q and D-to-Q against the D-to-CLK offset at {corner}, {cell} solid and",
                      f"   {kit_cell} dashed. Dots mark the least D-to-Q and grey lines the push-out setup. Made by",
                      f"   {run_name(run)}.", ""]
    if "sdc" in figures:
        lines += render_sdc(figures)
    return "\n".join(lines)


def write(figures):
    FOLDER.mkdir(parents=True, exist_ok=True)
    for cell in figures["pairs"]:
        for corner in figures["corners"]:
            plot_setup(figures, {cell: figures["pairs"][cell]}, corner, FOLDER / f"setup_{cell}_{corner}.png")
    if "sdc" in figures:
        for corner in figures["corners"]:
            plot_sdc(figures, corner, FOLDER / f"sdc_{corner}.png")
    (DOC / "datasheet.rst").write_text(render(figures) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m limber.datasheet")
    parser.add_argument("--render", action="store_true", help="only rewrite the page and plots from figures.json")
    parser.add_argument("--jobs", type=int)
    args = parser.parse_args(argv)
    if args.render:
        if not FIGURES.is_file():
            sys.exit(f"no {FIGURES}")
        write(json.loads(FIGURES.read_text()))
        return
    jobs = args.jobs or engine.workers()
    corner_list = corners.ci_pair()
    figures = measure(FLOPS, corner_list, jobs)
    figures["sdc"] = measure_sdc(corner_list, jobs)
    figures.update({"run": run_record(jobs), "corners": [c.name for c in corner_list], "pairs": FLOPS})
    FOLDER.mkdir(parents=True, exist_ok=True)
    FIGURES.write_text(json.dumps(figures, indent=1) + "\n")
    write(figures)
    print(f"wrote {DOC / 'datasheet.rst'} and {FOLDER}")


if __name__ == "__main__":
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    main()
