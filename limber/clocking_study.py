"""Schematic study of the clocking of limber_sdcff_1, run before its layout.

    python3 -m limber.clocking_study [--jobs N] [--variant NAME]...   writes doc/datasheet/clocking.json
"""

import argparse
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import sdc, shift
from .char import corners, describe, engine, sequential

OUT = Path("doc/datasheet/clocking.json")
TABLE = Path("doc/datasheet/clocking.rst")
WORK = Path("build/study/clocking")
CELL = "limber_sdcff_1"
BASE = "limber_dff_1"
BASE_SCHEMATIC = Path("cells/limber_dff_1.spice")
TEMPERATURES = (-40, 25, 125)
SLEW_NS = 0.04                      # CLK and D, the datasheet's point
INPUTS = ("cells/limber_dff_1.spice", "limber/clocking_study.py", "limber/sdc.py", "limber/shift.py",
          "limber/char/sequential.py")


class StudyError(RuntimeError):
    pass


# DEVICE LINES
def fet(name, kind, drain, gate, source, width):
    body, model = ("VNB", "nfet") if kind == "n" else ("VPB", "pfet")
    return f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model}_01v8 w={width:.2f} l=0.15"


def inverter(prefix, out, inp, wn, wp):
    return [fet(f"{prefix}N", "n", out, inp, "VGND", wn), fet(f"{prefix}P", "p", out, inp, "VPWR", wp)]


def nand(prefix, out, a, b, wn, wp):
    """out = !(a & b), a on the nfet next to the output."""
    return [fet(f"{prefix}N1", "n", out, a, f"{prefix.lower()}_n", wn),
            fet(f"{prefix}N2", "n", f"{prefix.lower()}_n", b, "VGND", wn),
            fet(f"{prefix}P1", "p", out, a, "VPWR", wp), fet(f"{prefix}P2", "p", out, b, "VPWR", wp)]


def nor(prefix, out, a, b, wn, wp):
    """out = !(a | b), a on the pfet next to the output."""
    return [fet(f"{prefix}N1", "n", out, a, "VGND", wn), fet(f"{prefix}N2", "n", out, b, "VGND", wn),
            fet(f"{prefix}P1", "p", out, a, f"{prefix.lower()}_p", wp),
            fet(f"{prefix}P2", "p", f"{prefix.lower()}_p", b, "VPWR", wp)]


def gate(prefix, a, b, on_n, on_p, width, width_p=None):
    """A transmission gate from a to b, on while on_n is high and on_p low."""
    return [fet(f"{prefix}N", "n", a, on_n, b, width),
            fet(f"{prefix}P", "p", a, on_p, b, width if width_p is None else width_p)]


def latch(prefix, inp, node, node_b, open_n, open_p, pass_n, pass_p, inverter_n, inverter_p, cut=None):
    """Pass gate, inverter and clocked keeper: open while open_n is high and open_p low.

    cut puts a third nfet, on that net, at the foot of the keeper's pull-down, so that the
    pull-down lets go when cut falls even while open_p is still high.
    """
    keeper = prefix.lower()
    foot = f"{keeper}_k" if cut else "VGND"
    lines = [*gate(f"XT{prefix}", inp, node, open_n, open_p, pass_n, pass_p),
             *inverter(f"XI{prefix}", node_b, node, inverter_n, inverter_p),
             fet(f"XK{prefix}N1", "n", node, open_p, f"{keeper}_n", 0.42),
             fet(f"XK{prefix}N2", "n", f"{keeper}_n", node_b, foot, 0.42)]
    if cut:
        lines.append(fet(f"XK{prefix}N3", "n", foot, cut, "VGND", 0.42))
    return lines + [fet(f"XK{prefix}P1", "p", node, open_n, f"{keeper}_p", 0.42),
                    fet(f"XK{prefix}P2", "p", f"{keeper}_p", node_b, "VPWR", 0.42)]


