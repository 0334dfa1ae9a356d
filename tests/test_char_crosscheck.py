import json
import re
from pathlib import Path

import pytest

import plain_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/limber_inv_1_crosscheck.sp"
CHARACTERISED = ROOT / "build/char/limber_inv_1/tt_025C_1v80.json"
NETLIST = ROOT / "build/extracted/limber_inv_1.spice"
DECK_NETLIST = "build/extracted/limber_inv_1.spice"
POINT = (2, 2)      # slew index, load index
RESULTS = ("rise_delay", "fall_delay", "q_vpwr_rise", "q_vpb_rise", "q_vpwr_fall", "q_vpb_fall")

DELAY_TOLERANCE = 0.02      # well inside a factor of 2 or a swapped edge, well outside step control
ENERGY_TOLERANCE = 0.05     # a charge integral depends on window and step more than a crossing does

CACHE = {}


# DECK OUTPUT
def parse(text):
    return plain_deck.results(text, RESULTS)


def deck_parameters():
    text = DECK.read_text()
    values = {}
    for line in re.findall(r"^\.param\s+(.*)$", text, re.M):
        for name, value in re.findall(r"(\w+)=(\S+)", line):
            try:
                values[name] = float(value)
            except ValueError:
                pass        # expressions in braces
    values["temp"] = float(re.search(r"^\.temp\s+(\S+)", text, re.M).group(1))
    values["section"] = re.search(r"^\.lib\s+\S+\s+(\w+)", text, re.M).group(1)
    return values


def within(measured, expected, tolerance):
    return abs(measured - expected) <= tolerance * abs(expected)


# CHARACTERISER TABLES
def characterised():
    for path in (CHARACTERISED, NETLIST):
        if not path.exists():
            pytest.fail(f"{path.relative_to(ROOT)} is missing; run make lib first")
    data = json.loads(CHARACTERISED.read_text())
    arcs = [arc for arc in data["arcs"] if arc["pin"] == "A" and arc["output"] == "Y"]
    assert len(arcs) == 1, f"{len(arcs)} A to Y arcs in {CHARACTERISED.name}"
    return data, arcs[0]


def at_point(arc, table):
    slew, load = POINT
    return arc[table][slew][load]


# SIMULATION
def run_deck(folder):
    stdout, log = plain_deck.run(DECK, DECK_NETLIST, NETLIST, folder, timeout=600)
    try:
        return parse(stdout)
    except ValueError as error:
        pytest.fail(f"{error}; see {log}")


def simulated(tmp_path_factory):
    characterised()
    if "values" not in CACHE:
        CACHE["values"] = run_deck(tmp_path_factory.mktemp("crosscheck"))
    return CACHE["values"]


# DECK SETUP
def test_deck_sits_on_the_characterised_grid_point():
    data, _ = characterised()
    deck = deck_parameters()
    slew, load = POINT
    assert deck["slew_ns"] == pytest.approx(data["index"]["slew_ns"][slew], rel=1e-9)
    assert deck["load_pf"] == pytest.approx(data["index"]["load_pf"][load], rel=1e-9)
    assert deck["vdd"] == pytest.approx(data["corner"]["vdd"], rel=1e-9)
    assert deck["temp"] == pytest.approx(data["corner"]["temp"], abs=1e-9)
    assert deck["section"] == data["corner"]["process"]


def test_charge_windows_outlast_the_output_edge():
    # window end less the output's 50% crossing, against five output slews
    _, arc = characterised()
    deck = deck_parameters()
    ramp_ns = deck["slew_ns"] / (0.8 - 0.2)
    after_ns = deck["after"] * 1e9
    assert deck["before"] > 0
    for delay, transition in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
        settled_ns = ramp_ns / 2 + after_ns - at_point(arc, delay)
        assert settled_ns >= 5 * at_point(arc, transition), f"{delay} window closes early"


# DELAY
def test_delays_match_the_characteriser(tmp_path_factory):
    _, arc = characterised()
    rise, fall = at_point(arc, "cell_rise"), at_point(arc, "cell_fall")

    # a swapped edge must fall outside the tolerance
    assert abs(rise - fall) > 4 * DELAY_TOLERANCE * max(rise, fall)
    assert not within(2 * rise, rise, DELAY_TOLERANCE)

    values = simulated(tmp_path_factory)
    measured_rise, measured_fall = values["rise_delay"] * 1e9, values["fall_delay"] * 1e9
    assert within(measured_rise, rise, DELAY_TOLERANCE), \
        f"rise delay {measured_rise:.5f} ns, characterised {rise:.5f} ns"
    assert within(measured_fall, fall, DELAY_TOLERANCE), \
        f"fall delay {measured_fall:.5f} ns, characterised {fall:.5f} ns"


# ENERGY
def test_energy_matches_the_hand_calculation(tmp_path_factory):
    _, arc = characterised()
    deck = deck_parameters()
    vdd, load_pf = deck["vdd"], deck["load_pf"]
    rise, fall = at_point(arc, "rise_energy_pj"), at_point(arc, "fall_energy_pj")
    assert not within(2 * rise, rise, ENERGY_TOLERANCE)
    assert not within(2 * (rise + fall), rise + fall, ENERGY_TOLERANCE)

    # A source delivering charge carries negative current in ngspice, so the
    # integrals are negated. Leakage is left in, being under 1e-6 pJ per window.
    values = simulated(tmp_path_factory)
    delivered_rise = -(values["q_vpwr_rise"] + values["q_vpb_rise"]) * 1e12
    delivered_fall = -(values["q_vpwr_fall"] + values["q_vpb_fall"]) * 1e12
    energy_rise = vdd * delivered_rise - load_pf * vdd ** 2
    energy_fall = vdd * delivered_fall

    # The fall energy is small and can be negative, because the rising input
    # returns charge to VPWR through coupling, so a relative test of it alone
    # means little. The sum over both edges is checked with the rise instead.
    assert within(energy_rise, rise, ENERGY_TOLERANCE), \
        f"rise energy {energy_rise:.6f} pJ, characterised {rise:.6f} pJ"
    assert within(energy_rise + energy_fall, rise + fall, ENERGY_TOLERANCE), \
        f"rise and fall energy {energy_rise + energy_fall:.6f} pJ, characterised {rise + fall:.6f} pJ"


# PARSER
GOOD = "\n".join(f"{name} = {1e-10 * (index + 1):.6g}" for index, name in enumerate(RESULTS)) + "\n"


def test_parser_reads_every_result():
    values = parse("noise\n" + GOOD + "rise_delay          =  9e-11 targ= 1e-9 trig= 1e-9\n")
    assert values["rise_delay"] == pytest.approx(1e-10)
    assert values["q_vpb_fall"] == pytest.approx(6e-10)


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("q_vpb_rise = 4e-10\n", ""),
    GOOD.replace("= 1e-10", "= "),
    GOOD.replace("= 1e-10", "= 1e-10 targ"),
    GOOD.replace("= 2e-10", "= nan"),
    GOOD + "fall_delay = 2e-10\n",
])
def test_parser_rejects_missing_or_garbled_lines(text):
    with pytest.raises(ValueError):
        parse(text)
