import math

import pytest

from limber.char import corners, describe, engine, sequential, waves
from limber.char.sequential import CharError, Search, SearchError, Wave

VDD = 1.8
FLOP = describe.Flop("CLK", "D", [])


# INPUT WAVEFORMS
def test_wave_ramps_in_order():
    wave = Wave(0).ramp(1e-9, 0.1e-9, 1).ramp(2e-9, 0.1e-9, 0)
    assert [t for t, _ in wave.points] == pytest.approx([0.0, 1e-9, 1.1e-9, 2e-9, 2.1e-9])
    assert [v for _, v in wave.points] == [0.0, 0.0, 1.0, 1.0, 0.0]
    assert wave.spice(VDD).startswith("[ 0 0 1e-09 0 1.1e-09 1.8")


def test_wave_refuses_overlapping_ramps():
    wave = Wave(0).ramp(1e-9, 0.5e-9, 1)
    with pytest.raises(CharError, match="starts before"):
        wave.ramp(1.2e-9, 0.1e-9, 0)


@pytest.mark.parametrize("width", [0.3e-9, 0.05e-9, 0.01e-9])
def test_pulse_width_at_half_swing(width):
    wave = Wave(0).pulse(1e-9, width, 0.1e-9, 1)
    times = [t for t, _ in wave.points]
    levels = [v for _, v in wave.points]
    up = waves.crossing(times, levels, 0.5, "rise")
    down = waves.crossing(times, levels, 0.5, "fall")
    assert up == pytest.approx(1e-9)
    assert down - up == pytest.approx(width)


def test_negative_pulse_stays_under_half_swing():
    wave = Wave(0).pulse(1e-9, -0.05e-9, 0.1e-9, 1)
    assert max(v for _, v in wave.points) == pytest.approx(0.25)


# BISECTION
def run_search(threshold, fail_end=-0.2e-9, pass_end=0.5e-9, steps=sequential.SEARCH_STEPS):
    search = Search("test", fail_end, pass_end, steps)
    search.check_bracket(fail_end >= threshold, pass_end >= threshold)
    while not search.done:
        search.update(search.midpoint() >= threshold)
    return search


def test_search_finds_passing_bound():
    search = run_search(0.0731e-9)
    resolution = 0.7e-9 / 2 ** sequential.SEARCH_STEPS
    assert 0.0731e-9 <= search.value <= 0.0731e-9 + resolution


def test_search_without_bracket_fails():
    with pytest.raises(SearchError, match="does not bracket"):
        run_search(-0.3e-9)                 # the failing end passes too
    with pytest.raises(SearchError, match="does not bracket"):
        run_search(0.6e-9)                  # the passing end fails


def test_search_gives_no_value_early():
    search = Search("early", 0.0, 1e-9, steps=4)
    with pytest.raises(SearchError, match="no bracket"):
        search.midpoint()
    search.check_bracket(False, True)
    search.update(True)
    with pytest.raises(SearchError, match="stopped after 1 of 4"):
        search.value


def test_search_refuses_extra_steps():
    search = run_search(0.1e-9, steps=2)
    with pytest.raises(SearchError, match="already took"):
        search.update(True)


def test_search_needs_two_ends():
    with pytest.raises(SearchError, match="both ends"):
        Search("flat", 1e-9, 1e-9)


# SEARCH WITH A GUESS
def drive(threshold, guess=None, fail_end=-0.2e-9, pass_end=0.5e-9, steps=sequential.SEARCH_STEPS, passes=None,
          push_out=None):
    """Runs a search as the characteriser's rounds do; returns it and the offsets simulated."""
    passes = passes or (lambda offset: offset >= threshold)
    push_out = push_out or (lambda offset: None)
    search = Search("test", fail_end, pass_end, steps, guess=guess)
    simulated = search.first_offsets()
    outcomes = {offset: passes(offset) for offset in simulated}
    while not search.open(outcomes, {offset: push_out(offset) for offset in outcomes}):
        offsets = search.first_offsets()
        simulated += offsets
        outcomes.update({offset: passes(offset) for offset in offsets})
    for _ in range(steps + 2 + sequential.PREDICTIONS):
        offsets = search.next_offsets()
        if not offsets:
            break
        simulated += offsets
        for offset in offsets:
            search.learn(offset, passes(offset), push_out(offset))
    return search, simulated


