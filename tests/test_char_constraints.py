import shutil

import pytest

from conftest import spice_workers
from ratehalfclock import ROOT
from ratehalfclock.char import constraints
from ratehalfclock.char.clocked import Outcome, Reference
from ratehalfclock.char.constraints import (ABOVE_STEPS, BELOW_STEPS, COUNT, STEP_NS, CheckError, Entry, Sample,
                                            agrees, check, crossing, hold_crossing, larger_crossing, main,
                                            read_entries, sweep, sweep_steer)

CASES = ROOT / "tests" / "cases" / "constraints"
SCHEMATIC = ROOT / "cells" / "rhc_detff_1.spice"
GATE_SCHEMATIC = ROOT / "cells" / "rhc_detcg_1.spice"
TT = "tt_025C_3v30"
LIMIT = 0.55
WORKERS = spice_workers()


def library_folder(tmp_path, case):
    """A folder holding the case as the typical corner's library."""
    folder = tmp_path / case
    folder.mkdir()
    shutil.copy(CASES / f"{case}.lib", folder / "rhc__tt_025C_3v30.lib")
    return folder


# crossing of the push-out limit
def test_crossing_is_interpolated_between_the_last_pass_and_the_first_fail():
    # clock-to-Q 0.53 ns at 0.100 ns and 0.57 ns at 0.098 ns: the limit is crossed halfway
    samples = [Sample(0.102, True, 0.52), Sample(0.100, True, 0.53), Sample(0.098, False, 0.57),
               Sample(0.096, False, None)]
    assert crossing(samples, LIMIT, "case") == pytest.approx(0.099)


@pytest.mark.parametrize("delay", [None, 0.54])
def test_crossing_is_halfway_where_the_failing_probe_has_no_late_edge(delay):
    # None: Q never got there; 0.54 ns: on time but Q fell back
    samples = [Sample(0.100, True, 0.53), Sample(0.098, False, delay)]
    assert crossing(samples, LIMIT, "case") == pytest.approx(0.099)


def test_sweep_that_never_crosses_fails():
    samples = [Sample(0.100 - 0.002 * k, True, 0.50) for k in range(13)]
    with pytest.raises(CheckError, match="never crosses"):
        crossing(samples, LIMIT, "case")


def test_sweep_that_fails_at_its_start_fails():
    with pytest.raises(CheckError, match="fails already at its start"):
        crossing([Sample(0.100, False, None), Sample(0.098, False, None)], LIMIT, "case")


def test_sweep_that_passes_again_fails():
    samples = [Sample(0.100, True, 0.5), Sample(0.098, False, None), Sample(0.096, True, 0.5)]
    with pytest.raises(CheckError, match="passes again at 96.00 ps"):
        crossing(samples, LIMIT, "case")


@pytest.mark.parametrize("difference, ok", [(0.00199, True), (-0.00199, True), (0.00201, False),
                                            (-0.00201, False)])
def test_agreement_within_one_step(difference, ok):
    assert agrees(0.1 + difference, 0.1) is ok


# the sweep: from two steps above the table down, one sample past the first failure
VALUE = 0.1


def passing_above(threshold, log=None):
    """A probe that passes at offsets above threshold, as clock-to-Q does."""
    def run(offset):
        if log is not None:
            log.append(offset)
        return Sample(offset, offset > threshold, 0.5 if offset > threshold else None)
    return run


def test_sweep_stops_one_sample_after_the_first_failure():
    # first failure one step below the table value
    offsets = []
    samples = sweep(VALUE, passing_above(VALUE - 0.001, offsets))
    assert offsets == pytest.approx([VALUE + STEP_NS * k for k in range(ABOVE_STEPS, -3, -1)])
    assert [sample.passed for sample in samples] == [True] * (ABOVE_STEPS + 1) + [False, False]
    assert crossing(samples, LIMIT, "case") == pytest.approx(VALUE - STEP_NS / 2)


def test_sweep_that_fails_at_its_first_sample_stops_and_fails():
    samples = sweep(VALUE, passing_above(VALUE + ABOVE_STEPS * STEP_NS + 0.0001))
    assert len(samples) == 1
    with pytest.raises(CheckError, match="fails already at its start"):
        crossing(samples, LIMIT, "case")


def test_sweep_that_passes_its_first_sample_goes_on():
    samples = sweep(VALUE, passing_above(VALUE + ABOVE_STEPS * STEP_NS - 0.0001))
    assert [sample.passed for sample in samples] == [True, False, False]


