"""Decks and judge of the shift-chain benches: three flip-flops in a chain with the clock skewed down it."""

import os
import re
import subprocess
from pathlib import Path

from .char import corners, engine
from .sdc import BenchError, logic_level, printed, pwl_text, supplies

PATTERN = (1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 0)
STAGES = 3
SKEW = 50e-12                       # each stage's clock after the one before
# Q is back within 10% of its rail 1.33 ns after its clock edge (ss, 1.62 V, 125 C, SDC = 0),
# after a dip at the falling edge, and is read at 1.9 ns.
PERIOD = 2e-9
SETTLE_CYCLES = 2                   # edges before the pattern, enough to clear stage 3's start-up state
SLEW_NS = 0.04                      # CLK and D, 20% to 80%
SAMPLE_LEAD = 0.1e-9                # Q is read this long before its own clock's rising edge
# The step must resolve a race of a few ps. On the schematic of the earlier build of
# limber_sdcff_1 at tt and SDC = 0, the chain first failed at 170 ps of skew with
# 10 ps steps and at 169 ps with 2 ps.
MAX_STEP = 10e-12
SDC_MODES = ({"SDC": 0}, {"SDC": 1})
SUPPLY_NETS = {"VPWR": "vpwr", "VGND": "vgnd", "VPB": "vpwr", "VNB": "vgnd"}


# BITS
def held_bits(bits=PATTERN, stages=STAGES):
    """The bit each stage must hold at each sample, [stage][cycle].

    Cycle c is the pattern's bit c at stage 1, so stage s + 1 holds the pattern
    delayed by s cycles. Before the pattern the chain holds the complement of
    its first bit, and after it the complement of its last bit, so that a
    stage that races takes a different bit at either end as well.
    """
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise BenchError(f"pattern {bits!r} is not a list of 0 and 1")
    lead, tail = 1 - bits[0], 1 - bits[-1]
    return [[lead] * stage + list(bits) + [tail] * (stages - 1 - stage) for stage in range(stages)]


def data_bits(bits=PATTERN, stages=STAGES, settle=SETTLE_CYCLES):
    """D of stage 1, one bit a cycle; the rising edge n (from 1) loads bit n - 1."""
    return [1 - bits[0]] * settle + list(bits) + [1 - bits[-1]] * (stages - 1)


# WAVES
def clock_points(cycles, delay, period=PERIOD, ramp=None):
    ramp = engine.ramp_seconds(SLEW_NS) if ramp is None else ramp
    points = [(0.0, 0)]
    for n in range(1, cycles + 1):
        rise = n * period + delay
        points += [(rise - ramp / 2, 0), (rise + ramp / 2, 1),
                   (rise + period / 2 - ramp / 2, 1), (rise + period / 2 + ramp / 2, 0)]
    return points


def data_points(stream, period=PERIOD, ramp=None):
    """Bit j from mid-period after rising edge j, bit 0 from the start."""
    ramp = engine.ramp_seconds(SLEW_NS) if ramp is None else ramp
    points = [(0.0, stream[0])]
    for j in range(1, len(stream)):
        if stream[j] != stream[j - 1]:
            middle = (j + 0.5) * period
            points += [(middle - ramp / 2, stream[j - 1]), (middle + ramp / 2, stream[j])]
    return points


def sample_time(stage, cycle, skew=SKEW, period=PERIOD, settle=SETTLE_CYCLES, lead=SAMPLE_LEAD):
    """Just before the rising edge of stage + 1's clock that follows the one loading its bit of this cycle."""
    edge = settle + cycle + 2
    return edge * period + stage * skew - lead


# DECK
def instance(name, ports, nets):
    missing = [port for port in ports if port.upper() not in nets]
    if missing:
        raise BenchError(f"{name}: no net for port {', '.join(missing)}")
    return f"{name} {' '.join(nets[port.upper()] for port in ports)}"


def mode_name(held):
    return "_".join(f"{pin.lower()}{level}" for pin, level in sorted(held.items()))


