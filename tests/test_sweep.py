import tomllib
from pathlib import Path

import pytest

from limber import sweep

ROOT = Path(__file__).resolve().parents[1]
NFET = "sky130_fd_pr__nfet_01v8"


def device_lines(name):
    return [line for line in sweep.schematic(name).splitlines() if line.startswith("X")]


# SCHEMATICS
def test_schematic_single():
    assert device_lines("pc_nfet_min") == [f"XM1 D G S B {NFET} w=0.42 l=0.15"]


def test_schematic_fingers():
    assert device_lines("pc_nfet_f4") == [f"XM1 D G S B {NFET} w=0.65 l=0.15 m=4"]


def test_schematic_series():
    assert device_lines("pc_nfet_series") == [f"XM1 D G X B {NFET} w=0.65 l=0.15",
                                              f"XM2 X G S B {NFET} w=0.65 l=0.15"]


def test_schematic_shared():
    assert device_lines("pc_pfet_shared") == [
        "XM1 D G S B sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 m=2"]


def test_schematic_subckt_ports():
    lines = sweep.schematic("pc_hvt_l1000_c4").splitlines()
    assert lines[1] == ".subckt pc_hvt_l1000_c4 D G S B"
    assert lines[-1] == ".ends"


# LAYOUTS
@pytest.mark.parametrize("name", list(sweep.POINTS))
def test_layout_ports(name):
    assert sweep.layout(name).port_names() == ["D", "G", "S", "B"]


# BENCH
def test_bench_one_measure_per_point():
    lines = sweep.bench_deck().splitlines()
    assert sum(line.startswith('echo "ion_ratio = ') for line in lines) == len(sweep.POINTS)


def test_bench_file_matches_generator():
    assert (ROOT / "benches" / "pcell_fets.sp").read_text() == sweep.bench_deck()


def test_signoff_cells_match_points():
    config = tomllib.loads((ROOT / "signoff" / "pcells.toml").read_text())
    assert config["library"]["cells"] == list(sweep.POINTS)