def exponential(crossing, tau=20e-12):
    """A push-out falling from the failing side, 10% at crossing, with no capture 150 ps short of it."""
    return lambda offset: None if offset < crossing - 150e-12 else 0.1 * math.exp(-(offset - crossing) / tau)


@pytest.mark.parametrize("threshold", [0.0731e-9, -0.1502e-9, 0.4913e-9])
def test_guess_keeps_the_bisection_answer(threshold):
    plain = run_search(threshold)
    search, simulated = drive(threshold, guess=plain.value)
    assert search.value == plain.value
    assert len(simulated) == 3 and -0.2e-9 not in simulated


@pytest.mark.parametrize("error_ps", [-37.0, -2.1, 0.6, 1.4, 45.0])
def test_wrong_guess_costs_trials_not_the_answer(error_ps):
    plain = run_search(0.0731e-9)
    search, simulated = drive(0.0731e-9, guess=plain.value + error_ps * 1e-12)
    assert search.value == plain.value
    assert len(simulated) <= 3 + 1 + 10
    assert -0.2e-9 in simulated or not all(offset >= 0.0731e-9 for offset in simulated[1:3])


def test_search_without_guess_simulates_each_midpoint():
    plain = run_search(0.0731e-9)
    search, simulated = drive(0.0731e-9)
    assert search.value == plain.value
    assert len(simulated) == 2 + sequential.SEARCH_STEPS


@pytest.mark.parametrize("crossing", [0.0731e-9, -0.0417e-9, 0.3309e-9])
@pytest.mark.parametrize("guess_error", [None, 40e-12])
def test_push_out_predictions_keep_the_answer(crossing, guess_error):
    plain = run_search(crossing)
    guess = None if guess_error is None else plain.value + guess_error
    search, simulated = drive(crossing, guess=guess, push_out=exponential(crossing))
    assert search.value == plain.value
    assert len(simulated) < 2 + 10


def test_prediction_from_the_two_points_nearest_ten_percent():
    curve = exponential(0.0731e-9)
    offsets = [0.02e-9, 0.06e-9, 0.09e-9, 0.2e-9]
    for order in (offsets, list(reversed(offsets))):
        search = Search("predict", -0.2e-9, 0.5e-9)
        for offset in order:
            search.learn(offset, offset >= 0.0731e-9, curve(offset))
        assert search.predict() == pytest.approx(0.0731e-9, abs=1e-15)


@pytest.mark.parametrize("points", [
    [(0.06e-9, 0.2)],                               # one point
    [(0.06e-9, 0.05), (0.09e-9, 0.2)],              # rising towards the passing side
    [(0.06e-9, 1e-4), (0.09e-9, 1e-5)],             # both under the fitted span
    [(0.01e-9, 0.01), (0.02e-9, 0.005)]])           # crossing outside the bracket
def test_no_prediction(points):
    search = Search("none", 0.0, 0.5e-9)
    for offset, push_out in points:
        search.push_outs[offset] = push_out
    assert search.predict() is None


@pytest.mark.parametrize("low, high, predicted", [
    (0.00301, 0.5, True), (0.00299, 0.5, False), (0.01, 2.99, True), (0.01, 3.01, False)])
def test_fitted_span_either_side_of_its_limits(low, high, predicted):
    search = Search("span", -0.2e-9, 0.5e-9)
    search.push_outs.update({0.1e-9: low, 0.05e-9: high})
    assert (search.predict() is not None) == predicted


@pytest.mark.parametrize("taken, pair", [(sequential.PREDICTIONS - 1, True), (sequential.PREDICTIONS, False)])
def test_predictions_stop_after_their_count(taken, pair):
    curve = exponential(0.0731e-9)
    search = Search("count", -0.2e-9, 0.5e-9)
    search.check_bracket(False, True)
    for offset in (0.06e-9, 0.09e-9):
        search.learn(offset, offset >= 0.0731e-9, curve(offset))
    search.predictions = taken
    offsets = search.next_offsets()
    assert (offsets != [search.midpoint()]) == pair


def test_guess_outside_the_bracket_is_dropped():
    search = Search("outside", -0.2e-9, 0.5e-9, guess=0.6e-9)
    assert search.guess is None
    assert search.first_offsets() == [-0.2e-9, 0.5e-9]
    assert search.first_offsets() == []