# VARIANTS
@dataclass(frozen=True)
class Variant:
    """One clocking of the flip-flop; widths in um.

    The master's pass gate has its pfet on the true clock, high while the
    master is shut, and its nfet on the complement, low while shut.
    """
    name: str
    about: str
    latch_clocks: str = "master"    # "both" latches on the selected clock, or the "master" alone
    delayed: str = "nand"           # clk_d from "inverters" (free-running) or NAND(clk_b, SDC)
    master_true: str = "select"     # "select" (CLK or clk_d) or "clk" (CLK itself)
    master_complement: str = "inverter"     # "inverter" of the true clock, "clk_b" itself, or a second
                                            # selector from clk_b to "nor" = NOR(CLK, sdc_b) or "late" = !clk_d
    slave_gate: bool = False        # slave clocked through an always-on gate equal to the selector's
    tri_inverter: bool = False      # the gated output inverter's sdc_b from an SDC inverter of its own
    keeper_cut: bool = False        # the master keeper's pull-down also cut by the slave's true clock
    widths: dict = field(default_factory=dict)

    def width(self, key):
        return {**DEFAULT_WIDTHS, **self.widths}[key]


DEFAULT_WIDTHS = {
    "clkb_n": 0.52, "clkb_p": 0.72,         # CLK to clk_b
    "nand_n": 0.52, "nand_p": 0.42,         # clk_d
    "nor_n": 0.42, "nor_p": 0.84,           # the second selector's delayed input
    "late_n": 0.42, "late_p": 0.63,         # clk_d to clk_db
    "select_n": 0.42, "select_p": 0.42,     # selector gates, and the slave's always-on gate
    "mclk_n": 0.42, "mclk_p": 0.63,         # master clock inverter
    "master_pass_n": 0.42, "master_pass_p": 0.42, "master_n": 0.42, "master_p": 0.63,
    "slave_pass_n": 0.42, "slave_pass_p": 0.42, "slave_n": 0.42, "slave_p": 0.42,
    "out_n": 0.52, "out_p": 0.72, "tri_n": 0.52, "tri_p": 0.72,
}


