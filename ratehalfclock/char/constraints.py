"""Setup and hold of each flip-flop and clock gate against a 2 ps sweep of the data pin's offset at three
points of every table: python -m ratehalfclock.char.constraints."""

import argparse
import sys
import time
from dataclasses import dataclass, replace
from functools import partial
from pathlib import Path

from ratehalfclock import ROOT, library, shown, spice, usable_cores
from ratehalfclock.char.bench import BenchError
from ratehalfclock.char.clocked import KEEP, ClockedBench, Probe, captured_value
from ratehalfclock.char.gatebench import GateBench, GateProbe
from ratehalfclock.char.tables import CharError
from ratehalfclock.liberty_reader import LIB, LibertyError, library_name, parse, table_values

EXTRACTED = ROOT / "build" / "extracted"
RUN_ROOT = ROOT / "build" / "char" / "check"

# The sweep starts one step above the table's value and gives up one step below it. A crossing
# outside that window is more than one step from the table and fails either way, so a longer
# sweep would reach no other verdict.
STEP_NS = 0.002
ABOVE_STEPS = 1
BELOW_STEPS = 1
COUNT = ABOVE_STEPS + BELOW_STEPS + 1

# Each table is checked where both slews are smallest, in the middle and where both are largest
POINTS = ("smallest", "middle", "largest")
GROUPS = {"setup_rising": ("setup", "rise"), "setup_falling": ("setup", "fall"),
          "hold_rising": ("hold", "rise"), "hold_falling": ("hold", "fall")}
SENSES = {"rise_constraint": "rise", "fall_constraint": "fall"}


class CheckError(RuntimeError):
    pass


@dataclass
class Entry:
    """One table of the Liberty at one checked point, in ns."""
    group: str
    table: str
    value: float
    data_slew: float
    clock_slew: float

    def label(self, pin):
        return f"{self.group} {self.table} at {pin} {self.data_slew:g} ns, CLK {self.clock_slew:g} ns"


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


