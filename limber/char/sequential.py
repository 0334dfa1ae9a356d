"""Flip-flops: clock-to-Q, setup and hold by clock-to-Q push-out, pulse width, power and leakage by state."""

import itertools
import json
import math
import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import libparse
from . import boolean, engine, waves
from .engine import CharError

# LIBRARY CONVENTIONS
CONSTRAINT_SLEWS_NS = [0.04, 0.5]   # CLK and data slews of the 2 x 2 constraint tables
PULSE_SLEW = 0                      # index into CONSTRAINT_SLEWS_NS of the pulse-width searches
CONSTRAINT_LOAD = 2                 # load index of the constraint, pulse and power trials
PUSH_OUT = 0.10                     # clock-to-Q growth that marks a constraint
SEARCH_STEPS = 11                   # a lattice of 0.44 to 1.3 ps
PREDICTIONS = 3                     # lattice pairs a search may take from its own push-out curve
PREDICTION_RANGE = (0.003, 3.0)     # push-outs fit to find the 10% point

# MODE PIN CONSTRAINTS
MODE_SCAN = [k * 20e-12 for k in range(-15, 16)]   # mode pin edge from the CLK 50% point
MODE_CLOCK_SLEW = 1                 # index into engine.SLEW_INDEX_NS, so the reference is a table entry
MODE_PIN_SLEW_NS = 0.04
MODE_STEPS = 5                      # a 20 ps scan step down to 0.6 ps

# TRIAL TIMING
FAST_SLEW_NS = 0.01                 # edges of the preamble
PREAMBLE_RISE = 0.1e-9              # a clock pulse that loads the starting state, flop.lead wide
PASS_LEAD = 0.8e-9                  # passing end of a search; the kit's low pulse at ss needs over 0.5 ns
LATE = 0.1e-9                       # margin on the failing side
GAP = 0.5e-9                        # between the two edges of a power trial
# A latch's stacked nodes settle through femtoampere currents, for microseconds at tt and far
# longer at ss, so the leakage trial runs on to 1 s. Gear's steps grow to 0.1 s, each close to
# an operating point solved from the state before it, which keeps the stored level.
LEAKAGE_STOP = 1.0
LEAKAGE_STEP = 0.1
PROFILE_KINDS = {"clock_to_q": "delay and slew tables", "clock_power": "energy and capacitance",
                 "data_power": "energy and capacitance", "mode_power": "energy and capacitance",
                 "leakage": "leakage", "setup": "setup", "hold": "hold", "pulse_high": "pulse width",
                 "pulse_low": "pulse width", "mode": "mode pin scan"}
MAX_STEP = 10e-12                   # tables, power and the SDC scan; 0.1 ps off a kit flip-flop's clock-to-Q at 1 ps
# Near a constraint the master resolves slowly and Q moves slowly, and a 10 ps
# step took 2.7 to 5.7 ps off a pushed-out clock-to-Q. At 2 ps the push-outs of
# two holds, each at two offsets, were within 0.04 points of a 0.25 ps step
# with reltol 1e-5 (doc/characterisation.rst).
CONSTRAINT_STEP = 2e-12             # setup, hold and pulse width trials
PRINT_STEP = 1e-12


class SearchError(CharError):
    pass


# INPUT WAVEFORMS
class Wave:
    """A piecewise-linear input that starts at a level and then ramps."""

    def __init__(self, level):
        self.points = [(0.0, float(level))]

    @property
    def level(self):
        return self.points[-1][1]

    def ramp(self, start, ramp, level):
        last_time, last_level = self.points[-1]
        if start < last_time - 1e-18:
            raise CharError(f"a ramp at {start:.4g} s starts before the wave's last point at {last_time:.4g} s")
        if start > last_time:
            self.points.append((start, last_level))
        self.points.append((start + ramp, float(level)))
        return self

    def edge(self, middle, ramp, level):
        """A full ramp whose 50% point is at middle."""
        return self.ramp(middle - ramp / 2, ramp, level)

    def pulse(self, middle, width, ramp, level):
        """A pulse to level and back whose 50% points are width apart.

        A pulse narrower than its ramp stops short of the rail, so its 50%
        width is still the width asked for. A negative width peaks under 50%.
        """
        base = self.level
        if width >= ramp:
            self.edge(middle, ramp, level)
            return self.edge(middle + width, ramp, base)
        rising = (width + ramp) / 2
        peak = base + (level - base) * rising / ramp
        self.ramp(middle - ramp / 2, rising, peak)
        return self.ramp(middle - ramp / 2 + rising, rising, base)

    def spice(self, vdd):
        return "[ " + " ".join(f"{t:.6g} {v * vdd:.6g}" for t, v in self.points) + " ]"


def fast_ramp():
    return engine.ramp_seconds(FAST_SLEW_NS)


def ready(flop):
    """When the preamble is over and the inputs are free to move: half a lead after its pulse."""
    return PREAMBLE_RISE + 1.5 * flop.lead


def preamble(flop, start_q, mode_levels):
    """Inputs that load Q with start_q by one fast clock pulse, with modes held."""
    fast = fast_ramp()
    inputs = {pin: Wave(level) for pin, level in mode_levels.items()}
    inputs[flop.data] = Wave(start_q)
    clock = Wave(0)
    clock.ramp(PREAMBLE_RISE, fast, 1).ramp(PREAMBLE_RISE + flop.lead, fast, 0)
    inputs[flop.clock] = clock
    return inputs


def settle_time(load_pf):
    return engine.SETTLE_S + engine.SETTLE_S_PER_PF * load_pf


@dataclass
class Trial:
    kind: str
    inputs: dict                    # pin: Wave, levels 0 to 1
    load_pf: float
    stop: float
    info: dict = field(default_factory=dict)
    file: str = ""
    cpu: float = 0.0                # analysis CPU seconds, once run
    max_step: float = MAX_STEP
    gmin: float = engine.TRAN_GMIN


# TRIAL BUILDERS
def clock_to_q_trial(flop, modes, clock_slew, load_pf, out_edge):
    new = 1 if out_edge == "rise" else 0
    fast = fast_ramp()
    ramp = engine.ramp_seconds(clock_slew)
    inputs = preamble(flop, 1 - new, modes)
    inputs[flop.data].ramp(ready(flop), fast, new)
    middle = ready(flop) + fast + PASS_LEAD + engine.SETTLE_S_PER_PF * load_pf + ramp / 2
    inputs[flop.clock].edge(middle, ramp, 1)
    return Trial("clock_to_q", inputs, load_pf, middle + ramp / 2 + settle_time(load_pf),
                 {"clock_after": middle - ramp / 2, "window": middle - ramp / 2 - LATE, "expect": new,
                  "out_edge": out_edge, "after": {flop.clock: 1, flop.data: new, "IQ": new}})


def bracket(kind, clock_slew, data_slew, late=0.0):
    """Failing and passing ends of a search in seconds: the offset for setup and hold, the width for pulses.

    late moves the failing end further, for a mode whose latches close after the fastest mode's.
    """
    clock_ramp = engine.ramp_seconds(clock_slew)
    data_ramp = engine.ramp_seconds(data_slew) if data_slew is not None else 0.0
    half = (clock_ramp + data_ramp) / 2
    if kind in ("setup", "hold"):
        return -(half + LATE + late), half + PASS_LEAD
    if kind in ("pulse_high", "pulse_low"):
        return -clock_ramp / 2, clock_ramp + PASS_LEAD
    raise CharError(f"unknown search kind '{kind}'")


def constraint_trial(flop, modes, kind, clock_slew, data_slew, data_edge, offset, load_pf, late=0.0):
    """One point of a setup or hold search.

    Setup: data moves to its new level offset before the clock's 50% point,
    and Q must take it. Hold: data moves away from the captured level offset
    after the clock, and Q must keep the captured level.
    """
    fast = fast_ramp()
    clock_ramp = engine.ramp_seconds(clock_slew)
    data_ramp = engine.ramp_seconds(data_slew)
    lo, hi = bracket(kind, clock_slew, data_slew, late)
    new = 1 if data_edge == "rise" else 0
    if kind == "setup":
        expect = new
        inputs = preamble(flop, 1 - new, modes)
        middle = ready(flop) + data_ramp + hi + clock_ramp
        inputs[flop.data].edge(middle - offset, data_ramp, new)
    elif kind == "hold":
        # Data takes the captured level a passing end's lead before the clock,
        # so that a slow cell's setup does not push the reference out.
        expect = 1 - new
        inputs = preamble(flop, new, modes)
        inputs[flop.data].ramp(ready(flop), fast, expect)
        middle = ready(flop) + fast + max(data_ramp / 2 - lo, PASS_LEAD + clock_ramp / 2)
        inputs[flop.data].edge(middle + offset, data_ramp, new)
    else:
        raise CharError(f"'{kind}' is not setup or hold")
    inputs[flop.clock].edge(middle, clock_ramp, 1)
    last = middle + max(hi, -lo) + data_ramp + clock_ramp
    return Trial(kind, inputs, load_pf, last + settle_time(load_pf),
                 {"clock_after": middle - clock_ramp / 2, "expect": expect,
                  "out_edge": "rise" if expect else "fall", "offset": offset},
                 max_step=CONSTRAINT_STEP)