def schematic(variant):
    w = variant.width
    name = variant.name
    lines = [f"* {CELL} {name}", f".subckt {CELL} CLK D SDC Q VPWR VGND VPB VNB"]
    lines += ["* SDC COMPLEMENT", *inverter("XD", "sdc_b", "SDC", 0.42, 0.42)]
    if variant.delayed == "inverters":
        lines += ["* DELAYED CLOCK, FREE-RUNNING", *inverter("XE", "clk_e", "CLK", 0.42, 0.63),
                  *inverter("XF", "clk_d", "clk_e", 0.52, 0.72)]
    elif variant.delayed == "nand":
        lines += ["* SLAVE CLOCK COMPLEMENT", *inverter("XC", "clk_b", "CLK", w("clkb_n"), w("clkb_p")),
                  "* DELAYED CLOCK, RESTING HIGH AT SDC = 0",
                  *nand("XNA", "clk_d", "SDC", "clk_b", w("nand_n"), w("nand_p"))]
    else:
        raise StudyError(f"{name}: unknown delayed clock '{variant.delayed}'")

    # master's true clock
    if variant.master_true == "select":
        lines += ["* SELECTOR, CLK AT SDC = 0 AND CLK_D AT SDC = 1",
                  *gate("XS0", "CLK", "clk_m", "sdc_b", "SDC", w("select_n"), w("select_p")),
                  *gate("XS1", "clk_d", "clk_m", "SDC", "sdc_b", w("select_n"), w("select_p"))]
        true_clock = "clk_m"
    elif variant.master_true == "clk":
        true_clock = "CLK"
    else:
        raise StudyError(f"{name}: unknown master clock '{variant.master_true}'")

    # master's complement clock
    complement = variant.master_complement
    if complement in ("nor", "late", "clk_b") and variant.delayed != "nand":
        raise StudyError(f"{name}: the complement '{complement}' needs the NAND clock and clk_b")
    if complement == "inverter":
        if true_clock != "clk_m":
            raise StudyError(f"{name}: an inverter complement needs a selected true clock")
        lines += ["* MASTER CLOCK COMPLEMENT", *inverter("XM", "clk_mb", "clk_m", w("mclk_n"), w("mclk_p"))]
        complement_clock = "clk_mb"
    elif complement == "clk_b":
        complement_clock = "clk_b"
    elif complement in ("nor", "late"):
        if complement == "nor":
            lines += ["* DELAYED COMPLEMENT, RESTING LOW AT SDC = 0",
                      *nor("XNO", "clk_db", "CLK", "sdc_b", w("nor_n"), w("nor_p"))]
        else:
            lines += ["* DELAYED COMPLEMENT, RESTING LOW AT SDC = 0",
                      *inverter("XL", "clk_db", "clk_d", w("late_n"), w("late_p"))]
        lines += ["* SECOND SELECTOR, CLK_B AT SDC = 0 AND CLK_DB AT SDC = 1",
                  *gate("XS2", "clk_b", "clk_mb", "sdc_b", "SDC", w("select_n"), w("select_p")),
                  *gate("XS3", "clk_db", "clk_mb", "SDC", "sdc_b", w("select_n"), w("select_p"))]
        complement_clock = "clk_mb"
    else:
        raise StudyError(f"{name}: unknown master complement '{complement}'")

    # slave clocks
    if variant.latch_clocks == "both":
        if complement != "inverter" or variant.slave_gate:
            raise StudyError(f"{name}: both latches take the selected clock and its inverter")
        slave_clk, slave_clkb = "clk_m", "clk_mb"
    elif variant.latch_clocks == "master":
        if variant.delayed != "nand":
            raise StudyError(f"{name}: the master alone moves only with the NAND clock")
        slave_clk, slave_clkb = "CLK", "clk_b"
        if variant.slave_gate:
            lines += ["* SLAVE CLOCK THROUGH AN ALWAYS-ON GATE EQUAL TO THE SELECTOR'S",
                      *gate("XSG", "CLK", "clk_s", "VPWR", "VGND", w("select_n"), w("select_p"))]
            slave_clk = "clk_s"
            if complement == "inverter":
                lines += inverter("XSC", "clk_sb", "clk_s", w("mclk_n"), w("mclk_p"))
                slave_clkb = "clk_sb"
    else:
        raise StudyError(f"{name}: unknown latch clocks '{variant.latch_clocks}'")

    if variant.keeper_cut and variant.latch_clocks != "master":
        raise StudyError(f"{name}: the keeper cut is for a master whose true clock moves alone")
    lines += ["* MASTER, OPEN WHILE ITS TRUE CLOCK IS LOW",
              *latch("M", "D", "master", "master_b", complement_clock, true_clock, w("master_pass_n"),
                     w("master_pass_p"), w("master_n"), w("master_p"),
                     cut=slave_clk if variant.keeper_cut else None),
              "* SLAVE, OPEN WHILE CLK IS HIGH",
              *latch("S", "master_b", "slave", "slave_b", slave_clk, slave_clkb, w("slave_pass_n"), w("slave_pass_p"), w("slave_n"),
                     w("slave_p")),
              "* OUTPUT INVERTER", *inverter("XO", "Q", "slave", w("out_n"), w("out_p")),
              "* GATED OUTPUT INVERTER, ON AT SDC = 1"]
    enable_b = "sdc_b"
    if variant.tri_inverter:
        lines += inverter("XH", "sdc_bq", "SDC", 0.42, 0.42)
        enable_b = "sdc_bq"
    lines += [fet("XGN1", "n", "Q", "SDC", "gate_n", w("tri_n")),
              fet("XGN2", "n", "gate_n", "slave", "VGND", w("tri_n")),
              fet("XGP1", "p", "Q", enable_b, "gate_p", w("tri_p")),
              fet("XGP2", "p", "gate_p", "slave", "VPWR", w("tri_p")),
              ".ends"]
    return "\n".join(lines) + "\n"


