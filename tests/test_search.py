import json

import pytest

from ratehalfclock import ROOT
from ratehalfclock.char import gate, search, sequential
from ratehalfclock.char.clocked import Outcome, Reference
from ratehalfclock.char.search import Sample, SearchError

CASES = ROOT / "tests" / "cases" / "search"
SLEWS = (0.03, 0.3, 1.0)
RECORDS = ["detff_setup_fall_fall_tt", "detff_hold_fall_fall_ss", "detcg_setup_rise_rise_from1_tt",
           "detcg_hold_rise_rise_from1_tt"]


def threshold(at, score=lambda offset: None, calls=None):
    """A probe that passes from at upwards, with the given score."""
    def probe(offset):
        if calls is not None:
            calls.append(offset)
        return Sample(offset, offset >= at, score(offset))
    return probe


def push_out(at, scale=0.02):
    """Scores of a push-out that grows as 1/(offset - x0), as sample_of makes them."""
    allowed = 0.08
    x0 = at - scale / allowed

    def score(offset):
        if offset <= x0:
            return None
        return 1 / allowed - 1 / (scale / (offset - x0))
    return score


# the old bisection's probe records, replayed
def replay(point, vdd):
    """The probe of one recorded point: it passes halfway between the old search's last failing
    and first passing offsets, and its score follows the recorded ones, straight between them,
    with none outside them."""
    edge = (point["low"] + point["value"]) / 2
    scored = []
    for probe in sorted(point["probes"], key=lambda item: item["offset"]):
        if probe["excursion"] is not None:
            outcome = Outcome(probe["passed"], None, "", probe["excursion"])
            score = sequential.sample_of(outcome, probe["offset"], None, vdd).score
            if score is not None:
                scored.append((probe["offset"], score))
        elif probe["delay"] is not None and (probe["passed"] or probe["delay"] > point["limit"]):
            reference = Reference(point["limit"] / 1.1, 0.0)
            outcome = Outcome(probe["passed"], probe["delay"], "")
            score = sequential.sample_of(outcome, probe["offset"], reference, vdd).score
            if score is not None:
                scored.append((probe["offset"], score))

    def run(offset):
        passed = offset >= edge
        score = None
        if scored and scored[0][0] <= offset <= scored[-1][0]:
            score = scored[-1][1]
            for (low, low_score), (high, high_score) in zip(scored, scored[1:]):
                if low <= offset <= high:
                    score = low_score + (high_score - low_score) * (offset - low) / (high - low)
                    break
        if score is not None and passed != (score <= 0):
            score = -1e-9 if passed else 1e-9
        return Sample(offset, passed, score)
    return run


def record(name):
    return json.loads((CASES / f"{name}.json").read_text())


def replay_table(case, seed=None, widths=(0.0, float("inf"))):
    """search_grid over a recorded table, and the recorded points by (row, column)."""
    points = {(point["row"], point["column"]): point for point in case["points"]}
    first = (gate if case["cell"] == "rhc_detcg_1" else sequential).FIRST_BRACKET[case["test"]]
    sign = 1 if case["test"] == "setup" else -1
    found = sequential.search_grid(SLEWS, first, sign, case["delays"],
                                   lambda row, column: replay(points[(row, column)], case["vdd"]),
                                   lambda row, column: f"{case['table']} {row}{column}", seed, widths)
    return found, points


def within_a_ps(found, points):
    return {point: round((found[point]["value"] - points[point]["value"]) * 1000, 2) for point in points
            if abs(found[point]["value"] - points[point]["value"]) > 0.001}


def probes(found):
    return sum(entry["steps"] for entry in found.values())


@pytest.mark.parametrize("name", ["detff_setup_fall_fall_tt", "detff_hold_fall_fall_ss"])
def test_replayed_flip_flop_tables_land_within_1_ps_of_the_old_bisection(name):
    case = record(name)
    found, points = replay_table(case)
    assert not within_a_ps(found, points)
    assert probes(found) < sum(len(point["probes"]) for point in case["points"])


def test_replayed_gate_tables_land_within_1_ps_of_the_old_bisection():
    # The table where GCLK must toggle goes first, and seeds the one where it must hold.
    toggles, holds = record("detcg_setup_rise_rise_from1_tt"), record("detcg_hold_rise_rise_from1_tt")
    first, first_points = replay_table(toggles)
    second, second_points = replay_table(holds, sequential.Seed(first, -1.0),
                                         (sequential.BISECTED_WIDTH, sequential.BISECTED_CEILING))
    assert not within_a_ps(first, first_points) and not within_a_ps(second, second_points)
    old = sum(len(point["probes"]) for case in (toggles, holds) for point in case["points"])
    assert probes(first) + probes(second) < old


