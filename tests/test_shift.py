import math
import re
import shutil
from pathlib import Path

import pytest

from limber import sdc, shift
from limber.char import corners, engine

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells/limber_sdcff_1.spice"
SDCFF_PORTS = ["CLK", "D", "SDC", "Q", "VPWR", "VGND", "VPB", "VNB"]
DFFRS_PORTS = ["CLK", "D", "Q", "VPWR", "VGND", "VPB", "VNB"]
VDD = 1.8
COMPLEMENT = tuple(1 - bit for bit in shift.PATTERN)
OLD_PERIOD, OLD_SETTLE_CYCLES = 4e-9, 3         # a slower clocking to compare the race with
RACE_SKEW = 115e-12                             # first wrong bits with it (schematic, tt, SDC = 0)


# CHAINS BUILT BY HAND
def shifted_chain(bits):
    """Q volts of each stage, each stage's row the one before shifted right by a cycle."""
    first = list(bits) + [1 - bits[-1]] * (shift.STAGES - 1)
    rows = [first]
    for _ in range(shift.STAGES - 1):
        rows.append([1 - bits[0]] + rows[-1][:-1])
    return [[VDD * bit for bit in row] for row in rows]


def printed_samples(samples):
    return "".join(f"q{stage + 1}_{cycle} = {volts:.6e}\n"
                   for stage, row in enumerate(samples) for cycle, volts in enumerate(row))


# JUDGE
def test_chain_that_shifts_right_is_clean():
    assert shift.wrong_samples(shifted_chain(shift.PATTERN), VDD) == []


def test_one_wrong_bit_is_counted():
    samples = shifted_chain(shift.PATTERN)
    samples[1][4] = VDD - samples[1][4]
    assert shift.wrong_samples(samples, VDD) == [(2, 4)]


def test_complement_pattern_is_judged_alike():
    samples = shifted_chain(COMPLEMENT)
    assert shift.wrong_samples(samples, VDD, COMPLEMENT) == []
    samples[2][13] = VDD - samples[2][13]
    assert shift.wrong_samples(samples, VDD, COMPLEMENT) == [(3, 13)]


def test_pattern_and_complement_are_told_apart():
    assert len(shift.wrong_samples(shifted_chain(COMPLEMENT), VDD)) == 3 * (len(shift.PATTERN) + 2)


def test_a_stage_that_takes_the_next_bit_is_wrong():
    samples = shifted_chain(shift.PATTERN)
    samples[1] = samples[0]
    wrong = shift.wrong_samples(samples, VDD)
    assert wrong and all(stage == 2 for stage, _ in wrong)


def test_sample_just_past_the_rail_share_is_wrong():
    share = sdc.RAIL_SHARE
    samples = shifted_chain(shift.PATTERN)
    low = samples[0].index(0.0)
    high = samples[0].index(VDD)
    samples[0][low] = share * VDD
    samples[0][high] = (1 - share) * VDD
    assert shift.wrong_samples(samples, VDD) == []
    samples[0][low] = share * VDD + 1e-3
    assert shift.wrong_samples(samples, VDD) == [(1, low)]
    samples[0][low] = 0.0
    samples[0][high] = (1 - share) * VDD - 1e-3
    assert shift.wrong_samples(samples, VDD) == [(1, high)]


def test_wrong_number_of_samples_fails():
    samples = shifted_chain(shift.PATTERN)
    with pytest.raises(sdc.BenchError, match="cycles a stage"):
        shift.wrong_samples(samples[:-1], VDD)
    samples[2] = samples[2][:-1]
    with pytest.raises(sdc.BenchError, match="cycles a stage"):
        shift.wrong_samples(samples, VDD)


def test_printed_samples_are_read_in_place():
    samples = shifted_chain(shift.PATTERN)
    assert shift.read_samples(printed_samples(samples)) == samples


def test_missing_or_garbled_sample_fails():
    text = printed_samples(shifted_chain(shift.PATTERN))
    with pytest.raises(sdc.BenchError, match="41 Q samples .* missing q2_5$"):
        shift.read_samples(text.replace("q2_5 =", "# q2_5 :"))
    with pytest.raises(sdc.BenchError, match="not a number"):
        shift.read_samples(text.replace("q2_5 = 0.000000e+00", "q2_5 = failed"))
    with pytest.raises(sdc.BenchError, match="43 Q samples .* unknown q3_14$"):
        shift.read_samples(text + "q3_14 = 0\n")
    with pytest.raises(sdc.BenchError, match="missing q3_1; repeated q3_0"):
        shift.read_samples(text.replace("q3_1 =", "q3_0 ="))


# DECK
def test_deck_wires_the_chain_for_either_port_list():
    text, count = shift.shift_deck("h.spice", "n.spice", "limber_sdcff_1", SDCFF_PORTS, {"SDC": 1})
    assert "xstage2 clk2 d2 sdc d3 vpwr vgnd vpwr vgnd limber_sdcff_1" in text
    assert "xload clk4 d4 sdc d5 vpwr vgnd vpwr vgnd limber_sdcff_1" in text
    assert "vsdc sdc 0 {1*vdd}" in text
    assert count == 42
    text, count = shift.shift_deck("h.spice", "n.spice", "limber_dffrs_1", DFFRS_PORTS)
    assert "xstage3 clk3 d3 d4 vpwr vgnd vpwr vgnd limber_dffrs_1" in text
    assert "sdc" not in text and count == 42


