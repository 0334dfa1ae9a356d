from dataclasses import dataclass
from pathlib import Path

import pytest

import plain_deck
from limber import libparse

ROOT = Path(__file__).resolve().parents[1]
PUSH_OUT = 0.10
# allowed error of a Liberty figure against its re-simulation
SHARE = 0.05
FLOOR_PS = 2.0
PLACEHOLDER = ".param hold_at=0 tolerance=2p"


@dataclass(frozen=True)
class Entry:
    deck: str
    cell: str
    corner: str
    when: str | None
    i: int                  # CLK slew index of the constraint table
    j: int                  # D slew index


ENTRIES = {
    "limber_dff_1 tt, CLK 0.04 ns, D 0.5 ns": Entry("limber_dff_1_hold_converged.sp", "limber_dff_1",
                                                    "tt_025C_1v80", None, 0, 1),
    "limber_sdcff_1 !SDC ss, CLK and D 0.04 ns": Entry("limber_sdcff_1_hold_converged_ss.sp", "limber_sdcff_1",
                                                       "ss_n40C_1v62", "!SDC", 0, 0),
}


def tolerance_ps(hold_ps):
    """5% of the value or 2 ps, whichever is larger."""
    return max(SHARE * abs(hold_ps), FLOOR_PS)


def within(early_push, late_push, push_out=PUSH_OUT):
    """True when the 10% point lies between the two offsets: the later run passes and the earlier one does not."""
    for value in (early_push, late_push):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"push-out {value!r} is not a number")
    return late_push <= push_out < early_push


# UNIT TESTS
def test_tolerance_is_five_percent_above_forty_ps_and_two_below():
    assert tolerance_ps(40.0) == pytest.approx(2.0)
    assert tolerance_ps(39.0) == pytest.approx(2.0)
    assert tolerance_ps(41.0) == pytest.approx(2.05)
    assert tolerance_ps(-43.8) == pytest.approx(2.19)
    assert tolerance_ps(0.0) == pytest.approx(2.0)


def test_within_at_and_just_past_the_push_out():
    assert within(0.1001, 0.10)
    assert not within(0.1001, 0.1001)
    assert not within(0.10, 0.09)
    assert within(1.0, 0.05)
    assert not within(0.05, 1.0)


def test_within_refuses_what_is_not_a_number():
    with pytest.raises(ValueError):
        within(None, 0.05)
    with pytest.raises(ValueError):
        within(0.2, True)


def test_liberty_hold_takes_the_grid_point_asked_for():
    text = ('library (x) { cell (c) { pin (D) { direction : input; timing () { related_pin : "CLK"; '
            'timing_type : hold_rising; rise_constraint (t) { values ("0.001, 0.002", "0.003, 0.004"); } } } } }')
    cell = libparse.parse(text).one("cell", "c")
    assert plain_deck.liberty_hold(cell, None, "rise", 0, 1) == pytest.approx(2.0)
    assert plain_deck.liberty_hold(cell, None, "rise", 1, 0) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        plain_deck.liberty_hold(cell, "SDC", "rise", 0, 1)


def test_deck_output_missing_or_garbled_fails():
    good = "reference = 2.35E-10\nearly_push = 0.12\nlate_push = 0.09\nreference_end = 1e-7\n"
    names = ("reference", "early_push", "late_push", "reference_end")
    assert plain_deck.results(good, names)["late_push"] == pytest.approx(0.09)
    with pytest.raises(ValueError):
        plain_deck.results(good.replace("late_push = 0.09\n", ""), names)
    with pytest.raises(ValueError):
        plain_deck.results(good.replace("0.09", "nan"), names)
    with pytest.raises(ValueError):
        plain_deck.results(good.replace("0.09", "0.09x"), names)


def test_deck_without_or_with_two_placeholders_fails(tmp_path):
    for k, text in enumerate(("* no placeholder\n", f"{PLACEHOLDER}\n{PLACEHOLDER}\n")):
        deck = tmp_path / f"deck_{k}.sp"
        deck.write_text(text)
        with pytest.raises(pytest.fail.Exception):
            plain_deck.with_hold(deck, PLACEHOLDER, 1.0, 2.0, tmp_path / f"out_{k}")
    deck = tmp_path / "good.sp"
    deck.write_text(f"* deck\n{PLACEHOLDER}\n")
    written = plain_deck.with_hold(deck, PLACEHOLDER, -38.5, 2.0, tmp_path / "out_good")
    assert ".param hold_at=-38.5000p tolerance=2.0000p" in written.read_text()


# RE-SIMULATION
# D rises the tolerance before and after the Liberty hold, in a deck written apart from the
# characteriser at a 1 ps step. The hold is within the tolerance of the 10% point when the
# later run pushes out by at most 10% and the earlier one by more.
@pytest.mark.parametrize("name", list(ENTRIES))
def test_liberty_hold_lies_within_the_converged_ten_percent_point(name, tmp_path):
    entry = ENTRIES[name]
    liberty = ROOT / f"lib/limber_{entry.corner}.lib"
    if not liberty.is_file():
        pytest.fail(f"{liberty.relative_to(ROOT)} is missing")
    hold = plain_deck.liberty_hold(libparse.read(liberty).one("cell", entry.cell), entry.when, "rise",
                                   entry.i, entry.j)
    tolerance = tolerance_ps(hold)
    deck = plain_deck.with_hold(ROOT / "tests/cases" / entry.deck, PLACEHOLDER, hold, tolerance,
                                tmp_path / "source")
    netlist = ROOT / f"build/extracted/{entry.cell}.spice"
    stdout, log = plain_deck.run(deck, f"build/extracted/{entry.cell}.spice", netlist, tmp_path)
    values = plain_deck.results(stdout, ("reference", "reference_end", "early_push", "late_push"))
    assert 0 < values["reference"] < 2e-9, f"reference clock-to-Q {values['reference']:.4g} s; see {log}"
    assert abs(values["reference_end"]) < 0.05, f"Q ends at {values['reference_end']:.3g} V; see {log}"
    assert within(values["early_push"], values["late_push"]), (
        f"{name}: Liberty hold {hold:.1f} ps; D rising {tolerance:.2f} ps later pushes clock-to-Q out by "
        f"{values['late_push'] * 100:.2f}% and {tolerance:.2f} ps earlier by {values['early_push'] * 100:.2f}%, "
        f"against 10%; see {log}")
