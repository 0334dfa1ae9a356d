"""python3 -m limber.char.bench [--results DIR] [--before FILE] [--record FILE]"""

import argparse
import json
import os
import sys
from pathlib import Path

from . import corners, engine

BEFORE = Path("doc/bench_char_before.json")
KINDS = ["delay and slew tables", "energy and capacitance", "capacitance", "leakage", "setup", "hold",
         "pulse width", "mode pin scan"]


class BenchError(RuntimeError):
    pass


def load_profiles(results, cells=None, corner_names=None):
    """{(cell, corner): {"trials", "cpu_s", "profile"}} from the characteriser's JSON files."""
    results = Path(results)
    corner_names = corner_names or [corner.name for corner in corners.ci_pair()]
    found = {}
    for path in sorted(results.glob("*/*.json")):
        cell, corner = path.parent.name, path.stem
        if corner not in corner_names or (cells and cell not in cells):
            continue
        try:
            run = json.loads(path.read_text())["run"]
            entry = {"trials": int(run["trials"]), "cpu_s": float(run["cpu_s"]), "profile": run["profile"]}
            for kind, figures in entry["profile"].items():
                if kind not in KINDS or set(figures) != {"trials", "cpu_s"}:
                    raise BenchError(f"{path}: unknown profile entry {kind}: {figures}")
        except (KeyError, TypeError, ValueError) as error:
            raise BenchError(f"{path}: no run profile ({error})") from None
        found[(cell, corner)] = entry
    if not found:
        raise BenchError(f"no characterisation results for {', '.join(corner_names)} in {results}")
    return found


def load_before(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no earlier figures in {path}")
    try:
        record = json.loads(path.read_text())
        return {(entry["cell"], entry["corner"]): entry for entry in record["runs"]}, record["made"]
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{path}: garbled ({error})") from None


def record(profiles, made):
    runs = [{"cell": cell, "corner": corner, **entry} for (cell, corner), entry in sorted(profiles.items())]
    return {"generator": "python3 -m limber.char.bench --record", "made": made, "runs": runs}


def rows(profiles, before):
    """Table rows: cell, corner, kind, trials, CPU-s, and the same before, '-' where there is none."""
    lines = []
    for (cell, corner), entry in sorted(profiles.items()):
        earlier = before.get((cell, corner), {})
        kinds = [kind for kind in KINDS if kind in entry["profile"] or kind in earlier.get("profile", {})]
        for kind in kinds:
            now, then = entry["profile"].get(kind), earlier.get("profile", {}).get(kind)
            lines.append((cell, corner, kind, *figures(now), *figures(then)))
        analysed = sum(figure["cpu_s"] for figure in entry["profile"].values())
        lines.append((cell, corner, "other", "", f"{entry['cpu_s'] - analysed:.1f}", "",
                      f"{earlier['cpu_s'] - sum(f['cpu_s'] for f in earlier['profile'].values()):.1f}"
                      if earlier else "-"))
        lines.append((cell, corner, "total", *figures(entry), *figures(earlier or None)))
    return lines


def figures(entry):
    if entry is None:
        return "-", "-"
    return str(entry["trials"]), f"{entry['cpu_s']:.1f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m limber.char.bench")
    parser.add_argument("--results", default=str(engine.CHAR), help="folder of the characteriser's JSON files")
    parser.add_argument("--before", default=str(BEFORE))
    parser.add_argument("--record", help="write these profiles to FILE as the figures to compare with")
    parser.add_argument("--made", default="", help="with --record: the commit and command that made them")
    args = parser.parse_args(argv)
    try:
        profiles = load_profiles(args.results)
        if args.record:
            if not args.made:
                sys.exit("--record needs --made")
            Path(args.record).write_text(json.dumps(record(profiles, args.made), indent=1) + "\n")
            return
        before, made = load_before(args.before)
    except BenchError as error:
        sys.exit(str(error))
    print(f"cores: {len(os.sched_getaffinity(0))}")
    print(f"before: {made}")
    header = ("cell", "corner", "kind", "trials", "CPU-s", "before", "CPU-s")
    table = [header] + rows(profiles, before)
    widths = [max(len(str(line[k])) for line in table) for k in range(len(header))]
    for line in table:
        print("  ".join(str(value).ljust(width) if k < 3 else str(value).rjust(width)
                        for k, (value, width) in enumerate(zip(line, widths))))


if __name__ == "__main__":
    main()
