"""Writes the hand-made gate-bench waveforms of the study tests: python tests/cases/study/make_gate_cases.py."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
VDD = 3.3
NS = 1e-9
STOP_NS = 190.0

# CLK at the gate's pin: edges 0.2 ns after the ideal ones, with ramps whose 20-80 % time is 0.6 of
# their width. EN rises 0.3 ns after the ideal source in either phase.
EDGES = [10.2 + 10.0 * k for k in range(19)]
CLOCK_RAMP = {"rise": 0.1, "fall": 0.15}
ENABLE_NS = {"high": 75.3, "low": 85.3}
RAMP = 0.1

# GCLK after each CLK edge, by (CLK edge, GCLK edge), in ns
DELTA = {("rise", "rise"): 0.55, ("fall", "fall"): 0.48, ("rise", "fall"): 0.45, ("fall", "rise"): 0.5}

# Every CLK edge draws a triangle of 0.2 ns from the gate's supply, of GATED_CHARGE before EN rises
# and of UNGATED_CHARGE after; each GCLK edge puts LOAD_CHARGE into the CLK pins or takes it back.
PULSE = 0.2
GATED_CHARGE = 0.05e-12
UNGATED_CHARGE = 0.15e-12
LOAD_CHARGE = 45e-15 * VDD

COLUMNS = ["v(clk)", "v(en)", "v(gclk)", "i(vgate)", "i(vpin)", "v(xgate.clkn)"]


def sense(k):
    return "rise" if k % 2 == 0 else "fall"


def ramps(start, changes):
    """Breakpoints (ns, V) of a signal that starts at level start and swings rail to rail at each
    (ns, level, ramp width), the ramp centred on the time."""
    points, level = [(0.0, start * VDD)], start
    for at, new, width in sorted(changes):
        if new == level:
            continue
        points += [(at - width / 2, level * VDD), (at + width / 2, new * VDD)]
        level = new
    return points


def pulses(events):
    """Triangles of PULSE width holding each (ns, charge), as a current into the source (negative)."""
    points = [(0.0, 0.0)]
    for at, charge in sorted(events):
        points += [(at, 0.0), (at + PULSE / 2, -2 * charge / (PULSE * NS)), (at + PULSE, 0.0)]
    return points


def value(points, at):
    if at <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= at <= t1:
            return v0 + (v1 - v0) * (at - t0) / (t1 - t0)
    return points[-1][1]


def table(signals, stop_ns=STOP_NS):
    times = sorted({round(t, 6) for points in signals.values() for t, _ in points if t <= stop_ns} | {stop_ns})
    lines = ["# Written by tests/cases/study/make_gate_cases.py; do not edit.",
             " " + " ".join(f"{name:15}" for name in ["time", *COLUMNS])]
    for t in times:
        row = [t * NS, *(value(signals[name], t) for name in COLUMNS)]
        lines.append(" " + " ".join(f"{number: .7e}" for number in row))
    return "\n".join(lines) + "\n"


def gclk_edges(phase):
    """A toggle gate started low: after EN rises, every CLK edge toggles GCLK."""
    found, level = [], 0
    for k, at in enumerate(EDGES):
        if at > ENABLE_NS[phase]:
            level = 1 - level
            found.append((at + DELTA[(sense(k), "rise" if level else "fall")], level))
    return found


def signals(phase, enable=None, gclk_extra=()):
    """A run of one phase; enable lists EN's (ns, level) changes where it is not the usual rise."""
    clock = ramps(0, [(at, 1 - k % 2, CLOCK_RAMP[sense(k)]) for k, at in enumerate(EDGES)])
    gclk = gclk_edges(phase)
    supply = [(at, GATED_CHARGE if at < ENABLE_NS[phase] else UNGATED_CHARGE) for at in EDGES]
    load = [(at, LOAD_CHARGE if level else -LOAD_CHARGE) for at, level in gclk]
    return {
        "v(clk)": clock,
        "v(en)": ramps(0, [(at, level, RAMP) for at, level in (enable or [(ENABLE_NS[phase], 1)])]),
        "v(gclk)": sorted(ramps(0, [(at, level, RAMP) for at, level in gclk]) + list(gclk_extra)),
        "i(vgate)": pulses(supply), "i(vpin)": [(t, -v) for t, v in pulses(load)],
        "v(xgate.clkn)": [(t, VDD - v) for t, v in clock],
    }


def cases():
    high = table(signals("high"))
    lines = high.splitlines(keepends=True)
    return {
        "gate_high.txt": high,
        "gate_low.txt": table(signals("low")),
        # GCLK pulses while gated, at 50 ns
        "gate_gated_pulse.txt": table(signals("low", gclk_extra=[(50.0, 0.0), (50.1, VDD), (50.2, VDD),
                                                                 (50.3, 0.0)])),
        # GCLK pulses 2 ns after EN, before the first CLK edge
        "gate_early.txt": table(signals("low", gclk_extra=[(87.0, 0.0), (87.1, VDD), (87.2, VDD), (87.3, 0.0)])),
        # EN rises, falls and rises again
        "gate_enable_twice.txt": table(signals("low", enable=[(85.3, 1), (150.3, 0), (160.3, 1)])),
        # GCLK crosses VDD/2 three times after the CLK rise at 130.2 ns
        "gate_bounce.txt": table(signals("low", gclk_extra=[(133.0, VDD), (133.1, 0.0), (133.2, 0.0),
                                                            (133.3, VDD)])),
        "gate_truncated.txt": table(signals("low"), stop_ns=150.0),
        "gate_garbled.txt": "".join(lines[:40] + [lines[40].replace("e-", "x-", 1)] + lines[41:]),
    }


def main():
    for name, text in cases().items():
        (HERE / name).write_text(text)
        print(f"wrote {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
