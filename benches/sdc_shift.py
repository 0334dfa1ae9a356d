"""Wrong Q samples of three limber_sdcff_1 in a shift chain with the clock 50 ps later at each stage.

Each Q drives the next D by a plain wire, and a fourth cell loads the last Q.
Stage 1's D shifts in a fixed 12-bit pattern at mid-period, so only stages 2
and 3 see data launched by a clock edge that is early for them. The chain runs
once with SDC held at 0 and once at 1. Q is read 0.1 ns before each rising
edge of its own clock, and a sample is wrong when it is not the pattern bit of
its stage or is more than 10% of the supply from a rail.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from limber import sdc, shift  # noqa: E402


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        results = shift.run_modes(header, netlist, "limber_sdcff_1", work, vdd, shift.SDC_MODES,
                                  spiceinit=shift.bench_spiceinit())
    except sdc.BenchError as error:
        sys.exit(str(error))
    notes, figures = shift.report(results)
    for line in notes:
        print(line, file=sys.stderr)
    print("\n".join(figures))


if __name__ == "__main__":
    main()
