"""Workload errors of a flip-flop bench, from the waveform its deck wrote: python -m ratehalfclock.study.workload."""

import argparse
import bisect
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from ratehalfclock import shown
from ratehalfclock.liberty_reader import EDGE_TYPES, LibertyError, library_path, read_library

PATTERN = "1111010110010000"
DATA = "workload.txt"
CLOCK, DATA_IN, OUTPUT = "v(clk)", "v(d)", "v(q)"
LOAD_FF = 21.0

# Bench sanity limits. A clock that misses them means a broken deck, not a workload error.
SPACING_TOLERANCE = 0.1
RAIL_SHARE = 0.1


class WorkloadError(ValueError):
    pass


@dataclass(frozen=True)
class Workload:
    """The data a bench drives: bit k of the repeated pattern is captured at capturing edge k."""
    pattern: str
    repeats: int
    bit_ns: float
    edges: tuple

    def __post_init__(self):
        if not self.pattern or set(self.pattern) - {"0", "1"}:
            raise WorkloadError(f"pattern {self.pattern!r} is not a string of 0 and 1")
        if self.repeats < 1:
            raise WorkloadError(f"repeats must be at least 1, got {self.repeats}")
        if not (math.isfinite(self.bit_ns) and self.bit_ns > 0):
            raise WorkloadError(f"bit time must be above 0 ns, got {self.bit_ns}")
        if not self.edges or set(self.edges) - set(EDGE_TYPES) or len(set(self.edges)) != len(self.edges):
            raise WorkloadError(f"capturing edges must be rise, fall or both, got {self.edges!r}")

    @property
    def bits(self):
        return len(self.pattern) * self.repeats

    def bit(self, k):
        return int(self.pattern[k % len(self.pattern)])


@dataclass
class Waveform:
    path: Path
    time: list
    columns: dict

    def level(self, name, at):
        times, values = self.time, self.columns[name]
        if not times[0] <= at <= times[-1]:
            raise WorkloadError(f"{shown(self.path)}: {name} is needed at {at * 1e9:.4f} ns, "
                                f"the waveform covers {times[0] * 1e9:.4f} to {times[-1] * 1e9:.4f} ns")
        i = bisect.bisect_left(times, at)
        if times[i] == at:
            return values[i]
        t0, t1, v0, v1 = times[i - 1], times[i], values[i - 1], values[i]
        return v0 + (v1 - v0) * (at - t0) / (t1 - t0)

    def crossings(self, name, threshold):
        """Every crossing of threshold as (time, "rise" or "fall"), interpolated between points."""
        times, values = self.time, self.columns[name]
        found = []
        for i in range(1, len(times)):
            before, after = values[i - 1] > threshold, values[i] > threshold
            if before != after:
                t0, t1, v0, v1 = times[i - 1], times[i], values[i - 1], values[i]
                found.append((t0 + (threshold - v0) * (t1 - t0) / (v1 - v0), "rise" if after else "fall"))
        return found


