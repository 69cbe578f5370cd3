"""Glitch captures of a clock gate's bench, from the waveform its deck wrote: python -m ratehalfclock.study.glitch."""

import argparse
import bisect
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from ratehalfclock import shown
from ratehalfclock.liberty_reader import CONSTRAINT_TYPES, LIB, SENSES, LibertyError, library_path, read_library
from ratehalfclock.study import StudyError
from ratehalfclock.study.workload import WorkloadError, from_environment, read_waveform

DATA = "glitch.txt"
CLOCK, ENABLE, GATED, DATA_IN, OUTPUT = "v(clk)", "v(en)", "v(gclk)", "v(d)", "v(q)"
COLUMNS = (CLOCK, ENABLE, GATED, DATA_IN, OUTPUT)

# How GCLK answers a CLK edge that finds EN at 1. A toggle gate (rhc_detcg_1) inverts GCLK, so it
# follows CLK or its complement. A wait gate (rhc_detcgw_1) takes CLK's new level, so after
# un-gating it stays put until CLK comes round to the held level. With EN at 0 both hold.
KINDS = ("toggle", "wait")

# The gate drives this many CLK pins of the flip-flop; the window is looked up at their capacitance.
FANOUT = 16
LOAD_CELL, LOAD_PIN = "rhc_detff_1", "CLK"
GATE_PINS = {"enable": "EN", "clock": "CLK", "output": "GCLK"}

# Bench limits. A level within RAIL_SHARE of VDD of a rail reads as that rail. Each un-gating must
# be followed by two CLK cycles with EN at 1, and an EN change closer to a CLK edge than NEAR_SHARE
# of the phase counts as near that edge.
RAIL_SHARE = 0.1
UNGATED_EDGES = 4
NEAR_SHARE = 0.25


class GlitchError(StudyError):
    pass


@dataclass(frozen=True)
class Edge:
    time: float
    sense: str
    enable: int


@dataclass
class Result:
    """Q crossings while gated, GCLK crossings outside every window, and the expected GCLK edges
    that are missing or extra, each as (time, sense) in s."""
    captures: list
    stray: list
    missing: list
    extra: list
    edges: list
    levels: list

    @property
    def total(self):
        return len(self.captures) + len(self.stray) + len(self.missing) + len(self.extra)


def expected_levels(kind, edges, start):
    """GCLK's level after each CLK edge, from start, its level before the first."""
    if kind not in KINDS:
        raise GlitchError(f"gate kind {kind!r} is not one of {', '.join(KINDS)}")
    levels, level = [], start
    for edge in edges:
        if edge.enable:
            level = 1 - level if kind == "toggle" else int(edge.sense == "rise")
        levels.append(level)
    return levels


def level_of(wave, name, at, vdd, label):
    try:
        value = wave.level(name, at)
    except WorkloadError as err:
        raise GlitchError(str(err)) from None
    if value <= RAIL_SHARE * vdd:
        return 0
    if value >= (1 - RAIL_SHARE) * vdd:
        return 1
    raise GlitchError(f"{shown(wave.path)}: {label} is at {value:.3f} V at {at * 1e9:.3f} ns, between the rails")


def clock_edges(wave, vdd, window):
    low, high = min(wave.columns[CLOCK]), max(wave.columns[CLOCK])
    if low > RAIL_SHARE * vdd or high < (1 - RAIL_SHARE) * vdd:
        raise GlitchError(f"{shown(wave.path)}: CLK swings from {low:.3f} to {high:.3f} V, "
                          f"not rail to rail at {vdd} V")
    crossings = wave.crossings(CLOCK, vdd / 2)
    if len(crossings) < 2:
        raise GlitchError(f"{shown(wave.path)}: CLK has {len(crossings)} edges")
    times = [t for t, _ in crossings]
    spacing = min(later - earlier for earlier, later in zip(times, times[1:]))
    if not 0 < window < spacing:
        raise GlitchError(f"{shown(wave.path)}: the window of {window * 1e9:.4f} ns does not fit between "
                          f"CLK edges {spacing * 1e9:.3f} ns apart")
    if times[-1] + window > wave.time[-1]:
        raise GlitchError(f"{shown(wave.path)}: the waveform ends at {wave.time[-1] * 1e9:.3f} ns, inside the "
                          f"window after the CLK edge at {times[-1] * 1e9:.3f} ns")
    return [Edge(t, sense, level_of(wave, ENABLE, t, vdd, "EN")) for t, sense in crossings]