def pulse_trial(flop, modes, kind, clock_slew, new, width, load_pf):
    """One point of a pulse-width search: Q must take the new level through a pulse of this width.

    For a low pulse the clock first rises while data still holds the old
    level, and data moves while the clock is high.
    """
    fast = fast_ramp()
    ramp = engine.ramp_seconds(clock_slew)
    inputs = preamble(flop, 1 - new, modes)
    clock = inputs[flop.clock]
    if kind == "pulse_high":
        inputs[flop.data].ramp(ready(flop), fast, new)
        after = ready(flop) + fast + PASS_LEAD
        capture = after + ramp / 2
        clock.pulse(capture, width, ramp, 1)
    elif kind == "pulse_low":
        clock.ramp(ready(flop), fast, 1)
        inputs[flop.data].ramp(ready(flop) + fast + flop.lead, fast, new)
        after = ready(flop) + 2 * fast + flop.lead + PASS_LEAD + ramp / 2
        clock.pulse(after, width, ramp, 0)
        capture = after + width
    else:
        raise CharError(f"'{kind}' is not pulse_high or pulse_low")
    last = capture + bracket(kind, clock_slew, None)[1] + ramp
    return Trial(kind, inputs, load_pf, last + settle_time(load_pf),
                 {"clock_after": after, "expect": new, "out_edge": "rise" if new else "fall",
                  "width": width},
                 max_step=CONSTRAINT_STEP)


def clock_power_trial(flop, modes, clock_slew, level, load_pf):
    """A clock pulse with data and Q held at one level: the clock pin's own energy and capacitance."""
    fast = fast_ramp()
    ramp = engine.ramp_seconds(clock_slew)
    inputs = preamble(flop, level, modes)
    rise = ready(flop) + fast + flop.lead
    fall = rise + ramp + GAP
    inputs[flop.clock].ramp(rise, ramp, 1).ramp(fall, ramp, 0)
    stop = fall + ramp + GAP
    return Trial("clock_power", inputs, load_pf, stop,
                 {"windows": {"rise": (rise - LATE, fall - LATE), "fall": (fall - LATE, stop)},
                  "level": level, "slew_ns": clock_slew, "pin": flop.clock})


def data_power_trial(flop, modes, data_slew, clock_level, load_pf):
    """Data up and down with the clock held: the data pin's own energy and capacitance."""
    fast = fast_ramp()
    ramp = engine.ramp_seconds(data_slew)
    inputs = preamble(flop, 0, modes)
    if clock_level:
        inputs[flop.clock].ramp(ready(flop), fast, 1)
    rise = ready(flop) + fast + flop.lead
    fall = rise + ramp + GAP
    inputs[flop.data].ramp(rise, ramp, 1).ramp(fall, ramp, 0)
    stop = fall + ramp + GAP
    return Trial("data_power", inputs, load_pf, stop,
                 {"windows": {"rise": (rise - LATE, fall - LATE), "fall": (fall - LATE, stop)},
                  "clock": clock_level, "slew_ns": data_slew, "pin": flop.data})


def mode_power_trial(flop, pin, pin_slew, clock_level, load_pf):
    """A mode pin up and down with the clock held and D and Q at 0: the pin's own energy and capacitance."""
    fast = fast_ramp()
    ramp = engine.ramp_seconds(pin_slew)
    inputs = preamble(flop, 0, {pin: 0})
    if clock_level:
        inputs[flop.clock].ramp(ready(flop), fast, 1)
    rise = ready(flop) + fast + flop.lead
    fall = rise + ramp + GAP
    inputs[pin].ramp(rise, ramp, 1).ramp(fall, ramp, 0)
    stop = fall + ramp + GAP
    return Trial("mode_power", inputs, load_pf, stop,
                 {"windows": {"rise": (rise - LATE, fall - LATE), "fall": (fall - LATE, stop)},
                  "clock": clock_level, "slew_ns": pin_slew, "pin": pin})


def mode_trial(flop, pin, pin_edge, clock_slew, pin_slew, out_edge, offset, load_pf):
    """One point of a mode pin's scan: the pin moves offset after the CLK 50% point, and Q must take D and keep it.

    D is settled as in a clock-to-Q trial and held, so that a pin edge long
    before the clock repeats the clock-to-Q trial of the new mode. The clock
    stays high.
    """
    new = 1 if out_edge == "rise" else 0
    start = 0 if pin_edge == "rise" else 1
    fast = fast_ramp()
    clock_ramp = engine.ramp_seconds(clock_slew)
    pin_ramp = engine.ramp_seconds(pin_slew)
    inputs = preamble(flop, 1 - new, {pin: start})
    inputs[flop.data].ramp(ready(flop), fast, new)
    middle = ready(flop) + fast + PASS_LEAD + engine.SETTLE_S_PER_PF * load_pf + clock_ramp / 2
    if middle + offset - pin_ramp / 2 < ready(flop) + fast:
        raise CharError(f"a {pin} edge {offset * 1e12:.0f} ps from the clock falls inside the preamble")
    inputs[flop.clock].edge(middle, clock_ramp, 1)
    inputs[pin].edge(middle + offset, pin_ramp, 1 - start)
    last = max(middle + clock_ramp / 2, middle + offset + pin_ramp / 2)
    return Trial("mode", inputs, load_pf, last + settle_time(load_pf),
                 {"clock_after": middle - clock_ramp / 2, "expect": new, "out_edge": out_edge,
                  "offset": offset, "pin": pin, "pin_edge": pin_edge})


def leakage_trial(flop, modes, clock_level, data_level, state):
    """Inputs held in one state, Q at state, for long enough that only leakage flows.

    With the clock high, it rises before data moves, so that Q keeps state.
    """
    fast = fast_ramp()
    inputs = preamble(flop, state, modes)
    if clock_level:
        inputs[flop.clock].ramp(ready(flop), fast, 1)
    inputs[flop.data].ramp(ready(flop) + fast + flop.lead, fast, data_level)
    return Trial("leakage", inputs, 0.0, LEAKAGE_STOP,
                 {"state": {**modes, flop.clock: clock_level, flop.data: data_level, "IQ": state}},
                 max_step=LEAKAGE_STEP, gmin=engine.LEAKAGE_GMIN)


# MEASUREMENTS
def final_level(data, node, vdd, settle=engine.THRESHOLDS["settle"]):
    """0 or 1 for a node that ends within the settle band of a rail, None otherwise."""
    value = data[f"v({node.lower()})"][-1]
    if abs(value) <= settle * vdd:
        return 0
    if abs(value - vdd) <= settle * vdd:
        return 1
    return None


def clock_to_q(data, flop, output, trial, vdd, thresholds=engine.THRESHOLDS):
    """Delay and slew from the clock's 50% point to the output's, or None when Q ends wrong."""
    edge = trial.info["out_edge"]
    start = (1 - trial.info["expect"]) * vdd
    before = waves.integral(data.time, data[f"v({output.lower()})"], trial.info["clock_after"] - LATE / 10,
                            trial.info["clock_after"]) / (LATE / 10)
    if abs(before - start) > thresholds["settle"] * vdd:
        raise CharError(f"{output} is at {before:.3g} V when the clock edge starts, not settled at {start:.3g} V")
    if final_level(data, output, vdd) != trial.info["expect"]:
        return None
    clock_time = waves.crossing(data.time, data[f"v({flop.clock.lower()})"], thresholds["input"] * vdd,
                                "rise", after=trial.info["clock_after"])
    values = data[f"v({output.lower()})"]
    out_time = waves.crossing(data.time, values, thresholds["output"] * vdd, edge, after=clock_time)
    low, high = thresholds["slew_low"] * vdd, thresholds["slew_high"] * vdd
    if edge == "rise":
        slew = waves.crossing(data.time, values, high, "rise", after=clock_time) - \
            waves.crossing(data.time, values, low, "rise", after=clock_time)
    else:
        slew = waves.crossing(data.time, values, low, "fall", after=clock_time) - \
            waves.crossing(data.time, values, high, "fall", after=clock_time)
    return {"delay": out_time - clock_time, "slew": slew, "clock_time": clock_time, "out_time": out_time}


