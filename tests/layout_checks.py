from collections import Counter

from limber import rules


def metal1_tracks_used(cell):
    """The pin tracks in y that inner met1 (anything off the rails) comes within a spacing of."""
    half = rules.RAIL_WIDTH // 2
    reach = rules.M1_WIDTH // 2 + rules.M1_SPACE
    used = set()
    for x0, y0, x1, y1 in cell.rects["metal1"]:
        if y1 <= half or y0 >= rules.CELL_HEIGHT - half:
            continue
        used |= {y for y in rules.pin_tracks_y() if y0 < y + reach and y1 > y - reach}
    return used


def drawn_gate_widths(cell):
    """(nfet or pfet, width in nm) of every drawn gate, counted; each gate must be of the least length."""
    drawn = Counter()
    for layer, model in (("scnfet", "nfet"), ("scpfet", "pfet")):
        for x0, y0, x1, y1 in cell.rects[layer]:
            assert x1 - x0 == rules.L_MIN
            drawn[(model, y1 - y0)] += 1
    return drawn
