"""Builds the layout views: .mag from the generators, then GDS and LEF from Magic.

    python3 -m limber.build cells [CELL ...]     build/mag, build/gds, build/lef
    python3 -m limber.build pcells               build/pcells (.mag and schematics)
    python3 -m limber.build site                 build/lef/limber_site.lef
    python3 -m limber.build bench                benches/pcell_fets.sp
    python3 -m limber.build drc CELL ...         Magic's full-rule count, while a generator is written
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import implants, layouts, mag, magic, sweep
from . import rules as r

BUILD = Path("build")


def site_lef():
    width = r.SITE_WIDTH / 1000
    height = r.CELL_HEIGHT / 1000
    return (f"VERSION 5.7 ;\n"
            f"SITE {r.SITE_NAME}\n"
            f"  CLASS CORE ;\n"
            f"  SYMMETRY {r.SITE_SYMMETRY} ;\n"
            f"  SIZE {width:.3f} BY {height:.3f} ;\n"
            f"END {r.SITE_NAME}\n\n"
            f"END LIBRARY\n")


def build_site(build=BUILD):
    path = build / "lef" / f"{r.SITE_NAME}.lef"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(site_lef())
    return path


def build_cell(name, build=BUILD):
    if name not in layouts.GENERATORS:
        raise SystemExit(f"no generator for cell '{name}' (known: {', '.join(layouts.GENERATORS)})")
    mag_dir = build / "mag"
    cell = layouts.GENERATORS[name]()
    mag.write_mag(cell, mag_dir / f"{name}.mag")
    gds = build / "gds" / f"{name}.gds"
    magic.write_views(name, mag_dir, gds_path=gds, lef_path=build / "lef" / f"{name}.lef",
                      cwd=build / "run" / "magic" / name)
    implants.add_bands(gds, name, cell.width, cell.implants)
    return name


def build_cells(names=None, build=BUILD, workers=2):
    names = names or list(layouts.GENERATORS)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda n: build_cell(n, build), names))


def build_pcells(build=BUILD):
    out = build / "pcells"
    for name in sweep.POINTS:
        mag.write_mag(sweep.layout(name), out / f"{name}.mag")
        (out / f"{name}.spice").write_text(sweep.schematic(name))
    return list(sweep.POINTS)


def main(argv):
    if not argv:
        raise SystemExit(__doc__)
    what, rest = argv[0], argv[1:]
    if what == "cells":
        for name in build_cells(rest or None):
            print(f"built {name}")
    elif what == "pcells":
        print(f"built {len(build_pcells())} PCell sweep points")
    elif what == "site":
        print(f"wrote {build_site()}")
    elif what == "drc":
        for name in rest:
            build_cell(name)
            count, reasons = magic.drc_count(name, BUILD / "mag", cwd=BUILD / "run" / "drc" / name)
            print(f"{name}: {count} Magic DRC errors")
            for reason in reasons:
                print(f"  {reason}")
    elif what == "bench":
        path = Path(rest[0] if rest else "benches/pcell_fets.sp")
        path.write_text(sweep.bench_deck())
        print(f"wrote {path}")
    else:
        raise SystemExit(__doc__)


if __name__ == "__main__":
    main(sys.argv[1:])
