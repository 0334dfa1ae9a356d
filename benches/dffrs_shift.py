"""Wrong Q samples of three limber_dffrs_1 in a shift chain with the clock 50 ps later at each stage.

The chain, pattern and samples are those of the sdc_shift bench, run once, as
the cell has no mode pin.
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
        results = shift.run_modes(header, netlist, "limber_dffrs_1", work, vdd,
                                  spiceinit=shift.bench_spiceinit())
    except sdc.BenchError as error:
        sys.exit(str(error))
    notes, figures = shift.report(results)
    for line in notes:
        print(line, file=sys.stderr)
    print("\n".join(figures))


if __name__ == "__main__":
    main()
