"""Corrupted Q samples of limber_sdcff_1 while SDC toggles with the clock running.

The cell is wired with D = !Q through a kit-device inverter, so that every
rising edge changes Q. SDC rises and falls at 16 even phases of the 2 ns
period and in 10 ps steps from 0.3 ns before to 0.3 ns after each CLK edge,
two changes a cycle and half a period apart. Q and D are read 0.35 ns before
each rising edge, and a sample is corrupt when Q is not the D read one cycle
earlier or either is more than 10% of the supply from a rail.
"""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from limber import sdc  # noqa: E402


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    changes = sdc.toggle_changes()
    text, cycles = sdc.toggle_deck(header, netlist, changes)
    (work / "sdc_toggle.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "sdc_toggle.sp"], cwd=work, capture_output=True, text=True)
    (work / "sdc_toggle.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit(f"ngspice exited with {run.returncode}; see sdc_toggle.log")
    q, d = sdc.read_samples(run.stdout, cycles)
    bad = sdc.corrupt_samples(q, d, vdd)
    labels = {}
    for change in changes:
        labels.setdefault(change.cycle, []).append(f"{change.label}, SDC to {change.level}")
    for k in bad:
        cycle = sdc.cycle_of_sample(k)
        found = "; ".join(labels.get(cycle, ["no SDC change in that cycle"]))
        print(f"# corrupt before edge {cycle + 1}: {found}", file=sys.stderr)
    print(f"changes = {len(changes)}")
    print(f"samples = {len(q) - 1}")
    print(f"corrupt_samples = {len(bad)}")


if __name__ == "__main__":
    main()
