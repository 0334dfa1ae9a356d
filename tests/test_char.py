import pytest

from limber.char import boolean, corners, describe, engine, waves

VDD = 1.8


# FUNCTIONS
@pytest.mark.parametrize("text, values, expected", [
    ("!A", {"A": 0}, True), ("(A&B)|C", {"A": 1, "B": 0, "C": 0}, False),
    ("A^B", {"A": 1, "B": 1}, False), ("(A0&!S)|(A1&S)", {"A0": 0, "A1": 1, "S": 1}, True),
    ("A'", {"A": 1}, False), ("A*B+C", {"A": 1, "B": 1, "C": 0}, True)])
def test_function_values(text, values, expected):
    assert boolean.evaluate(boolean.parse(text), values) is expected


@pytest.mark.parametrize("text", ["", "A&", "(A", "A)", "A $ B", "!"])
def test_garbled_function_fails(text):
    with pytest.raises(boolean.FunctionError):
        boolean.parse(text)


def test_function_needs_every_pin():
    with pytest.raises(boolean.FunctionError, match="no value for pin B"):
        boolean.evaluate(boolean.parse("A&B"), {"A": 1})


def test_function_to_verilog_and_condition():
    assert boolean.to_verilog(boolean.parse("!(A&B)")) == "~(A & B)"
    assert boolean.condition({"A": 1, "B": 0}) == "A&!B"


# DESCRIPTIONS AND ARCS
def test_inverter_arc():
    cell = describe.make_cell("inv", {"inputs": ["A"], "outputs": {"Y": "!A"}, "max_load_pf": 0.1})
    assert [(a.pin, a.output, a.sense, a.when) for a in cell.arcs] == [("A", "Y", "negative_unate", {})]


def test_mux_select_splits_by_condition():
    cell = describe.make_cell("mux", {"inputs": ["A0", "A1", "S"], "outputs": {"X": "(A0&!S)|(A1&S)"},
                                      "max_load_pf": 0.1})
    select = [a for a in cell.arcs if a.pin == "S"]
    assert {(a.sense, tuple(sorted(a.when.items()))) for a in select} == {
        ("positive_unate", (("A0", 0), ("A1", 1))), ("negative_unate", (("A0", 1), ("A1", 0)))}
    data = [a for a in cell.arcs if a.pin == "A0"][0]
    assert data.sense == "positive_unate" and data.when == {} and len(data.side_states) == 2


@pytest.mark.parametrize("entry, message", [
    ({"inputs": ["A"], "outputs": {"Y": "!A"}}, "max_load_pf"),
    ({"inputs": ["A"], "outputs": {"Y": "!B"}, "max_load_pf": 0.1}, "unknown pins"),
    ({"inputs": ["A"], "outputs": {"Y": "!A"}, "max_load_pf": -1}, "not a load"),
    ({"inputs": ["VPWR"], "outputs": {"Y": "!VPWR"}, "max_load_pf": 0.1}, "clash"),
    ({"inputs": ["A"], "outputs": {"Y": "!A"}, "max_load_pf": 0.1, "colour": 1}, "unknown keys"),
    ({"inputs": ["A"], "outputs": {"Y": "!(A"}, "max_load_pf": 0.1}, "Y")])
def test_bad_description_fails(entry, message):
    with pytest.raises(describe.DescriptionError, match=message):
        describe.make_cell("bad", entry)


def test_descriptions_file(tmp_path):
    assert "limber_inv_1" in describe.load()
    with pytest.raises(describe.DescriptionError, match="no cell descriptions"):
        describe.load(tmp_path / "none.toml")
    garbled = tmp_path / "cells.toml"
    garbled.write_text("[limber_inv_1\ninputs = 3\n")
    with pytest.raises(describe.DescriptionError):
        describe.load(garbled)


# WAVEFORMS
def ramp_waves(out_from, out_to, t_out=3e-10, out_ramp=1e-10):
    """A rising input at 1 ns to 1.1 ns and an output ramp between two levels."""
    time = [k * 1e-11 for k in range(301)]
    v_in = [min(max((t - 1e-10) / 1e-10, 0), 1) * VDD for t in time]
    v_out = [out_from + (out_to - out_from) * min(max((t - t_out) / out_ramp, 0), 1) for t in time]
    return waves.Waves(time, {"v(a)": v_in, "v(y)": v_out})


def test_crossing_interpolates():
    time, values = [0.0, 1.0, 2.0], [0.0, 1.0, 2.0]
    assert waves.crossing(time, values, 0.25, "rise") == pytest.approx(0.25)
    assert waves.crossing(time, [2.0, 1.0, 0.0], 0.5, "fall") == pytest.approx(1.5)


