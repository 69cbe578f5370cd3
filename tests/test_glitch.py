import importlib.util

import pytest

from conftest import spice_workers
from ratehalfclock import ROOT, spice
from ratehalfclock.char.bench import OPTIONS
from ratehalfclock.liberty_reader import CONSTRAINT_TYPES
from ratehalfclock.study import StudyError, glitch
from ratehalfclock.study.glitch import Edge, GlitchError, count, expected_levels, gate_figures
from ratehalfclock.study.workload import WorkloadError, read_waveform

CASES = ROOT / "tests" / "cases" / "glitch"
LIB = CASES / "rhc__tt_025C_3v30.lib"
CORNER = "tt_025C_3v30"
VDD = 3.0
WINDOW = 1.0


def judged(name, kind="toggle", window=WINDOW, constraints=None):
    return count(read_waveform(CASES / name, glitch.COLUMNS), kind, VDD, window, constraints)


def ns(items):
    return [(round(at * 1e9, 3), sense) for at, sense in items]


def generator():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_cases_match_their_generator():
    for name, text in generator().cases().items():
        assert (CASES / name).read_text() == text, name


# the expected GCLK levels
EDGES = [Edge(0, "rise", 1), Edge(1, "fall", 0), Edge(2, "rise", 0), Edge(3, "fall", 1), Edge(4, "rise", 1)]


def test_toggle_gate_inverts_at_every_enabled_edge():
    assert expected_levels("toggle", EDGES, 0) == [1, 1, 1, 0, 1]
    assert expected_levels("toggle", EDGES, 1) == [0, 0, 0, 1, 0]


def test_wait_gate_takes_the_new_clk_level_at_every_enabled_edge():
    # held high through the fall, it waits out nothing: the next enabled edge is a fall
    assert expected_levels("wait", EDGES, 0) == [1, 1, 1, 0, 1]
    # held low from the start state against a rising CLK: it stays low until an enabled edge
    assert expected_levels("wait", [Edge(0, "rise", 0), Edge(1, "fall", 1), Edge(2, "rise", 1)], 0) == [0, 0, 1]


def test_unknown_gate_kind_fails():
    with pytest.raises(GlitchError, match="gate kind 'latch'"):
        expected_levels("latch", EDGES, 0)
    with pytest.raises(GlitchError, match="gate kind 'latch'"):
        judged("clean.txt", kind="latch")


# clean gates
def test_clean_toggle_gate_counts_nothing():
    result = judged("clean.txt")
    assert (result.total, result.captures, result.stray, result.missing, result.extra) == (0, [], [], [], [])
    # 38 CLK edges, 3 + 4 + 3 + 4 of them gated
    assert len(result.edges) == 38
    assert sum(1 for edge in result.edges if not edge.enable) == 14


def test_clean_wait_gate_counts_nothing():
    assert judged("wait_clean.txt", kind="wait").total == 0


@pytest.mark.parametrize("name, kind", [("clean.txt", "wait"), ("wait_clean.txt", "toggle")])
def test_gate_judged_as_the_other_kind_counts(name, kind):
    assert judged(name, kind=kind).total > 0


# each kind of count
def test_stray_crossings_while_gated_count():
    result = judged("stray.txt")
    assert ns(result.stray) == [(64.85, "fall"), (65.15, "rise")]
    assert result.total == 2


def test_extra_edges_inside_a_window_count():
    result = judged("extra.txt")
    assert ns(result.extra) == [(70.55, "fall"), (70.85, "rise")]
    assert (result.stray, result.missing, result.total) == ([], [], 2)


def test_missing_edge_counts():
    result = judged("missing.txt")
    assert ns(result.missing) == [(380.0, "fall")]
    assert result.total == 1


def test_edge_just_inside_the_window_passes():
    assert judged("late_inside.txt").total == 0


def test_edge_just_past_the_window_is_stray_and_missing():
    result = judged("late_past.txt")
    assert ns(result.stray) == [(111.01, "fall")]
    assert ns(result.missing) == [(110.0, "fall")]
    assert result.total == 2


def test_q_moving_while_gated_counts_as_captures():
    result = judged("capture.txt")
    assert ns(result.captures) == [(66.05, "rise"), (74.95, "fall")]
    assert result.total == 2