def shift_deck(header, netlist, cell, ports, held=None, skew=SKEW, bits=PATTERN, period=PERIOD,
               settle=SETTLE_CYCLES):
    """The chain with a fourth cell on the last Q as its load, each with its own clock, pins in held tied.

    Returns the deck and the number of samples it reads.
    """
    held = held or {}
    upper = [port.upper() for port in ports]
    for pin in ("CLK", "D", "Q"):
        if pin not in upper:
            raise BenchError(f"{cell} has no {pin} port")
    for pin in held:
        if pin.upper() not in upper or pin.upper() in ("CLK", "D", "Q", *SUPPLY_NETS):
            raise BenchError(f"{cell} has no input {pin} to hold")
    stream = data_bits(bits, settle=settle)
    cycles = len(stream) + 1
    rows = held_bits(bits)
    times = [[sample_time(stage, cycle, skew, period, settle) for cycle in range(len(row))]
             for stage, row in enumerate(rows)]
    stop = max(max(row) for row in times) + SAMPLE_LEAD

    title = f"* {cell} shift chain, skew {skew * 1e12:g} ps" + (f", {mode_name(held)}" if held else "")
    lines = [title, f".include {header}", f".include {netlist}"]

    # CHAIN AND LOAD
    for stage in range(STAGES + 1):
        nets = dict(SUPPLY_NETS)
        nets.update({pin.upper(): pin.lower() for pin in held})
        nets.update({"CLK": f"clk{stage + 1}", "D": f"d{stage + 1}", "Q": f"d{stage + 2}"})
        name = f"xstage{stage + 1}" if stage < STAGES else "xload"
        lines.append(instance(name, ports, nets) + f" {cell}")

    # SOURCES
    lines += supplies()
    for pin, level in sorted(held.items()):
        value = f"{{{level}*vdd}}" if level else "0"
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {value}")
    for stage in range(STAGES + 1):
        clock = clock_points(cycles, stage * skew, period)
        lines.append(f"vclk{stage + 1} clk{stage + 1} 0 pwl({pwl_text(clock)})")
    lines.append(f"vd1 d1 0 pwl({pwl_text(data_points(stream, period))})")
    lines += [".option method=gear reltol=1e-4 klu",
              f".tran 1p {stop:.6g} 0 {MAX_STEP:.6g}"]

    # SAMPLES
    for stage, row in enumerate(times):
        for cycle, t in enumerate(row):
            lines.append(f".meas tran q{stage + 1}_{cycle} find v(d{stage + 2}) at={t:.6g}")
    lines.append(".end")
    return "\n".join(lines) + "\n", sum(len(row) for row in rows)


# JUDGE
def read_samples(text, bits=PATTERN):
    """Q samples [stage][cycle] from ngspice's output; every sample exactly once, and no other."""
    rows = held_bits(bits)
    found = re.findall(r"^\s*(q\d+_\d+)\s*=", text, re.M)
    expected = {f"q{stage + 1}_{cycle}" for stage, row in enumerate(rows) for cycle in range(len(row))}
    if len(found) != len(expected) or set(found) != expected:
        faults = [f"{label} {', '.join(sorted(names))}" for label, names in (
            ("missing", expected - set(found)), ("unknown", set(found) - expected),
            ("repeated", {name for name in found if found.count(name) > 1})) if names]
        raise BenchError(f"ngspice printed {len(found)} Q samples for the deck's {len(expected)}; "
                         + "; ".join(faults))
    return [[printed(text, f"q{stage + 1}_{cycle}") for cycle in range(len(row))] for stage, row in enumerate(rows)]


def wrong_samples(samples, vdd, bits=PATTERN):
    """(stage, cycle) of every sample that is off the rails or not the bit its stage must hold; stages from 1."""
    rows = held_bits(bits)
    if len(samples) != len(rows) or any(len(got) != len(row) for got, row in zip(samples, rows)):
        shape = [len(got) for got in samples]
        raise BenchError(f"samples of {shape} cycles a stage; need {[len(row) for row in rows]}")
    wrong = []
    for stage, (got, row) in enumerate(zip(samples, rows)):
        for cycle, (volts, bit) in enumerate(zip(got, row)):
            if logic_level(volts, vdd) != bit:
                wrong.append((stage + 1, cycle))
    return wrong


