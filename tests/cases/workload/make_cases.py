"""Writes the hand-made workload waveforms of tests/test_workload.py: python tests/cases/workload/make_cases.py."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
PATTERN = "1111010110010000"
VDD = 3.0
NS = 1e-9
RAMP = 0.1 * NS
WINDOW_NS = 1.0
STOP_NS = 332.0

# DETFF: capturing edges at 10 ns + 10 ns * k, both senses; D changes mid-bit
DETFF_BITS = 32
DETFF_EDGES = [(10.0 + 10.0 * k) * NS for k in range(DETFF_BITS + 1)]

# DFF at twice the clock: rises at 10 ns + 10 ns * k, falls 5 ns later
DFF_BITS = 32
DFF_RISES = [(10.0 + 10.0 * k) * NS for k in range(DFF_BITS + 1)]


def bit(k):
    return int(PATTERN[k % len(PATTERN)])


def ramps(start, changes):
    """Breakpoints of a signal that starts at start and swings rail to rail at each (time, level)."""
    points, level = [(0.0, start * VDD)], start
    for at, new in sorted(changes):
        if new == level:
            continue
        points += [(at - RAMP / 2, level * VDD), (at + RAMP / 2, new * VDD)]
        level = new
    return points


def value(points, at):
    if at <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= at <= t1:
            return v0 + (v1 - v0) * (at - t0) / (t1 - t0)
    return points[-1][1]


def table(clock, data, output, stop_ns=STOP_NS):
    stop = stop_ns * NS
    # breakpoints closer than the printed digits would repeat a time
    times = sorted({round(t / NS, 6) * NS for signal in (clock, data, output) for t, _ in signal if t <= stop}
                   | {stop})
    lines = ["# Written by tests/cases/workload/make_cases.py; do not edit.",
             " time            v(clk)          v(d)            v(q)            i(vdut)"]
    for t in times:
        row = [t, value(clock, t), value(data, t), value(output, t), 0.0]
        lines.append(" " + " ".join(f"{number: .7e}" for number in row))
    return "\n".join(lines) + "\n"


def detff_clock():
    return ramps(0, [(t, 1 - k % 2) for k, t in enumerate(DETFF_EDGES)])


def data(edges):
    # bit k is held from half a bit before edge k to half a bit after it
    half = (edges[1] - edges[0]) / 2
    return ramps(0, [(t - half, bit(k)) for k, t in enumerate(edges)])


def flipflop_q(edges, delay_ns):
    """Q takes bit k at edge k plus delay_ns(k)."""
    return ramps(0, [(t + delay_ns(k) * NS, bit(k)) for k, t in enumerate(edges[:-1])])


def rising(k):
    return (0.60 if k % 2 == 0 else 0.50) + 0.005 * k


def falling(k):
    return (0.60 if k % 2 == 0 else 0.50) + 0.005 * (DETFF_BITS - k)


def latch_q():
    """A latch open while CLK is high, 0.6 ns from CLK or D to Q."""
    delay = 0.6 * NS
    changes = []
    for k, t in enumerate(DETFF_EDGES[:-1]):
        if k % 2 == 0:
            changes.append((t + delay, bit(k)))
            changes.append((t + 5 * NS + delay, bit(k + 1)))
    return ramps(0, changes)


def high_phase_data(edges):
    """D of the DFF bench: bit k is held from a quarter bit after edge k - 1 to a quarter bit after edge k."""
    bit_time = edges[1] - edges[0]
    return ramps(0, [(t - 0.75 * bit_time, bit(k)) for k, t in enumerate(edges)])


def high_latch_q(rises, data_points):
    """A latch open while CLK is high (5 ns after each rise), 0.6 ns from CLK or D to Q. A D change
    that comes with the CLK fall no longer passes."""
    delay = 0.6 * NS
    changes = []
    for k, t in enumerate(rises[:-1]):
        changes.append((t + delay, int(value(data_points, t) > VDD / 2)))
        for (t0, v0), (t1, v1) in zip(data_points, data_points[1:]):
            middle = (t0 + t1) / 2
            if v0 != v1 and t < middle < t + 5 * NS - RAMP:
                changes.append((middle + delay, int(v1 > VDD / 2)))
    return ramps(0, changes)


def late(edge, by_ns):
    return lambda k: WINDOW_NS + by_ns if k == edge else rising(k)


def glitch(points, at):
    """Q dips through VDD/2 and back, 0.4 ns wide, at a time when it is high."""
    extra = [(at - 0.2 * NS, VDD), (at - 0.1 * NS, 0.0), (at + 0.1 * NS, 0.0), (at + 0.2 * NS, VDD)]
    return sorted(points + extra)


def cases():
    clock, d = detff_clock(), data(DETFF_EDGES)
    clean = table(clock, d, flipflop_q(DETFF_EDGES, rising))
    lines = clean.splitlines(keepends=True)
    dff_clock = ramps(0, [change for t in DFF_RISES for change in ((t, 1), (t + 5 * NS, 0))])

    return {
        "clean.txt": clean,
        "clean_falling.txt": table(clock, d, flipflop_q(DETFF_EDGES, falling)),
        "latch.txt": table(clock, d, latch_q()),
        "late_inside.txt": table(clock, d, flipflop_q(DETFF_EDGES, late(12, -0.01))),
        "late_past.txt": table(clock, d, flipflop_q(DETFF_EDGES, late(12, 0.01))),
        "stray.txt": table(clock, d, glitch(flipflop_q(DETFF_EDGES, rising), 18.0 * NS)),
        "truncated.txt": table(clock, d, flipflop_q(DETFF_EDGES, rising), stop_ns=200.0),
        "garbled.txt": "".join(lines[:60] + [lines[60].replace("e-", "x-", 1)] + lines[61:]),
        "short_line.txt": "".join(lines[:60] + [" " + " ".join(lines[60].split()[:-1]) + "\n"] + lines[61:]),
        "dff_clean.txt": table(dff_clock, data(DFF_RISES), flipflop_q(DFF_RISES, lambda k: 0.70)),
        "dff_high_clean.txt": table(dff_clock, high_phase_data(DFF_RISES), flipflop_q(DFF_RISES, lambda k: 0.70)),
        "dff_latch_mid.txt": table(dff_clock, data(DFF_RISES), high_latch_q(DFF_RISES, data(DFF_RISES))),
        "dff_latch.txt": table(dff_clock, high_phase_data(DFF_RISES),
                               high_latch_q(DFF_RISES, high_phase_data(DFF_RISES))),
    }


def main():
    for name, text in cases().items():
        (HERE / name).write_text(text)
        print(f"wrote {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
