"""Decks, ngspice runs and tables for one cell at one corner."""

import json
import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import boolean, corners, describe, waves

BUILD = Path("build")
EXTRACTED = BUILD / "extracted"
CHAR = BUILD / "char"

# LIBRARY CONVENTIONS
THRESHOLDS = {"input": 0.5, "output": 0.5, "slew_low": 0.2, "slew_high": 0.8, "settle": 0.05}
SLEW_INDEX_NS = [0.01, 0.04, 0.15, 0.5, 1.5]
LOAD_FIRST_PF = 0.0005
LOAD_POINTS = 5
CAP_SLEW = 1                        # slew index of the pin capacitance trials
LEAKAGE_GMIN = 1e-15
TRAN_GMIN = 1e-12

# TRIAL TIMING
RAMP_START = 50e-12
SETTLE_S = 1e-9                     # after the ramp, plus the load term below
SETTLE_S_PER_PF = 60e-9
MAX_STEP = 2e-12
STEPS_PER_RAMP = 20

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
# `rusage time` prints ngspice's analysis CPU time summed over the run so far
ANALYSIS_TIME = "rusage time"
_ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (.*)$", re.M)
_ERROR = re.compile(r"^\s*(error|fatal)\b.*|could not find a valid modelname|singular matrix|"
                    r"timestep too small", re.I | re.M)


class CharError(RuntimeError):
    pass


# INDEX
def load_index(max_load_pf, first=LOAD_FIRST_PF, points=LOAD_POINTS):
    if max_load_pf <= first:
        raise CharError(f"largest load {max_load_pf} pF is not above the first {first} pF")
    ratio = (max_load_pf / first) ** (1 / (points - 1))
    return [float(f"{first * ratio ** k:.4g}") for k in range(points)]


def ramp_seconds(slew_ns, thresholds=THRESHOLDS):
    """Full-swing time of the straight ramp whose low-to-high threshold time is the slew."""
    return slew_ns * 1e-9 / (thresholds["slew_high"] - thresholds["slew_low"])


def pwl(level_from, level_to, ramp):
    if ramp is None:
        return f"[ 0 {level_from:g} 1 {level_from:g} ]"
    return (f"[ 0 {level_from:g} {RAMP_START:.6g} {level_from:g} "
            f"{RAMP_START + ramp:.6g} {level_to:g} 1 {level_to:g} ]")


# NETLIST
def netlist_ports(path, cell):
    path = Path(path)
    if not path.is_file():
        raise CharError(f"no extracted netlist {path}; run `signoff extract` first")
    text = path.read_text(errors="replace")
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not found:
        raise CharError(f"{path} has no subcircuit {cell}")
    if not re.search(r"^\.ends\b", text[found.end():], re.M | re.I):
        raise CharError(f"{path}: subcircuit {cell} has no .ends")
    ports = found.group(1).split()
    if any("=" in port for port in ports):
        raise CharError(f"{path}: subcircuit {cell} has parameters on its port line")
    return ports


# TRIALS
def trials_for(cell, loads):
    """The transient trials of a cell, in the order the deck runs them."""
    trials = []
    for arc in cell.arcs:
        for side in arc.side_states:
            for in_edge in ("rise", "fall"):
                out_edge = in_edge if arc.sense == "positive_unate" else ("fall" if in_edge == "rise" else "rise")
                for i, slew in enumerate(SLEW_INDEX_NS):
                    for j, load in enumerate(loads):
                        trials.append({"kind": "arc", "arc": arc, "side": side, "in_edge": in_edge,
                                       "out_edge": out_edge, "slew_ns": slew, "load_pf": load,
                                       "i": i, "j": j})
    for pin in cell.inputs:
        arcs = [arc for arc in cell.arcs if arc.pin == pin]
        side = arcs[0].side_states[0] if arcs else {name: 0 for name in cell.inputs if name != pin}
        for in_edge in ("rise", "fall"):
            trials.append({"kind": "cap", "pin": pin, "side": side, "in_edge": in_edge,
                           "slew_ns": SLEW_INDEX_NS[CAP_SLEW], "load_pf": loads[0]})
    for k, trial in enumerate(trials):
        trial["file"] = f"trial_{k}.txt"
        pin = trial["arc"].pin if trial["kind"] == "arc" else trial["pin"]
        trial["pin"] = pin
        ramp = ramp_seconds(trial["slew_ns"])
        trial["ramp"] = ramp
        trial["stop"] = RAMP_START + ramp + SETTLE_S + SETTLE_S_PER_PF * trial["load_pf"]
    return trials