# DR16: a plain latch used as a gate, as a hand-made waveform of the model GCLK = CLK while EN is 1,
# held while EN is 0, 0.5 ns from CLK or EN to GCLK. Un-gated mid-phase against a CLK level
# other than the held one, it moves GCLK at EN's edge, away from any CLK edge.
def test_plain_latch_judged_as_a_wait_gate_counts():
    result = judged("latch.txt", kind="wait")
    assert ns(result.stray) == [(85.5, "fall"), (252.0, "rise")]
    assert ns(result.captures) == [(86.1, "rise"), (252.6, "fall")]
    assert result.total >= 1


def test_plain_latch_judged_as_a_toggle_gate_counts():
    result = judged("latch.txt")
    assert ns(result.stray)[:1] == [(85.5, "fall")]
    assert result.total >= 1


# DR6: a forced-low gate (GCLK driven low at the first CLK edge that finds EN at 0), as a hand-made
# waveform. Gated high at the fall at 60 ns, its forced fall captures D, which differs from Q.
@pytest.mark.parametrize("kind", glitch.KINDS)
def test_forced_low_gate_counts_when_gated_high(kind):
    result = judged("forced_low.txt", kind=kind)
    assert ns(result.extra)[0] == (60.5, "fall")
    assert ns(result.captures)[0] == (61.1, "rise")
    assert result.total >= 1


# the stimulus
def test_clk_edges_and_en_are_read_at_the_pins():
    result = judged("clean.txt")
    assert [round(edge.time * 1e9, 3) for edge in result.edges[:3]] == [10.0, 20.0, 30.0]
    assert [edge.enable for edge in result.edges[4:9]] == [1, 0, 0, 0, 1]


@pytest.mark.parametrize("name, message", [
    ("d_equals_q.txt", "D equals Q at the gating CLK fall at 60.000 ns"),
    ("d_stuck.txt", "D does not toggle between the CLK edges at 60.000 and 70.000 ns"),
    ("three_after.txt", "3 CLK edges find EN at 1 before it is gated again or the waveform ends; the count needs 4"),
    ("near_past.txt", "no un-gating near an edge in the CLK-high phase"),
    ("slow_enable.txt", "EN is at 2.250 V at 350.000 ns, between the rails"),
    ("short_window.txt", "the waveform ends at 380.900 ns, inside the window after the CLK edge at 380.000 ns"),
    ("truncated.txt", "the waveform ends at 200.000 ns"),
])
def test_stimulus_the_count_cannot_rely_on_fails(name, message):
    with pytest.raises(GlitchError, match=message):
        judged(name)


def test_un_gating_just_inside_near_an_edge_passes():
    assert judged("near_inside.txt").total == 0


def test_window_as_wide_as_the_clk_phase_fails():
    with pytest.raises(GlitchError, match="does not fit between CLK edges"):
        judged("clean.txt", window=10.0)


def test_window_of_zero_fails():
    with pytest.raises(GlitchError, match="does not fit"):
        judged("clean.txt", window=0.0)


def test_clk_that_does_not_reach_the_rails_fails():
    wave = read_waveform(CASES / "clean.txt", glitch.COLUMNS)
    with pytest.raises(GlitchError, match="not rail to rail"):
        count(wave, "toggle", 3.6, WINDOW)


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", "line 61: unreadable line"),
    ("short_line.txt", "line 61: 5 values, the header names 6"),
])
def test_garbled_waveform_fails(name, message):
    with pytest.raises(WorkloadError, match=message):
        read_waveform(CASES / name, glitch.COLUMNS)


def test_waveform_without_gclk_fails(tmp_path):
    text = (CASES / "clean.txt").read_text().replace("v(gclk)", "v(gck)")
    (tmp_path / "wave.txt").write_text(text)
    with pytest.raises(WorkloadError, match=r"no column v\(gclk\)"):
        read_waveform(tmp_path / "wave.txt", glitch.COLUMNS)


# EN against the gate's setup and hold: the near-edge changes lie 1.5 ns from their CLK edges
def constraints(setup=0.0, hold=0.0):
    found = {(test, edge): {"rise": 0.0, "fall": 0.0} for test, kinds in CONSTRAINT_TYPES.items() for edge in kinds}
    found[("setup", "rise")]["rise"] = setup
    found[("hold", "fall")]["fall"] = hold
    return found


