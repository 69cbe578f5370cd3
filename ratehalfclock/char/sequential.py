"""Characterisation of flip-flops: clock-to-Q tables, setup and hold searches, pins, clock power, leakage."""

import itertools
from dataclasses import replace

from ratehalfclock import spice
from ratehalfclock.char import search, tables
from ratehalfclock.char.bench import INDEX_SLEW, NOMINAL_SLEW, grid
from ratehalfclock.char.clocked import TESTS, ClockedBench, Probe, captured_value
from ratehalfclock.library import CORNERS, EDGES

# Constraint tables take three slews of the delay index: the fastest, the middle one and 1 ns.
# The 3 ns point is left out, because its 5 ns ramp does not fit the probe timeline.
CONSTRAINT_SLEWS = (INDEX_SLEW[0], INDEX_SLEW[2], INDEX_SLEW[3])

# First bracket of each table (at the fastest slews), in ns. Every later point starts from its
# neighbour's result, moved by the step that the row before took between the same columns where
# there is one, and widened by a margin plus a share of the change in the ramps' halves.
FIRST_BRACKET = {"setup": (-0.3, 0.7), "hold": (-0.3, 0.7)}
NEIGHBOUR_MARGIN = 0.05
NEIGHBOUR_SHARE = 1.0
PARALLEL_SHARE = 0.4

# D fights the open latch's keeper while it moves, so the charge it draws grows with its slew
# (at tt, extracted: 12.0 fF at 30 ps, 16.9 fF at 300 ps for a rising D). Pins are measured at
# the fastest slew of the index, where the fight is shortest.
PIN_SLEW = INDEX_SLEW[0]

TIMING_TYPES = {("setup", "rise"): "setup_rising", ("setup", "fall"): "setup_falling",
                ("hold", "rise"): "hold_rising", ("hold", "fall"): "hold_falling"}
EDGE_TYPES = {"rise": "rising_edge", "fall": "falling_edge"}

# A static state's supply current must be steady over its last ns
LEAK_STEADY = 0.05
LEAK_FLOOR_A = 1e-13


def snake(size):
    """Grid points in an order where each one differs from the one before in one index."""
    order = []
    for row in range(size):
        columns = range(size) if row % 2 == 0 else reversed(range(size))
        order += [(row, column) for column in columns]
    return order


def edge_table(edge, sense, clock="CLK", output="Q"):
    return f"{clock}_{edge}_{output}_{sense}"


def constraint_table(test, edge, sense):
    return f"{test}_{edge}_{sense}"


def plan_jobs(info, corner, netlist):
    """The bench and jobs of a flip-flop at one corner."""
    setting = CORNERS[corner]
    bench = ClockedBench(info, corner, setting["process"], setting["vdd"], setting["temp"], netlist)
    body = bench.body()
    storage = info.storage

    def job(table, points, steer=None):
        return spice.Job(info.name, corner, table, body, points, steer)

    jobs = []
    for test in TESTS:
        for edge in storage.edges:
            for sense in EDGES:
                jobs.append(job(constraint_table(test, edge, sense), [],
                                constraint_steer(bench, test, edge, sense, CONSTRAINT_SLEWS)))

    jobs += edge_jobs(info, bench, job)

    pins = []
    for edge in EDGES:
        for level in (0, 1):
            about = f"{bench.clock} {edge} with {bench.data}={level}, slew {PIN_SLEW} ns"
            pins.append(bench.clock_edge_held(f"clock_{edge}_{level}", about, edge, level, PIN_SLEW))
    for edge in EDGES:
        for level in (0, 1):
            about = f"{bench.data} {edge} with {bench.clock}={level}, slew {PIN_SLEW} ns"
            pins.append(bench.data_edge_held(f"data_{edge}_{level}", about, edge, level, PIN_SLEW))
    jobs.append(job("pins", pins))

    leakage = []
    for number, (data, clock, stored) in enumerate(itertools.product((0, 1), repeat=3)):
        leakage.append(bench.static(f"s{number}", when_state(bench, data, clock, stored), clock, data, stored))
    jobs.append(job("leakage", leakage))
    return bench, jobs