def test_deck_refuses_unwired_ports():
    with pytest.raises(sdc.BenchError, match="no net for port SDC"):
        shift.shift_deck("h.spice", "n.spice", "limber_sdcff_1", SDCFF_PORTS)
    with pytest.raises(sdc.BenchError, match="no input SDC"):
        shift.shift_deck("h.spice", "n.spice", "limber_dffrs_1", DFFRS_PORTS, {"SDC": 0})


def test_samples_fall_between_their_own_clock_edges():
    ramp = engine.ramp_seconds(shift.SLEW_NS)
    skew = 400e-12
    for stage in range(shift.STAGES):
        for cycle in range(len(shift.PATTERN) + shift.STAGES - 1):
            edge = (shift.SETTLE_CYCLES + cycle + 2) * shift.PERIOD + stage * skew
            t = shift.sample_time(stage, cycle, skew=skew)
            assert edge - shift.PERIOD + 1.1e-9 < t < edge - ramp / 2


def test_settle_cycles_flush_every_stage():
    stream = shift.data_bits()
    rows = shift.held_bits()
    held = [None] * shift.STAGES
    after = {}
    for edge in range(1, len(stream) + 1):
        held = [stream[edge - 1]] + held[:-1]
        after[edge] = list(held)
    for stage, row in enumerate(rows):
        for cycle, bit in enumerate(row):
            last_edge = math.floor(shift.sample_time(stage, cycle, skew=0.0) / shift.PERIOD)
            assert after[last_edge][stage] == bit, (stage + 1, cycle)


def test_one_settle_cycle_leaves_the_start_up_state():
    stream = shift.data_bits(settle=1)
    held = [None] * shift.STAGES
    for edge in range(1, 3):
        held = [stream[edge - 1]] + held[:-1]
    assert held[2] is None


def test_run_stops_just_after_the_last_sample():
    for skew in (shift.SKEW, 400e-12):
        text, _ = shift.shift_deck("h.spice", "n.spice", "limber_sdcff_1", SDCFF_PORTS, {"SDC": 0}, skew=skew)
        stop = float(re.search(r"^\.tran \S+ (\S+) ", text, re.M).group(1))
        times = [float(t) for t in re.findall(r" at=(\S+)$", text, re.M)]
        assert len(times) == 42
        assert max(times) < stop <= max(times) + shift.SAMPLE_LEAD + 1e-15


def test_data_changes_at_mid_period():
    points = shift.data_points([0, 1, 1, 0])
    ramp = engine.ramp_seconds(shift.SLEW_NS)
    middles = [(a[0] + b[0]) / 2 for a, b in zip(points[1::2], points[2::2])]
    assert middles == pytest.approx([1.5 * shift.PERIOD, 3.5 * shift.PERIOD])
    assert points[2][0] - points[1][0] == pytest.approx(ramp)


def test_report_sums_the_modes():
    results = {"sdc0": ([], 42), "sdc1": ([(2, 3), (3, 4)], 42)}
    notes, figures = shift.report(results)
    assert figures == ["samples = 84", "wrong_samples = 2", "wrong_samples_sdc0 = 0", "wrong_samples_sdc1 = 2"]
    assert len(notes) == 2
    notes, figures = shift.report({"run": ([(3, 0)], 42)})
    assert figures == ["samples = 42", "wrong_samples = 1"]


# SIMULATION
def run_chain(folder, skew=shift.SKEW):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    corner = corners.find("tt_025C_1v80", ROOT / "signoff/limber.limits.toml")
    results = shift.run_corner(SCHEMATIC, corner, folder, modes=({"SDC": 0},), skew=skew)
    wrong, count = results["sdc0"]
    assert count == 42
    return wrong


def test_failed_run_or_missing_cell_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    with pytest.raises(sdc.BenchError, match="ngspice exited with 1"):
        shift.run_mode(tmp_path / "no_header.spice", SCHEMATIC, "limber_sdcff_1", SDCFF_PORTS, {"SDC": 0},
                       tmp_path / "run", VDD)
    with pytest.raises(sdc.BenchError, match="no subcircuit limber_dffrs_1"):
        shift.run_modes(tmp_path / "header.spice", SCHEMATIC, "limber_dffrs_1", tmp_path, VDD)


def test_schematic_shifts_cleanly(tmp_path):
    assert run_chain(tmp_path) == []


def test_late_second_clock_races(tmp_path):
    assert len(run_chain(tmp_path, skew=400e-12)) > 0


def clocked_chain(folder, skew, period, settle):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    corner = corners.find("tt_025C_1v80", ROOT / "signoff/limber.limits.toml")
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text("\n".join(corners.header(corner)) + "\n")
    wrong, _ = shift.run_mode(header, SCHEMATIC, "limber_sdcff_1", SDCFF_PORTS, {"SDC": 0}, folder, corner.vdd,
                              skew=skew, period=period, settle=settle)
    return wrong


def test_shorter_clocking_races_at_the_same_skew(tmp_path):
    old = clocked_chain(tmp_path / "old", RACE_SKEW, OLD_PERIOD, OLD_SETTLE_CYCLES)
    new = clocked_chain(tmp_path / "new", RACE_SKEW, shift.PERIOD, shift.SETTLE_CYCLES)
    assert old and new == old
    assert clocked_chain(tmp_path / "early", RACE_SKEW - 3e-12, shift.PERIOD, shift.SETTLE_CYCLES) == []
