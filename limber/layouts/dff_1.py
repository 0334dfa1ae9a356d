"""limber_dff_1: transmission-gate master-slave flip-flop, rising edge."""

from typing import NamedTuple

from .. import pcells
from .. import rules as r
from . import template

NAME = "limber_dff_1"
SITES = 16

# DEVICE ROWS
NFET_Y = r.NFET_BOTTOM
PFET_TOP = r.PFET_TOP
GATE = r.L_MIN
W_SMALL = 420
W_NOUT = 520                        # output and clock inverters
W_POUT = 720
W_PMASTER = 630                     # master inverter pfet

POLY_DIFF_SPACE = 75                # poly.4
WIDE_DIFF_CLEAR = 80                # a wider diffusion's step from the next gate, as limber_dff_1 draws it

# Diffusion contacts. A strip that joins n to p (a wall) keeps its li an end enclosure past
# each cut and li spacing clear of the rail li. A rail strip encloses its cut along x, so
# its li stays low enough for the lower channel to pass over it.
N_WALL_CUT = r.LI_RAIL_WIDTH // 2 + r.LI_SPACE + r.LI_ENCLOSURE_END
P_WALL_CUT = r.CELL_HEIGHT - N_WALL_CUT - r.LICON
N_RAIL_CUT = NFET_Y + r.LICON_DIFF_ENCLOSURE_END
P_RAIL_CUT = PFET_TOP - r.LICON_DIFF_ENCLOSURE_END - r.LICON

