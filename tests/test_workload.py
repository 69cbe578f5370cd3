import importlib.util

import pytest

from ratehalfclock import ROOT
from ratehalfclock.study import workload
from ratehalfclock.study.workload import PATTERN, Workload, WorkloadError, count, largest_tcq, read_waveform

CASES = ROOT / "tests" / "cases" / "workload"
VDD = 3.0
WINDOW = 1.0
DETFF = Workload(PATTERN, 2, 10.0, ("rise", "fall"))
DFF = Workload(PATTERN, 2, 10.0, ("rise",))


def judged(name, work=DETFF, vdd=VDD, window=WINDOW):
    return count(read_waveform(CASES / name), work, vdd, window)


def generator():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_cases_match_their_generator():
    for name, text in generator().cases().items():
        assert (CASES / name).read_text() == text, name


# clean flip-flops
def test_clean_detff_has_no_errors():
    result = judged("clean.txt")
    assert (result.errors, result.wrong_bits, result.stray) == (0, [], [])


def test_clean_dff_on_rising_edges_has_no_errors():
    result = judged("dff_clean.txt", DFF)
    assert result.errors == 0
    assert set(result.tcq) == {"rise"}
    assert result.tcq["rise"] == pytest.approx(0.70e-9, abs=1e-13)


def test_clean_dff_with_d_in_the_clk_high_phase_has_no_errors():
    assert judged("dff_high_clean.txt", DFF).errors == 0


# DR19 for the DFF: a latch open while CLK is high, 0.6 ns from CLK or D to Q
def test_latch_escapes_when_d_moves_with_the_clk_fall():
    assert judged("dff_latch_mid.txt", DFF).errors == 0


def test_latch_counts_errors_when_d_moves_in_the_clk_high_phase():
    result = judged("dff_latch.txt", DFF)
    # D changes 8 times in each pattern, and each change is a stray Q crossing 3.1 ns after a rise
    # and a bit that Q does not keep until the next rise
    assert [round(t * 1e9, 1) for t in result.stray[:3]] == [43.1, 53.1, 63.1]
    assert result.wrong_bits[:3] == [3, 4, 5]
    assert (len(result.stray), len(result.wrong_bits), result.errors) == (16, 16, 32)


def test_dff_judged_on_both_edges_fails():
    with pytest.raises(WorkloadError, match="65 capturing CLK edges, the workload needs 33"):
        judged("dff_clean.txt", DETFF)


# the largest clock-to-Q of each edge, the largest first and last
@pytest.mark.parametrize("name, rise, fall", [
    # rising(k) grows with k: the last toggle of each edge (k = 28 rise, k = 27 fall)
    ("clean.txt", 0.60 + 0.005 * 28, 0.50 + 0.005 * 27),
    # falling(k) shrinks with k: the first toggle (k = 0 rise, from the power-up low; k = 5 fall)
    ("clean_falling.txt", 0.60 + 0.005 * 32, 0.50 + 0.005 * 27),
])
def test_largest_clock_to_q_of_each_edge(name, rise, fall):
    result = judged(name)
    assert result.errors == 0
    assert result.tcq["rise"] == pytest.approx(rise * 1e-9, abs=1e-13)
    assert result.tcq["fall"] == pytest.approx(fall * 1e-9, abs=1e-13)


# DR19: a latch open while CLK is high, right at every edge plus the window
def test_latch_counts_errors():
    result = judged("latch.txt")
    # per pattern, rising edges 4, 6, 8 and 10 see D change in the high phase
    assert result.wrong_bits == [4, 6, 8, 10, 20, 22, 24, 26]
    assert len(result.stray) == 8
    assert result.errors == 16


def test_latch_escapes_a_sample_after_each_edge_alone():
    wave = read_waveform(CASES / "latch.txt")
    result = judged("latch.txt")
    settled = [int(wave.level("v(q)", t + WINDOW * 1e-9) > VDD / 2) for t, _ in result.edges[:-1]]
    assert settled == [DETFF.bit(k) for k in range(DETFF.bits)]


# the window's edge
def test_q_late_just_inside_the_window_passes():
    assert judged("late_inside.txt").errors == 0


def test_q_late_just_past_the_window_counts():
    result = judged("late_past.txt")
    assert result.wrong_bits == [12]
    assert [round(t * 1e9, 3) for t in result.stray] == [131.01]
    assert result.errors == 2


def test_stray_crossings_count():
    result = judged("stray.txt")
    assert result.wrong_bits == []
    assert [round(t * 1e9, 2) for t in result.stray] == [17.85, 18.15]
    assert result.errors == 2


# bench sanity, just inside and just past
@pytest.mark.parametrize("bit_ns, passes", [(11.0, True), (11.2, False), (9.1, True), (9.0, False)])
def test_edge_spacing_against_the_bit_time(bit_ns, passes):
    work = Workload(PATTERN, 2, bit_ns, ("rise", "fall"))
    if passes:
        assert judged("clean.txt", work).errors == 0
    else:
        with pytest.raises(WorkloadError, match="apart, the bit time is"):
            judged("clean.txt", work)


