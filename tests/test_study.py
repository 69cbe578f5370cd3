import json
import shutil

import pytest

from ratehalfclock import ROOT, spice
from ratehalfclock.library import LIBRARY
from ratehalfclock.study import StudyError, gate, report
from ratehalfclock.study import __main__ as study
from ratehalfclock.study.estimate import ENERGY_LIMIT, PIN_LIMIT, SLEW_LIMIT, TIMING_LIMIT, Check
from ratehalfclock.study.report import Entry, rank

CASES = ROOT / "tests" / "cases" / "study"
TT = "tt_025C_3v30"


# checks, just inside and just past each limit in both directions
@pytest.mark.parametrize("limit", [ENERGY_LIMIT, PIN_LIMIT, SLEW_LIMIT, TIMING_LIMIT])
@pytest.mark.parametrize("factor, passes", [(0.999, True), (1.001, False)])
def test_check_against_its_limit_in_both_directions(limit, factor, passes):
    reference = 100e-15
    assert Check("high", reference * limit * factor, reference, limit).passed is passes
    assert Check("low", reference / (limit * factor), reference, limit).passed is passes


def test_energy_window_is_1_4():
    assert ENERGY_LIMIT == 1.4
    # a clock energy halved by a bug fails even from 30 % above its C V^2 figure
    assert not Check("halved", 1.3 / 2, 1.0, ENERGY_LIMIT).passed


@pytest.mark.parametrize("measured, reference", [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0)])
def test_check_of_a_figure_that_is_not_positive_fails(measured, reference):
    with pytest.raises(StudyError, match="cannot be compared"):
        Check("zero", measured, reference, ENERGY_LIMIT).passed


# ranking
DETFF = Entry("rhc_detff_1", 152e-15, 46.9, 0.87, 0.99)
DFF = Entry("rhc_dff_1", 218e-15, 41.0, 1.23, 1.24)


@pytest.mark.parametrize("entries", [[DETFF, DFF], [DFF, DETFF]])
def test_ranking_by_clock_energy_in_either_order(entries):
    assert [entry.cell for entry in rank(entries)] == ["rhc_detff_1", "rhc_dff_1"]


def test_tie_on_clock_energy_as_printed_is_broken_by_area():
    # 152.3 and 152.4 fJ both print as 152, so the smaller area ranks first
    small = Entry("rhc_small_1", 152.4e-15, 40.0, 1.5, 1.6)
    large = Entry("rhc_large_1", 152.3e-15, 46.9, 0.8, 0.9)
    assert [entry.cell for entry in rank([small, large])] == ["rhc_small_1", "rhc_large_1"]
    assert [entry.cell for entry in rank([large, small])] == ["rhc_small_1", "rhc_large_1"]


def test_tie_on_energy_and_area_is_broken_by_clock_to_q():
    fast = Entry("rhc_fast_1", 152e-15, 40.0, 0.8, 1.6)
    slow = Entry("rhc_slow_1", 152e-15, 40.0, 0.9, 0.9)
    assert [entry.cell for entry in rank([slow, fast])] == ["rhc_fast_1", "rhc_slow_1"]
    assert [entry.cell for entry in rank([fast, slow])] == ["rhc_fast_1", "rhc_slow_1"]


def test_savings_against_the_single_edge_cell():
    assert report.savings([DETFF, DFF]) == ["rhc_detff_1 needs 30 % less clock energy per bit than rhc_dff_1"]
    worse = Entry("rhc_detff_1", 250e-15, 46.9, 0.87, 0.99)
    assert report.savings([DFF, worse]) == ["rhc_detff_1 needs 15 % more clock energy per bit than rhc_dff_1"]


# inputs of a run
def test_every_flip_flop_of_the_library_is_studied():
    # the clock gates store EN ^ IQ, so they are not among them
    assert study.flipflops() == [name for name, info in LIBRARY.items()
                                 if info.kind == "flipflop" and name not in gate.GATES]
    assert "rhc_detff_1" in study.flipflops()


@pytest.mark.parametrize("cell", ["rhc_inv_1", "rhc_nokit_1", "rhc_detcg_1"])
def test_a_cell_that_is_not_a_flip_flop_fails(cell):
    with pytest.raises(StudyError, match=f"{cell} is not a flip-flop"):
        study.circuits([cell], schematic=True)


def test_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(study, "EXTRACTED", tmp_path)
    with pytest.raises(StudyError, match="rhc_detff_1.spice: no such file"):
        study.circuits(["rhc_detff_1"], schematic=False)


