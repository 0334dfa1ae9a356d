import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

import plain_deck
from limber import sdc
from limber.char import corners, engine

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells/limber_sdcff_1.spice"
RESTS_LOW_PATCH = ROOT / "tests/faults/clk_d_rests_low.patch"
FULL_RUN_DECK = ROOT / "tests/cases/limber_sdcff_1_gain_full_run.sp"
VDD = 1.8
# The two data edges' clock-to-Q differ by a fifth on the schematic at tt, so this catches a swapped edge.
GAIN_TOLERANCE = 0.005


# SDC CHANGES
def test_changes_cover_phases_and_both_edges():
    changes = sdc.toggle_changes()
    per_place = 16 + 2 * 61
    assert len(changes) == 2 * per_place
    labels = {change.label for change in changes}
    assert "CLK rise -300 ps" in labels and "CLK rise +300 ps" in labels
    assert "CLK fall -300 ps" in labels and "CLK fall +300 ps" in labels
    assert "phase 15/16" in labels
    for label in labels:
        assert sorted(c.level for c in changes if c.label == label) == [0, 1]


def test_changes_alternate_two_a_cycle():
    changes = sdc.toggle_changes()
    cycles = [change.cycle for change in changes]
    assert cycles == sorted(cycles)
    assert max(Counter(cycles).values()) == 2
    assert cycles[-1] - cycles[0] < len(changes) // 2 + 4
    levels = [change.level for change in changes]
    assert levels[0] == 1 and all(a != b for a, b in zip(levels, levels[1:]))
    middles = ramp_middles(sdc.sdc_wave(changes))
    assert len(middles) == len(changes)
    assert all(b - a >= 0.8e-9 for a, b in zip(middles, middles[1:]))


def ramp_middles(points, rising=None):
    """Times halfway along each ramp of a PWL of levels; only rising or only falling ramps if asked."""
    return [(t0 + t1) / 2 for (t0, a), (t1, b) in zip(points, points[1:])
            if a != b and (rising is None or (b > a) == rising)]


def test_changes_sit_where_their_labels_say():
    changes = sdc.toggle_changes()
    cycles = max(change.cycle for change in changes) + 3
    clock = sdc.clock_pwl(cycles)
    rises, falls = ramp_middles(clock, True), ramp_middles(clock, False)
    middles = ramp_middles(sdc.sdc_wave(changes))
    seen = set()
    for change, middle in zip(changes, middles):
        kind, place = change.label.split(" ", 1)
        if kind == "phase":
            k, count = (int(n) for n in place.split("/"))
            edge = max(r for r in rises if r <= middle + 1e-15)
            assert middle - edge == pytest.approx(k * sdc.PERIOD / count, abs=1e-15), change.label
        else:
            sense, offset = place.split(" ")[:2]
            edges = rises if sense == "rise" else falls
            edge = min(edges, key=lambda e: abs(e - middle))
            assert middle - edge == pytest.approx(int(offset) * 1e-12, abs=1e-15), change.label
        seen.add((change.label, change.level))
    places = [f"phase {k}/16" for k in range(16)]
    places += [f"CLK {sense} {ps:+d} ps" for sense in ("rise", "fall") for ps in range(-300, 301, 10)]
    assert seen == {(place, level) for place in places for level in (0, 1)}


def test_odd_phase_count_is_refused():
    with pytest.raises(sdc.BenchError, match="15 phases"):
        sdc.toggle_changes(phases=15)


def test_wave_refuses_a_repeated_level():
    changes = [sdc.Change(3, 0.0, 1, "a"), sdc.Change(4, 0.0, 1, "b")]
    with pytest.raises(sdc.BenchError, match="already 1"):
        sdc.sdc_wave(changes)


def test_wave_refuses_overlapping_changes():
    changes = [sdc.Change(3, 0.2e-9, 1, "a"), sdc.Change(3, 0.25e-9, 0, "b")]
    with pytest.raises(sdc.BenchError, match="overlaps"):
        sdc.sdc_wave(changes)


# CORRUPT SAMPLES
def alternating(count):
    q = [VDD * (k % 2) for k in range(count)]
    return q, [VDD - level for level in q]


def test_clean_toggle_has_no_corruption():
    q, d = alternating(8)
    assert sdc.corrupt_samples(q, d, VDD) == []


