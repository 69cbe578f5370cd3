"""Setup and hold of each flip-flop and clock gate against a fixed sweep of the data pin's offset:
python -m ratehalfclock.char.constraints."""

import argparse
import os
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

from ratehalfclock import ROOT, library, shown, spice
from ratehalfclock.char.bench import BenchError
from ratehalfclock.char.clocked import KEEP, ClockedBench, Probe, captured_value
from ratehalfclock.char.gatebench import GateBench, GateProbe
from ratehalfclock.char.tables import CharError
from ratehalfclock.liberty_reader import LIB, LibertyError, library_name, parse, table_values

EXTRACTED = ROOT / "build" / "extracted"
RUN_ROOT = ROOT / "build" / "char" / "check"

STEP_NS = 0.002
SPAN_STEPS = 6

# Each table is checked at its middle data slew and middle clock slew (0.3 ns and 0.3 ns)
GROUPS = {"setup_rising": ("setup", "rise"), "setup_falling": ("setup", "fall"),
          "hold_rising": ("hold", "rise"), "hold_falling": ("hold", "fall")}
SENSES = {"rise_constraint": "rise", "fall_constraint": "fall"}


class CheckError(RuntimeError):
    pass


@dataclass
class Entry:
    """One table of the Liberty at the checked point, in ns."""
    group: str
    table: str
    value: float
    data_slew: float
    clock_slew: float


# A clock gate is swept from both internal states (GCLK low and high before the edge)
STATES = (0, 1)


@dataclass
class Sample:
    """One probe of a sweep: the clock-to-output delay, or for a gate's probe where GCLK must
    hold, GCLK's largest excursion from its held level (V)."""
    offset: float
    passed: bool
    delay: float
    excursion: float = None


