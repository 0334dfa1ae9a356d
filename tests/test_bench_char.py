import json

import pytest

from limber.char import bench


def write_result(folder, cell, corner, profile, cpu_s):
    path = folder / cell / f"{corner}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    trials = sum(entry["trials"] for entry in profile.values())
    path.write_text(json.dumps({"run": {"trials": trials, "cpu_s": cpu_s, "profile": profile}}))


def test_profiles_and_rows(tmp_path):
    write_result(tmp_path, "limber_dff_1", "tt_025C_1v80",
                 {"setup": {"trials": 16, "cpu_s": 10.0}, "hold": {"trials": 32, "cpu_s": 20.0}}, 31.5)
    write_result(tmp_path, "limber_dff_1", "ff_n40C_1v95", {"setup": {"trials": 1, "cpu_s": 1.0}}, 1.0)
    profiles = bench.load_profiles(tmp_path)
    assert list(profiles) == [("limber_dff_1", "tt_025C_1v80")]
    before = {("limber_dff_1", "tt_025C_1v80"): {"trials": 96, "cpu_s": 61.0,
                                                 "profile": {"setup": {"trials": 48, "cpu_s": 30.0},
                                                             "hold": {"trials": 48, "cpu_s": 30.0}}}}
    rows = bench.rows(profiles, before)
    assert rows[0] == ("limber_dff_1", "tt_025C_1v80", "setup", "16", "10.0", "48", "30.0")
    assert rows[-2] == ("limber_dff_1", "tt_025C_1v80", "other", "", "1.5", "", "1.0")
    assert rows[-1] == ("limber_dff_1", "tt_025C_1v80", "total", "48", "31.5", "96", "61.0")


def test_a_cell_new_since_the_record_has_no_before(tmp_path):
    write_result(tmp_path, "limber_inv_1", "tt_025C_1v80", {"leakage": {"trials": 2, "cpu_s": 0.1}}, 0.2)
    rows = bench.rows(bench.load_profiles(tmp_path), {})
    assert rows[0][-2:] == ("-", "-") and rows[-1][-2:] == ("-", "-")


def test_record_reads_back(tmp_path):
    write_result(tmp_path, "limber_dff_1", "tt_025C_1v80", {"setup": {"trials": 16, "cpu_s": 10.0}}, 11.0)
    path = tmp_path / "before.json"
    path.write_text(json.dumps(bench.record(bench.load_profiles(tmp_path), "at abc1234")))
    before, made = bench.load_before(path)
    assert made == "at abc1234" and before[("limber_dff_1", "tt_025C_1v80")]["cpu_s"] == 11.0


def test_missing_results_fail(tmp_path):
    with pytest.raises(bench.BenchError, match="no characterisation results"):
        bench.load_profiles(tmp_path)
    with pytest.raises(bench.BenchError, match="no earlier figures"):
        bench.load_before(tmp_path / "none.json")


@pytest.mark.parametrize("run", [
    {"trials": 1, "cpu_s": 1.0},
    {"trials": 1, "cpu_s": 1.0, "profile": {"sorting": {"trials": 1, "cpu_s": 1.0}}},
    {"trials": 1, "cpu_s": 1.0, "profile": {"setup": {"trials": 1}}},
    {"trials": "x", "cpu_s": 1.0, "profile": {}}])
def test_garbled_profile_fails(tmp_path, run):
    path = tmp_path / "limber_dff_1" / "tt_025C_1v80.json"
    path.parent.mkdir()
    path.write_text(json.dumps({"run": run}))
    with pytest.raises(bench.BenchError):
        bench.load_profiles(tmp_path)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "before.json"
    path.write_text('{"runs": [{"cell": "limber_dff_1"}]}')
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.load_before(path)