def test_guess_pair_is_adjacent_on_the_lattice():
    search = Search("pair", -0.2e-9, 0.5e-9, guess=run_search(0.0731e-9).value)
    fail, passing = search.final_pair(search.guess)
    assert passing - fail == pytest.approx(0.7e-9 / 2 ** sequential.SEARCH_STEPS)
    assert fail < 0.0731e-9 <= passing


def test_falling_search_takes_its_guess():
    plain = Search("down", 0.5e-9, -0.2e-9)
    plain.check_bracket(False, True)
    while not plain.done:
        plain.update(plain.midpoint() <= 0.0731e-9)
    search, simulated = drive(0.0731e-9, guess=plain.value, fail_end=0.5e-9, pass_end=-0.2e-9,
                              passes=lambda offset: offset <= 0.0731e-9)
    assert search.value == plain.value
    assert len(simulated) == 3


def test_pass_below_a_fail_stops_inference():
    search = Search("window", 0.0, 1e-9, steps=4)
    search.check_bracket(False, True)
    search.learn(0.3e-9, True)
    assert search.outcome(0.6e-9) is True
    search.learn(0.7e-9, False)
    assert not search.monotonic
    assert search.outcome(0.6e-9) is None
    assert search.outcome(0.7e-9) is False


def test_guess_too_low_needs_the_failing_end():
    search = Search("low", -0.2e-9, 0.5e-9, guess=0.02e-9)
    offsets = search.first_offsets()
    assert -0.2e-9 not in offsets
    assert search.open({offset: True for offset in offsets}) is False
    assert search.first_offsets() == [-0.2e-9]
    assert search.first_offsets() == []
    with pytest.raises(SearchError, match="does not bracket"):
        search.open({**{offset: True for offset in offsets}, -0.2e-9: True})


def test_failing_passing_end_fails_even_with_a_guess():
    search = Search("broken", -0.2e-9, 0.5e-9, guess=0.07e-9)
    offsets = search.first_offsets()
    with pytest.raises(SearchError, match="does not bracket"):
        search.open({offset: False for offset in offsets})
    with pytest.raises(SearchError, match="passing end was not simulated"):
        Search("none", -0.2e-9, 0.5e-9).open({-0.2e-9: False})


def test_outcome_must_be_a_pass_or_fail():
    search = Search("garbled", 0.0, 1e-9)
    with pytest.raises(SearchError, match="not a pass or fail"):
        search.learn(0.5e-9, None)
    search.learn(0.5e-9, True)
    with pytest.raises(SearchError, match="both passed and failed"):
        search.learn(0.5e-9, False)


# GUESSES FROM A COMMITTED LIBERTY
def liberty_folder(tmp_path, modes):
    import test_flop_views as views
    from limber import liberty
    item = views.result([views.mode(when, setup_rise=setup) for when, setup in modes], cell="limber_sdcff_1")
    path = tmp_path / "char" / "limber_sdcff_1" / "tt_025C_1v80.json"
    path.parent.mkdir(parents=True)
    path.write_text(__import__("json").dumps(item))
    folder = tmp_path / "lib"
    folder.mkdir()
    text = liberty.write("tt_025C_1v80", liberty.load("tt_025C_1v80", char=tmp_path / "char"))
    (folder / "limber_tt_025C_1v80.lib").write_text(text)
    return folder


SDCFF = describe.Flop("CLK", "D", ["SDC"])


def test_guesses_by_mode_edge_and_slews(tmp_path):
    folder = liberty_folder(tmp_path, [("!SDC", 0.123), ("SDC", 0.045)])
    answers = sequential.earlier_answers("limber_sdcff_1", "tt_025C_1v80", SDCFF, folder)
    assert answers[("setup", "!SDC", "rise", 0, 0)] == pytest.approx(0.123e-9)
    assert answers[("setup", "SDC", "rise", 0, 0)] == pytest.approx(0.045e-9)
    assert answers[("setup", "SDC", "fall", 1, 0)] == pytest.approx(0.2e-9)
    assert answers[("setup", "SDC", "rise", 0, 1)] == pytest.approx(0.2e-9)
    assert answers[("hold", "SDC", "rise", 1, 1)] == pytest.approx(-0.2e-9)
    assert answers[("pulse_high", "SDC")] == pytest.approx(0.16e-9)
    assert answers[("pulse_low", "!SDC")] == pytest.approx(0.14e-9)
    assert len(answers) == 2 * (2 * 2 * 4 + 2)


