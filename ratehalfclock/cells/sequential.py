"""Cells drawn as strips of nmos/pmos gate columns on shared diffusion, plus a short route list.

A strip alternates contact columns and gate columns, and strips are separated by a diffusion
break. Where a column's nmos and pmos take different gate nets (a transmission gate on clkp and
clkn) the poly is cut in the gap between the bands, and each half is contacted on its own side:
the nmos half below the nmos band, the pmos half above the pmos band. Routes then join terminals
with li1 in the gap, with poly below or above the bands, or with met1 on a template track.
"""

from dataclasses import dataclass, field

from ratehalfclock.draw import devices
from ratehalfclock.draw.frame import frame
from ratehalfclock.draw.wiring import Wiring, WiringError
from ratehalfclock.template import GRID_NM

SOURCE = "source"
RAILS = {"n": "VGND", "p": "VPWR"}

# thick-oxide device rules
HALF = devices.CONTACT // 2
PAD_HALF = HALF + devices.POLY_CONTACT_ENCLOSURE
BUS_HALF = HALF + 80  # a lone contact needs 80 nm of poly on two opposite sides
DIFF_OVERHANG = 250
POLY_TO_DIFF = 75
DIFF_SPACE = 300
CONTACT_TO_NDIFF = 190
CONTACT_TO_PDIFF = 235
LI_SPACE = 170
PAD_HEIGHT = devices.CONTACT + 2 * devices.LI_ENCLOSURE


@dataclass(frozen=True)
class Contact:
    net: str
    name: str = ""

    @property
    def label(self):
        return self.name or self.net


@dataclass(frozen=True)
class Pair:
    """One gate column: an nmos and a pmos under one poly column, or two halves of it."""
    name: str
    nmos: str
    pmos: str = ""
    length: int = 500
    nmos_width: int = 420
    pmos_width: int = 840
    contact: str = "gap"

    @property
    def pmos_net(self):
        return self.pmos or self.nmos

    @property
    def split(self):
        return self.pmos_net != self.nmos


@dataclass(frozen=True)
class Strip:
    items: tuple
    align: str = ""


@dataclass(frozen=True)
class Gap:
    net: str
    refs: tuple


@dataclass(frozen=True)
class Track:
    net: str
    index: int
    refs: tuple


@dataclass(frozen=True)
class Bus:
    net: str
    gate: str
    contact: str
    side: str = "below"


@dataclass(frozen=True)
class Pin:
    net: str
    ref: str
    direction: str = "input"
    use: str = "signal"


@dataclass
class Column:
    contact: Contact
    x: int
    li: dict


@dataclass
class Gate:
    pair: Pair
    x0: int
    x1: int
    spans: dict
    pads: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)

    @property
    def centre(self):
        return (self.x0 + self.x1) // 2


def snap(nm):
    return nm // 5 * 5


def steps(left, right):
    return left.nmos_width != right.nmos_width or left.pmos_width != right.pmos_width


def check_strips(name, strips):
    for number, strip in enumerate(strips, start=1):
        items = strip.items
        if len(items) < 3 or len(items) % 2 == 0:
            raise WiringError(f"{name}: strip {number} must run contact, gate, ..., contact")
        for index, item in enumerate(items):
            wanted = Contact if index % 2 == 0 else Pair
            if not isinstance(item, wanted):
                raise WiringError(f"{name}: strip {number} item {index} should be a {wanted.__name__}")
            if wanted is Pair:
                for size in (item.length, item.nmos_width, item.pmos_width):
                    if not isinstance(size, int) or size <= 0 or size % GRID_NM:
                        raise WiringError(f"{name}: {item.name} has a size of {size!r} nm, "
                                          f"off the {GRID_NM} nm grid")


def terminals(name, strips):
    seen = set()
    for strip in strips:
        for item in strip.items:
            label = item.label if isinstance(item, Contact) else item.name
            if label in seen:
                raise WiringError(f"{name}: {label} names two columns; give the contacts names")
            seen.add(label)


