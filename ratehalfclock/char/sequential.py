"""Characterisation of flip-flops: clock-to-Q tables, setup and hold searches, pins, clock power, leakage."""

import itertools
import threading
from dataclasses import dataclass, replace

from ratehalfclock import spice
from ratehalfclock.char import search, tables
from ratehalfclock.char.bench import INDEX_SLEW, NOMINAL_SLEW, grid
from ratehalfclock.char.clocked import KEEP, TESTS, ClockedBench, Probe, captured_value, ramp
from ratehalfclock.library import CORNERS, EDGES

# Constraint tables take three slews of the delay index: the fastest, the middle one and 1 ns.
# The 3 ns point is left out, because its 5 ns ramp does not fit the probe timeline.
CONSTRAINT_SLEWS = (INDEX_SLEW[0], INDEX_SLEW[2], INDEX_SLEW[3])

# The first point of a table (both slews fastest) has no neighbour, so its search starts from the
# whole first bracket (in ns) and may take FIRST_PROBES probes. Every later point starts from a
# guess made from the points already found, within GUESS_WIDTH either side, and takes at most
# search.MAX_PROBES.
FIRST_BRACKET = {"setup": (-0.3, 0.7), "hold": (-0.3, 0.7)}
FIRST_PROBES = 16
GUESS_WIDTH = 0.003

# The span of a gate's setup where GCLK must toggle and its hold where GCLK must hold moved by up
# to 37 ps (tt) and 59 ps (ss) from one point to the next in the tables of 4ee22c9. A guess from
# it spans SPAN_SPREAD of the reference delay's move either side.
SPAN_SPREAD = 0.2

# A search without scores (a gate probe where GCLK must hold) bisects, so its bracket starts at
# least BISECTED_WIDTH and at most BISECTED_CEILING either side: within that a guess takes nine
# probes at most, and one off by up to 70 ps one widening more.
BISECTED_WIDTH = 0.016
BISECTED_CEILING = 0.032

PARALLEL_SPREAD = 0.05

# A move in CLK slew follows the reference delay only roughly (the gate's setup moved by 0.28 to
# 0.97 of it in the tables of 4ee22c9), so its bracket spans CLOCK_SPREAD of that move either side.
CLOCK_SPREAD = 0.35

# A move to a slower data slew with nothing to go by: setup grows and hold shrinks by about
# DATA_SHARE of the change in D's half ramp (0.3 to 0.6 of it in the tables of 4ee22c9), and the
# bracket spans DATA_SPREAD of that change either side.
DATA_SHARE = 0.45
DATA_SPREAD = 0.3

# No guess may send the search further than this from it
REACH = 1.0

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


def edge_table(edge, sense, clock="CLK", output="Q"):
    return f"{clock}_{edge}_{output}_{sense}"


def plan_jobs(info, corner, netlist, board):
    """The bench and jobs of a flip-flop at one corner; board carries tables between corners."""
    setting = CORNERS[corner]
    bench = ClockedBench(info, corner, setting["process"], setting["vdd"], setting["temp"], netlist)
    body = bench.body()
    storage = info.storage

    def job(table, points, steer=None):
        return spice.Job(info.name, corner, table, body, points, steer)

    jobs = []
    references = References(bench)
    for edge in storage.edges:
        for sense in EDGES:
            table = pair_table(edge, sense)
            jobs.append(replace(job(table, [], constraint_steer(bench, edge, sense, CONSTRAINT_SLEWS, references,
                                                              board)),
                                weight=len(TESTS), after=board.after(info.name, corner, table)))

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


def pair_table(edge, sense):
    return f"constraints_{edge}_{sense}"


