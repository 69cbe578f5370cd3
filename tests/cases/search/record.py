"""Records every probe of the bisection search of commit 4ee22c9 on one constraint table:
python tests/cases/search/record.py CELL CORNER TABLE OUT.json

The bisection below is that commit's search (a bracket around the neighbouring point's result,
halved to 0.5 ps in at most 16 probes), kept here so that the cases can be written again."""

import argparse
import itertools
import json
import sys
from dataclasses import replace
from pathlib import Path

from ratehalfclock import spice
from ratehalfclock.char import constraints
from ratehalfclock.char.clocked import Probe, captured_value
from ratehalfclock.char.gatebench import GateProbe
from ratehalfclock.library import CORNERS, LIBRARY

RESOLUTION_NS = 0.0005
MAX_STEPS = 16
SLEWS = (0.03, 0.3, 1.0)
FIRST = {False: (-0.3, 0.7), True: (-1.5, 1.5)}
MARGIN = 0.05
SHARE = 1.0
PARALLEL_SHARE = 0.4


def snake(size):
    order = []
    for row in range(size):
        columns = range(size) if row % 2 == 0 else reversed(range(size))
        order += [(row, column) for column in columns]
    return order


def ramp(slew):
    return slew / 0.6


def old_bracket(values, previous, point):
    (last_row, last_column), (row, column) = previous, point
    before = (SLEWS[last_row], SLEWS[last_column])
    now = (SLEWS[row], SLEWS[column])
    guess, share = values[previous], SHARE
    if last_row == row and row > 0:
        guess += values[(row - 1, column)] - values[(row - 1, last_column)]
        share = PARALLEL_SHARE
    moved = sum(abs(ramp(b) - ramp(a)) / 2 for a, b in zip(before, now))
    width = MARGIN + share * moved
    return guess - width, guess + width


def bisect(passes, low, high):
    at_low, at_high = passes(low), passes(high)
    if at_low or not at_high:
        raise SystemExit(f"bracket {low} to {high} does not fail low and pass high")
    steps = 2
    while high - low > RESOLUTION_NS * (1 + 1e-9):
        if steps >= MAX_STEPS:
            raise SystemExit(f"bracket {low} to {high} still open after {steps} steps")
        middle = (low + high) / 2
        steps += 1
        if passes(middle):
            high = middle
        else:
            low = middle
    return low, high


def parse_table(table):
    words = table.split("_")
    test, edge, sense = words[:3]
    start = int(words[3][4:]) if len(words) > 3 else None
    return test, edge, sense, start


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("table", help="for example setup_fall_rise, or hold_rise_rise_from1 for a gate")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)

    info = LIBRARY[args.cell]
    gate = info.storage.toggles
    test, edge, sense, start = parse_table(args.table)
    required = captured_value(test, sense)
    bench = constraints.bench_for(info, args.corner, constraints.EXTRACTED / f"{info.name}.spice")
    job = spice.Job(info.name, args.corner, f"record_{args.table}", bench.body(), [])
    points = []
    values = {}
    references = {}
    with spice.Session(job, run_root=Path("build/char/record")) as session:
        # the settled clock-to-output delay of each CLK slew, from EN at 1 for a gate
        delays = []
        for column, clock_slew in enumerate(SLEWS):
            if gate:
                settled = GateProbe(test, edge, 1, start, clock_slew, SLEWS[0])
            else:
                settled = Probe(test, edge, required, clock_slew, SLEWS[0])
            delays.append(bench.run_reference(session, f"d{column}", settled).delay)
        order = snake(len(SLEWS))
        for index, (row, column) in enumerate(order):
            data_slew, clock_slew = SLEWS[row], SLEWS[column]
            if gate:
                probe = GateProbe(test, edge, required, start, clock_slew, data_slew)
            else:
                probe = Probe(test, edge, required, clock_slew, data_slew)
            reference = None
            if not gate or probe.toggles:
                if column not in references:
                    references[column] = bench.run_reference(session, f"r{column}", probe)
                reference = references[column]
            low, high = FIRST[gate] if index == 0 else old_bracket(values, order[index - 1], (row, column))
            count = itertools.count()
            probes = []

            def passes(offset):
                outcome = bench.run_probe(session, f"p{row}{column}_{next(count)}",
                                          replace(probe, offset=offset), reference)
                probes.append({"offset": offset, "passed": outcome.passed, "delay": outcome.delay,
                               "excursion": outcome.excursion, "why": outcome.why})
                return outcome.passed

            found_low, found_high = bisect(passes, low, high)
            values[(row, column)] = found_high
            points.append({"row": row, "column": column, "data_slew": data_slew, "clock_slew": clock_slew,
                           "bracket": [low, high], "low": found_low, "value": found_high,
                           "limit": reference.limit if reference else None, "probes": probes})
            print(f"{row}{column}: {found_high * 1000:.2f} ps in {len(probes)} probes", flush=True)
    record = {"cell": info.name, "corner": args.corner, "table": args.table, "test": test, "edge": edge,
              "sense": sense, "start": start, "vdd": CORNERS[args.corner]["vdd"], "delays": delays,
              "written_by": "tests/cases/search/record.py on the bisection of commit 4ee22c9",
              "points": points}
    args.out.write_text(json.dumps(record, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
