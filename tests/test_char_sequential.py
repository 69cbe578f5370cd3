import json
from dataclasses import replace

import pytest

from ratehalfclock import ROOT, spice
from ratehalfclock.char import plan, search, sequential
from ratehalfclock.char.bench import BenchError
from ratehalfclock.char.clocked import (KEEP, KEEP_SPAN, SETTLED_MARGIN, SETTLED_SLEW, ClockedBench, Outcome, Probe,
                                        Reference, captured_value, clock_levels, judge)
from ratehalfclock.char.tables import CharError
from ratehalfclock.library import EDGES, LIBRARY, PowerUp, Storage, flipflop

CASES = ROOT / "tests" / "cases" / "char"
DETFF = LIBRARY["rhc_detff_1"]
SCHEMATIC = ROOT / "cells" / "rhc_detff_1.spice"
TT = "tt_025C_3v30"
VDD = 3.3


# the cell table's clocked cells
def test_later_cells_fit_the_storage_model():
    dff = flipflop("rhc_dff_1", ["D"], "CLK", ["rise"], "D", Q="IQ")
    gate = flipflop("rhc_detcg_1", ["EN"], "CLK", EDGES, "(EN ^ IQ)", PowerUp("store_hi", 0), GCLK="IQ")
    pulsed = flipflop("rhc_detffp_1", ["D"], "CLK", EDGES, "D", Q="IQ")
    assert dff.storage.clocked_on() == ("CLK", None) and not dff.storage.dual_edge
    assert gate.inputs == ("EN", "CLK") and gate.storage.clocked_on() == ("CLK", "!CLK")
    assert gate == LIBRARY["rhc_detcg_1"]
    assert pulsed.storage == DETFF.storage
    assert DETFF.inputs == ("D", "CLK") and DETFF.outputs == {"Q": "IQ"}


@pytest.mark.parametrize("edges", [(), ("rise", "rise"), ("both",)])
def test_storage_refuses_bad_edges(edges):
    with pytest.raises(ValueError):
        Storage("CLK", edges, "D", ("D",))


def test_falling_only_storage_is_clocked_on_the_complement():
    assert Storage("CLK", ("fall",), "D", ("D",)).clocked_on() == ("!CLK", None)


@pytest.mark.parametrize("test, sense, value", [("setup", "rise", 1), ("setup", "fall", 0),
                                                ("hold", "rise", 0), ("hold", "fall", 1)])
def test_captured_value_of_each_table(test, sense, value):
    assert captured_value(test, sense) == value


@pytest.mark.parametrize("edges, before, levels", [
    (EDGES, 0, (1, 0, 0)),        # a falling edge loads D, CLK stays low
    (EDGES, 1, (0, 1, 1)),
    (("rise",), 0, (0, 1, 0)),    # a rising edge loads D, a second edge brings CLK back low
    (("rise",), 1, (0, 1, 1)),
])
def test_previous_edge_is_a_capturing_one(edges, before, levels):
    assert clock_levels(Storage("CLK", edges, "D", ("D",)), before) == levels


# the probe's judgement
REFERENCE = Reference(delay=0.5, full=0.7)


def probe(captured=1):
    return Probe("setup", "rise", captured, 0.3, 0.3, 0.1)


@pytest.mark.parametrize("delay, low, passed", [
    (0.55, 3.3, True),             # on the limit
    (0.5501, 3.3, False),          # just past it
    (0.4, 0.9 * VDD, True),        # kept at 90 % of the rail
    (0.4, 0.9 * VDD - 0.001, False),
    (0.4, 1.2, False),             # on time, then falls back (DR14)
    (None, 3.3, False),            # never got there
])
def test_probe_passes_only_on_time_and_kept(delay, low, passed):
    outcome = judge({"low": low, "high": 3.3}, REFERENCE, delay, probe(), VDD)
    assert isinstance(outcome, Outcome) and outcome.passed is passed


@pytest.mark.parametrize("high, passed", [(0.33, True), (0.331, False), (2.0, False)])
def test_probe_of_a_zero_must_stay_low(high, passed):
    assert judge({"low": 0.0, "high": high}, REFERENCE, 0.45, probe(0), VDD).passed is passed


def test_push_out_limit_and_keep_window_follow_the_reference():
    assert REFERENCE.limit == pytest.approx(0.55)
    assert REFERENCE.keep_from == pytest.approx(0.77)
    assert KEEP == 0.10


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pin_takes_the_larger_capacitance(order):
    values = [0.0021, 0.0024]
    assert sequential.worst_capacitance([values[k] for k in order]) == 0.0024


def test_larger_capacitance_of_nothing_fails():
    with pytest.raises(CharError):
        sequential.worst_capacitance([])


