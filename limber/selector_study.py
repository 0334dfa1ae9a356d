"""Schematic-level choice of the clock selector's guard in limber_sdcff_1.

    python3 -m limber.selector_study [--jobs N]     writes doc/datasheet/selector.json

Two ways of keeping the selector from switching between unequal inputs are run
on the schematic: a free-running clk_d (cells/limber_sdcff_1.spice as built)
and an SDC latched while CLK is high, with clk_d = NAND(clk_e, latched SDC)
resting high. The second is made from the first by replacing its SDC
complement and delayed-clock blocks, so the two share every other device.
"""

import argparse
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import sdc
from .char import corners, describe, engine, sequential

SCHEMATIC = Path("cells/limber_sdcff_1.spice")
OUT = Path("doc/datasheet/selector.json")
WORK = Path("build/study")
TEMPERATURES = (-40, 25, 125)
ENERGY_SLEW_NS = 0.04
ENERGY_LOAD_PF = 0.007071
INPUTS = ("cells/limber_sdcff_1.spice", "limber/sdc.py", "limber/selector_study.py", "limber/char/sequential.py")

LATCHED_BLOCK = """* SDC LATCH, OPEN WHILE CLK IS HIGH
XEN clk_e CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XEP clk_e CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XLTN SDC CLK sdc_l VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XLTP SDC clk_e sdc_l VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XLIN sdc_b sdc_l VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XLIP sdc_b sdc_l VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XLKN1 sdc_l clk_e latch_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XLKN2 latch_n sdc_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XLKP1 sdc_l CLK latch_p VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XLKP2 latch_p sdc_b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* DELAYED CLOCK, RESTING HIGH WHILE THE LATCHED SDC IS LOW
XFN clk_d clk_e nand_n VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XFN2 nand_n sdc_l VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XFP clk_d clk_e VPWR VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15
XFP2 clk_d sdc_l VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

"""


class StudyError(RuntimeError):
    pass


def latched_variant(text):
    """The schematic with SDC latched while CLK is high; the selector and tri-state take the latched SDC."""
    start = text.find("* SDC COMPLEMENT")
    end = text.find("* SELECTOR")
    if start < 0 or end < start:
        raise StudyError("the schematic has no SDC COMPLEMENT block ahead of its SELECTOR block")
    variant = text[:start] + LATCHED_BLOCK + text[end:]
    for device in ("XSP0", "XSN1", "XGN1"):
        lines = [line for line in variant.splitlines() if line.split()[:1] == [device]]
        if len(lines) != 1 or " SDC " not in lines[0]:
            raise StudyError(f"{device} is not one device gated by SDC")
        variant = variant.replace(lines[0], lines[0].replace(" SDC ", " sdc_l ", 1))
    return variant


def schematics(folder):
    text = SCHEMATIC.read_text()
    paths = {}
    for option, body in (("free_running", text), ("latched", latched_variant(text))):
        path = Path(folder) / option / "limber_sdcff_1.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(body)
        paths[option] = path
    return paths


def toggle(option, netlist, corner, folder):
    run_folder = Path(folder) / option / f"toggle_{corner.name}_{corner.temp:g}"
    run_folder.mkdir(parents=True, exist_ok=True)
    header = run_folder / "header.spice"
    header.write_text("\n".join(corners.header(corner)) + "\n")
    changes = sdc.toggle_changes()
    text, cycles = sdc.toggle_deck(header.resolve(), Path(netlist).resolve(), changes)
    (run_folder / "sdc_toggle.sp").write_text(text)
    (run_folder / ".spiceinit").write_text(engine.SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "sdc_toggle.sp"], cwd=run_folder, capture_output=True, text=True)
    (run_folder / "sdc_toggle.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StudyError(f"ngspice exited with {done.returncode} in {run_folder}")
    q, d = sdc.read_samples(done.stdout, cycles)
    return len(sdc.corrupt_samples(q, d, corner.vdd))


def energies(option, netlist, corner, folder):
    cell = describe.load()["limber_sdcff_1"]
    out = {}
    for level in (0, 1):
        result = sequential.cycle_energies(cell, corner, ENERGY_SLEW_NS, ENERGY_SLEW_NS, ENERGY_LOAD_PF,
                                           modes={"SDC": level}, extracted=Path(netlist).parent,
                                           out=Path(folder) / option / "energy")
        out[f"sdc{level}"] = {name: round(value * 1e3, 3) for name, value in result.items()}
    return {name.replace("_pj", "_fj"): {key: value[name] for key, value in out.items()}
            for name in ("still_pj", "toggle_pj")}


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--", *INPUTS], capture_output=True, text=True)
    if done.returncode != 0:
        raise StudyError("not in a git checkout")
    return done.stdout.strip() + (" with local changes" if dirty.stdout.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m limber.selector_study")
    parser.add_argument("--jobs", type=int, default=engine.workers())
    args = parser.parse_args(argv)
    paths = schematics(WORK)
    points = [corners.Corner(f"{corner.name}_at_{temp}C", corner.process, corner.vdd, temp)
              for corner in corners.ci_pair() for temp in TEMPERATURES]
    jobs = [(option, path, corner) for option, path in paths.items() for corner in points]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        counts = list(pool.map(lambda job: toggle(*job, WORK), jobs))
        power = list(pool.map(lambda job: energies(*job, WORK),
                              [(option, path, corner) for option, path in paths.items()
                               for corner in corners.ci_pair()]))
    result = {"run": f"python3 -m limber.selector_study at {commit()}", "options": {}}
    for option in paths:
        result["options"][option] = {"corrupt_samples": {}, "energy_fj": {}}
    for (option, _, corner), count in zip(jobs, counts):
        result["options"][option]["corrupt_samples"][corner.name] = count
    for (option, corner), value in zip([(o, c) for o in paths for c in corners.ci_pair()], power):
        result["options"][option]["energy_fj"][corner.name] = value
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text(json.dumps(result, indent=1) + "\n")
    print(json.dumps(result, indent=1))


if __name__ == "__main__":
    sys.exit(main())
