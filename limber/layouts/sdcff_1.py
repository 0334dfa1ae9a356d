"""limber_sdcff_1: limber_dff_1's latches with the master's true clock on an SDC selector."""

from .. import pcells
from .. import rules as r
from . import dff_1 as d
from . import template
from .dff_1 import (CLK_TRACK, CLKB_TRACK, CONTACT_Y, GATE, MCON_PAD, N_RAIL_CUT, N_WALL_CUT, NFET_Y,
                    P_RAIL_CUT, P_WALL_CUT, PFET_TOP, POLY_DIFF_SPACE, W_NOUT, W_POUT, W_SMALL,
                    WIDE_DIFF_CLEAR, bus, bus_tap, column, diffusion_cut, latches, li_column, nfet,
                    pfet, rail_strip, wall)

NAME = "limber_sdcff_1"
SITES = 37

W_SELECT_N = 520                    # selector, slave clock gate, clock inverter
W_SELECT_P = 720
W_MASTER = (520, 720)               # master inverter
W_SLAVE_PASS = 520                  # slave pass nfet

LI_HALF = r.LI_WIDTH // 2
PAD = r.LICON // 2 + r.LICON_POLY_ENCLOSURE             # poly contact, short side
PAD_LONG = r.LICON // 2 + r.LICON_POLY_ENCLOSURE_END    # poly contact, long side
CONTACTED = r.LICON + 2 * r.LICON_GATE_SPACE            # gate to gate across a contacted strip
TIE_STAGGER = 150                   # between the two tie contacts' poly, corner to corner
SMALL_DIFF_REACH = 165              # a low contact's cut to a 0.42 um nfet's diffusion, along x
SDC_TAP_OFFSET = 350                # SDC bus tap right of its contact, clear of the SDC pin's via
END = r.LICON_GATE_SPACE + r.LICON + r.LICON_DIFF_ENCLOSURE     # gate edge to diffusion end
WALL_TOP = P_WALL_CUT + r.LICON + r.LI_ENCLOSURE_END
WALL_BOTTOM = N_WALL_CUT - r.LI_ENCLOSURE_END
ORIGIN = 1050

# POLY LINES BETWEEN THE ROWS
# SDC and its complements run in poly between the rows, each a poly-to-diffusion space from the
# nearest diffusion. Beside the 0.42 um devices of the gated inverter and its SDC inverter they
# sit nearer the rails than beside the wider selector.
SMALL_LOW = (NFET_Y + W_SMALL + POLY_DIFF_SPACE, NFET_Y + W_SMALL + POLY_DIFF_SPACE + GATE)
SMALL_HIGH = (PFET_TOP - W_SMALL - POLY_DIFF_SPACE - GATE, PFET_TOP - W_SMALL - POLY_DIFF_SPACE)
WIDE_LOW = (NFET_Y + W_SELECT_N + POLY_DIFF_SPACE, NFET_Y + W_SELECT_N + POLY_DIFF_SPACE + GATE)
WIDE_HIGH = (PFET_TOP - W_SELECT_P - POLY_DIFF_SPACE - GATE, PFET_TOP - W_SELECT_P - POLY_DIFF_SPACE)

# Q runs in li over the pfets, clear of a pin on the middle track
UPPER_RUN = (r.pin_tracks_y()[2] + LI_HALF + r.LI_SPACE,
             r.pin_tracks_y()[2] + LI_HALF + r.LI_SPACE + r.LI_WIDTH)

# MET2
# The master's true clock rides met2 from the selector to the cell's left end, under the pin
# row of D, and the complement clock rides met2 from the clock inverter back over the output
# stage. Both drop to met1 only where one of the two bus tracks is free.
CLKM_M2_Y = 450                     # low enough to pass under the clock inverter's via on the clock track
M2_WIDTH = 140                      # met2.1
CLKB_M2_Y = CLKB_TRACK


def snap(value):
    return value // r.GRID * r.GRID