def shared_contacts(strips):
    """Contacts with a gate on each side, which join two devices on their own."""
    return {item.label for strip in strips for item in strip.items[1:-1] if isinstance(item, Contact)}


def check_connections(name, strips, routes, pins):
    """Every net must come out as one piece once the routes are joined."""
    parent = {}

    def find(key):
        while parent[key] != key:
            parent[key] = parent[parent[key]]
            key = parent[key]
        return key

    nets = {}
    for strip in strips:
        for item in strip.items:
            if isinstance(item, Contact):
                if item.net != SOURCE:
                    nets.setdefault(item.net, []).append(item.label)
            elif item.split:
                nets.setdefault(item.nmos, []).append((item.name, "n"))
                nets.setdefault(item.pmos_net, []).append((item.name, "p"))
            else:
                nets.setdefault(item.nmos, []).append(item.name)
    for keys in nets.values():
        for key in keys:
            parent[key] = key

    def key_of(ref, net):
        for key in nets.get(net, []):
            if key == ref or (isinstance(key, tuple) and key[0] == ref):
                return key
        raise WiringError(f"{name}: route of {net} names {ref}, which has no {net} terminal")

    for route in routes:
        refs = (route.gate, route.contact) if isinstance(route, Bus) else route.refs
        keys = [key_of(ref, route.net) for ref in refs]
        for key in keys[1:]:
            parent[find(key)] = find(keys[0])

    pinned = {pin.net for pin in pins}
    for pin in pins:
        key_of(pin.ref, pin.net)
    for net, keys in nets.items():
        pieces = {find(key) for key in keys}
        if len(pieces) > 1:
            raise WiringError(f"{name}: net {net} is left in {len(pieces)} pieces")
        if len(keys) == 1 and net not in pinned and keys[0] not in shared_contacts(strips):
            raise WiringError(f"{name}: net {net} reaches only {keys[0]}")