def test_no_library_or_cell_gives_no_guess(tmp_path):
    folder = liberty_folder(tmp_path, [("!SDC", 0.1), ("SDC", 0.05)])
    assert sequential.earlier_answers("limber_sdcff_1", "ss_n40C_1v62", SDCFF, folder) == {}
    assert sequential.earlier_answers("limber_dff_1", "tt_025C_1v80", FLOP, folder) == {}
    assert sequential.earlier_answers("limber_sdcff_1", "tt_025C_1v80", SDCFF, None) == {}


def test_garbled_library_fails(tmp_path):
    (tmp_path / "limber_tt_025C_1v80.lib").write_text("library (limber) { cell (limber_dff_1) {")
    with pytest.raises(CharError, match="not closed"):
        sequential.earlier_answers("limber_dff_1", "tt_025C_1v80", FLOP, tmp_path)


# FIRST ROUND
MODES = [("!SDC", {"SDC": 0}), ("SDC", {"SDC": 1})]


def first_round_kinds(guesses):
    loads = engine.load_index(0.1)
    trials, count, searches, later, settings = sequential.first_round(SDCFF, MODES, loads, guesses)
    kinds = {}
    for trial in trials[:count]:
        kinds[trial.kind] = kinds.get(trial.kind, 0) + 1
    return trials, count, searches, later, settings, kinds


def test_first_round_runs_the_scan_last():
    trials, count, searches, later, settings, kinds = first_round_kinds({})
    assert {trial.kind for trial in trials[count:]} == {"mode"}
    assert len(trials) - count == 2 * 2 * len(sequential.MODE_SCAN)
    assert kinds == {"clock_to_q": 100, "clock_power": 20, "data_power": 20, "leakage": 16, "hold": 32,
                     "pulse_high": 8, "pulse_low": 8, "mode_power": 10}
    assert len(searches) == 2 * (8 + 4) and len(later) == 16 and settings["pin"] == "SDC"
    assert all(set(trial.inputs) == {"CLK", "D", "SDC"} for trial in trials)


def test_first_round_adds_each_guess_pair():
    search = sequential.make_constraint_search(SDCFF, "hold", "SDC", {"SDC": 1}, "rise", 0, 0, 0.007, {})
    guesses = {("hold", "SDC", "rise", 0, 0): (search.fail_end + search.pass_end) / 3,
               ("pulse_low", "!SDC"): 0.2e-9}
    _, _, searches, _, _, kinds = first_round_kinds(guesses)
    assert kinds["hold"] == 32 + 1 and kinds["pulse_low"] == 8 + 2
    assert sum(search.guess is not None for search in searches) == 3


def test_leakage_needs_the_state_held():
    flop_trial = sequential.leakage_trial(FLOP, {}, 0, 1, 1)
    sources = ["vvpwr", "vvgnd", "vvpb", "vvnb", "vclk", "vd"]
    currents = {f"i({source})": [0.0, 0.0] for source in sources}
    currents["i(vvpwr)"] = [-1e-9, -1e-9]
    held = waves.Waves([0.0, 1.0], {"v(q)": [VDD, VDD], **currents})
    power = sequential.leakage_by_state("cell", [flop_trial], [held], sources, "Q", VDD)
    assert power == {tuple(sorted({"CLK": 0, "D": 1, "IQ": 1}.items())): pytest.approx(1.8e-9)}
    lost = waves.Waves([0.0, 1.0], {"v(q)": [VDD, 0.0], **currents})
    with pytest.raises(CharError, match="did not hold IQ = 1"):
        sequential.leakage_by_state("cell", [flop_trial], [lost], sources, "Q", VDD)


# PUSH-OUT
def test_push_out_limit_either_side():
    reference = {"delay": 100e-12}
    assert sequential.passes({"delay": 109.9e-12}, reference)
    assert not sequential.passes({"delay": 110.1e-12}, reference)
    assert not sequential.passes(None, reference)


