"""limber_tap_1: ties VPB to VPWR and VNB to VGND for tapless rows."""

from .. import pcells
from .. import rules as r
from . import template

NAME = "limber_tap_1"
SITES = 3                           # three p-tap contacts keep the tie under 500 ohm


def build():
    cell = template.frame(NAME, SITES, kind="tap")
    width = cell.width - 2 * r.EDGE_KEEPOUT_DIFF
    x = r.EDGE_KEEPOUT_DIFF

    # substrate tap on VGND
    ptap, p = pcells.tap("substrate", width)
    cell.add(ptap, dx=x, dy=r.PTAP_BOTTOM)
    li = p["li"]
    cell.rect("locali", x + li[0], 0, x + li[2], r.PTAP_BOTTOM + li[3])

    # well tap on VPWR
    ntap, n = pcells.tap("well", width)
    n_y = r.NTAP_TOP - n["height"]
    cell.add(ntap, dx=x, dy=n_y)
    li = n["li"]
    cell.rect("locali", x + li[0], n_y + li[1], x + li[2], r.CELL_HEIGHT)

    if r.PTAP_BOTTOM + p["height"] > r.PTAP_TOP or n_y < r.NTAP_BOTTOM:
        raise template.TemplateError(f"{NAME}: a tap leaves its implant band")

    template.supply_labels(cell, 1)
    return cell
