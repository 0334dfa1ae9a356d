"""Clock-to-Q and least D-to-Q of limber_sdcff_1 at SDC = 0 and 1, with four cell D inputs on Q.

CLK and D are straight ramps of 0.15 ns from 20% to 80% of the supply, the
middle of the Liberty's slew index. The four load cells share CLK and SDC with
the cell under test. Delays are printed in ps for each data edge, and the
ratios take the worse edge.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from limber import sdc  # noqa: E402


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        raw = sdc.run_gain(header, netlist, work)
    except sdc.BenchError as error:
        sys.exit(str(error))
    ratios = sdc.gain_figures(raw)
    for name, seconds in raw.items():
        print(f"{name}_ps = {seconds * 1e12:.2f}")
    for name, value in ratios.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