def passes(result, reference, push_out=PUSH_OUT):
    """A trial passes when Q ends right within the allowed clock-to-Q push-out."""
    if reference is None:
        raise SearchError("the passing end of the search did not capture, so there is no reference clock-to-Q")
    if result is None:
        return False
    return result["delay"] <= (1 + push_out) * reference["delay"]


def push_out_of(result, reference):
    """Clock-to-Q over the reference's, less 1; None where Q missed its level."""
    if result is None:
        return None
    return result["delay"] / reference["delay"] - 1


def judged(result, reference):
    """A search trial's outcome and push-out."""
    return passes(result, reference), push_out_of(result, reference)


def stays(data, output, result, vdd, thresholds=engine.THRESHOLDS):
    """True when Q, once through 50% on the way to its new level, never crosses back."""
    values = data[f"v({output.lower()})"]
    back = "fall" if values[-1] > vdd / 2 else "rise"
    try:
        waves.crossing(data.time, values, thresholds["output"] * vdd, back, after=result["out_time"])
    except waves.WaveError:
        return True
    return False


def mode_passes(data, flop, output, trial, vdd, reference):
    """A mode pin trial passes when Q ends right without a second swing, within the push-out."""
    result = clock_to_q(data, flop, output, trial, vdd)
    if result is not None and not stays(data, output, result, vdd):
        return False, result
    return passes(result, reference), result


class Search:
    """Fixed-step bisection between a failing and a passing end; the answer is the passing bound.

    Every simulated offset is kept, and a midpoint whose outcome follows from
    them (a pass at or below it on the failing side, or a fail at or beyond it)
    is taken without a trial. With pass and fail monotonic in the offset, the
    answer is the bisection's own, whichever offsets were simulated. A guess
    (the answer of an earlier run) names the two lattice points that the
    bisection would end between, and they are simulated first.
    """

    def __init__(self, name, fail_end, pass_end, steps=SEARCH_STEPS, guess=None):
        if fail_end == pass_end:
            raise SearchError(f"{name}: both ends at {fail_end:.4g}")
        self.name = name
        self.fail_end = fail_end
        self.pass_end = pass_end
        self.steps = steps
        self.done_steps = 0
        self.bracketed = False
        self.direction = 1.0 if pass_end > fail_end else -1.0
        self.lattice = abs(pass_end - fail_end) / 2 ** steps
        self.guess = guess if guess is not None and self.inside(guess) else None
        self.tried = set()             # offsets handed out before the bracket was checked
        self.outcomes = {}              # offset: passed, for every simulated offset
        self.push_outs = {}             # offset: clock-to-Q over the reference, less 1
        self.predictions = 0
        self.monotonic = True

    def inside(self, offset):
        return min(self.fail_end, self.pass_end) < offset < max(self.fail_end, self.pass_end)

    def check_bracket(self, fail_end_passed, pass_end_passed):
        if fail_end_passed or not pass_end_passed:
            raise SearchError(
                f"{self.name}: the search does not bracket a push-out (the end at {self.fail_end * 1e12:.1f} ps "
                f"{'passes' if fail_end_passed else 'fails'}, the end at {self.pass_end * 1e12:.1f} ps "
                f"{'passes' if pass_end_passed else 'fails'})")
        self.bracketed = True
        self.learn(self.fail_end, False)
        self.learn(self.pass_end, True)

    @property
    def done(self):
        return self.done_steps >= self.steps

    def midpoint(self):
        if not self.bracketed:
            raise SearchError(f"{self.name}: no bracket checked yet")
        return (self.fail_end + self.pass_end) / 2

    def update(self, passed):
        if self.done:
            raise SearchError(f"{self.name}: already took its {self.steps} steps")
        middle = self.midpoint()
        if passed:
            self.pass_end = middle
        else:
            self.fail_end = middle
        self.done_steps += 1

    @property
    def value(self):
        if not self.done:
            raise SearchError(f"{self.name}: stopped after {self.done_steps} of {self.steps} steps")
        return self.pass_end

    # KNOWN OUTCOMES
    def learn(self, offset, passed, push_out=None):
        """Records a simulated offset and its clock-to-Q push-out, if any.

        A pass on the failing side of a fail ends all inference.
        """
        if push_out is not None:
            self.push_outs[offset] = push_out
        if not isinstance(passed, bool):
            raise SearchError(f"{self.name}: outcome {passed!r} at {offset * 1e12:.2f} ps is not a pass or fail")
        if self.outcomes.get(offset, passed) != passed:
            raise SearchError(f"{self.name}: {offset * 1e12:.2f} ps both passed and failed")
        self.outcomes[offset] = passed
        passing = [self.direction * point for point, ok in self.outcomes.items() if ok]
        failing = [self.direction * point for point, ok in self.outcomes.items() if not ok]
        if passing and failing and min(passing) <= max(failing):
            self.monotonic = False

    def outcome(self, offset):
        """True or False where the simulated offsets decide it, else None."""
        if offset in self.outcomes:
            return self.outcomes[offset]
        if not self.monotonic:
            return None
        position = self.direction * offset
        if any(ok and self.direction * point <= position for point, ok in self.outcomes.items()):
            return True
        if any(not ok and self.direction * point >= position for point, ok in self.outcomes.items()):
            return False
        return None

    def advance(self):
        """Takes every bisection step whose midpoint is decided already."""
        while self.bracketed and not self.done:
            passed = self.outcome(self.midpoint())
            if passed is None:
                return
            self.update(passed)

    def final_pair(self, guess):
        """The failing and passing lattice points that the bisection ends on if the answer is guess."""
        threshold = self.direction * (guess - self.direction * self.lattice / 2)
        fail_end, pass_end = self.fail_end, self.pass_end
        for _ in range(self.steps - self.done_steps):
            middle = (fail_end + pass_end) / 2
            if self.direction * middle >= threshold:
                pass_end = middle
            else:
                fail_end = middle
        return fail_end, pass_end

    def first_offsets(self):
        """The ends, or with a guess its lattice pair and the passing end; then the failing end if still needed."""
        if self.tried:
            if self.fail_end in self.tried:
                return []
            self.tried.add(self.fail_end)
            return [self.fail_end]
        offsets = [self.fail_end, self.pass_end]
        if self.guess is not None:
            offsets = [self.pass_end] + [offset for offset in self.final_pair(self.guess) if offset != self.pass_end]
        self.tried.update(offsets)
        return offsets

    def open(self, outcomes, push_outs=None):
        """Checks the bracket from the first offsets' outcomes; False while the failing end is still needed.

        A failing point inside the bracket stands in for the failing end, which
        then passes only if pass and fail are not monotonic.
        """
        if self.pass_end not in outcomes:
            raise SearchError(f"{self.name}: the passing end was not simulated")
        if self.fail_end in outcomes or not outcomes[self.pass_end]:
            self.check_bracket(outcomes.get(self.fail_end, False), outcomes[self.pass_end])
        elif all(outcomes.values()):
            self.push_outs.update({offset: p for offset, p in (push_outs or {}).items() if p is not None})
            return False
        self.bracketed = True
        for offset, passed in outcomes.items():
            self.learn(offset, passed, (push_outs or {}).get(offset))
        return True

    def predict(self, target=PUSH_OUT, span=PREDICTION_RANGE):
        """Where the push-out reaches target, on a line through log push-out of the two nearest points.

        None when fewer than two points lie in span, the line does not fall
        towards the passing side, or the crossing lies outside the bracket.
        """
        points = sorted((abs(math.log(p / target)), offset, p) for offset, p in self.push_outs.items()
                        if span[0] < p < span[1])
        if len(points) < 2:
            return None
        (_, first, low), (_, second, high) = points[:2]
        slope = (math.log(high) - math.log(low)) / (second - first)
        if self.direction * slope >= 0:
            return None
        crossing = first + (math.log(target) - math.log(low)) / slope
        return crossing if self.inside(crossing) else None

    def next_offsets(self):
        """Offsets to simulate in the next round: none once done.

        While its push-outs allow, a search simulates the lattice pair about
        their predicted 10% point, and otherwise the next midpoint.
        """
        self.advance()
        if self.done:
            return []
        crossing = self.predict() if self.predictions < PREDICTIONS else None
        if crossing is not None:
            pair = self.final_pair(crossing + self.direction * self.lattice / 2)
            unknown = [offset for offset in pair if self.outcome(offset) is None]
            if unknown:
                self.predictions += 1
                return unknown
        return [self.midpoint()]


