"""Tie resistance of a tap cell, summed from its drawn contacts and li1.

This stands in for the tap bench while the extracted tap netlist leaves VPB and
VNB open. Each tie is the tap's licon cuts in parallel, the li1 strip from the
tap to the rail, and the rail's mcon cuts in parallel, with the largest
per-cut and sheet values among the extraction variants of the Magic tech file.
"""

import re
from pathlib import Path

from . import rules as r

TIES = {"VPB": ("nsubdiffcont", "nsc", r.CELL_HEIGHT), "VNB": ("psubdiffcont", "psc", 0)}


class TieError(ValueError):
    pass


def extraction_values(tech):
    """Largest milliohm value of each contact type and of li1 sheet resistance over the variants."""
    path = Path(tech)
    if not path.is_file():
        raise TieError(f"Magic tech file not found: {path}")
    text = path.read_text(errors="replace")
    start = re.search(r"^extract\s*$", text, re.M)
    if not start:
        raise TieError(f"{path} has no extract section")
    section = text[start.end():]
    end = re.search(r"^end\s*$", section, re.M)
    if not end:
        raise TieError(f"{path}: the extract section has no end")
    section = section[:end.start()]
    values = {}
    for types, value in re.findall(r"^\s*contact\s+(\S+)\s+(\d+)\s*$", section, re.M):
        for name in types.split(","):
            values[name] = max(values.get(name, 0), int(value))
    for value in re.findall(r"^\s*resist\s+\(allli\)/locali\s+(\d+)\s*$", section, re.M):
        values["locali"] = max(values.get("locali", 0), int(value))
    missing = {"nsc", "psc", "mcon", "locali"} - set(values)
    if missing:
        raise TieError(f"{path}: no extraction value for {', '.join(sorted(missing))}")
    return {name: value / 1000 for name, value in values.items()}


def _cuts(box, size, space):
    per = lambda length: max(0, (length + space) // (size + space))
    return per(box[2] - box[0]) * per(box[3] - box[1])


def _touches(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def tie_resistance(layout, tech=None):
    """{well port: ohm} for each tie of a tap cell's generated layout."""
    values = extraction_values(tech or r.tech_file())
    result = {}
    for well, (layer, kind, rail_y) in TIES.items():
        taps = layout.rects.get(layer, [])
        cuts = sum(_cuts(box, r.LICON, r.LICON_SPACE) for box in taps)
        if cuts == 0:
            raise TieError(f"{layout.name}: no {layer} cut for {well}")
        rail = [box for box in layout.rects.get("viali", []) if box[1] <= rail_y <= box[3]]
        mcons = sum(_cuts(box, r.MCON, r.MCON_SPACE) for box in rail)
        if mcons == 0:
            raise TieError(f"{layout.name}: no mcon on the rail at y = {rail_y}")
        tap_box = (min(b[0] for b in taps), min(b[1] for b in taps),
                   max(b[2] for b in taps), max(b[3] for b in taps))
        strips = [box for box in layout.rects.get("locali", [])
                  if _touches(box, tap_box) and box[1] <= rail_y <= box[3]]
        if not strips:
            raise TieError(f"{layout.name}: no li1 strip joins the {well} tap to its rail")
        strip = max(strips, key=lambda box: box[2] - box[0])
        gap = tap_box[1] - r.LI_RAIL_WIDTH // 2 if rail_y == 0 else rail_y - r.LI_RAIL_WIDTH // 2 - tap_box[3]
        squares = max(0, gap) / (strip[2] - strip[0])
        result[well] = (values[kind] / cuts + values["locali"] * squares + values["mcon"] / mcons)
    return result
