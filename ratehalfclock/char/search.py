"""Bisection for the least passing offset of a constraint probe."""

from dataclasses import dataclass

from ratehalfclock.char.clocked import ramp
from ratehalfclock.char.tables import CharError

RESOLUTION_NS = 0.0005
MAX_STEPS = 16


class SearchError(CharError):
    pass


@dataclass
class Found:
    value: float
    low: float
    high: float
    steps: int


def bisect(passes, low, high, where, resolution=RESOLUTION_NS, max_steps=MAX_STEPS):
    """The least x in [low, high] at which passes(x) holds, to within resolution.

    The probe must fail at low and pass at high. Every call of passes counts as a step, the two
    ends included, and the search fails rather than take more than max_steps."""
    if not low < high:
        raise SearchError(f"{where}: empty bracket {low:.6g} to {high:.6g} ns")
    at_low = passes(low)
    at_high = passes(high)
    steps = 2
    if at_low == at_high:
        verdict = "pass" if at_low else "fail"
        raise SearchError(f"{where}: both ends of the bracket {low:.6g} to {high:.6g} ns {verdict}")
    if at_low:
        raise SearchError(f"{where}: the bracket {low:.6g} to {high:.6g} ns passes at its low end "
                          "and fails at its high end")
    # A hair over the resolution, so that rounding in the halvings costs no extra step
    while high - low > resolution * (1 + 1e-9):
        if steps >= max_steps:
            raise SearchError(f"{where}: the bracket is still {(high - low) * 1000:.3g} ps wide "
                              f"after {steps} steps")
        middle = (low + high) / 2
        steps += 1
        if passes(middle):
            high = middle
        else:
            low = middle
    return Found(high, low, high, steps)


def neighbour_bracket(previous, slews_before, slews_now, margin, share):
    """A bracket around the neighbouring point's result, widened by margin plus share of the
    change in each ramp's half (a constraint is measured between 50 % points)."""
    moved = sum(abs(ramp(now) - ramp(before)) / 2 for before, now in zip(slews_before, slews_now))
    width = margin + share * moved
    return previous - width, previous + width
