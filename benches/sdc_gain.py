"""Clock-to-Q and least D-to-Q of limber_sdcff_1 at SDC = 0 and 1, with four cell D inputs on Q.

CLK and D are straight ramps of 0.15 ns from 20% to 80% of the supply, the
middle of the Liberty's slew index. The four load cells share CLK and SDC with
the cell under test. Delays are printed in ps for each data edge, and the
ratios take the worse edge.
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
    (work / "sdc_gain.sp").write_text(sdc.gain_deck(header, netlist))
    run = subprocess.run(["ngspice", "-b", "sdc_gain.sp"], cwd=work, capture_output=True, text=True)
    (work / "sdc_gain.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit(f"ngspice exited with {run.returncode}; see sdc_gain.log")
    raw = sdc.read_gain(run.stdout)
    ratios = sdc.gain_figures(raw)
    for name, seconds in raw.items():
        print(f"{name}_ps = {seconds * 1e12:.2f}")
    for name, value in ratios.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