def read_waveform(path, names=(CLOCK, DATA_IN, OUTPUT)):
    """Reads ngspice wrdata output (wr_singlescale, wr_vecnames); '#' lines may precede the header."""
    path = Path(path)
    if not path.is_file():
        raise WorkloadError(f"{shown(path)}: no such file")
    lines = path.read_text(errors="replace").splitlines()

    number = 0
    while number < len(lines) and (not lines[number].strip() or lines[number].lstrip().startswith("#")):
        number += 1
    if number == len(lines):
        raise WorkloadError(f"{shown(path)}: no header line")
    heads = lines[number].split()
    if heads[0] != "time":
        raise WorkloadError(f"{shown(path)} line {number + 1}: the header starts with {heads[0]!r}, not time")
    if len(set(heads)) != len(heads):
        raise WorkloadError(f"{shown(path)} line {number + 1}: a column is named twice")
    missing = [name for name in names if name not in heads]
    if missing:
        raise WorkloadError(f"{shown(path)} line {number + 1}: no column {', '.join(missing)}")

    table = [[] for _ in heads]
    for number, line in enumerate(lines[number + 1:], start=number + 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(heads):
            raise WorkloadError(f"{shown(path)} line {number}: {len(words)} values, "
                                f"the header names {len(heads)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WorkloadError(f"{shown(path)} line {number}: unreadable line {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WorkloadError(f"{shown(path)} line {number}: a value is not finite")
        if table[0] and values[0] <= table[0][-1]:
            raise WorkloadError(f"{shown(path)} line {number}: time {values[0]} does not rise")
        for column, value in zip(table, values):
            column.append(value)
    if len(table[0]) < 2:
        raise WorkloadError(f"{shown(path)}: fewer than two points")
    return Waveform(path, table[0], {head: table[i] for i, head in enumerate(heads) if i})


@dataclass
class Result:
    errors: int
    wrong_bits: list
    stray: list
    tcq: dict
    edges: list


def count(wave, workload, vdd, tcq_ns):
    """Judges the waveform against the workload with a window of tcq_ns after each capturing edge.

    A bit is wrong when Q differs from it at its edge plus the window or at the next capturing
    edge, and each Q crossing of VDD/2 outside every [edge, edge + window] adds one error. Sampling
    after the edge alone passes a latch whose D changes mid-phase, so both samples are needed.
    Crossings before the first capturing edge are the power-up and are not judged.
    """
    threshold = vdd / 2
    window = tcq_ns * 1e-9

    # the bench itself
    low, high = min(wave.columns[CLOCK]), max(wave.columns[CLOCK])
    if low > RAIL_SHARE * vdd or high < (1 - RAIL_SHARE) * vdd:
        raise WorkloadError(f"{shown(wave.path)}: CLK swings from {low:.3f} to {high:.3f} V, "
                            f"not rail to rail at {vdd} V")
    edges = [(t, sense) for t, sense in wave.crossings(CLOCK, threshold) if sense in workload.edges]
    if len(edges) != workload.bits + 1:
        raise WorkloadError(f"{shown(wave.path)}: {len(edges)} capturing CLK edges, the workload needs "
                            f"{workload.bits + 1} ({workload.bits} bits and the edge after the last)")
    times = [t for t, _ in edges]
    bit = workload.bit_ns * 1e-9
    for k, (start, end) in enumerate(zip(times, times[1:])):
        if abs(end - start - bit) > SPACING_TOLERANCE * bit:
            raise WorkloadError(f"{shown(wave.path)}: capturing edges {k} and {k + 1} are "
                                f"{(end - start) * 1e9:.3f} ns apart, the bit time is {workload.bit_ns} ns")
    if not 0 < window < min(end - start for start, end in zip(times, times[1:])):
        raise WorkloadError(f"clock-to-Q window {tcq_ns} ns does not fit between capturing edges")
    for k in range(workload.bits):
        held = int(wave.level(DATA_IN, times[k]) > threshold)
        if held != workload.bit(k):
            raise WorkloadError(f"{shown(wave.path)}: D is {held} at capturing edge {k} "
                                f"({times[k] * 1e9:.3f} ns), bit {k} of the pattern is {workload.bit(k)}")

    # Q after each edge and at the next
    wrong = []
    for k in range(workload.bits):
        settled = int(wave.level(OUTPUT, times[k] + window) > threshold)
        kept = int(wave.level(OUTPUT, times[k + 1]) > threshold)
        if settled != workload.bit(k) or kept != workload.bit(k):
            wrong.append(k)

    # Q crossings outside every window
    crossings = wave.crossings(OUTPUT, threshold)
    stray = []
    for t, _ in crossings:
        if times[0] <= t <= times[-1]:
            last = bisect.bisect_right(times, t) - 1
            if t - times[last] > window:
                stray.append(t)

    # clock-to-Q of every edge at which Q must move
    tcq = {}
    previous = int(wave.level(OUTPUT, times[0]) > threshold)
    for k in range(workload.bits):
        wanted = workload.bit(k)
        if wanted != previous:
            sense = "rise" if wanted else "fall"
            answer = next((t for t, s in crossings if times[k] < t <= times[k + 1] and s == sense), None)
            if answer is not None:
                edge = edges[k][1]
                tcq[edge] = max(tcq.get(edge, 0.0), answer - times[k])
        previous = wanted
    return Result(len(wrong) + len(stray), wrong, stray, tcq, edges)


def largest_tcq(path, cell, edges, load_ff=LOAD_FF, pin="Q", clock="CLK"):
    """The largest cell_rise or cell_fall of the clocked arcs of edges, at load_ff over the slew index, in ns."""
    try:
        flop = read_library(path).cell(cell)
        return flop.largest_delay(pin, clock, load_ff / 1000, [EDGE_TYPES[edge] for edge in edges])
    except LibertyError as err:
        raise WorkloadError(str(err)) from None


def from_environment(name, error=WorkloadError):
    value = os.environ.get(name)
    if not value:
        raise error(f"{name} is not set; give the value on the command line")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ratehalfclock.study.workload",
        description="Counts workload errors in the waveform of a flip-flop bench and prints "
                    "errors and the largest clock-to-Q of each capturing CLK edge.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--edges", required=True, help="capturing CLK edges: rise, fall or rise,fall")
    parser.add_argument("--bit-ns", type=float, required=True, help="time between capturing edges")
    parser.add_argument("--repeats", type=int, required=True)
    parser.add_argument("--pattern", default=PATTERN)
    parser.add_argument("--load-ff", type=float, default=LOAD_FF, help="Q load for the Liberty look-up")
    parser.add_argument("--data", help=f"waveform (default: $SIGNOFF_DIR/{DATA})")
    parser.add_argument("--liberty", help="Liberty file (default: build/lib/rhc__$SIGNOFF_CORNER.lib)")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    try:
        workload = Workload(args.pattern, args.repeats, args.bit_ns, tuple(args.edges.split(",")))
        data = Path(args.data) if args.data else Path(from_environment("SIGNOFF_DIR")) / DATA
        lib = Path(args.liberty) if args.liberty else library_path(from_environment("SIGNOFF_CORNER"))
        if args.vdd is not None:
            vdd = args.vdd
        else:
            try:
                vdd = float(from_environment("SIGNOFF_VDD"))
            except ValueError:
                raise WorkloadError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a number") from None
        tcq = largest_tcq(lib, args.cell, workload.edges, args.load_ff)
        result = count(read_waveform(data), workload, vdd, tcq)
    except WorkloadError as err:
        print(f"workload: {err}", file=sys.stderr)
        return 1

    print(f"window: {tcq:.4f} ns, the largest clock-to-Q of {args.cell} in {shown(lib)} at {args.load_ff:g} fF")
    for k in result.wrong_bits:
        print(f"wrong bit {k}: captured at {result.edges[k][0] * 1e9:.3f} ns, expected {workload.bit(k)}")
    for t in result.stray:
        print(f"stray Q crossing at {t * 1e9:.3f} ns")
    print(f"errors = {result.errors}")
    for edge in workload.edges:
        if edge in result.tcq:
            print(f"tcq_{edge}_edge = {result.tcq[edge] * 1e9:.4f}")
        else:
            print(f"no clock-to-Q at CLK {edge}: Q moved after none of those edges")
    return 0


if __name__ == "__main__":
    sys.exit(main())
