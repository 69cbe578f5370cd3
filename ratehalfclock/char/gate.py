"""Characterisation of the clock gate: edge delays, EN setup and hold from both internal states, pins, clock power, leakage."""

import itertools
from dataclasses import replace

from ratehalfclock import spice
from ratehalfclock.char import tables
from ratehalfclock.char.bench import NOMINAL_SLEW, SETTLED
from ratehalfclock.char.clocked import KEEP, TESTS, captured_value
from ratehalfclock.char.gatebench import PROBE_LOAD, GateBench, GateProbe
from ratehalfclock.char.sequential import (CONSTRAINT_SLEWS, PIN_SLEW, TIMING_TYPES, References, Seed, clocked_arcs,
                                           edge_jobs, leakage_states, pair_table, search_table, when_state,
                                           worst_capacitance)
from ratehalfclock.library import CORNERS, EDGES

# Both internal states: GCLK low and GCLK high before the tested edge
STATES = (0, 1)

# First bracket of each table, in ns. EN reaches the latch through the xor and two transmission
# gates, and a hold where GCLK must hold lies near minus the setup where it must toggle (about
# -0.55 ns at tt), so the bracket reaches further out than the flip-flops'.
FIRST_BRACKET = {"setup": (-1.5, 1.5), "hold": (-1.5, 1.5)}


def plan_jobs(info, corner, netlist, board):
    """The bench and jobs of the clock gate at one corner; board carries tables between corners."""
    setting = CORNERS[corner]
    bench = GateBench(info, corner, setting["process"], setting["vdd"], setting["temp"], netlist)
    body = bench.body()

    def job(table, points, steer=None, weight=1.0):
        return spice.Job(info.name, corner, table, body, points, steer, weight)

    jobs = []
    references = References(bench)
    for edge in EDGES:
        for sense in EDGES:
            table = pair_table(edge, sense)
            jobs.append(replace(job(table, [], constraint_steer(bench, edge, sense, CONSTRAINT_SLEWS, references, board),
                                    2 * len(TESTS)), after=board.after(info.name, corner, table)))

    # GCLK rises or falls at each CLK edge, from the other level, with EN at 1
    jobs += edge_jobs(info, bench, job)

    pins = [bench.first_rise("first_rise", NOMINAL_SLEW, PROBE_LOAD, NOMINAL_SLEW)]
    for edge in EDGES:
        for enable in (0, 1):
            for start in STATES:
                about = (f"{bench.clock} {edge} with {bench.data}={enable}, {bench.output} from {start}, "
                         f"slew {PIN_SLEW} ns")
                pins.append(bench.clock_edge_held(f"clock_{edge}_{enable}_from{start}", about, edge, enable,
                                                  start, PIN_SLEW))
    for edge in EDGES:
        for level in (0, 1):
            for start in STATES:
                about = (f"{bench.data} {edge} with {bench.clock}={level}, {bench.output} at {start}, "
                         f"slew {PIN_SLEW} ns")
                pins.append(bench.data_edge_held(f"data_{edge}_{level}_from{start}", about, edge, level,
                                                 start, PIN_SLEW))
    jobs.append(job("pins", pins))

    leakage = []
    for number, (data, clock, stored) in enumerate(itertools.product((0, 1), repeat=3)):
        leakage.append(bench.static(f"s{number}", when_state(bench, data, clock, stored), clock, data, stored))
    jobs.append(job("leakage", leakage))
    return bench, jobs


def constraint_steer(bench, edge, sense, slews, references, board):
    """The setup and hold tables of one CLK edge and EN sense, each from both internal states,
    point by point in one session.

    The table where GCLK must toggle goes first, because its probes are scored and its search is
    cheap; at a corner after the lead one it starts from the same table at the lead corner. The
    other one, where GCLK must hold, starts each point after the first from minus the first one's
    value there, moved by the sum of the two at the point before: with EN moving the same way, the
    least setup that toggles GCLK and the least hold that keeps it sit a nearly fixed span apart
    (540 to 566 ps over the EN rising tables of 4ee22c9 at tt). Its first point starts from the
    lead corner where there is one. The two internal states are searched apart, because their
    tables lie up to 500 ps apart."""
    tests = sorted(TESTS, key=lambda test: not captured_value(test, sense))
    table = pair_table(edge, sense)

    def steer(session):
        lead = board.lead_of(bench.cell, bench.corner, table)
        found, delays = {}, {}
        for test in tests:
            required = captured_value(test, sense)
            for start in STATES:
                seed = Seed(found[(tests[0], start)], -1.0) if test != tests[0] else None

                def make_probe(clock_slew, data_slew, test=test, required=required, start=start):
                    return GateProbe(test, edge, required, start, clock_slew, data_slew)

                mine = None if lead is None else (lead[0][(test, start)], lead[1][(test, start)])
                found[(test, start)], delays[(test, start)] = search_table(
                    session, bench, slews, FIRST_BRACKET[test], "EN", make_probe, references,
                    lambda probe: probe.toggles, seed, f"{test[0]}{start}", mine)
        board.post(bench.cell, bench.corner, table, (found, delays))
        return found

    return steer


def larger_state(values):
    """(value, state) of the larger of the states' values, the first state on a tie."""
    if not values:
        raise tables.CharError("no internal state to take the larger value from")
    chosen = None
    for state, value in values.items():
        if chosen is None or value > values[chosen]:
            chosen = state
    return values[chosen], chosen


