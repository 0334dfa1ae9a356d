import re
from collections import Counter
from pathlib import Path

import pytest

from layout_checks import drawn_gate_widths, metal1_tracks_used
from limber import rules
from limber.layouts import dly4_1

SCHEMATIC = Path(__file__).resolve().parents[1] / "cells" / "limber_dly4_1.spice"
DEVICE = re.compile(r"^X\w+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(nfet|pfet)_01v8 w=([0-9.]+) l=([0-9.]+)",
                    re.M)


@pytest.fixture(scope="module")
def cell():
    return dly4_1.build()


@pytest.fixture(scope="module")
def devices():
    return [(drain, gate, source, body, model, float(w), float(l))
            for drain, gate, source, body, model, w, l in DEVICE.findall(SCHEMATIC.read_text())]


# FRAME AND PINS
def test_width(cell):
    assert cell.width == dly4_1.SITES * rules.SITE_WIDTH


def test_port_order(cell):
    assert cell.port_names() == ["A", "X", "VPWR", "VGND", "VPB", "VNB"]
    header = re.search(r"^\.subckt limber_dly4_1 (.*)$", SCHEMATIC.read_text(), re.M)
    assert header.group(1).split() == cell.port_names()


def test_signal_pins_on_track_crossings(cell):
    pins = [label for label in cell.labels if label.text in ("A", "X")]
    assert len(pins) == 2
    for label in pins:
        x0, y0, x1, y1 = label.box
        assert label.layer == "locali"
        assert (x0 + x1) // 2 in rules.pin_tracks_x(cell.width)
        assert (y0 + y1) // 2 in rules.pin_tracks_y()


def test_inner_metal1_leaves_three_tracks_free(cell):
    used = metal1_tracks_used(cell)
    assert len(rules.pin_tracks_y()) - len(used) >= 3


# DEVICES
def test_gate_widths_match_schematic(cell, devices):
    drawn = drawn_gate_widths(cell)
    wanted = Counter((model, round(w * 1000)) for *_, model, w, _ in devices)
    assert drawn == wanted


def test_nfets_in_model_bin(devices):
    assert all(round(w * 1000) >= rules.FET_MIN_W for *_, model, w, _ in devices if model == "nfet")


def test_four_inverters_in_series(devices):
    assert len(devices) == 8
    stages = {}
    for drain, gate, source, body, model, _, l in devices:
        assert round(l * 1000) == rules.L_MIN
        rail, well = ("VGND", "VNB") if model == "nfet" else ("VPWR", "VPB")
        assert (source, body) == (rail, well)
        stages.setdefault(gate, {})[model] = drain
    net, chain = "A", []
    while net in stages:
        pair = stages.pop(net)
        assert pair.keys() == {"nfet", "pfet"} and pair["nfet"] == pair["pfet"]
        net = pair["nfet"]
        chain.append(net)
    assert not stages
    assert len(chain) == 4 and chain[-1] == "X"
