import pytest

from limber.char import describe, engine, sequential
from limber.char.sequential import CharError, SearchError

PS = 1e-12
FLOP = describe.Flop("CLK", "D", ["SDC"], [("!SDC", {"SDC": 0}), ("SDC", {"SDC": 1})])


def scan(failing, offsets=sequential.MODE_SCAN):
    """(offset, passed) for each offset, failing inside any of the given (first, last) ranges in ps."""
    return [(offset, not any(first * PS <= offset <= last * PS for first, last in failing)) for offset in offsets]


def finished(search, threshold):
    """A window bisection run against a step at threshold: offsets past it, away from the window, pass."""
    moving_up = search.pass_end > search.fail_end
    while not search.done:
        middle = search.midpoint()
        search.update(middle >= threshold if moving_up else middle <= threshold)
    return search


# SCAN TO WINDOWS
def test_scan_without_failure_has_no_window():
    assert sequential.failing_runs(scan([])) == []
    assert sequential.window_searches("SDC rise", []) == []
    assert sequential.window_constraint([]) is None


def test_one_failing_run():
    runs = sequential.failing_runs(scan([(0, 60)]))
    assert runs == [{"pass_before": pytest.approx(-20 * PS), "first_fail": pytest.approx(0.0),
                     "last_fail": pytest.approx(60 * PS), "pass_after": pytest.approx(80 * PS)}]


def test_two_failing_runs_in_any_order():
    points = scan([(-100, -80), (20, 40)])
    runs = sequential.failing_runs(list(reversed(points)))
    assert [(run["first_fail"] / PS, run["last_fail"] / PS) for run in runs] == [
        pytest.approx((-100, -80)), pytest.approx((20, 40))]


@pytest.mark.parametrize("failing", [[(-300, -260)], [(260, 300)], [(-300, 300)]])
def test_failing_scan_end_raises(failing):
    with pytest.raises(SearchError, match="wider than the scan"):
        sequential.failing_runs(scan(failing))


@pytest.mark.parametrize("points, message", [
    ([(0.0, True), (1e-11, True)], "three offsets"),
    ([(0.0, True), (1e-11, None), (2e-11, True)], "garbled"),
    ([(0.0, True), (1e-11, 1), (2e-11, True)], "garbled"),
    ([(0.0, True), ("1e-11", False), (2e-11, True)], "garbled"),
    ([(0.0, True), (1e-11,), (2e-11, True)], "garbled"),
    ([(0.0, True), (1e-11, False), (1e-11, True), (2e-11, True)], "repeats")])
def test_garbled_scan_fails(points, message):
    with pytest.raises(SearchError, match=message):
        sequential.failing_runs(points)


def test_window_bisections_bracket_from_the_scan():
    searches = sequential.window_searches("SDC rise", sequential.failing_runs(scan([(0, 60)])))
    assert [search.side for search in searches] == ["before", "after"]
    assert all(search.bracketed for search in searches)
    before, after = searches
    assert (before.fail_end, before.pass_end) == pytest.approx((0.0, -20 * PS))
    assert (after.fail_end, after.pass_end) == pytest.approx((60 * PS, 80 * PS))
    assert before.steps == after.steps == sequential.MODE_STEPS


def test_window_to_setup_and_hold():
    before, after = sequential.window_searches("SDC rise", sequential.failing_runs(scan([(0, 60)])))
    finished(before, -7.3 * PS)
    finished(after, 71.1 * PS)
    resolution = 20 * PS / 2 ** sequential.MODE_STEPS
    bounds = sequential.window_constraint([before, after])
    assert 7.3 * PS <= bounds["setup"] <= 7.3 * PS + resolution
    assert 71.1 * PS <= bounds["hold"] <= 71.1 * PS + resolution


def test_window_after_the_clock_gives_negative_setup():
    before, after = sequential.window_searches("SDC rise", sequential.failing_runs(scan([(40, 60)])))
    finished(before, 31 * PS)
    finished(after, 66 * PS)
    bounds = sequential.window_constraint([before, after])
    assert bounds["setup"] < 0 < bounds["hold"]


def test_two_windows_give_the_outer_bounds():
    searches = sequential.window_searches("SDC fall", sequential.failing_runs(scan([(-100, -80), (20, 40)])))
    for search, threshold in zip(searches, (-111, -71, 11, 51)):
        finished(search, threshold * PS)
    bounds = sequential.window_constraint(list(reversed(searches)))
    assert bounds["setup"] == pytest.approx(111 * PS, abs=1 * PS)
    assert bounds["hold"] == pytest.approx(51 * PS, abs=1 * PS)


def test_unfinished_window_bisection_fails():
    searches = sequential.window_searches("SDC rise", sequential.failing_runs(scan([(0, 60)])))
    with pytest.raises(SearchError, match="stopped after 0"):
        sequential.window_constraint(searches)


def test_unpaired_window_bisection_fails():
    before, after = sequential.window_searches("SDC rise", sequential.failing_runs(scan([(0, 60)])))
    finished(before, -7 * PS)
    with pytest.raises(SearchError, match="do not pair"):
        sequential.window_constraint([before])


