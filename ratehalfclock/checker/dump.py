"""Reader of the OpenSTA clock and path dumps of the proof block, one for each gate mode."""

from dataclasses import dataclass
from pathlib import Path

from ratehalfclock import ROOT, shown
from ratehalfclock.checker import CheckerError
from ratehalfclock.json_fields import FieldError, Reader, read_json

PROOF = ROOT / "build" / "proof"
SENSES = ("rise", "fall")
MODES = ("F", "C")
BOUNDS = ("early", "late")
# the dump prints 1e-6 ns
RESOLUTION = 1.5e-6


class DumpReader(Reader):
    def fail(self, where, message):
        raise CheckerError(f"{shown(self.path)}: {where}: {message}")

    def at_least_zero(self, data, key, where):
        value = self.field(data, key, float, where)
        if value < 0:
            self.fail(f"{where}.{key}", f"is {value}, below 0")
        return value


@dataclass(frozen=True)
class PinClock:
    """Arrival at a gate's CLK pin from the CLK port edge, and the slew there."""
    time: float
    slew: float


@dataclass(frozen=True)
class GateClock:
    cell: str
    clock: dict
    load: float


@dataclass(frozen=True)
class EdgeClock:
    """Early and late latency from the gate output (or the CLK port) and slew at a register pin."""
    latency: dict
    slew: dict


@dataclass(frozen=True)
class RegisterClock:
    cell: str
    gate: str | None
    clock: dict
    path: tuple
    q_load: dict


@dataclass(frozen=True)
class PairDelay:
    delay_max: float
    delay_min: float
    slew_max: float
    slew_min: float


@dataclass(frozen=True)
class Dump:
    path: Path
    corner: str
    mode: str
    period: float
    high: float
    gates: dict
    points: dict
    registers: dict
    pairs: dict


def dump_path(corner, mode, folder=PROOF):
    return Path(folder) / f"dump_{corner}_{mode}.json"


def gate_clocks(reader, entry, where):
    clock = reader.field(entry, "clock", dict, where)
    where = f"{where}.clock"
    found = {}
    for sense in SENSES:
        edge = reader.field(clock, sense, dict, where)
        found[sense] = PinClock(reader.field(edge, "arrival_ns", float, f"{where}.{sense}"),
                                reader.at_least_zero(edge, "slew_ns", f"{where}.{sense}"))
    return found


def bounds(reader, data, key, where, least=None):
    """{"early": ns, "late": ns}, early never above late."""
    entry = reader.field(data, key, dict, where)
    where = f"{where}.{key}"
    found = {bound: reader.field(entry, bound, float, where) for bound in BOUNDS}
    if least is not None and found["early"] < least:
        reader.fail(f"{where}.early", f"is {found['early']}, below {least}")
    if found["early"] > found["late"] + RESOLUTION:
        reader.fail(where, f"early {found['early']} is above late {found['late']}")
    return found


def edge_clocks(reader, entry, where):
    clock = reader.field(entry, "clock", dict, where)
    where = f"{where}.clock"
    found = {}
    for sense in SENSES:
        edge = reader.field(clock, sense, dict, where)
        found[sense] = EdgeClock(bounds(reader, edge, "latency_ns", f"{where}.{sense}"),
                                 bounds(reader, edge, "slew_ns", f"{where}.{sense}", least=0.0))
    return found


def read_dump(path, mode):
    if mode not in MODES:
        raise CheckerError(f"gate mode {mode!r} is not one of {MODES}")
    reader = DumpReader(path)
    try:
        data = read_json(path)
    except FieldError as err:
        raise CheckerError(str(err)) from None
    if not isinstance(data, dict):
        reader.fail("top", "expected an object")

    # clock
    corner = reader.field(data, "corner", str, "top")
    if reader.field(data, "mode", str, "top") != mode:
        reader.fail("mode", f"is {data['mode']!r}, expected {mode!r}")
    period = reader.field(data, "period_ns", float, "top")
    high = reader.field(data, "high_ns", float, "top")
    if not 0 < high < period:
        reader.fail("high_ns", f"{high} does not lie inside the period {period}")

    # gates
    gates = {}
    for name, entry in reader.field(data, "gates", dict, "top").items():
        where = f"gates.{name}"
        gates[name] = GateClock(reader.field(entry, "cell", str, where),
                                gate_clocks(reader, entry, where),
                                reader.at_least_zero(entry, "load_pf", where))

    # pins on the clock paths below the gates
    points = {}
    for pin, entry in reader.field(data, "clock_points", dict, "top").items():
        where = f"clock_points.{pin}"
        points[pin] = {sense: bounds(reader, reader.field(entry, sense, dict, where), "latency_ns",
                                     f"{where}.{sense}") for sense in SENSES}

    # registers
    registers, passed = {}, set()
    for name, entry in reader.field(data, "registers", dict, "top").items():
        where = f"registers.{name}"
        if name in gates:
            reader.fail(where, "also names a gate")
        if not isinstance(entry, dict) or "gate" not in entry:
            reader.fail(where, "missing 'gate'")
        gate = entry["gate"]
        if gate is not None and gate not in gates:
            reader.fail(f"{where}.gate", f"{gate!r} is not a gate of the dump")
        clock_path = reader.field(entry, "clock_path", list, where)
        for pin in clock_path:
            if not isinstance(pin, str) or pin not in points:
                reader.fail(f"{where}.clock_path", f"{pin!r} is not a clock point of the dump")
        if gate is None and clock_path:
            reader.fail(f"{where}.clock_path", "a register on clk_tree has no clock path below a gate")
        passed.update(clock_path)
        loads = reader.field(entry, "q_load_pf", dict, where)
        registers[name] = RegisterClock(reader.field(entry, "cell", str, where), gate,
                                        edge_clocks(reader, entry, where), tuple(clock_path),
                                        {sense: reader.at_least_zero(loads, sense, f"{where}.q_load_pf")
                                         for sense in SENSES})
    if not registers:
        reader.fail("registers", "is empty")
    unused = sorted(set(points) - passed)
    if unused:
        reader.fail("clock_points", f"{', '.join(unused)} lie on no register's clock path")

    # register pairs; a gate's EN pin may capture
    pairs = {}
    for k, entry in enumerate(reader.field(data, "pairs", list, "top")):
        where = f"pairs[{k}]"
        launch = reader.field(entry, "from", str, where)
        capture = reader.field(entry, "to", str, where)
        if launch not in registers:
            reader.fail(f"{where}.from", f"{launch!r} is not a register of the dump")
        if capture not in registers and capture not in gates:
            reader.fail(f"{where}.to", f"{capture!r} is neither a register nor a gate of the dump")
        senses = tuple(reader.field(entry, key, str, where) for key in ("q", "d"))
        if any(sense not in SENSES for sense in senses):
            reader.fail(where, f"q and d must be rise or fall, got {senses}")
        delay = PairDelay(reader.field(entry, "max_ns", float, where), reader.field(entry, "min_ns", float, where),
                          reader.at_least_zero(entry, "d_slew_max_ns", where),
                          reader.at_least_zero(entry, "d_slew_min_ns", where))
        if delay.delay_max < delay.delay_min:
            reader.fail(where, f"max_ns {delay.delay_max} is below min_ns {delay.delay_min}")
        arcs = pairs.setdefault((launch, capture), {})
        if senses in arcs:
            reader.fail(where, f"{launch} to {capture} {senses[0]}/{senses[1]} is listed twice")
        arcs[senses] = delay
    if not pairs:
        reader.fail("pairs", "is empty")
    return Dump(Path(path), corner, mode, period, high, gates, points, registers, pairs)