@pytest.mark.parametrize("name", RECORDS)
def test_records_name_their_writer(name):
    case = record(name)
    assert case["written_by"].startswith("tests/cases/search/record.py")
    assert len(case["points"]) == 9 and len(case["delays"]) == 3


# the search
@pytest.mark.parametrize("at", [-0.0123, 0.0, 0.3141])
def test_search_finds_a_known_point_from_a_guess(at):
    found = search.search(threshold(at, push_out(at)), at + 0.002, 0.003, "case", (at - 1, at + 1))
    assert at <= found.value <= at + search.RESOLUTION_NS
    assert found.high - found.low <= search.RESOLUTION_NS * (1 + 1e-9)
    assert found.steps == len(found.samples) <= 5


def test_search_widens_towards_the_other_verdict():
    at = 0.2
    found = search.search(threshold(at, push_out(at)), at - 0.09, 0.003, "case", (at - 1, at + 1))
    assert at <= found.value <= at + search.RESOLUTION_NS
    assert found.samples[0].offset < found.samples[1].offset < at


def test_unscored_probes_are_bisected():
    calls = []
    found = search.search(threshold(0.1003, calls=calls), 0.1, 0.008, "case", (-1, 1))
    assert 0.1003 <= found.value <= 0.1003 + search.RESOLUTION_NS
    # ends at 92 and 108 ps, then halving: 100, 104, 102, 101, 100.5 ps
    assert calls[2:5] == pytest.approx([0.1, 0.104, 0.102])


def test_secant_step_outside_the_bracket_falls_back_to_bisection():
    # After the ends (0 fails unscored, 0.2 ns passes) and a halving at 0.1 ns, the two passing
    # scores put the root at 0.3 ns, outside the bracket of 0 to 0.1 ns, so the step bisects.
    calls = []
    scores = {0.2: -0.05, 0.1: -0.1}
    probe = threshold(0.03, lambda offset: scores.get(round(offset, 9), -0.2 if offset >= 0.03 else None), calls)
    search.search(probe, 0.1, 0.1, "case", (0.0, 0.2), max_probes=16)
    assert calls[:4] == pytest.approx([0.0, 0.2, 0.1, 0.05])


def test_secant_step_inside_the_bracket_is_taken():
    calls = []
    search.search(threshold(0.0371, lambda offset: 0.0371 - offset, calls), 0.05, 0.05, "case", (0.0, 0.1))
    assert calls[2] == pytest.approx(0.0371)


@pytest.mark.parametrize("limit, fails", [(10, True), (16, False)])
def test_search_that_reaches_its_probe_count_fails(limit, fails):
    # Unscored, from a 1 ns bracket: two ends and 11 halvings, 13 probes
    probe = threshold(0.3141)
    if fails:
        with pytest.raises(SearchError, match=r"case: no bracket of 0.5 ps after 10 probes \(-300.00 F, 700.00 P"):
            search.search(probe, 0.2, 0.5, "case", (-0.3, 0.7), max_probes=limit)
    else:
        assert search.search(probe, 0.2, 0.5, "case", (-0.3, 0.7), max_probes=limit).steps == 13


@pytest.mark.parametrize("verdict", [True, False])
def test_bracket_whose_ends_agree_at_its_outer_limit_fails(verdict):
    with pytest.raises(SearchError, match=f"setup_rise_rise, D slew 0.3 ns: both ends .* {'pass' if verdict else 'fail'}"):
        search.search(lambda offset: Sample(offset, verdict), 0.2, 0.5, "setup_rise_rise, D slew 0.3 ns", (-0.3, 0.7))


def test_bracket_that_passes_low_and_fails_high_fails():
    with pytest.raises(SearchError, match="passes at its low end"):
        search.search(lambda offset: Sample(offset, offset < 0.1), 0.2, 0.5, "case", (-0.3, 0.7))


def test_empty_bracket_fails():
    with pytest.raises(SearchError, match="empty bracket"):
        search.search(threshold(0.0), 0.2, 0.0, "case", (-0.3, 0.7))


def test_probe_that_answers_for_another_offset_fails():
    with pytest.raises(SearchError, match="came back for"):
        search.search(lambda offset: Sample(offset + 0.001, True), 0.2, 0.5, "case", (-0.3, 0.7))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_score_takes_the_smaller_magnitude(order):
    samples = [Sample(0.1, True, -0.004), Sample(0.2, False, 0.003)]
    assert search.least_score([samples[k] for k in order]) == 0.003


