import json
from pathlib import Path

import pytest

import plain_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/limber_sdcff_1_sdc_late.sp"
NETLIST = ROOT / "build/extracted/limber_sdcff_1.spice"
DECK_NETLIST = "build/extracted/limber_sdcff_1.spice"
CHAR = ROOT / "build/char/limber_sdcff_1/tt_025C_1v80.json"
OFFSET_NS, PIN_EDGE, Q_EDGE = 0.3, "fall", "fall"
TOLERANCE = 0.01                # the deck steps at 2 ps, the characteriser at up to 10 ps


def scan_point(result):
    """The characteriser's clock-to-Q at the deck's point of the SDC scan, and its pass limit."""
    info = result["mode_pin"]
    points = [p for p in info["scan"][PIN_EDGE][Q_EDGE] if abs(p["offset_ns"] - OFFSET_NS) < 1e-9]
    if len(points) != 1 or points[0]["clock_to_q_ns"] is None:
        raise ValueError(f"the scan has no single point at {OFFSET_NS} ns")
    limit = (1 + info["push_out"]) * info["reference"][Q_EDGE]["clock_to_q_ns"]
    return points[0]["clock_to_q_ns"], limit


def test_scan_point_is_read_once():
    result = {"mode_pin": {"push_out": 0.1, "reference": {"fall": {"clock_to_q_ns": 0.5}},
                           "scan": {"fall": {"fall": [{"offset_ns": 0.3, "clock_to_q_ns": 0.52}]}}}}
    assert scan_point(result) == (0.52, pytest.approx(0.55))
    result["mode_pin"]["scan"]["fall"]["fall"].append({"offset_ns": 0.3, "clock_to_q_ns": 0.6})
    with pytest.raises(ValueError):
        scan_point(result)


def test_late_sdc_fall_matches_the_scan(tmp_path):
    if not CHAR.is_file():
        pytest.fail(f"{CHAR.relative_to(ROOT)} is missing; run make char first")
    scanned, limit = scan_point(json.loads(CHAR.read_text()))
    stdout, log = plain_deck.run(DECK, DECK_NETLIST, NETLIST, tmp_path)
    values = plain_deck.results(stdout, ("clock_to_q", "q_end"))
    assert values["q_end"] < 0.1 * 1.8, f"Q did not fall; see {log}"
    assert values["clock_to_q"] * 1e9 == pytest.approx(scanned, rel=TOLERANCE)
    assert values["clock_to_q"] * 1e9 < limit