# FLIP-FLOP FIGURES ON THE CHARACTERISER'S TRIALS
def flop_figures(cell, netlist, corner, folder, mode_list, slew_ns=SLEW_NS, late=0.3e-9):
    """Clock-to-Q, setup and hold for each D edge and each mode, at one slew and the constraint load.

    mode_list holds (label, {pin: level}). The searches are the characteriser's
    fixed-step bisections by 10% clock-to-Q push-out.
    """
    flop = cell.flop
    output = next(iter(cell.outputs))
    load = engine.load_index(cell.max_load_pf)[sequential.CONSTRAINT_LOAD]
    ports = engine.netlist_ports(netlist, cell.name)
    vdd = corner.vdd
    trials, searches = [], []
    for label, modes in mode_list:
        for edge in ("rise", "fall"):
            trial = sequential.clock_to_q_trial(flop, modes, slew_ns, load, edge)
            trial.info.update(label=label, what="clock_to_q")
            trials.append(trial)
            for kind in ("setup", "hold"):
                extra = late if kind == "setup" else 0.0
                fail_end, pass_end = sequential.bracket(kind, slew_ns, slew_ns, extra)
                search = sequential.Search(f"{kind} {edge} D at {label}", fail_end, pass_end)
                search.info = {"label": label, "kind": kind, "edge": edge}
                search.make = (lambda offset, m=modes, k=kind, e=edge, x=extra: sequential.constraint_trial(
                    flop, m, k, slew_ns, slew_ns, e, offset, load, x))
                searches.append(search)
    for search in searches:
        for end in (search.fail_end, search.pass_end):
            trial = search.make(end)
            trial.info["search"] = search
            trials.append(trial)

    def run(batch, name):
        data, _, _, _ = sequential.run_round(cell, corner, netlist, ports, batch, folder, name)
        return data

    figures = {label: {} for label, _ in mode_list}
    ends = {}
    for trial, wave in zip(trials, run(trials, "round_0")):
        if "search" in trial.info:
            ends.setdefault(id(trial.info["search"]), {})[trial.info["offset"]] = \
                sequential.clock_to_q(wave, flop, output, trial, vdd)
            continue
        result = sequential.clock_to_q(wave, flop, output, trial, vdd)
        if result is None:
            raise StudyError(f"{cell.name} at {trial.info['label']}: Q missed in a clock-to-Q trial")
        figures[trial.info["label"]][f"clock_to_q_{trial.info['out_edge']}_ps"] = result["delay"] * 1e12
    for search in searches:
        found = ends[id(search)]
        reference = found[search.pass_end]
        if reference is None:
            raise StudyError(f"{search.name}: Q missed at the passing end")
        search.reference = reference
        search.check_bracket(sequential.passes(found[search.fail_end], reference), True)
    for step in range(1, sequential.SEARCH_STEPS + 1):
        batch = []
        for search in searches:
            trial = search.make(search.midpoint())
            trial.info["search"] = search
            batch.append(trial)
        for trial, wave in zip(batch, run(batch, f"round_{step}")):
            search = trial.info["search"]
            search.update(sequential.passes(sequential.clock_to_q(wave, flop, output, trial, vdd),
                                            search.reference))
    for search in searches:
        info = search.info
        figures[info["label"]][f"{info['kind']}_{info['edge']}_ps"] = search.value * 1e12
    return figures


def run_folder(*parts):
    folder = WORK.joinpath(*parts)
    if folder.exists():
        import shutil
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def header_file(corner, folder):
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(corners.header(corner)) + "\n")
    (Path(folder) / ".spiceinit").write_text(engine.SPICEINIT)
    return path.resolve()


def variant_netlist(variant):
    """The variant's schematic, written once; runs of one variant share it."""
    path = WORK / variant.name / f"{CELL}.spice"
    text = schematic(variant)
    if not path.is_file() or path.read_text() != text:
        path.parent.mkdir(parents=True, exist_ok=True)
        spare = path.with_suffix(".new")
        spare.write_text(text)
        spare.replace(path)
    return path.resolve()


SDC_MODES = [("sdc0", {"SDC": 0}), ("sdc1", {"SDC": 1})]


def variant_flop(variant, corner):
    cell = describe.load()[CELL]
    folder = run_folder(variant.name, f"flop_{corner.name}")
    return flop_figures(cell, variant_netlist(variant), corner, folder, SDC_MODES)


def base_flop(corner):
    cell = describe.load()[BASE]
    folder = run_folder(BASE, f"flop_{corner.name}")
    return flop_figures(cell, BASE_SCHEMATIC.resolve(), corner, folder, [("base", {})])["base"]


def variant_gain(variant, corner):
    folder = run_folder(variant.name, f"gain_{corner.name}")
    header = header_file(corner, folder)
    raw = sdc.run_gain(header, variant_netlist(variant), folder)
    return {"raw_ps": {name: value * 1e12 for name, value in raw.items()}, **sdc.gain_figures(raw)}


def variant_shift(variant, corner, skew=shift.SKEW):
    folder = run_folder(variant.name, f"shift_{corner.name}_{corner.temp:g}")
    results = shift.run_corner(variant_netlist(variant), corner, folder, skew=skew)
    return {name: len(wrong) for name, (wrong, _) in results.items()}