def test_a_missed_toggle_is_counted():
    q = [0.0, VDD, 0.0, VDD, VDD, 0.0, VDD, 0.0]
    d = [VDD - level for level in q]
    assert sdc.corrupt_samples(q, d, VDD) == [3]


def test_level_just_past_the_rail_share_is_corrupt():
    q, d = alternating(4)
    q[2] = 0.1 * VDD
    assert sdc.corrupt_samples(q, d, VDD) == []
    q[2] = 0.1 * VDD + 1e-3
    assert sdc.corrupt_samples(q, d, VDD) == [1]
    q[2] = 0.0
    d[1] = 0.9 * VDD - 1e-3
    assert sdc.corrupt_samples(q, d, VDD) == [1]


def test_sample_lists_must_match():
    with pytest.raises(sdc.BenchError):
        sdc.corrupt_samples([0.0, VDD], [VDD], VDD)
    with pytest.raises(sdc.BenchError):
        sdc.corrupt_samples([0.0], [VDD], VDD)


def test_samples_are_read_once_each():
    text = "q_0 = 0\nd_0 = 1.8\nq_1 = 1.8\n"
    with pytest.raises(sdc.BenchError, match="d_1"):
        sdc.read_samples(text, 3)
    with pytest.raises(sdc.BenchError, match="2 values"):
        sdc.printed("q_0 = 0\nq_0 = 1\n", "q_0")
    with pytest.raises(sdc.BenchError, match="not a number"):
        sdc.printed("q_0 = failed\n", "q_0")
    with pytest.raises(sdc.BenchError, match="finite"):
        sdc.printed("q_0 = nan\n", "q_0")


# GAIN RATIOS
def raw_delays(**changes):
    raw = {f"{kind}_{edge}_sdc{mode}": 200e-12 for kind in ("tcq", "dq") for edge in ("rise", "fall")
           for mode in (0, 1)}
    raw.update(changes)
    return raw


def test_ratio_is_sdc1_over_sdc0():
    figures = sdc.gain_figures(raw_delays(dq_rise_sdc1=150e-12, tcq_fall_sdc1=260e-12))
    assert figures["dq_ratio"] == pytest.approx(1.0)
    assert figures["tcq_ratio"] == pytest.approx(1.3)
    figures = sdc.gain_figures(raw_delays(dq_rise_sdc1=150e-12, dq_fall_sdc1=180e-12))
    assert figures["dq_ratio"] == pytest.approx(0.9)


def test_ratio_takes_the_worse_edge_in_either_order():
    first = sdc.gain_figures(raw_delays(dq_rise_sdc1=170e-12, dq_fall_sdc1=190e-12))
    second = sdc.gain_figures(raw_delays(dq_rise_sdc1=190e-12, dq_fall_sdc1=170e-12))
    assert first["dq_ratio"] == pytest.approx(0.95) == second["dq_ratio"]


def test_a_missed_capture_or_missing_delay_fails():
    with pytest.raises(sdc.BenchError, match="did not take"):
        sdc.gain_figures(raw_delays(dq_fall_sdc1=sdc.MISS))
    with pytest.raises(sdc.BenchError, match="did not take"):
        sdc.gain_figures(raw_delays(tcq_rise_sdc0=0.0))
    raw = raw_delays()
    del raw["tcq_fall_sdc0"]
    with pytest.raises(sdc.BenchError, match="no tcq_fall_sdc0"):
        sdc.gain_figures(raw)


def test_missing_or_garbled_gain_output_fails():
    text = "".join(f"{kind}_{edge}_sdc{mode} = 2e-10\n" for mode, edge in sdc.CASES
                   for kind in ("tcq", "dq", "setup"))
    assert sdc.read_gain(text)["dq_fall_sdc1"] == pytest.approx(2e-10)
    with pytest.raises(sdc.BenchError, match="0 values for dq_fall_sdc1"):
        sdc.read_gain(text.replace("dq_fall_sdc1 =", "# dq_fall_sdc1"))
    with pytest.raises(sdc.BenchError, match="not a number"):
        sdc.read_gain(text.replace("tcq_rise_sdc0 = 2e-10", "tcq_rise_sdc0 = 1.0e-10s"))