@pytest.mark.parametrize("vdd, passes", [(3.3, True), (3.34, False)])
def test_clock_must_reach_the_rails(vdd, passes):
    if passes:
        judged("clean.txt", vdd=vdd)
    else:
        with pytest.raises(WorkloadError, match="not rail to rail"):
            judged("clean.txt", vdd=vdd)


def test_window_wider_than_a_bit_fails():
    with pytest.raises(WorkloadError, match="does not fit"):
        judged("clean.txt", window=10.0)


def test_data_that_is_not_the_pattern_fails():
    work = Workload("1111010110010001", 2, 10.0, ("rise", "fall"))
    with pytest.raises(WorkloadError, match="D is 0 at capturing edge 15"):
        judged("clean.txt", work)


def test_too_few_repeats_for_the_waveform_fails():
    with pytest.raises(WorkloadError, match="33 capturing CLK edges, the workload needs 49"):
        judged("clean.txt", Workload(PATTERN, 3, 10.0, ("rise", "fall")))


# broken waveforms
def test_missing_waveform_fails(tmp_path):
    with pytest.raises(WorkloadError, match="no such file"):
        read_waveform(tmp_path / "workload.txt")


def test_garbled_line_fails():
    with pytest.raises(WorkloadError, match="line 61: unreadable line"):
        read_waveform(CASES / "garbled.txt")


def test_short_line_fails():
    with pytest.raises(WorkloadError, match="line 61: 4 values, the header names 5"):
        read_waveform(CASES / "short_line.txt")


def test_truncated_waveform_fails():
    with pytest.raises(WorkloadError, match="20 capturing CLK edges, the workload needs 33"):
        judged("truncated.txt")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "workload.txt"
    path.write_text((CASES / "clean.txt").read_text().replace("v(q)", "v(x)"))
    with pytest.raises(WorkloadError, match="no column v\\(q\\)"):
        read_waveform(path)


def test_time_that_does_not_rise_fails(tmp_path):
    lines = (CASES / "clean.txt").read_text().splitlines(keepends=True)
    path = tmp_path / "workload.txt"
    path.write_text("".join(lines[:10] + [lines[8]] + lines[10:]))
    with pytest.raises(WorkloadError, match="line 11: time .* does not rise"):
        read_waveform(path)


@pytest.mark.parametrize("text", ["", "# a comment only\n", " time v(clk) v(d) v(q)\n 0 0 0 0\n"])
def test_waveform_without_points_fails(tmp_path, text):
    path = tmp_path / "workload.txt"
    path.write_text(text)
    with pytest.raises(WorkloadError):
        read_waveform(path)


# the workload itself
@pytest.mark.parametrize("pattern, repeats, bit_ns, edges", [
    ("", 2, 10.0, ("rise",)), ("1102", 2, 10.0, ("rise",)), (PATTERN, 0, 10.0, ("rise",)),
    (PATTERN, 2, 0.0, ("rise",)), (PATTERN, 2, 10.0, ()), (PATTERN, 2, 10.0, ("rise", "rise")),
    (PATTERN, 2, 10.0, ("both",)),
])
def test_bad_workload_fails(pattern, repeats, bit_ns, edges):
    with pytest.raises(WorkloadError):
        Workload(pattern, repeats, bit_ns, edges)


# the window from Liberty
LIB = CASES / "detff.lib"


def liberty_copy(tmp_path, *edits):
    text = LIB.read_text()
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = tmp_path / "copy.lib"
    path.write_text(text)
    return path


def test_window_is_the_largest_clock_to_q_at_the_load():
    # falling_edge cell_fall at the largest slew: 1.0 + (21 - 10) / (30 - 10) * (1.2 - 1.0)
    assert largest_tcq(LIB, "rhc_detff_1", ("rise", "fall"), 21) == pytest.approx(1.11)


def test_window_with_the_largest_in_the_first_arc(tmp_path):
    path = liberty_copy(tmp_path, ('"0.71, 0.8, 0.9, 1.3"', '"0.71, 1.6, 1.8, 2.3"'))
    assert largest_tcq(path, "rhc_detff_1", ("rise", "fall"), 21) == pytest.approx(1.6 + 0.55 * 0.2)


def test_window_of_a_rising_edge_cell_reads_only_rising_edge():
    # rising_edge cell_rise at the largest slew: 0.8 + 0.55 * (0.9 - 0.8)
    assert largest_tcq(LIB, "rhc_detff_1", ("rise",), 21) == pytest.approx(0.855)


@pytest.mark.parametrize("load, passes", [(100, True), (100.5, False), (1, True), (0.9, False)])
def test_window_load_just_past_the_index_fails(load, passes):
    if passes:
        largest_tcq(LIB, "rhc_detff_1", ("rise", "fall"), load)
    else:
        with pytest.raises(WorkloadError, match="outside the index"):
            largest_tcq(LIB, "rhc_detff_1", ("rise", "fall"), load)