def test_sweep_that_never_fails_within_its_count_fails():
    samples = sweep(VALUE, passing_above(VALUE - BELOW_STEPS * STEP_NS - 0.0001))
    assert len(samples) == COUNT and all(sample.passed for sample in samples)
    assert samples[-1].offset == pytest.approx(VALUE - BELOW_STEPS * STEP_NS)
    with pytest.raises(CheckError, match=f"never crosses within its {COUNT} samples"):
        crossing(samples, LIMIT, "case")


def test_sweep_that_fails_at_its_last_counted_sample_crosses():
    samples = sweep(VALUE, passing_above(VALUE - BELOW_STEPS * STEP_NS + 0.0001))
    assert len(samples) == COUNT + 1 and [sample.passed for sample in samples][-3:] == [True, False, False]
    assert crossing(samples, LIMIT, "case") == pytest.approx(VALUE - (BELOW_STEPS - 0.5) * STEP_NS)


def test_sweep_that_passes_again_after_failing_fails():
    def run(offset):
        passed = abs(offset - VALUE) > 0.0001
        return Sample(offset, passed, 0.5 if passed else None)

    samples = sweep(VALUE, run)
    assert [sample.passed for sample in samples] == [True] * ABOVE_STEPS + [False, True]
    with pytest.raises(CheckError, match="passes again"):
        crossing(samples, LIMIT, "case")


class CountingBench:
    """Stands in for a bench: every probe passes above threshold, references are counted."""

    def __init__(self, threshold):
        self.threshold = threshold
        self.references = []

    def run_reference(self, session, name, probe):
        self.references.append((probe.edge, probe.captured, probe.clock_slew))
        return Reference(0.5, 0.6)

    def run_probe(self, session, name, probe, reference):
        passed = probe.offset > self.threshold
        return Outcome(passed, 0.5 if passed else None, "")


def test_setup_and_hold_of_one_edge_share_their_reference():
    # setup_rising rise_constraint and hold_rising fall_constraint both load a 1 at the CLK rise
    entries = [Entry("setup_rising", "rise_constraint", VALUE, 0.3, 0.3),
               Entry("hold_rising", "fall_constraint", VALUE, 0.3, 0.3),
               Entry("hold_rising", "fall_constraint", VALUE, 1.0, 1.0)]
    bench = CountingBench(VALUE - 0.001)
    results, probes = sweep_steer(bench, entries)(None)
    assert bench.references == [("rise", 1, 0.3), ("rise", 1, 1.0)]
    assert [len(samples) for _, samples in results] == [ABOVE_STEPS + 3] * 3
    assert probes == 2 + 3 * (ABOVE_STEPS + 3)


def test_gate_runs_a_reference_only_where_gclk_toggles():
    # from GCLK low, EN rising for setup at the CLK rise toggles GCLK, EN falling holds it
    entries = [Entry("setup_rising", "rise_constraint", VALUE, 0.3, 0.3),
               Entry("setup_rising", "fall_constraint", VALUE, 0.3, 0.3)]
    bench = CountingBench(VALUE - 0.001)
    results, probes = sweep_steer(bench, entries, 0)(None)
    assert bench.references == [("rise", 1, 0.3)]
    assert results[0][0] is not None and results[1][0] is None
    assert probes == 1 + 2 * (ABOVE_STEPS + 3)


# reading the Liberty by its labels
def test_every_table_is_read_at_three_points():
    entries, problems = read_entries(CASES / "clean.lib", "rhc_detff_1")
    assert problems == []
    assert [(entry.group, entry.table) for entry in entries] == [
        (group, table) for group in constraints.GROUPS for table in constraints.SENSES for _ in range(3)]
    assert [(entry.data_slew, entry.clock_slew) for entry in entries[:3]] == [(0.03, 0.03), (0.3, 0.3), (1, 1)]
    assert [entry.value for entry in entries[:3]] == [0.0110352, 0.117985, 0.504951]


@pytest.mark.parametrize("case", ["descending", "short"])
def test_table_whose_slews_are_not_three_ascending_ones_fails(case):
    with pytest.raises(CheckError, match="setup_rising rise_constraint: the indices are not 3 or more ascending"):
        read_entries(CASES / f"{case}.lib", "rhc_detff_1")


def test_removed_group_is_a_problem():
    entries, problems = read_entries(CASES / "removed.lib", "rhc_detff_1")
    assert problems == ["0 hold_falling groups on pin D, expected exactly one"]
    assert len(entries) == 18


