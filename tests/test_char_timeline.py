import bisect

import pytest

from ratehalfclock import ROOT
from ratehalfclock.char.bench import WORKLOAD_LOAD
from ratehalfclock.char.clocked import FIGURES, SLOWEST_DATA
from ratehalfclock.char.gatebench import PROBE_LOAD
from ratehalfclock.liberty_reader import parse, table_values

LOADS = {"rhc_detcg_1": PROBE_LOAD}
SLACK = 0.2
CASES = [(cell, corner) for cell, corners in FIGURES.items() for corner in corners]


def between(index, values, at):
    k = max(1, min(len(index) - 1, bisect.bisect_left(index, at)))
    low, high = index[k - 1], index[k]
    return values[k - 1] + (values[k] - values[k - 1]) * (at - low) / (high - low)


def liberty_figures(cell, corner):
    """The 90 % time (50 % delay and 0.4 / 0.6 of the 20-80 % transition) at the probes' load over
    CLK slews up to 1 ns, the largest setup, and the largest and least hold, in ns."""
    lib = parse((ROOT / "lib" / f"rhc__{corner}.lib").read_text())
    load = LOADS.get(cell, WORKLOAD_LOAD)
    full, setups, holds = 0.0, [], []
    for pin in lib.one("cell", cell).named("pin"):
        for timing in pin.named("timing"):
            kind = timing.attributes.get("timing_type")
            if kind in ("rising_edge", "falling_edge"):
                for sense in ("rise", "fall"):
                    slews, loads, delays = table_values(timing.named(f"cell_{sense}")[0])
                    _, _, transitions = table_values(timing.named(f"{sense}_transition")[0])
                    for row, slew in enumerate(slews):
                        if slew <= SLOWEST_DATA:
                            full = max(full, between(loads, delays[row], load)
                                       + 0.4 / 0.6 * between(loads, transitions[row], load))
            elif kind.startswith(("setup", "hold")):
                values = [value for table in ("rise_constraint", "fall_constraint")
                          for row in table_values(timing.named(table)[0])[2] for value in row]
                (setups if kind.startswith("setup") else holds).extend(values)
    return full, max(setups), max(holds), min(holds)


@pytest.mark.parametrize("cell, corner", CASES)
def test_bench_figures_cover_the_committed_liberty(cell, corner):
    full, setup, hold, least = liberty_figures(cell, corner)
    stated = FIGURES[cell][corner]
    assert full <= stated.full < full + SLACK, (stated.full, full)
    assert setup <= stated.setup < setup + SLACK, (stated.setup, setup)
    assert hold <= stated.hold < hold + SLACK, (stated.hold, hold)
    assert least - SLACK < stated.least_hold <= least, (stated.least_hold, least)


def test_every_clocked_cell_has_figures_at_both_corners():
    from ratehalfclock.library import CORNERS, drawn

    clocked = [name for name, info in drawn().items() if info.kind == "flipflop"]
    assert sorted(FIGURES) == sorted(clocked)
    assert all(sorted(FIGURES[name]) == sorted(CORNERS) for name in clocked)