def middle(values):
    return values[(len(values) - 1) // 2]


def read_entries(path, cell, groups=GROUPS):
    """The value of each constraint table of cell at the middle point, found by its labels.

    Only the groups of the cell's capturing edges are read. Returns (entries, problems): a group or
    table that is missing or doubled is a problem, and so is a group of an edge that captures
    nothing."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{shown(path)}: no such file")
    try:
        lib = parse(path.read_text(), shown(path))
        found = lib.one("cell", cell)
    except LibertyError as error:
        raise CheckError(f"{shown(path)}: {error}") from None
    storage = library.LIBRARY[cell].storage
    entries, problems = [], []
    pins = [pin for pin in found.named("pin") if pin.args[:1] == [storage.data[0]]]
    if len(pins) != 1:
        raise CheckError(f"{shown(path)}: cell {cell} has {len(pins)} pins {storage.data[0]}")
    timings = pins[0].named("timing")
    for group in GROUPS:
        if GROUPS[group][1] not in storage.edges and any(
                t.attributes.get("timing_type") == group for t in timings):
            problems.append(f"a {group} group on pin {storage.data[0]}, whose cell does not capture "
                            "on that edge")
    for group in (group for group in groups if GROUPS[group][1] in storage.edges):
        labelled = [t for t in timings if t.attributes.get("timing_type") == group]
        if len(labelled) != 1:
            problems.append(f"{len(labelled)} {group} groups on pin {storage.data[0]}, "
                            "expected exactly one")
            continue
        timing = labelled[0]
        if timing.attributes.get("related_pin") != storage.clock:
            problems.append(f"{group} has related_pin {timing.attributes.get('related_pin')!r}, "
                            f"not {storage.clock}")
            continue
        for table in SENSES:
            tables = timing.named(table)
            if len(tables) != 1:
                problems.append(f"{group} has {len(tables)} {table} tables")
                continue
            try:
                data_slews, clock_slews, rows = table_values(tables[0])
            except LibertyError as error:
                raise CheckError(f"{shown(path)}: {cell} {group}: {error}") from None
            row, column = (len(data_slews) - 1) // 2, (len(clock_slews) - 1) // 2
            entries.append(Entry(group, table, rows[row][column], data_slews[row], clock_slews[column]))
    return entries, problems


def offsets(value):
    """The sweep, from SPAN_STEPS steps above the table's value down to as many below it."""
    return [value + STEP_NS * (SPAN_STEPS - k) for k in range(2 * SPAN_STEPS + 1)]


def crossing(samples, limit, where):
    """The offset at which the clock-to-Q reaches limit, from samples that run from high offsets
    (passing) to low ones (failing).

    Between the last passing sample and the first failing one the clock-to-Q is interpolated
    linearly. Where the failing probe has no clock-to-Q past the limit (Q never got there, or
    fell back), the crossing is taken halfway between the two."""
    first_fail = verdicts(samples, where)
    if first_fail is None:
        raise CheckError(f"{where}: the sweep never crosses: it still passes at "
                         f"{samples[-1].offset * 1000:.2f} ps")
    good, bad = samples[first_fail - 1], samples[first_fail]
    if bad.delay is None or bad.delay <= limit:
        return (good.offset + bad.offset) / 2
    share = (limit - good.delay) / (bad.delay - good.delay)
    return good.offset + (bad.offset - good.offset) * share


def verdicts(samples, where):
    """The index of the first failing sample, from samples that run from high offsets (passing)
    to low ones (failing), or None where every sample passes."""
    if not samples:
        raise CheckError(f"{where}: no samples")
    if not samples[0].passed:
        raise CheckError(f"{where}: the sweep fails already at its start, "
                         f"{samples[0].offset * 1000:.2f} ps")
    first_fail = next((k for k, sample in enumerate(samples) if not sample.passed), None)
    if first_fail is None:
        return None
    again = next((sample for sample in samples[first_fail:] if sample.passed), None)
    if again is not None:
        raise CheckError(f"{where}: the sweep passes again at {again.offset * 1000:.2f} ps after "
                         f"failing at {samples[first_fail].offset * 1000:.2f} ps")
    return first_fail


def hold_crossing(samples, limit, where):
    """The offset at which GCLK's largest excursion from its held level reaches limit (V), from
    samples that run from high offsets (passing) to low ones, interpolated linearly between the
    last passing sample and the first failing one; None where every sample passes."""
    first_fail = verdicts(samples, where)
    if first_fail is None:
        return None
    good, bad = samples[first_fail - 1], samples[first_fail]
    if good.excursion is None or bad.excursion is None or not good.excursion <= limit < bad.excursion:
        raise CheckError(f"{where}: excursions {good.excursion} and {bad.excursion} V do not bracket "
                         f"the limit {limit:.4g} V")
    share = (limit - good.excursion) / (bad.excursion - good.excursion)
    return good.offset + (bad.offset - good.offset) * share


def larger_crossing(crossings, where):
    """The larger of the internal states' crossings. A state whose whole sweep passed (None)
    crosses below the sweep, so below any state that crosses inside it."""
    inside = [value for value in crossings.values() if value is not None]
    if not inside:
        raise CheckError(f"{where}: the sweep never crosses from any internal state")
    chosen = inside[0]
    for value in inside[1:]:
        if value > chosen:
            chosen = value
    return chosen


def agrees(found, table, step=STEP_NS):
    """The sweep's crossing lies within one step of the table."""
    return abs(found - table) <= step


def sweep_steer(bench, group, entries):
    """Sweeps of one timing group (both D senses) in one ngspice session."""
    test, edge = GROUPS[group]

    def steer(session):
        results = {}
        for number, entry in enumerate(entries):
            sense = SENSES[entry.table]
            probe = Probe(test, edge, captured_value(test, sense), entry.clock_slew, entry.data_slew)
            reference = bench.run_reference(session, f"r{number}", probe)
            samples = []
            for step, offset in enumerate(offsets(entry.value)):
                outcome = bench.run_probe(session, f"p{number}_{step}", replace(probe, offset=offset),
                                          reference)
                samples.append(Sample(offset, outcome.passed, outcome.delay))
            results[entry.table] = (reference, samples)
        return results

    return steer


def gate_sweep_steer(bench, group, entries, start):
    """Sweeps of one timing group (both EN senses) of a clock gate from one internal state."""
    test, edge = GROUPS[group]

    def steer(session):
        results = {}
        for number, entry in enumerate(entries):
            sense = SENSES[entry.table]
            probe = GateProbe(test, edge, captured_value(test, sense), start, entry.clock_slew,
                              entry.data_slew)
            reference = bench.run_reference(session, f"r{number}", probe) if probe.toggles else None
            samples = []
            for step, offset in enumerate(offsets(entry.value)):
                outcome = bench.run_probe(session, f"p{number}_{step}", replace(probe, offset=offset),
                                          reference)
                samples.append(Sample(offset, outcome.passed, outcome.delay, outcome.excursion))
            results[entry.table] = (reference, samples)
        return results

    return steer


def state_crossing(reference, samples, limit, where):
    """One internal state's crossing: push-out where GCLK toggles, excursion where it holds."""
    if reference is None:
        return hold_crossing(samples, limit, where)
    if verdicts(samples, where) is None:
        return None
    return crossing(samples, reference.limit, where)


def bench_for(info, corner, netlist):
    setting = library.CORNERS[corner]
    family = GateBench if info.storage.toggles else ClockedBench
    return family(info, corner, setting["process"], setting["vdd"], setting["temp"], netlist)


def check(cells, corners, liberty_folder=LIB, netlists=None, groups=GROUPS, workers=None,
          run_root=RUN_ROOT, report=print):
    """Runs every sweep and returns the lines of each failure (none when all agree)."""
    netlists = netlists or {}
    failures = []
    jobs, plans = [], []
    for name in cells:
        info = library.LIBRARY[name]
        for corner in corners:
            path = Path(liberty_folder) / f"{library_name(corner)}.lib"
            entries, problems = read_entries(path, name, groups)
            failures += [f"{name} {corner}: {problem}" for problem in problems]
            bench = bench_for(info, corner, netlists.get(name, EXTRACTED / f"{name}.spice"))
            body = bench.body()
            for group in groups:
                chosen = [entry for entry in entries if entry.group == group]
                if not chosen:
                    continue
                if info.storage.toggles:
                    state_jobs = {start: spice.Job(name, corner, f"check_{group}_from{start}", body, [],
                                                   gate_sweep_steer(bench, group, chosen, start))
                                  for start in STATES}
                else:
                    state_jobs = {None: spice.Job(name, corner, f"check_{group}", body, [],
                                                  sweep_steer(bench, group, chosen))}
                jobs += state_jobs.values()
                plans.append((name, corner, group, chosen, state_jobs, bench.vdd))
    results = spice.run_all(jobs, workers=workers or os.cpu_count(), run_root=run_root) if jobs else {}

    for name, corner, group, chosen, state_jobs, vdd in plans:
        pin = library.LIBRARY[name].storage.data[0]
        for entry in chosen:
            where = f"{name} {corner} {group} {entry.table}"
            try:
                if None in state_jobs:
                    reference, samples = results[state_jobs[None].key][entry.table]
                    found = crossing(samples, reference.limit, where)
                    states = ""
                else:
                    crossings = {}
                    for start, job in state_jobs.items():
                        reference, samples = results[job.key][entry.table]
                        crossings[start] = state_crossing(reference, samples, KEEP * vdd,
                                                          f"{where} from GCLK={start}")
                    found = larger_crossing(crossings, where)
                    states = ", ".join(f"GCLK={start} " + ("below" if value is None else f"{value * 1000:.2f} ps")
                                       for start, value in crossings.items())
                    states = f" ({states})"
            except CheckError as error:
                failures.append(str(error))
                continue
            difference = found - entry.value
            verdict = "ok" if agrees(found, entry.value) else "FAIL"
            report(f"{name} {corner} {group:13} {entry.table:15} {pin} {entry.data_slew:g} ns, "
                   f"CLK {entry.clock_slew:g} ns: table {entry.value * 1000:8.2f} ps, "
                   f"sweep {found * 1000:8.2f} ps, difference {difference * 1000:6.2f} ps  {verdict}{states}")
            if verdict != "ok":
                failures.append(f"{where}: the sweep crosses at {found * 1000:.2f} ps, "
                                f"{difference * 1000:+.2f} ps from the table's {entry.value * 1000:.2f} ps "
                                f"(limit {STEP_NS * 1000:g} ps)")
    return failures


def flipflops():
    return [name for name, info in library.drawn().items() if info.kind == "flipflop"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ratehalfclock.char.constraints", description=__doc__)
    parser.add_argument("--cells", nargs="+", help="flip-flops (default: every drawn one)")
    parser.add_argument("--corners", nargs="+", default=list(library.CORNERS))
    parser.add_argument("--liberty", type=Path, default=LIB, help="folder of the Liberty files")
    parser.add_argument("--netlist", type=Path, help="netlist of the one cell given (default: its extraction)")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count(), help="ngspice workers")
    args = parser.parse_args(argv)

    cells = args.cells or flipflops()
    unknown = [name for name in cells if library.LIBRARY.get(name) is None
               or library.LIBRARY[name].kind != "flipflop"]
    unknown += [corner for corner in args.corners if corner not in library.CORNERS]
    if unknown:
        parser.error(f"not flip-flops or corners: {' '.join(unknown)}")
    if args.netlist and len(cells) != 1:
        parser.error("--netlist needs exactly one cell")
    if not cells:
        parser.error("no flip-flop to check")
    netlists = {cells[0]: args.netlist} if args.netlist else None

    began = time.monotonic()
    try:
        failures = check(cells, args.corners, args.liberty, netlists, workers=args.jobs)
    except (CheckError, CharError, BenchError, spice.SpiceError) as error:
        print(f"constraint check failed: {error}", file=sys.stderr)
        return 1
    print(f"{len(cells)} cells, {len(args.corners)} corners, {args.jobs} workers, "
          f"{time.monotonic() - began:.0f} s")
    for line in failures:
        print(f"FAIL {line}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
