"""limber_dly4_1: four inverters in series, in two pairs that each share a rail strip."""

from .. import rules as r
from . import template
from .dff_1 import (CONTACT_Y, GATE, LOWER_CHANNEL, N_WALL_CUT, P_WALL_CUT, column,
                    diffusion_cut, gate_contact, li_column, li_run, rail_strip, wall)

NAME = "limber_dly4_1"
SITES = 7                           # six hold the diffusion, not the gate contacts
NFET_W = 520
PFET_W = 720

PAD = r.LICON // 2 + r.LICON_POLY_ENCLOSURE     # poly contact's half width along x
LI_HALF = r.LI_WIDTH // 2
EDGE = r.EDGE_KEEPOUT_DIFF

# The A contact's npc, grown 0.1 um round the cut, stays 0.135 um inside the cell
# (npc.2 against a mirrored neighbour).
A_CONTACT = 320

# The first stage's drain loops round the A contact and pin, so its upper run clears the pin.
UPPER_RUN = (r.pin_tracks_y()[2] + LI_HALF + r.LI_SPACE,
             r.pin_tracks_y()[2] + LI_HALF + r.LI_SPACE + r.LI_WIDTH)


def build():
    cell = template.frame(NAME, SITES)
    end = r.LI_ENCLOSURE_END
    contact_step = 2 * PAD + r.POLY_SPACE

    # FIRST PAIR
    first = EDGE
    drain1 = first + r.LICON_DIFF_ENCLOSURE
    x1 = drain1 + r.LICON + r.LICON_GATE_SPACE
    x2 = x1 + GATE + r.LICON + 2 * r.LICON_GATE_SPACE
    stage1_contact = x1 + GATE + r.POLY_SPACE + PAD
    drain2 = stage1_contact + LI_HALF + r.LI_SPACE      # clear of the stage1 column, a wider strip
    first_end = drain2 + r.LICON + r.LICON_DIFF_ENCLOSURE
    column(cell, x1, NFET_W, PFET_W)
    column(cell, x2, NFET_W, PFET_W)
    rail_strip(cell, x1 + GATE, x2)
    gate_contact(cell, A_CONTACT, along_x=True)
    gate_contact(cell, stage1_contact)

    # The first drain cannot cross the contact row beside the A contact, so its n and p cuts
    # run along the lower channel and the upper run to the stage1 contact, which joins them.
    diffusion_cut(cell, "ndiff", drain1, N_WALL_CUT)
    diffusion_cut(cell, "pdiff", drain1, P_WALL_CUT)
    cell.rect("locali", drain1, N_WALL_CUT - end, drain1 + r.LICON, LOWER_CHANNEL[1])
    cell.rect("locali", drain1, UPPER_RUN[0], drain1 + r.LICON, P_WALL_CUT + r.LICON + end)
    li_run(cell, drain1, stage1_contact + LI_HALF, LOWER_CHANNEL)
    li_run(cell, drain1, stage1_contact + LI_HALF, UPPER_RUN)
    li_column(cell, stage1_contact, LOWER_CHANNEL[0], UPPER_RUN[1])

    # SECOND PAIR
    # The stage2 contact sits over the diffusion break on the second drain's wall, and its
    # poly runs under the third drain's wall to the third gate.
    stage2_contact = stage1_contact + contact_step
    wall(cell, drain2)
    gate_contact(cell, stage2_contact)
    second = max(first_end + r.DIFF_SPACE,
                 stage2_contact + LI_HALF + r.LI_SPACE - r.LICON_DIFF_ENCLOSURE)
    drain3 = second + r.LICON_DIFF_ENCLOSURE
    x3 = drain3 + r.LICON + r.LICON_GATE_SPACE
    stage3_contact = x3 + GATE + r.POLY_SPACE + PAD
    drain4 = stage3_contact + LI_HALF + r.LI_SPACE      # clear of the stage3 column, a wider rail strip
    x4 = drain4 - r.LICON_GATE_SPACE - GATE
    second_end = drain4 + r.LICON + r.LICON_DIFF_ENCLOSURE
    column(cell, x3, NFET_W, PFET_W)
    column(cell, x4, NFET_W, PFET_W)
    rail_strip(cell, x3 + GATE, x4)
    half_gate = GATE // 2
    cell.rect("poly", stage2_contact, CONTACT_Y - half_gate, x3 + GATE, CONTACT_Y + half_gate)
    wall(cell, drain3)
    wall(cell, drain4)
    gate_contact(cell, stage3_contact)

    # third drain to the last gate
    li_run(cell, drain3, stage3_contact + LI_HALF, LOWER_CHANNEL)
    li_column(cell, stage3_contact, LOWER_CHANNEL[0], CONTACT_Y)

    # DIFFUSION
    for start, stop in ((first, first_end), (second, second_end)):
        cell.rect("ndiff", start, r.NFET_BOTTOM, stop, r.NFET_BOTTOM + NFET_W)
        cell.rect("pdiff", start, r.PFET_TOP - PFET_W, stop, r.PFET_TOP)

    # PINS
    y = r.pin_tracks_y()[2]
    xs = r.pin_tracks_x(cell.width)
    a_pin = xs[0]
    x_pin = min(x for x in xs if x - LI_HALF >= drain4)
    cell.rect("locali", a_pin - LI_HALF, y - LI_HALF, a_pin + LI_HALF, y + LI_HALF)
    cell.rect("locali", drain4, y - LI_HALF, x_pin + LI_HALF, y + LI_HALF)
    template.pin(cell, "locali", a_pin, y, "A", 1, "input")
    template.pin(cell, "locali", x_pin, y, "X", 2, "output")
    template.supply_labels(cell, 3)
    return cell
