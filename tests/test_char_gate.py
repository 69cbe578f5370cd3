import itertools
from dataclasses import replace

import pytest

from conftest import spice_workers
from ratehalfclock import ROOT, spice
from ratehalfclock.char import gate, gatebench, plan, search, sequential
from ratehalfclock.char.bench import SETTLED, BenchError
from ratehalfclock.char.clocked import KEEP, PUSH_OUT, Reference, figures
from ratehalfclock.char.gatebench import (GAP_MARGIN, PREP_AT, PROBE_LOAD, GateBench, GateProbe, Timeline, clock_levels,
                                          judge_hold)
from ratehalfclock.char.tables import CharError
from ratehalfclock.library import EDGES, LIBRARY, PowerUp, Storage

CASES = ROOT / "tests" / "cases" / "char"
GATE = LIBRARY["rhc_detcg_1"]
SCHEMATIC = ROOT / "cells" / "rhc_detcg_1.spice"
LATE_BRANCH = CASES / "detcg_late_branch.spice"
TT = "tt_025C_3v30"
SS = "ss_100C_3v00"
VDD = 3.3
WORKERS = spice_workers()


def bench(netlist=SCHEMATIC, corner=TT, info=GATE):
    setting = {TT: ("tt", 3.3, 25), SS: ("ss", 3.0, 100)}[corner]
    return GateBench(info, corner, *setting, netlist)


# the cell table
def test_gate_entry_toggles_on_both_edges_from_its_power_up_state():
    storage = GATE.storage
    assert GATE.inputs == ("EN", "CLK") and GATE.outputs == {"GCLK": "IQ"}
    assert storage.next_state == "(EN ^ IQ)" and storage.clocked_on() == ("CLK", "!CLK")
    assert storage.toggles and not LIBRARY["rhc_detff_1"].storage.toggles
    assert storage.power_up == PowerUp("store_hi", 0) and storage.power_up.state == 0
    assert storage.power_up.ic(3.0) == ".ic v(xdut.store_hi)=0"
    assert storage.power_up.start() == {"store_hi": "0"}
    assert PowerUp("store_hi", 1).ic(3.3) == ".ic v(xdut.store_hi)=3.3"


def test_toggling_state_without_a_power_up_state_is_refused():
    with pytest.raises(ValueError, match="needs a power-up state"):
        Storage("CLK", EDGES, "(EN ^ IQ)", ("EN",))


@pytest.mark.parametrize("level", [2, -1, None])
def test_power_up_level_must_be_a_bit(level):
    with pytest.raises(ValueError, match="is not 0 or 1"):
        PowerUp("store_hi", level)


def test_deck_holds_the_power_up_state():
    assert bench().body(models=False)[-1] == ".ic v(xdut.store_hi)=0"


# timeline
FIGURES = figures("rhc_detcg_1", TT)


@pytest.mark.parametrize("load, slew", [(0.003, 0.03), (PROBE_LOAD, 0.3), (0.3, 3.0)])
def test_timeline_keeps_its_order_and_its_gaps(load, slew):
    line = Timeline(load, slew, "rhc_detcg_1", FIGURES)
    moments = [PREP_AT, line.enable_free, line.return_at, line.settled_at, line.tested_at, line.edge_at,
               line.next_at]
    assert moments == sorted(moments) and len(set(moments)) == len(moments)
    assert line.stop == line.next_at
    assert line.return_at - PREP_AT >= (1 + PUSH_OUT) * FIGURES.full + GAP_MARGIN
    assert line.tested_at - line.settled_at >= FIGURES.setup


def test_gap_grows_with_a_load_past_a_domain():
    light, domain, heavy = (Timeline(load, 0.3, "rhc_detcg_1", FIGURES) for load in (0.003, PROBE_LOAD, 0.3))
    assert light.gap == domain.gap
    assert heavy.gap - domain.gap == pytest.approx(150 * (0.3 - PROBE_LOAD) / 3)


