"""PCell sweep points and their schematics.

Every point holds at least one FET, so that LVS has a device to match, with
the smallest context that makes it legal alone: a guard ring, or a tap with
its well. A point's layout and its schematic are both written from the
parameters in POINTS. The schematic never reads the layout.
"""

from . import pcells
from . import rules as r
from .mag import Layout

MODEL = "sky130_fd_pr__{}"


def _point(device, w, l=150, fingers=1, contacts=None, form="fet", body="ring", margin=0, via=None):
    return dict(device=device, w=w, l=l, fingers=fingers, contacts=contacts, form=form, body=body,
                margin=margin, via=via)


# contacts = None fills each source and drain strip
POINTS = {
    "pc_nfet_min":      _point("nfet_01v8", 420),
    "pc_nfet_max":      _point("nfet_01v8", 1650),
    "pc_nfet_f4":       _point("nfet_01v8", 650, fingers=4),
    "pc_nfet_l500_c3":  _point("nfet_01v8", 1200, l=500, fingers=2, contacts=3),
    "pc_pfet_min":      _point("pfet_01v8", 420),
    "pc_pfet_max":      _point("pfet_01v8", 1650),
    "pc_pfet_f2_c3":    _point("pfet_01v8", 970, fingers=2),
    "pc_hvt_min":       _point("pfet_01v8_hvt", 420),
    "pc_hvt_l1000_c4":  _point("pfet_01v8_hvt", 1650, l=1000, fingers=2, contacts=4),
    "pc_nfet_series":   _point("nfet_01v8", 650, form="series"),
    "pc_pfet_shared":   _point("pfet_01v8", 630, form="shared"),
    "pc_tap_substrate": _point("nfet_01v8", 420, body="tap"),
    "pc_tap_well":      _point("pfet_01v8", 420, body="tap"),
    "pc_ring_p_large":  _point("nfet_01v8", 420, margin=2000),
    "pc_ring_n_large":  _point("pfet_01v8_hvt", 420, margin=1500),
    "pc_via_m1":        _point("nfet_01v8", 420, via=("metal1", 1, 1)),
    "pc_via_m2":        _point("nfet_01v8", 420, via=("metal2", 1, 1)),
    "pc_via_m2_3x2":    _point("nfet_01v8", 1000, fingers=2, via=("metal2", 3, 2)),
}

PORTS = ("D", "G", "S", "B")
RING_CLEARANCE = 340                # from a FET's diffusion to the ring's tap
TAP_CLEARANCE = 340                 # from a FET's diffusion to its tap


def devices(name):
    """(name, drain, gate, source, model, w, l, m) for each schematic device of a point."""
    p = POINTS[name]
    model = MODEL.format(p["device"])
    if p["form"] == "series":
        return [("M1", "D", "G", "X", model, p["w"], p["l"], 1),
                ("M2", "X", "G", "S", model, p["w"], p["l"], 1)]
    if p["form"] == "shared":
        return [("M1", "D", "G", "S", model, p["w"], p["l"], 2)]
    return [("M1", "D", "G", "S", model, p["w"], p["l"], p["fingers"])]


def schematic(name):
    lines = [f"* {name}, written from the sweep parameters", f".subckt {name} {' '.join(PORTS)}"]
    for dev, d, g, s, model, w, l, m in devices(name):
        mult = f" m={m}" if m > 1 else ""
        lines.append(f"X{dev} {d} {g} {s} B {model} w={w / 1000:g} l={l / 1000:g}{mult}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# GEOMETRY HELPERS
def _grow(box, d):
    return (box[0] - d, box[1] - d, box[2] + d, box[3] + d)


def _merge(a, b):
    return (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))


