"""limber_inv_1: one nfet and one pfet on a shared gate column."""

from .. import pcells
from .. import rules as r
from . import template

NAME = "limber_inv_1"
SITES = 3
NFET_W = 520
PFET_W = 720
FET_X = 350                         # diffusion's left edge, so the gate sits on track x = 0.69


def build():
    cell = template.frame(NAME, SITES)
    nfet, n = pcells.fet("nfet_01v8", NFET_W)
    pfet, p = pcells.fet("pfet_01v8", PFET_W)
    n_y = r.NFET_BOTTOM
    p_y = r.PFET_TOP - PFET_W
    cell.add(nfet, dx=FET_X, dy=n_y)
    cell.add(pfet, dx=FET_X, dy=p_y)

    # gate column and its contact in the poly band
    g0, _, g1, n_top = n["gates"][0]
    cell.rect("poly", FET_X + g0, n_y + n_top, FET_X + g1, p_y + p["gates"][0][1])
    contact_x = FET_X + n["strips"][0]["li"][0] + r.LICON // 2
    contact, pc = pcells.poly_contact(contact_x, r.POLY_BAND_Y, wide_x=True)
    cell.add(contact)

    # sources to the rails
    ns = n["strips"][0]["li"]
    ps = p["strips"][0]["li"]
    cell.rect("locali", FET_X + ns[0], 0, FET_X + ns[2], n_y + ns[3])
    cell.rect("locali", FET_X + ps[0], p_y + ps[1], FET_X + ps[2], r.CELL_HEIGHT)

    # output column
    nd = n["strips"][1]["li"]
    pd = p["strips"][1]["li"]
    cell.rect("locali", FET_X + nd[0], n_y + nd[1], FET_X + nd[2], p_y + pd[3])

    # pins on the middle track
    y = r.pin_tracks_y()[2]
    half = r.LI_WIDTH // 2
    a_x, y_x = r.pin_tracks_x(cell.width)[0], r.pin_tracks_x(cell.width)[2]
    cell.rect("locali", a_x - half, y - half, pc["li"][2], y + half)
    cell.rect("locali", FET_X + nd[0], y - half, y_x + half, y + half)
    template.pin(cell, "locali", a_x, y, "A", 1, "input")
    template.pin(cell, "locali", y_x, y, "Y", 2, "output")
    template.supply_labels(cell, 3)
    return cell