def test_push_out_without_reference_fails():
    with pytest.raises(SearchError, match="no reference"):
        sequential.passes({"delay": 1e-10}, None)


# WORST EDGE
@pytest.mark.parametrize("values, expected", [
    ({"rise": 0.051, "fall": 0.103}, ("fall", 0.103)),
    ({"rise": 0.103, "fall": 0.051}, ("rise", 0.103)),
    ({"rise": -0.02, "fall": -0.04}, ("rise", -0.02)),
    ({"fall": -0.04, "rise": -0.02}, ("rise", -0.02))])
def test_worst_edge_both_orders(values, expected):
    assert sequential.worst_edge(values) == expected


@pytest.mark.parametrize("values", [{}, {"rise": None, "fall": 0.1}, {"rise": "0.1", "fall": 0.1}])
def test_worst_edge_garbled_fails(values):
    with pytest.raises(CharError):
        sequential.worst_edge(values)


# SWEEP ANALYSIS
def sweep(threshold_ns=0.05):
    """A clock-to-Q that grows as the offset nears a capture threshold."""
    points = []
    for k in range(-20, 101):
        offset = k * 0.005
        if offset < threshold_ns:
            points.append({"offset_ns": offset, "clock_to_q_ns": None, "d_to_q_ns": None})
            continue
        delay = 0.3 + 0.002 / (offset - threshold_ns + 0.004)
        points.append({"offset_ns": offset, "clock_to_q_ns": delay, "d_to_q_ns": delay + offset})
    return points


def test_minimum_d_to_q_inside_sweep():
    best = sequential.minimum_d_to_q(sweep())
    # d/ds (s + 0.002 / (s - 0.046)) = 0 at s = 0.046 + sqrt(0.002)
    assert best["offset_ns"] == pytest.approx(0.046 + 0.002 ** 0.5, abs=0.003)


def test_minimum_d_to_q_at_an_end_fails():
    points = [{"offset_ns": k * 0.01, "clock_to_q_ns": 0.3, "d_to_q_ns": 0.3 + k * 0.01} for k in range(10)]
    with pytest.raises(CharError, match="does not bracket"):
        sequential.minimum_d_to_q(points)
    with pytest.raises(CharError, match="no point"):
        sequential.minimum_d_to_q([{"offset_ns": 0.0, "clock_to_q_ns": None, "d_to_q_ns": None}])


def test_push_out_offset_interpolates():
    points = sweep()
    reference = points[-1]["clock_to_q_ns"]
    found = sequential.push_out_offset(points)
    limit = 1.1 * reference
    # clock-to-Q reaches the limit at offset = 0.046 + 0.002 / (limit - 0.3)
    assert found == pytest.approx(0.046 + 0.002 / (limit - 0.3), abs=0.001)


def test_push_out_offset_without_push_out_fails():
    flat = [{"offset_ns": k * 0.01, "clock_to_q_ns": 0.3, "d_to_q_ns": 0.3 + k * 0.01} for k in range(10)]
    with pytest.raises(CharError, match="never pushes out"):
        sequential.push_out_offset(flat)
    broken = flat[:-1] + [{"offset_ns": 0.5, "clock_to_q_ns": None, "d_to_q_ns": None}]
    with pytest.raises(CharError, match="no reference"):
        sequential.push_out_offset(broken)


def test_push_out_at_first_failed_capture():
    points = [{"offset_ns": 0.0, "clock_to_q_ns": None, "d_to_q_ns": None},
              {"offset_ns": 0.01, "clock_to_q_ns": 0.31, "d_to_q_ns": 0.32},
              {"offset_ns": 0.02, "clock_to_q_ns": 0.30, "d_to_q_ns": 0.32}]
    assert sequential.push_out_offset(points) == pytest.approx(0.01)


# CLOCK-TO-Q ON A WAVEFORM
def flop_waves(q_start, q_end, q_cross=1.35e-9):
    time = [0.0, 1.0e-9, 1.2e-9, q_cross - 0.05e-9, q_cross + 0.05e-9, 3e-9]
    clock = [0.0, 0.0, VDD, VDD, VDD, VDD]
    out = [q_start, q_start, q_start, q_start, q_end, q_end]
    return waves.Waves(time, {"v(clk)": clock, "v(d)": [VDD] * 6, "v(q)": out})


