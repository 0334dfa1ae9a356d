import json
import re
from pathlib import Path

import pytest

import plain_deck
from limber import datasheet

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/limber_dff_1_dq_minimum.sp"
FIGURES = ROOT / "doc/datasheet/figures.json"
NETLIST = ROOT / "build/extracted/limber_dff_1.spice"
DECK_NETLIST = "build/extracted/limber_dff_1.spice"
CELL, CORNER, EDGE = "limber_dff_1", "tt_025C_1v80", "rise"
RESULTS = ("best_offset", "best_dq")

OFFSET_TOLERANCE_PS = 3.0       # one and a half sweep steps; the minimum is flat to 0.5 ps over 4 ps
DELAY_TOLERANCE = 0.01          # the deck steps at 2 ps, the sweep at up to 10 ps

CACHE = {}


# DECK OUTPUT
def parse(text):
    values = plain_deck.results(text, RESULTS)
    if values["best_dq"] >= 1.0:
        raise ValueError("the search never captured D (D-to-Q stayed at its 1 s miss score)")
    return values


def deck_parameters():
    values = {}
    for line in re.findall(r"^\.param\s+(.*)$", DECK.read_text(), re.M):
        for name, value in re.findall(r"(\w+)=([0-9.eE+-]+)(?:\s|$)", line):
            values[name] = float(value)
    return values


def datasheet_point():
    if not FIGURES.is_file():
        pytest.fail(f"{FIGURES.relative_to(ROOT)} is missing; run make datasheet")
    figures = json.loads(FIGURES.read_text())
    return figures, figures["cells"][CELL][CORNER]


def run_deck(folder):
    stdout, log = plain_deck.run(DECK, DECK_NETLIST, NETLIST, folder)
    try:
        return parse(stdout)
    except ValueError as error:
        pytest.fail(f"{error}; see {log}")


def simulated(tmp_path_factory):
    if "values" not in CACHE:
        CACHE["values"] = run_deck(tmp_path_factory.mktemp("dq_minimum"))
    return CACHE["values"]


# DECK SETUP
def test_deck_sits_on_the_datasheet_point():
    figures, _ = datasheet_point()
    deck = deck_parameters()
    assert deck["slew_ns"] == pytest.approx(datasheet.CLOCK_SLEW)
    assert deck["slew_ns"] == pytest.approx(datasheet.DATA_SLEW)
    assert deck["load_pf"] == pytest.approx(figures["loads_pf"][CELL], rel=1e-3)
    assert deck["vdd"] == pytest.approx(1.8)


# SECOND SIMULATION
def test_least_d_to_q_offset_matches_the_sweep(tmp_path_factory):
    _, point = datasheet_point()
    offset_ps = point[f"setup_min_dq_{EDGE}_ps"]
    delay_ps = point[f"min_dq_{EDGE}_ps"]
    values = simulated(tmp_path_factory)
    found_offset, found_delay = values["best_offset"] * 1e12, values["best_dq"] * 1e12
    assert abs(found_offset - offset_ps) <= OFFSET_TOLERANCE_PS, \
        f"golden-section offset {found_offset:.1f} ps, sweep {offset_ps:.1f} ps"
    assert abs(found_delay - delay_ps) <= DELAY_TOLERANCE * delay_ps, \
        f"golden-section D-to-Q {found_delay:.1f} ps, sweep {delay_ps:.1f} ps"


def test_tolerances_catch_a_swapped_edge():
    _, point = datasheet_point()
    rise, fall = point["setup_min_dq_rise_ps"], point["setup_min_dq_fall_ps"]
    assert abs(rise - fall) > OFFSET_TOLERANCE_PS, "the two edges are too close for this check to tell them apart"
    assert DELAY_TOLERANCE * point["min_dq_rise_ps"] < 0.5 * point["min_dq_rise_ps"]


# BISECTION AND SWEEP
def test_sweep_and_bisection_agree_in_the_datasheet():
    figures, _ = datasheet_point()
    limit = datasheet.agreement_ps()
    for cell, by_corner in figures["cells"].items():
        for corner, point in by_corner.items():
            for edge in ("rise", "fall"):
                bisection, sweep = point[f"setup_pushout_{edge}_ps"], point[f"setup_sweep_pushout_{edge}_ps"]
                assert abs(bisection - sweep) <= limit, f"{cell} {corner} {edge}: {bisection:.1f} against {sweep:.1f} ps"


# PARSER
GOOD = "best_offset = 7.78E-11\nbest_dq = 4.65E-10\n"


def test_parser_reads_both_results():
    assert parse("noise\n" + GOOD) == {"best_offset": pytest.approx(7.78e-11), "best_dq": pytest.approx(4.65e-10)}


@pytest.mark.parametrize("text", ["", GOOD.replace("best_dq = 4.65E-10\n", ""), GOOD.replace("4.65E-10", "nan"),
                                  GOOD + GOOD, GOOD.replace("4.65E-10", "1"), GOOD.replace("7.78E-11", "x")])
def test_parser_rejects_missing_or_garbled_lines(text):
    with pytest.raises(ValueError):
        parse(text)