def test_steady_timeline_settles_the_load_before_the_tested_edge():
    line = Timeline(0.3, 0.3, "rhc_detcg_1", FIGURES, steady=True)
    assert line.gap == pytest.approx(gatebench.STEADY_GAP_NS + 150 * 0.3 / 3)
    assert line.tested_at - line.settled_at == pytest.approx(gatebench.STEADY_LEAD)
    assert line.tested_at > Timeline(0.3, 0.3, "rhc_detcg_1", FIGURES).tested_at


def test_probe_where_gclk_must_hold_watches_it_longer():
    holds, toggles = (bench().probe_timeline(GateProbe("setup", "rise", required, 0, 0.3, 0.3, 0.5))
                      for required in (0, 1))
    assert holds.next_at - holds.edge_at >= gatebench.HELD_WATCH
    assert toggles.next_at - toggles.edge_at < gatebench.HELD_WATCH


def test_next_edge_waits_for_en_moving_after_the_edge():
    early, late = (Timeline(PROBE_LOAD, 0.3, "rhc_detcg_1", FIGURES, moved) for moved in (-0.2, 0.4))
    assert late.next_at - early.next_at == pytest.approx(0.4)


@pytest.mark.parametrize("edge, held, levels", [("rise", None, (0, 1, 0, 1, 0)), ("fall", None, (0, 1, 1, 0, 1)),
                                               ("rise", 0, (0, 1, 0, 0, 0)), ("fall", 1, (0, 1, 1, 1, 1))])
def test_clock_starts_low_from_the_power_up_state(edge, held, levels):
    assert clock_levels(edge, held) == levels


@pytest.mark.parametrize("test, step, fits", [("setup", -0.001, True), ("setup", 0.001, False),
                                              ("hold", 0.001, True), ("hold", -0.001, False)])
def test_probe_offsets_must_fit_the_timeline(test, step, fits):
    # EN slew 1 ns (a 1.67 ns ramp) and CLK slew 30 ps: the tested move must clear the settled
    # one (0.3 ns slew) on either side of the edge.
    line = Timeline(PROBE_LOAD, 0.03, "rhc_detcg_1", FIGURES)
    room = line.edge_at - line.settled_at - (0.3 + 1.0) / 0.6 / 2
    case = GateProbe(test, "rise", 1, 0, 0.03, 1.0, (room if test == "setup" else -room) + step)
    if fits:
        assert bench().probe_point("p0", case).params["ch_t3"] > 0
    else:
        with pytest.raises(CharError, match="do not fit"):
            bench().probe_point("p0", case)


# the probe's judgement
@pytest.mark.parametrize("start, low, high, passed", [
    (0, 0.0, 0.33, True),          # at 10 % of VDD
    (0, 0.0, 0.331, False),        # just past it
    (0, 0.0, 1.32, False),         # a bump to 40 % with the next edge on time (DR18)
    (0, -0.331, 0.0, False),       # an undershoot counts too
    (1, 2.97, 3.3, True),
    (1, 2.969, 3.3, False),
    (1, 3.3, 3.631, False),
])
def test_held_level_is_judged_by_its_largest_excursion(start, low, high, passed):
    case = GateProbe("hold", "rise", 0, start, 0.3, 0.3, 0.1)
    outcome = judge_hold({"low": low, "high": high}, case, VDD)
    assert outcome.passed is passed
    assert outcome.excursion == pytest.approx(max(high - VDD * start, VDD * start - low))


@pytest.mark.parametrize("required, start, captured", [(1, 0, 1), (1, 1, 0), (0, 0, 0), (0, 1, 1)])
def test_gclk_after_the_edge_follows_en_and_the_state(required, start, captured):
    case = GateProbe("setup", "rise", required, start, 0.3, 0.3)
    assert case.captured == captured and case.toggles is bool(required)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_table_keeps_the_larger_state(order):
    values = {state: [0.266, 0.567][state] for state in order}
    assert gate.larger_state(values) == (0.567, 1)


