"""The clock bench of a flip-flop: 16 copies on one rhc_buf_4, D held or on the pattern."""

import bisect
from dataclasses import dataclass
from pathlib import Path

from ratehalfclock import shown, spice
from ratehalfclock.char.bench import OPTIONS, SLEW_HIGH, SLEW_LOW
from ratehalfclock.library import CORNERS
from ratehalfclock.study import StudyError
from ratehalfclock.study.netlist import SUPPLIES
from ratehalfclock.study.workload import LOAD_FF, PATTERN, Workload, WorkloadError, count, read_waveform

COPIES = 16
BIT_NS = 10.0
FIRST_EDGE_NS = 10.0
SOURCE_RAMP_NS = 0.1

# Two bits of start-up, then 16 bits (one whole pattern) of measurement. The window opens
# QUIET_NS before a capturing edge, when every node of the bench has settled.
STARTUP_BITS = 2
WINDOW_BITS = 16
QUIET_NS = 2.0

# Largest time step. Against 10 ps it moves the clock energy of rhc_detff_1 by 0.7 % and
# runs seven times faster.
STEP_NS = 0.1

CASES = ("held_0", "held_1", "pattern")
WAVEFORM = "wave.txt"
CLOCK_BUFFER = "rhc_buf_4"
DATA_BUFFER = "rhc_buf_1"

# Top-level nodes of copy 0, the copy that is probed
CLOCK_PIN, DATA_PIN, OUTPUT_PIN = "clk", "d", "q"
CLOCK_TREE = "clktree"
CURRENTS = {"buffer": "i(vbuffer)", "cells": "i(vcells)", "pin": "i(vpin)"}

# supply of the D drivers, which only the pattern run has
DRIVER_CURRENT = "i(vdrivers)"


def bit(k, pattern=PATTERN):
    return int(pattern[k % len(pattern)])


@dataclass(frozen=True)
class Clocking:
    """CLK of a cell with capturing edges edges: capturing edge k lies at FIRST_EDGE_NS + k * BIT_NS."""
    edges: tuple

    def __post_init__(self):
        if not self.edges or set(self.edges) - {"rise", "fall"} or len(set(self.edges)) != len(self.edges):
            raise StudyError(f"capturing edges must be rise, fall or both, got {self.edges!r}")

    @property
    def dual(self):
        return len(self.edges) == 2

    @property
    def period_ns(self):
        return BIT_NS * (2 if self.dual else 1)

    @property
    def first(self):
        return self.edges[0]

    def capturing(self, number):
        """(time in ns, sense) of capturing edges 0 to number - 1."""
        if self.dual:
            other = "fall" if self.first == "rise" else "rise"
            return [(FIRST_EDGE_NS + k * BIT_NS, self.first if k % 2 == 0 else other) for k in range(number)]
        return [(FIRST_EDGE_NS + k * BIT_NS, self.first) for k in range(number)]

    def clock_edges(self, start_ns, stop_ns):
        """(time in ns, sense) of every CLK edge in [start_ns, stop_ns)."""
        half = self.period_ns / 2
        other = "fall" if self.first == "rise" else "rise"
        found, k = [], 0
        while FIRST_EDGE_NS + k * half < stop_ns:
            at = FIRST_EDGE_NS + k * half
            if at >= start_ns:
                found.append((at, self.first if k % 2 == 0 else other))
            k += 1
        return found

    def source(self):
        high = "{vdd}"
        low, top = ("0", high) if self.first == "rise" else (high, "0")
        width = self.period_ns / 2 - SOURCE_RAMP_NS
        return (f"PULSE({low} {top} {FIRST_EDGE_NS - SOURCE_RAMP_NS / 2:g}n {SOURCE_RAMP_NS:g}n "
                f"{SOURCE_RAMP_NS:g}n {width:g}n {self.period_ns:g}n)")


def window_ns():
    start = FIRST_EDGE_NS + STARTUP_BITS * BIT_NS - QUIET_NS
    return start, start + WINDOW_BITS * BIT_NS


