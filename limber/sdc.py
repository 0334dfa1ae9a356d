"""Decks and figures of the two SDC benches of limber_sdcff_1: sdc_toggle and sdc_gain."""

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

CELL = "limber_sdcff_1"
PORTS = ("CLK", "D", "SDC", "Q", "VPWR", "VGND", "VPB", "VNB")


class BenchError(RuntimeError):
    pass


def instance(name, clk, d, sdc, q, cell=CELL):
    return f"{name} {clk} {d} {sdc} {q} vpwr vgnd vpwr vgnd {cell}"


def supplies():
    return ["vpwr vpwr 0 {vdd}", "vgnd vgnd 0 0"]


def printed(text, name):
    """The one finite number that ngspice printed as 'name = value'."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if len(found) != 1:
        raise BenchError(f"ngspice printed {len(found)} values for {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} = {found[0]} is not finite")
    return value


# SDC_TOGGLE
PERIOD = 2e-9
PHASES = 16
EDGE_WINDOW = 0.3e-9                # SDC changes this far either side of each CLK edge
EDGE_STEP = 10e-12
CLOCK_RAMP = 50e-12
SDC_RAMP = 100e-12
SAMPLE_LEAD = 0.35e-9               # Q and D are read this long before each rising CLK edge
SETTLE_CYCLES = 3
MAX_STEP = 50e-12                   # toggle runs; its samples moved by under 5 mV against 10 ps
RAIL_SHARE = 0.1                    # a sample within this share of a rail is a logic level


@dataclass(frozen=True)
class Change:
    cycle: int                      # counted from the first rising edge at PERIOD
    offset: float                   # from that cycle's rising edge, in s
    level: int                      # SDC after the change
    label: str


def toggle_changes(period=PERIOD, phases=PHASES, window=EDGE_WINDOW, step=EDGE_STEP):
    """SDC changes at each phase and at each offset around either edge, rising and falling, two a cycle.

    Offsets are taken from the rising edge of the change's cycle. Each place in
    the first half of the cycle is paired with the place half a period later.
    SDC rises at the first place and falls at the second in one cycle, and on
    a second pass rises at the second and falls at the first of the next
    cycle. Changes are thus 0.8 ns or more apart at the 2 ns period.
    """
    if phases % 2:
        raise BenchError(f"{phases} phases cannot be paired half a period apart")
    count = int(round(window / step))
    half = period / 2
    early = [(k * period / phases, f"phase {k}/{phases}") for k in range(phases // 2)]
    late = [(offset + half, f"phase {k + phases // 2}/{phases}") for k, (offset, _) in enumerate(early)]
    steps = range(-count, count + 1)
    around = [((j * step, f"CLK rise {j * step * 1e12:+.0f} ps"),
               (half + j * step, f"CLK fall {j * step * 1e12:+.0f} ps")) for j in steps]
    order = []
    for pairs in (list(zip(early, late)), around):
        for first, second in pairs:
            order += [(first, 1), (second, 0)]
        for first, second in pairs:
            order += [(second, 1), (first, 0)]

    changes = []
    cycle = SETTLE_CYCLES
    last = None
    for (offset, label), level in order:
        # the first cycle that leaves two SDC ramps after the change before
        while last is not None and cycle * period + offset < last + 2 * SDC_RAMP:
            cycle += 1
        changes.append(Change(cycle, offset, level, label))
        last = cycle * period + offset
    return changes


def sdc_wave(changes, period=PERIOD, ramp=SDC_RAMP):
    """PWL points (time, level 0 or 1) of SDC for a list of changes; SDC starts at 0."""
    points = [(0.0, 0)]
    level = 0
    last = 0.0
    for change in changes:
        if change.level == level:
            raise BenchError(f"SDC is already {level} before the change at {change.label}")
        start = (change.cycle + 1) * period + change.offset - ramp / 2
        if start <= last + ramp:
            raise BenchError(f"SDC change at {change.label} (cycle {change.cycle}) overlaps the one before")
        points += [(start, level), (start + ramp, change.level)]
        level, last = change.level, start + ramp
    return points


def clock_pwl(cycles, period=PERIOD, ramp=CLOCK_RAMP):
    points = [(0.0, 0)]
    for k in range(1, cycles + 1):
        rise = k * period
        points += [(rise - ramp / 2, 0), (rise + ramp / 2, 1),
                   (rise + period / 2 - ramp / 2, 1), (rise + period / 2 + ramp / 2, 0)]
    return points


def pwl_text(points):
    return " ".join(f"{t:.6g} {{{level}*vdd}}" if level else f"{t:.6g} 0" for t, level in points)


def sample_times(cycles, period=PERIOD, lead=SAMPLE_LEAD):
    """Just before each rising CLK edge from the second on."""
    return [k * period - lead for k in range(2, cycles + 1)]


def toggle_deck(header, netlist, changes, cell=CELL, period=PERIOD):
    """The cell with D = !Q through a kit-device inverter, CLK running and SDC changed twice a cycle."""
    # a spare cycle after the last change, so that the capture after it is judged as well
    cycles = max(change.cycle for change in changes) + 3
    stop = (cycles + 0.5) * period
    lines = [f"* {cell} sdc_toggle", f".include {header}", f".include {netlist}",
             instance("xdut", "clk", "d", "sdc", "q", cell),
             "xfbn d q vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.52 l=0.15",
             "xfbp d q vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.72 l=0.15",
             *supplies(),
             f"vclk clk 0 pwl({pwl_text(clock_pwl(cycles, period))})",
             f"vsdc sdc 0 pwl({pwl_text(sdc_wave(changes, period))})",
             ".option method=gear reltol=1e-4 klu",
             f".tran 1p {stop:.6g} 0 {MAX_STEP:.6g}"]
    for k, t in enumerate(sample_times(cycles, period)):
        lines.append(f".meas tran q_{k} find v(q) at={t:.6g}")
        lines.append(f".meas tran d_{k} find v(d) at={t:.6g}")
    lines.append(".end")
    return "\n".join(lines) + "\n", cycles


def logic_level(volts, vdd, share=RAIL_SHARE):
    if volts <= share * vdd:
        return 0
    if volts >= (1 - share) * vdd:
        return 1
    return None


def corrupt_samples(q, d, vdd):
    """Indices k at which Q read before edge k + 1 is not the D read before edge k, or either is off the rails."""
    if len(q) != len(d) or len(q) < 2:
        raise BenchError(f"{len(q)} Q samples and {len(d)} D samples; need two or more of each, equal")
    bad = []
    for k in range(len(q) - 1):
        captured = logic_level(d[k], vdd)
        after = logic_level(q[k + 1], vdd)
        if captured is None or after is None or captured != after:
            bad.append(k)
    return bad


def read_samples(text, cycles):
    count = len(sample_times(cycles))
    q = [printed(text, f"q_{k}") for k in range(count)]
    d = [printed(text, f"d_{k}") for k in range(count)]
    return q, d


def cycle_of_sample(k):
    """The cycle whose rising edge loads the value read at Q sample k + 1."""
    return k + 1


# SDC_GAIN
LOAD_COUNT = 4
GAIN_SLEW = 0.15e-9                 # CLK and D, 20% to 80%, the middle of the slew index
GAIN_RAMP = GAIN_SLEW / 0.6         # rail to rail
PREAMBLE_RISE = 0.05e-9             # a clock pulse that loads the old level
PREAMBLE_FALL = 0.95e-9             # wider than the least high pulse at SDC = 1, 0.61 ns at ss
PREAMBLE_RAMP = 0.05e-9
GAIN_EDGE = 1.4e-9                  # 50% point of the measured CLK edge
GAIN_STOP = 2.4e-9                  # the slowest clock-to-Q, at ss_n40C_1v62, is 0.51 ns
GAIN_MAX_STEP = 20e-12              # 25 ps moved the least D-to-Q by 0.6% against 10 ps
LONG_SETUP = 0.7e-9                 # D settled this long before the edge for clock-to-Q
SEARCH_LOW = -0.3e-9
SEARCH_HIGH = 0.6e-9
SEARCH_STEPS = 8                    # 19 ps of offset about the least D-to-Q
GOLDEN = 0.6180339887
MISS = 1.0                          # D-to-Q score of an offset at which Q misses the new level
CASES = [(mode, edge) for mode in (0, 1) for edge in ("rise", "fall")]


def gain_deck(header, netlist, cell=CELL, cases=CASES):
    """Clock-to-Q and the least D-to-Q for each SDC level and D edge, with four cell D inputs on Q.

    A clock pulse at 0.05 ns loads Q with the old level. The least D-to-Q comes
    from a golden-section search over the D-to-CLK offset with a fixed number
    of steps, and an offset at which Q misses scores 1 s.

    Each transient halts at the first time point at which Q is past half the
    supply toward the new level, where both measures end, so only an offset
    at which Q misses runs to GAIN_STOP. Q can take the new level only after
    D has, and the preamble holds it at the old level until then.
    """
    ramp = GAIN_RAMP
    lines = [f"* {cell} sdc_gain", f".include {header}", f".include {netlist}",
             instance("xdut", "clk", "d", "sdc", "q", cell)]
    lines += [instance(f"xload{k}", "clk", "q", "sdc", f"q_load{k}", cell) for k in range(LOAD_COUNT)]
    lines += [*supplies(),
              "vclk clk 0 pwl(0 0 1 0)", "vd d 0 pwl(0 0 1 0)", "vsdc sdc 0 pwl(0 0 1 0)",
              ".option method=gear reltol=1e-4 klu",
              ".control", "setplot const",
              "let vdd_v = @vpwr[dc]", "let half = vdd_v / 2", f"let late = {GAIN_EDGE - 0.3e-9:g}",
              f"let ramp = {ramp:g}"]
    rise = GAIN_EDGE - ramp / 2
    fast = PREAMBLE_RAMP
    clock = (f"[ 0 0 {PREAMBLE_RISE:g} 0 {PREAMBLE_RISE + fast:g} $&vdd_v {PREAMBLE_FALL:g} $&vdd_v "
             f"{PREAMBLE_FALL + fast:g} 0 {rise:g} 0 {rise + ramp:g} $&vdd_v ]")
    lines.append(f"alter @vclk[pwl] = {clock}")
    for mode, edge in cases:
        old, new = ("0", "$&vdd_v") if edge == "rise" else ("$&vdd_v", "0")
        sense = "rise" if edge == "rise" else "fall"
        crossed = "gt" if edge == "rise" else "lt"
        name = f"{edge}_sdc{mode}"
        level = "$&vdd_v" if mode else "0"
        lines.append(f"alter @vsdc[pwl] = [ 0 {level} 1 {level} ]")

        # A run halts once Q has followed D past half the supply. A stop condition on time
        # instead would make ngspice force a time point into the first run of the deck.
        def trial(offset_expression, result):
            return [f"let offset = {offset_expression}",
                    f"let d_start = {GAIN_EDGE:g} - offset - ramp / 2",
                    "let d_end = d_start + ramp",
                    f"alter @vd[pwl] = [ 0 {old} $&d_start {old} $&d_end {new} ]",
                    f"stop when v(d) {crossed} $&half when v(q) {crossed} $&half",
                    f"tran 1p {GAIN_STOP:g} 0 {GAIN_MAX_STEP:g}",
                    "delete all",
                    f"let tcq = {MISS:g}",
                    f"let dq = {MISS:g}",
                    f"meas tran tcq trig v(clk) val=$&half rise=2 targ v(q) val=$&half {sense}=1 td=$&late",
                    f"meas tran dq trig v(d) val=$&half {sense}=1 targ v(q) val=$&half {sense}=1 td=$&late",
                    "set last = $curplot", "setplot const",
                    f"let {result} = {{$last}}.dq", f"let tcq_{result} = {{$last}}.tcq",
                    "destroy $last"]

        lines += trial(f"{LONG_SETUP:g}", "long")
        lines.append(f'echo "tcq_{name} = $&tcq_long"')
        lines += [f"let low = {SEARCH_LOW:g}", f"let high = {SEARCH_HIGH:g}",
                  f"let x1 = high - {GOLDEN} * (high - low)", f"let x2 = low + {GOLDEN} * (high - low)"]
        lines += trial("x1", "f1")
        lines += trial("x2", "f2")
        lines += ["let step = 0", f"while step < {SEARCH_STEPS}", "  let lower = 0", "  if f1 < f2",
                  "    let lower = 1", "    let high = x2", "    let x2 = x1", "    let f2 = f1",
                  f"    let x1 = high - {GOLDEN} * (high - low)", "    let probe = x1", "  else",
                  "    let low = x1", "    let x1 = x2", "    let f1 = f2",
                  f"    let x2 = low + {GOLDEN} * (high - low)", "    let probe = x2", "  end"]
        lines += ["  " + line for line in trial("probe", "f_probe")]
        lines += ["  if lower > 0", "    let f1 = f_probe", "  else", "    let f2 = f_probe", "  end",
                  "  let step = step + 1", "end",
                  "let best = f1", "if f2 < f1", "  let best = f2", "end",
                  f'echo "dq_{name} = $&best"',
                  "let best_offset = (low + high) / 2", f'echo "setup_{name} = $&best_offset"']
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def gain_figures(raw):
    """Ratios of SDC = 1 over SDC = 0, the larger over the two edges, from raw delays in s.

    raw holds tcq_EDGE_sdcM and dq_EDGE_sdcM for EDGE rise and fall (of D and Q)
    and M 0 and 1. A delay at the miss score, or not above zero, is an error.
    """
    for mode, edge in CASES:
        for kind in ("tcq", "dq"):
            key = f"{kind}_{edge}_sdc{mode}"
            if key not in raw:
                raise BenchError(f"no {key}")
            value = raw[key]
            if not 0 < value < MISS / 2:
                raise BenchError(f"{key} = {value:g} s; Q did not take the new level")
    ratios = {}
    for kind in ("tcq", "dq"):
        ratios[f"{kind}_ratio"] = max(raw[f"{kind}_{edge}_sdc1"] / raw[f"{kind}_{edge}_sdc0"]
                                      for edge in ("rise", "fall"))
    return ratios


def read_gain(text, cases=CASES):
    raw = {}
    for mode, edge in cases:
        for kind in ("tcq", "dq", "setup"):
            key = f"{kind}_{edge}_sdc{mode}"
            raw[key] = printed(text, key)
    return raw


def run_gain(header, netlist, folder):
    """The gain deck in folder; returns the raw delays in s. A failed measure is a miss, not an error."""
    folder = Path(folder)
    (folder / "sdc_gain.sp").write_text(gain_deck(header, netlist))
    done = subprocess.run(["ngspice", "-b", "sdc_gain.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "sdc_gain.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}; see {folder / 'sdc_gain.log'}")
    return read_gain(done.stdout)