def trial(expect):
    return sequential.Trial("setup", {}, 0.0, 3e-9, {"clock_after": 0.9e-9, "expect": expect,
                                                      "out_edge": "rise" if expect else "fall"})


def test_clock_to_q_measures_from_clock_middle():
    result = sequential.clock_to_q(flop_waves(0.0, VDD), FLOP, "Q", trial(1), VDD)
    assert result["delay"] == pytest.approx(1.35e-9 - 1.1e-9)
    assert result["slew"] == pytest.approx(0.06e-9)


def test_clock_to_q_of_wrong_capture_is_none():
    assert sequential.clock_to_q(flop_waves(0.0, 0.0), FLOP, "Q", trial(1), VDD) is None


@pytest.mark.parametrize("q_start", [1.0, VDD])
def test_clock_to_q_from_an_unsettled_start_fails(q_start):
    with pytest.raises(CharError, match="not settled"):
        sequential.clock_to_q(flop_waves(q_start, VDD), FLOP, "Q", trial(1), VDD)


def test_final_level_between_rails_is_none():
    data = waves.Waves([0.0, 1e-9], {"v(q)": [0.0, 0.9]})
    assert sequential.final_level(data, "Q", VDD) is None


# BRACKETS AND TRIALS
def test_bracket_kinds():
    fail_end, pass_end = sequential.bracket("setup", 0.04, 0.04)
    assert fail_end < 0 < pass_end
    with pytest.raises(CharError, match="unknown search kind"):
        sequential.bracket("recovery", 0.04, 0.04)


def test_setup_trial_data_moves_before_clock():
    trial = sequential.constraint_trial(FLOP, {}, "setup", 0.04, 0.04, "rise", 0.1e-9, 0.007)
    data = trial.inputs["D"].points
    clock = trial.inputs["CLK"].points
    data_middle = (data[-2][0] + data[-1][0]) / 2
    clock_middle = (clock[-2][0] + clock[-1][0]) / 2
    assert clock_middle - data_middle == pytest.approx(0.1e-9)
    assert trial.info["expect"] == 1 and data[0][1] == 0


def test_hold_trial_keeps_captured_level():
    trial = sequential.constraint_trial(FLOP, {}, "hold", 0.04, 0.5, "rise", 0.05e-9, 0.007)
    data = trial.inputs["D"].points
    clock = trial.inputs["CLK"].points
    assert trial.info["expect"] == 0 and data[0][1] == 1
    data_middle = (data[-2][0] + data[-1][0]) / 2
    clock_middle = (clock[-2][0] + clock[-1][0]) / 2
    assert data_middle - clock_middle == pytest.approx(0.05e-9)


def test_trial_needs_every_input():
    cell = describe.make_cell("ff", {"inputs": ["CLK", "D"], "outputs": {"Q": "IQ"},
                                     "ff": {"clocked_on": "CLK", "next_state": "D"}, "max_load_pf": 0.1})
    trial = sequential.Trial("leakage", {"CLK": Wave(0)}, 0.0, 1e-9)
    with pytest.raises(CharError, match="not the inputs"):
        sequential.deck(cell, corners.Corner("tt_025C_1v80", "tt", 1.8, 25), "x.spice", ["CLK", "D", "Q"], [trial])


def test_constraint_and_pulse_trials_step_at_2_ps_and_the_deck_runs_them_so():
    cell = describe.make_cell("ff", {"inputs": ["CLK", "D"], "outputs": {"Q": "IQ"},
                                     "ff": {"clocked_on": "CLK", "next_state": "D"}, "max_load_pf": 0.1})
    flop = cell.flop
    trials = [sequential.constraint_trial(flop, {}, kind, 0.04, 0.5, "rise", 0.0, 0.007)
              for kind in ("setup", "hold")]
    trials += [sequential.pulse_trial(flop, {}, kind, 0.04, 1, 0.2e-9, 0.007) for kind in ("pulse_high", "pulse_low")]
    table = sequential.clock_to_q_trial(flop, {}, 0.04, 0.007, "rise")
    assert [trial.max_step for trial in trials] == [2e-12] * 4
    assert table.max_step == 10e-12
    text, _ = sequential.deck(cell, corners.Corner("tt_025C_1v80", "tt", 1.8, 25), "x.spice", ["CLK", "D", "Q"],
                              trials + [table])
    steps = [line.split()[-1] for line in text.splitlines() if line.startswith("tran ")]
    assert steps == ["2e-12"] * 4 + ["1e-11"]