def bits_run():
    return STARTUP_BITS + WINDOW_BITS


def stop_ns():
    """The run ends QUIET_NS past the capturing edge after the last bit."""
    return FIRST_EDGE_NS + bits_run() * BIT_NS + QUIET_NS


def data_change_ns(k):
    """Middle of D's move to bit k, half a bit before capturing edge k."""
    return FIRST_EDGE_NS - BIT_NS / 2 + k * BIT_NS


def data_source(pattern=PATTERN):
    """D of the pattern, changing in the middle of each bit; before bit 0 it holds the pattern's last bit."""
    level = {0: "0", 1: "{vdd}"}
    points = [f"0 {level[bit(-1, pattern)]}"]
    for k in range(bits_run() + 1):
        if bit(k, pattern) != bit(k - 1, pattern):
            at = data_change_ns(k) - SOURCE_RAMP_NS / 2
            points += [f"{at:g}n {level[bit(k - 1, pattern)]}", f"{at + SOURCE_RAMP_NS:g}n {level[bit(k, pattern)]}"]
    return f"PWL({' '.join(points)})"


def instance(name, cell, ports, nodes, supply):
    """An X line in the subcircuit's port order, with VPWR and VPB on supply and VGND and VNB on 0."""
    wired = {"VGND": "0", "VNB": "0", "VPB": supply, "VPWR": supply, **nodes}
    missing = [port for port in ports if port not in wired]
    if missing:
        raise StudyError(f"{cell}: no node for port {', '.join(missing)}")
    return f"{name} {' '.join(wired[port] for port in ports)} {cell}"