def test_window_of_swapped_table_axes(tmp_path):
    path = liberty_copy(tmp_path, ("variable_1 : input_net_transition;", "variable_1 : x;"))
    with pytest.raises(WorkloadError, match="not slew and load"):
        largest_tcq(path, "rhc_detff_1", ("rise",), 21)


@pytest.mark.parametrize("edits, message", [
    ((("timing_type : falling_edge;", "timing_type : rising_edge;"),), "2 rising_edge timing groups"),
    ((("timing_type : falling_edge;", "timing_type : combinational;"),), "0 falling_edge timing groups"),
    ((("cell (rhc_detff_1)", "cell (rhc_other_1)"),), "0 cells named rhc_detff_1"),
    ((("cell_fall (delay_1)", "fall_transition (delay_1)"),), "cell_fall: 0 tables"),
    ((('time_unit : "1ns";', 'time_unit : "1ps";'),), "units"),
    ((("0.71, 0.8", "0.71, x"),), "unreadable table"),
    ((("cell (rhc_detff_1) {", "cell (rhc_detff_1) {{"),), "copy.lib"),
])
def test_broken_liberty_fails(tmp_path, edits, message):
    with pytest.raises(WorkloadError, match=message):
        largest_tcq(liberty_copy(tmp_path, *edits), "rhc_detff_1", ("rise", "fall"), 21)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(WorkloadError, match="no such file"):
        largest_tcq(tmp_path / "none.lib", "rhc_detff_1", ("rise",), 21)


def test_post_reads_the_built_liberty_of_its_corner(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3")
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    assert workload.main(["--cell", "rhc_detff_1", "--edges", "rise", "--bit-ns", "10", "--repeats", "2"]) == 1
    assert capsys.readouterr().err == "workload: build/lib/rhc__nokit.lib: no such file\n"


# the post script
def post(monkeypatch, capsys, tmp_path, data):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "workload.txt").write_text((CASES / data).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "3")
    code = workload.main(["--cell", "rhc_detff_1", "--edges", "rise,fall", "--bit-ns", "10",
                          "--repeats", "2", "--liberty", str(LIB)])
    return code, capsys.readouterr()


def test_post_prints_errors_and_clock_to_q(monkeypatch, capsys, tmp_path):
    code, out = post(monkeypatch, capsys, tmp_path, "clean.txt")
    assert code == 0, out.err
    lines = out.out.splitlines()
    assert "errors = 0" in lines
    assert f"tcq_rise_edge = {0.60 + 0.005 * 28:.4f}" in lines
    assert f"tcq_fall_edge = {0.50 + 0.005 * 27:.4f}" in lines


def test_post_on_a_latch_prints_errors(monkeypatch, capsys, tmp_path):
    code, out = post(monkeypatch, capsys, tmp_path, "latch.txt")
    assert code == 0, out.err
    assert "errors = 16" in out.out.splitlines()


def test_post_on_a_truncated_waveform_exits_with_an_error(monkeypatch, capsys, tmp_path):
    code, out = post(monkeypatch, capsys, tmp_path, "truncated.txt")
    assert code == 1
    assert "errors" not in out.out
    assert "capturing CLK edges" in out.err


def test_post_without_a_corner_fails(monkeypatch, capsys, tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    code = workload.main(["--cell", "rhc_detff_1", "--edges", "rise", "--bit-ns", "10", "--repeats", "2",
                          "--vdd", "3"])
    assert code == 1
    assert "SIGNOFF_CORNER is not set" in capsys.readouterr().err


def test_post_with_a_garbled_supply_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "3 V")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = workload.main(["--cell", "rhc_detff_1", "--edges", "rise", "--bit-ns", "10", "--repeats", "2",
                          "--liberty", str(LIB)])
    assert code == 1
    assert "not a number" in capsys.readouterr().err


# the benches
def deck(name):
    lines = [line for line in (ROOT / "benches" / name).read_text().splitlines()
             if line.strip() and not line.startswith("*")]
    return {line.split()[0]: line for line in lines}


def test_dff_bench_runs_the_detff_workload_at_twice_the_clock():
    detff, dff = deck("workload_detff.sp"), deck("workload_dff.sp")
    assert detff["vclk"].endswith("PULSE(0 {vdd} 9.95n 0.1n 0.1n 9.9n 20n)")
    assert dff["vclk"].endswith("PULSE(0 {vdd} 9.95n 0.1n 0.1n 4.9n 10n)")
    for key in ("vsupply", "vdut", "xclkbuf", "vdata", "xdbuf", "cload", "tran", "wrdata"):
        assert dff[key] == detff[key], key
    # the same data source, moved from the middle of the bit to the middle of the CLK-high phase
    assert detff["+"].endswith(" td=4.95n")
    assert dff["+"] == detff["+"].replace(" td=4.95n", " td=2.45n")
    assert dff["xdut"] == "xdut d clk q 0 0 vpwr_dut vpwr_dut rhc_dff_1"
    # the slave latch, opaque while CLK is low, holds 1, so Q starts low as in the DETFF's bench
    assert dff[".ic"] == ".ic v(xdut.store_s)={vdd}"
