"""python3 -m limber.char [--corner NAME]... [--jobs N] [--kit] [CELL ...]"""

import argparse
import sys
import time

from . import corners, describe, engine

KIT_DESCRIPTIONS = describe.DESCRIPTIONS.with_name("kit_cells.toml")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m limber.char")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--corner", action="append", help="a corner of the limits file (default: all)")
    parser.add_argument("--jobs", type=int, help="parallel ngspice runs (default: one a core)")
    parser.add_argument("--kit", action="store_true", help="the kit's cells, into build/char/kit")
    args = parser.parse_args(argv)
    descriptions = KIT_DESCRIPTIONS if args.kit else describe.DESCRIPTIONS
    known = describe.load(descriptions)
    names = args.cells or list(known)
    unknown = [name for name in names if name not in known]
    if unknown:
        sys.exit(f"no description for {', '.join(unknown)} in {descriptions}")
    corner_list = [corners.find(name) for name in args.corner] if args.corner else corners.ci_pair()
    jobs = args.jobs or engine.workers()
    options = {"out": engine.CHAR / "kit"} if args.kit else {}
    start = time.monotonic()
    results = engine.characterise_all([known[name] for name in names], corner_list, jobs=jobs, **options)
    wall = time.monotonic() - start
    for result in results:
        run = result["run"]
        print(f"{result['cell']:<26} {result['corner']['name']:<14} {run['trials']:>4} trials "
              f"{run['cpu_s']:>7.1f} CPU-s {run['wall_s']:>7.1f} s")
    print(f"{len(results)} runs on {jobs} workers ({engine.workers()} cores) in {wall:.1f} s")


if __name__ == "__main__":
    main()
