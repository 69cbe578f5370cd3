"""Writes the hand-made gate waveforms of tests/test_glitch.py: python tests/cases/glitch/make_cases.py."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
VDD = 3.0
NS = 1e-9
RAMP_NS = 0.1
STOP_NS = 388.0

# The glitch bench's sequence at the pins: CLK edges at 10 ns + 10 ns * k, rises at even k
EDGES_NS = [10.0 + 10.0 * k for k in range(38)]
ENABLE_NS = [(55.0, 0), (85.0, 1), (135.0, 0), (175.0, 1), (221.5, 0), (251.5, 1), (308.5, 0), (348.5, 1)]
DATA_NS = [55.0, 65.0, 75.0, 135.0, 145.0, 155.0, 165.0, 225.0, 235.0, 245.0, 305.0, 315.0, 325.0, 335.0]

# Delays of the models: CLK (or EN, for the latch) to GCLK, and GCLK to Q
GATE_NS = 0.5
TCQ_NS = 0.6


def ramps(start, changes):
    """Breakpoints (ns, V) of a signal that starts at start and swings rail to rail at each (ns, level)."""
    points, level = [(0.0, start * VDD)], start
    for at, new in sorted(changes):
        if new == level:
            continue
        points += [(at - RAMP_NS / 2, level * VDD), (at + RAMP_NS / 2, new * VDD)]
        level = new
    return points


def level(changes, start, at):
    """The level of a signal given as (ns, level) changes just after time at."""
    found = start
    for when, new in sorted(changes):
        if when <= at:
            found = new
    return found


def clock_changes(edges=EDGES_NS):
    return [(at, 1 - k % 2) for k, at in enumerate(edges)]


def data_changes(times=DATA_NS):
    return [(at, 1 - k % 2) for k, at in enumerate(times)]


def toggle_gate(enable, edges=EDGES_NS, forced_low=False):
    """GCLK toggles GATE_NS after each CLK edge that finds EN at 1. A forced-low gate drives GCLK
    low instead at each edge that finds EN at 0."""
    changes, gclk = [], 0
    for at in edges:
        if level(enable, 1, at):
            gclk = 1 - gclk
        elif forced_low:
            gclk = 0
        changes.append((at + GATE_NS, gclk))
    return changes


def wait_gate(enable, edges=EDGES_NS):
    """GCLK takes CLK's new level GATE_NS after each CLK edge that finds EN at 1."""
    return [(at + GATE_NS, 1 - k % 2) for k, at in enumerate(edges) if level(enable, 1, at)]


def latch_gate(enable, edges=EDGES_NS):
    """GCLK = CLK while EN is 1 and held while EN is 0, GATE_NS after CLK or EN moves."""
    clock = clock_changes(edges)
    changes = [(at + GATE_NS, 1 - k % 2) for k, at in enumerate(edges) if level(enable, 1, at)]
    changes += [(at + GATE_NS, level(clock, 0, at)) for at, new in enable if new == 1]
    return changes


def flipflop(gclk, data):
    """Q takes D TCQ_NS after each GCLK edge."""
    changes, last = [], 0
    for at, new in sorted(gclk):
        if new != last:
            changes.append((at + TCQ_NS, level(data, 0, at)))
            last = new
    return changes


def value(points, at):
    if at <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= at <= t1:
            return v0 + (v1 - v0) * (at - t0) / (t1 - t0)
    return points[-1][1]


def table(clock, enable, gclk, data, output, stop_ns=STOP_NS):
    signals = (clock, enable, gclk, data, output)
    # breakpoints closer than the printed digits would repeat a time
    times = sorted({round(t, 6) for signal in signals for t, _ in signal if t <= stop_ns} | {stop_ns})
    lines = ["# Written by tests/cases/glitch/make_cases.py; do not edit.",
             " time            v(clk)          v(en)           v(gclk)         v(d)            v(q)"]
    for t in times:
        row = [t * NS] + [value(signal, t) for signal in signals]
        lines.append(" " + " ".join(f"{number: .7e}" for number in row))
    return "\n".join(lines) + "\n"


