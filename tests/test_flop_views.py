import json
from pathlib import Path

import pytest

from limber import layouts, libparse, liberty, verilog

SLEWS = [0.01, 0.04, 0.15, 0.5, 1.5]
LOADS = [0.0005, 0.002, 0.007, 0.03, 0.1]
CONSTRAINT = [0.04, 0.5]


def table(base):
    return [[base + i + j / 10 for j in range(5)] for i in range(5)]


def mode(when="", setup_rise=0.10, setup_fall=0.06, hold_rise=-0.03, hold_fall=0.008):
    return {
        "when": when,
        "clock_to_q": {"cell_rise": table(1), "cell_fall": table(2), "rise_transition": table(3),
                       "fall_transition": table(4), "rise_energy_pj": table(5), "fall_energy_pj": table(6)},
        "setup": {"rise": [[setup_rise, 0.2], [0.3, 0.4]], "fall": [[setup_fall, 0.1], [0.2, 0.3]]},
        "hold": {"rise": [[hold_rise, -0.1], [0.0, -0.2]], "fall": [[hold_fall, 0.1], [0.0, -0.1]]},
        "pulse_width": {"pulse_high": 0.16, "pulse_low": 0.14},
        "energy": {name: {"rise": [0.01] * 5, "fall": [0.02] * 5, "capacitance_pf": {"rise": 0.006, "fall": 0.006}}
                   for name in ("clock", "data_clock_0", "data_clock_1")},
    }


def result(modes=None, cell="limber_dff_1"):
    return {
        "cell": cell,
        "corner": {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25},
        "thresholds": {"input": 0.5, "output": 0.5, "slew_low": 0.2, "slew_high": 0.8, "settle": 0.05},
        "index": {"slew_ns": SLEWS, "load_pf": LOADS, "constraint_slew_ns": CONSTRAINT},
        "ff": {"clocked_on": "CLK", "next_state": "D", "modes": []},
        "inputs": {"CLK": {"rise_capacitance_pf": 0.0067, "fall_capacitance_pf": 0.0066},
                   "D": {"rise_capacitance_pf": 0.0048, "fall_capacitance_pf": 0.0049}},
        "outputs": {"Q": {"function": "IQ", "max_capacitance_pf": 0.1}},
        "modes": [mode()] if modes is None else modes,
        "arcs": [],
        "leakage": [{"when": "!CLK&!D&!Q", "power_nw": 0.3}, {"when": "CLK&D&Q", "power_nw": 0.5}],
    }


def library_of(tmp_path, item):
    path = tmp_path / item["cell"] / "tt_025C_1v80.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(item))
    return libparse.parse(liberty.write("tt_025C_1v80", liberty.load("tt_025C_1v80", char=tmp_path)))


# LIBERTY
def test_flop_groups(tmp_path):
    cell = library_of(tmp_path, result()).one("cell", "limber_dff_1")
    ff = cell.one("ff")
    assert ff.args == ["IQ", "IQN"] and ff.get("clocked_on") == "CLK" and ff.get("next_state") == "D"
    clock = cell.one("pin", "CLK")
    assert clock.get("clock") == "true"
    width = clock.one("timing")
    assert width.get("timing_type") == "min_pulse_width"
    assert libparse.numbers(width.one("rise_constraint").get("values")[0]) == [[0.16]]
    data = cell.one("pin", "D")
    kinds = [timing.get("timing_type") for timing in data.all("timing")]
    assert kinds == ["setup_rising", "hold_rising"]
    setup = data.all("timing")[0]
    assert libparse.numbers(setup.one("rise_constraint").get("values")[0]) == [[0.1, 0.2], [0.3, 0.4]]
    assert libparse.numbers(setup.one("rise_constraint").get("index_1")[0]) == [CONSTRAINT]
    assert [p.get("when") for p in data.all("internal_power")] == ["CLK", "!CLK"]
    arc = cell.one("pin", "Q").one("timing")
    assert arc.get("timing_type") == "rising_edge" and arc.get("related_pin") == "CLK"
    assert libparse.numbers(arc.one("cell_fall").get("values")[0]) == table(2)


def test_flop_modes_get_conditions(tmp_path):
    cell = library_of(tmp_path, result([mode("!SDC"), mode("SDC")])).one("cell")
    arcs = cell.one("pin", "Q").all("timing")
    assert [(a.get("when"), a.get("sdf_cond")) for a in arcs] == [("!SDC", "!SDC"), ("SDC", "SDC")]
    powers = cell.one("pin", "D").all("internal_power")
    assert [p.get("when") for p in powers] == ["!SDC&CLK", "!SDC&!CLK", "SDC&CLK", "SDC&!CLK"]


def test_flop_without_modes_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no characterised mode"):
        library_of(tmp_path, result(modes=[]))


# VERILOG
def flop_module(tmp_path, item):
    return verilog.module(library_of(tmp_path, item).one("cell"), "lib/x.lib")


