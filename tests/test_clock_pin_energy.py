import json
import math
from pathlib import Path

import pytest

from limber import datasheet, libparse
from limber.char import corners, describe, engine, sequential, waves
from limber.char.engine import CharError

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ROOT / "doc/datasheet/figures.json"
NETLIST = ROOT / "build/extracted/limber_dff_1.spice"
CELL = "limber_dff_1"
CI_CORNERS = ["tt_025C_1v80", "ss_n40C_1v62"]
TOLERANCE = 0.25        # a factor of 2 lies far outside
MADE_UP_STEP = 0.5e-12
MADE_UP_TOLERANCE = 0.01    # the step-shaped current is sampled at 0.5 ps over a 67 ps ramp

CACHE = {}


# HAND CALCULATION
def hand_fj(corner, pin):
    """The pin's rise capacitance times VDD squared from the committed Liberty, in fJ."""
    library = libparse.read(ROOT / f"lib/limber_{corner}.lib")
    vdd = float(library.get("nom_voltage"))
    capacitance = float(library.one("cell", CELL).one("pin", pin).get("rise_capacitance"))
    return capacitance * vdd ** 2 * 1e3


def near(measured, hand, what):
    assert abs(measured - hand) <= TOLERANCE * hand, f"{what}: {measured:.2f} fJ, C x VDD^2 gives {hand:.2f} fJ"


def test_ci_pair_is_the_tested_corners():
    assert [corner.name for corner in corners.ci_pair()] == CI_CORNERS


# MADE-UP WAVEFORMS
def flop():
    return describe.load()[CELL].flop


def trial_of(data):
    return sequential.cycle_trial(flop(), {}, data, datasheet.CLOCK_SLEW, datasheet.DATA_SLEW, 0.007)


def level_and_slope(wave, time):
    points = wave.points
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time < t1:
            slope = (v1 - v0) / (t1 - t0)
            return v0 + slope * (time - t0), slope
    return points[-1][1], 0.0


def made_up(trial, capacitance, vdd, sign=1.0):
    """Waveforms of pure capacitors on every input: the source current is minus C dV/dt, times sign."""
    times = [k * MADE_UP_STEP for k in range(int(trial.stop / MADE_UP_STEP) + 2)]
    columns = {}
    for pin, wave in trial.inputs.items():
        samples = [level_and_slope(wave, time) for time in times]
        columns[f"v({pin.lower()})"] = [level * vdd for level, _ in samples]
        columns[f"i(v{pin.lower()})"] = [-sign * capacitance * vdd * slope for _, slope in samples]
    return waves.Waves(times, columns)


def steady(current, stop=4e-9, step=1e-10):
    times = [k * step for k in range(int(round(stop / step)) + 1)]
    return waves.Waves(times, {"i(vclk)": [current] * len(times)})


def test_rising_spans_run_to_the_next_fall_or_the_stop():
    wave = sequential.Wave(0).ramp(1e-9, 1e-10, 1).ramp(2e-9, 1e-10, 0).ramp(3e-9, 1e-10, 1)
    assert sequential.rising_spans(wave, 5e-9) == [(1e-9, 2e-9), (3e-9, 5e-9)]


def test_a_held_input_has_no_rising_span():
    assert sequential.rising_spans(sequential.Wave(1), 5e-9) == []


def test_a_delivering_source_gives_a_positive_energy():
    energies = sequential.driver_energies(steady(-1e-6), "CLK", [(1e-9, 2e-9)], 1.8)
    assert len(energies) == 1
    assert energies[0] * 1e15 == pytest.approx(1.8)


@pytest.mark.parametrize("current", [1e-6, 1e-15])
def test_a_source_that_takes_charge_back_fails(current):
    with pytest.raises(CharError, match="not a positive charge"):
        sequential.driver_energies(steady(current), "CLK", [(1e-9, 2e-9)], 1.8)


def test_the_least_delivered_charge_passes():
    assert sequential.driver_energies(steady(-1e-15), "CLK", [(1e-9, 2e-9)], 1.8)[0] > 0


def test_a_not_a_number_current_fails():
    with pytest.raises(CharError, match="nan C"):
        sequential.driver_energies(steady(math.nan), "CLK", [(1e-9, 2e-9)], 1.8)


def test_a_missing_current_vector_fails():
    data = waves.Waves([0.0, 1e-9, 2e-9], {"v(clk)": [0.0, 1.8, 1.8]})
    with pytest.raises(waves.WaveError, match=r"no vector i\(vclk\)"):
        sequential.driver_energies(data, "CLK", [(0.0, 1e-9)], 1.8)


def test_a_garbled_current_vector_fails(tmp_path):
    path = tmp_path / "trial_0.txt"
    path.write_text("time v(clk) i(vclk)\n0 0 0\n1e-09 1.8 -1e-6\n2e-09 1.8 -1e-6)\n")
    with pytest.raises(waves.WaveError, match="not a number"):
        sequential.driver_energies(waves.read(path), "CLK", [(0.0, 2e-9)], 1.8)


