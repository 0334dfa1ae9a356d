"""Rule table of the limber template and the sky130A rules that the PCells draw to.

Every length is an integer in nanometres on the 5 nm grid of Magic's sky130A
technology (magscale 1 2).
"""

import os
import re
from pathlib import Path

GRID = 5

# SKY130A RULES
DIFF_SPACE = 270                    # difftap.3
POLY_SPACE = 210                    # poly.2
POLY_ENDCAP = 130                   # poly.8
SD_EXTENSION = 250                  # poly.7
LICON = 170                         # licon.1
LICON_SPACE = 170                   # licon.2
LICON_GATE_SPACE = 55               # licon.11 outside areaid.standardc, which a pfet-only cell lacks
LICON_DIFF_ENCLOSURE = 40           # licon.5a
LICON_DIFF_ENCLOSURE_END = 60       # licon.5c
LICON_POLY_ENCLOSURE = 50           # licon.8
LICON_POLY_ENCLOSURE_END = 80       # licon.8a
POLYCONT_DIFF_SPACE = 190           # licon.14
POLYCONT_PDIFF_SPACE = 235          # licon.9 with psdm.5a
UNCONTACTED_GATE_SPACE = 270        # series gates on uncontacted diffusion, as in the kit's stacks
LI_WIDTH = 170                      # li.1
LI_SPACE = 170                      # li.3
LI_ENCLOSURE_END = 80               # li.5
MCON = 170                          # ct.1
MCON_SPACE = 190                    # ct.2
M1_WIDTH = 140                      # m1.1
M1_SPACE = 140                      # m1.2
M1_ENCLOSURE = 30                   # m1.4
M1_ENCLOSURE_END = 60               # m1.5
VIA1 = 150                          # via.1a
VIA1_SPACE = 170                    # via.2
VIA1_M1_ENCLOSURE = 55              # via.4a
VIA1_M1_ENCLOSURE_END = 85          # via.5a
M2_ENCLOSURE = 55                   # m2.4
M2_ENCLOSURE_END = 85               # m2.5
NWELL_WIDTH = 840                   # nwell.1
NWELL_PDIFF_ENCLOSURE = 180         # diff/tap.8
NWELL_NDIFF_SPACE = 340             # diff/tap.9
NWELL_TAP_ENCLOSURE = 180           # diff/tap.10
IMPLANT_SPACE = 380                 # nsdm.1, psdm.1
IMPLANT_ENCLOSURE = 125             # nsdm.5a, psdm.5a

# PCELL RANGE
L_MIN = 150                         # poly.1a
L_MAX = 1000                        # longest gate the sweep and cells draw
W_MAX_PCELL = 1650                  # widest finger whose RC-extracted drive met fet_drive (pcells run)
FINGERS_MAX = 16
GUARD_WIDTH_MIN = 290               # a tap strip that holds one licon with its enclosure

# TEMPLATE
CELL_HEIGHT = 2380                  # 7 met1 pitches
SITE_NAME = "limber_site"
SITE_WIDTH = 460
SITE_SYMMETRY = "Y"
RAIL_WIDTH = 340                    # met1, centred on y = 0 and y = CELL_HEIGHT
LI_RAIL_WIDTH = 170                 # li1 under each met1 rail, joined by mcon

TRACK_Y_OFFSET = 170                # met1 tracks
TRACK_Y_PITCH = 340
TRACK_X_OFFSET = 230                # li1 and met2 tracks
TRACK_X_PITCH = 460
PIN_Y_FIRST = TRACK_Y_OFFSET + TRACK_Y_PITCH
PIN_Y_LAST = CELL_HEIGHT - PIN_Y_FIRST

# The middle of the cell leaves 0.36 um between the widest nfet and the n-well
# and 0.235 um of n-well over the widest pfet, with the poly contact band between.
WELL_EDGE = 1190

POLY_BAND_Y = 1105                  # centre of the poly contact band between n and p
EDGE_KEEPOUT_DIFF = DIFF_SPACE // 2     # for a flipped or side-by-side neighbour
EDGE_KEEPOUT_POLY = POLY_SPACE // 2