# RUNS
def bench_spiceinit():
    """The project's ngspice init, or None under signoff.

    A .spiceinit beside the deck takes precedence over the one that signoff
    supplies through SPICE_USERINIT_DIR, so none is written there.
    """
    return None if os.environ.get("SPICE_USERINIT_DIR") else engine.SPICEINIT


def run_mode(header, netlist, cell, ports, held, folder, vdd, skew=SKEW, bits=PATTERN,
             spiceinit=engine.SPICEINIT, period=PERIOD, settle=SETTLE_CYCLES):
    """One mode in its own folder; returns the wrong samples and the sample count."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, count = shift_deck(Path(header).resolve(), Path(netlist).resolve(), cell, ports, held, skew, bits,
                             period, settle)
    (folder / "shift.sp").write_text(text)
    if spiceinit is not None:
        (folder / ".spiceinit").write_text(spiceinit)
    done = subprocess.run(["ngspice", "-b", "shift.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "shift.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}; see {folder / 'shift.log'}")
    samples = read_samples(done.stdout, bits)
    return wrong_samples(samples, vdd, bits), count


def run_modes(header, netlist, cell, folder, vdd, modes=({},), skew=SKEW, bits=PATTERN,
              spiceinit=engine.SPICEINIT):
    """Every mode of a cell, a folder each; returns {mode name: (wrong samples, count)}."""
    try:
        ports = engine.netlist_ports(netlist, cell)
    except engine.CharError as error:
        raise BenchError(str(error)) from None
    results = {}
    for held in modes:
        name = mode_name(held) or "run"
        results[name] = run_mode(header, netlist, cell, ports, held, Path(folder) / name, vdd, skew, bits,
                                 spiceinit)
    return results


def run_corner(netlist, corner, folder, cell="limber_sdcff_1", modes=SDC_MODES, skew=SKEW, bits=PATTERN):
    """The chain on any netlist at any corners.Corner, for studies outside signoff."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(corners.header(corner)) + "\n")
    return run_modes(header, netlist, cell, folder, corner.vdd, modes, skew, bits)


def report(results):
    """The bench's printed figures: the sum over modes, each mode's own count when there are several."""
    lines = []
    for name, (wrong, _) in results.items():
        lines += [f"# wrong sample at {name}: stage {stage}, cycle {cycle}" for stage, cycle in wrong]
    figures = [f"samples = {sum(count for _, count in results.values())}",
               f"wrong_samples = {sum(len(wrong) for wrong, _ in results.values())}"]
    if len(results) > 1:
        figures += [f"wrong_samples_{name} = {len(wrong)}" for name, (wrong, _) in results.items()]
    return lines, figures


# STUDY RUNS OUTSIDE SIGNOFF
def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python3 -m limber.shift")
    parser.add_argument("--cell", default="limber_sdcff_1")
    parser.add_argument("--netlist", help="default: build/extracted/CELL.spice")
    parser.add_argument("--process", default="ff", choices=corners.PROCESSES)
    parser.add_argument("--vdd", type=float, default=1.98)
    parser.add_argument("--temp", type=float, default=-40)
    parser.add_argument("--skew-ps", type=float, default=SKEW * 1e12)
    args = parser.parse_args(argv)
    name = f"{args.process}_{'n' if args.temp < 0 else ''}{abs(args.temp):g}C_{args.vdd:.2f}".replace(".", "v")
    corner = corners.Corner(name, args.process, args.vdd, args.temp)
    netlist = Path(args.netlist or engine.EXTRACTED / f"{args.cell}.spice")
    modes = SDC_MODES if "SDC" in [port.upper() for port in engine.netlist_ports(netlist, args.cell)] else ({},)
    folder = engine.BUILD / "shift" / args.cell / f"{name}_{args.skew_ps:g}ps"
    results = run_corner(netlist, corner, folder, args.cell, modes, args.skew_ps * 1e-12)
    notes, figures = report(results)
    print(f"# {args.cell} at {name}, {args.skew_ps:g} ps of skew a stage, {netlist}")
    print("\n".join(notes + figures))


if __name__ == "__main__":
    main()
