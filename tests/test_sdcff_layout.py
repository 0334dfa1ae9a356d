import re
from collections import Counter
from pathlib import Path

import pytest

from layout_checks import drawn_gate_widths, metal1_tracks_used
from limber import rules
from limber.layouts import sdcff_1

SCHEMATIC = Path(__file__).resolve().parents[1] / "cells" / "limber_sdcff_1.spice"
DEVICE = re.compile(r"^X\w+ \S+ \S+ \S+ \S+ sky130_fd_pr__(nfet|pfet)_01v8 w=([0-9.]+) l=([0-9.]+)",
                    re.M)
SIGNALS = ("CLK", "D", "SDC", "Q")
VIA_HALF = (145, 115)               # met1 of a router's L1M1 via on a pin, about its centre


@pytest.fixture(scope="module")
def cell():
    return sdcff_1.build()


@pytest.fixture(scope="module")
def devices():
    return [(model, round(float(w) * 1000), round(float(l) * 1000))
            for model, w, l in DEVICE.findall(SCHEMATIC.read_text())]


def centre(label):
    x0, y0, x1, y1 = label.box
    return (x0 + x1) // 2, (y0 + y1) // 2


def inner_metal1(cell):
    half = rules.RAIL_WIDTH // 2
    return [box for box in cell.rects["metal1"]
            if box[3] > half and box[1] < rules.CELL_HEIGHT - half]


# FRAME AND PINS
def test_width(cell):
    assert cell.width == sdcff_1.SITES * rules.SITE_WIDTH
    assert sdcff_1.SITES == 37


def test_port_order(cell):
    assert cell.port_names() == ["CLK", "D", "SDC", "Q", "VPWR", "VGND", "VPB", "VNB"]
    header = re.search(r"^\.subckt limber_sdcff_1 (.*)$", SCHEMATIC.read_text(), re.M)
    assert header.group(1).split() == cell.port_names()


def test_signal_pins_on_track_crossings(cell):
    pins = [label for label in cell.labels if label.text in SIGNALS]
    assert sorted(label.text for label in pins) == sorted(SIGNALS)
    for label in pins:
        x, y = centre(label)
        assert label.layer == "locali"
        assert x in rules.pin_tracks_x(cell.width)
        assert y in rules.pin_tracks_y()


# Listed miss (signoff/pending, library:miss:sdcff_met1_tracks). The master keeper's cut nfet
# takes clk_s through an mcon on its gate contact in the contact row, whose met1 pad comes
# within a spacing of the 1.19 um track; li can not reach the clock track there, because the
# master's two li runs fill both channels under and over the contact row.
@pytest.mark.xfail(strict=True, reason="listed miss: the keeper cut's met1 pad reaches the 1.19 um track")
def test_inner_metal1_leaves_three_tracks_free(cell):
    used = metal1_tracks_used(cell)
    assert len(rules.pin_tracks_y()) - len(used) >= 3
    pins = {centre(label)[1] for label in cell.labels if label.text in ("D", "SDC", "Q")}
    assert not pins & used


def test_inner_metal1_clear_of_pin_vias(cell):
    for label in cell.labels:
        if label.text not in SIGNALS:
            continue
        x, y = centre(label)
        via = (x - VIA_HALF[0], y - VIA_HALF[1], x + VIA_HALF[0], y + VIA_HALF[1])
        for box in inner_metal1(cell):
            dx = max(via[0] - box[2], box[0] - via[2], 0)
            dy = max(via[1] - box[3], box[1] - via[3], 0)
            assert dx * dx + dy * dy >= rules.M1_SPACE ** 2, (label.text, box)


# DEVICES
def test_gate_widths_match_schematic(cell, devices):
    drawn = drawn_gate_widths(cell)
    wanted = Counter((model, w) for model, w, l in devices)
    assert len(devices) == 39
    assert drawn == wanted


def test_nfets_in_model_bin(devices):
    assert all(w >= rules.FET_MIN_W for model, w, l in devices if model == "nfet")
