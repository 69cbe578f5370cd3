"""Writes Magic .mag files (magscale 1 2, one internal unit = 5 nm)."""

from dataclasses import dataclass, field

from ratehalfclock.template import GRID_NM

PORT_USES = {"signal", "power", "ground", "clock"}

# Magic paints in file order, so contacts and gates come after the diffusion and
# poly they sit on.
PAINT_ORDER = [
    "nwell", "pwell",
    "mvndiff", "mvpdiff", "mvpsubdiff", "mvnsubdiff",
    "poly", "mvnfet", "mvpfet",
    "polycont", "mvndiffc", "mvpdiffc", "mvpsubdiffcont", "mvnsubdiffcont",
    "locali", "viali", "metal1",
]
PORT_CLASSES = {"input", "output", "inout", "bidirectional"}


class MagError(ValueError):
    pass


def units(nm):
    if not isinstance(nm, int) or nm % GRID_NM:
        raise MagError(f"{nm!r} nm is off the {GRID_NM} nm grid")
    return nm // GRID_NM


@dataclass
class Port:
    name: str
    layer: str
    box: tuple
    index: int
    use: str
    direction: str
    abutment: bool = False


@dataclass
class MagCell:
    name: str
    rects: dict = field(default_factory=dict)
    ports: list = field(default_factory=list)
    properties: list = field(default_factory=list)

    def rect(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise MagError(f"{self.name}: empty {layer} rectangle {x0} {y0} {x1} {y1}")
        box = tuple(units(v) for v in (x0, y0, x1, y1))
        self.rects.setdefault(layer, []).append(box)

    def port(self, name, layer, x0, y0, x1, y1, use="signal", direction="input", abutment=False):
        if use not in PORT_USES or direction not in PORT_CLASSES:
            raise MagError(f"{self.name}: port {name} has use {use!r}, class {direction!r}")
        if any(p.name == name for p in self.ports):
            raise MagError(f"{self.name}: port {name} given twice")
        box = tuple(units(v) for v in (x0, y0, x1, y1))
        self.ports.append(Port(name, layer, box, 0, use, direction, abutment))

    def ordered_ports(self):
        """Signal pins first, in the order given, then the supplies by name."""
        signals = [p for p in self.ports if p.use in ("signal", "clock")]
        supplies = sorted((p for p in self.ports if p.use not in ("signal", "clock")), key=lambda p: p.name)
        return signals + supplies

    def prop(self, key, value):
        self.properties.append((key, value))

    def boxes(self, *values):
        return " ".join(str(units(v)) for v in values)

    def text(self):
        lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
        known = [layer for layer in PAINT_ORDER if layer in self.rects]
        for layer in known + sorted(set(self.rects) - set(known)):
            lines.append(f"<< {layer} >>")
            for box in sorted(set(self.rects[layer])):
                lines.append("rect {} {} {} {}".format(*box))
        if self.ports:
            lines.append("<< labels >>")
            for index, p in enumerate(self.ordered_ports(), start=1):
                p.index = index
                x0, y0, x1, y1 = p.box
                lines.append(f"flabel {p.layer} s {x0} {y0} {x1} {y1} 0 FreeSans 100 0 0 0 {p.name}")
                tail = " abutment" if p.abutment else ""
                lines.append(f"port {p.index} nsew {p.use} {p.direction}{tail}")
        if self.properties:
            lines.append("<< properties >>")
            for key, value in self.properties:
                lines.append(f"string {key} {value}")
        lines.append("<< end >>")
        return "\n".join(lines) + "\n"

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.text())
        return path