@pytest.mark.parametrize("setup, hold, message", [
    (1.49, 1.49, None),
    (1.51, 0.0, "EN rises 1.500 ns before the CLK rise at 350.000 ns, inside the gate's setup of 1.510 ns"),
    (0.0, 1.51, "EN falls 1.500 ns after the CLK fall at 220.000 ns, inside the gate's hold of 1.510 ns"),
])
def test_en_just_outside_and_just_inside_the_constraints(setup, hold, message):
    if message is None:
        assert judged("clean.txt", constraints=constraints(setup, hold)).total == 0
    else:
        with pytest.raises(GlitchError, match=message):
            judged("clean.txt", constraints=constraints(setup, hold))


# the gate's Liberty
def test_window_load_and_constraints_from_the_liberty():
    found = gate_figures(LIB, CORNER, "rhc_detcg_1")
    # 16 CLK pins at the larger of 3.0 and 2.8 fF; the falling_edge cell_rise row at 3 ns gives
    # 0.62 + (1.52 - 0.62) * (48 - 10) / (100 - 10)
    assert found.load_pf == pytest.approx(0.048)
    assert found.window_ns == pytest.approx(1.0)
    assert found.constraints[("setup", "rise")] == {"rise": 0.42, "fall": 0.3}
    assert found.constraints[("setup", "fall")] == {"rise": 0.4, "fall": 0.33}
    assert found.constraints[("hold", "rise")] == {"rise": 0.05, "fall": 0.2}
    assert found.constraints[("hold", "fall")] == {"rise": 0.02, "fall": 0.24}


def edited(tmp_path, old, new):
    text = LIB.read_text()
    assert old in text
    path = tmp_path / LIB.name
    path.write_text(text.replace(old, new, 1))
    return path


def test_window_with_the_largest_in_the_first_arc(tmp_path):
    path = edited(tmp_path, '"0.4, 0.7", "0.45, 0.75", "0.55, 0.95"', '"0.4, 0.7", "0.45, 0.75", "0.65, 1.55"')
    assert gate_figures(path, CORNER, "rhc_detcg_1").window_ns == pytest.approx(0.65 + 0.9 * 38 / 90)


def test_load_with_the_larger_fall_capacitance(tmp_path):
    path = edited(tmp_path, "fall_capacitance : 0.0028;", "fall_capacitance : 0.0031;")
    assert gate_figures(path, CORNER, "rhc_detcg_1").load_pf == pytest.approx(16 * 0.0031)


def test_window_of_a_gate_whose_arc_is_combinational(tmp_path):
    # the wait gate's CLK to GCLK arc has no edge type
    path = edited(tmp_path, "timing_type : rising_edge;", "timing_type : combinational;")
    assert gate_figures(path, CORNER, "rhc_detcg_1").window_ns == pytest.approx(1.0)


@pytest.mark.parametrize("fanout, passes", [(33, True), (34, False)])
def test_load_just_past_the_index_fails(fanout, passes):
    # the index ends at 100 fF: 33 pins are 99 fF and 34 are 102 fF
    if passes:
        gate_figures(LIB, CORNER, "rhc_detcg_1", fanout)
    else:
        with pytest.raises(GlitchError, match="load 102 fF lies outside the index 10 to 100 fF"):
            gate_figures(LIB, CORNER, "rhc_detcg_1", fanout)


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : hold_falling;", "timing_type : hold_rising;", "2 hold_rising timing groups"),
    ("cell (rhc_detcg_1)", "cell (rhc_detcg_2)", "0 cells named rhc_detcg_1"),
    ("related_pin : CLK;\n        timing_type : rising_edge;", "related_pin : EN;\n        timing_type : rising_edge;",
     None),
    ('values ("0.4, 0.7", "0.45, 0.75", "0.55, 0.95");', 'values ("0.4, 0.7", "0.45, 0.75");',
     "unreadable table|do not fit"),
    ("variable_1 : input_net_transition;", "variable_1 : input_transition_time;", "not slew and load"),
])
def test_broken_liberty_fails(tmp_path, old, new, message):
    path = edited(tmp_path, old, new)
    if message is None:
        # an arc from another pin is not CLK's: the window comes from the falling_edge arc alone
        assert gate_figures(path, CORNER, "rhc_detcg_1").window_ns == pytest.approx(1.0)
    else:
        with pytest.raises(StudyError, match=message):
            gate_figures(path, CORNER, "rhc_detcg_1")


