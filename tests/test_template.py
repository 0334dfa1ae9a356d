import pytest

from limber import rules
from limber.layouts import template


# FRAME
def test_frame_rails_and_width():
    cell = template.frame("demo", 3)
    assert cell.width == 1380
    assert (0, -170, 1380, 170) in cell.rects["metal1"]
    assert (0, rules.CELL_HEIGHT - 170, 1380, rules.CELL_HEIGHT + 170) in cell.rects["metal1"]
    assert cell.properties["FIXED_BBOX"] == "0 0 276 476"


def test_frame_mcon_on_each_track():
    cell = template.frame("demo", 3)
    assert len(cell.rects["viali"]) == 2 * len(rules.pin_tracks_x(1380))


def test_frame_lef_class():
    assert template.frame("demo", 1).properties["LEFclass"] == "CORE"
    assert template.frame("demo", 1, kind="tap").properties["LEFclass"] == "CORE WELLTAP"


@pytest.mark.parametrize("sites", [0, -1, 1.5])
def test_frame_refuses_sites(sites):
    with pytest.raises(template.TemplateError, match="sites"):
        template.frame("demo", sites)


# IMPLANT BANDS
def test_logic_bands():
    assert template.implant_bands("logic") == [
        ("nsdm", -190, rules.LOGIC_NSDM_TOP), ("psdm", rules.LOGIC_PSDM_BOTTOM, 2570)]


def test_tap_bands_alternate():
    bands = template.implant_bands("tap")
    assert [kind for kind, _, _ in bands] == ["nsdm", "psdm", "nsdm", "psdm"]
    assert all(y0 < y1 for _, y0, y1 in bands)
    assert bands[0][1] == -rules.EDGE_IMPLANT and bands[-1][2] == rules.CELL_HEIGHT + rules.EDGE_IMPLANT


def test_no_bands_and_unknown_kind():
    assert template.implant_bands("none") == []
    with pytest.raises(template.TemplateError, match="unknown cell kind"):
        template.implant_bands("filler")


# PINS
def test_pin_on_track():
    cell = template.frame("demo", 3)
    assert template.pin(cell, "locali", 690, 850, "A", 1, "input") == (605, 765, 775, 935)
    assert cell.port_names() == ["A"]


@pytest.mark.parametrize("x, y", [(460, 850), (690, 1020)])
def test_pin_off_track(x, y):
    cell = template.frame("demo", 3)
    with pytest.raises(template.TemplateError, match="off the tracks"):
        template.pin(cell, "locali", x, y, "A", 1, "input")


def test_supply_labels_order():
    cell = template.frame("demo", 1)
    template.supply_labels(cell, 3)
    assert cell.port_names() == list(rules.SUPPLY_PORTS)