# benches and plans
def test_plan_searches_setup_and_hold_of_each_edge_and_sense_in_one_job():
    found = plan(DETFF, TT, SCHEMATIC)
    tables = [job.table for job in found.jobs]
    assert tables[:4] == [f"constraints_{edge}_{sense}" for edge in EDGES for sense in EDGES]
    assert tables[4:] == ["CLK_rise_Q_rise", "CLK_rise_Q_fall", "CLK_fall_Q_rise", "CLK_fall_Q_fall",
                          "pins", "leakage"]
    assert all(job.steer for job in found.jobs[:4]) and not any(job.steer for job in found.jobs[4:])
    assert [len(job.points) for job in found.jobs[4:]] == [25, 25, 25, 25, 8, 8]
    assert all(job.after == () for job in found.jobs)


def test_tables_at_a_later_corner_come_after_the_lead_corner():
    board = sequential.Board([TT, "ss_100C_3v00"])
    found = plan(DETFF, "ss_100C_3v00", SCHEMATIC, board)
    assert [job.after for job in found.jobs[:2]] == [("rhc_detff_1_tt_025C_3v30_constraints_rise_rise",),
                                                     ("rhc_detff_1_tt_025C_3v30_constraints_rise_fall",)]
    assert all(job.after == () for job in found.jobs[4:])
    with pytest.raises(CharError, match="the lead corner's table is not found yet"):
        board.lead_of("rhc_detff_1", "ss_100C_3v00", "constraints_rise_rise")
    assert board.lead_of("rhc_detff_1", TT, "constraints_rise_rise") is None


def test_leakage_states_name_data_clock_and_stored_value():
    leakage = plan(DETFF, TT, SCHEMATIC).job("leakage")
    assert [point.about for point in leakage.points][:3] == ["!D & !CLK & !Q", "!D & !CLK & Q", "!D & CLK & !Q"]


@pytest.mark.parametrize("name, message", [("garbled_detff_1.spice", "are not the pins"),
                                           ("ports_detff_1.spice", "has no .subckt rhc_detff_1")])
def test_garbled_extracted_netlist_fails_the_characteriser(name, message):
    with pytest.raises(BenchError, match=f"{name}.* {message}"):
        plan(DETFF, TT, CASES / name)


def test_netlist_that_ngspice_cannot_read_fails_naming_the_job(tmp_path):
    leakage = plan(DETFF, TT, CASES / "devices_detff_1.spice").job("leakage")
    with pytest.raises(spice.SpiceError, match="rhc_detff_1 tt_025C_3v30 leakage"):
        spice.run(leakage, tmp_path)


def test_clocked_bench_refuses_a_next_state_it_cannot_load():
    with pytest.raises(BenchError, match="next_state"):
        ClockedBench(LIBRARY["rhc_detcg_1"], TT, "tt", 3.3, 25, SCHEMATIC)


def probe_limits(bench, slew=1.0):
    """The least hold and the largest setup offset whose D transitions fit the timeline, in ns."""
    edge = bench.tested_at + 0.03 / 0.6 / 2
    hold = bench.settled_at + 0.3 / 0.6 / 2 + slew / 0.6 / 2 - edge
    setup = edge - slew / 0.6 / 2 - (0.7 + 0.03 / 0.6)
    return hold, setup


@pytest.mark.parametrize("test, step, fits", [("hold", 0.001, True), ("hold", -0.001, False),
                                              ("setup", -0.001, True), ("setup", 0.001, False)])
def test_probe_offsets_must_fit_the_timeline(test, step, fits):
    # D slew 1 ns: its ramp takes 1.67 ns, and a hold probe's leaving move must clear the settled one.
    bench = ClockedBench(DETFF, TT, "tt", 3.3, 25, SCHEMATIC)
    hold, setup = probe_limits(bench)
    case = Probe(test, "rise", 1, 0.03, 1.0, (hold if test == "hold" else setup) + step)
    if fits:
        assert bench.probe_point("p0", case).params["ch_t1"] > 0
    else:
        with pytest.raises(CharError, match="do not fit"):
            bench.probe_point("p0", case)


def test_timeline_leaves_room_for_the_cells_own_figures():
    bench = ClockedBench(DETFF, TT, "tt", 3.3, 25, SCHEMATIC)
    hold, setup = probe_limits(bench)
    line = bench.figures
    assert hold < line.least_hold and setup > line.setup
    assert bench.tested_at - bench.settled_at >= line.setup + SETTLED_MARGIN
    # a probe's next edge leaves Q its pushed-out 90 % time after D's last move
    late = Probe("hold", "rise", 1, 0.3, 1.0, 0.4)
    assert bench.stop(late) - bench.edge_at(late) == pytest.approx(0.4 + 1.0 / 0.6 / 2 + 1.1 * line.full + KEEP_SPAN)


