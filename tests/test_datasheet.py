import pytest

from limber import datasheet


LEF = """MACRO cell_a
  CLASS CORE ;
  SIZE 7.360 BY 2.720 ;
END cell_a
MACRO cell_b
  CLASS CORE ;
END cell_b
"""


def test_kit_area_from_lef(tmp_path):
    lef = tmp_path / "kit.lef"
    lef.write_text(LEF)
    assert datasheet.kit_area("cell_a", lef) == pytest.approx(20.0192)


@pytest.mark.parametrize("cell, message", [("cell_b", "no SIZE"), ("cell_c", "no macro")])
def test_kit_area_missing_fails(tmp_path, cell, message):
    lef = tmp_path / "kit.lef"
    lef.write_text(LEF)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.kit_area(cell, lef)


def test_kit_area_without_lef_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no kit LEF"):
        datasheet.kit_area("cell_a", tmp_path / "none.lef")


@pytest.mark.parametrize("bisection, sweep", [(73.3, 73.3 + 2.61), (73.3 + 2.61, 73.3)])
def test_agreement_just_past_the_limit_fails(bisection, sweep):
    with pytest.raises(datasheet.DatasheetError, match="differ by more than"):
        datasheet.check_agreement("cell", "tt", "rise", bisection, sweep, 2.6)


@pytest.mark.parametrize("bisection, sweep", [(73.3, 73.3 + 2.59), (73.3 + 2.59, 73.3)])
def test_agreement_just_inside_the_limit_passes(bisection, sweep):
    datasheet.check_agreement("cell", "tt", "rise", bisection, sweep, 2.6)


def test_agreement_limit_is_a_sweep_step_and_a_bisection_step():
    assert 2.0 < datasheet.agreement_ps() < 3.5


def test_our_area_needs_a_generator():
    with pytest.raises(datasheet.DatasheetError, match="no layout generator"):
        datasheet.our_area("nokit_cell_1")


@pytest.mark.parametrize("text, message", [(None, "no characterisation"), ("{", "Expecting"),
                                           ('{"modes": []}', "one mode")])
def test_missing_or_garbled_characterisation_fails(tmp_path, monkeypatch, text, message):
    monkeypatch.setattr(datasheet.engine, "CHAR", tmp_path)
    if text is not None:
        path = tmp_path / "limber_dff_1" / "tt_025C_1v80.json"
        path.parent.mkdir(parents=True)
        path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.char_result("limber_dff_1", "tt_025C_1v80", kit=False)