def deck_head(cell, corner, netlist, ports, title, combined=None):
    """Models, the cell once, its supplies, one PWL source an input and a load an output, up to .control.

    Returns the lines, the source names and the vectors that wrdata writes.
    """
    vdd = corner.vdd
    supplies = {"VPWR": vdd, "VGND": 0.0, "VPB": vdd, "VNB": 0.0}
    lines = [f"* {cell.name} {title} at {corner.name}", *corners.header(corner, combined),
             f".include {Path(netlist).resolve()}",
             f"xdut {' '.join(port.lower() for port in ports)} {cell.name}"]
    for name, level in supplies.items():
        lines.append(f"v{name.lower()} {name.lower()} 0 {level:g}")
    for pin in cell.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)")
    for output in cell.outputs:
        lines.append(f"cload_{output.lower()} {output.lower()} 0 1f")
    # KLU factors the RC-extracted matrices in about a third of the time of the
    # default sparse solver, with delays equal to seven digits on limber_sdcff_1.
    lines.append(".option method=gear reltol=1e-4 klu")
    sources = [f"v{name.lower()}" for name in supplies] + [f"v{pin.lower()}" for pin in cell.inputs]
    vectors = ([f"v({pin.lower()})" for pin in cell.inputs] + [f"v({out.lower()})" for out in cell.outputs]
               + [f"i({source})" for source in sources])
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    return lines, sources, vectors


def deck(cell, corner, netlist, ports, trials, combined=None):
    vdd = corner.vdd
    lines, sources, vectors = deck_head(cell, corner, netlist, ports, "characterisation", combined)

    # leakage, one operating point a state
    lines.append(f"option gmin={LEAKAGE_GMIN:g}")
    for k, state in enumerate(cell.states()):
        for pin, level in state.items():
            lines.append(f"alter @v{pin.lower()}[pwl] = {pwl(level * vdd, level * vdd, None)}")
        lines.append("op")
        lines.append(ANALYSIS_TIME)
        lines.append(f'echo "leakage {k} ' + " ".join(f"$&i({source})" for source in sources) + '"')
        lines.append("destroy all")
    lines.append(f"option gmin={TRAN_GMIN:g}")

    # transients
    for trial in trials:
        rise = trial["in_edge"] == "rise"
        for pin in cell.inputs:
            if pin == trial["pin"]:
                start, end = (0.0, vdd) if rise else (vdd, 0.0)
                lines.append(f"alter @v{pin.lower()}[pwl] = {pwl(start, end, trial['ramp'])}")
            else:
                level = trial["side"][pin] * vdd
                lines.append(f"alter @v{pin.lower()}[pwl] = {pwl(level, level, None)}")
        for output in cell.outputs:
            lines.append(f"alter cload_{output.lower()} = {trial['load_pf'] * 1e-12:.6g}")
        step = min(MAX_STEP, trial["ramp"] / STEPS_PER_RAMP)
        lines.append(f"tran {step:.6g} {trial['stop']:.6g} 0 {step:.6g}")
        lines.append(ANALYSIS_TIME)
        lines.append(f"wrdata {trial['file']} {' '.join(vectors)}")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", sources