def test_quadratic_root_through_three_points_of_a_parabola():
    # offset = 1 + score + score^2 reaches 1 at score 0
    samples = [Sample(1 + s + s * s, s > 0, s) for s in (-0.5, 0.25, 1.0)]
    assert search.quadratic_root(*samples) == pytest.approx(1.0)
    assert search.quadratic_root(samples[0], samples[0], samples[1]) is None


# guesses and samples of a table
def test_column_snake_moves_one_index_at_a_time():
    order = sequential.column_snake(3)
    assert order[:4] == [(0, 0), (1, 0), (2, 0), (2, 1)]
    assert sorted(order) == [(r, c) for r in range(3) for c in range(3)]
    assert all(abs(a[0] - b[0]) + abs(a[1] - b[1]) == 1 for a, b in zip(order, order[1:]))


def test_guess_of_a_clock_slew_move_follows_the_reference_delay():
    values = {(2, 0): 0.30}
    delays = [0.8, 0.9, 1.1]
    setup, width = sequential.guess(values, (2, 1), (2, 0), SLEWS, 1, delays)
    hold, _ = sequential.guess(values, (2, 1), (2, 0), SLEWS, -1, delays)
    assert (setup, hold) == pytest.approx((0.20, 0.40))
    assert width == pytest.approx(sequential.GUESS_WIDTH + sequential.CLOCK_SPREAD * 0.1)


def test_guess_of_a_clock_slew_move_takes_the_rows_share_of_the_move_before():
    # (0, 0) to (0, 1) moved by -0.05 ns over a delay move of 0.1 ns, a share of -0.5
    values = {(0, 0): 0.10, (0, 1): 0.05}
    centre, width = sequential.guess(values, (0, 2), (0, 1), SLEWS, 1, [0.8, 0.9, 1.1])
    assert centre == pytest.approx(0.05 - 0.5 * 0.2)
    assert width == pytest.approx(sequential.GUESS_WIDTH + sequential.CLOCK_SPREAD * 0.1)


def test_guess_of_a_data_slew_move_takes_the_column_before():
    values = {(0, 0): 0.1, (1, 0): 0.25, (2, 0): 0.5, (2, 1): 0.4}
    centre, width = sequential.guess(values, (1, 1), (2, 1), SLEWS, 1, [0, 0, 0])
    assert centre == pytest.approx(0.4 + 0.25 - 0.5)
    assert width == pytest.approx(sequential.GUESS_WIDTH + sequential.PARALLEL_SPREAD * 0.25)


def test_guess_of_the_first_data_slew_move_scales_the_one_before():
    values = {(0, 0): 0.1, (1, 0): 0.19}
    centre, width = sequential.guess(values, (2, 0), (1, 0), SLEWS, 1, [0, 0, 0])
    # the half ramp moves 0.225 ns, then 0.583 ns
    assert centre == pytest.approx(0.19 + 0.09 * 0.58333 / 0.225, abs=1e-4)
    assert width > sequential.GUESS_WIDTH


@pytest.mark.parametrize("test, sign", [("setup", 1), ("hold", -1)])
def test_guess_of_a_data_slew_move_with_nothing_to_go_by(test, sign):
    centre, width = sequential.guess({(0, 0): 0.1}, (1, 0), (0, 0), SLEWS, sign, [0, 0, 0])
    assert (centre - 0.1) * sign > 0 and width > abs(centre - 0.1) / 2


@pytest.mark.parametrize("delay, passed, sign", [(0.549, True, -1), (0.551, False, 1), (0.5006, True, -1)])
def test_push_out_sample_scores_by_its_side_of_the_limit(delay, passed, sign):
    reference = Reference(0.5, 0.7)
    sample = sequential.sample_of(Outcome(passed, delay, ""), 0.1, reference, 3.3)
    assert sample.passed is passed and sample.score * sign > 0


@pytest.mark.parametrize("delay", [0.5004, 0.5, 0.49])
def test_push_out_at_or_under_its_floor_has_no_score(delay):
    # 1 % of the 50 ps allowed is 0.5 ps
    sample = sequential.sample_of(Outcome(True, delay, ""), 0.1, Reference(0.5, 0.7), 3.3)
    assert sample.score is None and sample.passed


def test_probe_on_time_that_falls_back_has_no_score():
    sample = sequential.sample_of(Outcome(False, 0.52, "falls back"), 0.1, Reference(0.5, 0.7), 3.3)
    assert sample.score is None and not sample.passed


def test_held_level_sample_has_no_score():
    sample = sequential.sample_of(Outcome(True, None, "", 0.2), 0.1, None, 3.3)
    assert sample.passed and sample.score is None
