import importlib.util
import math
import shutil

import pytest

from ratehalfclock import ROOT, spice
from ratehalfclock.liberty_reader import read_library
from ratehalfclock.study import StudyError, gate, netlist, report
from ratehalfclock.study import __main__ as study
from ratehalfclock.study.estimate import Check
from ratehalfclock.study.gate import GateCircuit, GateEntry, delta_limits, hand_energy, run_figures

CASES = ROOT / "tests" / "cases" / "study"
TT = "tt_025C_3v30"
VDD = 3.3
PROBES = {"EN": "v(en)", "CLK": "v(clk)", "GCLK": "v(gclk)", "clkn": "v(xgate.clkn)"}


def generator():
    spec = importlib.util.spec_from_file_location("make_gate_cases", CASES / "make_gate_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_cases_match_their_generator():
    for name, text in generator().cases().items():
        assert (CASES / name).read_text() == text, name


def case_circuit():
    path = CASES / "gate.spice"
    subcircuits = {name: netlist.read(path, name) for name in ("rhc_detcg_1", "rhc_detff_1")}
    return GateCircuit("rhc_detcg_1", {name: path for name in subcircuits}, subcircuits)


# the bench
@pytest.fixture(scope="module")
def schematic():
    names = ("rhc_detcg_1", "rhc_buf_4", "rhc_buf_1", "rhc_detff_1")
    paths = {name: ROOT / "cells" / f"{name}.spice" for name in names}
    return GateCircuit("rhc_detcg_1", paths, {name: netlist.read(path, name) for name, path in paths.items()})


def test_gate_bench_drives_sixteen_clock_pins_through_a_zero_volt_source(schematic):
    body = schematic.body(TT, "high")
    assert "xgate en clk gclk 0 0 vgate vgate rhc_detcg_1" in body
    assert "vpin gclk gtree 0" in body
    loads = [line for line in body if line.startswith("xload")]
    assert len(loads) == 16
    assert loads[0] == "xload0 0 gtree q_0 0 0 vloads vloads rhc_detff_1"
    assert "xclock clk_ideal clk 0 0 vbuffer vbuffer rhc_buf_4" in body
    assert "xenable en_ideal en 0 0 vdrivers vdrivers rhc_buf_1" in body


@pytest.mark.parametrize("phase, rising", [("high", "74.95n 0 75.05n"), ("low", "84.95n 0 85.05n")])
def test_en_rises_in_the_middle_of_the_phase(schematic, phase, rising):
    line = next(line for line in schematic.body(TT, phase) if line.startswith("ven "))
    assert line == f"ven en_ideal 0 PWL(0 0 {rising} {{vdd}})"


def test_gate_and_loads_start_from_the_power_up_state(schematic):
    body = schematic.body(TT, "low")
    assert ".ic v(xgate.store_hi)=0" in body
    assert ".ic v(xload15.store_hi)=0" in body
    assert "vclk clk_ideal 0 PULSE(0 {vdd} 9.95n 0.1n 0.1n 9.9n 20n)" in body


def test_lumped_bench_has_one_capacitor_on_gclk(schematic):
    body = schematic.body(TT, "high", lumped_pf=0.048)
    assert body[-1] == "cload gtree 0 48f"
    assert not [line for line in body if line.startswith("xload") or "xload" in line]
    assert ".ic v(xgate.store_hi)=0" in body
    assert schematic.job(TT, "high", 0.048).key == f"rhc_detcg_1_{TT}_lumped_high"


@pytest.mark.parametrize("capacitance", [0.0, -0.01])
def test_lumped_load_that_is_not_positive_fails(schematic, capacitance):
    with pytest.raises(StudyError, match="a lumped load"):
        schematic.body(TT, "low", lumped_pf=capacitance)


def test_unknown_phase_fails(schematic):
    with pytest.raises(StudyError, match="unknown phase 'middle'"):
        schematic.body(TT, "middle")


def test_job_writes_the_currents_and_every_net_of_the_gate(schematic):
    job = schematic.job(TT, "high")
    assert job.key == f"rhc_detcg_1_{TT}_enable_high"
    wrdata = job.points[0].commands[-1].split()
    assert wrdata[:4] == ["wrdata", gate.WAVEFORM, "i(vgate)", "i(vpin)"]
    assert {"v(en)", "v(clk)", "v(gclk)", "v(xgate.store_hi)", "v(xgate.mux)"} <= set(wrdata)
    assert job.points[0].analysis == "tran 0.05n 190n"


def test_gate_with_a_port_the_bench_does_not_drive_fails(tmp_path):
    path = tmp_path / "gate.spice"
    path.write_text((CASES / "gate.spice").read_text().replace("EN CLK GCLK", "EN CLK GCLK SE"))
    sub = netlist.read(path, "rhc_detcg_1")
    with pytest.raises(StudyError, match="port SE is neither EN, CLK nor GCLK"):
        GateCircuit("rhc_detcg_1", {}, {"rhc_detcg_1": sub}).probes()


# one run's figures, on hand-made waveforms
@pytest.mark.parametrize("phase, latency, delays", [
    ("high", 80.2 + 0.5 - 75.3, {"RF": 0.45, "FR": 0.5}),
    ("low", 90.2 + 0.55 - 85.3, {"RR": 0.55, "FF": 0.48}),
])
def test_run_latency_and_delays(phase, latency, delays):
    found = run_figures(CASES / f"gate_{phase}.txt", phase, VDD, PROBES)
    assert found["latency"] * 1e9 == pytest.approx(latency, abs=1e-6)
    assert found["next_edge"] * 1e9 == pytest.approx(4.9, abs=1e-6)
    assert {name: value * 1e9 for name, value in found["delays"].items()} == pytest.approx(delays, abs=1e-6)


def test_run_energy_charge_slew_and_rates():
    found = run_figures(CASES / "gate_low.txt", "low", VDD, PROBES)
    # two triangles of 0.05 pC per cycle while gated, of 0.15 pC un-gated
    assert found["energy"]["gated"] == pytest.approx(2 * 0.05e-12 * VDD, rel=1e-6)
    assert found["energy"]["ungated"] == pytest.approx(2 * 0.15e-12 * VDD, rel=1e-6)
    assert found["load_charge"]["rise"] == pytest.approx(45e-15 * VDD, rel=1e-6)
    assert found["load_charge"]["fall"] == pytest.approx(45e-15 * VDD, rel=1e-6)
    assert found["clock_slew"]["rise"] == pytest.approx(0.06e-9, rel=1e-6)
    assert found["clock_slew"]["fall"] == pytest.approx(0.09e-9, rel=1e-6)
    assert found["rates"]["gated"] == {"EN": 0.0, "CLK": 1.0, "GCLK": 0.0, "clkn": 1.0}
    assert found["rates"]["ungated"] == {"EN": 0.0, "CLK": 1.0, "GCLK": 1.0, "clkn": 1.0}


@pytest.mark.parametrize("name, phase, message", [
    ("gate_high.txt", "low", "EN rises in the CLK-low phase, but the next CLK edge is a fall"),
    ("gate_gated_pulse.txt", "low", "GCLK moves at 50.050 ns, while gated"),
    ("gate_early.txt", "low", "the first GCLK edge at 87.050 ns does not follow the CLK rise at 90.200 ns"),
    ("gate_enable_twice.txt", "low", "EN crosses VDD/2 3 times"),
    ("gate_bounce.txt", "low", "GCLK crosses VDD/2 3 times after the CLK rise at 130.200 ns"),
    ("gate_truncated.txt", "low", "the waveform covers 0.0000 to 150.0000 ns"),
    ("gate_garbled.txt", "high", "line 41: unreadable line"),
])
def test_run_the_figures_cannot_rely_on_fails(name, phase, message):
    with pytest.raises(StudyError, match=message):
        run_figures(CASES / name, phase, VDD, PROBES)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(StudyError, match="no such file"):
        run_figures(tmp_path / "wave.txt", "low", VDD, PROBES)


# the second figures
def test_hand_energy_counts_the_gate_s_nets_and_the_load_at_each_gclk_rise():
    capacitance = {"clkn": 25e-15, "GCLK": 10e-15}
    rates = {"clkn": 1.0, "GCLK": 1.0}
    assert hand_energy(capacitance, 2.5e-15, rates, VDD, ["clkn", "GCLK"]) == pytest.approx(75e-15 * VDD ** 2)
    assert hand_energy(capacitance, 2.5e-15, {"clkn": 1.0, "GCLK": 0.0}, VDD, ["clkn", "GCLK"]) == pytest.approx(
        25e-15 * VDD ** 2)


def test_hand_energy_of_a_net_without_capacitance_fails():
    with pytest.raises(StudyError, match="no capacitance for net mux"):
        hand_energy({"clkn": 1e-15}, 1e-15, {"clkn": 1.0, "mux": 1.0, "GCLK": 0.0}, VDD, ["clkn", "mux"])


def test_hand_energy_where_nothing_switches_fails():
    with pytest.raises(StudyError, match="no net that the gate drives switches"):
        hand_energy({"clkn": 1e-15}, 1e-15, {"clkn": 0.0, "GCLK": 0.0}, VDD, ["clkn"])


LIBERTY = {"RR": 0.55, "FF": 0.48, "RF": 0.45, "FR": 0.5}


@pytest.mark.parametrize("order", [["RR", "FF", "RF", "FR"], ["FR", "RF", "FF", "RR"]])
def test_each_delta_s_limit_is_half_the_way_to_its_nearest_neighbour_in_either_order(order):
    found = delta_limits({name: LIBERTY[name] for name in order}, 1.05)
    assert found["RR"] == (pytest.approx(math.sqrt(0.55 / 0.5)), "FR")
    assert found["FF"] == (pytest.approx(math.sqrt(0.5 / 0.48)), "FR")
    assert found["RF"] == (pytest.approx(math.sqrt(0.48 / 0.45)), "FF")
    assert found["FR"] == (pytest.approx(math.sqrt(0.5 / 0.48)), "FF")


def test_delta_limit_where_the_neighbours_lie_far_apart():
    found = delta_limits({"RR": 1.0, "FF": 2.0, "RF": 3.0, "FR": 4.0}, 1.05)
    assert {name: limit for name, (limit, _) in found.items()} == {name: 1.05 for name in found}


@pytest.mark.parametrize("measured, passes", [(0.5 * 1.0001, True), (0.48 * 1.0001, False)])
def test_delta_taken_from_the_nearest_other_edge_fails(measured, passes):
    # Δ_FR simulated near its own 0.5 ns passes; near Δ_FF's 0.48 ns it fails
    limit, nearest = delta_limits(LIBERTY, 1.05)["FR"]
    assert nearest == "FF"
    assert Check("FR", measured, LIBERTY["FR"], limit).passed is passes


def test_liberty_delta_that_is_not_positive_fails():
    with pytest.raises(StudyError, match="Δ_RF is 0"):
        delta_limits({"RR": 0.5, "FF": 0.48, "RF": 0.0, "FR": 0.5}, 1.05)


# one corner's figures, on the hand-made runs, the made-up gate and the study's made-up Liberty
def corner(lib=CASES / "rhc__tt_025C_3v30.lib"):
    # the lumped runs read the same waveforms as the runs into the pins
    waveforms = {(load, phase): CASES / f"gate_{phase}.txt" for load in gate.LOADS for phase in gate.PHASES}
    return gate.corner_figures(case_circuit(), TT, waveforms, read_library(lib, TT))


def test_corner_figures_by_hand():
    found = corner()
    assert found["delays"] == pytest.approx({"RR": 0.55, "FF": 0.48, "RF": 0.45, "FR": 0.5}, abs=1e-6)
    assert found["entry"] == GateEntry("rhc_detcg_1", pytest.approx(0.1), pytest.approx(2 * 0.15e-12 * VDD), 60.0,
                                       pytest.approx(5.45))
    assert found["load"] == pytest.approx(45e-15)
    # the capacitor: 16 pins of the larger of 3.0 and 2.8 fF, where the made-up tables give round Δ
    assert found["liberty_load"] == pytest.approx(16 * 3e-15)
    assert found["liberty_deltas"] == pytest.approx({"RR": 0.55, "FF": 0.48, "RF": 0.45, "FR": 0.5})
    checks = found["checks"]
    for name in ("RR", "FF", "RF", "FR"):
        assert checks[f"delta_{name}"].ratio == pytest.approx(1.0, abs=1e-5)
    assert found["delta_limits"]["RR"] == (pytest.approx(math.sqrt(0.55 / 0.5)), "FR")
    # C V^2: clkn's 25 fF gated, and with GCLK's 10 fF and 16 pins of 2.5 fF un-gated
    assert found["gated_hand"] == pytest.approx(25e-15 * VDD ** 2)
    assert found["ungated_hand"]["F"] == pytest.approx(75e-15 * VDD ** 2)
    assert checks["energy_gated"].ratio == pytest.approx(2 * 0.05e-12 / (25e-15 * VDD))
    assert checks["energy_C"].ratio == pytest.approx(2 * 0.15e-12 / (75e-15 * VDD))
    assert found["load_share"]["C"] == pytest.approx(45e-15 * VDD ** 2)
    assert found["latency_hand"] == pytest.approx({"high": 5.4, "low": 5.45})
    assert all(check.passed for check in checks.values())


def test_liberty_with_swapped_rising_arcs_fails_the_delta_check(tmp_path):
    # Δ_FR's table in place of Δ_RR's and the other way round: 0.55 ns simulated against 0.5 ns
    text = (CASES / "rhc__tt_025C_3v30.lib").read_text()
    rising, falling = '"0.512, 0.602", "0.512, 0.602"', '"0.462, 0.552", "0.462, 0.552"'
    text = text.replace(rising, "RR").replace(falling, rising).replace("RR", falling)
    (tmp_path / "rhc__tt_025C_3v30.lib").write_text(text)
    found = corner(tmp_path / "rhc__tt_025C_3v30.lib")
    assert not found["checks"]["delta_RR"].passed
    assert not found["checks"]["delta_FR"].passed
    assert found["checks"]["delta_FF"].passed


# ranking
SLOW = GateEntry("rhc_slow_1", 0.150, 1.6e-12, 60.0, 6.0)
TIGHT = GateEntry("rhc_tight_1", 0.040, 1.9e-12, 70.0, 6.5)


@pytest.mark.parametrize("entries", [[SLOW, TIGHT], [TIGHT, SLOW]])
def test_gates_are_ranked_by_spread_first_in_either_order(entries):
    assert [entry.cell for entry in report.rank_gates(entries)] == ["rhc_tight_1", "rhc_slow_1"]


@pytest.mark.parametrize("first, second, winner", [
    # spreads of 40.2 and 39.8 ps both print as 40, so the lower energy wins
    (GateEntry("rhc_a_1", 0.0402, 1.5e-12, 70.0, 6.0), GateEntry("rhc_b_1", 0.0398, 1.6e-12, 60.0, 5.0), "rhc_a_1"),
    # equal spread and energy as printed: the smaller area
    (GateEntry("rhc_a_1", 0.04, 1.5e-12, 70.0, 5.0), GateEntry("rhc_b_1", 0.04, 1.5e-12, 60.0, 6.0), "rhc_b_1"),
    # equal spread, energy and area: the shorter latency
    (GateEntry("rhc_a_1", 0.04, 1.5e-12, 60.0, 5.0), GateEntry("rhc_b_1", 0.04, 1.5e-12, 60.0, 6.0), "rhc_a_1"),
])
def test_ties_in_either_order(first, second, winner):
    assert report.rank_gates([first, second])[0].cell == winner
    assert report.rank_gates([second, first])[0].cell == winner


# the study with a gate, the simulations left out
def prepared(monkeypatch, tmp_path):
    runs = tmp_path / "run"
    for load in gate.LOADS:
        for phase in gate.PHASES:
            folder = runs / f"rhc_detcg_1_{TT}_{gate.case(phase, load)}"
            folder.mkdir(parents=True)
            shutil.copy(CASES / f"gate_{phase}.txt", folder / gate.WAVEFORM)
    for name in ("rhc_detcg_1", "rhc_detff_1", "rhc_buf_4", "rhc_buf_1"):
        source = CASES / "gate.spice" if name in ("rhc_detcg_1", "rhc_detff_1") else ROOT / "cells" / f"{name}.spice"
        shutil.copy(source, tmp_path / f"{name}.spice")
    monkeypatch.setattr(study, "SCHEMATICS", tmp_path)
    monkeypatch.setattr(spice, "run_all", lambda jobs, workers, run_root: None)
    monkeypatch.setattr(study, "RUN_ROOT", runs)
    monkeypatch.setattr(study, "OUT", tmp_path / "out")
    return ["--gates", "rhc_detcg_1", "--corners", TT, "--schematic", "--lib", str(CASES)]


def test_gate_table_of_a_passing_run(monkeypatch, tmp_path, capsys):
    code = study.main(prepared(monkeypatch, tmp_path))
    out = capsys.readouterr()
    assert code == 0, out.err
    assert "pass  rhc_detcg_1 tt_025C_3v30 Δ_RR into 48.0 fF against the Liberty, Δ_FR the nearest other: " \
           "ratio 1.000, limit 1.04881" in out.out
    text = (tmp_path / "out" / "study.md").read_text()
    assert "## Clock gates" in text
    assert "## Flip-flops" not in text
    assert "| 1 | rhc_detcg_1 | 100 | 990 | 60.00 | 5450 |" in text
    assert "rhc_detcgw_1 will join this table" in text
    assert "no Δ_RF or Δ_FR" in text
    assert not (tmp_path / "out" / "clock_energy.svg").exists()


def test_gate_that_is_not_in_the_study_fails(monkeypatch, tmp_path, capsys):
    arguments = prepared(monkeypatch, tmp_path)
    arguments[1] = "rhc_detcgw_1"
    assert study.main(arguments) == 1
    assert "rhc_detcgw_1 is not a clock gate of the study" in capsys.readouterr().err


def test_gate_missing_from_the_liberty_fails_before_any_simulation(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run_all", lambda *args, **kwargs: pytest.fail("simulated"))
    text = (CASES / "rhc__tt_025C_3v30.lib").read_text().replace("cell (rhc_detcg_1)", "cell (rhc_detcg_9)")
    (tmp_path / "rhc__tt_025C_3v30.lib").write_text(text)
    with pytest.raises(StudyError, match="0 cells named rhc_detcg_1"):
        study.run([], [TT], 1, schematic=True, lib_folder=tmp_path, run_root=tmp_path, gates=["rhc_detcg_1"])