def test_a_current_that_ends_inside_the_span_fails():
    with pytest.raises(waves.WaveError, match="outside the waveform"):
        sequential.driver_energies(steady(-1e-6, stop=1.5e-9), "CLK", [(1e-9, 2e-9)], 1.8)


@pytest.mark.parametrize("data", [0, 1, "toggle"])
def test_clock_pin_energy_of_a_capacitor_is_cv2(data):
    trial = trial_of(data)
    energy = sequential.clock_pin_energy(made_up(trial, 6e-15, 1.8), trial, flop(), 1.8)
    assert energy * 1e15 == pytest.approx(6 * 1.8 ** 2, rel=MADE_UP_TOLERANCE)


def test_clock_pin_energy_with_the_sign_swapped_fails():
    trial = trial_of(0)
    with pytest.raises(CharError, match="not a positive charge"):
        sequential.clock_pin_energy(made_up(trial, 6e-15, 1.8, sign=-1.0), trial, flop(), 1.8)


@pytest.mark.parametrize("periods, count", [(0.1, 0), (1.5, 2)])
def test_a_window_without_exactly_one_clock_rise_fails(periods, count):
    trial = trial_of(0)
    start = trial.info["windows"][0][0]
    trial.info["windows"] = [(start, start + periods * sequential.CYCLE_PERIOD)]
    with pytest.raises(CharError, match=f"{count} rises of CLK"):
        sequential.clock_pin_energy(made_up(trial, 6e-15, 1.8), trial, flop(), 1.8)


def test_data_pin_energy_counts_a_rise_every_second_cycle():
    trial = trial_of("toggle")
    energy = sequential.data_pin_energy(made_up(trial, 4e-15, 1.8), trial, flop(), 1.8)
    assert energy * 1e15 == pytest.approx(4 * 1.8 ** 2 / 2, rel=MADE_UP_TOLERANCE)


def test_a_stale_figure_names_the_fix():
    with pytest.raises(datasheet.DatasheetError, match="run make datasheet"):
        datasheet.figure({"energy_still_fj": 18.2}, "clock_pin_still_fj", f"{CELL} at tt_025C_1v80")


# CYCLE BENCH
def bench(tmp_path_factory):
    if "result" not in CACHE:
        if not NETLIST.is_file():
            pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing; run make extract")
        cell = describe.load()[CELL]
        load = engine.load_index(cell.max_load_pf)[datasheet.LOAD_INDEX]
        CACHE["result"] = sequential.cycle_energies(cell, corners.find(CI_CORNERS[0]), datasheet.CLOCK_SLEW,
                                                    datasheet.DATA_SLEW, load, extracted=NETLIST.parent,
                                                    out=tmp_path_factory.mktemp("cycles"))
    return CACHE["result"]


@pytest.mark.parametrize("key", ["clock_pin_pj", "clock_pin_toggle_pj", "clock_pin_d0_pj", "clock_pin_d1_pj"])
def test_bench_clock_pin_energy_matches_the_liberty(tmp_path_factory, key):
    near(bench(tmp_path_factory)[key] * 1e3, hand_fj(CI_CORNERS[0], "CLK"), f"{CELL} at {CI_CORNERS[0]}, {key}")


def test_bench_data_pin_energy_matches_the_liberty(tmp_path_factory):
    # The Liberty's D capacitance is the larger of the two CLK levels; here D rises while CLK is high.
    near(bench(tmp_path_factory)["data_pin_toggle_pj"] * 1e3, hand_fj(CI_CORNERS[0], "D") / 2,
         f"{CELL} at {CI_CORNERS[0]}, D toggling")


# DATASHEET FIGURES
def datasheet_point(corner):
    if not FIGURES.is_file():
        pytest.fail(f"{FIGURES.relative_to(ROOT)} is missing; run make datasheet")
    return json.loads(FIGURES.read_text())["cells"][CELL][corner]


@pytest.mark.parametrize("corner", CI_CORNERS)
@pytest.mark.parametrize("kind", ["still", "toggle"])
def test_datasheet_clock_pin_energy_matches_the_liberty(corner, kind):
    point = datasheet_point(corner)
    key = f"clock_pin_{kind}_fj"
    if key not in point:
        pytest.fail(f"{FIGURES.relative_to(ROOT)} has no {key} for {CELL} at {corner}; it predates the CLK pin "
                    "energy, so run make datasheet")
    near(point[key], hand_fj(corner, "CLK"), f"{CELL} at {corner}, D {kind}")
    assert point[f"energy_total_{kind}_fj"] == pytest.approx(point[f"energy_{kind}_fj"] + point[key])