def test_missing_liberty_fails_before_any_simulation(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run_all", lambda *args, **kwargs: pytest.fail("simulated"))
    with pytest.raises(StudyError, match="no such file"):
        study.run(["rhc_detff_1"], [TT], 1, schematic=True, lib_folder=tmp_path, run_root=tmp_path)


@pytest.mark.parametrize("cell", ["rhc_buf_4", "rhc_buf_1"])
def test_cell_missing_from_the_liberty_fails_before_any_simulation(monkeypatch, tmp_path, cell):
    monkeypatch.setattr(spice, "run_all", lambda *args, **kwargs: pytest.fail("simulated"))
    text = (CASES / "rhc__tt_025C_3v30.lib").read_text().replace(f"cell ({cell})", "cell (rhc_buf_9)")
    (tmp_path / "rhc__tt_025C_3v30.lib").write_text(text)
    with pytest.raises(StudyError, match=f"0 cells named {cell}"):
        study.run(["rhc_detff_1"], [TT], 1, schematic=True, lib_folder=tmp_path, run_root=tmp_path)


# whole runs on the hand-made waveforms, with the simulations left out
def prepared(monkeypatch, tmp_path, held_0="held_low.txt", pattern="pattern.txt"):
    runs = tmp_path / "run"
    for case, name in (("held_0", held_0), ("held_1", "held.txt"), ("pattern", pattern)):
        folder = runs / f"rhc_detff_1_{TT}_{case}"
        folder.mkdir(parents=True)
        shutil.copy(CASES / name, folder / "wave.txt")
    monkeypatch.setattr(spice, "run_all", lambda jobs, workers, run_root: None)
    monkeypatch.setattr(study, "RUN_ROOT", runs)
    monkeypatch.setattr(study, "OUT", tmp_path / "out")
    return ["--cells", "rhc_detff_1", "--corners", TT, "--schematic", "--lib", str(CASES)]


def test_garbled_bench_output_fails_the_report(monkeypatch, tmp_path, capsys):
    code = study.main(prepared(monkeypatch, tmp_path, held_0="garbled.txt"))
    assert code == 1
    assert "unreadable line" in capsys.readouterr().err
    assert not (tmp_path / "out" / "study.md").exists()


def test_failing_check_fails_the_study(monkeypatch, tmp_path, capsys):
    # the made-up currents are far from the made-up Liberty's energies
    code = study.main(prepared(monkeypatch, tmp_path))
    out = capsys.readouterr()
    assert code == 1
    assert "FAIL  rhc_detff_1 tt_025C_3v30 total energy" in out.out
    assert "pass  rhc_detff_1 tt_025C_3v30 D drive energy" in out.out
    assert "checks failed" in out.err
    assert (tmp_path / "out" / "study.json").exists()
    assert not (tmp_path / "out" / "study.md").exists()


def test_doubled_drive_energy_fails_its_check(monkeypatch, tmp_path, capsys):
    code = study.main(prepared(monkeypatch, tmp_path, pattern="pattern_double_drive.txt"))
    assert code == 1
    assert "FAIL  rhc_detff_1 tt_025C_3v30 D drive energy against C V^2 of the D pin" in capsys.readouterr().out


def test_report_and_chart_of_a_passing_run(monkeypatch, tmp_path, capsys):
    for name in ("ENERGY_LIMIT", "PIN_LIMIT", "SLEW_LIMIT", "TIMING_LIMIT"):
        monkeypatch.setattr(study, name, 100.0)
    code = study.main(prepared(monkeypatch, tmp_path))
    assert code == 0, capsys.readouterr().err
    text = (tmp_path / "out" / "study.md").read_text()
    assert "`python -m ratehalfclock.study --cells rhc_detff_1" in text
    assert "on the schematics" in text
    assert "Corners run: tt_025C_3v30 (tt, 3.3 V, 25 C)." in text
    # 10 uA and 16 pulses of 0.2 pC at 3.3 V over 16 copies and 16 bits: 20.6 + 41.3 fJ
    assert "| 1 | rhc_detff_1 | 61.9 | 40.00 |" in text
    # the drivers give 3.3 V times 6 pC over 16 copies and 16 bits, and the total includes it
    assert "| rhc_detff_1 | tt_025C_3v30 | 61.9 | 77.3 | 103 | 57.2 |" in text
    assert "| rhc_detff_1 | tt_025C_3v30 | 4 / 4 | 8 | 77.3 | 12 / 10 | 65.3 | 9.36 | 74.7 | 1.035 |" in text
    row = json.loads((tmp_path / "out" / "study.json").read_text())[0]
    assert row["total_includes_d_drive"] is True
    assert row["d_drive_energy_fj"] == pytest.approx(77.34375)
    assert row["d_writes"] == {"store_hi": 4, "store_lo": 4}
    chart = (tmp_path / "out" / "clock_energy.svg").read_text()
    assert chart.startswith("<svg") and ">61.9</text>" in chart
