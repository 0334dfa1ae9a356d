"""Figures of limber_fill_1, which has no logic for signoff's logic and arcs checks to judge.

The filler must carry the n-well and both met1 rails from edge to edge, so that
a gap in a row keeps the well whole, and it must draw no current. The first
figure is read from the cell's GDS, the second from ngspice on the netlist that
signoff extracts.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from limber import rules as r  # noqa: E402
from limber.layouts import fill_1  # noqa: E402

CELL = fill_1.NAME
LAYERS = {"nwell": (64, 20), "met1": (68, 20)}


def required_boxes(width):
    """(layer, box in nm) that a filler of this width must cover."""
    half = r.RAIL_WIDTH // 2
    return [("nwell", (0, r.WELL_EDGE, width, r.CELL_HEIGHT)),
            ("met1", (0, -half, width, half)),
            ("met1", (0, r.CELL_HEIGHT - half, width, r.CELL_HEIGHT + half))]


def uncovered_um2(gds, width_nm, cell_name=CELL):
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"{gds} has no cell {cell_name}")
    step = layout.dbu * 1000
    missing = 0.0
    for layer, (x0, y0, x1, y1) in required_boxes(width_nm):
        drawn = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))
        want = kdb.Region(kdb.Box(round(x0 / step), round(y0 / step), round(x1 / step), round(y1 / step)))
        missing += (want - drawn).area() * layout.dbu ** 2
    return missing


def deck(header, netlist, vdd):
    return "\n".join([
        "* limber_fill_1 static supply current",
        f".include {header}",
        f".include {netlist}",
        f"Xfill vpwr vgnd vpb vnb {CELL}",
        f"Vpwr vpwr 0 {vdd}",
        "Vgnd vgnd 0 0",
        f"Vpb vpb 0 {vdd}",
        "Vnb vnb 0 0",
        ".control",
        "op",
        'echo "supply_amps = $&i(Vpwr) $&i(Vpb)"',
        ".endc",
        ".end"]) + "\n"


def parse(text):
    found = re.findall(r"^supply_amps = (\S+) (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"ngspice printed {len(found)} supply current lines")
    return sum(abs(float(value)) for value in found[0])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    (work / "fill.sp").write_text(deck(header, netlist, vdd))
    run = subprocess.run(["ngspice", "-b", "fill.sp"], cwd=work, capture_output=True, text=True)
    (work / "fill.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit(f"ngspice exited with {run.returncode}; see fill.log")
    print(f"uncovered_um2 = {uncovered_um2(Path('build/gds') / f'{CELL}.gds', fill_1.SITES * r.SITE_WIDTH):.6g}")
    print(f"supply_current_a = {parse(run.stdout):.6g}")


if __name__ == "__main__":
    main()