# DESCRIPTIONS
@pytest.mark.parametrize("ff, message", [
    ({"clocked_on": "CK", "next_state": "D"}, "not an input"),
    ({"clocked_on": "CLK", "next_state": "CLK"}, "other than the clock"),
    ({"clocked_on": "CLK"}, "exactly"),
    ("CLK", "exactly")])
def test_bad_flop_description_fails(ff, message):
    with pytest.raises(describe.DescriptionError, match=message):
        describe.make_cell("ff", {"inputs": ["CLK", "D"], "outputs": {"Q": "IQ"}, "ff": ff, "max_load_pf": 0.1})


def test_flop_output_must_be_state():
    with pytest.raises(describe.DescriptionError, match="must be IQ"):
        describe.make_cell("ff", {"inputs": ["CLK", "D"], "outputs": {"Q": "D"},
                                  "ff": {"clocked_on": "CLK", "next_state": "D"}, "max_load_pf": 0.1})


def moded_flop(conditions, inputs=("CLK", "D", "SDC")):
    entry = {"inputs": list(inputs), "outputs": {"Q": "IQ"}, "ff": {"clocked_on": "CLK", "next_state": "D"},
             "max_load_pf": 0.1}
    if conditions is not None:
        entry["conditions"] = conditions
    return describe.make_cell("sdcff", entry)


def test_flop_modes_are_other_inputs():
    cell = moded_flop(["!SDC", "SDC"])
    assert cell.flop.modes == ["SDC"] and cell.arcs == []
    assert sequential.mode_states(cell.flop) == [("!SDC", {"SDC": 0}), ("SDC", {"SDC": 1})]


def test_conditions_keep_their_order_and_text():
    cell = moded_flop(["SDC", "SDC'"])
    assert sequential.mode_states(cell.flop) == [("SDC", {"SDC": 1}), ("SDC'", {"SDC": 0})]


def test_two_mode_pins_need_four_conditions():
    cell = moded_flop(["!S&!T", "!S&T", "S&!T", "S&T"], ("CLK", "D", "S", "T"))
    assert [state for _, state in cell.flop.conditions] == [
        {"S": 0, "T": 0}, {"S": 0, "T": 1}, {"S": 1, "T": 0}, {"S": 1, "T": 1}]


@pytest.mark.parametrize("conditions, message", [
    (None, "need a 'conditions' list"),
    (["SDC"], "no condition covers !SDC"),
    (["!SDC", "SDC", "SDC"], "select the same state"),
    (["!SDC", "!!SDC", "SDC"], "select the same state"),
    (["!SDC", "SDC&!SDC", "SDC"], "never true"),
    (["!SDC", "SDC|!SDC"], "leaves mode pins open"),
    (["!SDC", "D"], "not mode pins"),
    (["!SDC", "SDX"], "not mode pins"),
    (["!SDC", "SDC&"], "condition 'SDC&'"),
    ([], "list of Liberty conditions"),
    ("SDC", "list of Liberty conditions"),
    (["!SDC", 1], "list of Liberty conditions")])
def test_bad_conditions_fail(conditions, message):
    with pytest.raises(describe.DescriptionError, match=message):
        moded_flop(conditions)


def test_conditions_without_mode_pins_fail():
    with pytest.raises(describe.DescriptionError, match="no mode pins"):
        moded_flop(["!SDC", "SDC"], ("CLK", "D"))
    with pytest.raises(describe.DescriptionError, match="belongs to a flip-flop"):
        describe.make_cell("inv", {"inputs": ["A"], "outputs": {"Y": "!A"}, "max_load_pf": 0.1,
                                   "conditions": ["A"]})


def test_flop_without_mode_pins_needs_no_conditions():
    cells = describe.load()
    assert cells["limber_dff_1"].flop.conditions == []
    assert sequential.mode_states(cells["limber_dff_1"].flop) == [("", {})]
    assert [when for when, _ in cells["limber_sdcff_1"].flop.conditions] == ["!SDC", "SDC"]


def test_mode_pins_without_conditions_fail_in_characterisation():
    with pytest.raises(CharError, match="no conditions"):
        sequential.mode_states(describe.Flop("CLK", "D", ["SDC"]))