def _snap_out(box):
    g = r.GRID
    return (box[0] // g * g, box[1] // g * g, -(-box[2] // g) * g, -(-box[3] // g) * g)


def _centre(box):
    return ((box[0] + box[2]) // 2 // r.GRID * r.GRID, (box[1] + box[3]) // 2 // r.GRID * r.GRID)


def _label_box(box, size=r.LICON):
    cx, cy = _centre(box)
    h = size // 2 // r.GRID * r.GRID
    return (cx - h, cy - h, cx + h, cy + h)


def _shift(box, dx):
    return (box[0] + dx, box[1], box[2] + dx, box[3]) if box else None


# FET STRUCTURES
def _fets(layout, p):
    """Draws the FET or FET pair; returns source strips, drain strips and gates as li1 and poly boxes."""
    device, w, l = p["device"], p["w"], p["l"]
    if p["form"] == "fet":
        fet, info = pcells.fet(device, w, l, p["fingers"], p["contacts"])
        layout.add(fet)
        strips = [s["li"] for s in info["strips"]]
        return strips[0::2], strips[1::2], info["gates"]
    contacted = p["form"] == "shared"
    left, left_info = pcells.fet(device, w, l, 1, p["contacts"], shared_right=True,
                                 contact_shared=contacted)
    right, right_info = pcells.fet(device, w, l, 1, p["contacts"], shared_left=True,
                                   contact_shared=contacted)
    dx = left_info["length"]
    layout.add(left)
    layout.add(right, dx=dx)
    gates = left_info["gates"] + [_shift(g, dx) for g in right_info["gates"]]
    outer_left = left_info["strips"][0]["li"]
    outer_right = _shift(right_info["strips"][1]["li"], dx)
    if contacted:
        middle = _merge(left_info["strips"][1]["li"], _shift(right_info["strips"][0]["li"], dx))
        return [outer_left, outer_right], [middle], gates
    return [outer_right], [outer_left], gates


def _gate_contact(layout, gates):
    """Poly bar under the gates and one contact below it, clear of p diffusion and taps."""
    pc_y = -(r.POLYCONT_PDIFF_SPACE + r.LICON // 2)
    half = r.LICON // 2 + r.LICON_POLY_ENCLOSURE
    layout.rect("poly", gates[0][0], pc_y - half, gates[-1][2], gates[0][1] + r.GRID)
    gate_x = _centre(gates[0])[0]
    contact, _ = pcells.poly_contact(gate_x, pc_y, wide_x=True, li_along_x=True)
    layout.add(contact)
    return contact.rects["locali"][0]


def _drain_bar(layout, drains, w):
    """li1 bar above the diffusion that joins the drains."""
    bottom = max(max(d[3] for d in drains) + r.LI_SPACE, w + r.POLY_ENDCAP)
    bar = (drains[0][0], bottom, drains[-1][2], bottom + r.LI_WIDTH)
    layout.rect("locali", *bar)
    for box in drains:
        layout.rect("locali", box[0], box[1], box[2], bottom)
    return bar


def _strap(layout, strip):
    """A column of mcons along an li1 strip under a met1 strip; returns the met1."""
    height = strip[3] - strip[1]
    count = max(1, (height + r.MCON_SPACE) // (r.MCON + r.MCON_SPACE))
    span = count * r.MCON + (count - 1) * r.MCON_SPACE
    y0 = strip[1] + (height - span) // 2 // r.GRID * r.GRID
    layout.rect("viali", strip[0], y0, strip[2], y0 + span)
    return (strip[0] - r.M1_ENCLOSURE, y0 - r.M1_ENCLOSURE_END,
            strip[2] + r.M1_ENCLOSURE, y0 + span + r.M1_ENCLOSURE_END)


def _comb(layout, strips, top):
    """met1 straps on the strips, joined by a bar above (top) or below them; returns the bar."""
    straps = [_strap(layout, strip) for strip in strips]
    if top:
        y = max(s[3] for s in straps)
        bar = (straps[0][0], y, straps[-1][2], y + r.LI_WIDTH)
    else:
        y = min(s[1] for s in straps)
        bar = (straps[0][0], y - r.LI_WIDTH, straps[-1][2], y)
    return straps, bar


def _draw_comb(layout, straps, bar):
    bar = pcells.min_area(bar, pcells.M1_AREA)
    layout.rect("metal1", *bar)
    for strap in straps:
        layout.rect("metal1", strap[0], min(strap[1], bar[1]), strap[2], max(strap[3], bar[3]))
    return bar


def _via_on_drain(layout, drain_bar, via):
    """A via stack above the drain bar, joined to it by li1; returns its top metal."""
    top, columns, rows = via
    stack, info = pcells.via_stack(top, columns, rows)
    li = info["li"]
    cx = _centre(drain_bar)[0]
    dy = drain_bar[3] + r.LI_SPACE + (info["metal1"][3] - info["metal1"][1]) // 2 + r.M1_SPACE
    dy = -(-dy // r.GRID) * r.GRID
    layout.add(stack, dx=cx, dy=dy)
    layout.rect("locali", cx - r.LI_WIDTH // 2, drain_bar[1], cx + r.LI_WIDTH // 2, dy + li[1] + r.LI_WIDTH)
    box = info[top]
    return top, (box[0] + cx, box[1] + dy, box[2] + cx, box[3] + dy)


def _body(layout, p, name):
    """Guard ring around the point, or a tap below it for body = tap; returns the B pin."""
    nmos = p["device"].startswith("nfet")
    diffusion = layout.bbox(("ndiff", "pdiff"))
    drawn = layout.bbox()
    if p["body"] == "ring":
        inner = _merge(_grow(diffusion, RING_CLEARANCE), _grow(drawn, r.POLYCONT_PDIFF_SPACE + r.GRID))
        inner = _snap_out(_grow(inner, p["margin"]))
        ring, info = pcells.guard_ring(inner, "p" if nmos else "n")
        layout.add(ring)
        return "metal1", info["metal1"]
    length = max(diffusion[2] - diffusion[0], 2 * pcells.TAP_SIDE + r.LICON)
    tap, info = pcells.tap("substrate" if nmos else "well", length, name=name + "_tap")
    y = min(drawn[1] - r.POLYCONT_PDIFF_SPACE, diffusion[1] - TAP_CLEARANCE) - info["height"]
    y = y // r.GRID * r.GRID
    if nmos:
        layout.add(tap, dx=diffusion[0], dy=y)
    else:
        tap.rects.pop("nwell")
        layout.add(tap, dx=diffusion[0], dy=y)
        reach = _merge(_grow(diffusion, r.NWELL_PDIFF_ENCLOSURE),
                       _grow((diffusion[0], y, diffusion[0] + length, y + info["height"]),
                             r.NWELL_TAP_ENCLOSURE))
        layout.rect("nwell", *reach)
    li = info["li"]
    return "locali", (li[0] + diffusion[0], li[1] + y, li[2] + diffusion[0], li[3] + y)


def layout(name):
    p = POINTS[name]
    cell = Layout(name)
    sources, drains, gates = _fets(cell, p)
    gate_li = _gate_contact(cell, gates)
    if p["via"]:
        drain_pin = _via_on_drain(cell, _drain_bar(cell, drains, p["w"]), p["via"])
    else:
        straps, bar = _comb(cell, drains, top=True)
        lift = max(0, p["w"] + r.POLY_ENDCAP + r.M1_SPACE - bar[1])
        bar = (bar[0], bar[1] + lift, bar[2], bar[3] + lift)
        drain_pin = ("metal1", _draw_comb(cell, straps, bar))
    straps, bar = _comb(cell, sources, top=False)
    drop = max(0, bar[3] - (gate_li[1] - r.M1_SPACE))
    bar = (bar[0], bar[1] - drop, bar[2], bar[3] - drop)
    source_pin = ("metal1", _draw_comb(cell, straps, bar))
    body_pin = _body(cell, p, name)
    pins = {"D": drain_pin, "G": ("locali", gate_li), "S": source_pin, "B": body_pin}
    for number, port in enumerate(PORTS, start=1):
        layer, box = pins[port]
        cell.label(layer, _label_box(box, r.LICON if layer == "locali" else r.M1_WIDTH), port,
                   port=number, direction="input" if port == "G" else "inout")
    return cell


# DRIVE BENCH
def bench_deck():
    """ngspice deck that sets each extracted point beside its schematic devices in saturation."""
    lines = ["* PCell sweep: saturation current, extracted over schematic",
             "* Written by python3 -m limber.sweep from the sweep parameters.", ""]
    measures = []
    for index, name in enumerate(POINTS, start=1):
        nmos = POINTS[name]["device"].startswith("nfet")
        lines.append(f"* {name}")
        if nmos:
            lines.append(f"Vle{index} vdd le{index} 0")
            lines.append(f"Xle{index} le{index} vdd 0 0 {name}")
            lines.append(f"Vsc{index} vdd sc{index} 0")
            nodes = {"D": f"sc{index}", "G": "vdd", "S": "0", "B": "0"}
        else:
            lines.append(f"Vle{index} le{index} 0 0")
            lines.append(f"Xle{index} le{index} 0 vdd vdd {name}")
            lines.append(f"Vsc{index} sc{index} 0 0")
            nodes = {"D": f"sc{index}", "G": "0", "S": "vdd", "B": "vdd"}
        for dev, d, g, s_, model, w, l, m in devices(name):
            pins = [nodes.get(x, f"{x.lower()}{index}") for x in (d, g, s_)]
            mult = f" m={m}" if m > 1 else ""
            lines.append(f"Xsc{index}{dev} {' '.join(pins)} {nodes['B']} {model} "
                         f"w={w / 1000:g} l={l / 1000:g}{mult}")
        measures.append(index)
    lines += ["Vdd vdd 0 {vdd}", "", ".control", "op"]
    for index in measures:
        lines.append(f"let ratio{index} = i(vle{index}) / i(vsc{index})")
        lines.append(f"echo \"ion_ratio = $&ratio{index}\"")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    import sys
    from pathlib import Path
    Path(sys.argv[1] if len(sys.argv) > 1 else "benches/pcell_fets.sp").write_text(bench_deck())