def edge_jobs(info, bench, job):
    """One job for each capturing CLK edge and output sense, over the grid of CLK slew and load;
    job(table, points) makes the spice.Job."""
    slews, loads = grid(info.name)
    jobs = []
    for edge in info.storage.edges:
        for sense in EDGES:
            captured = 1 if sense == "rise" else 0
            points = []
            for row, slew in enumerate(slews):
                for column, load in enumerate(loads):
                    about = f"{bench.clock} {edge}, {bench.output} {sense}, slew {slew} ns, load {load} pF"
                    points.append(bench.clocked_edge(f"s{row}l{column}", about, edge, captured, slew,
                                                     load, NOMINAL_SLEW))
            jobs.append(job(edge_table(edge, sense, bench.clock, bench.output), points))
    return jobs


def when_state(bench, data, clock, stored):
    words = [(bench.data, data), (bench.clock, clock), (bench.output, stored)]
    return " & ".join(pin if level else f"!{pin}" for pin, level in words)


def constraint_steer(bench, test, edge, sense, slews):
    """The search of one constraint table, run point by point in one ngspice session."""
    captured = captured_value(test, sense)

    def steer(session):
        return search_table(session, bench, slews, FIRST_BRACKET[test], "D",
                            lambda clock_slew, data_slew: Probe(test, edge, captured, clock_slew, data_slew))

    return steer


def search_table(session, bench, slews, first, pin, make_probe, needs_reference=lambda probe: True):
    """Bisects every point of one table in snake order, each from a bracket around its
    neighbour's value; a probe that needs one is judged against its CLK slew's reference run."""
    found = {}
    values = {}
    references = {}
    order = snake(len(slews))
    for index, (row, column) in enumerate(order):
        data_slew, clock_slew = slews[row], slews[column]
        where = f"{session.job.label}, {pin} slew {data_slew} ns, CLK slew {clock_slew} ns"
        probe = make_probe(clock_slew, data_slew)
        reference = None
        if needs_reference(probe):
            if column not in references:
                references[column] = bench.run_reference(session, f"r{column}", probe)
            reference = references[column]
        low, high = first if index == 0 else bracket(values, order[index - 1], (row, column), slews)
        count = itertools.count()

        def passes(offset):
            name = f"p{row}{column}_{next(count)}"
            return bench.run_probe(session, name, replace(probe, offset=offset), reference).passed

        result = search.bisect(passes, low, high, where)
        found[(row, column)] = {"value": result.value, "steps": result.steps}
        values[(row, column)] = result.value
    return found


def bracket(values, previous, point, slews):
    """The search bracket at point from the results so far, previous being its neighbour."""
    (last_row, last_column), (row, column) = previous, point
    before = (slews[last_row], slews[last_column])
    now = (slews[row], slews[column])
    guess, share = values[previous], NEIGHBOUR_SHARE
    if last_row == row and row > 0:
        guess += values[(row - 1, column)] - values[(row - 1, last_column)]
        share = PARALLEL_SHARE
    return search.neighbour_bracket(guess, before, now, NEIGHBOUR_MARGIN, share)


def runs(job):
    return sum(1 for point in job.points if point.analysis is not None)


def worst_capacitance(candidates):
    """The larger of the held states' pin capacitances (the first of equal ones)."""
    if not candidates:
        raise tables.CharError("no capacitance to pick the largest from")
    chosen = candidates[0]
    for candidate in candidates[1:]:
        if candidate > chosen:
            chosen = candidate
    return chosen