def test_equal_states_give_the_first():
    assert gate.larger_state({1: 0.2, 0: 0.2}) == (0.2, 1)


def test_larger_of_no_state_fails():
    with pytest.raises(CharError):
        gate.larger_state({})


@pytest.mark.parametrize("before, after, message", [(0.32, 3.0, None), (0.34, 3.3, "not low"),
                                                    (0.0, 2.96, "did not rise")])
def test_first_rise_from_power_up_must_rise(before, after, message):
    found = {"before": before, "after": after, "crossing": 12.6e-9}
    if message:
        with pytest.raises(CharError, match=message):
            gate.check_first_rise("case", found, VDD, 12.0)
    else:
        assert gate.check_first_rise("case", found, VDD, 12.0) == pytest.approx(0.6)


# benches and plans
def test_plan_searches_setup_and_hold_from_both_states_in_one_job_for_each_edge_and_sense():
    found = plan(GATE, TT, SCHEMATIC)
    tables = [job.table for job in found.jobs]
    assert tables[:4] == [f"constraints_{edge}_{sense}" for edge in EDGES for sense in EDGES]
    assert tables[4:] == ["CLK_rise_GCLK_rise", "CLK_rise_GCLK_fall", "CLK_fall_GCLK_rise", "CLK_fall_GCLK_fall",
                          "pins", "leakage"]
    assert all(job.steer for job in found.jobs[:4]) and not any(job.steer for job in found.jobs[4:])
    assert [len(job.points) for job in found.jobs[4:]] == [25, 25, 25, 25, 17, 8]


def test_edge_tables_load_gclk_as_a_domain():
    points = plan(GATE, TT, SCHEMATIC).job("CLK_rise_GCLK_fall").points
    loads = sorted({point.context["load"] for point in points})
    assert loads == [0.003, 0.015, 0.045, 0.12, 0.3]
    assert {point.context["start"] for point in points} == {1}


def test_gate_bench_refuses_a_flip_flop():
    with pytest.raises(BenchError, match="toggles"):
        GateBench(LIBRARY["rhc_detff_1"], TT, "tt", 3.3, 25, ROOT / "cells" / "rhc_detff_1.spice")


@pytest.mark.parametrize("name, message", [("garbled_detff_1.spice", "has no .subckt rhc_detcg_1"),
                                           ("missing.spice", "cannot read netlist")])
def test_garbled_or_missing_netlist_fails_the_characteriser(name, message):
    with pytest.raises(BenchError, match=message):
        plan(GATE, TT, CASES / name)


def test_probe_that_toggles_needs_a_reference():
    class Session:
        job = spice.Job("rhc_detcg_1", TT, "case", [], [])

    with pytest.raises(CharError, match="needs a reference"):
        bench().run_probe(Session(), "p0", GateProbe("setup", "rise", 1, 0, 0.3, 0.3))


# the schematic through ngspice
def search_job(case, netlist=SCHEMATIC, table="search", extra=None):
    """A search of one probe from the table's first bracket, then probes 1 ps either side of its
    result."""
    gate_bench = bench(netlist)

    def steer(session):
        reference = gate_bench.run_reference(session, "r", case) if case.toggles else None
        count = itertools.count()

        def probe(offset):
            outcome = gate_bench.run_probe(session, f"p{next(count)}", replace(case, offset=offset), reference)
            return sequential.sample_of(outcome, offset, reference, gate_bench.vdd)

        low, high = gate.FIRST_BRACKET[case.test]
        found = search.search(probe, (low + high) / 2, (high - low) / 2, "case", (low, high),
                              max_probes=sequential.FIRST_PROBES)
        above = gate_bench.run_probe(session, "above", replace(case, offset=found.value + 0.001), reference)
        below = gate_bench.run_probe(session, "below", replace(case, offset=found.value - 0.001), reference)
        more = extra(session, gate_bench, probe, found) if extra else None
        return found, reference, above, below, more

    return spice.Job("rhc_detcg_1", TT, table, gate_bench.body(), [], steer)