def test_cell_without_bench_figures_is_refused():
    with pytest.raises(BenchError, match="rhc_detff_1 has no bench figures at nokit"):
        ClockedBench(DETFF, "nokit", "tt", 3.3, 25, SCHEMATIC)


# the schematic through ngspice
@pytest.fixture(scope="module")
def setup_search(tmp_path_factory):
    """One setup search at the middle point, then probes just either side of its result."""
    bench = ClockedBench(DETFF, TT, "tt", 3.3, 25, SCHEMATIC)
    case = Probe("setup", "rise", 1, 0.3, 0.3)

    def steer(session):
        reference = bench.run_reference(session, "r", case)
        count = iter(range(100))

        def probe(offset):
            outcome = bench.run_probe(session, f"p{next(count)}", replace(case, offset=offset), reference)
            return sequential.sample_of(outcome, offset, reference, bench.vdd)

        low, high = sequential.FIRST_BRACKET["setup"]
        found = search.search(probe, (low + high) / 2, (high - low) / 2, "case", (low, high),
                              max_probes=sequential.FIRST_PROBES)
        above = bench.run_probe(session, "above", replace(case, offset=found.value + 0.001), reference)
        below = bench.run_probe(session, "below", replace(case, offset=found.value - 0.001), reference)

        # the settled probe again with a 1 ps step
        settled = Probe("settled", "rise", 1, 0.3, SETTLED_SLEW)
        fine = bench.probe_point("fine", settled)
        fine.analysis = f"tran 0.001n {bench.stop(settled) + 0.002:.9g}n 0 0.001n"
        session.point(fine)
        crossed = session.point(bench.crossing_point("fine_m", settled, 0.5))["t"] * 1e9
        return found, reference, above, below, crossed - bench.edge_at(settled)

    job = spice.Job("rhc_detff_1", TT, "search", bench.body(), [], steer)
    return spice.run(job, tmp_path_factory.mktemp("run"))


def test_search_result_is_where_the_probe_flips(setup_search):
    found, reference, above, below, _ = setup_search
    assert found.steps <= sequential.FIRST_PROBES
    assert above.passed and not below.passed
    assert above.delay <= reference.limit


def test_reference_clock_to_q_against_the_output_stage(setup_search):
    # Two inverter delays from CLK to the mux gates, then the mux and the output inverter into
    # 21 fF. Each stage of about 15 kOhm driving about 6 fF is 0.69 * 15k * 6f = 62 ps; the
    # output pfet (1.0/0.5, 20.8 kOhm) into 21 fF and its own drain is 0.69 * 20.8k * 24f = 345 ps.
    _, reference, _, _, _ = setup_search
    estimate = 3 * 0.062 + 0.345
    assert 1 / 1.5 < reference.delay / estimate < 1.5, reference.delay


def test_probe_step_against_a_1_ps_step(setup_search):
    _, reference, _, _, fine = setup_search
    assert abs(reference.delay - fine) < 0.0002, (reference.delay, fine)


# the committed record of the extracted cell
@pytest.fixture(scope="module")
def record():
    return json.loads((ROOT / "tests" / "cases" / "liberty" / TT / "rhc_detff_1.json").read_text())


def test_clock_pin_capacitance_against_gate_area(record):
    # CLK drives one inverter of n 0.42/0.5 and p 0.84/0.5: Cox of 2.98 and 2.94 fF/um2 on the
    # gate areas (0.63 + 1.23 fF) and overlap of 2 * 0.275 fF/um * 0.42 um and 2 * 0.194 fF/um *
    # 0.84 um (0.23 + 0.33 fF), 2.42 fF.
    pin = record["pins"]["CLK"]
    for key in ("rise_capacitance", "fall_capacitance"):
        assert 1 / 1.5 < pin[key] * 1000 / 2.42 < 1.5, (key, pin[key])


def test_record_carries_every_table(record):
    assert [arc["timing_type"] for arc in record["arcs"]] == ["rising_edge", "falling_edge"]
    assert [group["timing_type"] for group in record["constraints"]] == [
        "setup_rising", "setup_falling", "hold_rising", "hold_falling"]
    assert [entry["when"] for entry in record["input_energy"]["CLK"]] == ["!D", "D"]
    assert len(record["leakage"]) == 8
    for group in record["constraints"]:
        assert all(steps <= sequential.FIRST_PROBES for row in group["rise_steps"] + group["fall_steps"]
                   for steps in row)