def assemble(plan, results, record):
    """Fills the JSON record of one flip-flop at one corner, whose header the caller wrote."""
    info, bench = plan.info, plan.bench
    vdd = bench.vdd
    storage = info.storage
    record |= {
        "storage": {"clock": storage.clock, "edges": list(storage.edges),
                    "next_state": storage.next_state},
        "pins": {}, "arcs": [], "constraints": [], "input_energy": {}, "leakage": [],
        "outputs_static": {},
    }

    def values(job, point):
        return results[job.key][point.name]

    # pins, and their energy with the other input held
    job = plan.job("pins")
    for pin, prefix, others in ((bench.data, "data", bench.clock), (bench.clock, "clock", bench.data)):
        caps = {}
        energy = []
        for level in (0, 1):
            entry = {"when": others if level else f"!{others}"}
            for edge in EDGES:
                point = next(p for p in job.points if p.name == f"{prefix}_{edge}_{level}")
                where = job.where(point.name)
                found = values(job, point)
                caps.setdefault(edge, []).append(tables.input_capacitance(where, point, found, vdd))
                entry[edge] = tables.tidy(tables.edge_energy(point, found, vdd) * tables.PJ)
            energy.append(entry)
        record["input_energy"][pin] = energy
        record["pins"][pin] = {"direction": "input",
                               "rise_capacitance": tables.tidy(worst_capacitance(caps["rise"])),
                               "fall_capacitance": tables.tidy(worst_capacitance(caps["fall"]))}
    record["pins"][bench.clock]["clock"] = True
    for pin in info.inputs:
        if pin not in record["pins"]:
            raise tables.CharError(f"{info.name}: input {pin} is neither the clock nor the data pin")
    record["pins"] = {pin: record["pins"][pin] for pin in info.inputs}
    record["pins"][bench.output] = {"direction": "output", "function": info.outputs[bench.output]}

    record["arcs"] = clocked_arcs(plan, results)

    # setup and hold, one group for each test and capturing edge
    for test in TESTS:
        for edge in storage.edges:
            entry = {"pin": bench.data, "related_pin": bench.clock,
                     "timing_type": TIMING_TYPES[(test, edge)],
                     "index_data_slew": list(CONSTRAINT_SLEWS), "index_clock_slew": list(CONSTRAINT_SLEWS)}
            for sense in EDGES:
                job = plan.job(constraint_table(test, edge, sense))
                found = results[job.key]
                size = len(CONSTRAINT_SLEWS)
                entry[f"{sense}_constraint"] = [[tables.tidy(found[(row, column)]["value"])
                                                 for column in range(size)] for row in range(size)]
                entry[f"{sense}_steps"] = [[found[(row, column)]["steps"] for column in range(size)]
                                           for row in range(size)]
            record["constraints"].append(entry)

    record["leakage"] = leakage_states(plan, results)
    return record


def clocked_arcs(plan, results, check=None):
    """One arc for each capturing edge, with the tables of both output senses. check(where,
    point, values) may refuse a point before its figures are taken."""
    info, bench = plan.info, plan.bench
    vdd = bench.vdd
    slews, loads = grid(info.name)
    arcs = []
    for edge in info.storage.edges:
        entry = {"pin": bench.output, "related_pin": bench.clock, "timing_type": EDGE_TYPES[edge],
                 "index_slew": slews, "index_load": loads}
        figures = {}
        for sense in EDGES:
            job = plan.job(edge_table(edge, sense, bench.clock, bench.output))
            found = results[job.key]
            table = [[None] * len(loads) for _ in slews]
            for row in range(len(slews)):
                for column in range(len(loads)):
                    point = next(p for p in job.points if p.name == f"s{row}l{column}")
                    if check:
                        check(job.where(point.name), point, found[point.name])
                    table[row][column] = tables.edge_figures(job.where(point.name), point,
                                                             found[point.name], vdd, bench.output)
            figures[sense] = table
        for kind, key in (("cell", "delay"), ("transition", "slew"), ("energy", "energy")):
            for sense in EDGES:
                name = f"cell_{sense}" if kind == "cell" else f"{sense}_{kind}"
                entry[name] = [[tables.tidy(cell[key]) for cell in row] for row in figures[sense]]
        arcs.append({key: entry[key] for key in (
            "pin", "related_pin", "timing_type", "index_slew", "index_load", "cell_rise", "cell_fall",
            "rise_transition", "fall_transition", "rise_energy", "fall_energy")})
    return arcs


def leakage_states(plan, results):
    """Leakage of each static state; the output must sit at the stored value, the current steady."""
    bench = plan.bench
    vdd = bench.vdd
    job = plan.job("leakage")
    states = []
    for point in job.points:
        found = results[job.key][point.name]
        where = job.where(point.name)
        stored = point.context["stored"]
        level = found[f"{bench.output}.v"]
        if abs(level - vdd * stored) > tables.TIE_MARGIN * vdd:
            raise tables.CharError(f"{where}: {bench.output} sits at {level:.4g} V, not at the stored "
                                   f"{'high' if stored else 'low'}")
        early, late = -found["isupply_early"], -found["isupply"]
        if abs(late - early) > LEAK_STEADY * abs(late) + LEAK_FLOOR_A:
            raise tables.CharError(f"{where}: the supply current still moves from {early:.4g} A to "
                                   f"{late:.4g} A over the last ns")
        power = tables.leakage(where, found, vdd)
        states.append({"when": point.about, "power": tables.tidy(power)})
    return states