@dataclass
class Circuit:
    """The cell under test, its pins and the netlists of the cell and both drivers."""
    info: object
    netlists: dict
    subcircuits: dict

    @property
    def cell(self):
        return self.info.name

    def pins(self):
        storage = self.info.storage
        if storage is None or len(storage.data) != 1 or len(self.info.outputs) != 1:
            raise StudyError(f"{self.cell}: the clock bench needs one data pin, one clock and one output")
        if storage.next_state.strip() != storage.data[0]:
            raise StudyError(f"{self.cell}: next_state {storage.next_state!r} is not the data pin")
        (output,) = self.info.outputs
        return storage.data[0], storage.clock, output

    def probes(self):
        """Waveform column of each net of the cell (copy 0) and of the clock buffer. The buffer's
        input is the ideal source's, so it has none."""
        data, clock, output = self.pins()
        cell = self.subcircuits[self.cell]
        buffer = self.subcircuits[CLOCK_BUFFER]
        ports = {data: DATA_PIN, clock: CLOCK_PIN, output: OUTPUT_PIN}
        unknown = [net for net in cell.ports if net not in ports and net not in SUPPLIES]
        if unknown:
            raise StudyError(f"{self.cell}: port {', '.join(unknown)} is neither its data, clock nor output")
        columns = {}
        for net in cell.nets:
            columns[(self.cell, net)] = f"v({ports[net]})" if net in ports else f"v(xcell0.{net.lower()})"
        for net in buffer.nets:
            if net == "X":
                columns[(CLOCK_BUFFER, net)] = f"v({CLOCK_TREE})"
            elif net not in buffer.ports:
                columns[(CLOCK_BUFFER, net)] = f"v(xclock.{net.lower()})"
        return columns

    def written(self):
        """Probe columns of the nets that D writes through a device channel in copy 0, or of D itself
        where it writes none. The D driver gives the pin its charge at each of their rises."""
        data = self.pins()[0]
        probes = self.probes()
        nets = self.subcircuits[self.cell].channel_neighbours(data) or [data]
        return {(self.cell, net): probes[(self.cell, net)] for net in nets}

    def body(self, corner, case):
        setting = CORNERS[corner]
        data, clock, output = self.pins()
        clocking = Clocking(self.info.storage.edges)
        cell_ports = self.subcircuits[self.cell].ports
        clock_ports = self.subcircuits[CLOCK_BUFFER].ports
        lines = [spice.models(setting["process"]), f".temp {setting['temp']}", OPTIONS,
                 f".param vdd={spice.number(setting['vdd'])}"]
        lines += [f'.include "{Path(path).resolve()}"' for path in self.netlists.values()]
        lines += ["vbuffer vbuffer 0 {vdd}", "vcells vcells 0 {vdd}",
                  f"vclk clk_ideal 0 {clocking.source()}",
                  instance("xclock", CLOCK_BUFFER, clock_ports, {"A": "clk_ideal", "X": CLOCK_TREE}, "vbuffer"),
                  f"vpin {CLOCK_TREE} {CLOCK_PIN} 0"]
        if case == "pattern":
            data_ports = self.subcircuits[DATA_BUFFER].ports
            lines += ["vdrivers vdrivers 0 {vdd}", f"vdata d_ideal 0 {data_source()}"]
        elif case in ("held_0", "held_1"):
            lines.append(f"vdata {DATA_PIN} 0 {'{vdd}' if case == 'held_1' else '0'}")
        else:
            raise StudyError(f"unknown case {case!r}")
        for k in range(COPIES):
            first = k == 0
            data_node = DATA_PIN if first or case != "pattern" else f"{DATA_PIN}_{k}"
            output_node = OUTPUT_PIN if first else f"{OUTPUT_PIN}_{k}"
            nodes = {data: data_node, clock: CLOCK_PIN if first else CLOCK_TREE, output: output_node}
            lines.append(instance(f"xcell{k}", self.cell, cell_ports, nodes, "vcells"))
            lines.append(f"cload{k} {output_node} 0 {LOAD_FF:g}f")
            if case == "pattern":
                lines.append(instance(f"xdrive{k}", DATA_BUFFER, data_ports, {"A": "d_ideal", "X": data_node},
                                      "vdrivers"))
        return lines

    def job(self, corner, case):
        vectors = [f"v({CLOCK_PIN})", f"v({DATA_PIN})", f"v({OUTPUT_PIN})", *CURRENTS.values()]
        if case == "pattern":
            vectors.append(DRIVER_CURRENT)
        vectors += [column for column in self.probes().values() if column not in vectors]
        commands = ["set wr_singlescale", "set wr_vecnames", f"wrdata {WAVEFORM} {' '.join(vectors)}"]
        held = "D on the pattern" if case == "pattern" else case.replace("_", " D = ")
        about = f"{COPIES} copies on one {CLOCK_BUFFER}, {held}"
        point = spice.Point("run", about, {}, f"tran {STEP_NS:g}n {stop_ns():g}n", commands, {})
        return spice.Job(self.cell, corner, case, self.body(corner, case), [point])