FET_MIN_W = 420                     # nfet_01v8 has no model bin under 0.42 um
NFET_BOTTOM = EDGE_KEEPOUT_POLY + POLY_ENDCAP
NFET_MAX_W = POLY_BAND_Y - POLYCONT_DIFF_SPACE - LICON // 2 - NFET_BOTTOM
PFET_TOP = CELL_HEIGHT - NFET_BOTTOM
PFET_MAX_W = PFET_TOP - (POLY_BAND_Y + POLYCONT_PDIFF_SPACE + LICON // 2)

SUPPLY_PORTS = ("VPWR", "VGND", "VPB", "VNB")
DEVICES = {                         # model name: Magic device type
    "nfet_01v8": "scnfet",
    "pfet_01v8": "scpfet",
    "pfet_01v8_hvt": "scpfethvt",
}
LEAKAGE_SWAP = {"pfet_01v8": "pfet_01v8_hvt"}   # second build, for 125 C

# IMPLANT BANDS
# Magic cannot paint implants, so limber.implants adds these bands to the GDS.
# A logic cell's nsdm and psdm stop at its widest diffusion plus the enclosure,
# and a tap cell's opposite implants stop 0.38 um short of them, so the corners
# where the two kinds of cell meet keep nsdm.1 and psdm.1. Every cell edge
# carries nsdm at VGND and psdm at VPWR, half of that width on each side.
EDGE_IMPLANT = IMPLANT_SPACE // 2
LOGIC_NSDM_TOP = NFET_BOTTOM + NFET_MAX_W + IMPLANT_ENCLOSURE
LOGIC_PSDM_BOTTOM = PFET_TOP - PFET_MAX_W - IMPLANT_ENCLOSURE
TAP_PSDM_TOP = LOGIC_PSDM_BOTTOM - IMPLANT_SPACE
TAP_NSDM_BOTTOM = LOGIC_NSDM_TOP + IMPLANT_SPACE
PTAP_BOTTOM = EDGE_IMPLANT + IMPLANT_ENCLOSURE
PTAP_TOP = TAP_PSDM_TOP - IMPLANT_ENCLOSURE
NTAP_BOTTOM = max(TAP_NSDM_BOTTOM + IMPLANT_ENCLOSURE, WELL_EDGE + NWELL_TAP_ENCLOSURE)
NTAP_TOP = CELL_HEIGHT - EDGE_IMPLANT - IMPLANT_ENCLOSURE

MAGICRC_RELATIVE = "sky130A/libs.tech/magic/sky130A.magicrc"
TECH_RELATIVE = "sky130A/libs.tech/magic/sky130A.tech"


class RuleError(ValueError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    return Path(root)


def magicrc():
    path = pdk_root() / MAGICRC_RELATIVE
    if not path.is_file():
        raise RuleError(f"Magic startup file not found: {path}")
    return path


def tech_file():
    return pdk_root() / TECH_RELATIVE


_LATCHUP = re.compile(r'"[PN]-diff distance to [PN]-tap must be < ([0-9.]+)um \((LU\.[23])\)"')


def latchup_distance(tech=None):
    """Tap reach in nm from the LU.2 and LU.3 rules of the Magic tech file."""
    path = Path(tech) if tech else tech_file()
    if not path.is_file():
        raise RuleError(f"Magic tech file not found: {path}")
    found = {}
    for match in _LATCHUP.finditer(path.read_text(errors="replace")):
        found[match.group(2)] = round(float(match.group(1)) * 1000)
    missing = {"LU.2", "LU.3"} - set(found)
    if missing:
        raise RuleError(f"{path} has no latch-up rule {', '.join(sorted(missing))}")
    return min(found.values())


def pin_tracks_y():
    return list(range(PIN_Y_FIRST, PIN_Y_LAST + 1, TRACK_Y_PITCH))


def pin_tracks_x(width):
    return list(range(TRACK_X_OFFSET, width, TRACK_X_PITCH))


def on_grid(value):
    return value % GRID == 0


def check_template():
    """Consistency of the derived numbers, so an edit to one of them cannot pass unnoticed."""
    problems = []
    if CELL_HEIGHT != 7 * TRACK_Y_PITCH:
        problems.append("cell height is not seven met1 pitches")
    if NFET_BOTTOM < EDGE_KEEPOUT_POLY + POLY_ENDCAP or NFET_BOTTOM < EDGE_KEEPOUT_DIFF:
        problems.append("nfet bottom inside the edge keep-out")
    ndiff_top = NFET_BOTTOM + NFET_MAX_W
    pdiff_bottom = PFET_TOP - PFET_MAX_W
    if ndiff_top + POLYCONT_DIFF_SPACE + LICON // 2 > POLY_BAND_Y:
        problems.append("widest nfet reaches the poly contact band")
    if pdiff_bottom - POLYCONT_PDIFF_SPACE - LICON // 2 < POLY_BAND_Y:
        problems.append("widest pfet reaches the poly contact band")
    if WELL_EDGE - ndiff_top < NWELL_NDIFF_SPACE:
        problems.append("widest nfet too close to the n-well")
    if pdiff_bottom - WELL_EDGE < NWELL_PDIFF_ENCLOSURE:
        problems.append("widest pfet not enclosed by the n-well")
    if min(NFET_MAX_W, PFET_MAX_W) < FET_MIN_W:
        problems.append("largest finger under the smallest width")
    if LICON_DIFF_ENCLOSURE + LICON + LICON_GATE_SPACE < SD_EXTENSION:
        problems.append("an outer source or drain strip is shorter than poly.7")
    if LICON + 2 * LICON_GATE_SPACE < UNCONTACTED_GATE_SPACE:
        problems.append("a shared strip is narrower than the uncontacted gate space")
    if PTAP_TOP <= PTAP_BOTTOM or NTAP_TOP <= NTAP_BOTTOM:
        problems.append("no room for a tap between the implant bands")
    for name, value in globals().items():
        if name in ("GRID", "FINGERS_MAX"):
            continue
        if name.isupper() and isinstance(value, int) and not on_grid(value):
            problems.append(f"{name} = {value} is off the {GRID} nm grid")
    if problems:
        raise RuleError("; ".join(problems))


check_template()