# NGSPICE
def run_ngspice(deck_path):
    """ngspice in batch mode in the deck's folder; returns the log and its CPU and wall seconds."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise CharError("ngspice is not on PATH")
    folder = deck_path.parent
    (folder / ".spiceinit").write_text(SPICEINIT)
    log_path = folder / "ngspice.out"
    start = time.monotonic()
    with open(log_path, "w") as log:
        proc = subprocess.Popen([ngspice, "-b", deck_path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=dict(os.environ, HOME=str(folder)))
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start
    text = log_path.read_text(errors="replace")
    if proc.returncode != 0:
        raise CharError(f"ngspice exited with {proc.returncode} in {folder}; see ngspice.out")
    problem = _ERROR.search(text)
    if problem:
        raise CharError(f"ngspice reported '{problem.group(0).strip()}' in {folder}")
    return text, usage.ru_utime + usage.ru_stime, wall


def analysis_seconds(text, count):
    """CPU seconds of each analysis, from the running totals that follow each one in the log."""
    found = _ANALYSIS.findall(text)
    if len(found) != count:
        raise CharError(f"ngspice printed {len(found)} analysis times for {count} analyses")
    try:
        totals = [float(value) for value in found]
    except ValueError:
        raise CharError(f"garbled analysis time in {found}") from None
    seconds = []
    for before, after in zip([0.0] + totals, totals):
        if not math.isfinite(after) or after < before:
            raise CharError(f"analysis time runs from {before} to {after} s")
        seconds.append(after - before)
    return seconds


def tally(profile, kind, seconds, count=1):
    """Adds trials and CPU seconds to a profile of {kind: {"trials", "cpu_s"}}."""
    entry = profile.setdefault(kind, {"trials": 0, "cpu_s": 0.0})
    entry["trials"] += count
    entry["cpu_s"] += seconds
    return profile


def rounded(profile):
    return {kind: {"trials": entry["trials"], "cpu_s": round(entry["cpu_s"], 2)} for kind, entry in profile.items()}


def parse_leakage(text, count, sources):
    values = {}
    for line in text.splitlines():
        if not line.startswith("leakage "):
            continue
        fields = line.split()
        if len(fields) != 2 + len(sources):
            raise CharError(f"leakage line has {len(fields) - 2} currents for {len(sources)} sources: {line}")
        try:
            state, currents = int(fields[1]), [float(value) for value in fields[2:]]
        except ValueError:
            raise CharError(f"garbled leakage line: {line}") from None
        if state in values:
            raise CharError(f"leakage state {state} printed twice")
        values[state] = dict(zip(sources, currents))
    if sorted(values) != list(range(count)):
        raise CharError(f"ngspice printed leakage for states {sorted(values)}, expected 0 to {count - 1}")
    return [values[k] for k in range(count)]


def leakage_power(currents, levels):
    """Power that every source delivers, in W (ngspice's source current is negative when it delivers)."""
    return -sum(levels[source] * current for source, current in currents.items())


# TABLES
def worst(tables):
    """Entry by entry, the largest of several tables of the same shape."""
    return [[max(values) for values in zip(*rows)] for rows in zip(*tables)]


def mean(tables):
    return [[sum(values) / len(values) for values in zip(*rows)] for rows in zip(*tables)]


def grid(rows, columns):
    return [[None] * columns for _ in range(rows)]


def measure(cell, corner, trials, leak_by_state, loads, folder):
    vdd = corner.vdd
    states = list(cell.states())
    leak = {tuple(sorted(state.items())): watts for state, watts in zip(states, leak_by_state)}
    shape = (len(SLEW_INDEX_NS), len(loads))
    per_arc = {}
    caps = {}
    for trial in trials:
        data = waves.read(folder / trial["file"])
        pin = trial["pin"]
        before = {**trial["side"], pin: 1 if trial["in_edge"] == "fall" else 0}
        after = {**trial["side"], pin: 1 - before[pin]}
        if trial["kind"] == "cap":
            charge = waves.integral(data.time, data[f"i(v{pin.lower()})"])
            caps.setdefault(pin, {})[trial["in_edge"]] = abs(charge) / vdd * 1e12
            continue
        arc = trial["arc"]
        result = waves.transition(data, pin, arc.output, trial["in_edge"], trial["out_edge"], vdd, THRESHOLDS)
        energy = waves.supply_energy(data, ("vvpwr", "vvpb"), vdd)
        leak_before = leak[tuple(sorted(before.items()))]
        leak_after = leak[tuple(sorted(after.items()))]
        energy -= leak_before * result["t_in"] + leak_after * (data.time[-1] - result["t_in"])
        if trial["out_edge"] == "rise":
            energy -= trial["load_pf"] * 1e-12 * vdd ** 2
        key = (id(arc), tuple(sorted(trial["side"].items())))
        tables = per_arc.setdefault(key, {"arc": arc})
        delay_name = "cell_rise" if trial["out_edge"] == "rise" else "cell_fall"
        slew_name = "rise_transition" if trial["out_edge"] == "rise" else "fall_transition"
        energy_name = "rise_energy_pj" if trial["out_edge"] == "rise" else "fall_energy_pj"
        for name, value in ((delay_name, result["delay"] * 1e9), (slew_name, result["slew"] * 1e9),
                            (energy_name, energy * 1e12)):
            tables.setdefault(name, grid(*shape))[trial["i"]][trial["j"]] = value

    arcs = []
    for arc in cell.arcs:
        sides = [tables for key, tables in per_arc.items() if tables["arc"] is arc]
        entry = {"pin": arc.pin, "output": arc.output, "sense": arc.sense,
                 "when": boolean.condition(arc.when) if arc.when else ""}
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            entry[name] = worst([side[name] for side in sides])
        for name in ("rise_energy_pj", "fall_energy_pj"):
            entry[name] = mean([side[name] for side in sides])
        for name, table in entry.items():
            if isinstance(table, list) and any(value is None for row in table for value in row):
                raise CharError(f"{cell.name}: {arc.pin} to {arc.output} {name} has unmeasured points")
        arcs.append(entry)

    pins = {}
    for pin in cell.inputs:
        if set(caps.get(pin, {})) != {"rise", "fall"}:
            raise CharError(f"{cell.name}: no capacitance trials for {pin}")
        pins[pin] = {"rise_capacitance_pf": caps[pin]["rise"], "fall_capacitance_pf": caps[pin]["fall"]}
    leakage = [{"when": boolean.condition(state), "power_nw": watts * 1e9}
               for state, watts in zip(states, leak_by_state)]
    return arcs, pins, leakage


def characterise(cell, corner, extracted=EXTRACTED, out=CHAR, combined=None):
    started, python_cpu = time.monotonic(), time.thread_time()
    netlist = Path(extracted) / f"{cell.name}.spice"
    ports = netlist_ports(netlist, cell.name)
    needed = set(cell.inputs) | set(cell.outputs) | set(describe.SUPPLIES)
    if set(ports) != needed:
        raise CharError(f"{netlist}: ports {' '.join(ports)} differ from the description's "
                        f"{' '.join(sorted(needed))}")
    loads = load_index(cell.max_load_pf)
    trials = trials_for(cell, loads)
    folder = Path(out) / "run" / cell.name / corner.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    text, sources = deck(cell, corner, netlist, ports, trials, combined)
    deck_path = folder / "char.sp"
    deck_path.write_text(text)
    log, cpu, wall = run_ngspice(deck_path)

    levels = {"vvpwr": corner.vdd, "vvgnd": 0.0, "vvpb": corner.vdd, "vvnb": 0.0}
    states = list(cell.states())
    currents = parse_leakage(log, len(states), sources)
    leak_by_state = []
    for state, by_source in zip(states, currents):
        source_levels = dict(levels)
        source_levels.update({f"v{pin.lower()}": level * corner.vdd for pin, level in state.items()})
        leak_by_state.append(leakage_power(by_source, source_levels))
    arcs, pins, leakage = measure(cell, corner, trials, leak_by_state, loads, folder)
    seconds = analysis_seconds(log, len(states) + len(trials))
    profile = tally({}, "leakage", sum(seconds[:len(states)]), len(states))
    for trial, used in zip(trials, seconds[len(states):]):
        tally(profile, "delay and slew tables" if trial["kind"] == "arc" else "capacitance", used)

    result = {
        "cell": cell.name,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "netlist": str(netlist),
        "thresholds": THRESHOLDS,
        "driver": "straight ramp, full swing in slew / (slew_high - slew_low)",
        "index": {"slew_ns": SLEW_INDEX_NS, "load_pf": loads},
        "inputs": pins,
        "outputs": {name: {"function": cell.outputs[name], "max_capacitance_pf": loads[-1]}
                    for name in cell.outputs},
        "arcs": arcs,
        "leakage": leakage,
        "run": {"trials": len(trials), "ngspice_cpu_s": round(cpu, 2), "ngspice_wall_s": round(wall, 2),
                "cpu_s": round(cpu + time.thread_time() - python_cpu, 2),
                "wall_s": round(time.monotonic() - started, 2), "folder": str(folder),
                "profile": rounded(profile)},
    }
    path = Path(out) / cell.name / f"{corner.name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1) + "\n")
    return result


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def characterise_any(cell, corner, **options):
    if cell.flop is not None:
        from . import sequential
        return sequential.characterise(cell, corner, **options)
    return characterise(cell, corner, **options)


def characterise_all(cells, corner_list, jobs=None, **options):
    pairs = [(cell, corner) for cell in cells for corner in corner_list]
    pairs.sort(key=lambda pair: pair[0].flop is None)
    with ThreadPoolExecutor(max_workers=jobs or workers()) as pool:
        return list(pool.map(lambda pair: characterise_any(*pair, **options), pairs))