def contact(cell, x, y, wide_x=True, li_along_x=False):
    shape, boxes = pcells.poly_contact(x, y, wide_x=wide_x, li_along_x=li_along_x)
    cell.add(shape)
    return boxes


def via1(cell, x, y):
    """A via1 area on met1 at (x, y), met1 and met2 reaching their end enclosure along x.

    Along y the pads stay within the reach of the track they sit on, so that the tracks either
    side are left to the router.
    """
    half = r.VIA1 // 2 + r.VIA1_M1_ENCLOSURE
    extra = r.VIA1_M1_ENCLOSURE_END - r.VIA1_M1_ENCLOSURE
    cell.rect("via1", x - half, y - half, x + half, y + half)
    cell.rect("metal1", x - half - extra, y - half, x + half + extra, y + half)
    cell.rect("metal2", x - half - extra, y - half, x + half + extra, y + half)


def metal2(cell, x0, y0, x1, y1):
    """A met2 wire of the least width from one via1 centre to another."""
    half = M2_WIDTH // 2
    cell.rect("metal2", min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def build():
    cell = template.frame(NAME, SITES)
    ys = r.pin_tracks_y()
    xs = r.pin_tracks_x(cell.width)
    half_gate = GATE // 2

    # LATCHES
    latch = latches(cell, ORIGIN, master_inverter=W_MASTER, slave_pass_n=W_SLAVE_PASS, keeper_cut=True)

    # MASTER CLOCK AT THE LEFT END
    # clk_m arrives on met2 and drops to the clock track, which reaches the master's two clk_m
    # contacts: the pass pfet's by li down the left end, the keeper nfet's by its own tap.
    land = xs[0]
    cell.rect("locali", land - LI_HALF, ys[0] - LI_HALF, latch.clk_master_p + LI_HALF, CONTACT_Y)
    bus_tap(cell, land, CLK_TRACK)
    via1(cell, land, CLK_TRACK)
    li_column(cell, latch.clk_master_n, CLK_TRACK - r.MCON // 2, CONTACT_Y)
    bus_tap(cell, latch.clk_master_n, CLK_TRACK)
    bus(cell, land, latch.clk_master_n, CLK_TRACK)

    # LATCH COMPLEMENT CLOCK TAPS
    high = CLKB_TRACK + r.MCON // 2
    for x in (latch.clkb_master, latch.clkb_slave_p, latch.clkb_slave_n):
        li_column(cell, x, CONTACT_Y, high)
        bus_tap(cell, x, CLKB_TRACK)

    # SLAVE CLOCK TAPS
    # The keeper cut's contact takes clk_s through an mcon on its own li and a met1 drop to
    # the clock track, past the master's clk_m tap.
    li_column(cell, latch.clk_slave_n, CLK_TRACK - r.MCON // 2, CONTACT_Y)
    bus_tap(cell, latch.clk_slave_n, CLK_TRACK)
    bus_tap(cell, latch.keeper_cut, CONTACT_Y)
    cell.rect("metal1", latch.keeper_cut - MCON_PAD, CLK_TRACK, latch.keeper_cut + MCON_PAD, CONTACT_Y)

    # OUTPUT AND GATED OUTPUT INVERTERS
    # The gated inverter is narrower than the output inverter, so its slave gate keeps the wide
    # diffusion's step a clearance away.
    start = latch.first_end + r.DIFF_SPACE
    q_li = start + r.LICON_DIFF_ENCLOSURE
    x_o = q_li + r.LICON + r.LICON_GATE_SPACE
    x_g2 = x_o + GATE + r.SD_EXTENSION + WIDE_DIFF_CLEAR
    x_g1 = x_g2 + GATE + r.UNCONTACTED_GATE_SPACE
    g_cut = x_g1 + GATE + r.LICON_GATE_SPACE
    g_end = g_cut + r.LICON + r.LICON_DIFF_ENCLOSURE
    wall(cell, q_li)
    column(cell, x_o, nw=W_NOUT, pw=W_POUT)
    rail_strip(cell, x_o + GATE, x_g2)
    column(cell, x_g2)
    nfet(cell, x_g1, top_cap=False)
    pfet(cell, x_g1, bottom_cap=False)
    cell.rect("ndiff", start, NFET_Y, x_o + GATE + r.SD_EXTENSION, NFET_Y + W_NOUT)
    cell.rect("pdiff", start, PFET_TOP - W_POUT, x_o + GATE + r.SD_EXTENSION, PFET_TOP)
    cell.rect("ndiff", start, NFET_Y, g_end, NFET_Y + W_SMALL)
    cell.rect("pdiff", start, PFET_TOP - W_SMALL, g_end, PFET_TOP)

    # slave poly under the SB and Q walls to both slave gates
    cell.rect("poly", latch.s_contact, CONTACT_Y - half_gate, x_g2 + GATE, CONTACT_Y + half_gate)

    # Q runs from the output wall over the gates to the enable pfet's drain. The enable nfet's
    # drain has a cut and li of its own, joined to Q by the strap above it.
    cell.rect("locali", q_li, UPPER_RUN[0], g_cut + r.LICON, UPPER_RUN[1])
    diffusion_cut(cell, "pdiff", g_cut, P_WALL_CUT)
    cell.rect("locali", g_cut, UPPER_RUN[0], g_cut + r.LICON, WALL_TOP)
    diffusion_cut(cell, "ndiff", g_cut, N_WALL_CUT)
    cell.rect("locali", g_cut, WALL_BOTTOM, g_cut + r.LICON, N_WALL_CUT + r.LICON + r.LI_ENCLOSURE_END)
    cell.rect("locali", g_cut, N_WALL_CUT, g_cut + r.LICON, UPPER_RUN[0])     # enable strap

    # SDC INVERTER OF THE GATED INVERTER
    # Its gate takes SDC from the SDC bus and sends it down the low poly line to the enable
    # nfet. Its drain goes left in li to a contact over the break, whose poly climbs to the
    # high line and the enable pfet.
    bq_x = g_cut + r.LICON + r.LI_SPACE + LI_HALF
    bq_y = snap(CONTACT_Y + 200)
    hq_cut = max(g_end + r.DIFF_SPACE + r.LICON_DIFF_ENCLOSURE,
                 bq_x + PAD_LONG + r.POLY_SPACE - r.LICON_GATE_SPACE - r.LICON)
    h_start = hq_cut - r.LICON_DIFF_ENCLOSURE
    x_h = hq_cut + r.LICON + r.LICON_GATE_SPACE
    wall(cell, hq_cut)
    column(cell, x_h)
    h_rail = rail_strip(cell, x_h + GATE, x_h + GATE + CONTACTED)
    h_end = h_rail[1] - r.LI_ENCLOSURE_END + r.LICON_DIFF_ENCLOSURE
    cell.rect("ndiff", h_start, NFET_Y, h_end, NFET_Y + W_SMALL)
    cell.rect("pdiff", h_start, PFET_TOP - W_SMALL, h_end, PFET_TOP)
    cell.rect("poly", x_g1, NFET_Y + W_SMALL, x_g1 + GATE, SMALL_LOW[1])
    cell.rect("poly", x_g1, SMALL_LOW[0], x_h + GATE, SMALL_LOW[1])
    cell.rect("poly", x_g1, SMALL_HIGH[0], x_g1 + GATE, PFET_TOP - W_SMALL)
    bq = contact(cell, bq_x, bq_y, li_along_x=False)
    cell.rect("poly", x_g1, SMALL_HIGH[0], bq["poly"][2], SMALL_HIGH[1])
    cell.rect("poly", bq["poly"][0], bq["poly"][3], bq["poly"][2], SMALL_HIGH[1])
    cell.rect("locali", bq["li"][0], bq["li"][1], hq_cut + r.LICON, bq["li"][3])

    # The gate's SDC contact sits past the rail strip, reached in poly under it, so that its li
    # climbs to the SDC bus clear of the drain wall.
    h_contact = h_rail[1] + r.LI_SPACE + LI_HALF
    contact(cell, h_contact, CONTACT_Y, wide_x=False)
    cell.rect("poly", x_h, CONTACT_Y - half_gate, h_contact, CONTACT_Y + half_gate)
    li_column(cell, h_contact, CONTACT_Y, CLKB_TRACK + r.MCON // 2)
    bus_tap(cell, h_contact, CLKB_TRACK)

    # SLAVE CLOCK GATE, ALWAYS ON
    # Its nfet gate is tied to VPWR and its pfet gate to VGND. Both gates jog left over the
    # break before it, the nfet's low to a contact whose li climbs to VPWR, the pfet's high to
    # a contact further left whose li drops to VGND, so that the two ties cross only li over poly.
    low_tie_y = WIDE_HIGH[0] - r.POLY_SPACE - PAD
    high_tie_y = (WIDE_HIGH[0] + WIDE_HIGH[1]) // 2
    x_b = snap(h_contact + PAD + r.POLY_SPACE + PAD_LONG)
    x_a = x_b + 2 * PAD_LONG + TIE_STAGGER
    w_cut = x_a + LI_HALF + r.POLYCONT_DIFF_SPACE + r.LICON_DIFF_ENCLOSURE
    w_start = w_cut - r.LICON_DIFF_ENCLOSURE
    x_w = w_cut + r.LICON + r.LICON_GATE_SPACE
    wc_cut = x_w + GATE + r.LICON_GATE_SPACE
    w_end = wc_cut + r.LICON + r.LICON_DIFF_ENCLOSURE
    wall(cell, w_cut)
    wall(cell, wc_cut)
    nfet(cell, x_w, W_SELECT_N, top_cap=False)
    pfet(cell, x_w, W_SELECT_P, bottom_cap=False)
    cell.rect("ndiff", w_start, NFET_Y, w_end, NFET_Y + W_SELECT_N)
    cell.rect("pdiff", w_start, PFET_TOP - W_SELECT_P, w_end, PFET_TOP)
    tie_n = contact(cell, x_a, low_tie_y, li_along_x=False)
    cell.rect("poly", x_w, NFET_Y + W_SELECT_N, x_w + GATE, WIDE_LOW[1])
    cell.rect("poly", tie_n["poly"][0], WIDE_LOW[0], x_w + GATE, WIDE_LOW[1])
    cell.rect("locali", x_a - LI_HALF, tie_n["li"][1], x_a + LI_HALF, r.CELL_HEIGHT)
    tie_p = contact(cell, x_b, high_tie_y, li_along_x=False)
    cell.rect("poly", x_w, WIDE_HIGH[0], x_w + GATE, PFET_TOP - W_SELECT_P)
    cell.rect("poly", tie_p["poly"][0], WIDE_HIGH[0], x_w + GATE, WIDE_HIGH[1])
    cell.rect("locali", x_b - LI_HALF, 0, x_b + LI_HALF, tie_p["li"][3])

    # CLOCK INVERTER, ITS GATE A BRIDGE FOR CLK
    # The gate's poly runs on under the rail strip to a contact on the slave clock gate's CLK
    # drain, and under the clk_b drain to a contact on the selector's CLK drain.
    link_l = snap(max(wc_cut + r.LICON + r.LI_SPACE - LI_HALF, x_w + GATE + r.POLY_SPACE + PAD))
    k_start = w_end + r.DIFF_SPACE
    k_cut = k_start + r.LICON_DIFF_ENCLOSURE
    x_k = k_cut + r.LICON + r.LICON_GATE_SPACE
    kb_cut = x_k + GATE + r.LICON_GATE_SPACE
    k_end = kb_cut + r.LICON + r.LICON_DIFF_ENCLOSURE
    rail_strip(cell, x_k - CONTACTED, x_k)
    column(cell, x_k, nw=W_SELECT_N, pw=W_SELECT_P)
    wall(cell, kb_cut)
    cell.rect("ndiff", k_start, NFET_Y, k_end, NFET_Y + W_SELECT_N)
    cell.rect("pdiff", k_start, PFET_TOP - W_SELECT_P, k_end, PFET_TOP)
    link_r = kb_cut + r.LICON + r.LI_SPACE + LI_HALF
    for x in (link_l, link_r):
        contact(cell, x, CONTACT_Y, wide_x=False)
    cell.rect("poly", link_l, CONTACT_Y - half_gate, link_r, CONTACT_Y + half_gate)
    cell.rect("locali", wc_cut, CONTACT_Y - PAD_LONG, link_l + LI_HALF, CONTACT_Y + PAD_LONG)

    # SELECTOR, CLK SIDE
    s0_start = max(k_end + r.DIFF_SPACE, link_r + PAD + r.POLY_SPACE - r.LICON_GATE_SPACE - r.LICON
                   - r.LICON_DIFF_ENCLOSURE)
    s0_cut = s0_start + r.LICON_DIFF_ENCLOSURE
    x_s0 = s0_cut + r.LICON + r.LICON_GATE_SPACE
    m_cut = x_s0 + GATE + r.LICON_GATE_SPACE
    s0_end = m_cut + r.LICON + r.LICON_DIFF_ENCLOSURE
    wall(cell, s0_cut)
    wall(cell, m_cut)
    nfet(cell, x_s0, W_SELECT_N, top_cap=False)
    pfet(cell, x_s0, W_SELECT_P, bottom_cap=False)
    cell.rect("ndiff", s0_start, NFET_Y, s0_end, NFET_Y + W_SELECT_N)
    cell.rect("pdiff", s0_start, PFET_TOP - W_SELECT_P, s0_end, PFET_TOP)
    cell.rect("locali", link_r - LI_HALF, CONTACT_Y - PAD_LONG, s0_cut + r.LICON, CONTACT_Y + PAD_LONG)

    # SDC INVERTER OF THE SELECTOR
    # SDC leaves its gate high to the left and low to the right, sdc_b leaves its drain low to
    # the left over the gate in li and high to the right, so that the two pass gates take them
    # the opposite way up. Both contacts to the left sit over the break, one above the other.
    side_x = snap(max(s0_end + r.POLYCONT_DIFF_SPACE + LI_HALF, s0_end + r.POLYCONT_PDIFF_SPACE + LI_HALF))
    low_y = WIDE_HIGH[0] - r.POLY_SPACE - PAD - 2 * r.GRID
    high_y = low_y + 2 * PAD + r.POLY_SPACE
    i_start = side_x + LI_HALF + SMALL_DIFF_REACH
    i_cut = i_start + r.LICON_DIFF_ENCLOSURE
    x_i = i_cut + r.LICON + r.LICON_GATE_SPACE
    ib_cut = x_i + GATE + r.LICON_GATE_SPACE
    i_end = ib_cut + r.LICON + r.LICON_DIFF_ENCLOSURE
    rail_strip(cell, x_i - CONTACTED, x_i)
    column(cell, x_i)
    wall(cell, ib_cut)
    cell.rect("ndiff", i_start, NFET_Y, i_end, NFET_Y + W_SMALL)
    cell.rect("pdiff", i_start, PFET_TOP - W_SMALL, i_end, PFET_TOP)
    sb_low = contact(cell, side_x, low_y, li_along_x=True)
    cell.rect("poly", x_s0, NFET_Y + W_SELECT_N, x_s0 + GATE, WIDE_LOW[1])
    cell.rect("poly", x_s0, WIDE_LOW[0], sb_low["poly"][2], WIDE_LOW[1])
    cell.rect("locali", sb_low["li"][0], sb_low["li"][1], ib_cut + r.LICON, sb_low["li"][3])
    sdc_high = contact(cell, side_x, high_y, wide_x=True)
    cell.rect("poly", x_s0, WIDE_HIGH[0], x_s0 + GATE, PFET_TOP - W_SELECT_P)
    cell.rect("poly", x_s0, WIDE_HIGH[0], x_i + GATE, WIDE_HIGH[1])
    # The SDC bus taps the contact's li a pitch to the right, to keep its pad off the SDC pin's via.
    sdc_tap = side_x + SDC_TAP_OFFSET
    cell.rect("locali", side_x - LI_HALF, high_y, side_x + LI_HALF, d.UPPER_CHANNEL[1])
    cell.rect("locali", side_x - LI_HALF, d.UPPER_CHANNEL[0], sdc_tap + LI_HALF, d.UPPER_CHANNEL[1])
    li_column(cell, sdc_tap, d.UPPER_CHANNEL[0], CLKB_TRACK + r.MCON // 2)
    bus_tap(cell, sdc_tap, CLKB_TRACK)

    # SELECTOR, CLK_D SIDE
    sb_high_x = snap(ib_cut + r.LICON + r.LI_SPACE + PAD_LONG)
    sb_high_y = high_y
    s1_start = sb_high_x + LI_HALF + r.POLYCONT_PDIFF_SPACE
    s1_cut = s1_start + r.LICON_DIFF_ENCLOSURE
    x_s1 = s1_cut + r.LICON + r.LICON_GATE_SPACE
    d_cut = x_s1 + GATE + r.LICON_GATE_SPACE
    wall(cell, s1_cut)
    wall(cell, d_cut)
    nfet(cell, x_s1, W_SELECT_N, top_cap=False)
    pfet(cell, x_s1, W_SELECT_P, bottom_cap=False)
    sb_high = contact(cell, sb_high_x, sb_high_y, li_along_x=True)
    cell.rect("locali", ib_cut, sb_high["li"][1], sb_high["li"][2], sb_high["li"][3])
    cell.rect("poly", sb_high["poly"][0], WIDE_HIGH[0], x_s1 + GATE, WIDE_HIGH[1])
    cell.rect("poly", x_s1, WIDE_HIGH[0], x_s1 + GATE, PFET_TOP - W_SELECT_P)
    cell.rect("poly", x_i, WIDE_LOW[0], x_s1 + GATE, WIDE_LOW[1])
    cell.rect("poly", x_s1, NFET_Y + W_SELECT_N, x_s1 + GATE, WIDE_LOW[1])

    # NAND OF CLK_B AND SDC
    # Its nfets stack from clk_d to VGND, SDC's at the output, and share clk_d with the pass
    # gate. Its pfets sit either side of a VPWR strip, and the far drain comes back under the
    # gates in li. SDC arrives on the low poly line, clk_b from met2.
    x_na = d_cut + r.LICON + r.LICON_GATE_SPACE + r.SD_EXTENSION - r.LICON_GATE_SPACE - r.LICON \
        + WIDE_DIFF_CLEAR
    x_na = max(x_na, d_cut + r.LICON + r.LICON_GATE_SPACE)
    x_nb = x_na + GATE + r.LICON + 2 * r.LICON_GATE_SPACE
    nb_cut = x_nb + GATE + r.LICON_GATE_SPACE
    n_end = nb_cut + r.LICON + r.LICON_DIFF_ENCLOSURE
    column(cell, x_na, nw=W_SELECT_N)
    column(cell, x_nb, nw=W_SELECT_N)
    rail_strip(cell, x_na + GATE, x_nb, n=False)
    cell.rect("ndiff", s1_start, NFET_Y, n_end, NFET_Y + W_SELECT_N)
    cell.rect("pdiff", s1_start, PFET_TOP - W_SELECT_P, x_s1 + GATE + r.SD_EXTENSION, PFET_TOP)
    cell.rect("pdiff", s1_start, PFET_TOP - W_SMALL, n_end, PFET_TOP)
    cell.rect("poly", x_s1, WIDE_LOW[0], x_na + GATE, WIDE_LOW[1])
    diffusion_cut(cell, "ndiff", nb_cut, N_RAIL_CUT)
    cell.rect("locali", nb_cut - r.LI_ENCLOSURE_END, 0, nb_cut + r.LICON + r.LI_ENCLOSURE_END,
              N_RAIL_CUT + r.LICON)
    diffusion_cut(cell, "pdiff", nb_cut, P_WALL_CUT)
    cell.rect("locali", nb_cut, d.UPPER_CHANNEL[0], nb_cut + r.LICON, WALL_TOP)
    cell.rect("locali", d_cut, d.UPPER_CHANNEL[0], nb_cut + r.LICON, d.UPPER_CHANNEL[1])
    nb_x = x_nb + half_gate
    contact(cell, nb_x, CONTACT_Y, wide_x=False)
    li_column(cell, nb_x, CLK_TRACK - r.MCON // 2, CONTACT_Y)
    bus_tap(cell, nb_x, CLK_TRACK)
    via1(cell, nb_x, CLK_TRACK)

    # CLOCK BUSES
    # clk_s runs on the clock track from the slave gate's drain back to the slave. clk_b leaves
    # the clock inverter on met2 and drops to the complement track over the output stage, which
    # leaves that track free for SDC between the two SDC inverters.
    w_tap = w_cut + LI_HALF
    bus_tap(cell, w_tap, CLK_TRACK)
    bus(cell, latch.keeper_cut, w_tap, CLK_TRACK)
    drop = x_g2 + half_gate
    via1(cell, drop, CLKB_TRACK)
    bus(cell, latch.clkb_master, drop, CLKB_TRACK)
    k_tap = kb_cut + LI_HALF
    bus_tap(cell, k_tap, CLK_TRACK)
    via1(cell, k_tap, CLK_TRACK)
    metal2(cell, k_tap, CLK_TRACK, k_tap, CLKB_M2_Y)
    metal2(cell, drop, CLKB_M2_Y, nb_x, CLKB_M2_Y)
    metal2(cell, nb_x, CLK_TRACK, nb_x, CLKB_M2_Y)

    # clk_m joins the two selector drains on the clock track and rides met2 to the left end from
    # the far one. The near tap's mcon sits 5 nm under the track, which keeps its pad 0.14 um
    # from a via on the SDC pin and still off the D pin's track.
    m_tap = m_cut + LI_HALF
    s1_tap = s1_cut + LI_HALF
    bus_tap(cell, m_tap, CLK_TRACK - 5)
    bus_tap(cell, s1_tap, CLK_TRACK)
    bus(cell, m_tap, s1_tap, CLK_TRACK)
    via1(cell, s1_tap, CLK_TRACK)
    metal2(cell, land, CLK_TRACK, land, CLKM_M2_Y)
    metal2(cell, land, CLKM_M2_Y, s1_tap, CLKM_M2_Y)
    metal2(cell, s1_tap, CLKM_M2_Y, s1_tap, CLK_TRACK)

    # SDC BUS
    bus(cell, h_contact, sdc_tap, CLKB_TRACK)

    # PINS
    d_pin = xs[1]
    cell.rect("locali", latch.d_li, ys[0] - LI_HALF, d_pin + LI_HALF, ys[0] + LI_HALF)
    clk_pin = min(x for x in xs if x - LI_HALF >= wc_cut - LI_HALF)
    cell.rect("locali", clk_pin - LI_HALF, ys[2] - LI_HALF, clk_pin + LI_HALF, ys[2] + LI_HALF)
    q_pin = min(x for x in xs if x + LI_HALF >= g_cut + r.LICON)
    cell.rect("locali", g_cut, ys[4] - LI_HALF, q_pin + LI_HALF, ys[4] + LI_HALF)
    sdc_pin = min(x for x in xs if x >= side_x - LI_HALF)
    template.pin(cell, "locali", clk_pin, ys[2], "CLK", 1, "input")
    template.pin(cell, "locali", d_pin, ys[0], "D", 2, "input")
    template.pin(cell, "locali", sdc_pin, ys[2], "SDC", 3, "input")
    template.pin(cell, "locali", q_pin, ys[4], "Q", 4, "output")
    template.supply_labels(cell, 5)

    cell.x = dict(start=start, q_li=q_li, x_o=x_o, x_g2=x_g2, x_g1=x_g1, g_cut=g_cut, g_end=g_end,
                  h_start=h_start, x_h=x_h, h_end=h_end)
    cell.latch = latch
    return cell
