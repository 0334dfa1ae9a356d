import importlib.util
import tomllib
from pathlib import Path

import pytest

from limber import layouts, tie
from limber.mag import Layout

ROOT = Path(__file__).resolve().parents[1]


def tap_limit():
    limits = tomllib.loads((ROOT / "signoff/limber.limits.toml").read_text())
    rows = [row for row in limits["spec"] if row["name"] == "tap_tie"]
    assert len(rows) == 1
    return rows[0]["max"]


def fake_tech(tmp_path, nsc=280000, psc=840000, mcon=23000, li=17000, drop=None):
    lines = ["tech", "end", "extract", " style ngspice", f" resist (allli)/locali {li}",
             f" contact ndc,nsc {nsc}", f" contact pdc,psc {psc}", f" contact mcon {mcon}", "end"]
    if drop:
        lines = [line for line in lines if drop not in line]
    path = tmp_path / "fake.tech"
    path.write_text("\n".join(lines) + "\n")
    return path


def small_tap(cuts_n=1, cuts_p=2):
    cell = Layout("t")
    for i in range(cuts_n):
        cell.rect("nsubdiffcont", 340 * i, 1800, 340 * i + 170, 1970)
    for i in range(cuts_p):
        cell.rect("psubdiffcont", 340 * i, 400, 340 * i + 170, 570)
    cell.rect("locali", 0, -85, 1000, 2465)     # one strip reaching both rails
    cell.rect("viali", 145, -85, 315, 85)
    cell.rect("viali", 145, 2295, 315, 2465)
    return cell


# STAND-IN FOR THE TAP BENCH
def test_drawn_tap_meets_the_specification_limit():
    ohms = tie.tie_resistance(layouts.GENERATORS["limber_tap_1"]())
    limit = tap_limit()
    assert set(ohms) == {"VPB", "VNB"}
    for well, value in ohms.items():
        assert 0 < value < limit, f"{well} tie {value:.0f} ohm over {limit}"


def test_hand_calculation(tmp_path):
    # VNB: two p-tap cuts in parallel, 0.315 um of a 1 um li1 strip, one mcon
    tech = fake_tech(tmp_path)
    ohms = tie.tie_resistance(small_tap(), tech)
    assert ohms["VNB"] == pytest.approx(840 / 2 + 17 * 0.315 + 23, rel=1e-9)
    assert ohms["VPB"] == pytest.approx(280 + 17 * (2380 - 85 - 1970) / 1000 + 23, rel=1e-9)


def test_largest_variant_is_taken_in_either_order(tmp_path):
    first = tmp_path / "a.tech"
    second = tmp_path / "b.tech"
    body = "extract\n style ngspice\n resist (allli)/locali {li1}\n contact pdc,psc {p1}\n" \
           "variants (x)\n resist (allli)/locali {li2}\n contact pdc,psc {p2}\n" \
           " contact ndc,nsc 1000\n contact mcon 1000\nend\n"
    first.write_text(body.format(li1=12800, p1=585000, li2=17000, p2=840000))
    second.write_text(body.format(li1=17000, p1=840000, li2=12800, p2=585000))
    for path in (first, second):
        values = tie.extraction_values(path)
        assert values["psc"] == 840 and values["locali"] == 17


def test_limit_just_past(tmp_path):
    # one p-tap cut at a per-cut value that lands the tie just over the limit
    limit = tap_limit()
    tech = fake_tech(tmp_path, psc=round((limit - 23 - 17 * 0.315 + 1) * 1000))
    assert tie.tie_resistance(small_tap(cuts_p=1), tech)["VNB"] > limit
    tech = fake_tech(tmp_path, psc=round((limit - 23 - 17 * 0.315 - 1) * 1000))
    assert tie.tie_resistance(small_tap(cuts_p=1), tech)["VNB"] < limit


# MISSING OR GARBLED INPUT
@pytest.mark.parametrize("drop", ["nsc", "psc", "mcon", "locali"])
def test_tech_without_a_value_fails(tmp_path, drop):
    with pytest.raises(tie.TieError):
        tie.extraction_values(fake_tech(tmp_path, drop=drop))


def test_missing_tech_file_fails(tmp_path):
    with pytest.raises(tie.TieError):
        tie.extraction_values(tmp_path / "none.tech")


def test_tech_without_extract_section_fails(tmp_path):
    path = tmp_path / "x.tech"
    path.write_text("tech\nend\n")
    with pytest.raises(tie.TieError):
        tie.extraction_values(path)


def test_extract_section_without_end_fails(tmp_path):
    path = tmp_path / "x.tech"
    path.write_text("extract\n contact ndc,nsc 1000\n contact pdc,psc 1000\n contact mcon 1\n")
    with pytest.raises(tie.TieError):
        tie.extraction_values(path)


def test_tap_without_cuts_or_mcons_fails(tmp_path):
    tech = fake_tech(tmp_path)
    with pytest.raises(tie.TieError):
        tie.tie_resistance(small_tap(cuts_p=0), tech)
    cell = small_tap()
    cell.rects["viali"] = cell.rects["viali"][1:]
    with pytest.raises(tie.TieError):
        tie.tie_resistance(cell, tech)


# TAP BENCH OUTPUT
def load_bench():
    spec = importlib.util.spec_from_file_location("tap_bench", ROOT / "benches/tap.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_reads_both_ties():
    bench = load_bench()
    ohms = bench.parse("tie_volts_vpb = 1.08e-04\ntie_volts_vnb = 2.95e-04\n")
    assert ohms == pytest.approx({"vpb": 108.0, "vnb": 295.0})


@pytest.mark.parametrize("text", ["", "tie_volts_vpb = 1e-4\n", "tie_volts_vpb = x\ntie_volts_vnb = 1e-4\n",
                                  "tie_volts_vpb = 1e-4\ntie_volts_vpb = 1e-4\ntie_volts_vnb = 1e-4\n"])
def test_bench_refuses_garbled_output(text):
    with pytest.raises(ValueError):
        load_bench().parse(text)