# GAIN BENCH AGAINST FULL RUNS
def test_stopped_runs_match_full_runs(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    corner = corners.find("tt_025C_1v80", ROOT / "signoff/limber.limits.toml")
    bench = tmp_path / "bench"
    bench.mkdir()
    (bench / "header.spice").write_text("\n".join(corners.header(corner)) + "\n")
    (bench / ".spiceinit").write_text(engine.SPICEINIT)
    case = [(1, "fall")]
    (bench / "sdc_gain.sp").write_text(sdc.gain_deck(bench / "header.spice", SCHEMATIC, cases=case))
    done = subprocess.run(["ngspice", "-b", "sdc_gain.sp"], cwd=bench, capture_output=True, text=True)
    (bench / "sdc_gain.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, f"ngspice exited with {done.returncode}; see {bench}/sdc_gain.log"
    stopped = sdc.read_gain(done.stdout, case)

    full = tmp_path / "full"
    full.mkdir()
    stdout, _ = plain_deck.run(FULL_RUN_DECK, "cells/limber_sdcff_1.spice", SCHEMATIC, full)
    values = plain_deck.results(stdout, ("tcq_long", "best_dq"))
    assert 0 < values["best_dq"] < sdc.MISS / 2
    assert stopped["tcq_fall_sdc1"] == pytest.approx(values["tcq_long"], rel=GAIN_TOLERANCE)
    assert stopped["dq_fall_sdc1"] == pytest.approx(values["best_dq"], rel=GAIN_TOLERANCE)


# PATCHED SELECTOR
def run_toggle(netlist, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    corner = corners.find("tt_025C_1v80", ROOT / "signoff/limber.limits.toml")
    header = folder / "header.spice"
    header.write_text("\n".join(corners.header(corner)) + "\n")
    changes = sdc.toggle_changes()
    text, cycles = sdc.toggle_deck(header, netlist, changes)
    (folder / "sdc_toggle.sp").write_text(text)
    (folder / ".spiceinit").write_text(engine.SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "sdc_toggle.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "sdc_toggle.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        pytest.fail(f"ngspice exited with {done.returncode}; see {folder}/sdc_toggle.log")
    q, d = sdc.read_samples(done.stdout, cycles)
    return sdc.corrupt_samples(q, d, corner.vdd)


def test_resting_low_patch_says_so():
    first = RESTS_LOW_PATCH.read_text().splitlines()[0]
    assert first.lower().startswith("deliberate test bug")


# Listed miss (signoff/pending, library:miss:clk_d_rests_low). The master's pass nfet and keeper
# pfet stay on clk_b, so a low glitch on clk_m while CLK is high reaches only the pass pfet, and
# the keeper holds the master through it; the bench counted no corruption at any of its six points.
@pytest.mark.xfail(strict=True, reason="the master's clk_b side holds it through a clk_m glitch")
def test_clk_d_resting_low_corrupts(tmp_path):
    (tmp_path / "cells").mkdir()
    shutil.copy(SCHEMATIC, tmp_path / "cells")
    done = subprocess.run(["patch", "-p1", "-i", str(RESTS_LOW_PATCH)], cwd=tmp_path, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert len(run_toggle(tmp_path / "cells/limber_sdcff_1.spice", tmp_path)) > 0


def test_schematic_keeps_every_sample(tmp_path):
    assert run_toggle(SCHEMATIC, tmp_path) == []


# RECORDED BENCH RUN
def test_recorded_ratios_follow_from_raw_delays():
    figures = ROOT / "doc/datasheet/figures.json"
    if not figures.is_file():
        pytest.fail("doc/datasheet/figures.json is missing; run make datasheet")
    import json
    corners_run = json.loads(figures.read_text())["sdc"]["corners"]
    assert set(corners_run) == {"tt_025C_1v80", "ss_n40C_1v62"}
    for corner, entry in corners_run.items():
        raw, ratios = entry["gain"]["raw_ps"], entry["gain"]["ratios"]
        dq = max(raw["dq_rise_sdc1"] / raw["dq_rise_sdc0"], raw["dq_fall_sdc1"] / raw["dq_fall_sdc0"])
        tcq = max(raw["tcq_rise_sdc1"] / raw["tcq_rise_sdc0"], raw["tcq_fall_sdc1"] / raw["tcq_fall_sdc0"])
        assert ratios["dq_ratio"] == pytest.approx(dq, rel=1e-9), corner
        assert ratios["tcq_ratio"] == pytest.approx(tcq, rel=1e-9), corner