# waveform arithmetic
def integral(wave, name, start, stop):
    """Trapezoidal integral of a column over [start, stop] (s), interpolated at both ends."""
    if name not in wave.columns:
        raise StudyError(f"{shown(wave.path)}: no column {name}")
    times, values = wave.time, wave.columns[name]
    if not times[0] <= start < stop <= times[-1]:
        raise StudyError(f"{shown(wave.path)}: {name} is needed from {start * 1e9:.4f} to {stop * 1e9:.4f} ns, "
                         f"the waveform covers {times[0] * 1e9:.4f} to {times[-1] * 1e9:.4f} ns")
    first = bisect.bisect_right(times, start)
    last = bisect.bisect_left(times, stop)
    points = [(start, wave.level(name, start))]
    points += [(times[i], values[i]) for i in range(first, last)]
    points.append((stop, wave.level(name, stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def supply_energy(wave, name, vdd, start, stop):
    """Energy that a supply source delivers over [start, stop], in J. Its current flows into its
    positive node, so the source delivers -i."""
    return -vdd * integral(wave, name, start, stop)


def rises(wave, name, vdd, start, stop):
    return sum(1 for t, sense in wave.crossings(name, vdd / 2) if sense == "rise" and start <= t < stop)


def slews(wave, name, vdd, start, stop):
    """Mean 20-80 % time (s) of the rising and of the falling edges whose 50 % crossing lies in [start, stop)."""
    low = wave.crossings(name, SLEW_LOW * vdd)
    high = wave.crossings(name, SLEW_HIGH * vdd)
    found = {"rise": [], "fall": []}
    for t, sense in wave.crossings(name, vdd / 2):
        if not start <= t < stop:
            continue
        before, after = (low, high) if sense == "rise" else (high, low)
        opened = [u for u, s in before if s == sense and u <= t]
        closed = [u for u, s in after if s == sense and u >= t]
        if not opened or not closed:
            raise StudyError(f"{shown(wave.path)}: the {sense} of {name} at {t * 1e9:.3f} ns has no 20 % "
                             "or 80 % crossing")
        found[sense].append(closed[0] - opened[-1])
    missing = [sense for sense, values in found.items() if not values]
    if missing:
        raise StudyError(f"{shown(wave.path)}: {name} has no {' or '.join(missing)} in the window")
    return {sense: sum(values) / len(values) for sense, values in found.items()}


def load_waveform(path, names):
    try:
        return read_waveform(path, names)
    except WorkloadError as err:
        raise StudyError(str(err)) from None


def held_figures(path, clocking, vdd, level, probes):
    """Energies, CLK pin charge for each edge and the rises of every probed net in the window."""
    wave = load_waveform(path, [f"v({CLOCK_PIN})", f"v({OUTPUT_PIN})", *CURRENTS.values(), *probes.values()])
    start, stop = (t * 1e-9 for t in window_ns())

    for at in (start, stop):
        q = wave.level(f"v({OUTPUT_PIN})", at)
        if abs(q - level * vdd) > 0.1 * vdd:
            raise StudyError(f"{shown(path)}: Q of copy 0 is at {q:.3f} V at {at * 1e9:.1f} ns "
                             f"with D held at {level}")

    # one CLK edge's charge runs from QUIET_NS before it to QUIET_NS before the next edge
    half = clocking.period_ns / 2
    pin = {"rise": [], "fall": []}
    for at, sense in clocking.clock_edges(*window_ns()):
        charge = integral(wave, CURRENTS["pin"], (at - QUIET_NS) * 1e-9, (at + half - QUIET_NS) * 1e-9)
        capacitance = charge / vdd if sense == "rise" else -charge / vdd
        if capacitance <= 0:
            raise StudyError(f"{shown(path)}: the CLK pin of copy 0 draws no charge over the {sense} "
                             f"at {at:g} ns")
        pin[sense].append(capacitance)
    if not pin["rise"] or not pin["fall"]:
        raise StudyError(f"{shown(path)}: no CLK rise or no CLK fall in the window")

    # rises of each net for every rise of the clock source
    cycles = sum(1 for _, sense in clocking.clock_edges(*window_ns()) if sense == "rise")
    return {
        "energy_buffer": supply_energy(wave, CURRENTS["buffer"], vdd, start, stop),
        "energy_cells": supply_energy(wave, CURRENTS["cells"], vdd, start, stop),
        "pin_capacitance": {sense: sum(values) / len(values) for sense, values in pin.items()},
        "rates": {key: rises(wave, column, vdd, start, stop) / cycles for key, column in probes.items()},
    }


def larger_capacitance(pin):
    """The larger CLK pin capacitance of the two D levels for each edge, as the Liberty gives it."""
    return {sense: max(pin[0][sense], pin[1][sense]) for sense in ("rise", "fall")}


def expected_rises(clocking, pattern=PATTERN):
    """Q rises in the window: bit k - 1 is 0 and bit k is 1 at a capturing edge inside it."""
    start, stop = window_ns()
    return sum(1 for k, (at, _) in enumerate(clocking.capturing(bits_run()))
               if start <= at < stop and bit(k - 1, pattern) == 0 and bit(k, pattern) == 1)


def expected_data_edges(pattern=PATTERN):
    """D rises and falls in the window."""
    start, stop = window_ns()
    found = {"rise": 0, "fall": 0}
    for k in range(bits_run() + 1):
        if start <= data_change_ns(k) < stop and bit(k, pattern) != bit(k - 1, pattern):
            found["rise" if bit(k, pattern) else "fall"] += 1
    return found


def pattern_figures(path, clocking, vdd, tcq_ns, written, pattern=PATTERN):
    """Energies, Q rises, the rises of each written net and the slews at copy 0's CLK and D pins; Q
    must repeat the pattern and D must move exactly as the pattern does."""
    wave = load_waveform(path, [f"v({CLOCK_PIN})", f"v({DATA_PIN})", f"v({OUTPUT_PIN})", CURRENTS["buffer"],
                                CURRENTS["cells"], DRIVER_CURRENT, *written.values()])
    start, stop = (t * 1e-9 for t in window_ns())

    sequence = "".join(str(bit(k, pattern)) for k in range(bits_run()))
    try:
        result = count(wave, Workload(sequence, 1, BIT_NS, clocking.edges), vdd, tcq_ns)
    except WorkloadError as err:
        raise StudyError(str(err)) from None
    if result.errors:
        raise StudyError(f"{shown(path)}: Q of copy 0 misses the pattern ({result.errors} errors, "
                         f"wrong bits {result.wrong_bits})")
    found = rises(wave, f"v({OUTPUT_PIN})", vdd, start, stop)
    wanted = expected_rises(clocking, pattern)
    if found != wanted:
        raise StudyError(f"{shown(path)}: Q of copy 0 rises {found} times in the window, the pattern needs {wanted}")

    # a D that moves more often than the pattern would charge the drive energy with its glitches
    moved = {"rise": 0, "fall": 0}
    for t, sense in wave.crossings(f"v({DATA_PIN})", vdd / 2):
        if start <= t < stop:
            moved[sense] += 1
    needed = expected_data_edges(pattern)
    if moved != needed:
        raise StudyError(f"{shown(path)}: D of copy 0 rises {moved['rise']} and falls {moved['fall']} times in "
                         f"the window, the pattern needs {needed['rise']} and {needed['fall']}")

    return {
        "energy_buffer": supply_energy(wave, CURRENTS["buffer"], vdd, start, stop),
        "energy_cells": supply_energy(wave, CURRENTS["cells"], vdd, start, stop),
        "energy_drivers": supply_energy(wave, DRIVER_CURRENT, vdd, start, stop),
        "data_edges": moved,
        "writes": {key: rises(wave, column, vdd, start, stop) for key, column in written.items()},
        "q_rises": found,
        "clock_to_q": clock_to_q(wave, result.edges, vdd, start, stop, pattern),
        "clock_slew": slews(wave, f"v({CLOCK_PIN})", vdd, start, stop),
        "data_slew": slews(wave, f"v({DATA_PIN})", vdd, start, stop),
    }


def clock_to_q(wave, edges, vdd, start, stop, pattern=PATTERN):
    """Mean clock-to-Q (s) of copy 0 for each CLK edge and Q sense, over the capturing edges in
    [start, stop) that move Q; edges are the capturing CLK crossings, bit k's first."""
    crossings = wave.crossings(f"v({OUTPUT_PIN})", vdd / 2)
    found = {}
    for k, (at, edge) in enumerate(edges[:-1]):
        if not start <= at < stop or bit(k, pattern) == bit(k - 1, pattern):
            continue
        sense = "rise" if bit(k, pattern) else "fall"
        moved = [t for t, s in crossings if s == sense and at < t <= edges[k + 1][0]]
        if not moved:
            raise StudyError(f"{shown(wave.path)}: Q of copy 0 does not {sense} after the CLK {edge} "
                             f"at {at * 1e9:.3f} ns")
        found.setdefault((edge, sense), []).append(moved[0] - at)
    return {key: sum(values) / len(values) for key, values in found.items()}


def per_bit(joules):
    """Energy of the window shared among the copies and the bits."""
    return joules / (COPIES * WINDOW_BITS)


def load_energy(q_rises, vdd):
    """C V^2 that the supply gives the Q loads of every copy over the window."""
    return COPIES * q_rises * LOAD_FF * 1e-15 * vdd * vdd