def constraint_steer(bench, edge, sense, slews, references, board):
    """The setup and hold tables of one CLK edge and D sense, point by point in one session, each
    from the same table at the lead corner where this is not the lead corner.

    At the lead corner the hold table's first point starts from minus the setup there plus
    WINDOW: with D moving the same way, the least setup and the least hold of one edge span a
    short window (35 to 143 ps at the fastest slews in the flip-flops of 4ee22c9)."""
    table = pair_table(edge, sense)

    def steer(session):
        lead = board.lead_of(bench.cell, bench.corner, table)
        found, delays = {}, {}
        for test in TESTS:
            captured = captured_value(test, sense)
            seed = None
            if lead is None and test != TESTS[0]:
                setup = found[TESTS[0]][(0, 0)]["value"]
                seed = Seed(found[TESTS[0]], None, (WINDOW - setup, WINDOW_WIDTH))
            mine = None if lead is None else (lead[0][test], lead[1][test])
            found[test], delays[test] = search_table(
                session, bench, slews, FIRST_BRACKET[test], "D",
                lambda clock_slew, data_slew, test=test, captured=captured: Probe(test, edge, captured, clock_slew,
                                                                                  data_slew),
                references, seed=seed, tag=test[0], lead=mine)
        board.post(bench.cell, bench.corner, table, (found, delays))
        return found

    return steer


class References:
    """The settled runs of one cell at one corner, shared by every table that judges a probe
    against one, so that each is simulated once. Tables on different workers wait for a run
    that another worker has started."""

    def __init__(self, bench):
        self.bench = bench
        self.lock = threading.Lock()
        self.found = {}

    def get(self, session, probe):
        """The reference of probe's CLK edge, slew, captured value (and a gate's start state)."""
        key = self.bench.reference_key(probe)
        with self.lock:
            entry = self.found.get(key)
            mine = entry is None
            if mine:
                entry = self.found[key] = {"ready": threading.Event(), "value": None, "error": None}
        if mine:
            try:
                entry["value"] = self.bench.run_reference(session, reference_name(key), probe)
            except Exception as error:
                entry["error"] = error
                raise
            finally:
                entry["ready"].set()
        else:
            entry["ready"].wait()
            if entry["error"] is not None:
                raise tables.CharError(f"{session.job.label}: the reference it shares failed: {entry['error']}")
        return entry["value"]


def reference_name(key):
    return "r_" + "_".join(str(part).replace(".", "p") for part in key)


def column_snake(size):
    """Grid points column by column, each differing from the one before in one index."""
    order = []
    for column in range(size):
        rows = range(size) if column % 2 == 0 else reversed(range(size))
        order += [(row, column) for row in rows]
    return order


def guess(found, point, previous, slews, sign, delays):
    """(guess, width) for point from the values found so far, previous being the point before.

    A move in data slew (row) takes the step that the column before took between the same rows,
    or the last step of this column scaled by the change in ramp, or a share of the change in
    ramp. A move in CLK slew (column) takes the step that the row before took, or follows the
    change in the reference clock-to-output delay, because the internal clock moves with it: by
    the share this row took over the CLK move before it where that is known, else setup falls and
    hold grows by as much. sign is +1 for setup and -1 for hold."""
    (row, column), (last_row, last_column) = point, previous
    value = found[previous]
    if column != last_column:
        if row > 0 and (row - 1, column) in found and (row - 1, last_column) in found:
            return parallel(value, found[(row - 1, column)] - found[(row - 1, last_column)])
        share = -sign
        before = 2 * last_column - column
        if 0 <= before < len(slews) and (row, before) in found and delays[last_column] != delays[before]:
            share = (value - found[(row, before)]) / (delays[last_column] - delays[before])
        moved = share * (delays[column] - delays[last_column])
        return value + moved, GUESS_WIDTH + CLOCK_SPREAD * abs(moved)
    if column > 0:
        return parallel(value, found[(row, column - 1)] - found[(last_row, column - 1)])
    change = (ramp(slews[row]) - ramp(slews[last_row])) / 2
    before = [other for other in range(len(slews)) if (other, column) in found and other != last_row]
    if before:
        other = before[-1]
        step = found[previous] - found[(other, column)]
        moved = (ramp(slews[last_row]) - ramp(slews[other])) / 2
        return value + step * change / moved, GUESS_WIDTH + DATA_SPREAD * abs(change) / 2
    return value + sign * DATA_SHARE * change, GUESS_WIDTH + DATA_SPREAD * abs(change)