def largest(values, what="edge"):
    """The name with the largest value, and that value; ties go to the first named."""
    if not values:
        raise CharError(f"no {what} to choose from")
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CharError(f"{what} {name} has no number ({value!r})")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


def worst_edge(values):
    return largest(values, "edge")


def slower_mode(delays):
    """The mode of the larger clock-to-Q, and that delay: the reference of a mode pin's scan."""
    if len(delays) < 2:
        raise CharError(f"a mode pin's reference needs the clock-to-Q of two modes, not {len(delays)}")
    return largest(delays, "mode")


def late_modes(delays):
    """How much later each mode's clock-to-Q is than the fastest mode's, from {mode: delay}."""
    if not delays:
        raise CharError("no clock-to-Q to compare modes by")
    for name, value in delays.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CharError(f"mode {name} has no clock-to-Q ({value!r})")
    fastest = min(delays.values())
    return {name: value - fastest for name, value in delays.items()}


def failing_runs(points):
    """Runs of failing offsets in a scan, each with the passing offsets either side.

    points holds (offset, passed) pairs. Both ends of the scan must pass, or
    the window is wider than the scan.
    """
    if len(points) < 3:
        raise SearchError(f"a scan needs three offsets, not {len(points)}")
    for point in points:
        if len(point) != 2 or not isinstance(point[1], bool) or isinstance(point[0], bool) \
                or not isinstance(point[0], (int, float)):
            raise SearchError(f"garbled scan point {point!r}")
    ordered = sorted(points)
    if any(a[0] == b[0] for a, b in zip(ordered, ordered[1:])):
        raise SearchError("a scan offset repeats")
    for end in (ordered[0], ordered[-1]):
        if not end[1]:
            raise SearchError(f"the scan fails at its end ({end[0] * 1e12:.0f} ps), so the window is "
                              "wider than the scan")
    runs = []
    k = 0
    while k < len(ordered):
        if ordered[k][1]:
            k += 1
            continue
        first = k
        while not ordered[k][1]:
            k += 1
        runs.append({"pass_before": ordered[first - 1][0], "first_fail": ordered[first][0],
                     "last_fail": ordered[k - 1][0], "pass_after": ordered[k][0]})
    return runs


def window_searches(name, runs, steps=MODE_STEPS):
    """Two bisections a failing run: towards the passing offset before it and the one after it.

    The scan has simulated both ends of each, so their bracket is checked from it.
    """
    searches = []
    for run in runs:
        for side, fail_end, pass_end in (("before", run["first_fail"], run["pass_before"]),
                                         ("after", run["last_fail"], run["pass_after"])):
            search = Search(f"{name}, {side} the window from {run['first_fail'] * 1e12:.0f} ps",
                            fail_end, pass_end, steps)
            search.check_bracket(False, True)
            search.side = side
            searches.append(search)
    return searches


def window_constraint(searches):
    """Setup and hold from finished window bisections, both in s; None where no window was found.

    Setup is the time before the clock by which the pin must have moved, taken
    from the earliest window, and hold is the time after the clock for which
    it must stay, from the latest. Windows in between are covered by the two.
    """
    if not searches:
        return None
    before = [search.value for search in searches if search.side == "before"]
    after = [search.value for search in searches if search.side == "after"]
    if not before or len(before) != len(after):
        raise SearchError("window bisections do not pair up")
    return {"setup": -min(before), "hold": max(after)}


def mode_constraint(by_out_edge):
    """Setup and hold of one pin edge over both Q edges: the larger of each, with the Q edge it came from.

    A Q edge with no window gives nothing, and with no window on either the pin edge has no constraint.
    """
    if set(by_out_edge) != {"rise", "fall"}:
        raise CharError(f"a mode pin constraint needs both Q edges, not {sorted(by_out_edge)}")
    found = {edge: value for edge, value in by_out_edge.items() if value is not None}
    if not found:
        return None
    result = {}
    for kind in ("setup", "hold"):
        edge, value = largest({edge: value[kind] for edge, value in found.items()}, f"{kind} of Q edge")
        result[kind] = value
        result[f"{kind}_q_edge"] = edge
    return result


def search_point(trial):
    """The offset or width of a search trial."""
    for key in ("offset", "width"):
        if key in trial.info:
            return trial.info[key]
    raise CharError(f"{trial.kind} trial has no offset or width")


def clip(data, window):
    """A window whose end is the trial's stop time, moved onto ngspice's last point."""
    start, stop = window
    if stop > data.time[-1] and stop - data.time[-1] < 1e-12:
        stop = data.time[-1]
    return start, stop


def window_energy(data, window, vdd, leakage_watts):
    """Supply energy in a window, less the leakage over it."""
    start, stop = clip(data, window)
    energy = -vdd * sum(waves.integral(data.time, data[f"i({name})"], start, stop) for name in ("vvpwr", "vvpb"))
    return energy - leakage_watts * (stop - start)


def final_currents(data, sources):
    return {source: data[f"i({source})"][-1] for source in sources}


# DECK
def deck(cell, corner, netlist, ports, trials, combined=None):
    vdd = corner.vdd
    lines, sources, vectors = engine.deck_head(cell, corner, netlist, ports, "sequential characterisation",
                                               combined)
    gmin = None
    for trial in trials:
        if trial.gmin != gmin:
            gmin = trial.gmin
            lines.append(f"option gmin={gmin:g}")
        if set(trial.inputs) != set(cell.inputs):
            raise CharError(f"{trial.kind} trial drives {sorted(trial.inputs)}, not the inputs {cell.inputs}")
        for pin in cell.inputs:
            lines.append(f"alter @v{pin.lower()}[pwl] = {trial.inputs[pin].spice(vdd)}")
        for output in cell.outputs:
            lines.append(f"alter cload_{output.lower()} = {max(trial.load_pf, 1e-6) * 1e-12:.6g}")
        lines.append(f"tran {PRINT_STEP:.6g} {trial.stop:.6g} 0 {trial.max_step:.6g}")
        lines.append(engine.ANALYSIS_TIME)
        lines.append(f"wrdata {trial.file} {' '.join(vectors)}")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", sources


def run_round(cell, corner, netlist, ports, trials, folder, name, combined=None):
    """One ngspice process for a list of trials; returns their waveforms and the CPU and wall seconds."""
    round_folder = Path(folder) / name
    round_folder.mkdir(parents=True)
    for k, trial in enumerate(trials):
        trial.file = f"trial_{k}.txt"
    text, sources = deck(cell, corner, netlist, ports, trials, combined)
    (round_folder / "char.sp").write_text(text)
    log, cpu, wall = engine.run_ngspice(round_folder / "char.sp")
    for trial, seconds in zip(trials, engine.analysis_seconds(log, len(trials))):
        trial.cpu = seconds
    return [waves.read(round_folder / trial.file) for trial in trials], sources, cpu, wall


# FIRST ROUND
def make_constraint_search(flop, kind, when, modes, data_edge, i, j, load_pf, guesses, late=0.0):
    clock_slew, data_slew = CONSTRAINT_SLEWS_NS[i], CONSTRAINT_SLEWS_NS[j]
    fail_end, pass_end = bracket(kind, clock_slew, data_slew, late)
    search = Search(f"{kind} {data_edge} D at {when or 'any mode'}, CLK {clock_slew} ns, D {data_slew} ns",
                    fail_end, pass_end, guess=guesses.get((kind, when, data_edge, i, j)))
    search.info = {"kind": kind, "modes": modes, "when": when, "edge": data_edge, "i": i, "j": j}
    search.make = (lambda offset: constraint_trial(flop, modes, kind, clock_slew, data_slew, data_edge, offset,
                                                   load_pf, late))
    return search


