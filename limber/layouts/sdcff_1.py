"""limber_sdcff_1: limber_dff_1 clocked through an SDC-controlled selector, with a gated output."""

from .. import pcells
from .. import rules as r
from . import template
from .dff_1 import (CLK_TRACK, CLKB_TRACK, CONTACT_Y, GATE, N_RAIL_CUT, N_WALL_CUT, NFET_Y,
                    P_RAIL_CUT, P_WALL_CUT, PFET_TOP, POLY_DIFF_SPACE, W_NOUT, W_POUT,
                    W_SMALL, bus, bus_tap, column, diffusion_cut, gate_contact, jogged_wall,
                    latches, li_column, nfet, pfet, rail_strip, wall)

NAME = "limber_sdcff_1"
SITES = 28
W_PCLK = 630                        # pfet of the CLK inverter

LI_HALF = r.LI_WIDTH // 2
PAD = r.LICON // 2 + r.LICON_POLY_ENCLOSURE     # poly contact's half size, short side
PAD_LONG = r.LICON // 2 + r.LICON_POLY_ENCLOSURE_END
CONTACTED = r.LICON + 2 * r.LICON_GATE_SPACE   # gate to gate across a contacted strip
END = r.LICON_GATE_SPACE + r.LICON + r.LICON_DIFF_ENCLOSURE   # gate edge to diffusion end
WALL_TOP = P_WALL_CUT + r.LICON + r.LI_ENCLOSURE_END
WALL_BOTTOM = N_WALL_CUT - r.LI_ENCLOSURE_END

# The latches of limber_dff_1, moved right by the clock inverter and a diffusion break
ORIGIN = 1575

# POLY RUNS BETWEEN THE ROWS
# SDC leaves the enable nfet low and sdc_b leaves the enable pfet high, each 0.075 um from
# the gated inverter's diffusion. Past the SDC inverter SDC climbs to the top level and
# sdc_b drops to the bottom, so that the second pass gate takes them the other way up.
SDC_LOW = (NFET_Y + W_NOUT + POLY_DIFF_SPACE, NFET_Y + W_NOUT + POLY_DIFF_SPACE + GATE)
SDCB_HIGH = (PFET_TOP - W_POUT - POLY_DIFF_SPACE - GATE, PFET_TOP - W_POUT - POLY_DIFF_SPACE)
SDC_TOP = (PFET_TOP - W_SMALL - POLY_DIFF_SPACE - GATE, PFET_TOP - W_SMALL - POLY_DIFF_SPACE)
SDCB_BOTTOM = (NFET_Y + W_SMALL + POLY_DIFF_SPACE, NFET_Y + W_SMALL + POLY_DIFF_SPACE + GATE)

# Q and sdc_b run in li over the pfets, clear of the pins on the middle track
UPPER_RUN = (r.pin_tracks_y()[2] + LI_HALF + r.LI_SPACE,
             r.pin_tracks_y()[2] + LI_HALF + r.LI_SPACE + r.LI_WIDTH)


def contact(cell, x, y, wide_x=False):
    """A poly contact at (x, y) with its li along y."""
    shape, boxes = pcells.poly_contact(x, y, wide_x=wide_x)
    cell.add(shape)
    return boxes