def test_flop_model(tmp_path):
    text = flop_module(tmp_path, result())
    assert "always @(posedge CLK)" in text and "IQ <= D;" in text and "assign Q = IQ;" in text
    assert f"(posedge CLK => (Q +: D)) = ({table(1)[2][2]:.4f}, {table(2)[2][2]:.4f});" in text
    assert "$setuphold(posedge CLK, D, 0.1000, 0.0080);" in text
    assert "$width(posedge CLK, 0.1600);" in text and "$width(negedge CLK, 0.1400);" in text


@pytest.mark.parametrize("rise, fall, expected", [(0.10, 0.06, "0.1000"), (0.06, 0.10, "0.1000")])
def test_specify_setup_is_the_later_edge(tmp_path, rise, fall, expected):
    text = flop_module(tmp_path, result([mode(setup_rise=rise, setup_fall=fall)]))
    assert f"$setuphold(posedge CLK, D, {expected}," in text


@pytest.mark.parametrize("rise, fall", [(-0.03, 0.008), (0.008, -0.03)])
def test_specify_hold_is_the_later_edge(tmp_path, rise, fall):
    text = flop_module(tmp_path, result([mode(hold_rise=rise, hold_fall=fall)]))
    assert "$setuphold(posedge CLK, D, 0.1000, 0.0080);" in text


def test_conditional_flop_checks(tmp_path):
    text = flop_module(tmp_path, result([mode("!SDC"), mode("SDC")]))
    assert "if (~SDC) (posedge CLK => (Q +: D))" in text
    assert "$setuphold(posedge CLK &&& (SDC), D," in text


def test_flop_missing_hold_fails(tmp_path):
    library = library_of(tmp_path, result())
    cell = library.one("cell")
    data = cell.one("pin", "D")
    data.groups = [g for g in data.groups if not (g.kind == "timing" and g.get("timing_type") == "hold_rising")]
    with pytest.raises(verilog.VerilogError, match="lacks a setup or hold"):
        verilog.module(cell, "x.lib")


# MODE PIN
CASE = Path(__file__).parent / "cases" / "char" / "limber_sdcff_1" / "tt_025C_1v80.json"


@pytest.fixture
def sdcff(monkeypatch):
    """The hand-written limber_sdcff_1 case; area is not what these tests check, so any site count serves."""
    if "limber_sdcff_1" not in layouts.SITES:
        monkeypatch.setitem(layouts.SITES, "limber_sdcff_1", 1)
    return json.loads(CASE.read_text())


def sdcff_cell(tmp_path, item):
    return library_of(tmp_path, item).one("cell", "limber_sdcff_1")


def test_case_reads_from_its_folder(sdcff):
    results = liberty.load("tt_025C_1v80", ["limber_sdcff_1"], char=CASE.parent.parent)
    assert results[0]["mode_pin"]["pin"] == "SDC"


def test_mode_pin_capacitance_and_energy(tmp_path, sdcff):
    pin = sdcff_cell(tmp_path, sdcff).one("pin", "SDC")
    assert pin.get("direction") == "input"
    assert float(pin.get("capacitance")) == pytest.approx(0.00245)
    assert float(pin.get("rise_capacitance")) == pytest.approx(0.0025)
    powers = pin.all("internal_power")
    assert [p.get("when") for p in powers] == ["CLK", "!CLK"]
    assert all("sdf_cond" not in p.attributes for p in powers)
    assert libparse.numbers(powers[1].one("fall_power").get("values")[0]) == [[0.005] * 5]


def test_mode_pin_constraint_on_the_edge_with_a_window(tmp_path, sdcff):
    pin = sdcff_cell(tmp_path, sdcff).one("pin", "SDC")
    timings = pin.all("timing")
    assert [(t.get("timing_type"), t.get("related_pin")) for t in timings] == [
        ("setup_rising", "CLK"), ("hold_rising", "CLK")]
    assert libparse.numbers(timings[0].one("rise_constraint").get("values")[0]) == [[-0.0125]]
    assert libparse.numbers(timings[1].one("rise_constraint").get("values")[0]) == [[0.0712]]
    assert all(not t.all("fall_constraint") and "when" not in t.attributes for t in timings)


def test_mode_pin_constraints_on_both_edges(tmp_path, sdcff):
    sdcff["mode_pin"]["edges"]["fall"].update(setup_ns=0.031, hold_ns=0.018)
    setup, hold = sdcff_cell(tmp_path, sdcff).one("pin", "SDC").all("timing")
    assert libparse.numbers(setup.one("fall_constraint").get("values")[0]) == [[0.031]]
    assert libparse.numbers(hold.one("fall_constraint").get("values")[0]) == [[0.018]]
    assert libparse.numbers(hold.one("rise_constraint").get("values")[0]) == [[0.0712]]


def test_mode_pin_without_window_has_no_constraint(tmp_path, sdcff):
    sdcff["mode_pin"]["edges"]["rise"].update(setup_ns=None, hold_ns=None)
    cell = sdcff_cell(tmp_path, sdcff)
    assert cell.one("pin", "SDC").all("timing") == []
    text = verilog.module(cell, "x.lib")
    assert "posedge SDC" not in text and "negedge SDC" not in text