def first_round(flop, conditions, loads, guesses):
    """Tables, power, leakage, search ends and mode pin scans, the trials of the first ngspice run.

    A flip-flop with mode pins has its setup searches returned apart, to be
    placed once the tables show how much later each mode's latches close.
    Returns the trials with the mode pin scan's last, the count before the
    scan, the searches started, the setups left for later and the scan's
    settings.
    """
    load = loads[CONSTRAINT_LOAD]
    first = []
    searches = []
    later = []
    for when, modes in conditions:
        label = when or "any mode"
        for out_edge in ("rise", "fall"):
            for i, slew in enumerate(engine.SLEW_INDEX_NS):
                for j, load_pf in enumerate(loads):
                    trial = clock_to_q_trial(flop, modes, slew, load_pf, out_edge)
                    trial.info.update(modes=modes, i=i, j=j)
                    first.append(trial)
        for slew in engine.SLEW_INDEX_NS:
            for level in (0, 1):
                trial = clock_power_trial(flop, modes, slew, level, load)
                trial.info["modes"] = modes
                first.append(trial)
                trial = data_power_trial(flop, modes, slew, level, load)
                trial.info["modes"] = modes
                first.append(trial)
        for clock_level, data_level, state in itertools.product((0, 1), repeat=3):
            trial = leakage_trial(flop, modes, clock_level, data_level, state)
            trial.info["modes"] = modes
            first.append(trial)
        for kind in ("setup", "hold"):
            for data_edge in ("rise", "fall"):
                for i in range(len(CONSTRAINT_SLEWS_NS)):
                    for j in range(len(CONSTRAINT_SLEWS_NS)):
                        search = make_constraint_search(flop, kind, when, modes, data_edge, i, j, load, guesses)
                        if kind == "setup" and flop.modes:
                            later.append(search)
                        else:
                            searches.append(search)
        pulse_slew = CONSTRAINT_SLEWS_NS[PULSE_SLEW]
        for kind in ("pulse_high", "pulse_low"):
            for new in (1, 0):
                fail_end, pass_end = bracket(kind, pulse_slew, None)
                search = Search(f"{kind} to Q = {new} at {label}", fail_end, pass_end,
                                guess=guesses.get((kind, when)))
                search.info = {"kind": kind, "modes": modes, "edge": "rise" if new else "fall"}
                search.make = (lambda width, k=kind, m=modes, n=new:
                               pulse_trial(flop, m, k, pulse_slew, n, width, load))
                searches.append(search)
    for search in searches:
        for offset in search.first_offsets():
            trial = search.make(offset)
            trial.info["search"] = search
            first.append(trial)
    scan, mode_settings = [], None
    if flop.modes:
        scan, mode_settings = mode_pin_plan(flop, loads)
        for slew in engine.SLEW_INDEX_NS:
            for level in (0, 1):
                trial = mode_power_trial(flop, mode_settings["pin"], slew, level, load)
                trial.info["modes"] = {}
                first.append(trial)
    return first + scan, len(first), searches, later, mode_settings


def leakage_by_state(name, trials, data, sources, output, vdd):
    """Leakage power in W of each leakage trial, by its sorted state; Q must have kept the state."""
    leakage = {}
    for trial, wave in zip(trials, data):
        if trial.kind != "leakage":
            continue
        currents = final_currents(wave, sources)
        levels = {"vvpwr": vdd, "vvgnd": 0.0, "vvpb": vdd, "vvnb": 0.0}
        levels.update({f"v{pin.lower()}": level * vdd for pin, level in trial.info["state"].items() if pin != "IQ"})
        if final_level(wave, output, vdd) != trial.info["state"]["IQ"]:
            raise CharError(f"{name}: leakage trial did not hold IQ = {trial.info['state']['IQ']}")
        leakage[tuple(sorted(trial.info["state"].items()))] = engine.leakage_power(currents, levels)
    return leakage


# EARLIER ANSWERS
LIBRARY = Path("lib")


def earlier_answers(cell_name, corner_name, flop, library=LIBRARY):
    """Setup, hold and pulse widths of a cell in a committed Liberty, in s, as guesses for its searches.

    Keys are (kind, when, data edge, clock slew index, data slew index) and
    (pulse kind, when). A library, cell or table that is not there gives no
    guess, and a file that does not parse is an error.
    """
    if library is None:
        return {}
    path = Path(library) / f"limber_{corner_name}.lib"
    if not path.is_file():
        return {}
    try:
        cells = [group for group in libparse.read(path).all("cell") if group.args[:1] == [cell_name]]
        answers = {}
        for cell in cells:
            for pin in cell.all("pin"):
                for timing in pin.all("timing"):
                    kind = timing.attributes.get("timing_type")
                    when = timing.attributes.get("when", "")
                    if pin.args[:1] == [flop.data] and kind in ("setup_rising", "hold_rising"):
                        for edge in ("rise", "fall"):
                            group = timing.one(f"{edge}_constraint")
                            index = [libparse.numbers(group.get(name)[0])[0] for name in ("index_1", "index_2")]
                            values = libparse.numbers(group.get("values")[0])
                            if index != [CONSTRAINT_SLEWS_NS] * 2 or [len(row) for row in values] != [2, 2]:
                                continue
                            for i, j in itertools.product(range(2), repeat=2):
                                answers[(kind[:-len("_rising")], when, edge, i, j)] = values[i][j] * 1e-9
                    elif pin.args[:1] == [flop.clock] and kind == "min_pulse_width":
                        for edge, pulse in (("rise", "pulse_high"), ("fall", "pulse_low")):
                            answers[(pulse, when)] = libparse.numbers(
                                timing.one(f"{edge}_constraint").get("values")[0])[0][0] * 1e-9
    except libparse.ParseError as error:
        raise CharError(f"{path}: {error}") from None
    return answers


# CHARACTERISATION
def mode_states(flop):
    """(when, levels of the mode pins) for each condition of the description, or one unconditional state."""
    if not flop.modes:
        return [("", {})]
    if not flop.conditions:
        raise CharError(f"mode pins {', '.join(flop.modes)} have no conditions")
    return list(flop.conditions)


def mode_pin_plan(flop, loads):
    """The scan trials of each edge of the mode pin for both Q edges, and their settings."""
    if len(flop.modes) != 1:
        raise CharError(f"constraints of {len(flop.modes)} mode pins are not characterised; one is")
    pin = flop.modes[0]
    clock_slew = engine.SLEW_INDEX_NS[MODE_CLOCK_SLEW]
    load_pf = loads[CONSTRAINT_LOAD]
    trials = []
    for pin_edge in ("rise", "fall"):
        for out_edge in ("rise", "fall"):
            for offset in MODE_SCAN:
                trials.append(mode_trial(flop, pin, pin_edge, clock_slew, MODE_PIN_SLEW_NS, out_edge, offset,
                                         load_pf))
    settings = {"pin": pin, "related_pin": flop.clock, "clock_slew_ns": clock_slew,
                "pin_slew_ns": MODE_PIN_SLEW_NS, "load_pf": load_pf, "push_out": PUSH_OUT, "steps": MODE_STEPS,
                "offsets_ns": [offset * 1e9 for offset in MODE_SCAN]}
    return trials, settings


