"""A flip-flop's figures from the Liberty of its corner, at the slews and load of the workload."""

from ratehalfclock.liberty_reader import SENSES


def timing(cell, pins, edges, clock_slew, data_slew, load_pf):
    """{edge: {"tcq", "setup", "hold": {sense: ns}}}. Q moves with D, so a sense names both."""
    data, clock, output = pins
    found = {}
    for edge in edges:
        found[edge] = {"tcq": cell.clock_to_q(output, clock, edge, clock_slew[edge], load_pf),
                       "setup": cell.constraint("setup", data, clock, edge, data_slew, clock_slew[edge]),
                       "hold": cell.constraint("hold", data, clock, edge, data_slew, clock_slew[edge])}
    return found


def worst_clock_to_q(found):
    return max(figures["tcq"][sense] for figures in found.values() for sense in SENSES)


def data_to_output(found):
    """The largest setup plus clock-to-Q over the capturing edges and the two senses."""
    return max(figures["setup"][sense] + figures["tcq"][sense] for figures in found.values() for sense in SENSES)
