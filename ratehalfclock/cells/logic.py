"""Static CMOS cells built from one row of shared nmos/pmos columns.

A cell is a left-to-right sequence of contact columns and gates. Each contact column
is a source (nmos to VGND, pmos to VPWR) or a drain net whose nmos and pmos contacts
are joined by a li1 strip across the gap between the bands. Gates of one net are
joined by a poly bar in that gap. Signal nets then run as li1 bars along the gap.
"""

from dataclasses import dataclass

from ratehalfclock.draw import devices
from ratehalfclock.draw.frame import frame

LENGTH = 500
LI_SPACE = 170
POLY_SPACE = 210
HALF = devices.CONTACT // 2


@dataclass(frozen=True)
class Gate:
    net: str
    contact: str = "gap"


@dataclass(frozen=True)
class Column:
    net: str


SOURCE = "source"


def snap(nm):
    return nm // 5 * 5


class Layout:
    def __init__(self, t, cell, sequence, nmos_width, pmos_width, x0):
        self.t = t
        self.cell = cell
        self.sequence = sequence
        self.x0 = x0

        # band geometry
        self.gap_y = snap(t.pdiff_bottom - 235 - HALF)
        self.pad_low = self.gap_y - HALF - devices.LI_ENCLOSURE
        self.pad_high = self.gap_y + HALF + devices.LI_ENCLOSURE
        self.ny0, self.ny1 = t.ndiff_top - nmos_width, t.ndiff_top
        self.py0, self.py1 = t.pdiff_bottom, t.pdiff_bottom + pmos_width
        if self.ny0 < t.ndiff_bottom or self.py1 > t.pdiff_top:
            raise ValueError(f"{cell.name}: devices do not fit their bands")
        self.below_y = snap(self.ny0 - 190 - HALF)

        # contact columns keep their li1 clear of the gap's bars
        n_high = self.pad_low - LI_SPACE - devices.LI_ENCLOSURE + devices.DIFF_END_ENCLOSURE
        p_low = self.pad_high + LI_SPACE + devices.LI_ENCLOSURE - devices.DIFF_END_ENCLOSURE
        items = [LENGTH if isinstance(item, Gate) else "c" for item in sequence]
        columns = [i for i, item in enumerate(sequence) if isinstance(item, Column)]
        n_rows = {k: (self.ny0, min(self.ny1, n_high)) for k in range(len(columns))}
        p_rows = {k: (max(self.py0, p_low), self.py1) for k in range(len(columns))}
        self.nmos = devices.strip(cell, "n", x0, self.ny0, self.ny1, items, n_rows)
        self.pmos = devices.strip(cell, "p", x0, self.py0, self.py1, items, p_rows)
        self.columns = dict(zip(columns, self.nmos.contacts))
        gate_index = [i for i, item in enumerate(sequence) if isinstance(item, Gate)]
        self.gates = dict(zip(gate_index, self.nmos.gates))

    def draw(self):
        cell, t = self.cell, self.t
        bars = {}
        self.tops = {}

        # columns: sources to the rails, drains across the gap
        for index, x in self.columns.items():
            net = self.sequence[index].net
            if net == SOURCE:
                devices.contact_li(cell, self.nmos, self.nmos.contacts.index(x), low=0)
                devices.contact_li(cell, self.pmos, self.pmos.contacts.index(x), high=t.height)
            else:
                bottom = devices.contact_li(cell, self.nmos, self.nmos.contacts.index(x))[1]
                top = devices.contact_li(cell, self.pmos, self.pmos.contacts.index(x))[3]
                cell.rect("locali", x, bottom, x + devices.CONTACT, top)
                self.tops[x] = top
                bars.setdefault(net, []).append((x, x + devices.CONTACT))

        # gates, poly bars and gate contacts
        by_net = {}
        for index, (gx0, gx1) in self.gates.items():
            by_net.setdefault(self.sequence[index], []).append((gx0, gx1))
        pads = {}
        for gate, spans in by_net.items():
            for gx0, gx1 in spans:
                low = self.ny0 - devices.POLY_ENDCAP
                if gate.contact == "below":
                    low = self.below_y - HALF - devices.POLY_CONTACT_ENCLOSURE
                devices.gate_poly(cell, gx0, gx1, low, self.py1 + devices.POLY_ENDCAP)
            if len(spans) > 1:
                cell.rect("poly", spans[0][0], self.gap_y - HALF - devices.POLY_CONTACT_ENCLOSURE,
                          spans[-1][1], self.gap_y + HALF + devices.POLY_CONTACT_ENCLOSURE)
            gx0, gx1 = spans[0]
            y = self.below_y if gate.contact == "below" else self.gap_y
            pad = devices.poly_contact(cell, (gx0 + gx1) // 2, y)
            pads[gate.net] = pad
            if gate.contact == "gap":
                bars.setdefault(gate.net, []).append((pad[0], pad[2]))

        # li1 bars along the gap, one per signal net
        spans = []
        for net, parts in bars.items():
            left = min(p[0] for p in parts)
            right = max(p[1] for p in parts)
            if len(parts) > 1:
                cell.rect("locali", left, self.pad_low, right, self.pad_high)
            spans.append((left, right, net))
        spans.sort()
        for (a0, a1, net_a), (b0, b1, net_b) in zip(spans, spans[1:]):
            if b0 - a1 < LI_SPACE:
                raise ValueError(f"{cell.name}: gap bars of {net_a} and {net_b} collide")
        self.pads = pads
        return self

    def drain_strip(self, net):
        xs = [x for index, x in self.columns.items() if self.sequence[index].net == net]
        return xs

    def pin(self, net, box, direction):
        """Widens a li1 shape of the net over the nearest site-centre column and labels it."""
        x0, y0, x1, y1 = box
        width = self.cell.width
        centre = (x0 + x1) // 2
        best = min(self.t.columns(width), key=lambda c: (abs(c - centre), c))
        x0 = min(x0, best - HALF)
        x1 = max(x1, best + HALF)
        if x0 < HALF or x1 > width - HALF:
            raise ValueError(f"{self.cell.name}: pin {net} cannot reach a site-centre column")
        self.cell.rect("locali", x0, y0, x1, y1)
        self.cell.port(net, "locali", x0, y0, x1, y1, direction=direction)


def span(sequence):
    columns = sum(isinstance(item, Column) for item in sequence)
    gates = sum(isinstance(item, Gate) for item in sequence)
    return (2 * devices.DIFF_ENCLOSURE + columns * devices.CONTACT + gates * LENGTH
            + 2 * gates * devices.CONTACT_TO_GATE)


def build(t, name, sites, sequence, nmos_width, pmos_width, pins, x0=None, lef_class="CORE"):
    cell = frame(t, name, sites, lef_class)
    width = cell.width
    total = span(sequence)
    if x0 is None:
        # first gate centred on a site column, so its contact is the pin
        first = next(i for i, item in enumerate(sequence) if isinstance(item, Gate))
        offset = span(sequence[:first]) - devices.DIFF_ENCLOSURE + devices.CONTACT_TO_GATE + LENGTH // 2
        x0 = min(c - offset for c in t.columns(width) if c - offset >= t.side_margin)
    if x0 < t.side_margin or x0 + total > width - t.side_margin:
        raise ValueError(f"{name}: {total} nm of devices do not fit {sites} sites")
    layout = Layout(t, cell, sequence, nmos_width, pmos_width, x0).draw()
    for net, direction in pins:
        if net in layout.pads:
            layout.pin(net, layout.pads[net], direction)
        else:
            x = layout.drain_strip(net)[0]
            layout.pin(net, (x, layout.pad_high + LI_SPACE, x + devices.CONTACT, layout.tops[x]), direction)
    return cell