def test_never_crossing_fails():
    with pytest.raises(waves.WaveError, match="never rises"):
        waves.crossing([0.0, 1.0], [0.0, 0.4], 0.5, "rise")
    with pytest.raises(waves.WaveError, match="never falls"):
        waves.crossing([0.0, 1.0], [0.0, 1.0], 0.5, "fall")


def test_transition_delay_and_slew():
    result = waves.transition(ramp_waves(VDD, 0.0), "A", "Y", "rise", "fall", VDD, engine.THRESHOLDS)
    assert result["delay"] == pytest.approx(3.5e-10 - 1.5e-10)
    assert result["slew"] == pytest.approx(0.6e-10)


def test_wrong_edge_fails():
    # the output rises while a fall is expected
    with pytest.raises(waves.WaveError, match="starts at"):
        waves.transition(ramp_waves(0.0, VDD), "A", "Y", "rise", "fall", VDD, engine.THRESHOLDS)
    # the input is taken on the wrong edge
    with pytest.raises(waves.WaveError, match="not after a fall edge"):
        waves.transition(ramp_waves(VDD, 0.0), "A", "Y", "fall", "fall", VDD, engine.THRESHOLDS)


def test_unsettled_output_fails():
    data = ramp_waves(VDD, 0.0, t_out=2.5e-9, out_ramp=1e-9)
    with pytest.raises(waves.WaveError, match="not settled"):
        waves.transition(data, "A", "Y", "rise", "fall", VDD, engine.THRESHOLDS)


@pytest.mark.parametrize("share, settled", [(0.049, True), (0.051, False)])
def test_settle_limit(share, settled):
    # the output stops a share of VDD short of its rail, either side of the 5% limit
    data = ramp_waves(VDD, share * VDD)
    if settled:
        waves.transition(data, "A", "Y", "rise", "fall", VDD, engine.THRESHOLDS)
    else:
        with pytest.raises(waves.WaveError, match="not settled"):
            waves.transition(data, "A", "Y", "rise", "fall", VDD, engine.THRESHOLDS)


def test_integral_and_window():
    time, values = [0.0, 1.0, 2.0], [0.0, 2.0, 2.0]
    assert waves.integral(time, values) == pytest.approx(3.0)
    assert waves.integral(time, values, 0.5, 1.5) == pytest.approx(0.75 + 1.0)
    with pytest.raises(waves.WaveError, match="outside"):
        waves.integral(time, values, 0.0, 3.0)


def test_read_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(a) i(vvpwr)\n 0 0 -1e-6\n 1e-9 1.8 -1e-6\n")
    data = waves.read(path)
    assert data.time == [0.0, 1e-9] and data["i(vvpwr)"] == [-1e-6, -1e-6]
    assert waves.supply_energy(data, ["vvpwr"], VDD) == pytest.approx(1.8e-15)


@pytest.mark.parametrize("text, message", [
    (" time v(a)\n 0 0\n", "fewer than two"),
    (" v(a) time\n 0 0\n 1 1\n", "not time"),
    (" time v(a)\n 0 0\n 1\n", "fields"),
    (" time v(a)\n 0 0\n 1 x\n", "not a number"),
    (" time v(a)\n 1 0\n 0 1\n", "does not increase")])