def both_ends_pass(session, gate_bench, probe, found):
    low, high = found.value + 0.3, found.value + 0.6
    try:
        search.search(probe, (low + high) / 2, (high - low) / 2, "case", (low, high))
    except search.SearchError as error:
        return str(error)
    return None


def after_the_next_edge(session, gate_bench, probe, found):
    """GCLK 2 ns after the next CLK edge, with EN rising 1 ps later than the least hold."""
    case = replace(FOUR["en_rises_after_holds"], offset=found.value + 0.001)
    line = gate_bench.probe_timeline(case)
    point = gate_bench.probe_point("late", case)
    end = line.next_at + 0.3 / 0.6 + 2.0
    point.analysis = gate_bench.analysis(end)
    point.commands.append(f"meas tran late_end FIND v(gclk) AT={end:.9g}n")
    point.results["end"] = "late_end"
    return session.point(point)


# EN's direction and its required value at the tested edge (DR18); the hold with EN rising
# after the edge must hold GCLK and lets it toggle at the next edge (DR24).
FOUR = {
    "en_rises_toggles": GateProbe("setup", "rise", 1, 1, 0.3, 0.3),
    "en_falls_holds": GateProbe("setup", "rise", 0, 0, 0.3, 0.3),
    "en_rises_after_holds": GateProbe("hold", "rise", 0, 0, 0.3, 0.3),
    "en_falls_after_toggles": GateProbe("hold", "fall", 1, 1, 0.3, 0.3),
}


@pytest.fixture(scope="module")
def four(tmp_path_factory):
    extras = {"en_falls_holds": both_ends_pass, "en_rises_after_holds": after_the_next_edge}
    jobs = [search_job(case, table=name, extra=extras.get(name)) for name, case in FOUR.items()]
    results = spice.run_all(jobs, workers=WORKERS, run_root=tmp_path_factory.mktemp("run"))
    return {job.table: results[job.key] for job in jobs}


@pytest.mark.parametrize("name", list(FOUR))
def test_each_combination_has_a_pass_and_a_fail_point(four, name):
    found, reference, above, below, _ = four[name]
    assert found.steps <= sequential.FIRST_PROBES
    assert above.passed and not below.passed, (above.why, below.why)
    if FOUR[name].toggles:
        assert isinstance(reference, Reference) and above.delay <= reference.limit
        assert above.excursion is None
    else:
        assert reference is None and above.delay is None
        assert above.excursion <= KEEP * VDD < below.excursion
        assert "from its held level" in below.why


def test_en_rising_after_the_edge_lets_gclk_toggle_at_the_next_edge(four):
    _, _, above, _, late = four["en_rises_after_holds"]
    case = FOUR["en_rises_after_holds"]
    assert abs(above.values["next"] - VDD * case.start) < KEEP * VDD
    assert abs(late["next"] - VDD * case.start) < KEEP * VDD
    assert abs(late["end"] - VDD * (1 - case.start)) < KEEP * VDD


def test_hold_with_gclk_holding_lies_near_minus_the_setup_with_it_toggling(four):
    # With EN rising, the latch that closes at the edge sees the same change either way: the
    # least setup that toggles GCLK and the least hold that keeps it are nearly opposite.
    assert four["en_rises_after_holds"][0].value < 0 < four["en_rises_toggles"][0].value


def test_bracket_whose_ends_both_pass_fails(four):
    message = four["en_falls_holds"][4]
    assert message and "both ends of the bracket" in message and " ns pass, " in message


# both internal states (DR20)
MIDDLE_EN_FALLS = GateProbe("setup", "rise", 0, 0, 0.3, 0.3)


@pytest.fixture(scope="module")
def branches(tmp_path_factory):
    jobs = [search_job(replace(MIDDLE_EN_FALLS, start=start), netlist, f"{label}_from{start}")
            for label, netlist in (("clean", SCHEMATIC), ("late", LATE_BRANCH)) for start in (0, 1)]
    results = spice.run_all(jobs, workers=WORKERS, run_root=tmp_path_factory.mktemp("run"))
    return {job.table: results[job.key][0].value for job in jobs}