def test_removed_group_fails_the_check(tmp_path):
    failures = check(["rhc_detff_1"], [TT], library_folder(tmp_path, "removed"), {"rhc_detff_1": SCHEMATIC},
                     groups=["hold_falling"], workers=WORKERS, run_root=tmp_path / "run")
    assert failures == ["rhc_detff_1 tt_025C_3v30: 0 hold_falling groups on pin D, expected exactly one"]


def single_edge_case(tmp_path, keep_falling):
    """The clean case library with its cell renamed to the single-edge rhc_dff_1."""
    text = (CASES / "clean.lib").read_text().replace("rhc_detff_1", "rhc_dff_1")
    if not keep_falling:
        for group in ("setup_falling", "hold_falling"):
            text = text.replace(f"timing_type : {group};", "timing_type : none;")
    path = tmp_path / "single.lib"
    path.write_text(text)
    return path


def test_single_edge_cell_needs_only_its_rising_groups(tmp_path):
    entries, problems = read_entries(single_edge_case(tmp_path, False), "rhc_dff_1")
    assert problems == []
    assert sorted({entry.group for entry in entries}) == ["hold_rising", "setup_rising"]


def test_single_edge_cell_with_a_falling_group_is_a_problem(tmp_path):
    _, problems = read_entries(single_edge_case(tmp_path, True), "rhc_dff_1")
    assert problems == [
        "a setup_falling group on pin D, whose cell does not capture on that edge",
        "a hold_falling group on pin D, whose cell does not capture on that edge"]


def test_relabelled_group_is_a_problem():
    _, problems = read_entries(CASES / "relabelled.lib", "rhc_detff_1")
    assert problems == ["2 setup_rising groups on pin D, expected exactly one",
                        "0 setup_falling groups on pin D, expected exactly one"]


@pytest.mark.parametrize("case, message", [("garbled", "unreadable text|ends inside|expected"),
                                           ("missing", "no such file")])
def test_missing_or_garbled_liberty_fails(case, message):
    with pytest.raises(CheckError, match=message):
        read_entries(CASES / f"{case}.lib", "rhc_detff_1")


def test_missing_liberty_exits_non_zero(tmp_path, capsys):
    assert main(["--cells", "rhc_detff_1", "--liberty", str(tmp_path), "--corners", TT,
                 "--netlist", str(SCHEMATIC), "-j", "1"]) == 1
    assert "no such file" in capsys.readouterr().err


# the sweeps through ngspice, on the schematic the case library was made from
@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = library_folder(tmp_path_factory.mktemp("lib"), "clean")
    lines = []
    failures = check(["rhc_detff_1"], [TT], folder, {"rhc_detff_1": SCHEMATIC}, workers=WORKERS,
                     run_root=tmp_path_factory.mktemp("run"), report=lines.append)
    return failures, lines


def sweeps_and_counts(lines):
    return ([line for line in lines if not line.endswith(" probes")],
            [line for line in lines if line.endswith(" probes")])


def test_clean_library_agrees_with_its_sweeps(clean):
    failures, lines = clean
    sweeps, counts = sweeps_and_counts(lines)
    assert failures == []
    assert len(sweeps) == 24 and all(line.endswith("ok") for line in sweeps)
    # 12 references at most (2 edges, 2 values, 3 CLK slews), and 2 to COUNT + 1 samples a point
    (probes,) = {int(line.split()[-2]) for line in counts}
    assert counts[0].startswith("rhc_detff_1") and counts[-1].startswith("total")
    assert 24 * 2 <= probes <= 12 + 24 * (COUNT + 1)


def test_library_with_one_corner_point_wrong_fails_there_alone(tmp_path):
    # the middle points and the other corners of both tables agree
    lines = []
    failures = check(["rhc_detff_1"], [TT], library_folder(tmp_path, "corners"), {"rhc_detff_1": SCHEMATIC},
                     groups=["setup_falling"], workers=WORKERS, run_root=tmp_path / "run", report=lines.append)
    assert len(failures) == 2, failures
    assert "setup_falling rise_constraint at D 1 ns, CLK 1 ns: the sweep never crosses" in failures[0]
    assert "setup_falling fall_constraint at D 0.03 ns, CLK 0.03 ns: the sweep fails already at its start" \
        in failures[1]
    sweeps, _ = sweeps_and_counts(lines)
    assert len(sweeps) == 4 and all(line.endswith("ok") for line in sweeps)