# PASS AND FAIL AGAINST THE SLOWER MODE
@pytest.mark.parametrize("delays, expected", [
    ({"!SDC": 201.6e-12, "SDC": 274.8e-12}, ("SDC", 274.8e-12)),
    ({"SDC": 274.8e-12, "!SDC": 201.6e-12}, ("SDC", 274.8e-12)),
    ({"!SDC": 304.2e-12, "SDC": 238.2e-12}, ("!SDC", 304.2e-12)),
    ({"SDC": 238.2e-12, "!SDC": 304.2e-12}, ("!SDC", 304.2e-12))])
def test_reference_is_the_slower_mode(delays, expected):
    assert sequential.slower_mode(delays) == expected


@pytest.mark.parametrize("delays", [{}, {"!SDC": 2e-10}, {"!SDC": 2e-10, "SDC": None},
                                    {"!SDC": 2e-10, "SDC": "2e-10"}])
def test_missing_or_garbled_reference_fails(delays):
    with pytest.raises(CharError):
        sequential.slower_mode(delays)


def test_just_past_ten_percent_of_the_slower_mode_fails():
    _, slower = sequential.slower_mode({"!SDC": 200e-12, "SDC": 250e-12})
    reference = {"delay": slower}
    assert sequential.passes({"delay": 274.9e-12}, reference)
    assert sequential.passes({"delay": 275.0e-12 * (1 - 1e-9)}, reference)
    assert not sequential.passes({"delay": 275.1e-12}, reference)
    assert not sequential.passes(None, reference)


# WORSE Q EDGE
@pytest.mark.parametrize("rise, fall, setup, hold", [
    ({"setup": 10e-12, "hold": 80e-12}, {"setup": 25e-12, "hold": 60e-12}, (25e-12, "fall"), (80e-12, "rise")),
    ({"setup": 25e-12, "hold": 60e-12}, {"setup": 10e-12, "hold": 80e-12}, (25e-12, "rise"), (80e-12, "fall")),
    ({"setup": -5e-12, "hold": 70e-12}, None, (-5e-12, "rise"), (70e-12, "rise")),
    (None, {"setup": -5e-12, "hold": 70e-12}, (-5e-12, "fall"), (70e-12, "fall"))])
def test_constraint_takes_the_worse_q_edge(rise, fall, setup, hold):
    found = sequential.mode_constraint({"rise": rise, "fall": fall})
    assert (found["setup"], found["setup_q_edge"]) == setup
    assert (found["hold"], found["hold_q_edge"]) == hold


def test_no_window_on_either_q_edge_gives_no_constraint():
    assert sequential.mode_constraint({"rise": None, "fall": None}) is None


@pytest.mark.parametrize("by_edge", [{"rise": None}, {}, {"rise": None, "fall": None, "other": None},
                                     {"rise": {"setup": 1e-11}, "fall": None},
                                     {"rise": {"setup": None, "hold": 1e-11}, "fall": None}])
def test_garbled_q_edges_fail(by_edge):
    with pytest.raises((CharError, KeyError)):
        sequential.mode_constraint(by_edge)


# SCAN TRIALS
def test_scan_offsets():
    offsets = sequential.MODE_SCAN
    assert offsets[0] == pytest.approx(-0.3e-9) and offsets[-1] == pytest.approx(0.3e-9)
    assert all(b - a == pytest.approx(20 * PS) for a, b in zip(offsets, offsets[1:]))


@pytest.mark.parametrize("pin_edge, out_edge, offset", [("rise", "rise", -0.3e-9), ("fall", "fall", 0.3e-9),
                                                        ("rise", "fall", 0.0)])
def test_mode_trial_moves_the_pin_offset_from_the_clock(pin_edge, out_edge, offset):
    trial = sequential.mode_trial(FLOP, "SDC", pin_edge, 0.04, 0.04, out_edge, offset, 0.007)
    clock = trial.inputs["CLK"].points
    pin = trial.inputs["SDC"].points
    clock_middle = (clock[-2][0] + clock[-1][0]) / 2
    pin_middle = (pin[-2][0] + pin[-1][0]) / 2
    assert pin_middle - clock_middle == pytest.approx(offset)
    assert pin[0][1] == (0 if pin_edge == "rise" else 1) and pin[-1][1] == (1 if pin_edge == "rise" else 0)
    assert clock[-1][1] == 1 and trial.info["expect"] == (1 if out_edge == "rise" else 0)
    assert trial.stop > pin[-1][0] + sequential.settle_time(0.007) - 1e-15


def test_mode_trial_inside_the_preamble_fails():
    with pytest.raises(CharError, match="inside the preamble"):
        sequential.mode_trial(FLOP, "SDC", "rise", 0.04, 0.04, "rise", -2e-9, 0.007)


def test_scan_plan_covers_both_edges():
    loads = engine.load_index(0.1)
    trials, settings = sequential.mode_pin_plan(FLOP, loads)
    assert len(trials) == 4 * len(sequential.MODE_SCAN)
    assert {(t.info["pin_edge"], t.info["out_edge"]) for t in trials} == {
        ("rise", "rise"), ("rise", "fall"), ("fall", "rise"), ("fall", "fall")}
    assert settings["clock_slew_ns"] == engine.SLEW_INDEX_NS[sequential.MODE_CLOCK_SLEW]
    assert settings["load_pf"] == loads[sequential.CONSTRAINT_LOAD]


def test_scan_plan_needs_one_mode_pin():
    with pytest.raises(CharError, match="2 mode pins"):
        sequential.mode_pin_plan(describe.Flop("CLK", "D", ["S", "T"]), engine.load_index(0.1))