def variant_toggle(variant, corner):
    """Corrupted samples of the sdc_toggle deck on the variant's schematic."""
    folder = run_folder(variant.name, f"toggle_{corner.name}_{corner.temp:g}")
    header = header_file(corner, folder)
    changes = sdc.toggle_changes()
    text, cycles = sdc.toggle_deck(header, variant_netlist(variant), changes)
    (folder / "sdc_toggle.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "sdc_toggle.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "sdc_toggle.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StudyError(f"ngspice exited with {done.returncode} in {folder}")
    q, d = sdc.read_samples(done.stdout, cycles)
    return len(sdc.corrupt_samples(q, d, corner.vdd))


def energy(cell, netlist, corner, out, modes):
    """Energy a cycle in fJ, from the supplies and through the CLK pin, D still and D toggling."""
    load = engine.load_index(cell.max_load_pf)[sequential.CONSTRAINT_LOAD]
    result = sequential.cycle_energies(cell, corner, SLEW_NS, SLEW_NS, load, modes=modes,
                                       extracted=Path(netlist).parent, out=out)
    figures = {"still_fj": result["still_pj"] * 1e3, "toggle_fj": result["toggle_pj"] * 1e3,
               "clock_pin_still_fj": result["clock_pin_pj"] * 1e3,
               "clock_pin_toggle_fj": result["clock_pin_toggle_pj"] * 1e3}
    figures["total_still_fj"] = figures["still_fj"] + figures["clock_pin_still_fj"]
    figures["total_toggle_fj"] = figures["toggle_fj"] + figures["clock_pin_toggle_fj"]
    return figures


def variant_energy(variant, corner):
    cell = describe.load()[CELL]
    netlist = variant_netlist(variant)
    return {label: energy(cell, netlist, corner, WORK / variant.name / f"energy_{label}", modes)
            for label, modes in SDC_MODES}


def base_energy(corner):
    cell = describe.load()[BASE]
    return energy(cell, BASE_SCHEMATIC.resolve(), corner, WORK / BASE / "energy", {})


# CHOICE
HOLD_MARGIN_PS = 20.0               # SDC = 0 hold over limber_dff_1's, each D edge
CLOCK_TO_Q_LIMIT = 1.2              # SDC = 0 clock-to-Q over limber_dff_1's, each Q edge


def verdict(base, figures, gain, chains):
    """The tests of the choice at one corner: the chain, SDC = 0 against limber_dff_1, and the gain.

    chains holds the wrong samples of each temperature and mode.
    """
    sdc0 = figures["sdc0"]
    worst_hold = max(sdc0[f"hold_{edge}_ps"] - base[f"hold_{edge}_ps"] for edge in ("rise", "fall"))
    worst_tcq = max(sdc0[f"clock_to_q_{edge}_ps"] / base[f"clock_to_q_{edge}_ps"] for edge in ("rise", "fall"))
    wrong = 0
    for modes in chains.values():
        if set(modes) != {"sdc0", "sdc1"}:
            raise StudyError(f"a chain run holds the modes {sorted(modes)}, not sdc0 and sdc1")
        wrong += sum(modes.values())
    return {"wrong_samples": wrong,
            "sdc0_hold_over_base_ps": worst_hold, "sdc0_clock_to_q_over_base": worst_tcq,
            "sdc0_matched": worst_hold <= HOLD_MARGIN_PS and worst_tcq <= CLOCK_TO_Q_LIMIT,
            "dq_ratio": gain["dq_ratio"], "tcq_ratio": gain["tcq_ratio"]}


def choose(verdicts):
    """The variant to build, and why, from {variant: {corner: verdict}}.

    First no wrong sample in the chain, then SDC = 0 matched to limber_dff_1 at
    every corner. Of those, variants whose clock-to-Q ratio stays at or under
    1.0 everywhere rank by their worst D-to-Q ratio. When none does, the least
    clock-to-Q ratio wins, and the D-to-Q ratio breaks a tie.
    """
    if not verdicts:
        raise StudyError("no variant to choose from")
    safe = [name for name, by_corner in verdicts.items()
            if all(v["wrong_samples"] == 0 for v in by_corner.values())]
    matched = [name for name in safe if all(v["sdc0_matched"] for v in verdicts[name].values())]
    if not matched:
        raise StudyError("no variant keeps the chain and matches limber_dff_1 at SDC = 0")

    def worst(name, key):
        return max(v[key] for v in verdicts[name].values())

    flat = [name for name in matched if worst(name, "tcq_ratio") <= 1.0]
    if flat:
        best = min(flat, key=lambda name: (worst(name, "dq_ratio"), name))
        reason = "least D-to-Q ratio of the variants whose clock-to-Q does not rise"
    else:
        best = min(matched, key=lambda name: (worst(name, "tcq_ratio"), worst(name, "dq_ratio"), name))
        reason = "no variant keeps clock-to-Q from rising, so the least clock-to-Q ratio"
    return {"variant": best, "reason": reason, "safe": safe, "matched": matched, "flat": flat}


# VARIANTS OF THE STUDY
# Every width fits one finger of the template (nfets to 0.595 um, pfets to 0.72 um).
DRAWN_CLOCKS = {"select_n": 0.52, "select_p": 0.72, "tri_n": 0.42, "tri_p": 0.42}
SHORT_PATH = {"master_n": 0.52, "master_p": 0.72, "slave_pass_n": 0.52}
VARIANTS = [
    Variant("both_latches", "the cell as built: both latches on the selected clock, clk_d free-running",
            latch_clocks="both", delayed="inverters", widths={"mclk_n": 0.52, "mclk_p": 0.72}),
    Variant("master_nand", "the master alone on the selected clock and its own inverter, "
            "clk_d = NAND(clk_b, SDC)"),
    Variant("one_gate", "the master's true clock alone on the selector, its complement on clk_b, so that "
            "the window is the NAND and the selector", master_complement="clk_b", widths=DRAWN_CLOCKS),
    Variant("slave_gate", "one_gate with the slave's true clock through an always-on gate equal to the "
            "selector's", master_complement="clk_b", slave_gate=True, widths=DRAWN_CLOCKS),
    Variant("each_phase_late", "a selector for each master phase, the complement from clk_b or !clk_d",
            master_complement="late", widths=DRAWN_CLOCKS),
    Variant("each_phase_nor", "a selector for each master phase, the complement from clk_b or "
            "NOR(CLK, sdc_b)", master_complement="nor", widths=DRAWN_CLOCKS),
    Variant("short_path", "slave_gate with a wider master inverter and slave pass nfet",
            master_complement="clk_b", slave_gate=True, tri_inverter=True, widths={**DRAWN_CLOCKS, **SHORT_PATH}),
    # At SDC = 1 the master's pass nfet opens on clk_b while its keeper's pull-down still holds
    # on clk_m, a NAND and a selector later. After extraction that fight pulled a driving Q
    # below half supply in the sdc_gain deck (doc/sdcff.rst).
    Variant("keeper_cut", "short_path with the master keeper's pull-down also cut by clk_s, so that it lets "
            "go at the CLK fall", master_complement="clk_b", slave_gate=True, tri_inverter=True,
            keeper_cut=True, widths={**DRAWN_CLOCKS, **SHORT_PATH}),
]


# The rule of choose() picks short_path on the schematic. After extraction, short_path's keeper
# fought D at the falling CLK edge at SDC = 1 and pulled a driving Q below half the supply in
# the sdc_gain deck, so the cell is built as keeper_cut (doc/sdcff.rst).
BUILT = "keeper_cut"


# TABLE
def table(result):
    """The study as a reStructuredText list-table, one row a variant."""
    pair = list(result["base"])
    short = {name: name.split("_")[0] for name in pair}
    header = ["Variant", "Devices", "Wrong samples in the chain"]
    header += [f"SDC = 0 hold over {BASE} (ps), {short[c]}" for c in pair]
    header += [f"SDC = 0 clock-to-Q over {BASE}, {short[c]}" for c in pair]
    header += [f"SDC = 1 hold, D rising / falling (ps), {short[c]}" for c in pair]
    header += [f"D-to-Q ratio, {short[c]}" for c in pair]
    header += [f"Clock-to-Q ratio, {short[c]}" for c in pair]
    header += ["Corrupted sdc_toggle samples", f"Energy with the CLK pin, SDC = 0 / 1 (fJ), {short[pair[0]]}"]
    lines = [f".. Generated by limber/clocking_study.py from {OUT.name}; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - " + "\n     - ".join(header)]
    for name, entry in result["variants"].items():
        runs = entry["corners"]
        verdicts = [runs[c]["verdict"] for c in pair]
        toggles = sum(value for c in pair for key, value in runs[c].items() if key.startswith("toggle_"))
        energy = runs[pair[0]]["energy"]
        cells = [name.replace("_", " "), str(entry["devices"]), str(sum(v["wrong_samples"] for v in verdicts))]
        cells += [f"{v['sdc0_hold_over_base_ps']:+.0f}" for v in verdicts]
        cells += [f"{v['sdc0_clock_to_q_over_base']:.2f}" for v in verdicts]
        cells += [f"{runs[c]['flop']['sdc1']['hold_rise_ps']:.0f} / {runs[c]['flop']['sdc1']['hold_fall_ps']:.0f}"
                  for c in pair]
        cells += [f"{v['dq_ratio']:.3f}" for v in verdicts]
        cells += [f"{v['tcq_ratio']:.3f}" for v in verdicts]
        cells += [str(toggles), f"{energy['sdc0']['total_still_fj']:.1f} / {energy['sdc1']['total_still_fj']:.1f}"]
        lines.append("   * - " + "\n     - ".join(cells))
    return lines + [""]


# RUN
def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--", *INPUTS], capture_output=True, text=True)
    if done.returncode != 0:
        raise StudyError("not in a git checkout")
    return done.stdout.strip() + (" with local changes" if dirty.stdout.strip() else "")


def points(corner_list):
    return [replace(corner, name=f"{corner.name}_at_{temp}C", temp=temp)
            for corner in corner_list for temp in TEMPERATURES]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m limber.clocking_study")
    parser.add_argument("--jobs", type=int, default=engine.workers())
    parser.add_argument("--variant", action="append", help="run only these (default: all, and the choice)")
    parser.add_argument("--render", action="store_true", help="only rewrite the table from the JSON")
    args = parser.parse_args(argv)
    if args.render:
        TABLE.write_text("\n".join(table(json.loads(OUT.read_text()))))
        return
    variants = [v for v in VARIANTS if not args.variant or v.name in args.variant]
    if args.variant and len(variants) != len(set(args.variant)):
        sys.exit(f"unknown variant among {', '.join(args.variant)}")
    pair = corners.ci_pair()
    jobs = [(BASE, corner.name, "flop", lambda c=corner: base_flop(c)) for corner in pair]
    jobs += [(BASE, corner.name, "energy", lambda c=corner: base_energy(c)) for corner in pair]
    for variant in variants:
        variant_netlist(variant)
        for corner in pair:
            jobs += [(variant.name, corner.name, "flop", lambda v=variant, c=corner: variant_flop(v, c)),
                     (variant.name, corner.name, "gain", lambda v=variant, c=corner: variant_gain(v, c)),
                     (variant.name, corner.name, "energy", lambda v=variant, c=corner: variant_energy(v, c))]
        for point in points(pair):
            corner = point.name.split("_at_")[0]
            jobs += [(variant.name, corner, f"chain_{point.temp:g}C", lambda v=variant, p=point: variant_shift(v, p)),
                     (variant.name, corner, f"toggle_{point.temp:g}C", lambda v=variant, p=point: variant_toggle(v, p))]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(lambda job: (job[:3], job[3]()), jobs))
    runs = {}
    for (name, corner, what), value in done:
        runs.setdefault(name, {}).setdefault(corner, {})[what] = value

    result = {"run": f"python3 -m limber.clocking_study at {commit()}", "slew_ns": SLEW_NS,
              "base": runs[BASE], "variants": {}}
    verdicts = {}
    for variant in variants:
        entry = {"about": variant.about, "widths_um": {**DEFAULT_WIDTHS, **variant.widths},
                 "devices": sum(1 for line in schematic(variant).splitlines() if line.startswith("X")),
                 "corners": runs[variant.name]}
        for corner in pair:
            run = runs[variant.name][corner.name]
            chains = {key[len("chain_"):]: value for key, value in run.items() if key.startswith("chain_")}
            verdict_here = verdict(runs[BASE][corner.name]["flop"], run["flop"], run["gain"], chains)
            run["verdict"] = verdict_here
            verdicts.setdefault(variant.name, {})[corner.name] = verdict_here
        result["variants"][variant.name] = entry
    if not args.variant:
        result["choice"] = choose(verdicts)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text(json.dumps(result, indent=1) + "\n")
    if not args.variant:
        TABLE.write_text("\n".join(table(result)))
    print(json.dumps({"verdicts": verdicts, "choice": result.get("choice")}, indent=1))


if __name__ == "__main__":
    sys.exit(main())