def test_library_with_one_edge_setup_swapped_for_the_other_fails(tmp_path):
    failures = check(["rhc_detff_1"], [TT], library_folder(tmp_path, "swapped"), {"rhc_detff_1": SCHEMATIC},
                     groups=["setup_rising", "setup_falling"], workers=WORKERS, run_root=tmp_path / "run")
    assert failures
    assert all("setup_" in line for line in failures)
    assert any("fall_constraint" in line for line in failures)


# the clock gate: where GCLK must hold, the crossing is where its excursion reaches 10 % of VDD
HOLD_LIMIT = 0.33


def test_hold_crossing_is_interpolated_on_the_excursion():
    # 0.23 V at 0.100 ns and 0.43 V at 0.098 ns: 0.33 V is reached halfway
    samples = [Sample(0.102, True, None, 0.05), Sample(0.100, True, None, 0.23),
               Sample(0.098, False, None, 0.43), Sample(0.096, False, None, 3.3)]
    assert hold_crossing(samples, HOLD_LIMIT, "case") == pytest.approx(0.099)


def test_hold_crossing_on_the_limit_belongs_to_the_passing_side():
    samples = [Sample(0.100, True, None, 0.33), Sample(0.098, False, None, 3.3)]
    assert hold_crossing(samples, HOLD_LIMIT, "case") == pytest.approx(0.100)


def test_hold_sweep_that_never_crosses_lies_below_the_sweep():
    assert hold_crossing([Sample(0.1 - 0.002 * k, True, None, 0.01) for k in range(13)], HOLD_LIMIT, "case") is None


@pytest.mark.parametrize("samples, message", [
    ([Sample(0.100, False, None, 3.3), Sample(0.098, False, None, 3.3)], "fails already at its start"),
    ([Sample(0.100, True, None, 0.1), Sample(0.098, False, None, 3.3), Sample(0.096, True, None, 0.1)],
     "passes again"),
    ([Sample(0.100, True, None, 0.1), Sample(0.098, False, None, None)], "do not bracket"),
    ([], "no samples"),
])
def test_hold_sweep_that_cannot_be_read_fails(samples, message):
    with pytest.raises(CheckError, match=message):
        hold_crossing(samples, HOLD_LIMIT, "case")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_gate_takes_the_larger_crossing_of_its_states(order):
    values = [0.266, 0.567]
    assert larger_crossing({state: values[state] for state in order}, "case") == 0.567


def test_state_whose_sweep_all_passed_gives_way():
    assert larger_crossing({0: None, 1: -0.12}, "case") == -0.12


def test_gate_sweep_that_crosses_from_no_state_fails():
    with pytest.raises(CheckError, match="never crosses from any internal state"):
        larger_crossing({0: None, 1: None}, "case")


def test_gate_tables_are_read_on_en():
    entries, problems = read_entries(CASES / "gate_clean.lib", "rhc_detcg_1")
    assert problems == [] and len(entries) == 24
    assert {(entry.data_slew, entry.clock_slew) for entry in entries} == {(0.03, 0.03), (0.3, 0.3), (1, 1)}


# the sweeps of the gate through ngspice, from both internal states
@pytest.fixture(scope="module")
def gate_clean(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lib") / "gate"
    folder.mkdir()
    shutil.copy(CASES / "gate_clean.lib", folder / "rhc__tt_025C_3v30.lib")
    lines = []
    failures = check(["rhc_detcg_1"], [TT], folder, {"rhc_detcg_1": GATE_SCHEMATIC},
                     groups=["setup_rising", "hold_rising"], workers=WORKERS,
                     run_root=tmp_path_factory.mktemp("run"), report=lines.append)
    return failures, lines


def test_gate_library_agrees_with_its_sweeps(gate_clean):
    # setup_rising holds EN rising (GCLK toggles) and EN falling (GCLK holds); hold_rising holds EN
    # falling after the edge (toggles) and EN rising after it (holds, DR24).
    failures, lines = gate_clean
    sweeps, _ = sweeps_and_counts(lines)
    assert failures == []
    assert len(sweeps) == 12 and all(line.endswith(")") and " ok (" in line for line in sweeps), sweeps


def test_gate_library_with_a_must_hold_value_swapped_for_a_must_toggle_one_fails(tmp_path):
    failures = check(["rhc_detcg_1"], [TT], library_folder(tmp_path, "gate_swapped"),
                     {"rhc_detcg_1": GATE_SCHEMATIC}, groups=["setup_rising"], workers=WORKERS,
                     run_root=tmp_path / "run")
    assert len(failures) == 6, failures
    assert sum("rise_constraint" in line for line in failures) == 3
    assert sum("fall_constraint" in line for line in failures) == 3
