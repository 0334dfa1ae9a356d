import pytest

from limber.char import describe, sequential

FLOP = describe.Flop("CLK", "D", [])


def middles(wave, direction, after=0.0):
    """50% points of a PWL input in one direction, from its points."""
    found = []
    for (t0, v0), (t1, v1) in zip(wave.points, wave.points[1:]):
        if t1 <= after:
            continue
        if direction == "rise" and v0 < 0.5 <= v1 or direction == "fall" and v0 > 0.5 >= v1:
            found.append(t0 + (0.5 - v0) * (t1 - t0) / (v1 - v0))
    return found


def departure(wave):
    """Start of the first ramp away from the starting level."""
    for (t0, v0), (_, v1) in zip(wave.points, wave.points[1:]):
        if v1 != v0:
            return t0
    raise AssertionError("the wave never moves")


# CYCLE TRIAL
@pytest.mark.parametrize("data", [0, 1, "toggle"])
def test_cycle_clock_edges_one_period_apart(data):
    period = sequential.CYCLE_PERIOD
    trial = sequential.cycle_trial(FLOP, {}, data, 0.04, 0.04, 0.007)
    clock = trial.inputs["CLK"]
    first = sequential.ready(FLOP) + sequential.fast_ramp() + FLOP.lead + period / 4
    rises = middles(clock, "rise", after=sequential.ready(FLOP))
    falls = middles(clock, "fall", after=sequential.ready(FLOP))
    assert rises == pytest.approx([first + k * period for k in range(sequential.CYCLES)])
    assert falls == pytest.approx([rise + period / 2 for rise in rises])
    assert clock.points[-1][0] < trial.stop

    # one rising edge in each window
    windows = trial.info["windows"]
    assert len(windows) == sequential.CYCLES - 1
    for start, stop in windows:
        assert stop - start == pytest.approx(period)
        assert sum(start <= rise < stop for rise in rises) == 1
    assert windows[-1][1] == trial.stop


def test_cycle_data_toggles_a_quarter_after_each_rise():
    period = sequential.CYCLE_PERIOD
    trial = sequential.cycle_trial(FLOP, {}, "toggle", 0.04, 0.5, 0.007)
    rises = middles(trial.inputs["CLK"], "rise", after=sequential.ready(FLOP))
    data = trial.inputs["D"]
    moves = sorted(middles(data, "rise") + middles(data, "fall"))
    assert moves == pytest.approx([rise + period / 4 for rise in rises])


# DATA POWER TRIAL
@pytest.mark.parametrize("clock_level", [0, 1])
def test_data_moves_a_lead_after_the_clock_settles(clock_level):
    trial = sequential.data_power_trial(FLOP, {}, 0.04, clock_level, 0.007)
    clock = trial.inputs["CLK"]
    settled = clock.points[-1][0]
    assert clock.level == clock_level
    start = departure(trial.inputs["D"])
    assert start - settled >= FLOP.lead - 1e-15
    if clock_level:
        assert start - settled == pytest.approx(FLOP.lead)

    # the clock's own edge stays out of the energy windows
    assert trial.info["windows"]["rise"][0] > settled