def bench(gate, enable=ENABLE_NS, data_times=DATA_NS, stop_ns=STOP_NS, gclk_extra=(), output_extra=(),
          enable_points=None):
    """The waveform of one gate model on the sequence; extra (ns, V) points are laid over GCLK or Q."""
    data = data_changes(data_times)
    gclk_changes = gate(enable)
    gclk = sorted(ramps(0, gclk_changes) + list(gclk_extra))
    output = sorted(ramps(0, flipflop(gclk_changes, data)) + list(output_extra))
    enable_wave = enable_points or ramps(1, enable)
    return table(ramps(0, clock_changes()), enable_wave, gclk, ramps(0, data), output, stop_ns)


def dip(at, low, high):
    """GCLK dips from high to low and back, 0.4 ns wide, at ns."""
    return [(at - 0.2, high), (at - 0.1, low), (at + 0.1, low), (at + 0.2, high)]


def moved(changes, at, to):
    return [(to if when == at else when, new) for when, new in changes]


def late(by_ns):
    """The GCLK fall after the CLK rise at 110 ns comes GATE_NS + by_ns after it."""
    def gate(enable):
        return moved(toggle_gate(enable), 110.0 + GATE_NS, 110.0 + GATE_NS + by_ns)
    return gate


def cases():
    clean = bench(toggle_gate)
    lines = clean.splitlines(keepends=True)
    slow_enable = ramps(1, ENABLE_NS)
    # EN takes 4 ns to rise across the CLK rise at 350 ns
    slow_enable = [point for point in slow_enable if not 345 < point[0] < 352] + [(347.0, 0.0), (351.0, VDD)]

    return {
        "clean.txt": clean,
        "wait_clean.txt": bench(wait_gate),
        "latch.txt": bench(latch_gate),
        "forced_low.txt": bench(lambda enable: toggle_gate(enable, forced_low=True)),
        # while gated high, GCLK dips through VDD/2 and back, 5 ns after a CLK edge
        "stray.txt": bench(toggle_gate, gclk_extra=dip(65.0, 0.0, VDD)),
        # at the CLK rise at 70 ns, which finds EN at 0, GCLK falls and rises again inside the window
        "extra.txt": bench(toggle_gate, gclk_extra=dip(70.7, 0.0, VDD)),
        # the last expected edge never comes
        "missing.txt": bench(lambda enable: toggle_gate(enable)[:-1]),
        "late_inside.txt": bench(late(0.49)),
        "late_past.txt": bench(late(0.51)),
        # Q of the probed flip-flop rises while gated, with no GCLK crossing
        "capture.txt": bench(toggle_gate, output_extra=[(66.0, 0.0), (66.1, VDD), (74.9, VDD), (75.0, 0.0)]),
        "truncated.txt": bench(toggle_gate, stop_ns=200.0),
        "short_window.txt": bench(toggle_gate, stop_ns=380.9),
        "three_after.txt": bench(toggle_gate, stop_ns=372.0),
        "garbled.txt": "".join(lines[:60] + [lines[60].replace("e-", "x-", 1)] + lines[61:]),
        "short_line.txt": "".join(lines[:60] + [" " + " ".join(lines[60].split()[:-1]) + "\n"] + lines[61:]),
        # D keeps its level before the gating at 60 ns, or across the gated edge at 70 ns
        "d_equals_q.txt": bench(toggle_gate, data_times=DATA_NS[1:]),
        "d_stuck.txt": bench(toggle_gate, data_times=[DATA_NS[0]] + DATA_NS[2:]),
        # the un-gating after the rise at 250 ns moved to 2.49 ns and 2.51 ns after that edge
        "near_inside.txt": bench(toggle_gate, enable=moved(ENABLE_NS, 251.5, 252.49)),
        "near_past.txt": bench(toggle_gate, enable=moved(ENABLE_NS, 251.5, 252.51)),
        "slow_enable.txt": bench(toggle_gate, enable_points=sorted(slow_enable)),
    }


def main():
    for name, text in cases().items():
        (HERE / name).write_text(text)
        print(f"wrote {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