def test_garbled_wrdata_fails(tmp_path, text, message):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(waves.WaveError, match=message):
        waves.read(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(waves.WaveError, match="no waveform file"):
        waves.read(tmp_path / "none.txt")


# TABLES
def test_worst_takes_the_larger_in_either_order():
    low = [[1.0, 5.0], [3.0, 0.5]]
    high = [[2.0, 4.0], [3.5, 0.4]]
    expected = [[2.0, 5.0], [3.5, 0.5]]
    assert engine.worst([low, high]) == expected
    assert engine.worst([high, low]) == expected


def test_load_index_and_ramp():
    loads = engine.load_index(0.1)
    assert loads[0] == engine.LOAD_FIRST_PF and loads[-1] == pytest.approx(0.1)
    assert all(b / a == pytest.approx(loads[1] / loads[0], rel=1e-3) for a, b in zip(loads, loads[1:]))
    assert engine.ramp_seconds(0.06) == pytest.approx(1e-10)
    with pytest.raises(engine.CharError):
        engine.load_index(0.0001)


# NGSPICE OUTPUT
SOURCES = ["vvpwr", "vvgnd", "va"]


def test_leakage_lines():
    text = "junk\nleakage 0 -1e-12 1e-12 0\nleakage 1 -2E-10 2E-10 -1e-15\n"
    states = engine.parse_leakage(text, 2, SOURCES)
    assert states[1]["vvpwr"] == -2e-10
    assert engine.leakage_power(states[1], {"vvpwr": 1.8, "vvgnd": 0, "va": 1.8}) == pytest.approx(3.6e-10 + 1.8e-15)


@pytest.mark.parametrize("text", [
    "", "leakage 0 -1e-12 1e-12 0\n", "leakage 0 -1e-12 1e-12\nleakage 1 0 0 0\n",
    "leakage 0 x 1e-12 0\nleakage 1 0 0 0\n", "leakage 0 0 0 0\nleakage 0 0 0 0\n"])
def test_garbled_leakage_fails(text):
    with pytest.raises(engine.CharError):
        engine.parse_leakage(text, 2, SOURCES)


def test_analysis_seconds_from_running_totals():
    text = ("Total analysis time (seconds) = 0.5\njunk\nTotal analysis time (seconds) = 1.25\n"
            "Total analysis time (seconds) = 1.25\n")
    assert engine.analysis_seconds(text, 3) == pytest.approx([0.5, 0.75, 0.0])


@pytest.mark.parametrize("text, message", [
    ("Total analysis time (seconds) = 0.5\n", "printed 1 analysis times for 2"),
    ("Total analysis time (seconds) = 0.5\nTotal analysis time (seconds) = 0.4\n", "runs from 0.5 to 0.4"),
    ("Total analysis time (seconds) = 0.5\nTotal analysis time (seconds) = x\n", "garbled"),
    ("Total analysis time (seconds) = nan\nTotal analysis time (seconds) = 1\n", "runs from"),
    ("", "printed 0 analysis times")])
def test_garbled_analysis_seconds_fail(text, message):
    with pytest.raises(engine.CharError, match=message):
        engine.analysis_seconds(text, 2)


def test_profile_adds_by_kind():
    profile = engine.tally({}, "setup", 0.5)
    engine.tally(profile, "hold", 0.25)
    engine.tally(profile, "setup", 0.125, 2)
    assert engine.rounded(profile) == {"setup": {"trials": 3, "cpu_s": 0.62}, "hold": {"trials": 1, "cpu_s": 0.25}}


# NETLIST# NETLIST
def test_netlist_ports(tmp_path):
    path = tmp_path / "inv.spice"
    path.write_text(".subckt limber_inv_1 A Y VPWR VGND VPB VNB\nX0 Y A VPWR VPB p\n.ends limber_inv_1\n")
    assert engine.netlist_ports(path, "limber_inv_1") == ["A", "Y", "VPWR", "VGND", "VPB", "VNB"]


@pytest.mark.parametrize("text, message", [
    (".subckt other A Y\n.ends\n", "no subcircuit"),
    (".subckt limber_inv_1 A Y VPWR VGND VPB VNB\nX0 Y A\n", "no .ends"),
    (".subckt limber_inv_1 A Y w=1\n.ends\n", "parameters")])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "inv.spice"
    path.write_text(text)
    with pytest.raises(engine.CharError, match=message):
        engine.netlist_ports(path, "limber_inv_1")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(engine.CharError, match="signoff extract"):
        engine.netlist_ports(tmp_path / "none.spice", "limber_inv_1")


def test_netlist_with_other_ports_fails(tmp_path):
    (tmp_path / "limber_inv_1.spice").write_text(".subckt limber_inv_1 A Z VPWR VGND VPB VNB\n.ends\n")
    cell = describe.load()["limber_inv_1"]
    with pytest.raises(engine.CharError, match="differ"):
        engine.characterise(cell, corners.ci_pair()[0], extracted=tmp_path, out=tmp_path / "char")


def test_ngspice_error_in_log_fails(tmp_path):
    deck = tmp_path / "char.sp"
    deck.write_text("* broken\nx1 a b nosuchcell\n.end\n")
    with pytest.raises(engine.CharError, match="ngspice"):
        engine.run_ngspice(deck)


# CORNERS
def test_ci_pair_and_model_sections(tmp_path):
    names = [corner.name for corner in corners.ci_pair()]
    assert names == ["tt_025C_1v80", "ss_n40C_1v62"]
    library = tmp_path / "models.lib"
    library.write_text(".lib tt\n.param a=1\n.include x/y.spice\n.endl tt\n.lib ss\n.include z.spice\n.endl ss\n")
    assert corners.model_includes("tt", library) == [".param a=1", f".include {tmp_path}/x/y.spice"]
    with pytest.raises(corners.CornerError, match="no section 'ff'"):
        corners.model_includes("ff", library)


def test_corner_limits_garbled(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "x"\nprocess = "tt"\n')
    with pytest.raises(corners.CornerError, match="no 'vdd'"):
        corners.ci_pair(path)
    path.write_text('[[corner]]\nname = "x"\nprocess = "nokit"\nvdd = 1\ntemp = 1\n')
    with pytest.raises(corners.CornerError, match="unknown process"):
        corners.ci_pair(path)