def characterise(cell, corner, extracted=engine.EXTRACTED, out=engine.CHAR, combined=None, library=LIBRARY):
    flop = cell.flop
    if flop is None:
        raise CharError(f"{cell.name} is not a flip-flop")
    if len(cell.outputs) != 1:
        raise CharError(f"{cell.name}: one output is supported, not {len(cell.outputs)}")
    output = next(iter(cell.outputs))
    conditions = mode_states(flop)
    started, python_cpu = time.monotonic(), time.thread_time()
    netlist = Path(extracted) / f"{cell.name}.spice"
    ports = engine.netlist_ports(netlist, cell.name)
    needed = set(cell.inputs) | set(cell.outputs) | {"VPWR", "VGND", "VPB", "VNB"}
    if set(ports) != needed:
        raise CharError(f"{netlist}: ports {' '.join(ports)} differ from the description's "
                        f"{' '.join(sorted(needed))}")
    folder = Path(out) / "run" / cell.name / corner.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    vdd = corner.vdd
    loads = engine.load_index(cell.max_load_pf)
    load = loads[CONSTRAINT_LOAD]
    guesses = earlier_answers(cell.name, corner.name, flop, library)
    cpu = wall = 0.0
    rounds = 0
    profile = {}

    def run(trials, name):
        nonlocal cpu, wall, rounds
        data, sources, used, took = run_round(cell, corner, netlist, ports, trials, folder, name, combined)
        cpu += used
        wall += took
        rounds += 1
        for trial in trials:
            engine.tally(profile, PROFILE_KINDS[trial.kind], trial.cpu)
        return data, sources

    def constraint_search(kind, when, modes, data_edge, i, j, late=0.0):
        return make_constraint_search(flop, kind, when, modes, data_edge, i, j, load, guesses, late)

    trials, count, searches, later, mode_settings = first_round(flop, conditions, loads, guesses)
    data, sources = run(trials, "round_0")
    first, scan = trials[:count], trials[count:]
    scan_data = data[count:]
    data = data[:count]

    # LEAKAGE FIRST, SO THAT ENERGIES CAN DROP IT
    leakage = leakage_by_state(cell.name, first, data, sources, output, vdd)

    def leak(state):
        key = tuple(sorted(state.items()))
        if key not in leakage:
            raise CharError(f"{cell.name}: no leakage trial for {boolean.condition(state)}")
        return leakage[key]

    # TABLES AND POWER
    shape = (len(engine.SLEW_INDEX_NS), len(loads))
    per_mode = {}
    mode_pin_energy = {}
    ends = {}
    for trial, wave in zip(first, data):
        if trial.kind == "leakage":
            continue
        if "search" in trial.info:
            ends.setdefault(id(trial.info["search"]), {})[search_point(trial)] = clock_to_q(wave, flop, output, trial, vdd)
            continue
        modes = trial.info["modes"]
        if trial.kind == "mode_power":
            entry = mode_pin_energy
        else:
            entry = per_mode.setdefault(tuple(sorted(modes.items())), {"modes": modes})
        if trial.kind == "clock_to_q":
            result = clock_to_q(wave, flop, output, trial, vdd)
            if result is None:
                raise CharError(f"{cell.name}: Q did not take {trial.info['expect']} in a clock-to-Q trial")
            edge = trial.info["out_edge"]
            energy = window_energy(wave, (trial.info["window"], trial.stop), vdd, leak({**modes, **trial.info["after"]}))
            if edge == "rise":
                energy -= trial.load_pf * 1e-12 * vdd ** 2
            for name, value in ((f"cell_{edge}", result["delay"] * 1e9), (f"{edge}_transition", result["slew"] * 1e9),
                                (f"{edge}_energy_pj", energy * 1e12)):
                entry.setdefault(name, engine.grid(*shape))[trial.info["i"]][trial.info["j"]] = value
        elif trial.kind in ("clock_power", "data_power", "mode_power"):
            pin = trial.info["pin"]
            if trial.kind == "clock_power":
                key = "clock"
                held = {flop.data: trial.info["level"], "IQ": trial.info["level"]}
                states = {"rise": {**held, flop.clock: 1}, "fall": {**held, flop.clock: 0}}
            elif trial.kind == "data_power":
                key = f"data_clock_{trial.info['clock']}"
                held = {flop.clock: trial.info["clock"], "IQ": 0}
                states = {"rise": {**held, flop.data: 1}, "fall": {**held, flop.data: 0}}
            else:
                key = f"clock_{trial.info['clock']}"
                held = {flop.clock: trial.info["clock"], flop.data: 0, "IQ": 0}
                states = {"rise": {**held, pin: 1}, "fall": {**held, pin: 0}}
            if final_level(wave, output, vdd) != (trial.info.get("level", 0)):
                raise CharError(f"{cell.name}: Q moved in a {trial.kind} trial")
            slot = entry.setdefault(key, {"rise": {}, "fall": {}, "cap": {}})
            for edge, window in trial.info["windows"].items():
                energy = window_energy(wave, window, vdd, leak({**modes, **states[edge]}))
                slot[edge].setdefault(trial.info["slew_ns"], []).append(energy * 1e12)
                if trial.info["slew_ns"] == engine.SLEW_INDEX_NS[engine.CAP_SLEW]:
                    charge = waves.integral(wave.time, wave[f"i(v{pin.lower()})"], *clip(wave, window))
                    slot["cap"].setdefault(edge, []).append(abs(charge) / vdd * 1e12)

    def settle(search):
        found = ends.get(id(search), {})
        if search.pass_end not in found:
            raise CharError(f"{search.name}: the passing end was not simulated")
        reference = found[search.pass_end]
        if reference is None:
            raise SearchError(f"{search.name}: Q did not take the expected level at the passing end "
                              f"({search.pass_end * 1e12:.1f} ps), so there is no reference clock-to-Q")
        search.reference = reference
        search.judge = (lambda wave, trial: judged(clock_to_q(wave, flop, output, trial, vdd), search.reference))
        search.open({offset: passes(result, reference) for offset, result in found.items()},
                    {offset: push_out_of(result, reference) for offset, result in found.items()})

    for search in searches:
        settle(search)

    # LATE SETUP ENDS
    # The failing end of a mode's setup search moves out by how much later its
    # clock-to-Q is than the fastest mode's, at the same clock slew.
    late_setups = []
    for placeholder in later:
        info = placeholder.info
        column = engine.SLEW_INDEX_NS.index(CONSTRAINT_SLEWS_NS[info["i"]])
        lateness = 0.0
        for out_edge in ("rise", "fall"):
            delays = {when: per_mode[tuple(sorted(modes.items()))][f"cell_{out_edge}"][column][CONSTRAINT_LOAD] * 1e-9
                      for when, modes in conditions}
            lateness = max(lateness, late_modes(delays)[info["when"]])
        search = constraint_search("setup", info["when"], info["modes"], info["edge"], info["i"], info["j"], lateness)
        search.info["late_ns"] = lateness * 1e9
        late_setups.append(search)

    # MODE PIN SCANS
    # The reference is the slower mode's clock-to-Q from the tables, so that a
    # pin edge far from the clock passes in either mode.
    window_search_list = []
    mode_pin = None
    if mode_settings:
        pin = mode_settings["pin"]
        references = {}
        for out_edge in ("rise", "fall"):
            delays = {}
            for when, modes in conditions:
                table = per_mode[tuple(sorted(modes.items()))].get(f"cell_{out_edge}")
                if table is None or table[MODE_CLOCK_SLEW][CONSTRAINT_LOAD] is None:
                    raise CharError(f"{cell.name}: no clock-to-Q at {when} for the {pin} scan")
                delays[when] = table[MODE_CLOCK_SLEW][CONSTRAINT_LOAD] * 1e-9
            references[out_edge] = slower_mode(delays)
        mode_pin = {**mode_settings, "reference": {edge: {"mode": when, "clock_to_q_ns": delay * 1e9}
                                                   for edge, (when, delay) in references.items()}}
        scans, outcomes = {}, {}
        for trial, wave in zip(scan, scan_data):
            passed, result = mode_passes(wave, flop, output, trial, vdd,
                                         {"delay": references[trial.info["out_edge"]][1]})
            key = (trial.info["pin_edge"], trial.info["out_edge"])
            outcomes.setdefault(key, []).append((trial.info["offset"], passed))
            scans.setdefault(key, []).append({"offset_ns": trial.info["offset"] * 1e9, "passed": passed,
                                              "clock_to_q_ns": None if result is None else result["delay"] * 1e9})
        mode_pin["scan"] = {}
        for (pin_edge, out_edge), points in scans.items():
            runs = failing_runs(outcomes[(pin_edge, out_edge)])
            found = window_searches(f"{pin} {pin_edge} for Q {out_edge}", runs)
            for search in found:
                search.info = {"pin_edge": pin_edge, "out_edge": out_edge}
                search.make = (lambda offset, p=pin_edge, e=out_edge: mode_trial(
                    flop, pin, p, mode_settings["clock_slew_ns"], MODE_PIN_SLEW_NS, e, offset,
                    mode_settings["load_pf"]))
                search.judge = (lambda wave, trial, e=out_edge: (mode_passes(
                    wave, flop, output, trial, vdd, {"delay": references[e][1]})[0], None))
            window_search_list += found
            mode_pin["scan"].setdefault(pin_edge, {})[out_edge] = points

    # BISECTION ROUNDS
    # A search whose ends are not simulated yet runs them, with its guess's
    # pair, in this round and starts bisecting in the next.
    everything = searches + late_setups + window_search_list
    step = 0
    while True:
        trials = []
        for search in everything:
            for offset in (search.next_offsets() if search.bracketed else search.first_offsets()):
                trial = search.make(offset)
                trial.info["search"] = search
                trials.append(trial)
        if not trials:
            break
        step += 1
        if step > SEARCH_STEPS + 2:
            raise SearchError(f"{cell.name}: searches still open after {SEARCH_STEPS + 2} rounds")
        data, _ = run(trials, f"round_{step}")
        opened = []
        for trial, wave in zip(trials, data):
            search = trial.info["search"]
            if search.bracketed:
                search.learn(search_point(trial), *search.judge(wave, trial))
            else:
                ends.setdefault(id(search), {})[search_point(trial)] = clock_to_q(wave, flop, output, trial, vdd)
                if search not in opened:
                    opened.append(search)
        for search in opened:
            settle(search)
    open_searches = [search.name for search in everything if not search.done]
    if open_searches:
        raise SearchError(f"{cell.name}: no answer from {', '.join(open_searches)}")

    # RESULTS
    whens = {tuple(sorted(modes.items())): when for when, modes in conditions}
    modes_out = []
    for key, entry in per_mode.items():
        modes = entry["modes"]
        tables = {}
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy_pj", "fall_energy_pj"):
            table = entry.get(name)
            if table is None or any(value is None for row in table for value in row):
                raise CharError(f"{cell.name}: clock-to-Q {name} has unmeasured points")
            tables[name] = table
        constraints = {"setup": {}, "hold": {}}
        pulse = {"pulse_high": {}, "pulse_low": {}}
        for search in (s for s in searches + late_setups if s.info["modes"] == modes):
            info = search.info
            if info["kind"] in constraints:
                table = constraints[info["kind"]].setdefault(info["edge"], engine.grid(2, 2))
                table[info["i"]][info["j"]] = search.value * 1e9
            else:
                pulse[info["kind"]][info["edge"]] = search.value * 1e9
        energy = {}
        for name, slot in ((k, v) for k, v in entry.items() if k == "clock" or k.startswith("data_clock_")):
            energy[name] = {edge: [sum(slot[edge][slew]) / len(slot[edge][slew]) for slew in engine.SLEW_INDEX_NS]
                            for edge in ("rise", "fall")}
            energy[name]["capacitance_pf"] = {edge: max(values) for edge, values in slot["cap"].items()}
        modes_out.append({
            "when": whens[key],
            "clock_to_q": tables,
            "setup": constraints["setup"], "hold": constraints["hold"],
            "pulse_width": {kind: worst_edge(values)[1] for kind, values in pulse.items()},
            "pulse_width_by_q_edge": pulse,
            "energy": energy,
        })
        lateness = {str(CONSTRAINT_SLEWS_NS[search.info["i"]]): search.info["late_ns"]
                    for search in late_setups if search.info["modes"] == modes}
        if lateness:
            modes_out[-1]["setup_failing_end_late_ns"] = lateness

    clock_caps = [m["energy"]["clock"]["capacitance_pf"] for m in modes_out]
    data_caps = [m["energy"][f"data_clock_{level}"]["capacitance_pf"] for m in modes_out for level in (0, 1)]
    pins = {flop.clock: {f"{edge}_capacitance_pf": max(c[edge] for c in clock_caps) for edge in ("rise", "fall")},
            flop.data: {f"{edge}_capacitance_pf": max(c[edge] for c in data_caps) for edge in ("rise", "fall")}}
    if mode_pin:
        pin = mode_pin["pin"]
        mode_pin["energy"] = {}
        for name, slot in mode_pin_energy.items():
            mode_pin["energy"][name] = {edge: [sum(slot[edge][slew]) / len(slot[edge][slew])
                                               for slew in engine.SLEW_INDEX_NS] for edge in ("rise", "fall")}
            mode_pin["energy"][name]["capacitance_pf"] = {edge: max(values) for edge, values in slot["cap"].items()}
        if set(mode_pin["energy"]) != {"clock_0", "clock_1"}:
            raise CharError(f"{cell.name}: {pin} energy trials missing")
        pins[pin] = {f"{edge}_capacitance_pf": max(mode_pin["energy"][name]["capacitance_pf"][edge]
                                                   for name in mode_pin["energy"]) for edge in ("rise", "fall")}
        mode_pin["edges"] = {}
        for pin_edge in ("rise", "fall"):
            by_out_edge = {}
            windows = {}
            for out_edge in ("rise", "fall"):
                found = [s for s in window_search_list if s.info == {"pin_edge": pin_edge, "out_edge": out_edge}]
                bounds = window_constraint(found)
                by_out_edge[out_edge] = bounds
                windows[out_edge] = [{"side": search.side, "fail_ns": search.fail_end * 1e9,
                                      "pass_ns": search.value * 1e9} for search in found]
            combined_edges = mode_constraint(by_out_edge)
            mode_pin["edges"][pin_edge] = {
                "windows": windows,
                "setup_ns": None if combined_edges is None else combined_edges["setup"] * 1e9,
                "hold_ns": None if combined_edges is None else combined_edges["hold"] * 1e9,
                "q_edge": None if combined_edges is None else {kind: combined_edges[f"{kind}_q_edge"]
                                                                for kind in ("setup", "hold")}}
    leakage_out = []
    for state, watts in sorted(leakage.items()):
        named = {output if pin == "IQ" else pin: level for pin, level in state}
        leakage_out.append({"when": boolean.condition(named), "power_nw": watts * 1e9})
    result = {
        "cell": cell.name,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "netlist": str(netlist),
        "thresholds": engine.THRESHOLDS,
        "driver": "straight ramp, full swing in slew / (slew_high - slew_low)",
        "index": {"slew_ns": engine.SLEW_INDEX_NS, "load_pf": loads, "constraint_slew_ns": CONSTRAINT_SLEWS_NS},
        "ff": {"clocked_on": flop.clock, "next_state": flop.data, "modes": flop.modes,
               "conditions": [when for when, _ in conditions if when]},
        "constraint": {"push_out": PUSH_OUT, "steps": SEARCH_STEPS, "load_pf": load,
                       "pulse_slew_ns": CONSTRAINT_SLEWS_NS[PULSE_SLEW]},
        "inputs": pins,
        "outputs": {output: {"function": "IQ", "max_capacitance_pf": loads[-1]}},
        "modes": modes_out,
        "arcs": [],
        "leakage": leakage_out,
        "run": {"rounds": rounds, "searches": len(everything), "ngspice_cpu_s": round(cpu, 2),
                "ngspice_wall_s": round(wall, 2), "cpu_s": round(cpu + time.thread_time() - python_cpu, 2),
                "wall_s": round(time.monotonic() - started, 2), "folder": str(folder),
                "profile": engine.rounded(profile)},
    }
    if mode_pin:
        result["mode_pin"] = mode_pin
    result["run"]["trials"] = sum(entry["trials"] for entry in profile.values())
    path = Path(out) / cell.name / f"{corner.name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1) + "\n")
    return result