def point_index(slews, point):
    return {"smallest": 0, "middle": (len(slews) - 1) // 2, "largest": len(slews) - 1}[point]


def ascending(slews):
    return len(slews) >= len(POINTS) and all(low < high for low, high in zip(slews, slews[1:]))


def read_entries(path, cell, groups=GROUPS):
    """The value of each constraint table of cell at each of POINTS, found by its labels.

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
            if not (ascending(data_slews) and ascending(clock_slews)):
                raise CheckError(f"{shown(path)}: {cell} {group} {table}: the indices are not "
                                 f"{len(POINTS)} or more ascending slews each")
            for point in POINTS:
                row, column = point_index(data_slews, point), point_index(clock_slews, point)
                entries.append(Entry(group, table, rows[row][column], data_slews[row], clock_slews[column]))
    return entries, problems


def sweep(value, run):
    """Samples from run(offset), from ABOVE_STEPS steps above value down in STEP_NS steps.

    Stops at a failing first sample, one sample after the first failing one (so that a sweep
    that passes again is seen), or after COUNT samples that all pass."""
    samples = []
    while True:
        failing = next((k for k, sample in enumerate(samples) if not sample.passed), None)
        if failing == 0 or (failing is not None and len(samples) > failing + 1):
            return samples
        if failing is None and len(samples) == COUNT:
            return samples
        samples.append(run(value + STEP_NS * (ABOVE_STEPS - len(samples))))


def crossing(samples, limit, where):
    """The offset at which the clock-to-Q reaches limit, from samples that run from high offsets
    (passing) to low ones (failing).

    Between the last passing sample and the first failing one the clock-to-Q is interpolated
    linearly. Where the failing probe has no clock-to-Q past the limit (Q never got there, or
    fell back), the crossing is taken halfway between the two."""
    first_fail = verdicts(samples, where)
    if first_fail is None:
        raise CheckError(f"{where}: the sweep never crosses within its {len(samples)} samples: it "
                         f"still passes at {samples[-1].offset * 1000:.2f} ps")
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


def probe_for(entry, start=None):
    """The probe of entry: a flip-flop's, or a gate's from internal state start."""
    test, edge = GROUPS[entry.group]
    captured = captured_value(test, SENSES[entry.table])
    if start is None:
        return Probe(test, edge, captured, entry.clock_slew, entry.data_slew)
    return GateProbe(test, edge, captured, start, entry.clock_slew, entry.data_slew)


def sweep_steer(bench, entries, start=None):
    """Sweeps of every entry of one cell and corner in one ngspice session, for a gate from one
    internal state. Returns ([(reference, samples) for each entry], probes run)."""

    def steer(session):
        references, results = {}, []
        probes = 0

        def run(probe, reference, offset):
            nonlocal probes
            probes += 1
            outcome = bench.run_probe(session, f"p{probes}", replace(probe, offset=offset), reference)
            return Sample(offset, outcome.passed, outcome.delay, outcome.excursion)

        for entry in entries:
            probe = probe_for(entry, start)
            reference = None
            if start is None or probe.toggles:
                # A reference depends on the CLK edge, its slew and the captured value alone, so
                # setup and hold of one edge share theirs.
                key = (probe.edge, probe.captured, probe.clock_slew)
                if key not in references:
                    probes += 1
                    references[key] = bench.run_reference(session, f"r{probes}", probe)
                reference = references[key]
            samples = sweep(entry.value, partial(run, probe, reference))
            results.append((reference, samples))
        return results, probes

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
    long_jobs, jobs, plans = [], [], []
    for name in cells:
        info = library.LIBRARY[name]
        for corner in corners:
            path = Path(liberty_folder) / f"{library_name(corner)}.lib"
            entries, problems = read_entries(path, name, groups)
            failures += [f"{name} {corner}: {problem}" for problem in problems]
            if not entries:
                continue
            bench = bench_for(info, corner, netlists.get(name, EXTRACTED / f"{name}.spice"))
            body = bench.body()
            if info.storage.toggles:
                state_jobs = {start: spice.Job(name, corner, f"check_from{start}", body, [],
                                               sweep_steer(bench, entries, start))
                              for start in STATES}
                # The gate's sessions take longest, so they go first and the pool ends with short ones
                long_jobs += state_jobs.values()
            else:
                state_jobs = {None: spice.Job(name, corner, "check", body, [], sweep_steer(bench, entries))}
                jobs += state_jobs.values()
            plans.append((name, corner, entries, state_jobs, bench.vdd))
    jobs = long_jobs + jobs
    results = spice.run_all(jobs, workers=workers or usable_cores(), run_root=run_root) if jobs else {}

    counts = {}
    for name, corner, entries, state_jobs, vdd in plans:
        pin = library.LIBRARY[name].storage.data[0]
        for number, entry in enumerate(entries):
            where = f"{name} {corner} {entry.label(pin)}"
            try:
                if None in state_jobs:
                    reference, samples = results[state_jobs[None].key][0][number]
                    found = crossing(samples, reference.limit, where)
                    states = ""
                else:
                    crossings = {}
                    for start, job in state_jobs.items():
                        reference, samples = results[job.key][0][number]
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
            report(f"{name} {corner} {entry.group:13} {entry.table:15} {pin} {entry.data_slew:g} ns, "
                   f"CLK {entry.clock_slew:g} ns: table {entry.value * 1000:8.2f} ps, "
                   f"sweep {found * 1000:8.2f} ps, difference {difference * 1000:6.2f} ps  {verdict}{states}")
            if verdict != "ok":
                failures.append(f"{where}: the sweep crosses at {found * 1000:.2f} ps, "
                                f"{difference * 1000:+.2f} ps from the table's {entry.value * 1000:.2f} ps "
                                f"(limit {STEP_NS * 1000:g} ps)")
        counts[(name, corner)] = sum(results[job.key][1] for job in state_jobs.values())

    for (name, corner), probes in counts.items():
        report(f"{name:16} {corner:14} {probes:5} probes")
    report(f"{'total':31} {sum(counts.values()):5} probes")
    return failures


def flipflops():
    return [name for name, info in library.drawn().items() if info.kind == "flipflop"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ratehalfclock.char.constraints", description=__doc__)
    parser.add_argument("--cells", nargs="+", help="flip-flops (default: every drawn one)")
    parser.add_argument("--corners", nargs="+", default=list(library.CORNERS))
    parser.add_argument("--liberty", type=Path, default=LIB, help="folder of the Liberty files")
    parser.add_argument("--netlist", type=Path, help="netlist of the one cell given (default: its extraction)")
    parser.add_argument("-j", "--jobs", type=int, default=usable_cores(), help="ngspice workers")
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