def check_first_rise(where, found, vdd, edge_at):
    """From the power-up state GCLK is low, and the first CLK rise with EN at 1 makes it rise
    (mode F); returns that rise's delay in ns."""
    if found["before"] > KEEP * vdd:
        raise tables.CharError(f"{where}: GCLK is at {found['before']:.4g} V from the power-up state, "
                               "not low")
    if found["after"] < (1 - KEEP) * vdd:
        raise tables.CharError(f"{where}: GCLK is at {found['after']:.4g} V after the first CLK rise "
                               "from the power-up state: it did not rise")
    return found["crossing"] * 1e9 - edge_at


def assemble(plan, results, record):
    """Fills the JSON record of the clock gate at one corner, whose header the caller wrote."""
    info, bench = plan.info, plan.bench
    vdd = bench.vdd
    storage = info.storage
    record |= {
        "storage": {"clock": storage.clock, "edges": list(storage.edges),
                    "next_state": storage.next_state,
                    "power_up": {"node": storage.power_up.node, "level": storage.power_up.level}},
        "pins": {}, "arcs": [], "constraints": [], "input_energy": {}, "leakage": [],
        "outputs_static": {},
    }
    job = plan.job("pins")
    found = results[job.key]

    def point(name):
        return next(p for p in job.points if p.name == name)

    # the first CLK rise from the power-up state
    first = point("first_rise")
    delay = check_first_rise(job.where(first.name), found[first.name], vdd, first.context["edge_at"])
    record["storage"]["power_up"]["first_rise_delay"] = tables.tidy(delay)

    # pins: capacitance the largest over the held states, energy the mean over GCLK's two levels
    def pin_figures(prefix, levels, energy_levels, word):
        caps = {edge: [] for edge in EDGES}
        energy = []
        for level in levels:
            entry = {"when": word if level else f"!{word}"}
            for edge in EDGES:
                spent = []
                for start in STATES:
                    name = f"{prefix}_{edge}_{level}_from{start}"
                    where = job.where(name)
                    bench.check_prep(where, found[name], start, SETTLED)
                    caps[edge].append(tables.input_capacitance(where, point(name), found[name], vdd))
                    spent.append(tables.edge_energy(point(name), found[name], vdd) * tables.PJ)
                entry[edge] = tables.tidy(sum(spent) / len(spent))
            if level in energy_levels:
                energy.append(entry)
        return caps, energy

    # CLK with EN at 1 toggles GCLK: that energy belongs to the GCLK arcs, so the CLK pin carries
    # only the gated edges (EN at 0) and nothing is counted twice.
    data_caps, data_energy = pin_figures("data", (0, 1), (0, 1), bench.clock)
    clock_caps, clock_energy = pin_figures("clock", (0, 1), (0,), bench.data)
    record["input_energy"] = {bench.data: data_energy, bench.clock: clock_energy}
    for pin, caps in ((bench.data, data_caps), (bench.clock, clock_caps)):
        record["pins"][pin] = {"direction": "input",
                               "rise_capacitance": tables.tidy(worst_capacitance(caps["rise"])),
                               "fall_capacitance": tables.tidy(worst_capacitance(caps["fall"]))}
    record["pins"][bench.clock]["clock"] = True
    record["pins"] = {pin: record["pins"][pin] for pin in info.inputs}
    record["pins"][bench.output] = {"direction": "output", "function": info.outputs[bench.output]}

    # edge delays: the rising_edge arc holds Δ_RR and Δ_RF, the falling_edge arc Δ_FR and Δ_FF
    def prepared(where, point, values):
        bench.check_prep(where, values, point.context["start"], SETTLED)

    record["arcs"] = clocked_arcs(plan, results, prepared)

    # EN setup and hold, the larger of the two internal states at each point
    size = len(CONSTRAINT_SLEWS)
    for test in TESTS:
        for edge in EDGES:
            entry = {"pin": bench.data, "related_pin": bench.clock,
                     "timing_type": TIMING_TYPES[(test, edge)],
                     "index_data_slew": list(CONSTRAINT_SLEWS), "index_clock_slew": list(CONSTRAINT_SLEWS)}
            for sense in EDGES:
                pair = results[plan.job(pair_table(edge, sense)).key]
                by_state = {start: pair[(test, start)] for start in STATES}
                table = [[None] * size for _ in range(size)]
                for row in range(size):
                    for column in range(size):
                        value, _ = larger_state({start: by_state[start][(row, column)]["value"]
                                                 for start in STATES})
                        table[row][column] = tables.tidy(value)
                entry[f"{sense}_constraint"] = table
                entry[f"{sense}_states"] = {
                    f"{bench.output}={start}": [[tables.tidy(by_state[start][(row, column)]["value"])
                                                 for column in range(size)] for row in range(size)]
                    for start in STATES}
                entry[f"{sense}_steps"] = {
                    f"{bench.output}={start}": [[by_state[start][(row, column)]["steps"]
                                                 for column in range(size)] for row in range(size)]
                    for start in STATES}
            record["constraints"].append(entry)

    # leakage, one state for each EN, CLK and stored value
    leakage = plan.job("leakage")
    for item in leakage.points:
        values = results[leakage.key][item.name]
        stored = item.context["stored"]
        if abs(values["prep"] - vdd * stored) > tables.TIE_MARGIN * vdd:
            raise tables.CharError(f"{leakage.where(item.name)}: {bench.output} is at {values['prep']:.4g} V "
                                   "at the return edge: the prep edge did not set it")
    record["leakage"] = leakage_states(plan, results)
    return record
