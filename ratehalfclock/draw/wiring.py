"""Wiring shapes that know their net, so that a short or a tight space is refused as it is drawn."""

from dataclasses import dataclass

from ratehalfclock.mag import MagError, units

SPACING = {"locali": 170, "poly": 210, "metal1": 140, "viali": 190, "polycont": 170}
MCON = 170
MET1_ENCLOSURE = 30
MET1_END_ENCLOSURE = 60


class WiringError(ValueError):
    pass


@dataclass(frozen=True)
class Shape:
    layer: str
    net: str
    box: tuple


def separation(a, b):
    """Distances along x and y between two boxes; both zero when they touch or overlap."""
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return dx, dy


class Wiring:
    def __init__(self, cell):
        self.cell = cell
        self.shapes = []

    def conflict(self, layer, net, box):
        """The first shape that a new box would short or crowd, or None."""
        space = SPACING.get(layer, 0)
        for other in self.shapes:
            if other.layer != layer:
                continue
            dx, dy = separation(box, other.box)
            if dx == 0 and dy == 0:
                if other.net != net:
                    return other
            elif dx * dx + dy * dy < space * space:
                return other
        return None

    def check(self, layer, net, box):
        x0, y0, x1, y1 = box
        try:
            for value in box:
                units(value)
        except MagError as err:
            raise WiringError(f"{self.cell.name}: {layer} of {net} at {box}: {err}") from None
        if x1 <= x0 or y1 <= y0:
            raise WiringError(f"{self.cell.name}: empty {layer} of {net} at {box}")
        other = self.conflict(layer, net, box)
        if other is not None:
            dx, dy = separation(box, other.box)
            how = "touches" if dx == 0 and dy == 0 else "is too close to"
            raise WiringError(f"{self.cell.name}: {layer} of {net} at {box} {how} "
                              f"{other.net} at {other.box}")

    def add(self, layer, net, x0, y0, x1, y1):
        box = (x0, y0, x1, y1)
        self.check(layer, net, box)
        self.cell.rect(layer, *box)
        self.shapes.append(Shape(layer, net, box))
        return box

    def known(self, layer, net, x0, y0, x1, y1):
        """Records a shape that something else has drawn already, such as a rail."""
        self.shapes.append(Shape(layer, net, (x0, y0, x1, y1)))

    def track_y(self, index):
        t = self.cell.template
        if not 0 < index < t.track_count - 1:
            raise WiringError(f"{self.cell.name}: met1 track {index} is not an inner track; "
                              f"the rails own tracks 0 and {t.track_count - 1}")
        return t.track_offset + index * t.track_pitch

    def track(self, net, index, xs):
        """A met1 bar on a template track with an mcon centred at each x."""
        y = self.track_y(index)
        half = MCON // 2
        for x in xs:
            self.add("viali", net, x - half, y - half, x + half, y + half)
        reach = half + MET1_END_ENCLOSURE
        return self.add("metal1", net, min(xs) - reach, y - half - MET1_ENCLOSURE,
                        max(xs) + reach, y + half + MET1_ENCLOSURE)
