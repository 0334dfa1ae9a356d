"""The pull of limber_sdcff_1's D pins on the Q that drives them, at SDC = 1 and the falling CLK edge.

When CLK falls the master's pass nfet opens on clk_b. At SDC = 1 the keeper's
pull-down, gated by clk_m, would still hold the old level a NAND and a selector
later, so the cell's keeper has a third nfet on clk_s that lets go with CLK. The
deck drives four D pins from one cell's Q, as the sdc_gain deck does, and Q must
stay above half the supply, the level at which that bench reads Q as switched.
"""
import re
from pathlib import Path

import pytest

import plain_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/limber_sdcff_1_d_pull.sp"
NETLIST = ROOT / "build/extracted/limber_sdcff_1.spice"
DECK_NETLIST = "build/extracted/limber_sdcff_1.spice"
VDD = 1.8


def judge(values, vdd=VDD):
    """None when Q was high before the edge and stayed above half the supply, else the reason."""
    if values["q_before"] < 0.9 * vdd:
        return f"Q was {values['q_before']:.3f} V before the edge, not high; the deck did not set up the case"
    if values["q_least"] <= vdd / 2:
        return f"Q fell to {values['q_least']:.3f} V, at or below half the supply"
    return None


def cut_held_on(text):
    """The netlist with the keeper cut's gate tied to VPWR: the keeper of limber_dff_1, in effect."""
    found = [line for line in text.splitlines()
             if re.match(r"X\S+ (master_k\S* clk_s\S* VGND\S*|VGND\S* clk_s\S* master_k\S*) ", line)]
    if len(found) != 1:
        raise ValueError(f"{len(found)} nfets from master_k to VGND on clk_s")
    fields = found[0].split()
    fields[2] = "VPWR"
    return text.replace(found[0], " ".join(fields))


# JUDGE
def test_q_just_above_half_passes():
    assert judge({"q_before": 1.79, "q_least": 0.91}) is None


def test_q_just_below_half_fails():
    assert "half the supply" in judge({"q_before": 1.79, "q_least": 0.89})


def test_q_not_high_before_the_edge_fails():
    assert "did not set up" in judge({"q_before": 1.61, "q_least": 1.5})


def test_missing_or_garbled_output_fails():
    with pytest.raises(ValueError):
        plain_deck.results("q_before = 1.8\n", ("q_before", "q_least"))
    with pytest.raises(ValueError):
        plain_deck.results("q_before = 1.8\nq_least = nan\n", ("q_before", "q_least"))
    with pytest.raises(ValueError):
        plain_deck.results("q_before = 1.8\nq_least = high\n", ("q_before", "q_least"))


def test_cut_held_on_needs_exactly_one_cut():
    line = "X7 master_k clk_s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
    assert "X7 master_k VPWR VGND" in cut_held_on(line)
    with pytest.raises(ValueError):
        cut_held_on("X7 master_n clk_m master VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15")
    with pytest.raises(ValueError):
        cut_held_on(line + "\n" + line.replace("X7", "X8"))


# EXTRACTED CELL
def test_extracted_cell_holds_the_driving_q(tmp_path):
    stdout, log = plain_deck.run(DECK, DECK_NETLIST, NETLIST, tmp_path)
    reason = judge(plain_deck.results(stdout, ("q_before", "q_least")))
    assert reason is None, f"{reason}; see {log}"


def test_the_deck_catches_the_cut_held_on(tmp_path):
    """A copy of the extracted netlist with the cut's gate on VPWR must pull Q below half."""
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make extract first")
    planted = tmp_path / "held_on.spice"
    planted.write_text(cut_held_on(NETLIST.read_text()))
    stdout, log = plain_deck.run(DECK, DECK_NETLIST, planted, tmp_path)
    reason = judge(plain_deck.results(stdout, ("q_before", "q_least")))
    assert reason is not None and "half the supply" in reason, f"not caught; see {log}"
