"""Shapes on Magic's sky130A layer names and the .mag text that holds them."""

from dataclasses import dataclass, field

from . import rules

# Magic sky130A layer names that the generators may paint
LAYERS = (
    "nwell", "pwell",
    "scnfet", "scpfet", "scpfethvt",
    "ndiff", "pdiff", "ndiffc", "pdiffc",
    "nsubdiff", "psubdiff", "nsubdiffcont", "psubdiffcont",
    "poly", "polycont",
    "locali", "viali",
    "metal1", "via1", "metal2",
    "comment",
)

PORT_CLASSES = ("input", "output", "inout", "bidirectional", "tristate")
PORT_USES = ("signal", "power", "ground", "clock")


class MagError(ValueError):
    pass


@dataclass
class Label:
    layer: str
    box: tuple
    text: str
    port: int = 0                   # 0 for a plain label
    direction: str = "bidirectional"
    use: str = "signal"
    abutment: bool = False


@dataclass
class Layout:
    name: str
    rects: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)
    properties: dict = field(default_factory=dict)
    width: int = 0                  # cell width on the site grid, 0 for a PCell
    implants: list = field(default_factory=list)    # GDS bands, (implant, y0, y1)

    def rect(self, layer, x0, y0, x1, y1):
        if layer not in LAYERS:
            raise MagError(f"unknown Magic layer '{layer}'")
        box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        for value in box:
            if not isinstance(value, int) or not rules.on_grid(value):
                raise MagError(f"{layer} {box} is off the {rules.GRID} nm grid")
        if box[0] == box[2] or box[1] == box[3]:
            raise MagError(f"{layer} {box} has no area")
        self.rects.setdefault(layer, []).append(box)
        return box

    def label(self, layer, box, text, port=0, direction="bidirectional", use="signal", abutment=False):
        if layer not in LAYERS:
            raise MagError(f"unknown Magic layer '{layer}' for label {text}")
        if port and direction not in PORT_CLASSES:
            raise MagError(f"port {text}: unknown direction '{direction}'")
        if port and use not in PORT_USES:
            raise MagError(f"port {text}: unknown use '{use}'")
        if not text or any(c.isspace() for c in text):
            raise MagError(f"label text '{text}' is empty or has a space")
        self.labels.append(Label(layer, tuple(box), text, port, direction, use, abutment))

    def add(self, other, dx=0, dy=0, mirror_y=False):
        for layer, boxes in other.rects.items():
            for x0, y0, x1, y1 in boxes:
                if mirror_y:
                    y0, y1 = -y1, -y0
                self.rect(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy)
        for lab in other.labels:
            x0, y0, x1, y1 = lab.box
            self.labels.append(Label(lab.layer, (x0 + dx, y0 + dy, x1 + dx, y1 + dy), lab.text,
                                     lab.port, lab.direction, lab.use, lab.abutment))

    def bbox(self, layers=None):
        boxes = [b for layer, items in self.rects.items() if layers is None or layer in layers
                 for b in items]
        if not boxes:
            raise MagError(f"{self.name} has no shapes")
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))

    def port_names(self):
        seen = {}
        for lab in self.labels:
            if lab.port:
                seen.setdefault(lab.port, lab.text)
        return [seen[k] for k in sorted(seen)]


def _units(value):
    return value // rules.GRID


def to_mag(layout):
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for layer in LAYERS:
        boxes = layout.rects.get(layer)
        if not boxes:
            continue
        lines.append(f"<< {layer} >>")
        for box in sorted(set(boxes)):
            lines.append("rect " + " ".join(str(_units(v)) for v in box))
    if layout.labels:
        lines.append("<< labels >>")
        for lab in layout.labels:
            box = " ".join(str(_units(v)) for v in lab.box)
            lines.append(f"flabel {lab.layer} s {box} 0 FreeSans 100 0 0 0 {lab.text}")
            if lab.port:
                extra = " abutment" if lab.abutment else ""
                lines.append(f"port {lab.port} nsew {lab.use} {lab.direction}{extra}")
    if layout.properties:
        lines.append("<< properties >>")
        for key, value in layout.properties.items():
            lines.append(f"string {key} {value}")
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"


def write_mag(layout, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(to_mag(layout))
    return path