def test_not_a_flop_fails():
    cell = describe.make_cell("inv", {"inputs": ["A"], "outputs": {"Y": "!A"}, "max_load_pf": 0.1})
    with pytest.raises(CharError, match="not a flip-flop"):
        sequential.characterise(cell, None)


def test_load_index_shared_with_combinational():
    assert engine.load_index(0.1)[sequential.CONSTRAINT_LOAD] == pytest.approx(0.007071, rel=1e-3)


def test_sweep_ends_at_the_bisection_reference():
    offsets = sequential.sweep_offsets(0.04, 0.04)
    fail_end, pass_end = sequential.bracket("setup", 0.04, 0.04)
    assert offsets[0] == fail_end and offsets[-1] == pass_end
    assert offsets[1] - offsets[0] == pytest.approx(sequential.SWEEP_STEP)
    assert offsets[-2] <= sequential.SWEEP_LAST


# LATE MODES
@pytest.mark.parametrize("delays, expected", [
    ({"!SDC": 555e-12, "SDC": 882e-12}, {"!SDC": 0.0, "SDC": 327e-12}),
    ({"SDC": 882e-12, "!SDC": 555e-12}, {"SDC": 327e-12, "!SDC": 0.0}),
    ({"": 300e-12}, {"": 0.0})])
def test_late_modes_against_the_fastest(delays, expected):
    found = sequential.late_modes(delays)
    assert found == {name: pytest.approx(value, abs=1e-18) for name, value in expected.items()}


@pytest.mark.parametrize("delays", [{}, {"!SDC": 5e-10, "SDC": None}, {"!SDC": 5e-10, "SDC": True}])
def test_late_modes_garbled_fails(delays):
    with pytest.raises(CharError):
        sequential.late_modes(delays)


def test_late_bracket_moves_only_the_failing_end():
    fail_end, pass_end = sequential.bracket("setup", 0.04, 0.5)
    late_fail, late_pass = sequential.bracket("setup", 0.04, 0.5, late=0.3e-9)
    assert late_fail == pytest.approx(fail_end - 0.3e-9) and late_pass == pass_end


def test_late_setup_trial_runs_past_its_data_edge():
    fail_end, _ = sequential.bracket("setup", 0.04, 0.04, late=0.4e-9)
    trial = sequential.constraint_trial(FLOP, {}, "setup", 0.04, 0.04, "fall", fail_end, 0.007, late=0.4e-9)
    data = trial.inputs["D"].points
    assert data[-1][0] + sequential.settle_time(0.007) <= trial.stop + 1e-15


# LEAD
def test_default_lead_keeps_the_preamble():
    assert sequential.ready(FLOP) == pytest.approx(0.7e-9)
    clock = sequential.preamble(FLOP, 1, {})["CLK"].points
    assert [t for t, _ in clock][1:4:2] == pytest.approx([0.1e-9, 0.5e-9])


def test_lead_stretches_the_trials():
    cell = describe.load()["limber_sdcff_1"]
    assert cell.flop.lead == pytest.approx(0.8e-9)
    assert sequential.ready(cell.flop) == pytest.approx(1.3e-9)
    trial = sequential.leakage_trial(cell.flop, {"SDC": 1}, 1, 0, 1)
    data = trial.inputs["D"].points
    assert data[-2][0] == pytest.approx(1.3e-9 + sequential.fast_ramp() + 0.8e-9)


@pytest.mark.parametrize("lead, message", [(0.0, "not a lead"), (9, "not a lead"), ("0.8", "not a lead"),
                                           (True, "not a lead")])
def test_bad_lead_fails(lead, message):
    entry = {"inputs": ["CLK", "D"], "outputs": {"Q": "IQ"}, "ff": {"clocked_on": "CLK", "next_state": "D"},
             "max_load_pf": 0.1, "lead_ns": lead}
    with pytest.raises(describe.DescriptionError, match=message):
        describe.make_cell("ff", entry)
    with pytest.raises(describe.DescriptionError, match="belongs to a flip-flop"):
        describe.make_cell("inv", {"inputs": ["A"], "outputs": {"Y": "!A"}, "max_load_pf": 0.1, "lead_ns": 0.8})
