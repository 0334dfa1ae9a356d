"""The limber row template: rails, wells, supply labels and the LEF properties of a cell."""

from .. import rules as r
from ..mag import Layout

WELL_OVERHANG = 190                 # n-well past the cell edge, so abutted wells merge


LEF_CLASSES = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}


class TemplateError(ValueError):
    pass


def implant_bands(kind):
    """(GDS implant, y0, y1) bands that limber.implants adds to a cell of this kind."""
    low, high = -r.EDGE_IMPLANT, r.CELL_HEIGHT + r.EDGE_IMPLANT
    if kind in ("logic", "fill"):
        return [("nsdm", low, r.LOGIC_NSDM_TOP), ("psdm", r.LOGIC_PSDM_BOTTOM, high)]
    if kind == "tap":
        return [("nsdm", low, r.EDGE_IMPLANT), ("psdm", r.EDGE_IMPLANT, r.TAP_PSDM_TOP),
                ("nsdm", r.TAP_NSDM_BOTTOM, r.CELL_HEIGHT - r.EDGE_IMPLANT),
                ("psdm", r.CELL_HEIGHT - r.EDGE_IMPLANT, high)]
    if kind == "none":
        return []
    raise TemplateError(f"unknown cell kind '{kind}' (logic, fill, tap or none)")


def frame(name, sites, kind="logic"):
    """An empty cell of the given number of sites with its rails and wells."""
    if not isinstance(sites, int) or sites < 1:
        raise TemplateError(f"{name}: sites = {sites!r} is not a positive count")
    width = sites * r.SITE_WIDTH
    cell = Layout(name)
    half = r.RAIL_WIDTH // 2
    li_half = r.LI_RAIL_WIDTH // 2
    for y in (0, r.CELL_HEIGHT):
        cell.rect("metal1", 0, y - half, width, y + half)
        cell.rect("locali", 0, y - li_half, width, y + li_half)
        for x in r.pin_tracks_x(width):
            cell.rect("viali", x - r.MCON // 2, y - li_half, x + r.MCON // 2, y + li_half)
    cell.rect("nwell", -WELL_OVERHANG, r.WELL_EDGE, width + WELL_OVERHANG,
              r.CELL_HEIGHT + WELL_OVERHANG)
    cell.rect("pwell", 0, 0, width, r.WELL_EDGE)
    cell.properties.update({
        "FIXED_BBOX": f"0 0 {width // r.GRID} {r.CELL_HEIGHT // r.GRID}",
        "LEFclass": LEF_CLASSES.get(kind, "CORE"),
        "LEFsite": r.SITE_NAME,
        "LEFsymmetry": "X Y",
    })
    cell.width = width
    cell.implants = implant_bands(kind)
    return cell


def supply_labels(cell, first_port):
    """VPWR, VGND, VPB and VNB as ports numbered from first_port, in that order."""
    width = cell.width
    half = r.RAIL_WIDTH // 2
    mid = r.MCON // 2
    x = r.TRACK_X_OFFSET
    cell.label("metal1", (0, r.CELL_HEIGHT - half, width, r.CELL_HEIGHT + half), "VPWR",
               port=first_port, direction="bidirectional", use="power", abutment=True)
    cell.label("metal1", (0, -half, width, half), "VGND",
               port=first_port + 1, direction="bidirectional", use="ground", abutment=True)
    cell.label("nwell", (x - mid, r.CELL_HEIGHT - mid, x + mid, r.CELL_HEIGHT + mid), "VPB",
               port=first_port + 2, direction="bidirectional", use="power")
    cell.label("pwell", (x - mid, 0, x + mid, 2 * mid), "VNB",
               port=first_port + 3, direction="bidirectional", use="ground")


def pin(cell, layer, x, y, text, port, direction):
    """A signal pin label, one li1 width square, centred on a routing track crossing."""
    if x not in r.pin_tracks_x(cell.width):
        raise TemplateError(f"{cell.name}: pin {text} at x = {x} is off the tracks")
    if y not in r.pin_tracks_y():
        raise TemplateError(f"{cell.name}: pin {text} at y = {y} is off the tracks")
    half = r.LI_WIDTH // 2
    box = (x - half, y - half, x + half, y + half)
    cell.label(layer, box, text, port=port, direction=direction)
    return box