# SETUP SWEEP
SWEEP_STEP = 2e-12
SWEEP_LAST = 0.3e-9                 # latest data change before the clock in a sweep


def sweep_offsets(clock_slew, data_slew, step=SWEEP_STEP, last=SWEEP_LAST, late=0.0):
    """Data-to-clock offsets from the failing end of the setup bracket up to last, in steps.

    The passing end of the bracket closes the list, so that the sweep's
    reference clock-to-Q is the one the bisection uses. At ss the kit's
    flip-flop still pushed out about 0.5% at 0.3 ns, which moved the sweep's
    10% point 3 ps early against the bisection's.
    """
    fail_end, pass_end = bracket("setup", clock_slew, data_slew, late)
    last = min(last, pass_end)
    count = int(round((last - fail_end) / step))
    offsets = [fail_end + k * step for k in range(count + 1)]
    if pass_end > offsets[-1]:
        offsets.append(pass_end)
    return offsets


def setup_sweep(cell, corner, data_edge, offsets, clock_slew, data_slew, load_pf, modes=None,
                extracted=engine.EXTRACTED, out=engine.CHAR, combined=None, late=0.0):
    """Clock-to-Q and data-to-Q against the data-to-clock offset, one trial an offset."""
    flop = cell.flop
    if flop is None:
        raise CharError(f"{cell.name} is not a flip-flop")
    modes = modes or {}
    output = next(iter(cell.outputs))
    netlist = Path(extracted) / f"{cell.name}.spice"
    ports = engine.netlist_ports(netlist, cell.name)
    fail_end, pass_end = bracket("setup", clock_slew, data_slew, late)
    for offset in offsets:
        if not fail_end <= offset <= pass_end:
            raise CharError(f"offset {offset * 1e12:.1f} ps lies outside {fail_end * 1e12:.1f} to "
                            f"{pass_end * 1e12:.1f} ps")
    trials = [constraint_trial(flop, modes, "setup", clock_slew, data_slew, data_edge, offset, load_pf, late)
              for offset in offsets]
    label = data_edge + "".join(f"_{pin}{level}" for pin, level in sorted(modes.items()))
    folder = Path(out) / "sweep" / cell.name / corner.name
    if (folder / label).exists():
        shutil.rmtree(folder / label)
    data, _, cpu, wall = run_round(cell, corner, netlist, ports, trials, folder, label, combined)
    points = []
    for trial, wave in zip(trials, data):
        result = clock_to_q(wave, flop, output, trial, corner.vdd)
        offset = trial.info["offset"]
        points.append({"offset_ns": offset * 1e9,
                       "clock_to_q_ns": None if result is None else result["delay"] * 1e9,
                       "d_to_q_ns": None if result is None else (result["delay"] + offset) * 1e9})
    return {"points": points, "cpu_s": round(cpu, 2), "wall_s": round(wall, 2)}