def test_liberty_of_another_corner_fails():
    with pytest.raises(StudyError, match="expected rhc__ss_100C_3v00"):
        gate_figures(LIB, "ss_100C_3v00", "rhc_detcg_1")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(StudyError, match="no such file"):
        gate_figures(tmp_path / LIB.name, CORNER, "rhc_detcg_1")


# the post script
def post(monkeypatch, capsys, tmp_path, data, *extra):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / glitch.DATA).write_text((CASES / data).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "3")
    monkeypatch.setenv("SIGNOFF_CORNER", CORNER)
    code = glitch.main(["--cell", "rhc_detcg_1", "--kind", "toggle", "--lib", str(CASES), *extra])
    return code, capsys.readouterr()


def test_post_prints_the_total_and_each_kind(monkeypatch, capsys, tmp_path):
    code, out = post(monkeypatch, capsys, tmp_path, "clean.txt")
    assert code == 0, out.err
    lines = out.out.splitlines()
    assert lines[0].startswith("window: 1.0000 ns, the largest clock-to-GCLK of rhc_detcg_1")
    assert lines[1:] == ["captures = 0", "captures_while_gated = 0", "stray_gclk_crossings = 0",
                         "missing_gclk_edges = 0", "extra_gclk_edges = 0"]


def test_post_on_a_forced_low_gate_prints_its_captures(monkeypatch, capsys, tmp_path):
    code, out = post(monkeypatch, capsys, tmp_path, "forced_low.txt")
    assert code == 0, out.err
    assert "capture while gated: Q rises at 61.100 ns" in out.out
    assert "extra GCLK fall at 60.500 ns" in out.out
    total = next(line for line in out.out.splitlines() if line.startswith("captures = "))
    assert int(total.split("=")[1]) >= 1


def test_post_on_a_truncated_waveform_exits_with_an_error(monkeypatch, capsys, tmp_path):
    code, out = post(monkeypatch, capsys, tmp_path, "truncated.txt")
    assert code == 1
    assert "captures" not in out.out
    assert "the waveform ends at 200.000 ns" in out.err


def test_post_on_a_garbled_waveform_exits_with_an_error(monkeypatch, capsys, tmp_path):
    code, out = post(monkeypatch, capsys, tmp_path, "garbled.txt")
    assert code == 1
    assert "unreadable line" in out.err


def test_post_reads_the_built_liberty_of_its_corner(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3")
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    assert glitch.main(["--cell", "rhc_detcg_1", "--kind", "toggle"]) == 1
    assert capsys.readouterr().err == "glitch: build/lib/rhc__nokit.lib: no such file\n"


def test_post_without_a_corner_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = glitch.main(["--cell", "rhc_detcg_1", "--kind", "toggle", "--vdd", "3"])
    assert code == 1
    assert "SIGNOFF_CORNER is not set" in capsys.readouterr().err


def test_post_with_a_garbled_supply_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "3 V")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = glitch.main(["--cell", "rhc_detcg_1", "--kind", "toggle", "--corner", CORNER, "--lib", str(CASES)])
    assert code == 1
    assert "not a number" in capsys.readouterr().err


def test_post_for_a_gate_missing_from_the_liberty_fails(monkeypatch, capsys, tmp_path):
    code, out = post(monkeypatch, capsys, tmp_path, "clean.txt", "--cell", "rhc_detcgw_1")
    assert code == 1
    assert "0 cells named rhc_detcgw_1" in out.err


# the bench
def deck():
    lines = [line for line in (ROOT / "benches" / "glitch_detcg.sp").read_text().splitlines()
             if line.strip() and not line.startswith("*")]
    return lines