class Layout:
    def __init__(self, t, name, sites, strips, lef_class):
        self.t = t
        self.cell = frame(t, name, sites, lef_class)
        self.width = self.cell.width
        self.wiring = Wiring(self.cell)
        self.strips = strips
        self.columns = {}
        self.gates = {}

        # rails, as the frame drew them
        for net, y in (("VGND", 0), ("VPWR", t.height)):
            self.wiring.known("locali", net, 0, y - t.li1_rail // 2, self.width, y + t.li1_rail // 2)
            self.wiring.known("metal1", net, 0, y - t.met1_rail // 2, self.width, y + t.met1_rail // 2)

        # rows for gate contacts in the gap and for poly buses next to the rails
        self.gap_y = snap(t.pdiff_bottom - CONTACT_TO_PDIFF - HALF)
        self.gap_low = self.gap_y - HALF - devices.LI_ENCLOSURE
        self.gap_high = self.gap_y + HALF + devices.LI_ENCLOSURE
        reach = t.li1_rail // 2 + LI_SPACE + devices.LI_ENCLOSURE + HALF
        self.bus_rows = {"below": reach, "above": t.height - reach}

    def spans(self, pair):
        n = (self.t.ndiff_top - pair.nmos_width, self.t.ndiff_top)
        p = (self.t.pdiff_bottom, self.t.pdiff_bottom + pair.pmos_width)
        if n[0] < self.t.ndiff_bottom or p[1] > self.t.pdiff_top:
            raise WiringError(f"{self.cell.name}: {pair.name} does not fit the device bands")
        return {"n": n, "p": p}

    # placement along x
    def offsets(self, items):
        """Left edges of each item from the strip's diffusion edge, and the strip's length."""
        places = []
        x = devices.DIFF_ENCLOSURE
        for index, item in enumerate(items):
            if isinstance(item, Contact):
                places.append(x)
                x += devices.CONTACT + devices.CONTACT_TO_GATE
            else:
                if index >= 2 and steps(items[index - 2], item):
                    x = max(x, places[-2] + items[index - 2].length + DIFF_OVERHANG + POLY_TO_DIFF)
                places.append(x)
                x += item.length + devices.CONTACT_TO_GATE
        return places, x - devices.CONTACT_TO_GATE + devices.DIFF_ENCLOSURE

    def place(self):
        t = self.t
        start = t.side_margin
        placed = []
        for number, strip in enumerate(self.strips, start=1):
            places, length = self.offsets(strip.items)
            if strip.align:
                # the named column's centre moves right onto the next site centre
                index = next((i for i, item in enumerate(strip.items)
                              if (item.label if isinstance(item, Contact) else item.name) == strip.align), None)
                if index is None:
                    raise WiringError(f"{self.cell.name}: strip {number} has no {strip.align} to align")
                item = strip.items[index]
                size = devices.CONTACT if isinstance(item, Contact) else item.length
                start += (t.column_offset - start - places[index] - size // 2) % t.column_pitch
            placed.append((start, places, length))
            start += length + DIFF_SPACE
        end = start - DIFF_SPACE
        if end + t.side_margin > self.width:
            raise WiringError(f"{self.cell.name}: devices end at {end} nm and do not fit "
                              f"{self.width // t.site_width} sites")
        self.end = end
        return placed

    # devices
    def draw_strip(self, items, start, places):
        pairs = [(i, item) for i, item in enumerate(items) if isinstance(item, Pair)]
        for index, pair in pairs:
            x0 = start + places[index]
            gate = Gate(pair, x0, x0 + pair.length, self.spans(pair))
            self.gates[pair.name] = gate

        for kind in ("n", "p"):
            layers = devices.KINDS[kind]
            for index, pair in pairs:
                gate = self.gates[pair.name]
                y0, y1 = gate.spans[kind]
                left = self.reach(items, index, -1, kind, start, places)
                right = self.reach(items, index, +1, kind, start, places)
                self.cell.rect(layers["diff"], left, y0, right, y1)
                self.cell.rect(layers["fet"], gate.x0, y0, gate.x1, y1)

        for index, item in enumerate(items):
            if isinstance(item, Contact):
                self.draw_column(items, index, start + places[index])

    def reach(self, items, index, side, kind, start, places):
        """How far a device's diffusion runs towards one side."""
        gate = self.gates[items[index].name]
        beyond = index + 2 * side
        if not 0 <= beyond < len(items):
            contact = start + places[index + side]
            return contact - devices.DIFF_ENCLOSURE if side < 0 else contact + devices.CONTACT + devices.DIFF_ENCLOSURE
        other = self.gates[items[beyond].name]
        mine = gate.spans[kind][1] - gate.spans[kind][0]
        theirs = other.spans[kind][1] - other.spans[kind][0]
        if mine <= theirs:
            return other.x1 if side < 0 else other.x0
        return gate.x0 - DIFF_OVERHANG if side < 0 else gate.x1 + DIFF_OVERHANG

    def draw_column(self, items, index, x):
        contact = items[index]
        neighbours = [self.gates[items[i].name] for i in (index - 1, index + 1) if 0 <= i < len(items)]
        spans, li = {}, {}
        for kind in ("n", "p"):
            low = max(g.spans[kind][0] for g in neighbours)
            high = min(g.spans[kind][1] for g in neighbours)
            rows = devices.contact_stack(low, high)
            for y in rows:
                self.cell.rect(devices.KINDS[kind]["contact"], x, y, x + devices.CONTACT, y + devices.CONTACT)
            spans[kind] = (rows[0] - devices.LI_ENCLOSURE, rows[-1] + devices.CONTACT + devices.LI_ENCLOSURE)
        if contact.net == SOURCE:
            li["n"] = self.wiring.add("locali", RAILS["n"], x, 0, x + devices.CONTACT, spans["n"][1])
            li["p"] = self.wiring.add("locali", RAILS["p"], x, spans["p"][0], x + devices.CONTACT, self.t.height)
        else:
            li["n"] = li["p"] = self.wiring.add("locali", contact.net, x, spans["n"][0],
                                                x + devices.CONTACT, spans["p"][1])
        self.columns[contact.label] = Column(contact, x, li)

    # gates
    def draw_gates(self, buses):
        for bus in buses:
            if bus.side not in self.bus_rows:
                raise WiringError(f"{self.cell.name}: bus of {bus.net} runs {bus.side!r}")
        bussed = {bus.gate: self.bus_rows[bus.side] for bus in buses}
        for gate in self.gates.values():
            pair = gate.pair
            (ny0, ny1), (py0, py1) = gate.spans["n"], gate.spans["p"]
            if pair.split:
                sides = {"n": "below", "p": "above"}
            elif pair.name in bussed:
                sides = {}
            elif pair.contact in ("gap", "below", "above"):
                sides = {"n": pair.contact}
            else:
                raise WiringError(f"{self.cell.name}: {pair.name} has gate contact {pair.contact!r}")

            rows = {"gap": self.gap_y,
                    "below": snap(ny0 - CONTACT_TO_NDIFF - HALF),
                    "above": py1 + CONTACT_TO_PDIFF + HALF}
            bottom = ny0 - devices.POLY_ENDCAP
            top = py1 + devices.POLY_ENDCAP
            if pair.name in bussed:
                bottom = min(bottom, bussed[pair.name] - BUS_HALF)
                top = max(top, bussed[pair.name] + BUS_HALF)
            for side, row in sides.items():
                if row == "below":
                    bottom = min(bottom, rows[row] - PAD_HALF)
                if row == "above":
                    top = max(top, rows[row] + PAD_HALF)

            if pair.split:
                self.wiring.add("poly", pair.nmos, gate.x0, bottom, gate.x1, ny1 + devices.POLY_ENDCAP)
                self.wiring.add("poly", pair.pmos_net, gate.x0, py0 - devices.POLY_ENDCAP, gate.x1, top)
            else:
                self.wiring.add("poly", pair.nmos, gate.x0, bottom, gate.x1, top)

            for side, row in sides.items():
                net = pair.nmos if side == "n" else pair.pmos_net
                gate.pads[net] = self.poly_contact(net, gate.centre, rows[row])
                gate.rows[net] = row

    def poly_contact(self, net, xc, yc):
        self.wiring.add("polycont", net, xc - HALF, yc - HALF, xc + HALF, yc + HALF)
        return self.wiring.add("locali", net, xc - HALF, yc - HALF - devices.LI_ENCLOSURE,
                               xc + HALF, yc + HALF + devices.LI_ENCLOSURE)

    # routes
    def column(self, ref, net):
        column = self.columns[ref]
        if column.contact.net != net:
            raise WiringError(f"{self.cell.name}: {ref} is not on {net}")
        return column

    def pad(self, ref, net, row=None):
        gate = self.gates[ref]
        if net not in gate.pads:
            raise WiringError(f"{self.cell.name}: {ref} has no {net} gate contact")
        if row is not None and gate.rows[net] != row:
            raise WiringError(f"{self.cell.name}: the {net} contact of {ref} is not in the {row}")
        return gate.pads[net]

    def gap(self, route):
        boxes = []
        for ref in route.refs:
            if ref in self.columns:
                boxes.append(self.column(ref, route.net).li["n"])
            else:
                boxes.append(self.pad(ref, route.net, "gap"))
        self.wiring.add("locali", route.net, min(b[0] for b in boxes), self.gap_low,
                        max(b[2] for b in boxes), self.gap_high)

    def track(self, route):
        y = self.wiring.track_y(route.index)
        xs = []
        for ref in route.refs:
            if ref in self.columns:
                box = self.column(ref, route.net).li["n"]
            else:
                box = self.pad(ref, route.net)
            x0, y0, x1, y1 = box
            if y - HALF < y0 or y + HALF > y1:
                self.wiring.add("locali", route.net, x0, min(y0, y - HALF), x1, max(y1, y + HALF))
            xs.append((x0 + x1) // 2)
        self.wiring.track(route.net, route.index, xs)

    def bus(self, route):
        """Poly from a gate past its neighbours to a poly contact beside a contact column."""
        gate = self.gates[route.gate]
        if gate.pair.split or gate.pair.nmos != route.net:
            raise WiringError(f"{self.cell.name}: {route.gate} is not a whole gate on {route.net}")
        column = self.column(route.contact, route.net)
        row = self.bus_rows[route.side]
        middle = column.x + HALF
        toward = 1 if gate.centre > middle else -1
        low, high = row - HALF - devices.LI_ENCLOSURE, row + HALF + devices.LI_ENCLOSURE
        if route.side == "below":
            drop = (column.x, low, column.x + devices.CONTACT, column.li["n"][1])
        else:
            drop = (column.x, column.li["p"][3], column.x + devices.CONTACT, high)
        for shift in range(0, abs(gate.centre - middle), 5):
            xc = middle + toward * shift
            poly = (min(gate.x0, xc - PAD_HALF), row - BUS_HALF, max(gate.x1, xc + PAD_HALF), row + BUS_HALF)
            join = (min(column.x, xc - HALF), low, max(column.x + devices.CONTACT, xc + HALF), high)
            if not any(self.wiring.conflict(layer, route.net, box)
                       for layer, box in (("poly", poly), ("locali", join), ("locali", drop))):
                break
        else:
            raise WiringError(f"{self.cell.name}: no room for the poly bus from {route.gate} to {route.contact}")
        self.wiring.add("poly", route.net, *poly)
        self.wiring.add("polycont", route.net, xc - HALF, row - HALF, xc + HALF, row + HALF)
        self.wiring.add("locali", route.net, *join)
        self.wiring.add("locali", route.net, *drop)

    # pins
    def pin(self, pin):
        """Widens the terminal's li1 over the nearest site centre it can reach, and labels it."""
        if pin.ref in self.columns:
            box = self.column(pin.ref, pin.net).li["n"]
        else:
            box = self.pad(pin.ref, pin.net)
        x0, y0, x1, y1 = box
        middle = (x0 + x1) // 2
        for centre in sorted(self.t.columns(self.width), key=lambda c: (abs(c - middle), c)):
            if abs(centre - middle) > self.t.column_pitch:
                break
            left, right = min(x0, centre - HALF), max(x1, centre + HALF)
            if left < HALF or right > self.width - HALF:
                continue
            window = self.clear_rows(pin.net, left, right, y0, y1)
            if window is not None:
                wide = (left, window[0], right, window[1])
                self.wiring.add("locali", pin.net, *wide)
                self.cell.port(pin.net, "locali", *wide, use=pin.use, direction=pin.direction)
                return wide
        raise WiringError(f"{self.cell.name}: pin {pin.net} cannot reach a site-centre column")

    def clear_rows(self, net, left, right, low, high):
        """The tallest stretch of low..high where li1 from left to right keeps clear of other shapes."""
        blocked = []
        for shape in self.wiring.shapes:
            if shape.layer != "locali" or shape.net == net:
                continue
            sx0, sy0, sx1, sy1 = shape.box
            if sx0 - LI_SPACE < right and sx1 + LI_SPACE > left:
                blocked.append((sy0 - LI_SPACE, sy1 + LI_SPACE))
        best = None
        bottom = low
        for b0, b1 in sorted(blocked) + [(high, high)]:
            top = min(b0, high)
            if top - bottom >= PAD_HEIGHT and (best is None or top - bottom > best[1] - best[0]):
                best = (bottom, top)
            bottom = max(bottom, b1)
        return best


def draw(t, name, sites, strips, routes, pins, lef_class="CORE"):
    check_strips(name, strips)
    terminals(name, strips)
    check_connections(name, strips, routes, pins)

    layout = Layout(t, name, sites, strips, lef_class)
    for strip, (start, places, _) in zip(strips, layout.place()):
        layout.draw_strip(strip.items, start, places)
    layout.draw_gates([route for route in routes if isinstance(route, Bus)])

    # buses first, since they pick their place among the gates' poly
    for route in routes:
        if isinstance(route, Bus):
            layout.bus(route)
    for route in routes:
        if isinstance(route, Gap):
            layout.gap(route)
    for route in routes:
        if isinstance(route, Track):
            layout.track(route)
    for pin in pins:
        layout.pin(pin)
    layout.cell.layout = layout
    return layout.cell