def check_enable_timing(wave, edges, vdd, constraints):
    """Every EN crossing lies outside the gate's setup before the next CLK edge and its hold after
    the last. constraints: {("setup" or "hold", CLK edge): {EN sense: ns}}."""
    times = [edge.time for edge in edges]
    for at, sense in wave.crossings(ENABLE, vdd / 2):
        following = bisect.bisect_right(times, at)
        checks = []
        if following < len(edges):
            checks.append(("setup", edges[following], edges[following].time - at, "before"))
        if following > 0:
            checks.append(("hold", edges[following - 1], at - edges[following - 1].time, "after"))
        for test, edge, gap, side in checks:
            bound = constraints[(test, edge.sense)][sense] * 1e-9
            if gap < bound:
                raise GlitchError(f"{shown(wave.path)}: EN {sense}s {gap * 1e9:.3f} ns {side} the CLK {edge.sense} "
                                  f"at {edge.time * 1e9:.3f} ns, inside the gate's {test} of {bound * 1e9:.3f} ns")


def check_sequence(wave, edges, before, vdd):
    """The stimulus the count relies on: GCLK gated high and gated low, D apart from Q at each
    gating edge and toggling at every gated edge, and un-gating mid-phase and near an edge in both
    CLK phases, each followed by two CLK cycles with EN at 1."""
    path = shown(wave.path)
    gatings = [k for k, edge in enumerate(edges) if not edge.enable and (k == 0 or edges[k - 1].enable)]
    held = {before[k] for k in gatings}
    for level, word in ((1, "high"), (0, "low")):
        if level not in held:
            raise GlitchError(f"{path}: GCLK is never gated {word}")

    for k in gatings:
        data = level_of(wave, DATA_IN, edges[k].time, vdd, "D")
        if data == level_of(wave, OUTPUT, edges[k].time, vdd, "Q"):
            raise GlitchError(f"{path}: D equals Q at the gating CLK {edges[k].sense} at "
                              f"{edges[k].time * 1e9:.3f} ns, so a wrong GCLK edge there would capture nothing new")
    for k in range(1, len(edges)):
        if not edges[k].enable and (level_of(wave, DATA_IN, edges[k].time, vdd, "D")
                                    == level_of(wave, DATA_IN, edges[k - 1].time, vdd, "D")):
            raise GlitchError(f"{path}: D does not toggle between the CLK edges at {edges[k - 1].time * 1e9:.3f} "
                              f"and {edges[k].time * 1e9:.3f} ns while gated")

    times = [edge.time for edge in edges]
    seen = set()
    for at, sense in wave.crossings(ENABLE, vdd / 2):
        last = bisect.bisect_right(times, at) - 1
        if sense != "rise" or last < 0 or edges[last].enable:
            continue
        run = 0
        for edge in edges[last + 1:]:
            if not edge.enable:
                break
            run += 1
        if run < UNGATED_EDGES:
            raise GlitchError(f"{path}: after EN rises at {at * 1e9:.3f} ns, {run} CLK edges find EN at 1 before "
                              f"it is gated again or the waveform ends; the count needs {UNGATED_EDGES}")
        phase = "high" if level_of(wave, CLOCK, at, vdd, "CLK") else "low"
        nearest = min(at - times[last], times[last + 1] - at)
        place = "near an edge" if nearest < NEAR_SHARE * (times[last + 1] - times[last]) else "mid-phase"
        seen.add((phase, place))
    for phase in ("high", "low"):
        for place in ("mid-phase", "near an edge"):
            if (phase, place) not in seen:
                raise GlitchError(f"{path}: no un-gating {place} in the CLK-{phase} phase")


def count(wave, kind, vdd, window_ns, constraints=None):
    """Judges the waveform of a gate of this kind with a window of window_ns after each CLK edge.

    GCLK's expected level after each CLK edge follows from EN's level at that edge, starting
    from GCLK's level at the first edge. A GCLK crossing of VDD/2 is caused by the last CLK edge
    before it if it lies within the window, and is stray otherwise. An expected edge without a
    crossing of its sense in its window is missing, and every other crossing in a window is extra.
    A Q crossing after a CLK edge at which GCLK must not move is a capture while gated.
    """
    threshold = vdd / 2
    if kind not in KINDS:
        raise GlitchError(f"gate kind {kind!r} is not one of {', '.join(KINDS)}")
    edges = clock_edges(wave, vdd, window_ns * 1e-9)
    if constraints is not None:
        check_enable_timing(wave, edges, vdd, constraints)
    start = level_of(wave, GATED, edges[0].time, vdd, "GCLK")
    levels = expected_levels(kind, edges, start)
    before = [start, *levels[:-1]]
    check_sequence(wave, edges, before, vdd)

    # GCLK crossings, each to the CLK edge whose window holds it
    times = [edge.time for edge in edges]
    caused = [[] for _ in edges]
    stray = []
    for at, sense in wave.crossings(GATED, threshold):
        last = bisect.bisect_right(times, at) - 1
        if last >= 0 and at - times[last] <= window_ns * 1e-9:
            caused[last].append((at, sense))
        else:
            stray.append((at, sense))

    # against the expected edges
    missing, extra = [], []
    for k, edge in enumerate(edges):
        found = list(caused[k])
        if levels[k] != before[k]:
            wanted = "rise" if levels[k] else "fall"
            match = next((crossing for crossing in found if crossing[1] == wanted), None)
            if match is None:
                missing.append((edge.time, wanted))
            else:
                found.remove(match)
        extra += found

    # Q while GCLK must hold
    captures = []
    for at, sense in wave.crossings(OUTPUT, threshold):
        last = bisect.bisect_right(times, at) - 1
        if last >= 0 and levels[last] == before[last]:
            captures.append((at, sense))
    return Result(captures, stray, missing, extra, edges, levels)


