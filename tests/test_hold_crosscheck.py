from pathlib import Path

import pytest

import plain_deck
from limber import libparse

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/limber_sdcff_1_hold_sdc1.sp"
NETLIST = ROOT / "build/extracted/limber_sdcff_1.spice"
DECK_NETLIST = "build/extracted/limber_sdcff_1.spice"
LIBERTY = ROOT / "lib/limber_tt_025C_1v80.lib"
CELL = "limber_sdcff_1"
# The deck and the characteriser's hold trials step at up to 2 ps. 3 ps is under half the
# gap to the falling-D hold and far under the SDC = 0 hold's.
TOLERANCE_PS = 3.0
PLACEHOLDER = ".param hold_at=0 tolerance=3p"


def fake_cell(holds):
    groups = "".join(
        f'timing () {{ related_pin : "CLK"; timing_type : hold_rising; when : "{when}"; '
        f'rise_constraint (t) {{ values ("{value}, 0.5", "0.5, 0.5"); }} }}' for when, value in holds)
    text = f'library (x) {{ cell ({CELL}) {{ pin (D) {{ direction : input; {groups} }} }} }}'
    return libparse.parse(text).one("cell", CELL)


def test_liberty_hold_takes_the_named_condition_in_either_order():
    assert plain_deck.liberty_hold(fake_cell([("!SDC", 0.010), ("SDC", 0.040)]), "SDC") == pytest.approx(40.0)
    assert plain_deck.liberty_hold(fake_cell([("SDC", 0.040), ("!SDC", 0.010)]), "SDC") == pytest.approx(40.0)
    assert plain_deck.liberty_hold(fake_cell([("SDC", 0.040), ("!SDC", 0.010)]), "!SDC") == pytest.approx(10.0)


def test_liberty_hold_missing_or_repeated_fails():
    with pytest.raises(ValueError):
        plain_deck.liberty_hold(fake_cell([("!SDC", 0.010)]), "SDC")
    with pytest.raises(ValueError):
        plain_deck.liberty_hold(fake_cell([("SDC", 0.010), ("SDC", 0.020)]), "SDC")


def test_hold_at_sdc1_matches_a_second_simulation(tmp_path):
    if not LIBERTY.is_file():
        pytest.fail(f"{LIBERTY.relative_to(ROOT)} is missing")
    hold = plain_deck.liberty_hold(libparse.read(LIBERTY).one("cell", CELL), "SDC")
    deck = plain_deck.with_hold(DECK, PLACEHOLDER, hold, TOLERANCE_PS, tmp_path / "source")
    stdout, log = plain_deck.run(deck, DECK_NETLIST, NETLIST, tmp_path)
    values = plain_deck.results(stdout, ("reference", "early_passed", "late_passed"))
    assert values["late_passed"] == 1, f"D rising {TOLERANCE_PS} ps after the {hold:.1f} ps hold fails; see {log}"
    assert values["early_passed"] == 0, f"D rising {TOLERANCE_PS} ps before the {hold:.1f} ps hold passes; see {log}"
