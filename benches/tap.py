"""Tie resistance of limber_tap_1 from the netlist that signoff extracts.

A 1 uA current is driven into VPB (VNB) with VPWR (VGND) held at 0 V, and the
node's voltage gives the resistance. A 1 Gohm guard to ground keeps an
unconnected port solvable, so an open tie reads 1e9 ohm instead of stopping
ngspice.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

TEST_CURRENT = 1e-6
GUARD = 1e9
TIES = (("VPWR", "VPB"), ("VGND", "VNB"))


def deck(header, netlist):
    lines = ["* limber_tap_1 tie resistance",
             f".include {header}",
             f".include {netlist}",
             "Xtap vpwr vgnd vpb vnb limber_tap_1",
             "Vpwr vpwr 0 0",
             "Vgnd vgnd 0 0"]
    for rail, well in TIES:
        node = well.lower()
        lines += [f"I{node} 0 {node} {TEST_CURRENT:g}", f"Rguard_{node} {node} 0 {GUARD:g}"]
    lines += [".control", "op"]
    for rail, well in TIES:
        node = well.lower()
        lines.append(f"echo \"tie_volts_{node} = $&v({node})\"")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text):
    volts = {}
    for well in ("vpb", "vnb"):
        found = re.findall(rf"^tie_volts_{well} = ([-+0-9.eE]+)\s*$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"ngspice printed {len(found)} values for {well}")
        volts[well] = float(found[0])
    return {well: v / TEST_CURRENT for well, v in volts.items()}


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    (work / "tap.sp").write_text(deck(header, netlist))
    run = subprocess.run(["ngspice", "-b", "tap.sp"], cwd=work, capture_output=True, text=True)
    (work / "tap.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit(f"ngspice exited with {run.returncode}; see tap.log")
    for well, ohms in parse(run.stdout).items():
        print(f"tie_resistance_ohm = {ohms:.6g}")


if __name__ == "__main__":
    main()
