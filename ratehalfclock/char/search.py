"""Search for the least passing offset of a constraint probe: a bracketed secant step with
bisection as the fallback."""

from dataclasses import dataclass, field

from ratehalfclock.char.tables import CharError

RESOLUTION_NS = 0.0005
MAX_PROBES = 10

# Close to the root, the next probe goes just under one resolution past the probe that moved the
# bracket last, on the side of the stale end, so that it usually closes the bracket.
CLOSE = 0.95

# A widening step goes half the bracket's width and this much more past its end, EVEN_STEPS times,
# and then doubles each time. Steps of one size keep a bisection after them short.
WIDEN = 0.006
EVEN_STEPS = 2

# How far an extrapolation may carry a widening step, in steps, and how many extrapolations in
# a row may leave the verdict unchanged before a doubling step is taken instead
REACH_STEPS = 4
TRIES = 2

# A widening step aims this share of the resolution past the extrapolated root
AIM = 2.0

# An estimate must halve the least score magnitude seen so far; after two in a row that do not,
# the next step bisects.
SHRINK = 0.5
STALLS = 2


class SearchError(CharError):
    pass


@dataclass
class Sample:
    """One probe. score is how far the probe lies from its limit (delay or excursion less the
    limit): at most 0 where it passes, above 0 where it fails, None where nothing was measured
    (Q never crossed, or crossed in time and fell back)."""
    offset: float
    passed: bool
    score: float = None


@dataclass
class Found:
    value: float
    low: float
    high: float
    steps: int
    samples: list = field(default_factory=list)


def secant_root(first, second):
    """Where the line through two scored samples reaches a score of 0, or None."""
    if first.score == second.score:
        return None
    return first.offset - first.score * (second.offset - first.offset) / (second.score - first.score)


def quadratic_root(first, second, third):
    """Inverse quadratic interpolation: the offset at score 0 of the parabola in score through
    three samples, or None where two scores are equal."""
    points = [(first.offset, first.score), (second.offset, second.score), (third.offset, third.score)]
    scores = [score for _, score in points]
    if len(set(scores)) < 3:
        return None
    root = 0.0
    for index, (offset, score) in enumerate(points):
        weight = 1.0
        for other, (_, other_score) in enumerate(points):
            if other != index:
                weight *= other_score / (other_score - score)
        root += offset * weight
    return root


def estimate(low, high, samples):
    """An estimate of the root from the scored samples nearest it (least score magnitude):
    through three of them where they lie on both sides of it and the result lies within
    low to high, else through two."""
    scored = sorted((sample for sample in samples if sample.score is not None), key=lambda s: abs(s.score))
    tries = []
    if len(scored) >= 3 and len({sample.score > 0 for sample in scored[:3]}) == 2:
        tries.append(quadratic_root(*scored[:3]))
    if len(scored) >= 2:
        tries.append(secant_root(*scored[:2]))
    for root in tries:
        if root is not None and low <= root <= high:
            return root
    return None


def shown(samples):
    """The probes in order, as offset in ps, P or F, and the score where there is one."""
    words = []
    for sample in samples:
        score = "" if sample.score is None else f" {sample.score:+.4g}"
        words.append(f"{sample.offset * 1000:.2f} {'P' if sample.passed else 'F'}{score}")
    return ", ".join(words)


def least_score(samples):
    scores = [abs(sample.score) for sample in samples if sample.score is not None]
    return min(scores) if scores else None


def search(probe, guess, width, where, outer, resolution=RESOLUTION_NS, max_probes=MAX_PROBES):
    """The least offset at which probe(offset) passes, to within resolution, starting from a
    bracket of guess - width to guess + width. probe returns a Sample.

    While both ends agree the bracket is widened towards the other verdict: past an extrapolation
    of the scores where that lies within REACH_STEPS steps, else by a step (see EVEN_STEPS); never
    past outer (low, high). Where it reaches outer with both ends still agreeing, the search
    fails. Every probe counts, and the search
    fails rather than run more than max_probes."""
    low_end, high_end = outer
    if not low_end < high_end or width <= 0:
        raise SearchError(f"{where}: empty bracket around {guess:.6g} ns")
    samples = []

    def run(offset):
        if len(samples) >= max_probes:
            raise SearchError(f"{where}: no bracket of {resolution * 1000:g} ps after {len(samples)} probes "
                              f"({shown(samples)})")
        sample = probe(offset)
        if sample.offset != offset:
            raise SearchError(f"{where}: a probe at {offset:.6g} ns came back for {sample.offset:.6g} ns")
        samples.append(sample)
        return sample

    first = run(max(low_end, guess - width))
    second = run(min(high_end, guess + width))
    if first.passed and not second.passed:
        raise SearchError(f"{where}: the bracket {first.offset:.6g} to {second.offset:.6g} ns passes at its "
                          "low end and fails at its high end")
    failing = None if first.passed else (first if second.passed else second)
    passing = None if not second.passed else (second if not first.passed else first)

    # widen
    step = width + WIDEN
    tries = steps = 0
    while failing is None or passing is None:
        known = passing or failing
        toward = -1 if passing else 1
        if known.offset <= low_end or known.offset >= high_end:
            verdict = "pass" if passing else "fail"
            offsets = [sample.offset for sample in samples]
            raise SearchError(f"{where}: both ends of the bracket {min(offsets):.6g} to {max(offsets):.6g} ns "
                              f"{verdict}, and it may not widen past {low_end:.6g} to {high_end:.6g} ns")
        root = estimate(low_end, high_end, samples)
        ahead = None if root is None else (root - known.offset) * toward
        if ahead is not None and 0 < ahead <= REACH_STEPS * step and tries < TRIES:
            offset = known.offset + toward * (ahead + AIM * resolution)
            tries += 1
        else:
            offset = known.offset + toward * step
            steps += 1
            step *= 2 if steps >= EVEN_STEPS else 1
            tries = 0
        sample = run(min(high_end, max(low_end, offset)))
        if sample.passed:
            passing = sample if passing is None or sample.offset < passing.offset else passing
        else:
            failing = sample if failing is None or sample.offset > failing.offset else failing

    # narrow
    stalls = 0
    while passing.offset - failing.offset > resolution * (1 + 1e-9):
        before = least_score(samples)
        fresh = samples[-1]
        root = None if stalls >= STALLS else estimate(failing.offset, passing.offset, samples)
        inside = resolution * 1e-3
        # An estimate within a resolution of an end without a score only repeats the step that
        # found that end.
        if root is not None and any(end.score is None and abs(root - end.offset) < resolution
                                    for end in (failing, passing)):
            root = None
        if root is None:
            offset = (failing.offset + passing.offset) / 2
        elif fresh in (failing, passing) and fresh.score is not None and abs(root - fresh.offset) < resolution:
            offset = fresh.offset - CLOSE * resolution if fresh.passed else fresh.offset + CLOSE * resolution
        else:
            offset = root
        offset = min(max(offset, failing.offset + inside), passing.offset - inside)
        sample = run(offset)
        if sample.passed:
            passing = sample
        else:
            failing = sample
        now = least_score(samples)
        stalls = 0 if root is None or before is None or (now is not None and now <= SHRINK * before) \
            else stalls + 1
    return Found(passing.offset, failing.offset, passing.offset, len(samples), samples)
