"""PCells: fingered FET, well and substrate taps, guard ring and via stack.

Each returns a mag.Layout in nm with its own origin, and a dict of the boxes
that a cell generator wires to. A size outside what the rules allow raises
PCellError before anything is drawn.
"""

from . import rules as r
from .mag import Layout


class PCellError(ValueError):
    pass


def _require(condition, message):
    if not condition:
        raise PCellError(message)


def _grid(name, value):
    _require(isinstance(value, int), f"{name} must be an integer number of nm, got {value!r}")
    _require(r.on_grid(value), f"{name} = {value} nm is off the {r.GRID} nm grid")


def _cut_span(count, size, space):
    return count * size + (count - 1) * space


def fet_contacts_max(w):
    """Most licon cuts that fit in one source or drain strip of a finger of width w."""
    room = w - 2 * r.LICON_DIFF_ENCLOSURE_END
    return max(0, (room + r.LICON_SPACE) // (r.LICON + r.LICON_SPACE))


# FINGERED FET
SD_OUTER = r.LICON_DIFF_ENCLOSURE + r.LICON + r.LICON_GATE_SPACE     # meets poly.7
SD_INNER = 2 * r.LICON_GATE_SPACE + r.LICON
SD_SHARED = SD_INNER // 2                                            # half of a shared strip


def fet(device, w, l=r.L_MIN, fingers=1, contacts=None, shared_left=False, shared_right=False,
        contact_shared=True, align="center", name=None):
    """Fingers side by side on one diffusion, gates vertical, origin at the diffusion's lower left.

    A shared side ends in half a source/drain strip that the neighbouring FET
    completes. Its contacts are halved too, or left out with contact_shared
    False, as between the gates of a series stack.
    """
    _require(device in r.DEVICES, f"unknown device '{device}' (known: {', '.join(r.DEVICES)})")
    for key, value in (("w", w), ("l", l)):
        _grid(key, value)
    _require(w >= r.FET_MIN_W, f"w = {w} nm is under the {r.FET_MIN_W} nm that every device keeps")
    _require(w <= r.W_MAX_PCELL, f"w = {w} nm is over the {r.W_MAX_PCELL} nm the PCell draws")
    _require(r.L_MIN <= l <= r.L_MAX, f"l = {l} nm is outside {r.L_MIN} to {r.L_MAX} nm")
    _require(isinstance(fingers, int) and 1 <= fingers <= r.FINGERS_MAX,
             f"fingers = {fingers!r} is outside 1 to {r.FINGERS_MAX}")
    most = fet_contacts_max(w)
    if contacts is None:
        contacts = most
    _require(isinstance(contacts, int) and 1 <= contacts,
             f"contacts = {contacts!r} per side must be 1 or more")
    _require(contacts <= most, f"{contacts} contacts per side do not fit a {w} nm finger (at most {most})")
    _require(align in ("center", "top", "bottom"), f"align = {align!r} is not center, top or bottom")

    diffusion = "ndiff" if device.startswith("nfet") else "pdiff"
    contact = diffusion + "c"
    gate_type = r.DEVICES[device]
    layout = Layout(name or f"{device}_w{w}_l{l}_f{fingers}")

    # strips along x
    widths = [SD_SHARED if shared_left else SD_OUTER]
    widths += [SD_INNER] * (fingers - 1)
    widths.append(SD_SHARED if shared_right else SD_OUTER)
    strips, gates = [], []
    x = 0
    for index, width in enumerate(widths):
        strips.append((x, x + width))
        x += width
        if index < fingers:
            gates.append((x, x + l))
            x += l
    length = x

    layout.rect(diffusion, 0, 0, length, w)
    for g0, g1 in gates:
        layout.rect(gate_type, g0, 0, g1, w)
        layout.rect("poly", g0, -r.POLY_ENDCAP, g1, 0)
        layout.rect("poly", g0, w, g1, w + r.POLY_ENDCAP)

    # contact strips
    span = _cut_span(contacts, r.LICON, r.LICON_SPACE) if contacts else 0
    if align == "bottom":
        c0 = r.LICON_DIFF_ENCLOSURE_END
    elif align == "top":
        c0 = w - r.LICON_DIFF_ENCLOSURE_END - span
    else:
        c0 = (w - span) // 2 // r.GRID * r.GRID
    terminals = []
    for index, (s0, s1) in enumerate(strips):
        outer_left = index == 0
        outer_right = index == len(strips) - 1
        if outer_left and not shared_left:
            k0 = s0 + r.LICON_DIFF_ENCLOSURE
            k1 = k0 + r.LICON
        elif outer_right and not shared_right:
            k1 = s1 - r.LICON_DIFF_ENCLOSURE
            k0 = k1 - r.LICON
        elif outer_left:
            k0, k1 = s0, s0 + r.LICON // 2
        elif outer_right:
            k0, k1 = s1 - r.LICON // 2, s1
        else:
            k0 = s0 + r.LICON_GATE_SPACE
            k1 = k0 + r.LICON
        shared = (outer_left and shared_left) or (outer_right and shared_right)
        box = None
        if not shared or contact_shared:
            layout.rect(contact, k0, c0, k1, c0 + span)
            box = (k0, c0 - r.LI_ENCLOSURE_END, k1, c0 + span + r.LI_ENCLOSURE_END)
            layout.rect("locali", *box)
        terminals.append({"strip": (s0, 0, s1, w), "li": box})

    return layout, {"strips": terminals, "gates": [(g0, -r.POLY_ENDCAP, g1, w + r.POLY_ENDCAP)
                                                     for g0, g1 in gates],
                    "length": length, "w": w, "l": l, "contacts": contacts, "span": span,
                    "contact_y": c0}


# POLY CONTACT
def poly_contact(x, y, wide_x=True, li_along_x=False):
    """A poly contact centred on (x, y), its long poly and li1 enclosures along x or y."""
    _grid("x", x)
    _grid("y", y)
    layout = Layout("polycont")
    half = r.LICON // 2
    long_side = half + r.LICON_POLY_ENCLOSURE_END
    short_side = half + r.LICON_POLY_ENCLOSURE
    px, py = (long_side, short_side) if wide_x else (short_side, long_side)
    poly = layout.rect("poly", x - px, y - py, x + px, y + py)
    layout.rect("polycont", x - half, y - half, x + half, y + half)
    end = half + r.LI_ENCLOSURE_END
    lx, ly = (end, half) if li_along_x else (half, end)
    li = layout.rect("locali", x - lx, y - ly, x + lx, y + ly)
    return layout, {"poly": poly, "li": li}


# TAPS
TAP_END = 120                       # licon.7, taken along y
TAP_SIDE = 40                       # licon.5a, taken along x
TAP_TYPES = {"well": ("nsubdiff", "nsubdiffcont"), "substrate": ("psubdiff", "psubdiffcont")}


def tap_contacts_max(width):
    room = width - 2 * TAP_SIDE
    return max(0, (room + r.LICON_SPACE) // (r.LICON + r.LICON_SPACE))


def tap(kind, width, contacts=None, rows=1, name=None):
    """A tap with rows of contacts under li1, origin at its lower left.

    A well tap brings its own n-well, so it is legal on its own.
    """
    _require(kind in TAP_TYPES, f"unknown tap kind '{kind}' (known: {', '.join(TAP_TYPES)})")
    _grid("width", width)
    most = tap_contacts_max(width)
    _require(most >= 1, f"a {width} nm tap holds no contact (narrowest {r.LICON + 2 * TAP_SIDE} nm)")
    if contacts is None:
        contacts = most
    _require(isinstance(contacts, int) and 1 <= contacts <= most,
             f"contacts = {contacts!r} does not fit a {width} nm tap (1 to {most} a row)")
    _require(isinstance(rows, int) and 1 <= rows <= 8, f"rows = {rows!r} is outside 1 to 8")
    diffusion, contact = TAP_TYPES[kind]
    height = _cut_span(rows, r.LICON, r.LICON_SPACE) + 2 * TAP_END
    layout = Layout(name or f"tap_{kind}_{width}")
    layout.rect(diffusion, 0, 0, width, height)
    span = _cut_span(contacts, r.LICON, r.LICON_SPACE)
    k0 = (width - span) // 2 // r.GRID * r.GRID
    for row in range(rows):
        y = TAP_END + row * (r.LICON + r.LICON_SPACE)
        for column in range(contacts):
            x = k0 + column * (r.LICON + r.LICON_SPACE)
            layout.rect(contact, x, y, x + r.LICON, y + r.LICON)
    li = layout.rect("locali", k0, TAP_END - r.LI_ENCLOSURE_END, k0 + span,
                     height - TAP_END + r.LI_ENCLOSURE_END)
    if kind == "well":
        e = r.NWELL_TAP_ENCLOSURE
        well = [-e, -e, width + e, height + e]
        for low, high in ((0, 2), (1, 3)):
            short = r.NWELL_WIDTH - (well[high] - well[low])
            if short > 0:
                well[low] -= short // 2 // r.GRID * r.GRID
                well[high] = well[low] + r.NWELL_WIDTH
        layout.rect("nwell", *well)
    return layout, {"diffusion": (0, 0, width, height), "li": li, "contacts": contacts * rows,
                    "height": height}


# GUARD RING
RING_WIDTH = r.GUARD_WIDTH_MIN
RING_TYPES = {"p": ("psubdiff", "psubdiffcont"), "n": ("nsubdiff", "nsubdiffcont")}


def guard_ring(inner, kind, name=None):
    """A closed tap ring with li1 and met1 around inner, the box kept clear inside.

    An n ring sits in n-well that covers the ring and all it holds.
    """
    _require(kind in RING_TYPES, f"unknown ring kind '{kind}' (known: p, n)")
    x0, y0, x1, y1 = inner
    for key, value in zip(("x0", "y0", "x1", "y1"), inner):
        _grid(key, value)
    side = r.LICON + 2 * TAP_END
    _require(x1 - x0 >= side and y1 - y0 >= side,
             f"inner box {x1 - x0} x {y1 - y0} nm is under {side} nm a side")
    diffusion, contact = RING_TYPES[kind]
    width = RING_WIDTH
    layout = Layout(name or f"ring_{kind}")
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    sides = [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
             (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)]
    for box in sides:
        layout.rect(diffusion, *box)
        layout.rect("locali", *box)
        layout.rect("metal1", *box)

    # contacts and mcons along each side, clear of the corners
    inset = (width - r.LICON) // 2
    for horizontal, fixed, start, stop in ((True, outer[1] + inset, x0 + TAP_END, x1 - TAP_END),
                                          (True, y1 + inset, x0 + TAP_END, x1 - TAP_END),
                                          (False, outer[0] + inset, y0 + TAP_END, y1 - TAP_END),
                                          (False, x1 + inset, y0 + TAP_END, y1 - TAP_END)):
        for layer, pitch in ((contact, r.LICON + r.LICON_SPACE), ("viali", r.MCON + r.MCON_SPACE)):
            count = (stop - start + pitch - r.LICON) // pitch
            if count < 1:
                continue
            span = count * pitch - (pitch - r.LICON)
            first = start + ((stop - start) - span) // 2 // r.GRID * r.GRID
            for i in range(count):
                a = first + i * pitch
                if horizontal:
                    layout.rect(layer, a, fixed, a + r.LICON, fixed + r.LICON)
                else:
                    layout.rect(layer, fixed, a, fixed + r.LICON, a + r.LICON)
    if kind == "n":
        e = r.NWELL_TAP_ENCLOSURE
        layout.rect("nwell", outer[0] - e, outer[1] - e, outer[2] + e, outer[3] + e)
    return layout, {"outer": outer, "metal1": sides[0]}


# VIA STACK
LI_AREA = 56100                     # li.6, nm2
M1_AREA = 83000                     # met1.6
M2_AREA = 67600                     # met2.6


def via_stack(top="metal1", columns=1, rows=1, name=None):
    """li1 up to metal1 or metal2, centred on the origin, with columns x rows cuts a level."""
    _require(top in ("metal1", "metal2"), f"via stack top '{top}' is not metal1 or metal2")
    for key, value in (("columns", columns), ("rows", rows)):
        _require(isinstance(value, int) and 1 <= value <= 8, f"{key} = {value!r} is outside 1 to 8")
    layout = Layout(name or f"via_{top}_{columns}x{rows}")

    def centred(width, height):
        hx = width // 2 // r.GRID * r.GRID
        hy = height // 2 // r.GRID * r.GRID
        return (-hx, -hy, width - hx, height - hy)

    def grow(box, dx, dy):
        return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)

    mcon = centred(_cut_span(columns, r.MCON, r.MCON_SPACE), _cut_span(rows, r.MCON, r.MCON_SPACE))
    layout.rect("viali", *mcon)
    li = grow(mcon, 0, r.LI_ENCLOSURE_END)
    met1 = grow(mcon, r.M1_ENCLOSURE_END, r.M1_ENCLOSURE)
    if top == "metal2":
        v1 = 2 * r.VIA1_M1_ENCLOSURE
        via = centred(v1 + _cut_span(columns, r.VIA1, r.VIA1_SPACE), v1 + _cut_span(rows, r.VIA1, r.VIA1_SPACE))
        layout.rect("via1", *via)
        extra = r.VIA1_M1_ENCLOSURE_END - r.VIA1_M1_ENCLOSURE
        met1 = _union(met1, grow(via, extra, 0))
        met2 = grow(via, r.M2_ENCLOSURE_END - r.M2_ENCLOSURE, 0)
        met2 = min_area(met2, M2_AREA)
        layout.rect("metal2", *met2)
    li = min_area(li, LI_AREA)
    met1 = min_area(met1, M1_AREA)
    layout.rect("locali", *li)
    layout.rect("metal1", *met1)
    out = {"li": li, "metal1": met1}
    if top == "metal2":
        out["metal2"] = met2
    return layout, out


def _union(a, b):
    return (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))


def min_area(box, area_nm2):
    """Grow a box along its longer side until it meets a minimum area (li.6, met1.6, met2.6)."""
    x0, y0, x1, y1 = box
    while (x1 - x0) * (y1 - y0) < area_nm2:
        if (y1 - y0) >= (x1 - x0):
            y0, y1 = y0 - r.GRID, y1 + r.GRID
        else:
            x0, x1 = x0 - r.GRID, x1 + r.GRID
    return (x0, y0, x1, y1)