def build():
    cell = template.frame(NAME, SITES)
    ys = r.pin_tracks_y()
    xs = r.pin_tracks_x(cell.width)
    half_gate = GATE // 2

    # LATCH CLOCK INVERTER
    # clk_s to clk_b sits left of the master, so that the clk_b bus ends inside the latches
    # and leaves its track free over the selector for the delayed clock.
    cb_cut = r.EDGE_KEEPOUT_DIFF + r.LICON_DIFF_ENCLOSURE
    x_c = cb_cut + r.LICON + r.LICON_GATE_SPACE
    wall(cell, cb_cut)
    column(cell, x_c, nw=W_NOUT, pw=W_POUT)
    rail_strip(cell, x_c + GATE, x_c + GATE + CONTACTED)
    c_end = x_c + GATE + END
    cell.rect("ndiff", r.EDGE_KEEPOUT_DIFF, NFET_Y, c_end, NFET_Y + W_NOUT)
    cell.rect("pdiff", r.EDGE_KEEPOUT_DIFF, PFET_TOP - W_POUT, c_end, PFET_TOP)

    # LATCHES
    # The master's first p gate drops to the contact row just past the clock inverter's
    # diffusion and joins its gate in poly, so that the master sits 0.12 um nearer than it
    # could with its own contact there.
    p_drop = c_end + POLY_DIFF_SPACE + half_gate
    latch = latches(cell, ORIGIN, p_drop)
    c_contact = cb_cut + r.LICON + r.LI_SPACE + LI_HALF
    contact(cell, c_contact, CONTACT_Y)
    cell.rect("poly", x_c, CONTACT_Y - PAD_LONG, p_drop + half_gate, CONTACT_Y + PAD_LONG)

    # OUTPUT AND GATED OUTPUT INVERTERS
    start = latch.first_end + r.DIFF_SPACE
    q_li = start + r.LICON_DIFF_ENCLOSURE
    x_o = q_li + r.LICON + r.LICON_GATE_SPACE
    x_g2 = x_o + GATE + CONTACTED
    x_g1 = x_g2 + GATE + r.UNCONTACTED_GATE_SPACE
    g_cut = x_g1 + GATE + r.LICON_GATE_SPACE
    g_end = g_cut + r.LICON + r.LICON_DIFF_ENCLOSURE
    wall(cell, q_li)
    column(cell, x_o, nw=W_NOUT, pw=W_POUT)
    rail_strip(cell, x_o + GATE, x_g2)
    column(cell, x_g2, nw=W_NOUT, pw=W_POUT)
    nfet(cell, x_g1, W_NOUT, top_cap=False)
    pfet(cell, x_g1, W_POUT, bottom_cap=False)
    cell.rect("ndiff", start, NFET_Y, g_end, NFET_Y + W_NOUT)
    cell.rect("pdiff", start, PFET_TOP - W_POUT, g_end, PFET_TOP)

    # slave poly under the SB and Q walls to both slave gates
    cell.rect("poly", latch.s_contact, CONTACT_Y - half_gate, x_g2 + GATE, CONTACT_Y + half_gate)

    # Q runs from the output wall over the gates to the enable pfet's drain. The enable
    # nfet's drain has a cut and li of its own, joined to Q by the strap above it.
    cell.rect("locali", q_li, UPPER_RUN[0], g_cut + r.LICON, UPPER_RUN[1])
    diffusion_cut(cell, "pdiff", g_cut, P_WALL_CUT)
    cell.rect("locali", g_cut, UPPER_RUN[0], g_cut + r.LICON, WALL_TOP)
    diffusion_cut(cell, "ndiff", g_cut, N_WALL_CUT)
    cell.rect("locali", g_cut, WALL_BOTTOM, g_cut + r.LICON,
              N_WALL_CUT + r.LICON + r.LI_ENCLOSURE_END)
    cell.rect("locali", g_cut, N_WALL_CUT, g_cut + r.LICON, UPPER_RUN[0])     # enable strap

    # SELECTOR, CLK_D SIDE
    # XSN1 and XSP1 take SDC and sdc_b in poly straight from the enable pair's split gates.
    s1_start = g_end + r.DIFF_SPACE
    s1_cut = s1_start + r.LICON_DIFF_ENCLOSURE
    x_s1 = s1_cut + r.LICON + r.LICON_GATE_SPACE
    d_cut = x_s1 + GATE + r.LICON_GATE_SPACE
    s1_end = d_cut + r.LICON + r.LICON_DIFF_ENCLOSURE
    nfet(cell, x_s1, top_cap=False)
    pfet(cell, x_s1, bottom_cap=False)
    wall(cell, s1_cut)
    wall(cell, d_cut)
    cell.rect("ndiff", s1_start, NFET_Y, s1_end, NFET_Y + W_SMALL)
    cell.rect("pdiff", s1_start, PFET_TOP - W_SMALL, s1_end, PFET_TOP)

    # SDC INVERTER
    # sdc_b arrives in poly from the pass gate's p gate and goes over the inverter in li to
    # its drain, right of the gate. The SDC contact sits on the gate under that li.
    sb1 = d_cut + r.LICON + r.LI_SPACE + LI_HALF
    sb1_y = SDC_LOW[1] + r.POLY_SPACE + PAD
    x_d = max(sb1 + PAD_LONG + r.POLY_SPACE + PAD - half_gate, s1_end + r.DIFF_SPACE + END)
    sdc_pin = min(x for x in xs if x >= x_d + half_gate)
    x_d = sdc_pin - half_gate
    d_rail = rail_strip(cell, x_d - CONTACTED, x_d)
    column(cell, x_d)
    sd_cut = x_d + GATE + r.LICON_GATE_SPACE
    sd_li = sdc_pin + LI_HALF + r.LI_SPACE
    jogged_wall(cell, sd_cut, sd_li)
    d_start = d_rail[0] + r.LI_ENCLOSURE_END - r.LICON_DIFF_ENCLOSURE
    d_end = sd_cut + r.LICON + r.LICON_DIFF_ENCLOSURE
    cell.rect("ndiff", d_start, NFET_Y, d_end, NFET_Y + W_SMALL)
    cell.rect("pdiff", d_start, PFET_TOP - W_SMALL, d_end, PFET_TOP)

    contact(cell, sb1, sb1_y, wide_x=True)
    cell.rect("locali", sb1 - LI_HALF, sb1_y - LI_HALF, sb1 + LI_HALF, UPPER_RUN[1])
    cell.rect("locali", sb1 - LI_HALF, UPPER_RUN[0], sd_li + r.LICON, UPPER_RUN[1])
    contact(cell, sdc_pin, CONTACT_Y)
    cell.rect("poly", sdc_pin - PAD, CONTACT_Y, sdc_pin + PAD, SDC_TOP[1])
    cell.rect("locali", sdc_pin - LI_HALF, CONTACT_Y, sdc_pin + LI_HALF, ys[2] + LI_HALF)

    # SELECTOR, CLK SIDE
    sb2 = max(sdc_pin + PAD + r.POLY_SPACE + PAD, sd_li + LI_HALF)
    sb2_y = NFET_Y + W_SMALL + r.POLYCONT_DIFF_SPACE + r.LICON // 2
    contact(cell, sb2, sb2_y)
    cell.rect("locali", sd_li, sb2_y - LI_HALF, sb2 + LI_HALF, sb2_y + LI_HALF)
    s2_start = max(sb2 + LI_HALF + r.LI_SPACE - r.LICON_DIFF_ENCLOSURE, d_end + r.DIFF_SPACE)
    s2_cut = s2_start + r.LICON_DIFF_ENCLOSURE
    x_s2 = s2_cut + r.LICON + r.LICON_GATE_SPACE
    ck_cut = x_s2 + GATE + r.LICON_GATE_SPACE
    s2_end = ck_cut + r.LICON + r.LICON_DIFF_ENCLOSURE
    nfet(cell, x_s2, top_cap=False)
    pfet(cell, x_s2, bottom_cap=False)
    wall(cell, s2_cut)
    wall(cell, ck_cut)
    cell.rect("ndiff", s2_start, NFET_Y, s2_end, NFET_Y + W_SMALL)
    cell.rect("pdiff", s2_start, PFET_TOP - W_SMALL, s2_end, PFET_TOP)

    # SDC AND SDC_B POLY
    cell.rect("poly", x_g1, NFET_Y + W_NOUT, x_g1 + GATE, SDC_LOW[1])
    cell.rect("poly", x_g1, SDC_LOW[0], x_d + GATE, SDC_LOW[1])
    cell.rect("poly", x_s1, NFET_Y + W_SMALL, x_s1 + GATE, SDC_LOW[1])
    cell.rect("poly", x_g1, SDCB_HIGH[0], x_g1 + GATE, PFET_TOP - W_POUT)
    cell.rect("poly", x_g1, SDCB_HIGH[0], sb1 + PAD, SDCB_HIGH[1])
    cell.rect("poly", x_s1, SDCB_HIGH[0], x_s1 + GATE, PFET_TOP - W_SMALL)
    cell.rect("poly", x_d, SDC_TOP[0], x_s2 + GATE, SDC_TOP[1])
    cell.rect("poly", x_s2, SDC_TOP[0], x_s2 + GATE, PFET_TOP - W_SMALL)
    cell.rect("poly", sb2 - PAD, SDCB_BOTTOM[0], x_s2 + GATE, SDCB_BOTTOM[1])
    cell.rect("poly", x_s2, NFET_Y + W_SMALL, x_s2 + GATE, SDCB_BOTTOM[1])

    # DELAYED CLOCK
    # The CLK inverter's gate reaches left under its drain wall to a contact beside the
    # selector's CLK wall, and clk_e goes over the inverter in li to the second gate.
    ck_contact = x_s2 + GATE + r.POLY_SPACE + PAD
    contact(cell, ck_contact, CONTACT_Y)
    cell.rect("locali", ck_cut, CONTACT_Y - PAD_LONG, ck_contact + LI_HALF, ys[2] + LI_HALF)
    e_li = ck_contact + LI_HALF + r.LI_SPACE
    e_start = s2_end + r.DIFF_SPACE
    e_cut = e_start + r.LICON_DIFF_ENCLOSURE
    x_e = e_cut + r.LICON + r.LICON_GATE_SPACE
    x_f = x_e + GATE + POLY_DIFF_SPACE + r.SD_EXTENSION    # wider diffusion 0.25 um each side
    f_cut = x_f + GATE + r.LICON_GATE_SPACE
    f_end = f_cut + r.LICON + r.LICON_DIFF_ENCLOSURE
    column(cell, x_e, nw=W_SMALL, pw=W_PCLK)
    rail_strip(cell, x_e + GATE, x_f)
    column(cell, x_f, nw=W_NOUT, pw=W_POUT)
    f_contact = x_f + half_gate
    gate_contact(cell, f_contact)
    cell.rect("poly", ck_contact, CONTACT_Y - half_gate, x_e + GATE, CONTACT_Y + half_gate)

    # The clk_e wall widens right between the rail strips' li to clear the CLK contact, and
    # the clk_d wall crosses the row past the second contact, with a tab back for its tap.
    rail_clear = (N_RAIL_CUT + r.LICON + r.LI_SPACE, P_RAIL_CUT - r.LI_SPACE)
    diffusion_cut(cell, "ndiff", e_cut, N_WALL_CUT)
    diffusion_cut(cell, "pdiff", e_cut, P_WALL_CUT)
    cell.rect("locali", e_cut, WALL_BOTTOM, e_cut + r.LICON, rail_clear[0] + r.LI_WIDTH)
    cell.rect("locali", e_li, rail_clear[0], e_li + r.LICON, rail_clear[1])
    cell.rect("locali", e_cut, rail_clear[1] - r.LI_WIDTH, e_cut + r.LICON, WALL_TOP)
    cell.rect("locali", e_li, CONTACT_Y - LI_HALF, f_contact + LI_HALF, CONTACT_Y + LI_HALF)
    d_li = f_contact + LI_HALF + r.LI_SPACE
    jogged_wall(cell, f_cut, d_li)
    cell.rect("locali", f_cut, CLKB_TRACK - LI_HALF, d_li + r.LICON, CLKB_TRACK + LI_HALF)
    cell.rect("ndiff", e_start, NFET_Y, f_end, NFET_Y + W_SMALL)
    cell.rect("ndiff", x_f - r.SD_EXTENSION, NFET_Y, f_end, NFET_Y + W_NOUT)
    cell.rect("pdiff", e_start, PFET_TOP - W_PCLK, f_end, PFET_TOP)
    cell.rect("pdiff", x_f - r.SD_EXTENSION, PFET_TOP - W_POUT, f_end, PFET_TOP)

    # CLOCK BUSES
    low = CLK_TRACK - LI_HALF
    high = CLKB_TRACK + LI_HALF
    li_column(cell, c_contact, low, CONTACT_Y)
    for x in (latch.clk_master_n, latch.clk_slave_n):
        li_column(cell, x, low, CONTACT_Y)
    clk_taps = [c_contact, latch.clk_master_n, latch.clk_slave_n, s1_cut + LI_HALF,
                s2_cut + LI_HALF]
    for x in clk_taps:
        bus_tap(cell, x, CLK_TRACK)
    bus(cell, min(clk_taps), max(clk_taps), CLK_TRACK)
    clkb_taps = [latch.clkb_master, latch.clkb_slave_p, latch.clkb_slave_n]
    for x in clkb_taps:
        li_column(cell, x, CONTACT_Y, high)
        bus_tap(cell, x, CLKB_TRACK)
    bus_tap(cell, cb_cut + LI_HALF, CLKB_TRACK)
    bus(cell, cb_cut + LI_HALF, max(clkb_taps), CLKB_TRACK)

    # The delayed clock takes the clk_b track past the latches, to the selector's clk_d side.
    bus_tap(cell, f_cut + LI_HALF, CLKB_TRACK)
    bus_tap(cell, d_cut + LI_HALF, CLKB_TRACK)
    bus(cell, d_cut + LI_HALF, f_cut + LI_HALF, CLKB_TRACK)

    # PINS
    d_pin = min(x for x in xs if x > latch.d_li)
    cell.rect("locali", latch.d_li, ys[0] - LI_HALF, d_pin + LI_HALF, ys[0] + LI_HALF)
    clk_pin = min(x for x in xs if x - LI_HALF >= ck_cut)
    q_pin = min(x for x in xs if x - LI_HALF > g_cut)
    cell.rect("locali", g_cut, ys[4] - LI_HALF, q_pin + LI_HALF, ys[4] + LI_HALF)
    template.pin(cell, "locali", clk_pin, ys[2], "CLK", 1, "input")
    template.pin(cell, "locali", d_pin, ys[0], "D", 2, "input")
    template.pin(cell, "locali", sdc_pin, ys[2], "SDC", 3, "input")
    template.pin(cell, "locali", q_pin, ys[4], "Q", 4, "output")
    template.supply_labels(cell, 5)
    return cell