def test_every_arc_that_sdc_changes_is_conditional(tmp_path, sdcff):
    cell = sdcff_cell(tmp_path, sdcff)
    for name, kinds in (("Q", ["rising_edge"] * 2), ("CLK", ["min_pulse_width"] * 2),
                        ("D", ["setup_rising", "setup_rising", "hold_rising", "hold_rising"])):
        timings = cell.one("pin", name).all("timing")
        assert [t.get("timing_type") for t in timings] == kinds
        assert [t.get("when") for t in timings] == ["!SDC", "SDC"] * (len(kinds) // 2)
        assert all(t.get("sdf_cond") == t.get("when") for t in timings)
    for name in ("Q", "CLK"):
        powers = cell.one("pin", name).all("internal_power")
        assert [p.get("when") for p in powers] == ["!SDC", "SDC"]
        assert all("sdf_cond" not in p.attributes for p in powers)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_condition_stays_with_its_tables(tmp_path, sdcff, order):
    sdcff["modes"] = [sdcff["modes"][k] for k in order]
    cell = sdcff_cell(tmp_path, sdcff)
    for mode in sdcff["modes"]:
        arc = [t for t in cell.one("pin", "Q").all("timing") if t.get("when") == mode["when"]]
        assert libparse.numbers(arc[0].one("cell_rise").get("values")[0]) == mode["clock_to_q"]["cell_rise"]
        setup = [t for t in cell.one("pin", "D").all("timing")
                 if t.get("when") == mode["when"] and t.get("timing_type") == "setup_rising"]
        assert libparse.numbers(setup[0].one("rise_constraint").get("values")[0]) == mode["setup"]["rise"]


def test_sdcff_model(tmp_path, sdcff):
    text = verilog.module(sdcff_cell(tmp_path, sdcff), "lib/x.lib")
    assert "module limber_sdcff_1 (CLK, D, SDC, Q" in text and "input SDC;" in text
    assert "always @(posedge CLK)" in text and "IQ <= D;" in text
    slow, fast = sdcff["modes"][1]["clock_to_q"], sdcff["modes"][0]["clock_to_q"]
    assert (f"if (SDC) (posedge CLK => (Q +: D)) = ({slow['cell_rise'][2][2]:.4f}, "
            f"{slow['cell_fall'][2][2]:.4f});") in text
    assert (f"if (~SDC) (posedge CLK => (Q +: D)) = ({fast['cell_rise'][2][2]:.4f}, "
            f"{fast['cell_fall'][2][2]:.4f});") in text
    assert "$setuphold(posedge CLK &&& (~SDC), D, 0.0400, 0.0230);" in text
    assert "$setuphold(posedge CLK &&& (SDC), D, -0.0270, 0.0940);" in text
    assert "$width(posedge CLK &&& (SDC), 0.1580);" in text
    assert "$setuphold(posedge CLK, posedge SDC, -0.0125, 0.0712);" in text
    assert "negedge SDC" not in text


@pytest.mark.parametrize("change, message", [
    (lambda item: item.pop("mode_pin"), "no mode_pin"),
    (lambda item: item["mode_pin"].update(pin="SDX"), "not the mode pins"),
    (lambda item: item["mode_pin"].pop("edges"), "no 'edges'"),
    (lambda item: item["mode_pin"]["edges"].pop("fall"), "not rise and fall"),
    (lambda item: item["mode_pin"]["edges"]["rise"].update(hold_ns=None), "not both"),
    (lambda item: item["mode_pin"]["edges"]["rise"].update(hold_ns="0.07"), "no number"),
    (lambda item: item["mode_pin"]["energy"].pop("clock_1"), "no rise energy at clock_1"),
    (lambda item: item["mode_pin"]["energy"]["clock_0"].update(fall=[0.005] * 4), "no fall energy")])
def test_missing_or_garbled_mode_pin_fails(tmp_path, sdcff, change, message):
    change(sdcff)
    with pytest.raises(liberty.LibertyError, match=message):
        sdcff_cell(tmp_path, sdcff)


def test_mode_pin_setup_without_hold_fails_in_verilog(tmp_path, sdcff):
    cell = sdcff_cell(tmp_path, sdcff)
    pin = cell.one("pin", "SDC")
    pin.groups = [g for g in pin.groups if not (g.kind == "timing" and g.get("timing_type") == "hold_rising")]
    with pytest.raises(verilog.VerilogError, match="SDC rise lacks a setup or hold"):
        verilog.module(cell, "x.lib")


def test_mode_pin_check_on_another_clock_fails(tmp_path, sdcff):
    cell = sdcff_cell(tmp_path, sdcff)
    cell.one("pin", "SDC").all("timing")[0].attributes["related_pin"] = "D"
    with pytest.raises(verilog.VerilogError, match="setup_rising check on D"):
        verilog.module(cell, "x.lib")
