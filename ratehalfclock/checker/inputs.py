"""The checker's numbers for the proof block, from the Liberty and the two OpenSTA dumps."""

from ratehalfclock.checker import CheckerError, tables
from ratehalfclock.checker.dump import PROOF, dump_path, read_dump
from ratehalfclock.checker.model import (BOUNDS, DELTAS, MODES, OTHER, SENSES, VIEWS, Arc, Clock, Design, Gate,
                                         Path, Register, SingleEdge, pin_edge)
from ratehalfclock.liberty_reader import library_path

# the clock bound each single-edge view is timed with
VIEW_BOUND = {"setup": "late", "hold": "early"}


def same_block(first, second):
    """Both dumps must describe one block at one corner and one clock."""
    for key in ("corner", "period", "high"):
        if getattr(first, key) != getattr(second, key):
            raise CheckerError(f"{first.path.name} and {second.path.name} differ in {key}: "
                               f"{getattr(first, key)} and {getattr(second, key)}")
    views = [({name: gate.cell for name, gate in dump.gates.items()},
              {name: (register.cell, register.gate, register.path) for name, register in dump.registers.items()},
              {pair: set(arcs) for pair, arcs in dump.pairs.items()}) for dump in (first, second)]
    for label, one, other in zip(("gates", "registers", "pairs"), *views):
        if one != other:
            raise CheckerError(f"{first.path.name} and {second.path.name} list different {label}")


def gate_delays(library, dumps, name):
    entry = dumps["F"].gates[name]
    cell = library.cell(entry.cell)
    if set(cell.edges) != set(SENSES):
        raise CheckerError(f"gate {name}: {cell.name} is not clocked on both CLK edges")
    delta = {}
    for mode in MODES:
        found = dumps[mode].gates[name]
        for sense in SENSES:
            delta[DELTAS[mode, sense]] = cell.clock_to_q(sense, pin_edge(mode, sense), found.clock[sense].slew,
                                                         found.load)
    single = {view: cell.single_edge_clock_to_q(view, "rise", entry.clock["rise"].slew, entry.load)
              for view in VIEWS}
    return Gate(delta, distortion=entry.clock["fall"].time - entry.clock["rise"].time, single=single)


def register_clocks(library, dumps, name):
    """The register, its cell and its clock slews {mode: {pin edge: {bound: ns}}}."""
    first = dumps["F"].registers[name]
    cell = library.cell(first.cell)
    modes = ("F",) if first.gate is None else MODES
    latency, clock_to_q, paths, slews = {}, {}, {}, {}
    for mode in modes:
        dump = dumps[mode]
        entry = dump.registers[name]
        gate = dump.gates[entry.gate] if entry.gate is not None else None
        latency[mode], clock_to_q[mode], slews[mode] = {}, {}, {}
        for edge in cell.edges:
            sense = edge if mode == "F" else OTHER[edge]
            start = gate.clock[sense].time if gate else 0.0
            clock = entry.clock[edge]
            latency[mode][edge] = {bound: start + clock.latency[bound] for bound in BOUNDS}
            slews[mode][edge] = clock.slew
            for q in SENSES:
                clock_to_q[mode][edge, q] = {bound: cell.clock_to_q(edge, q, clock.slew[bound], entry.q_load[q])
                                             for bound in BOUNDS}
        paths[mode] = tuple((pin, {edge: dump.points[pin][edge]["late"] - dump.points[pin][edge]["early"]
                                   for edge in SENSES}) for pin in entry.path)

    # the single-edge views see every gate in mode F and only the register's first edge
    gate = dumps["F"].gates[first.gate] if first.gate is not None else None
    edge = cell.edges[0]
    clock = first.clock[edge]
    single = {}
    for view, bound in VIEW_BOUND.items():
        start = gate.clock[edge].time if gate else 0.0
        single[view] = SingleEdge(start + clock.latency[bound],
                                  {q: cell.single_edge_clock_to_q(view, q, clock.slew[bound], first.q_load[q])
                                   for q in SENSES})
    return Register(first.gate, cell.edges, latency, clock_to_q, paths, single), cell, slews


def gate_as_capture(library, dumps, name):
    """A gate's EN pin captures on the ungated clock, so it is timed like a register on clk_tree."""
    entry = dumps["F"].gates[name]
    cell = library.cell(entry.cell)
    latency = {edge: {bound: entry.clock[edge].time for bound in BOUNDS} for edge in cell.edges}
    slews = {edge: {bound: entry.clock[edge].slew for bound in BOUNDS} for edge in cell.edges}
    single = {view: SingleEdge(entry.clock[cell.edges[0]].time, {}) for view in VIEWS}
    return Register(None, cell.edges, {"F": latency}, single=single), cell, {"F": slews}


def design(library, dumps, duty=None):
    """dumps: {"F": Dump, "C": Dump}; duty replaces the dumps' own high time when given."""
    for mode in MODES:
        if mode not in dumps or dumps[mode].mode != mode:
            raise CheckerError(f"no dump with every gate in mode {mode}")
    same_block(dumps["F"], dumps["C"])
    first = dumps["F"]
    clock = Clock(first.period, first.high if duty is None else duty * first.period)
    gates = {name: gate_delays(library, dumps, name) for name in first.gates}

    # registers, and gates whose EN pin captures a pair
    registers, cells, slews = {}, {}, {}
    for name in first.registers:
        registers[name], cells[name], slews[name] = register_clocks(library, dumps, name)
    for _, capture in first.pairs:
        if capture in first.gates and capture not in registers:
            registers[capture], cells[capture], slews[capture] = gate_as_capture(library, dumps, capture)

    # Constraints at each arc's own D slew and the capturing pin's clock slew in each mode: setup
    # with the early clock, hold with the late one, as the capturing clock is timed.
    paths = []
    for launch, capture in first.pairs:
        cell = cells[capture]
        first_edge = cell.edges[0]
        arcs = {}
        for mode in registers[launch].latency:
            found = []
            for (q, d), delay in dumps[mode].pairs[launch, capture].items():
                setup, hold = {}, {}
                for capture_mode, by_edge in slews[capture].items():
                    for edge, slew in by_edge.items():
                        setup[capture_mode, edge] = cell.constraint("setup", edge, d, delay.slew_max, slew["early"])
                        hold[capture_mode, edge] = cell.constraint("hold", edge, d, delay.slew_min, slew["late"])
                clock_slew = slews[capture]["F"][first_edge]
                single = {"setup": cell.single_edge_constraint("setup", d, delay.slew_max, clock_slew["late"]),
                          "hold": cell.single_edge_constraint("hold", d, delay.slew_min, clock_slew["early"])}
                found.append(Arc(q, d, delay.delay_max, delay.delay_min, setup, hold, single))
            arcs[mode] = tuple(found)
        paths.append(Path(launch, capture, arcs))
    return Design(clock, gates, registers, tuple(paths))


def load(corner, duty=None, liberty=None, folder=PROOF):
    """The proof block's design at one corner from build/proof and the corner's Liberty."""
    dumps = {mode: read_dump(dump_path(corner, mode, folder), mode) for mode in MODES}
    for dump in dumps.values():
        if dump.corner != corner:
            raise CheckerError(f"{dump.path.name}: corner {dump.corner!r}, expected {corner!r}")
    library = tables.read(liberty or library_path(corner), corner)
    return design(library, dumps, duty)
