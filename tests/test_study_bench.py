import importlib.util
from dataclasses import replace

import pytest

from ratehalfclock import ROOT
from ratehalfclock.library import LIBRARY
from ratehalfclock.study import StudyError, bench, netlist
from ratehalfclock.study.bench import Circuit, Clocking
from ratehalfclock.study.workload import read_waveform

CASES = ROOT / "tests" / "cases" / "study"
VDD = 3.3
DETFF = Clocking(("rise", "fall"))
DFF = Clocking(("rise",))
PROBES = {("rhc_detff_1", "CLK"): "v(clk)", ("rhc_detff_1", "D"): "v(d)",
          ("rhc_detff_1", "clkn"): "v(xcell0.clkn)", ("rhc_detff_1", "mux"): "v(xcell0.mux)",
          ("rhc_buf_4", "X"): "v(clktree)", ("rhc_buf_4", "mid"): "v(xclock.mid)"}
WRITTEN = {("rhc_detff_1", "store_hi"): "v(xcell0.store_hi)", ("rhc_detff_1", "store_lo"): "v(xcell0.store_lo)"}


def generator():
    spec = importlib.util.spec_from_file_location("make_study_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_cases_match_their_generator():
    for name, text in generator().cases().items():
        assert (CASES / name).read_text() == text, name


# timeline
def test_dual_edge_clock_captures_on_every_edge_at_half_the_rate():
    assert DETFF.period_ns == 20.0
    assert DETFF.capturing(3) == [(10.0, "rise"), (20.0, "fall"), (30.0, "rise")]
    assert DETFF.clock_edges(28.0, 50.0) == [(30.0, "rise"), (40.0, "fall")]
    assert DETFF.source() == "PULSE(0 {vdd} 9.95n 0.1n 0.1n 9.9n 20n)"


def test_single_edge_clock_runs_at_the_data_rate():
    assert DFF.period_ns == 10.0
    assert DFF.capturing(3) == [(10.0, "rise"), (20.0, "rise"), (30.0, "rise")]
    assert DFF.clock_edges(28.0, 40.0) == [(30.0, "rise"), (35.0, "fall")]
    assert DFF.source() == "PULSE(0 {vdd} 9.95n 0.1n 0.1n 4.9n 10n)"


@pytest.mark.parametrize("edges", [(), ("rise", "rise"), ("both",)])
def test_bad_capturing_edges_fail(edges):
    with pytest.raises(StudyError):
        Clocking(edges)


def test_window_is_one_pattern_after_two_bits():
    assert bench.window_ns() == (28.0, 188.0)
    assert bench.stop_ns() == 192.0
    assert bench.expected_rises(DETFF) == bench.expected_rises(DFF) == 4
    assert bench.expected_data_edges() == {"rise": 4, "fall": 4}
    assert bench.expected_data_edges("10") == {"rise": 8, "fall": 8}


def test_data_source_changes_in_the_middle_of_each_bit():
    words = bench.data_source()[4:-1].split()
    points = list(zip(words[::2], words[1::2]))
    # the pattern's last bit (0) until bit 0 (1) takes over at 5 ns; bit 4 is the first 0
    assert points[:5] == [("0", "0"), ("4.95n", "0"), ("5.05n", "{vdd}"), ("44.95n", "{vdd}"), ("45.05n", "0")]


# the circuit
@pytest.fixture(scope="module")
def circuit():
    names = ("rhc_detff_1", bench.CLOCK_BUFFER, bench.DATA_BUFFER)
    paths = {name: ROOT / "cells" / f"{name}.spice" for name in names}
    return Circuit(LIBRARY["rhc_detff_1"], paths, {name: netlist.read(path, name) for name, path in paths.items()})


def test_held_bench_has_sixteen_copies_on_one_buffer(circuit):
    lines = circuit.body("tt_025C_3v30", "held_1")
    cells = [line for line in lines if line.startswith("xcell")]
    assert len(cells) == 16
    assert cells[0] == "xcell0 d clk q 0 0 vcells vcells rhc_detff_1"
    assert cells[15] == "xcell15 d clktree q_15 0 0 vcells vcells rhc_detff_1"
    assert "xclock clk_ideal clktree 0 0 vbuffer vbuffer rhc_buf_4" in lines
    assert "vpin clktree clk 0" in lines
    assert "vdata d 0 {vdd}" in lines
    assert sum(1 for line in lines if line.startswith("cload") and line.endswith(" 0 21f")) == 16
    assert not any(line.startswith("xdrive") for line in lines)


def test_pattern_bench_drives_each_d_through_its_own_buffer(circuit):
    lines = circuit.body("ss_100C_3v00", "pattern")
    drivers = [line for line in lines if line.startswith("xdrive")]
    assert len(drivers) == 16
    assert drivers[1] == "xdrive1 d_ideal d_1 0 0 vdrivers vdrivers rhc_buf_1"
    assert "vdrivers vdrivers 0 {vdd}" in lines
    assert ".temp 100" in lines and ".param vdd=3" in lines


def test_only_the_pattern_run_writes_the_drivers_current(circuit):
    assert bench.DRIVER_CURRENT in circuit.job("tt_025C_3v30", "pattern").points[0].commands[-1].split()
    assert bench.DRIVER_CURRENT not in circuit.job("tt_025C_3v30", "held_1").points[0].commands[-1].split()


def test_job_writes_every_probe(circuit):
    job = circuit.job("tt_025C_3v30", "held_0")
    assert job.key == "rhc_detff_1_tt_025C_3v30_held_0"
    written = job.points[0].commands[-1].split()
    assert written[:2] == ["wrdata", bench.WAVEFORM]
    assert set(circuit.probes().values()) | set(bench.CURRENTS.values()) <= set(written)
    assert job.points[0].analysis == "tran 0.1n 192n"


def test_unknown_case_fails(circuit):
    with pytest.raises(StudyError, match="unknown case"):
        circuit.body("tt_025C_3v30", "held_2")


def test_d_writes_both_latches_through_their_transmission_gates(circuit):
    assert circuit.written() == WRITTEN


def test_d_that_reaches_no_node_through_a_channel_writes_its_own_net(circuit):
    # the transmission gates' channels moved to ground, so D is left on nothing but its port
    sub = circuit.subcircuits["rhc_detff_1"]
    grounded = [replace(device, drain="VGND", source="VGND") if "D" in (device.drain, device.source) else device
                for device in sub.devices]
    subcircuits = dict(circuit.subcircuits, rhc_detff_1=replace(sub, devices=grounded))
    assert Circuit(circuit.info, circuit.netlists, subcircuits).written() == {("rhc_detff_1", "D"): "v(d)"}


def test_cell_with_a_port_the_bench_does_not_drive_fails(circuit, tmp_path):
    path = tmp_path / "rhc_detff_1.spice"
    path.write_text((ROOT / "cells" / "rhc_detff_1.spice").read_text().replace("D CLK Q VGND", "D CLK Q SE VGND"))
    paths = dict(circuit.netlists, rhc_detff_1=path)
    other = Circuit(circuit.info, paths, dict(circuit.subcircuits, rhc_detff_1=netlist.read(path, "rhc_detff_1")))
    with pytest.raises(StudyError, match="port SE"):
        other.probes()


# energy arithmetic on the hand-made waveforms
def test_integral_of_a_triangle_is_interpolated_at_the_window():
    wave = read_waveform(CASES / "held.txt", ["i(vcells)"])
    # the pulse of the edge at 30 ns runs from 30 to 30.2 ns and peaks at -2 mA
    assert bench.integral(wave, "i(vcells)", 30e-9, 30.2e-9) == pytest.approx(-2e-13)
    assert bench.integral(wave, "i(vcells)", 30.1e-9, 31e-9) == pytest.approx(-1e-13)
    with pytest.raises(StudyError, match="covers"):
        bench.integral(wave, "i(vcells)", 100e-9, 193e-9)


def test_held_run_energy_pin_charge_and_rates():
    found = bench.held_figures(CASES / "held.txt", DETFF, VDD, 1, PROBES)
    # 10 uA for 160 ns, and 16 edges of 0.2 pC, at 3.3 V; 16 copies and 16 bits share them
    assert bench.per_bit(found["energy_buffer"]) == pytest.approx(3.3 * 10e-6 * 160e-9 / 256)
    assert bench.per_bit(found["energy_cells"]) == pytest.approx(3.3 * 16 * 0.2e-12 / 256)
    assert found["pin_capacitance"] == pytest.approx({"rise": 3e-15, "fall": 2.5e-15})
    assert found["rates"] == {("rhc_detff_1", "CLK"): 1.0, ("rhc_detff_1", "D"): 0.0,
                              ("rhc_detff_1", "clkn"): 1.0, ("rhc_detff_1", "mux"): 0.0,
                              ("rhc_buf_4", "X"): 1.0, ("rhc_buf_4", "mid"): 1.0}


def test_held_run_with_q_at_the_other_level_fails():
    with pytest.raises(StudyError, match="Q of copy 0 is at 3.300 V at 28.0 ns with D held at 0"):
        bench.held_figures(CASES / "held.txt", DETFF, VDD, 0, PROBES)


def test_held_run_without_the_cells_supply_current_fails():
    with pytest.raises(StudyError, match=r"no column i\(vcells\)"):
        bench.held_figures(CASES / "no_supply.txt", DETFF, VDD, 1, PROBES)


def test_garbled_held_run_fails():
    with pytest.raises(StudyError, match="line 81: unreadable line"):
        bench.held_figures(CASES / "garbled.txt", DETFF, VDD, 1, PROBES)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(StudyError, match="no such file"):
        bench.held_figures(tmp_path / "wave.txt", DETFF, VDD, 1, PROBES)


def test_pin_that_draws_no_charge_fails(tmp_path):
    path = tmp_path / "held.txt"
    lines = (CASES / "held.txt").read_text().splitlines(keepends=True)
    head = lines[1].split().index("i(vpin)")
    rows = []
    for line in lines[2:]:
        words = line.split()
        words[head] = "0"
        rows.append(" " + " ".join(words) + "\n")
    path.write_text("".join(lines[:2] + rows))
    with pytest.raises(StudyError, match="draws no charge over the rise at 30 ns"):
        bench.held_figures(path, DETFF, VDD, 1, PROBES)


@pytest.mark.parametrize("first, second", [(3e-15, 2e-15), (2e-15, 3e-15)])
def test_larger_pin_capacitance_of_the_two_levels_in_either_order(first, second):
    pin = {0: {"rise": first, "fall": second}, 1: {"rise": second, "fall": first}}
    assert bench.larger_capacitance(pin) == {"rise": 3e-15, "fall": 3e-15}


def test_pattern_run_energy_slews_and_clock_to_q():
    found = bench.pattern_figures(CASES / "pattern.txt", DETFF, VDD, 1.0, WRITTEN)
    assert bench.per_bit(found["energy_cells"]) == pytest.approx(3.3 * 30e-6 * 160e-9 / 256)
    # the drivers draw 0.7 pC at each of 8 writes and 0.1 pC at each of 4 D falls
    assert bench.per_bit(found["energy_drivers"]) == pytest.approx(3.3 * (8 * 0.7e-12 + 4 * 0.1e-12) / 256)
    assert found["data_edges"] == {"rise": 4, "fall": 4}
    assert found["writes"] == {("rhc_detff_1", "store_hi"): 4, ("rhc_detff_1", "store_lo"): 4}
    assert found["q_rises"] == 4
    # 16 copies, 4 rises of 21 fF each at 3.3 V
    assert bench.per_bit(bench.load_energy(4, VDD)) == pytest.approx(16 * 4 * 21e-15 * 3.3 ** 2 / 256)
    assert found["clock_slew"] == pytest.approx({"rise": 0.15e-9, "fall": 0.12e-9})
    assert found["data_slew"] == pytest.approx({"rise": 0.3e-9, "fall": 0.12e-9})
    assert found["clock_to_q"] == pytest.approx({("rise", "rise"): 0.5e-9, ("rise", "fall"): 0.45e-9,
                                                 ("fall", "rise"): 0.55e-9, ("fall", "fall"): 0.4e-9})


@pytest.mark.parametrize("name, clocking, window, message", [
    ("pattern.txt", DETFF, 0.5, "misses the pattern"),
    ("pattern.txt", DFF, 1.0, "capturing CLK edges"),
    ("no_drivers.txt", DETFF, 1.0, r"no column i\(vdrivers\)"),
    # a pulse on D between two capturing edges, which the workload count does not see
    ("pattern_glitch.txt", DETFF, 1.0, "D of copy 0 rises 5 and falls 5 times in the window, the pattern needs 4"),
])
def test_broken_pattern_run_fails(name, clocking, window, message):
    with pytest.raises(StudyError, match=message):
        bench.pattern_figures(CASES / name, clocking, VDD, window, WRITTEN)


def test_pattern_run_without_a_written_net_fails():
    with pytest.raises(StudyError, match=r"no column v\(xcell0.mux\)"):
        bench.pattern_figures(CASES / "pattern.txt", DETFF, VDD, 1.0, {("rhc_detff_1", "mux"): "v(xcell0.mux)"})


def test_slews_need_both_senses_in_the_window():
    wave = read_waveform(CASES / "pattern.txt", ["v(clk)"])
    with pytest.raises(StudyError, match="no fall in the window"):
        bench.slews(wave, "v(clk)", VDD, 29e-9, 31e-9)
