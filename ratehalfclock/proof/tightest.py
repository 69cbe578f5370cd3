"""The tightest-condition run: conventional OpenSTA with a single-edge view of the library, the shorter
CLK phase as period, and as uncertainty the gates' edge-delay spread plus the duty distortion of the
CLK tree: python -m ratehalfclock.proof.tightest --corner CORNER --duty DUTY."""

import sys
import time
from dataclasses import replace

from ratehalfclock import shown
from ratehalfclock.liberty_reader import LibertyError, library_name
from ratehalfclock.proof import BLOCK, PROOF, ProofError, command, single_edge
from ratehalfclock.proof.dump import one_arrival, port_edge_times
from ratehalfclock.proof.reference import check_clocked
from ratehalfclock.proof.sta import (CLOCK, base_settings, block_of, check_section, design, natural, pairs_of,
                                     parse_arrival, parse_dcalc, parse_paths, rounded, run)

# the check each single-edge view is run for, and the delay calculation its spread comes from
VIEWS = {"setup": "max", "hold": "min"}
SENSES = ("rise", "fall")
EDGE_PAIRS = {(a, b) for a in SENSES for b in SENSES}


def spreads(output, block, analysis):
    """Per gate, the largest less the least of its four CLK to output delays in this block."""
    found = {}
    for gate, cell in block.gates.items():
        pin = f"{gate}/{cell.clock_pin}"
        text = output.sections.get((f"dcalc_{analysis}", pin))
        if text is None:
            raise ProofError(f"no {analysis} delay calculation from {pin}")
        arcs = parse_dcalc(text, f"{analysis} dcalc of {gate}")
        edges = {(arc.from_edge, arc.to_edge): arc.delay_ns for arc in arcs
                 if arc.from_pin == cell.clock_pin and arc.to_pin == cell.output_pin}
        if set(edges) != EDGE_PAIRS or len(arcs) != len(EDGE_PAIRS):
            raise ProofError(f"{analysis} dcalc of {gate}: expected the four {cell.clock_pin} to "
                             f"{cell.output_pin} arcs, found {sorted(edges)}")
        found[gate] = max(edges.values()) - min(edges.values())
    return found


def distortions(output, block, high_ns):
    """Per gate, the CLK fall arrival at its CLK pin less the rise arrival, both from the port edges."""
    def arrivals(pin):
        text = output.sections.get(("arrival", pin))
        if text is None:
            raise ProofError(f"no arrival report for {pin}")
        return parse_arrival(text, f"arrival at {pin}")

    edge_time = port_edge_times(arrivals(CLOCK), high_ns)
    found = {}
    for gate, cell in block.gates.items():
        pin = f"{gate}/{cell.clock_pin}"
        late = {sense: one_arrival(arrivals(pin), sense, f"arrival at {pin}", CLOCK).late - edge_time[sense]
                for sense in SENSES}
        found[gate] = late["fall"] - late["rise"]
    return found


def uncertainty_of(spread, distortion):
    """Setup and hold uncertainty: the largest spread over the gates plus the largest duty distortion.
    The run sees CLK rises only, so the distortion is charged like the spread. A tree that delays
    the fall more than the rise shortens the low phase at the registers by that much."""
    margin = max(abs(value) for value in distortion.values())
    return {view: max(values.values()) + margin for view, values in spread.items()}


def tightest(corner, duty, block_folder=BLOCK, liberty=None, folder=PROOF, sta="sta"):
    found = design(corner, duty, block_folder, liberty)
    block = block_of(found, f"tightest_{corner}_{duty:g}", folder, sta)
    if not block.gates:
        raise ProofError(f"{shown(found.netlist)}: no clock gate, so there is no edge-delay spread")
    every_f = {gate: "F" for gate in block.gates}

    # edge delays of the gates with the dual-edge library, and CLK at their clock pins
    settings = base_settings(found) | {
        "generated": block.generated(every_f),
        "arrival_pins": [CLOCK] + [f"{g}/{c.clock_pin}" for g, c in block.gates.items()],
        "arcs": [[f"{g}/{c.clock_pin}", f"{g}/{c.output_pin}"] for g, c in block.gates.items()]}
    output = run(f"tightest_{corner}_{duty:g}_gate_delays", settings, folder, sta)
    check_section(output, f"tightest {corner} edge delays")
    spread = {view: spreads(output, block, analysis) for view, analysis in VIEWS.items()}
    distortion = distortions(output, block, found.high_ns)
    uncertainty = uncertainty_of(spread, distortion)

    period = min(found.high_ns, found.period_ns - found.high_ns)
    single = replace(found, period_ns=period, high_ns=period / 2)
    slacks, times = {}, {}
    for view in VIEWS:
        started = time.monotonic()
        copy = folder / f"{library_name(corner)}_single_edge_{view}.lib"
        try:
            single_edge.write(found.liberty, copy, view)
        except LibertyError as err:
            raise ProofError(str(err)) from None
        where = f"tightest {corner} duty {duty:g} {view} view"
        settings = base_settings(single, copy) | {
            "generated": block.generated(every_f),
            "uncertainty": [view, repr(uncertainty[view])],
            "arrival_pins": block.clock_pins(),
            "data_pins": block.data_pins()}
        output = run(f"tightest_{corner}_{duty:g}_{view}", settings, folder, sta)
        check_section(output, where)
        check_clocked(output, block, where)
        grouped = pairs_of(parse_paths(output.records, where), block, where)
        slacks[view] = {}
        for pair, paths in grouped.items():
            values = [p.slack_ns for p in paths if p.role == view]
            if not values:
                raise ProofError(f"{where}: {pair[0]} to {pair[1]} has no {view} path")
            slacks[view][pair] = min(values)
        times[view] = time.monotonic() - started

    if set(slacks["setup"]) != set(slacks["hold"]):
        raise ProofError(f"tightest {corner}: the setup and hold views join different register pairs")
    pairs = [{"from": launch, "to": capture, "setup_ns": rounded(slacks["setup"][(launch, capture)]),
              "hold_ns": rounded(slacks["hold"][(launch, capture)])}
             for launch, capture in sorted(slacks["setup"], key=lambda pair: (natural(pair[0]), natural(pair[1])))]
    data = {"corner": corner, "duty": duty, "period_ns": rounded(period),
            "uncertainty_ns": {view: rounded(value) for view, value in uncertainty.items()},
            "spread_ns": {gate: {view: rounded(spread[view][gate]) for view in VIEWS} for gate in block.gates},
            "distortion_ns": {gate: rounded(distortion[gate]) for gate in block.gates},
            "pairs": pairs}
    return data, times


def main(argv=None):
    def work(args):
        data, times = tightest(args.corner, args.duty, args.block, args.liberty)
        return data, [", ".join(f"{view} view {seconds:.1f} s" for view, seconds in times.items())]

    return command(argv, __doc__, "tightest", work,
                   lambda data: f"{len(data['pairs'])} register pairs, period {data['period_ns']} ns, "
                   f"uncertainty {data['uncertainty_ns']['setup']} ns setup and "
                   f"{data['uncertainty_ns']['hold']} ns hold")


if __name__ == "__main__":
    sys.exit(main())
