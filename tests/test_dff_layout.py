import re
from collections import Counter
from pathlib import Path

import pytest

from layout_checks import drawn_gate_widths, metal1_tracks_used
from limber import rules
from limber.layouts import dff_1

SCHEMATIC = Path(__file__).resolve().parents[1] / "cells" / "limber_dff_1.spice"


@pytest.fixture(scope="module")
def cell():
    return dff_1.build()


# FRAME AND PINS
def test_width_within_kit_flop(cell):
    assert cell.width == dff_1.SITES * rules.SITE_WIDTH
    assert dff_1.SITES <= 16


def test_port_order(cell):
    assert cell.port_names() == ["CLK", "D", "Q", "VPWR", "VGND", "VPB", "VNB"]


def test_signal_pins_on_track_crossings(cell):
    for label in cell.labels:
        if label.text in ("CLK", "D", "Q"):
            x0, y0, x1, y1 = label.box
            assert label.layer == "locali"
            assert (x0 + x1) // 2 in rules.pin_tracks_x(cell.width)
            assert (y0 + y1) // 2 in rules.pin_tracks_y()


def test_inner_metal1_leaves_three_tracks_free(cell):
    used = metal1_tracks_used(cell)
    assert len(used) <= 2
    pins = {(label.box[1] + label.box[3]) // 2 for label in cell.labels if label.text in ("D", "Q")}
    assert not pins & used


# DEVICES
def test_gate_widths_match_schematic(cell):
    drawn = drawn_gate_widths(cell)
    wanted = Counter()
    for model, w in re.findall(r"sky130_fd_pr__(nfet|pfet)_01v8 w=([0-9.]+)", SCHEMATIC.read_text()):
        wanted[(model, round(float(w) * 1000))] += 1
    assert drawn == wanted