def test_bench_drives_sixteen_flip_flop_clock_pins_from_the_gate():
    lines = deck()
    gate = [line for line in lines if line.startswith("xdut ")]
    assert gate == ["xdut en clk gclk 0 0 vpwr vpwr rhc_detcg_1"]
    flops = [line.split() for line in lines if line.startswith("xff")]
    assert len(flops) == glitch.FANOUT
    assert all(words[2] == "gclk" and words[-1] == "rhc_detff_1" for words in flops)
    assert flops[0][1:4] == ["d", "gclk", "q"]


def test_bench_starts_every_latch_that_is_closed_at_clk_low_at_0():
    text = " ".join(line.lstrip("+") for line in deck() if line.startswith((".ic", "+ v(")))
    for name in ["xdut", *(f"xff{k}" for k in range(glitch.FANOUT))]:
        assert f"v({name}.store_hi)=0" in text.split(), name


def test_bench_writes_the_counter_s_columns():
    wrdata = [line for line in deck() if line.startswith("wrdata")]
    assert wrdata == [f"wrdata {glitch.DATA} {' '.join(glitch.COLUMNS)}"]


# DR16 simulated: the bench's sequence at tt on the schematic, with the clean gate and with the
# plain latch of tests/cases/glitch/latch_gate.spice. Only the probed flip-flop stays on GCLK, so
# that each run takes seconds; the window is a round 1 ns.
TT = "tt_025C_3v30"


def one_flip_flop_bench(gate_netlist):
    """The bench's circuit and its tran and wrdata lines, with the 15 load flip-flops left out."""
    text = (ROOT / "benches" / "glitch_detcg.sp").read_text()
    body, control = text.split("\n.control\n")
    lines = []
    for line in body.splitlines()[1:]:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    kept = []
    for line in lines:
        words = line.split()
        if words[0].startswith("xff") and words[0] != "xff0":
            continue
        if words[0] == ".ic":
            words = [".ic"] + [word for word in words[1:] if word.split(".")[0] in ("v(xdut", "v(xff0")]
        kept.append(" ".join(words))
    models = [spice.models("tt"), ".temp 25", ".param vdd=3.3", OPTIONS]
    models += [f'.include "{ROOT / "cells" / f"{name}.spice"}"' for name in ("rhc_buf_1", "rhc_buf_4", "rhc_detff_1")]
    models.append(f'.include "{gate_netlist}"')
    commands = [line.strip() for line in control.splitlines() if line.strip() and line.strip() != ".endc"
                and line.strip() != ".end"]
    return models + kept, commands


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    root = tmp_path_factory.mktemp("glitch")
    jobs = []
    for name, netlist in (("clean", ROOT / "cells" / "rhc_detcg_1.spice"), ("latch", CASES / "latch_gate.spice")):
        body, commands = one_flip_flop_bench(netlist)
        tran = next(command for command in commands if command.startswith("tran "))
        rest = [command for command in commands if not command.startswith("tran ")]
        jobs.append(spice.Job(name, TT, "glitch", body, [spice.Point("run", name, {}, tran, rest, {})]))
    spice.run_all(jobs, workers=spice_workers(), run_root=root)
    return {job.cell: read_waveform(root / job.key / glitch.DATA, glitch.COLUMNS) for job in jobs}


def test_simulated_bench_keeps_one_flip_flop_and_its_power_up():
    body, commands = one_flip_flop_bench(CASES / "latch_gate.spice")
    assert [line.split()[0] for line in body if line.startswith("xff")] == ["xff0"]
    assert [line for line in body if line.startswith(".ic")] == [".ic v(xdut.store_hi)=0 v(xff0.store_hi)=0"]
    assert commands[-1] == f"wrdata {glitch.DATA} {' '.join(glitch.COLUMNS)}"


def test_simulated_clean_gate_counts_nothing(simulated):
    assert count(simulated["clean"], "toggle", 3.3, WINDOW).total == 0


@pytest.mark.parametrize("kind", glitch.KINDS)
def test_simulated_plain_latch_counts(simulated, kind):
    result = count(simulated["latch"], kind, 3.3, WINDOW)
    # GCLK falls soon after EN's rise at 85 ns, mid CLK-low, against the held high level
    at, sense = result.stray[0]
    assert 85.0 < at * 1e9 < 86.0 and sense == "fall"
    assert result.total >= 1
