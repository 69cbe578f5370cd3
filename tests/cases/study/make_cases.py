"""Writes the hand-made clock-bench waveforms of the study tests: python tests/cases/study/make_cases.py."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
PATTERN = "1111010110010000"
VDD = 3.3
NS = 1e-9
STOP_NS = 192.0

# DETFF timing: capturing edges at 10 ns + 10 ns * k, the first a rise; D changes mid-bit
EDGES = [(10.0 + 10.0 * k) * NS for k in range(19)]

# Held runs: every CLK edge draws a triangle of 0.2 ns from the cells' supply, peaking at
# CELL_PEAK, and a triangle into the CLK pin whose charge is VDD times PIN_RISE or PIN_FALL.
# The buffer draws BUFFER_CURRENT all the time.
PULSE = 0.2 * NS
CELL_PEAK = 2e-3
PIN_RISE = 3e-15
PIN_FALL = 2.5e-15
BUFFER_CURRENT = 1e-5

# The pattern run: ramps of a known width (the 20-80 % time is 0.6 of it), clock-to-Q of each
# CLK edge and Q sense, both latches' storage nodes, and constant supply currents but the
# drivers', which draw a triangle of DRIVER_CHARGE at each rise of a storage node and each D fall
CLOCK_RAMP = {"rise": 0.25 * NS, "fall": 0.2 * NS}
DATA_RAMP = {"rise": 0.5 * NS, "fall": 0.2 * NS}
Q_RAMP = 0.2 * NS
CLOCK_TO_Q = {("rise", 1): 0.5, ("rise", 0): 0.45, ("fall", 1): 0.55, ("fall", 0): 0.4}
CELLS_CURRENT = 3e-5
DRIVER_CHARGE = {"rise": 0.7e-12, "fall": 0.1e-12}

# a D pulse between capturing edges 13 and 14, where the pattern holds D at 0
GLITCH_NS = (146.0, 147.0)
STORE_DELAY = 0.1 * NS

HELD_COLUMNS = ["v(clk)", "v(d)", "v(q)", "i(vbuffer)", "i(vcells)", "i(vpin)", "v(xcell0.clkn)",
                "v(xcell0.clkp)", "v(xcell0.store_hi)", "v(xcell0.out_hi)", "v(xcell0.store_lo)",
                "v(xcell0.out_lo)", "v(xcell0.mux)", "v(clktree)", "v(xclock.mid)"]
PATTERN_COLUMNS = ["v(clk)", "v(d)", "v(q)", "i(vbuffer)", "i(vcells)", "i(vdrivers)", "v(xcell0.store_hi)",
                   "v(xcell0.store_lo)"]


def bit(k):
    return int(PATTERN[k % len(PATTERN)])


def sense(k):
    return "rise" if k % 2 == 0 else "fall"


def ramps(start, changes):
    """Breakpoints of a signal that starts at level start and swings rail to rail at each
    (time, level, ramp width), the ramp centred on the time."""
    points, level = [(0.0, start * VDD)], start
    for at, new, width in sorted(changes):
        if new == level:
            continue
        points += [(at - width / 2, level * VDD), (at + width / 2, new * VDD)]
        level = new
    return points


def pulses(times, peak):
    points = [(0.0, 0.0)]
    for at, height in ((t, peak(k)) for k, t in enumerate(times)):
        points += [(at, 0.0), (at + PULSE / 2, height), (at + PULSE, 0.0)]
    return points


def constant(level):
    return [(0.0, level)]


def value(points, at):
    if at <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= at <= t1:
            return v0 + (v1 - v0) * (at - t0) / (t1 - t0)
    return points[-1][1]


def table(columns):
    """columns: (name, breakpoints) in order. Every breakpoint of every signal is a row."""
    stop = STOP_NS * NS
    times = sorted({round(t / NS, 6) * NS for _, points in columns for t, _ in points if t <= stop} | {stop})
    lines = ["# Written by tests/cases/study/make_cases.py; do not edit.",
             " " + " ".join(f"{name:15}" for name in ["time", *(name for name, _ in columns)])]
    for t in times:
        row = [t, *(value(points, t) for _, points in columns)]
        lines.append(" " + " ".join(f"{number: .7e}" for number in row))
    return "\n".join(lines) + "\n"


def held_columns(level=1):
    clock = ramps(0, [(t, 1 - k % 2, 0.1 * NS) for k, t in enumerate(EDGES)])
    inverse = [(t, VDD - v) for t, v in clock]
    pin = [PIN_RISE * VDD if k % 2 == 0 else -PIN_FALL * VDD for k in range(len(EDGES))]
    signals = {
        "v(clk)": clock, "v(d)": constant(level * VDD), "v(q)": constant(level * VDD),
        "i(vbuffer)": constant(-BUFFER_CURRENT),
        "i(vcells)": pulses(EDGES, lambda k: -CELL_PEAK),
        "i(vpin)": pulses(EDGES, lambda k: 2 * pin[k] / PULSE),
        "v(xcell0.clkn)": inverse, "v(xcell0.clkp)": clock,
        "v(xcell0.store_hi)": constant(VDD), "v(xcell0.out_hi)": constant(0.0),
        "v(xcell0.store_lo)": constant(VDD), "v(xcell0.out_lo)": constant(0.0),
        "v(xcell0.mux)": constant(0.0), "v(clktree)": clock, "v(xclock.mid)": inverse,
    }
    return [(name, signals[name]) for name in HELD_COLUMNS]


def latch(open_level, changes):
    """Changes (time, level) of a storage node that follows D while CLK is at open_level."""
    events = sorted([(t, "clock", 1 - k % 2) for k, t in enumerate(EDGES)]
                    + [(t, "data", level) for t, level in changes])
    clock, data, stored, found = 0, bit(-1), bit(-1), []
    for at, kind, level in events:
        clock, data = (level, data) if kind == "clock" else (clock, level)
        if clock == open_level and data != stored:
            stored = data
            found.append((at + STORE_DELAY, stored))
    return found


def pattern_columns(glitch=False, drive=1.0):
    clock = ramps(0, [(t, 1 - k % 2, CLOCK_RAMP[sense(k)]) for k, t in enumerate(EDGES)])
    half = 5.0 * NS
    changes = [(t - half, bit(k)) for k, t in enumerate(EDGES)]
    if glitch:
        changes += [(GLITCH_NS[0] * NS, 1), (GLITCH_NS[1] * NS, 0)]
    data = ramps(bit(-1), [(at, level, DATA_RAMP["rise" if level else "fall"]) for at, level in changes])
    stores = {"hi": latch(1, changes), "lo": latch(0, changes)}
    output = ramps(0, [(t + CLOCK_TO_Q[(sense(k), bit(k))] * NS, bit(k), Q_RAMP)
                       for k, t in enumerate(EDGES[:-1])])

    writes = [(at, "rise") for found in stores.values() for at, level in found if level]
    falls = [(t - half, "fall") for k, t in enumerate(EDGES) if bit(k - 1) and not bit(k)]
    draws = sorted(writes + falls)
    drivers = pulses([at for at, _ in draws], lambda k: -2 * drive * DRIVER_CHARGE[draws[k][1]] / PULSE)
    signals = {"v(clk)": clock, "v(d)": data, "v(q)": output, "i(vbuffer)": constant(-BUFFER_CURRENT),
               "i(vcells)": constant(-CELLS_CURRENT), "i(vdrivers)": drivers,
               "v(xcell0.store_hi)": ramps(bit(-1), [(at, level, Q_RAMP) for at, level in stores["hi"]]),
               "v(xcell0.store_lo)": ramps(bit(-1), [(at, level, Q_RAMP) for at, level in stores["lo"]])}
    return [(name, signals[name]) for name in PATTERN_COLUMNS]


def cases():
    held = table(held_columns())
    lines = held.splitlines(keepends=True)
    return {
        "held.txt": held,
        "held_low.txt": table(held_columns(0)),
        "pattern.txt": table(pattern_columns()),
        "garbled.txt": "".join(lines[:80] + [lines[80].replace("e-", "x-", 1)] + lines[81:]),
        "no_supply.txt": table([(name, points) for name, points in held_columns() if name != "i(vcells)"]),
        "no_drivers.txt": table([(name, points) for name, points in pattern_columns() if name != "i(vdrivers)"]),
        "pattern_glitch.txt": table(pattern_columns(glitch=True)),
        "pattern_double_drive.txt": table(pattern_columns(drive=2.0)),
    }


def main():
    for name, text in cases().items():
        (HERE / name).write_text(text)
        print(f"wrote {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