# the gate's Liberty
def largest_constraints(cell, enable, clock):
    """{("setup" or "hold", CLK edge): {EN sense: ns}}, the largest value of each table."""
    found = {}
    for test, kinds in CONSTRAINT_TYPES.items():
        for edge, kind in kinds.items():
            timing = cell.timings(enable, kind, clock)
            found[(test, edge)] = {}
            for sense in SENSES:
                _, _, _, rows = cell.values(timing, f"{sense}_constraint", f"{enable} {kind}")
                found[(test, edge)][sense] = max(max(row) for row in rows)
    return found


@dataclass
class GateFigures:
    window_ns: float
    load_pf: float
    constraints: dict


def gate_figures(path, corner, cell, fanout=FANOUT):
    """The window, the load it is taken at and the EN constraints, from the corner's Liberty."""
    try:
        library = read_library(path, corner)
        pin = library.cell(LOAD_CELL).capacitance(LOAD_PIN)
        load = fanout * max(pin.values())
        gate = library.cell(cell)
        window = gate.largest_delay(GATE_PINS["output"], GATE_PINS["clock"], load)
        constraints = largest_constraints(gate, GATE_PINS["enable"], GATE_PINS["clock"])
    except LibertyError as err:
        raise GlitchError(str(err)) from None
    return GateFigures(window, load, constraints)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ratehalfclock.study.glitch",
        description="Counts glitch captures in the waveform of a clock gate bench: Q moving while gated, "
                    "stray GCLK crossings and missing or extra GCLK edges.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--kind", required=True, choices=KINDS)
    parser.add_argument("--fanout", type=int, default=FANOUT, help=f"{LOAD_CELL} {LOAD_PIN} pins on GCLK")
    parser.add_argument("--data", help=f"waveform (default: $SIGNOFF_DIR/{DATA})")
    parser.add_argument("--lib", type=Path, default=LIB,
                        help=f"folder of the Liberty files (default: {shown(LIB)}), read for $SIGNOFF_CORNER")
    parser.add_argument("--corner", help="corner (default: $SIGNOFF_CORNER)")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    try:
        if args.fanout < 1:
            raise GlitchError(f"fanout must be at least 1, got {args.fanout}")
        data = Path(args.data) if args.data else Path(from_environment("SIGNOFF_DIR", GlitchError)) / DATA
        corner = args.corner or from_environment("SIGNOFF_CORNER", GlitchError)
        if args.vdd is not None:
            vdd = args.vdd
        else:
            try:
                vdd = float(from_environment("SIGNOFF_VDD", GlitchError))
            except ValueError:
                raise GlitchError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a number") from None
        lib = library_path(corner, args.lib)
        figures = gate_figures(lib, corner, args.cell, args.fanout)
        try:
            wave = read_waveform(data, COLUMNS)
        except WorkloadError as err:
            raise GlitchError(str(err)) from None
        result = count(wave, args.kind, vdd, figures.window_ns, figures.constraints)
    except StudyError as err:
        print(f"glitch: {err}", file=sys.stderr)
        return 1

    print(f"window: {figures.window_ns:.4f} ns, the largest clock-to-GCLK of {args.cell} in {shown(lib)} at "
          f"{figures.load_pf * 1000:.1f} fF ({args.fanout} {LOAD_CELL} {LOAD_PIN} pins)")
    for at, sense in result.captures:
        print(f"capture while gated: Q {sense}s at {at * 1e9:.3f} ns")
    for at, sense in result.stray:
        print(f"stray GCLK {sense} at {at * 1e9:.3f} ns")
    for at, sense in result.missing:
        print(f"missing GCLK {sense} after the CLK edge at {at * 1e9:.3f} ns")
    for at, sense in result.extra:
        print(f"extra GCLK {sense} at {at * 1e9:.3f} ns")
    print(f"captures = {result.total}")
    print(f"captures_while_gated = {len(result.captures)}")
    print(f"stray_gclk_crossings = {len(result.stray)}")
    print(f"missing_gclk_edges = {len(result.missing)}")
    print(f"extra_gclk_edges = {len(result.extra)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