def test_late_xor_branch_moves_the_en_table(branches):
    clean = gate.larger_state({start: branches[f"clean_from{start}"] for start in (0, 1)})[0]
    late = gate.larger_state({start: branches[f"late_from{start}"] for start in (0, 1)})[0]
    assert late - clean > 0.03, (clean, late)


@pytest.mark.xfail(strict=True, reason="listed miss: the late pmos also carries part of next's fall "
                   "from GCLK low, so the table from GCLK low moves by 15 ps, not under 5 ps")
def test_late_xor_branch_shows_only_from_gclk_high(branches):
    # A characteriser that probed from the power-up state alone would not see the change.
    assert abs(branches["late_from0"] - branches["clean_from0"]) < 0.005, branches
    assert branches["late_from1"] - branches["clean_from1"] > 0.03, branches


def test_late_xor_branch_moves_the_table_from_gclk_high_further(branches):
    # The pmos that opens late carries next's rise from GCLK high, and only helps the nmos carry
    # its fall from GCLK low.
    high = branches["late_from1"] - branches["clean_from1"]
    low = branches["late_from0"] - branches["clean_from0"]
    assert high > 0.03 and high > low, branches


# the power-up state (DR8)
@pytest.fixture(scope="module")
def first_rise(tmp_path_factory):
    jobs = []
    for label, level in (("clean", 0), ("flipped", 1)):
        storage = replace(GATE.storage, power_up=PowerUp("store_hi", level))
        case = bench(info=replace(GATE, storage=storage))
        point = case.first_rise("first_rise", 0.3, PROBE_LOAD, 0.3)
        jobs.append(spice.Job("rhc_detcg_1", TT, label, case.body(), [point]))
    results = spice.run_all(jobs, workers=WORKERS, run_root=tmp_path_factory.mktemp("run"))
    return {job.table: (results[job.key]["first_rise"], job.points[0]) for job in jobs}


def test_first_clock_rise_from_power_up_makes_gclk_rise(first_rise):
    found, point = first_rise["clean"]
    delay = gate.check_first_rise("clean", found, VDD, point.context["edge_at"])
    assert 0.2 < delay < 1.5, delay


def test_other_power_up_state_fails_the_first_rise_check(first_rise):
    found, point = first_rise["flipped"]
    with pytest.raises(CharError, match="not low"):
        gate.check_first_rise("flipped", found, VDD, point.context["edge_at"])


# the timeline at its limits, at ss
def slow_run(tmp_path, label, point):
    slow = bench(corner=SS)
    job = spice.Job("rhc_detcg_1", SS, label, slow.body(), [point])
    return spice.run_all([job], workers=1, run_root=tmp_path)[job.key][label]


def test_prep_sets_gclk_under_the_heaviest_load_and_slowest_slew(tmp_path):
    slow = bench(corner=SS)
    heavy = slow.clocked_edge("heavy", "CLK rise, GCLK fall, 3 ns, 0.3 pF", "rise", 0, 3.0, 0.3, 0.3)
    slow.check_prep("heavy", slow_run(tmp_path, "heavy", heavy), 1, SETTLED)


def test_prep_pulse_that_is_too_short_fails(tmp_path):
    # With 0.3 ns gaps GCLK never reaches the prepared level: the run fails, either at the
    # delay measure (no GCLK crossing to time) or at the prep check.
    slow = bench(corner=SS)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(gatebench, "STEADY_GAP_NS", 0.3 - 150 * 0.003 / 3)
        short = slow.clocked_edge("short", "CLK rise, GCLK fall, 30 ps, 3 fF, 0.3 ns gaps", "rise", 0, 0.03,
                                  0.003, 0.03)
    with pytest.raises((spice.SpiceError, CharError), match="out of interval|the prep edges did not set it"):
        slow.check_prep("short", slow_run(tmp_path, "short", short), 1, SETTLED)
