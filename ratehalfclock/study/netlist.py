"""Devices and wiring capacitors of one subcircuit, and the capacitance that each of its nets switches."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from ratehalfclock import shown
from ratehalfclock.study import StudyError

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
NET = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


@dataclass(frozen=True)
class Junction:
    """Zero-bias capacitance (fF/um2 or fF/um), grading coefficient and built-in potential (V)."""
    capacitance: float
    grading: float
    potential: float

    def share(self, vdd):
        """Charge over a 0 to vdd reverse swing against the zero-bias capacitance's."""
        exponent = 1 - self.grading
        return self.potential / (exponent * vdd) * ((1 + vdd / self.potential) ** exponent - 1)


@dataclass(frozen=True)
class DeviceKind:
    """Capacitance of one device type: gate oxide (fF/um2), overlap on each side (fF/um), junctions."""
    oxide: float
    overlap: float
    area: Junction
    perimeter: Junction


# From the kit's tt model cards of the g5v0d10v5 devices: 11.6 and 11.75 nm of oxide, cgso and
# cgdo, and cjs, mjs, pbs (area) and cjsws, mjsws, pbsws (perimeter).
DEVICE_KINDS = {
    "sky130_fd_pr__nfet_g5v0d10v5": DeviceKind(2.98, 0.275, Junction(0.831, 0.295, 0.725),
                                               Junction(0.0864, 0.0376, 0.291)),
    "sky130_fd_pr__pfet_g5v0d10v5": DeviceKind(2.94, 0.194, Junction(0.741, 0.340, 0.659),
                                               Junction(0.0996, 0.247, 1.0)),
}


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict


@dataclass(frozen=True)
class Capacitor:
    name: str
    first: str
    second: str
    farads: float


@dataclass
class Subcircuit:
    path: Path
    name: str
    ports: list
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)

    @property
    def nets(self):
        """Every net but the supplies, ports first."""
        found = [port for port in self.ports if port not in SUPPLIES]
        for device in self.devices:
            found += [node for node in (device.drain, device.gate, device.source, device.bulk)
                      if node not in SUPPLIES and node not in found]
        for capacitor in self.capacitors:
            found += [node for node in (capacitor.first, capacitor.second)
                      if node not in SUPPLIES and node not in found]
        return found

    @property
    def inner_nets(self):
        return [net for net in self.nets if net not in self.ports]

    def channel_neighbours(self, net):
        """Nets that net reaches through the channel of one device, the supplies left out."""
        found = []
        for device in self.devices:
            for one, other in ((device.drain, device.source), (device.source, device.drain)):
                if one == net and other != net and other not in SUPPLIES and other not in found:
                    found.append(other)
        return found


def number(text, where):
    found = NUMBER.match(text)
    if not found:
        raise StudyError(f"{where}: {text!r} is not a number")
    suffix = found.group(2).lower() if found.group(2) else None
    return float(found.group(1)) * SCALE[suffix]


def logical_lines(path):
    """(line number, text) with continuation lines joined and comments dropped."""
    lines = []
    for line_number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((line_number, stripped))
    return lines


def read(path, cell):
    """The subcircuit cell of a SPICE file: its ports, transistors and capacitors."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{shown(path)}: no such file")
    found = None
    for line_number, line in logical_lines(path):
        where = f"{shown(path)} line {line_number}"
        words = line.split()
        head = words[0].lower()
        if found is None:
            if head == ".subckt" and len(words) > 1 and words[1] == cell:
                found = Subcircuit(path, cell, [word for word in words[2:] if "=" not in word])
            continue
        if head == ".ends":
            break
        if head[0] in "xm":
            if len(words) < 6 or any("=" in word for word in words[1:6]):
                raise StudyError(f"{where}: a transistor needs four nodes and a model")
            params = {}
            for word in words[6:]:
                key, _, value = word.partition("=")
                if not value:
                    raise StudyError(f"{where}: {word!r} is not a parameter")
                params[key.lower()] = number(value, where)
            if words[5] not in DEVICE_KINDS:
                raise StudyError(f"{where}: no capacitance figures for model {words[5]}")
            if "w" not in params or "l" not in params:
                raise StudyError(f"{where}: {words[0]} has no w or l")
            found.devices.append(Device(words[0], *words[1:6], params))
        elif head[0] == "c":
            if len(words) != 4:
                raise StudyError(f"{where}: a capacitor needs two nodes and a value")
            found.capacitors.append(Capacitor(words[0], words[1], words[2], number(words[3], where)))
        else:
            raise StudyError(f"{where}: unexpected element {words[0]}")
    else:
        if found is None:
            raise StudyError(f"{shown(path)}: no .subckt {cell}")
        raise StudyError(f"{shown(path)}: .subckt {cell} has no .ends")
    bad = [net for net in found.nets if not NET.match(net)]
    if bad:
        raise StudyError(f"{shown(path)}: net names {', '.join(bad)} cannot be probed")
    return found


def net_capacitance(sub, vdd):
    """Farads on every net: wiring capacitors in full, gate oxide and overlap, and drain and source
    junctions charged over a 0 to vdd swing."""
    femto = {net: 0.0 for net in sub.nets}
    for capacitor in sub.capacitors:
        for node in (capacitor.first, capacitor.second):
            if node in femto:
                femto[node] += capacitor.farads * 1e15
    for device in sub.devices:
        kind = DEVICE_KINDS[device.model]
        width, length = device.params["w"], device.params["l"]
        copies = device.params.get("m", 1.0) * device.params.get("mult", 1.0)
        if device.gate in femto:
            femto[device.gate] += copies * (kind.oxide * width * length + 2 * kind.overlap * width)
        for node, side in ((device.drain, "d"), (device.source, "s")):
            if node in femto:
                area = device.params.get(f"a{side}", 0.0)
                perimeter = device.params.get(f"p{side}", 0.0)
                femto[node] += copies * (kind.area.capacitance * kind.area.share(vdd) * area
                                         + kind.perimeter.capacitance * kind.perimeter.share(vdd) * perimeter)
    return {net: value * 1e-15 for net, value in femto.items()}
