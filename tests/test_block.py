import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

ONE_SHORT = (
    "violation type: Short\n"
    "\tsrcs: net:link[7] net:link[8]\n"
    "\tbbox = (5.2200, 6.2200) - (5.3600, 6.3600) on Layer met1\n"
)


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "block" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


drt_check = load("drt_check")
tap_distance = load("tap_distance")


def reports(tmp_path, count_text, report_text):
    count = tmp_path / "drt.count"
    report = tmp_path / "drt.rpt"
    if count_text is not None:
        count.write_text(count_text)
    if report_text is not None:
        report.write_text(report_text)
    return count, report


# DETAILED-ROUTING REPORT
def test_clean_route_passes(tmp_path):
    count, report = reports(tmp_path, "violations 0\n", "")
    assert drt_check.check(count, report) == 0
    assert drt_check.main(["drt_check.py", str(count), str(report)]) == 0


def test_one_violation_fails(tmp_path):
    count, report = reports(tmp_path, "violations 1\n", ONE_SHORT)
    assert drt_check.read_report(report) == ["Short"]
    with pytest.raises(drt_check.ReportError, match="1 detailed-routing violations"):
        drt_check.check(count, report)
    assert drt_check.main(["drt_check.py", str(count), str(report)]) == 1


@pytest.mark.parametrize("count_text, report_text, message", [
    (None, "", "no violation count"),
    ("violations 0\n", None, "no detailed-routing report"),
    ("", "", "does not read"),
    ("violations\n", "", "does not read"),
    ("violations -1\n", "", "does not read"),
    ("violations 0 1\n", "", "does not read"),
    ("errors 0\n", "", "does not read"),
    ("violations 0\n", "Segmentation fault\n", "not a violation record"),
    ("violations 0\n", "\tsrcs: net:A\n", "not a violation record"),
    ("violations 0\n", ONE_SHORT, "counted 0 violations and its report lists 1"),
    ("violations 1\n", "", "counted 1 violations and its report lists 0"),
])
def test_missing_or_garbled_fails(tmp_path, count_text, report_text, message):
    count, report = reports(tmp_path, count_text, report_text)
    with pytest.raises(drt_check.ReportError, match=message):
        drt_check.check(count, report)
    assert drt_check.main(["drt_check.py", str(count), str(report)]) == 1


def test_wrong_arguments_fail():
    assert drt_check.main(["drt_check.py"]) == 2


# TAP DISTANCE
@pytest.mark.parametrize("reach, distance", [
    (15000, 14),
    (15999, 14),
    (16000, 15),
    (2000, 1),
])
def test_tap_distance_stays_under_reach(reach, distance):
    assert tap_distance.tapcell_distance(reach) == distance
    assert distance * 1000 + tap_distance.MARGIN_NM <= reach


@pytest.mark.parametrize("reach", [1999, 0, -15000, 15000.0, "15000", None, True])
def test_tap_distance_refuses_bad_reach(reach):
    with pytest.raises(ValueError):
        tap_distance.tapcell_distance(reach)


def run_tap_distance(pdk_root):
    env = dict(os.environ, PDK_ROOT=str(pdk_root))
    return subprocess.run([sys.executable, str(ROOT / "block" / "tap_distance.py")],
                          env=env, capture_output=True, text=True, timeout=60)


def test_tap_distance_from_kit():
    result = run_tap_distance(os.environ.get("PDK_ROOT", "/opt/pdk"))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "14\n"


def test_tap_distance_fails_without_tech(tmp_path):
    result = run_tap_distance(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "tech file not found" in result.stderr