# Poly contacts sit in one row, with an li channel below and above it. The deep channel runs
# just under a contact whose li is drawn along y, where no rail strip lies beneath. The split
# gates of a crossed pair jog at three poly levels under the p row, and the mid jog climbs to
# a fourth just over the contact row.
CONTACT_Y = r.POLY_BAND_Y
CONTACT_LI_TOP = CONTACT_Y + r.LICON // 2 + r.LI_ENCLOSURE_END
LOWER_CHANNEL = (N_RAIL_CUT + r.LICON + r.LI_SPACE, N_RAIL_CUT + r.LICON + r.LI_SPACE + r.LI_WIDTH)
UPPER_CHANNEL = (CONTACT_LI_TOP + r.LI_SPACE, CONTACT_LI_TOP + r.LI_SPACE + r.LI_WIDTH)
DEEP_CHANNEL = (CONTACT_Y - r.LICON // 2 - r.LI_ENCLOSURE_END - r.LI_SPACE - r.LI_WIDTH,
                CONTACT_Y - r.LICON // 2 - r.LI_ENCLOSURE_END - r.LI_SPACE)
HIGH_JOG = (PFET_TOP - W_SMALL - POLY_DIFF_SPACE - GATE, PFET_TOP - W_SMALL - POLY_DIFF_SPACE)
MID_JOG = (HIGH_JOG[0] - r.POLY_SPACE - GATE, HIGH_JOG[0] - r.POLY_SPACE)
LOW_JOG = (MID_JOG[0] - r.POLY_SPACE - GATE, MID_JOG[0] - r.POLY_SPACE)
RISE_JOG = (CONTACT_Y + r.LICON // 2 + r.LICON_POLY_ENCLOSURE_END + r.POLY_SPACE,
            CONTACT_Y + r.LICON // 2 + r.LICON_POLY_ENCLOSURE_END + r.POLY_SPACE + GATE)
MID_OFFSET = GATE + r.LICON_GATE_SPACE - r.LI_SPACE - r.LI_WIDTH // 2   # mid-jog contact from its gate
PAIR_SKEW = 225                     # p gates of a crossed pair left of their n gates
CHANNEL_STEP = 105                  # overlap where an li run changes channel, for li.1 across the step

# Clock buses on met1, one track each
CLK_TRACK = 850
CLKB_TRACK = 1530
MCON_PAD = r.MCON // 2 + r.M1_ENCLOSURE_END
BUS_HALF = r.M1_WIDTH // 2

# The first crossed pair sits so that the leftmost poly contact's npc stays 0.135 um inside the
# cell (npc.2 against a mirrored neighbour) and the CLK and D pins land on tracks.
ORIGIN = 1050


# DRAWING HELPERS
def _half(width):
    return width // 2


def nfet(cell, x, w=W_SMALL, top_cap=True):
    """An nfet gate at x with its poly end caps; the top cap is left to the caller when the gate runs on."""
    cell.rect("scnfet", x, NFET_Y, x + GATE, NFET_Y + w)
    cell.rect("poly", x, NFET_Y - r.POLY_ENDCAP, x + GATE, NFET_Y)
    if top_cap:
        cell.rect("poly", x, NFET_Y + w, x + GATE, NFET_Y + w + r.POLY_ENDCAP)
    return NFET_Y + w


def pfet(cell, x, w=W_SMALL, bottom_cap=True):
    """A pfet gate at x hanging from the top of the p row."""
    bottom = PFET_TOP - w
    cell.rect("scpfet", x, bottom, x + GATE, PFET_TOP)
    cell.rect("poly", x, PFET_TOP, x + GATE, PFET_TOP + r.POLY_ENDCAP)
    if bottom_cap:
        cell.rect("poly", x, bottom - r.POLY_ENDCAP, x + GATE, bottom)
    return bottom


def column(cell, x, nw=W_SMALL, pw=W_SMALL):
    """An nfet and a pfet on one gate line."""
    top = nfet(cell, x, nw, top_cap=False)
    bottom = pfet(cell, x, pw, bottom_cap=False)
    cell.rect("poly", x, top, x + GATE, bottom)


def diffusion_cut(cell, kind, x, y):
    """One diffusion contact with its lower left corner at (x, y)."""
    cell.rect(kind + "c", x, y, x + r.LICON, y + r.LICON)


def wall(cell, x):
    """A drain shared by an nfet and a pfet, joined across the cell by one li strip."""
    diffusion_cut(cell, "ndiff", x, N_WALL_CUT)
    diffusion_cut(cell, "pdiff", x, P_WALL_CUT)
    end = r.LI_ENCLOSURE_END
    cell.rect("locali", x, N_WALL_CUT - end, x + r.LICON, P_WALL_CUT + r.LICON + end)


def rail_strip(cell, left, right, n=True, p=True):
    """Sources between two gate lines tied to VGND below and VPWR above, li enclosing the cut along x."""
    end = r.LI_ENCLOSURE_END
    x = (left + right - r.LICON) // 2 // r.GRID * r.GRID
    if n:
        diffusion_cut(cell, "ndiff", x, N_RAIL_CUT)
        cell.rect("locali", x - end, 0, x + r.LICON + end, N_RAIL_CUT + r.LICON)
    if p:
        diffusion_cut(cell, "pdiff", x, P_RAIL_CUT)
        cell.rect("locali", x - end, P_RAIL_CUT, x + r.LICON + end, r.CELL_HEIGHT)
    return x - end, x + r.LICON + end


def jogged_wall(cell, x, cross, low_cuts=False, skew=0):
    """A wall with its n cut at x, its p cut skew further left, and its li crossing the contact row at cross.

    low_cuts puts the cuts at rail-strip height with the li along x, so that the wall clears
    an li column that comes down over it to the lower channel.
    """
    end = r.LI_ENCLOSURE_END
    if low_cuts:
        n_cut, p_cut, enclosure, rise = N_RAIL_CUT, P_RAIL_CUT, end, 0
    else:
        n_cut, p_cut, enclosure, rise = N_WALL_CUT, P_WALL_CUT, 0, end
    for kind, cut_x, cut_y in (("ndiff", x, n_cut), ("pdiff", x - skew, p_cut)):
        diffusion_cut(cell, kind, cut_x, cut_y)
        left = min(cut_x - enclosure, cross)
        right = max(cut_x + r.LICON + enclosure, cross + r.LICON)
        cell.rect("locali", left, cut_y - rise, right, cut_y + r.LICON + rise)
    cell.rect("locali", cross, n_cut - rise, cross + r.LICON, p_cut + r.LICON + rise)


def gate_contact(cell, x, along_x=False):
    """A poly contact in the contact row; along_x keeps its li low enough for a channel beneath."""
    contact, boxes = pcells.poly_contact(x, CONTACT_Y, wide_x=False, li_along_x=along_x)
    cell.add(contact)
    return boxes


def li_column(cell, x, y0, y1):
    cell.rect("locali", x - _half(r.LI_WIDTH), y0, x + _half(r.LI_WIDTH), y1)


def li_run(cell, x0, x1, channel):
    cell.rect("locali", x0, channel[0], x1, channel[1])


def bus_tap(cell, x, track):
    """An mcon on li at (x, track) with its met1 landing."""
    half = r.MCON // 2
    cell.rect("viali", x - half, track - half, x + half, track + half)
    cell.rect("metal1", x - MCON_PAD, track - half - r.M1_ENCLOSURE,
              x + MCON_PAD, track + half + r.M1_ENCLOSURE)


def bus(cell, x0, x1, track):
    cell.rect("metal1", x0 - MCON_PAD, track - BUS_HALF, x1 + MCON_PAD, track + BUS_HALF)


# CROSSED CLOCK PAIR
def crossed_pair(cell, x, input_li, p_drop=None, first_n=W_SMALL):
    """Two gate lines whose n and p halves take opposite clocks, as a latch's pass gate and keeper do.

    The first n gate and the second p gate are one poly net (the mid jog), contacted just
    left of the pair. The first p gate jogs high and left, over that contact and the input
    wall (input_li is where its li crosses the contact row), to its own contact. The second n
    gate jogs low and right to a contact past the pair.

    p_drop moves the first p gate's drop to the contact row to that x and leaves out its
    contact, for a caller that joins it there in poly.

    first_n widens the first n gate's diffusion, 0.25 um either side of it. The second gate line
    then moves right to keep that wider diffusion clear of its poly, and the output wall's n cut
    moves with it.

    The p gates sit PAIR_SKEW left of the n gates, and both walls jog to match. The mid jog
    then climbs over the contact row that much sooner, and the second n contact follows it.
    Returns the x of the mid-jog, first-p and second-n contacts.
    """
    widen = 0 if first_n == W_SMALL else r.SD_EXTENSION + WIDE_DIFF_CLEAR - r.LICON_GATE_SPACE - r.LICON \
        - r.LICON_GATE_SPACE
    second = x + GATE + 2 * r.LICON_GATE_SPACE + r.LICON + max(0, widen)
    first_p = x - PAIR_SKEW
    second_p = second - PAIR_SKEW
    pad = _half(r.LICON) + r.LICON_POLY_ENCLOSURE

    # gates and walls
    n_top = nfet(cell, x, first_n, top_cap=False)
    nfet(cell, second, top_cap=False)
    p_bottom = pfet(cell, first_p, bottom_cap=False)
    pfet(cell, second_p, bottom_cap=False)
    input_cut = x - r.LICON_GATE_SPACE - r.LICON
    output_cut = x + GATE + r.LICON_GATE_SPACE
    jogged_wall(cell, input_cut, input_li, skew=PAIR_SKEW)
    jogged_wall(cell, output_cut, output_cut, skew=PAIR_SKEW)
    if first_n != W_SMALL:
        cell.rect("ndiff", x - r.SD_EXTENSION, NFET_Y, x + GATE + r.SD_EXTENSION, NFET_Y + first_n)

    # mid jog, first n gate to second p gate
    mid_x = x + MID_OFFSET
    riser = first_p + GATE + r.POLY_SPACE
    cell.rect("poly", x, n_top, x + GATE, MID_JOG[1])
    cell.rect("poly", x, MID_JOG[0], riser + GATE, MID_JOG[1])
    cell.rect("poly", riser, MID_JOG[0], riser + GATE, RISE_JOG[1])
    cell.rect("poly", riser, RISE_JOG[0], second_p + GATE, RISE_JOG[1])
    cell.rect("poly", second_p, RISE_JOG[0], second_p + GATE, p_bottom)
    gate_contact(cell, mid_x)

    # high jog, first p gate
    first_p_x = input_li - r.LI_SPACE - _half(r.LI_WIDTH) if p_drop is None else p_drop
    cell.rect("poly", first_p, HIGH_JOG[0], first_p + GATE, p_bottom)
    cell.rect("poly", first_p_x - _half(GATE), HIGH_JOG[0], first_p + GATE, HIGH_JOG[1])
    cell.rect("poly", first_p_x - _half(GATE), CONTACT_Y, first_p_x + _half(GATE), HIGH_JOG[0])
    if p_drop is None:
        gate_contact(cell, first_p_x)

    # low jog, second n gate
    second_n_x = max(riser + GATE + r.POLY_SPACE + pad,
                     output_cut + r.LICON + r.LI_SPACE + _half(r.LI_WIDTH))
    cell.rect("poly", second, NFET_Y + W_SMALL, second + GATE, LOW_JOG[1])
    cell.rect("poly", second, LOW_JOG[0], second_n_x + pad, LOW_JOG[1])
    cell.rect("poly", second_n_x - pad, LOW_JOG[0], second_n_x + pad, CONTACT_Y)
    gate_contact(cell, second_n_x)
    return mid_x, first_p_x, second_n_x


# LATCHES
class Latches(NamedTuple):
    d_li: int                       # D wall's li where it crosses the contact row
    clk_master_p: int               # contacts of the clock (CLK, or clk_s in a cell that selects it)
    clk_master_n: int
    clk_slave_n: int
    clkb_master: int                # contacts of its complement
    clkb_slave_p: int
    clkb_slave_n: int
    s_contact: int                  # slave inverter's contact, whose poly may run on to the right
    first_end: int                  # right end of the latch diffusion
    keeper_cut: int | None = None   # contact of the master keeper's cut gate, if drawn


def latches(cell, origin=ORIGIN, p_drop=None, master_inverter=(W_SMALL, W_PMASTER), slave_pass_n=W_SMALL,
            keeper_cut=False):
    """Master, slave and slave inverter on one diffusion from the D wall to the SB wall.

    origin is the x of the master's first n gate. The clock and complement contacts are
    left for the caller to join. p_drop goes to the master's crossed pair. The master
    inverter's nfet and pfet and the slave pass gate's nfet may be drawn wider.

    keeper_cut draws a third nfet at the foot of the master keeper's pull-down, between its
    master_b gate and the rail strip, with a contact of its own in the contact row (li along x)
    for the caller to join.
    """
    def at(x):
        return origin + x

    rail = 330                      # clears the master inverter's wider diffusion and a contact pad
    li = _half(r.LI_WIDTH)
    pad = _half(r.LICON) + r.LICON_POLY_ENCLOSURE

    # MASTER: PASS GATE AND KEEPER, THEN ITS INVERTER
    d_li = at(-475)
    x0 = at(0)
    clkb_master, clk_master_p, clk_master_n = crossed_pair(cell, x0, d_li, p_drop)
    m_li = x0 + GATE + r.LICON_GATE_SPACE

    x_mb = clk_master_n + pad + r.POLY_SPACE
    mb_contact = clk_master_n + 2 * pad + r.POLY_SPACE
    column(cell, x_mb)
    gate_contact(cell, mb_contact)
    cut_contact = None
    rail_left = x_mb + GATE
    if keeper_cut:
        # The cut gate stands where the rail strip would, its contact a contact pitch past the
        # master_b contact, and the rail strip moves right of it. The p row runs on ungated.
        cut_contact = mb_contact + 2 * pad + r.POLY_SPACE
        x_k = rail_left + rail
        top = nfet(cell, x_k, top_cap=False)
        cell.rect("poly", x_k, top, x_k + GATE, CONTACT_Y)
        gate_contact(cell, cut_contact, along_x=True)
        rail_left = x_k + GATE
        # Both contacts beside it carry li along x, so the pitch grows by what li.3 needs over poly.3.
        rail += 2 * r.LI_ENCLOSURE_END + r.LI_SPACE - 2 * r.LICON_POLY_ENCLOSURE - r.POLY_SPACE
    master_rail = rail_strip(cell, rail_left, rail_left + rail)

    x_m = rail_left + rail
    m_contact = x_m + pad
    column(cell, x_m, nw=master_inverter[0], pw=master_inverter[1])
    gate_contact(cell, m_contact, along_x=True)

    # SLAVE
    slave_p_x = m_contact + 2 * pad + r.POLY_SPACE
    mb_li = slave_p_x + li + r.LI_SPACE
    x4 = mb_li + r.LICON + r.LI_SPACE + li - MID_OFFSET
    clk_slave_n, clkb_slave_p, clkb_slave_n = crossed_pair(cell, x4, mb_li, first_n=slave_pass_n)
    s_li = x4 + GATE + r.LICON_GATE_SPACE

    # The S run dips to the deep channel under the slave's second n contact and must climb
    # back before the slave's rail strip, whose li starts one gate length past x_sb.
    sb_contact = max(clkb_slave_n + 2 * pad + r.POLY_SPACE,
                     clkb_slave_n + li + 2 * r.LI_SPACE + CHANNEL_STEP + pad - GATE)
    x_sb = sb_contact - pad
    column(cell, x_sb)
    gate_contact(cell, sb_contact, along_x=True)
    s_contact = sb_contact + 2 * pad + r.POLY_SPACE
    x_s = s_contact - pad
    slave_rail = rail_strip(cell, x_sb + GATE, x_s)
    column(cell, x_s)
    gate_contact(cell, s_contact)

    # The SB cuts sit as close to the slave inverter as its rail strip allows, and the wall's
    # li jogs right to cross the contact row clear of the S contact, so that the diffusion
    # break and the output stage come 0.14 um nearer than a straight wall would allow.
    sb_cut = slave_rail[1] + r.LI_SPACE + r.LI_ENCLOSURE_END
    sb_li = s_contact + li + r.LI_SPACE
    jogged_wall(cell, sb_cut, sb_li, low_cuts=True)
    first_end = sb_cut + r.LICON + r.LICON_DIFF_ENCLOSURE

    # DIFFUSION
    n_start = x0 - r.LICON_GATE_SPACE - r.LICON - r.LICON_DIFF_ENCLOSURE
    p_start = n_start - PAIR_SKEW
    cell.rect("ndiff", n_start, NFET_Y, first_end, NFET_Y + W_SMALL)
    cell.rect("pdiff", p_start, PFET_TOP - W_SMALL, first_end, PFET_TOP)
    cell.rect("pdiff", x_m - r.SD_EXTENSION, PFET_TOP - master_inverter[1], x_m + GATE + r.SD_EXTENSION,
              PFET_TOP)
    if master_inverter[0] != W_SMALL:
        cell.rect("ndiff", x_m - r.SD_EXTENSION, NFET_Y, x_m + GATE + r.SD_EXTENSION,
                  NFET_Y + master_inverter[0])

    # LI ROUTES
    # M to the master inverter over the contact row, MB back under it. Past the master's rail
    # strip the MB run drops to the deep channel, under the slave's first p contact.
    li_run(cell, m_li, m_contact + li, UPPER_CHANNEL)
    li_column(cell, m_contact, CONTACT_Y, UPPER_CHANNEL[1])
    li_column(cell, mb_contact, LOWER_CHANNEL[0], CONTACT_Y)
    li_run(cell, mb_contact - li, slave_p_x - li - r.LI_SPACE, LOWER_CHANNEL)
    li_run(cell, master_rail[1] + r.LI_SPACE, mb_li + r.LICON, DEEP_CHANNEL)
    # S to the slave inverter under the contact row, deep under the slave's second n
    # contact, and SB back over the row
    li_run(cell, s_li, slave_rail[0] - r.LI_SPACE, DEEP_CHANNEL)
    li_run(cell, clkb_slave_n + li + r.LI_SPACE, s_contact + li, LOWER_CHANNEL)
    li_column(cell, s_contact, LOWER_CHANNEL[0], CONTACT_Y)
    li_column(cell, sb_contact, CONTACT_Y, UPPER_CHANNEL[1])
    li_run(cell, sb_contact - li, sb_li + r.LICON, UPPER_CHANNEL)
    return Latches(d_li, clk_master_p, clk_master_n, clk_slave_n, clkb_master, clkb_slave_p,
                   clkb_slave_n, s_contact, first_end, cut_contact)


# CELL
def build():
    cell = template.frame(NAME, SITES)
    li = _half(r.LI_WIDTH)
    pad = _half(r.LICON) + r.LICON_POLY_ENCLOSURE
    latch = latches(cell)

    # OUTPUT AND CLOCK INVERTERS
    second_start = latch.first_end + r.DIFF_SPACE
    q_li = second_start + r.LICON_DIFF_ENCLOSURE
    wall(cell, q_li)
    x_q = q_li + r.LICON + r.LICON_GATE_SPACE
    column(cell, x_q, nw=W_NOUT, pw=W_POUT)
    x_clk = x_q + GATE + r.LICON + 2 * r.LICON_GATE_SPACE
    clk_contact = x_q + GATE + r.POLY_SPACE + pad
    rail_strip(cell, x_q + GATE, x_clk)
    column(cell, x_clk, nw=W_NOUT, pw=W_POUT)
    gate_contact(cell, clk_contact)
    cb_cut = x_clk + GATE + r.LICON_GATE_SPACE
    cb_li = clk_contact + li + r.LI_SPACE
    jogged_wall(cell, cb_cut, cb_li)
    second_end = cb_cut + r.LICON + r.LICON_DIFF_ENCLOSURE
    cell.rect("ndiff", second_start, NFET_Y, second_end, NFET_Y + W_NOUT)
    cell.rect("pdiff", second_start, PFET_TOP - W_POUT, second_end, PFET_TOP)

    # S poly runs under the SB and Q walls to the output inverter
    cell.rect("poly", latch.s_contact, CONTACT_Y - _half(GATE), x_q + GATE, CONTACT_Y + _half(GATE))

    # CLOCK BUSES
    # The CLK bus lands on the pin's own li at the pin track, not over the master's p gate, so
    # that its pad stays 0.14 um clear of a via on the D pin (a corner 4 nm short otherwise).
    ys = r.pin_tracks_y()
    xs = r.pin_tracks_x(cell.width)
    clk_pin = xs[0]
    clk_taps = [clk_pin, latch.clk_master_n, latch.clk_slave_n, clk_contact]
    clkb_taps = [latch.clkb_master, latch.clkb_slave_p, latch.clkb_slave_n]
    low = CLK_TRACK - _half(r.MCON)
    high = CLKB_TRACK + _half(r.MCON)
    for x in clk_taps[1:]:
        li_column(cell, x, low, CONTACT_Y)
    for x in clk_taps:
        bus_tap(cell, x, CLK_TRACK)
    for x in clkb_taps:
        li_column(cell, x, CONTACT_Y, high)
        bus_tap(cell, x, CLKB_TRACK)
    # The CB tap sits on a tab left of the wall, over the clock contact, so that its met1 pad
    # keeps a full spacing from the cell edge.
    cell.rect("locali", cb_li - li, CLKB_TRACK - li, cb_li + r.LICON, CLKB_TRACK + li)
    bus_tap(cell, cb_li, CLKB_TRACK)
    bus(cell, min(clk_taps), max(clk_taps), CLK_TRACK)
    bus(cell, min(clkb_taps), cb_li, CLKB_TRACK)

    # PINS
    half = _half(r.LI_WIDTH)
    cell.rect("locali", clk_pin - half, ys[0] - half, latch.clk_master_p + li, CONTACT_Y)
    d_pin = xs[1]
    cell.rect("locali", latch.d_li, ys[0] - half, d_pin + half, ys[0] + half)
    q_pin = min(x for x in xs if x - half > q_li)
    cell.rect("locali", q_li, ys[2] - half, q_pin + half, ys[2] + half)
    template.pin(cell, "locali", clk_pin, ys[0], "CLK", 1, "input")
    template.pin(cell, "locali", d_pin, ys[0], "D", 2, "input")
    template.pin(cell, "locali", q_pin, ys[2], "Q", 3, "output")
    template.supply_labels(cell, 4)
    return cell