def minimum_d_to_q(points):
    """The captured point of least data-to-Q delay; it must lie inside the sweep, not at an end."""
    captured = [p for p in points if p.get("d_to_q_ns") is not None]
    if not captured:
        raise CharError("no point of the sweep captured the data")
    best = min(captured, key=lambda p: p["d_to_q_ns"])
    if best is captured[0] or best is captured[-1]:
        raise CharError(f"the least data-to-Q delay lies at the sweep's end ({best['offset_ns'] * 1e3:.1f} ps), "
                        "so the sweep does not bracket it")
    return best


def push_out_offset(points, push_out=PUSH_OUT):
    """The least offset at which clock-to-Q is within push_out of its value at the sweep's latest offset.

    The offset is interpolated between the last passing point and the first
    failing one; a point that did not capture counts as failing at that point.
    """
    if len(points) < 2:
        raise CharError("a sweep needs two points")
    ordered = sorted(points, key=lambda p: p["offset_ns"])
    reference = ordered[-1].get("clock_to_q_ns")
    if reference is None:
        raise CharError("the sweep's latest offset did not capture, so there is no reference clock-to-Q")
    limit = (1 + push_out) * reference
    for later, earlier in zip(reversed(ordered), list(reversed(ordered))[1:]):
        delay = earlier.get("clock_to_q_ns")
        if delay is not None and delay <= limit:
            continue
        if delay is None:
            return later["offset_ns"]
        share = (limit - later["clock_to_q_ns"]) / (delay - later["clock_to_q_ns"])
        return later["offset_ns"] + share * (earlier["offset_ns"] - later["offset_ns"])
    raise CharError("clock-to-Q never pushes out within the sweep")


# ENERGY PER CLOCK CYCLE
CYCLE_PERIOD = 4e-9
CYCLES = 4                          # the first is left out as settling


def cycle_trial(flop, modes, data, clock_slew, data_slew, load_pf, cycles=CYCLES, period=CYCLE_PERIOD):
    """A running clock with data held at 0 or 1, or with data toggling a quarter period after each rising edge."""
    fast = fast_ramp()
    clock_ramp = engine.ramp_seconds(clock_slew)
    data_ramp = engine.ramp_seconds(data_slew)
    start_level = 0 if data == "toggle" else data
    inputs = preamble(flop, start_level, modes)
    first = ready(flop) + fast + flop.lead + period / 4
    level = start_level
    for k in range(cycles):
        rise = first + k * period
        inputs[flop.clock].edge(rise, clock_ramp, 1).edge(rise + period / 2, clock_ramp, 0)
        if data == "toggle":
            level = 1 - level
            inputs[flop.data].edge(rise + period / 4, data_ramp, level)
    windows = [(first + k * period - period / 4, first + (k + 1) * period - period / 4) for k in range(1, cycles)]
    return Trial("cycle", inputs, load_pf, windows[-1][1], {"windows": windows, "data": data, "cycles": cycles})


def cycle_energy(data, trial, output, vdd):
    """Supply energy per cycle over the windows, less the load's CV2 for each rising Q."""
    total = 0.0
    rises = 0
    values = data[f"v({output.lower()})"]
    for window in trial.info["windows"]:
        start, stop = clip(data, window)
        total += window_energy(data, (start, stop), vdd, 0.0)
        for k in range(1, len(data.time)):
            if start <= data.time[k] <= stop and values[k - 1] < vdd / 2 <= values[k]:
                rises += 1
    total -= rises * trial.load_pf * 1e-12 * vdd ** 2
    return total / len(trial.info["windows"])


# INPUT PIN ENERGY
def rising_spans(wave, stop):
    """(start, end) of each rise of an input: from the start of its ramp to the start of the next fall, or stop."""
    points = wave.points
    spans = []
    for k in range(1, len(points)):
        if points[k][1] <= points[k - 1][1]:
            continue
        end = next((points[m - 1][0] for m in range(k + 1, len(points)) if points[m][1] < points[m - 1][1]), stop)
        spans.append((points[k - 1][0], end))
    return spans


def driver_energies(data, pin, spans, vdd):
    """Energy the pin's source delivers in each span: the charge into the pin times the supply.

    ngspice gives the current into the source's + terminal, so the charge
    into the pin is minus its integral. A rising input charges its pin, so a
    span that gives back charge marks a broken bench or a swapped sign.
    """
    current = data[f"i(v{pin.lower()})"]
    energies = []
    for span in spans:
        start, stop = clip(data, span)
        charge = -waves.integral(data.time, current, start, stop)
        if not math.isfinite(charge) or charge <= 0:
            raise CharError(f"the {pin} source delivers {charge:.4g} C from {start:.4g} to {stop:.4g} s, "
                            "not a positive charge")
        energies.append(charge * vdd)
    return energies


def clock_pin_energy(data, trial, flop, vdd):
    """Energy a cycle that the CLK source delivers, one rise in each window of a cycle trial."""
    spans = rising_spans(trial.inputs[flop.clock], trial.stop)
    counted = []
    for start, stop in trial.info["windows"]:
        inside = [span for span in spans if start <= span[0] < stop]
        if len(inside) != 1:
            raise CharError(f"{len(inside)} rises of {flop.clock} in the window {start:.4g} to {stop:.4g} s, not one")
        counted += inside
    return sum(driver_energies(data, flop.clock, counted, vdd)) / len(counted)


def data_pin_energy(data, trial, flop, vdd):
    """Energy a cycle that the D source delivers while D rises, over every cycle of a cycle trial."""
    spans = rising_spans(trial.inputs[flop.data], trial.stop)
    return sum(driver_energies(data, flop.data, spans, vdd)) / trial.info["cycles"]


def cycle_energies(cell, corner, clock_slew, data_slew, load_pf, modes=None,
                   extracted=engine.EXTRACTED, out=engine.CHAR, combined=None):
    """Energy per clock cycle in pJ with data still (mean of 0 and 1) and with data toggling.

    still_pj and toggle_pj are drawn from the cell's supplies, the clock_pin
    and data_pin figures from the sources that drive CLK and D.
    """
    flop = cell.flop
    modes = modes or {}
    output = next(iter(cell.outputs))
    netlist = Path(extracted) / f"{cell.name}.spice"
    ports = engine.netlist_ports(netlist, cell.name)
    trials = [cycle_trial(flop, modes, data, clock_slew, data_slew, load_pf) for data in (0, 1, "toggle")]
    label = "cycles" + "".join(f"_{pin}{level}" for pin, level in sorted(modes.items()))
    folder = Path(out) / "sweep" / cell.name / corner.name
    if (folder / label).exists():
        shutil.rmtree(folder / label)
    data, _, _, _ = run_round(cell, corner, netlist, ports, trials, folder, label, combined)
    energies = [cycle_energy(wave, trial, output, corner.vdd) * 1e12 for trial, wave in zip(trials, data)]
    clock = [clock_pin_energy(wave, trial, flop, corner.vdd) * 1e12 for trial, wave in zip(trials, data)]
    return {"still_pj": (energies[0] + energies[1]) / 2, "toggle_pj": energies[2],
            "clock_pin_pj": (clock[0] + clock[1]) / 2, "clock_pin_toggle_pj": clock[2],
            "clock_pin_d0_pj": clock[0], "clock_pin_d1_pj": clock[1],
            "data_pin_toggle_pj": data_pin_energy(data[2], trials[2], flop, corner.vdd) * 1e12}