def parallel(value, step):
    """The guess of a move that the row or column before took: its bracket spans PARALLEL_SPREAD
    of that step either side, because the corner point of a table bends away from it (by up to
    80 ps in the tables of 4ee22c9)."""
    return value + step, GUESS_WIDTH + PARALLEL_SPREAD * abs(step)


def sample_of(outcome, offset, reference, vdd):
    """A search sample from a probe's outcome, scored by push-out where a reference judges the
    probe. A gate probe where GCLK must hold has no score: GCLK stays flat until a ps or two from
    the constraint and has toggled past it, so its searches bisect.

    Push-out p grows about as 1/(offset - x0) near the constraint, so the score is 1/L - 1/p, with
    L the push-out at the limit: it is then nearly straight in the offset, which the secant steps
    want. A p at or below PUSH_FLOOR of L tells nothing and has no score."""
    if reference is None:
        return search.Sample(offset, outcome.passed, None)
    if outcome.delay is None or (not outcome.passed and outcome.delay <= reference.limit):
        return search.Sample(offset, outcome.passed, None)
    allowed = reference.limit - reference.delay
    pushed = outcome.delay - reference.delay
    if pushed <= PUSH_FLOOR * allowed:
        return search.Sample(offset, outcome.passed, None)
    return search.Sample(offset, outcome.passed, 1 / allowed - 1 / pushed)


PUSH_FLOOR = 0.01


def search_table(session, bench, slews, first, pin, make_probe, references, needs_reference=lambda probe: True,
                 seed=None, tag="", lead=None):
    """Searches every point of one table, each probe that needs one judged against the settled
    run of its CLK slew; see search_grid. lead is the same table at the lead corner, which seeds
    this one where no other seed is given, and guesses the first point of a seed that has none.
    Returns the points and the reference delays."""
    sign = 1 if make_probe(slews[0], slews[0]).test == "setup" else -1
    delays = [references.get(session, make_probe(slew, slews[0])).delay for slew in slews]
    if seed is None and lead is not None:
        seed = corner_seed(lead, delays)
    elif seed is not None and seed.start is None and lead is not None:
        seed = replace(seed, start=corner_seed(lead, delays).start)

    def probe_at(row, column):
        probe = make_probe(slews[column], slews[row])
        reference = references.get(session, probe) if needs_reference(probe) else None
        count = itertools.count()

        def run(offset):
            name = f"p{tag}{row}{column}_{next(count)}"
            outcome = bench.run_probe(session, name, replace(probe, offset=offset), reference)
            return sample_of(outcome, offset, reference, bench.vdd)

        return run

    def where(row, column):
        return f"{session.job.label}, {pin} slew {slews[row]} ns, CLK slew {slews[column]} ns"

    scored = needs_reference(make_probe(slews[0], slews[0]))
    widths = (GUESS_WIDTH, float("inf")) if scored else (BISECTED_WIDTH, BISECTED_CEILING)
    return search_grid(slews, first, sign, delays, probe_at, where, seed, widths), delays


def search_grid(slews, first, sign, delays, probe_at, where, seed=None, widths=(0.0, float("inf"))):
    """Searches every point of a table over slews (data slew by row, CLK slew by column) in
    column-snake order; returns {(row, column): {"value", "steps"}}.

    The first point starts from the whole first bracket, and every other point from its guess;
    where seed (a table found before, see seed_guess) is given, from the seed's guess. sign is
    +1 for setup and -1 for hold, delays the reference clock-to-output delay of each CLK slew, and
    probe_at(row, column) the probe of a point (offset in, search.Sample out). A guess's bracket
    spans from widths[0] to widths[1] either side."""
    found, values = {}, {}
    order = column_snake(len(slews))
    for index, point in enumerate(order):
        limit = search.MAX_PROBES
        seeded = seed_guess(seed, values, point, order[index - 1] if index else None, delays) if seed else None
        if seeded is not None:
            centre, width = seeded
            outer = (centre - REACH, centre + REACH)
        elif index == 0:
            low, high = first
            centre, width, outer, limit = (low + high) / 2, (high - low) / 2, first, FIRST_PROBES
        else:
            centre, width = guess(values, point, order[index - 1], slews, sign, delays)
            outer = (centre - REACH, centre + REACH)
        if index > 0 or seeded is not None:
            width = min(max(width, widths[0]), widths[1])
        result = search.search(probe_at(*point), centre, width, where(*point), outer, max_probes=limit)
        found[point] = {"value": result.value, "steps": result.steps}
        values[point] = result.value
    return found


@dataclass(frozen=True)
class Seed:
    """A table found before that a search starts from: its points, the factor by which a step
    between two of its points maps onto this table (None: it guesses the first point alone), the
    (guess, width) of the first point (None: no guess for it), and the share of each step that a
    guess's width spans either side."""
    found: dict
    step: float
    start: tuple = None
    spread: float = 0.0


def seed_guess(seed, values, point, previous, delays):
    """(guess, width) from a seed: the value at the point before, moved by the seed's step between
    the two points. Where the seed's step is negative, a move in CLK slew spans SPAN_SPREAD of the
    reference delay's move either side, because the two tables' span moves with the CLK slew."""
    if previous is None:
        return seed.start
    if seed.step is None:
        return None
    moved = seed.step * (seed.found[point]["value"] - seed.found[previous]["value"])
    width = GUESS_WIDTH + seed.spread * abs(moved)
    if seed.step < 0 and point[1] != previous[1]:
        width += SPAN_SPREAD * abs(delays[point[1]] - delays[previous[1]])
    return values[previous] + moved, width


def corner_seed(lead, delays):
    """The seed of a table from the same table at the lead corner, lead being (its points, its
    reference delays). The first point is the lead's scaled by the ratio of the reference delays
    at the fastest CLK slew; every later point takes the lead's step, which a slew's ramp sets
    more than the corner does (at ss the tables of 4ee22c9 took the step at tt within 20 ps on
    average, and within 33 ps from this corner's own points)."""
    found, lead_delays = lead
    first = delays[0] / lead_delays[0] * found[(0, 0)]["value"]
    return Seed(found, 1.0, (first, CORNER_WIDTH + CORNER_SHARE * abs(first)), CORNER_SPREAD)


class Board:
    """The constraint tables of one run, by cell, corner and table, so that a table at a later
    corner starts from the same table at the lead corner (the first one of the run)."""

    def __init__(self, corners):
        self.lead = corners[0]
        self.lock = threading.Lock()
        self.tables = {}

    def after(self, cell, corner, table):
        """The keys of the jobs that a job of table at corner comes after."""
        return () if corner == self.lead else (f"{cell}_{self.lead}_{table}",)

    def post(self, cell, corner, table, found):
        with self.lock:
            self.tables[(cell, corner, table)] = found

    def lead_of(self, cell, corner, table):
        """The lead corner's table, or None at the lead corner."""
        if corner == self.lead:
            return None
        with self.lock:
            try:
                return self.tables[(cell, self.lead, table)]
            except KeyError:
                raise tables.CharError(f"{cell} {corner} {table}: the lead corner's table is not found "
                                       "yet") from None


# The span of the least setup and hold of one edge and D sense at the fastest slews, and the width
# either side of it where the hold's search starts
WINDOW = 0.09
WINDOW_WIDTH = 0.06

# The first point of a table seeded from the lead corner: the tables of 4ee22c9 at ss lie within
# 31 ps of those at tt scaled by their delay ratio. A later point's bracket spans CORNER_SPREAD of
# the lead's step either side.
CORNER_WIDTH = 0.02
CORNER_SHARE = 0.2
CORNER_SPREAD = 0.12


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
                found = results[plan.job(pair_table(edge, sense)).key][test]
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
