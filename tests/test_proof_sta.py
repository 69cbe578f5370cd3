import json
import shutil
import subprocess

import pytest

from ratehalfclock import ROOT, shown
from ratehalfclock.checker import inputs, model
from ratehalfclock.liberty_reader import LibertyError, library_path, parse, table_values
from ratehalfclock.proof import ProofError, dump, reference, single_edge, tightest
from ratehalfclock.proof.sta import (PATH_COUNT, Block, Output, PathEnd, clock_period, design, pairs_of,
                                     parse_arrival, parse_dcalc, parse_output, parse_paths, parse_slews, run,
                                     sequential_cells, tcl_word)

CASES = ROOT / "tests" / "cases" / "proof"
LIB = CASES / "rhc__tt_025C_3v30.lib"
CORNER = "tt_025C_3v30"


def text(name):
    return (CASES / name).read_text()


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH, so the proof scripts cannot be run"
    return path


@pytest.fixture
def block(tmp_path):
    """The hand-made block, its parasitics under the flow's name."""
    folder = tmp_path / "block"
    shutil.copytree(CASES / "block", folder)
    (folder / "parasitics.spef.txt").rename(folder / "6_final.spef")
    return folder


def add_ungated(netlist):
    """The hand-made block with u0, an ungated DETFF, launching into a0."""
    stage = [line for line in (CASES / "ungated_stage.v").read_text().splitlines(keepends=True)
             if not line.startswith("//")]
    text = netlist.read_text()
    a0 = "  rhc_detff_1 a0 (.D(DOMAIN_IN),"
    assert text.count(a0) == 1
    netlist.write_text(text.replace(a0, "".join(stage) + "  rhc_detff_1 a0 (.D(u0_link_X),"))


@pytest.fixture
def ungated(block):
    add_ungated(block / "6_final.v")
    return block


def mini_block():
    cells = sequential_cells(LIB)
    return Block({name: cells["rhc_detcg_1"] for name in ("gate_a", "gate_b")},
                 {"a0": cells["rhc_detff_1"], "a1": cells["rhc_detff_1"], "b0": cells["rhc_detff_1"],
                  "enable_a": cells["rhc_dff_1"]})


def path(role, start, end, slack, start_ns=1.0, end_ns=2.0, senses=("rise", "rise")):
    return PathEnd(role, start, senses[0], end, senses[1], slack, start_ns, end_ns)


# report parsers
def test_arrival_of_a_gated_register_pin():
    found = parse_arrival(text("arrival_gated.txt"), "case")
    assert [(a.clock, a.edge, a.transition) for a in found] == [("gate_a", "rise", "rise"), ("gate_a", "fall", "fall")]
    assert (found[0].early, found[0].late) == (1.715498, 1.716358)
    assert (found[1].early, found[1].late) == (11.843843, 11.846074)


def test_unclocked_arrival_fails_the_register_check():
    found = parse_arrival(text("arrival_unclocked.txt"), "case")
    assert found[0].clock is None and len(found) == 6
    output = Output([], {("arrival", "a0/CLK"): text("arrival_unclocked.txt")})
    only_a0 = Block({}, {"a0": mini_block().registers["a0"]})
    with pytest.raises(ProofError, match="a0/CLK is unclocked"):
        reference.check_clocked(output, only_a0, "case")
    with pytest.raises(ProofError, match="unclocked"):
        dump.clock_of(found, "a0/CLK")


@pytest.mark.parametrize("report", [text("arrival_garbled.txt"), "", "\n  \n"])
def test_garbled_or_empty_arrival_fails(report):
    with pytest.raises(ProofError):
        parse_arrival(report, "case")


def test_slews_of_one_pin():
    assert parse_slews(text("slews.txt"), "case") == {"rise": (0.231517, 0.231525), "fall": (0.178727, 0.178739)}


@pytest.mark.parametrize("report", ["", text("slews.txt") * 2, text("slews.txt").replace(":0.178739", "")])
def test_garbled_slews_fail(report):
    with pytest.raises(ProofError, match="unreadable slews"):
        parse_slews(report, "case")


def test_dcalc_arcs_and_the_larger_load_of_each_sense():
    arcs = parse_dcalc(text("dcalc_spef.txt"), "case")
    assert [(a.from_edge, a.to_edge) for a in arcs] == [("fall", "rise"), ("fall", "fall"), ("rise", "rise"),
                                                        ("rise", "fall")]
    assert [a.delay_ns for a in arcs] == [0.668054, 0.72048, 0.736783, 0.649036]
    # the larger load comes second for GCLK rise and first for GCLK fall
    assert [a.load_pf for a in arcs] == [0.004226, 0.00424, 0.00423, 0.004226]
    assert dump.effective_loads(arcs, "GCLK", "case") == {"rise": 0.00423, "fall": 0.00424}
    with pytest.raises(ProofError, match="expected Q"):
        dump.effective_loads(arcs, "Q", "case")
    with pytest.raises(ProofError, match="both GCLK senses"):
        dump.effective_loads([a for a in arcs if a.to_edge == "rise"], "GCLK", "case")


def reversed_arcs(report):
    """The same report with its arcs in the opposite order."""
    blocks = [b for b in report.split(".............................................") if "->" in b]
    return "\n".join(reversed(blocks))


def test_gate_load_is_the_larger_sense_in_either_order():
    for report in (text("dcalc_spef.txt"), reversed_arcs(text("dcalc_spef.txt"))):
        assert dump.gate_load(parse_dcalc(report, "case"), "GCLK", "case") == 0.00424


@pytest.mark.parametrize("cut", ["Delay = 0.720480\n", "|       total_output_net_capacitance = 0.004240\n"])
def test_dcalc_arc_without_delay_or_load_fails(cut):
    report = text("dcalc_spef.txt").replace(cut, "")
    with pytest.raises(ProofError, match="has no load or no delay"):
        parse_dcalc(report, "case")
    with pytest.raises(ProofError, match="no timing arc"):
        parse_dcalc("Library: rhc__tt_025C_3v30\n", "case")


def test_spread_of_the_four_edge_delays():
    cells = sequential_cells(LIB)
    gate_only = Block({"gate_a": cells["rhc_detcg_1"]}, {})
    output = Output([], {("dcalc_max", "gate_a/CLK"): text("dcalc_spef.txt")})
    # 0.736783 (rise to rise) less 0.649036 (rise to fall)
    assert tightest.spreads(output, gate_only, "max")["gate_a"] == pytest.approx(0.087747, abs=1e-9)
    backwards = Output([], {("dcalc_max", "gate_a/CLK"): reversed_arcs(text("dcalc_spef.txt"))})
    assert tightest.spreads(backwards, gate_only, "max")["gate_a"] == pytest.approx(0.087747, abs=1e-9)
    three = text("dcalc_spef.txt").split("CLK ^ -> GCLK v")[0]
    with pytest.raises(ProofError, match="four CLK to GCLK arcs"):
        tightest.spreads(Output([], {("dcalc_max", "gate_a/CLK"): three}), gate_only, "max")


@pytest.mark.parametrize("distortion", [{"gate_a": 0.02, "gate_b": -0.03}, {"gate_a": -0.03, "gate_b": 0.02}])
def test_uncertainty_is_the_largest_spread_and_distortion_in_either_order(distortion):
    spread = {"setup": {"gate_a": 0.09, "gate_b": 0.07}, "hold": {"gate_a": 0.05, "gate_b": 0.08}}
    assert tightest.uncertainty_of(spread, distortion) == pytest.approx({"setup": 0.12, "hold": 0.11}, abs=1e-12)


def test_duty_distortion_at_the_gate_clock_pins():
    # gate_a: rise at 0.10, fall at 10.12 against the port's 10.00; gate_b: 0.11 and 10.09
    def report(rise, fall):
        return f"(CLK ^) r {rise}:{rise} f ---:---\n(CLK v) r ---:--- f 0.000000:{fall}"
    sections = {("arrival", "CLK"): report("0.000000", "10.000000"),
                ("arrival", "gate_a/CLK"): report("0.100000", "10.120000"),
                ("arrival", "gate_b/CLK"): report("0.110000", "10.090000")}
    found = tightest.distortions(Output([], sections), mini_block(), 10.0)
    assert found == pytest.approx({"gate_a": 0.02, "gate_b": -0.02}, abs=1e-9)
    sections.pop(("arrival", "gate_b/CLK"))
    with pytest.raises(ProofError, match="no arrival report for gate_b/CLK"):
        tightest.distortions(Output([], sections), mini_block(), 10.0)


def test_port_edges_must_be_the_waveform_to_the_report_resolution():
    def arrivals(late_fall):
        return parse_arrival(f"(CLK ^) r 0.000000:0.000000 f ---:---\n(CLK v) r ---:--- f 0.000000:{late_fall}\n",
                             "case")
    assert dump.port_edge_times(arrivals("10.000001"), 10.0) == {"rise": 0.0, "fall": 10.0}
    with pytest.raises(ProofError, match="CLK fall arrives at 10.0000011 ns"):
        dump.port_edge_times(arrivals("10.0000011"), 10.0)


def test_clock_paths_of_the_registers():
    records = [["clock_path", "a0/CLK", "gate_a/GCLK", "gclk_a_driver/A", "gclk_a_driver/X"],
               ["clock_path", "enable_a/CLK", "CLK"], ["path_count", "0"]]
    assert dump.clock_paths(records, ["a0/CLK", "enable_a/CLK"], "case") == {
        "a0/CLK": ("gate_a/GCLK", ["gclk_a_driver/A", "gclk_a_driver/X"]), "enable_a/CLK": ("CLK", [])}
    with pytest.raises(ProofError, match="no clock path to a1/CLK"):
        dump.clock_paths(records, ["a0/CLK", "a1/CLK"], "case")
    with pytest.raises(ProofError, match="two clock paths to a0/CLK"):
        dump.clock_paths(records + records[:1], ["a0/CLK"], "case")
    for garbled in (["clock_path", "a0/CLK"], ["clock_path", "a0/CLK", "gate_a/GCLK", "gclk_a_driver/A"]):
        with pytest.raises(ProofError, match="unreadable clock path record"):
            dump.clock_paths([garbled], ["a0/CLK"], "case")


@pytest.mark.parametrize("late, single", [(0.1000014, True), (0.1000016, False), (0.0999984, False)])
def test_one_value_above_the_gates_to_the_report_resolution(late, single):
    if single:
        dump.single_valued(0.1, late, "case")
    else:
        with pytest.raises(ProofError, match="case differs between early"):
            dump.single_valued(0.1, late, "case")


# probe output
def test_probe_output_records_and_sections():
    output = parse_output(text("probe_output.txt"), "case")
    assert output.sections[("check", "all")] == ""
    assert "(gate_a ^)" in output.sections[("arrival", "a0/CLK")]
    paths = parse_paths(output.records, "case")
    assert [(p.role, p.start, p.end) for p in paths] == [("setup", "a0/Q", "a1/D"), ("hold", "a0/Q", "a1/D")]
    assert paths[0].slack_ns == pytest.approx(9.47) and paths[0].end_ns - paths[0].start_ns == pytest.approx(0.1)


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("rhc begin check all\n", "Warning: There are 1 unclocked register/latch pins.\n"
                         "rhc begin check all\n"), "unexpected output: Warning"),
    (lambda t: t.replace("rhc done\n", ""), "did not finish"),
    (lambda t: t.replace("rhc path_count 2\n", "rhc fail no pin or port named a9/D\n"), "no pin or port named a9/D"),
    (lambda t: t.replace("rhc end\nrhc path setup", "rhc path setup"), "never ends"),
    (lambda t: t.replace("rhc begin arrival a0/CLK", "rhc begin check all"), "given twice"),
    (lambda t: t + "rhc clock gate_b 0 0 0\n", "unexpected output"),
])
def test_garbled_probe_output_fails(edit, message):
    with pytest.raises(ProofError, match=message):
        parse_output(edit(text("probe_output.txt")), "case")


def test_path_count_limit():
    records = parse_output(text("probe_output.txt"), "case").records
    below = [r if r[0] != "path_count" else ["path_count", str(PATH_COUNT - 1)] for r in records]
    assert len(parse_paths(below, "case")) == 2
    at = [r if r[0] != "path_count" else ["path_count", str(PATH_COUNT)] for r in records]
    with pytest.raises(ProofError, match="reach the limit"):
        parse_paths(at, "case")
    with pytest.raises(ProofError, match="path count is missing"):
        parse_paths([r for r in records if r[0] != "path_count"], "case")


@pytest.mark.parametrize("record", [
    ["path", "setup", "a0/Q", "^", "a1/D", "^", "9e-9", "1e-9"],
    ["path", "recovery", "a0/Q", "^", "a1/D", "^", "9e-9", "1e-9", "2e-9"],
    ["path", "setup", "a0/Q", "r", "a1/D", "^", "9e-9", "1e-9", "2e-9"],
    ["path", "setup", "a0/Q", "^", "a1/D", "^", "nine", "1e-9", "2e-9"],
    ["path", "setup", "a0/Q", "^", "a1/D", "^", "inf", "1e-9", "2e-9"],
])
def test_garbled_path_record_fails(record):
    with pytest.raises(ProofError, match="path record"):
        parse_paths([record, ["path_count", "1"]], "case")


# picks
def test_pair_delays_take_the_largest_setup_and_least_hold_delay_in_either_order():
    for order in (1, -1):
        paths = [path("setup", "a0/Q", "a1/D", 9.0, 1.0, 1.3), path("setup", "a0/Q", "a1/D", 9.0, 1.0, 1.2),
                 path("hold", "a0/Q", "a1/D", 0.3, 1.0, 1.25), path("hold", "a0/Q", "a1/D", 0.3, 1.0, 1.15)][::order]
        delays = dump.pair_delays(paths, "case")
        assert delays[("rise", "rise")] == pytest.approx((0.3, 0.15))
    with pytest.raises(ProofError, match="no hold path"):
        dump.pair_delays([path("setup", "a0/Q", "a1/D", 9.0)], "case")


def test_worst_slack_is_the_least_in_either_order():
    for order in (1, -1):
        records = [["path", "setup", "a0/Q", "^", "a1/D", "^", "9e-9", "1e-9", "2e-9"],
                   ["path", "setup", "a0/Q", "v", "a1/D", "v", "8.5e-9", "1e-9", "2e-9"],
                   ["path", "hold", "a0/Q", "^", "a1/D", "^", "4e-10", "1e-9", "2e-9"],
                   ["path", "hold", "a0/Q", "v", "a1/D", "v", "3e-10", "1e-9", "2e-9"]][::order]
        worst = reference.worst_slacks(Output(records + [["path_count", "4"]], {}), mini_block(), "case")
        assert worst[("a0", "a1")]["setup"] == pytest.approx(8.5)
        assert worst[("a0", "a1")]["hold"] == pytest.approx(0.3)
    only_setup = [["path", "setup", "a0/Q", "^", "a1/D", "^", "9e-9", "1e-9", "2e-9"], ["path_count", "1"]]
    with pytest.raises(ProofError, match="a0 to a1 has no hold path"):
        reference.worst_slacks(Output(only_setup, {}), mini_block(), "case")


def test_pair_missing_from_one_run_fails():
    worst = {("a0", "a1"): {"setup": 9.0, "hold": 0.3}}
    runs = {"FF": worst, "FC": worst, "CF": worst, "CC": worst | {("a1", "b0"): {"setup": 9.0, "hold": 0.3}}}
    with pytest.raises(ProofError, match="a1 to b0 has no path in run FF"):
        reference.combine(runs, "case")


def test_paths_are_grouped_by_register_pair():
    paths = [path("setup", "a0/Q", "a1/D", 9.0), path("setup", "DOMAIN_IN", "a0/D", 5.0)]
    assert list(pairs_of(paths, mini_block(), "case")) == [("a0", "a1")]
    with pytest.raises(ProofError, match="not a register output"):
        pairs_of([path("setup", "a0_link/X", "a1/D", 9.0)], mini_block(), "case")
    with pytest.raises(ProofError, match="not a register data pin"):
        pairs_of([path("setup", "a0/Q", "gate_a/EN", 9.0)], mini_block(), "case")
    with pytest.raises(ProofError, match="no path joins two registers"):
        pairs_of([path("setup", "DOMAIN_IN", "a0/D", 5.0)], mini_block(), "case")


# inputs and run set-up
def test_clock_period_from_the_flow_sdc(tmp_path):
    assert clock_period(CASES / "block" / "6_final.sdc") == 20.0
    sdc = tmp_path / "two.sdc"
    sdc.write_text(text("block/6_final.sdc") + "create_clock -name CLK -period 10 [get_ports {CLK}]\n")
    with pytest.raises(ProofError, match="found 2"):
        clock_period(sdc)
    sdc.write_text("current_design rhc_block\n")
    with pytest.raises(ProofError, match="found 0"):
        clock_period(sdc)
    sdc.write_text("create_clock -name CLK -period 0.0 [get_ports {CLK}]\n")
    with pytest.raises(ProofError, match="not positive"):
        clock_period(sdc)


@pytest.mark.parametrize("duty", [0.0, 1.0])
def test_duty_just_past_its_limits_fails(block, duty):
    with pytest.raises(ProofError, match="between 0 and 1"):
        design(CORNER, duty, block, LIB)
    assert design(CORNER, 0.001 if duty == 0 else 0.999, block, LIB).period_ns == 20.0


def test_missing_inputs_and_unknown_corner_fail(block, tmp_path):
    with pytest.raises(ProofError, match="unknown corner nokit"):
        design("nokit", 0.5, block, LIB)
    (block / "6_final.spef").unlink()
    with pytest.raises(ProofError, match="6_final.spef: no such file"):
        design(CORNER, 0.5, block, LIB)
    with pytest.raises(ProofError, match="no such file"):
        design(CORNER, 0.5, tmp_path / "none", LIB)


def test_default_liberty_is_the_built_one(block):
    built = library_path(CORNER)
    if built.is_file():
        assert design(CORNER, 0.5, block).liberty == built
    else:
        with pytest.raises(ProofError, match=f"{shown(built)}: no such file"):
            design(CORNER, 0.5, block)


def test_sequential_cells_of_the_library(tmp_path):
    cells = sequential_cells(LIB)
    assert sorted(cells) == ["rhc_detcg_1", "rhc_detff_1", "rhc_dff_1"]
    gate = cells["rhc_detcg_1"]
    assert (gate.gate, gate.clock_pin, gate.data_pin, gate.output_pin, gate.dual_edge) == (True, "CLK", "EN",
                                                                                          "GCLK", True)
    assert not cells["rhc_dff_1"].dual_edge and not cells["rhc_detff_1"].gate
    unknown = tmp_path / "unknown.lib"
    unknown.write_text(LIB.read_text().replace("rhc_detcg_1", "rhc_toggle_1"))
    with pytest.raises(ProofError, match="rhc_toggle_1 toggles like a clock gate"):
        sequential_cells(unknown)


def test_run_set_up():
    assert reference.combinations(["gate_a", "gate_b"]) == ["FF", "FC", "CF", "CC"]
    assert reference.combinations(["gate_a"]) == ["F", "C"]
    generated = mini_block().generated({"gate_a": "F", "gate_b": "C"})
    assert generated == [["gate_a", "gate_a/CLK", "gate_a/GCLK", [1, 2, 3]],
                         ["gate_b", "gate_b/CLK", "gate_b/GCLK", [2, 3, 4]]]
    with pytest.raises(ProofError, match="cannot pass"):
        tcl_word("a{b")


def test_missing_opensta_fails(tmp_path):
    with pytest.raises(ProofError, match="not on PATH"):
        run("case", {}, tmp_path, sta=str(tmp_path / "sta"))


# single-edge view
def single_view(view):
    new, changed = single_edge.single_edge_text(text("single_edge.lib"), view, "case")
    return new, changed, parse(new).one("cell", "rhc_detff_1")


def test_single_edge_view_takes_the_worst_of_both_edges():
    new, changed, cell = single_view("setup")
    assert changed == ["rhc_detff_1"] and "clocked_on_also" not in new
    kinds = [t.attributes["timing_type"] for t in cell.one("pin", "D").named("timing")]
    assert kinds == ["setup_rising", "hold_rising"]
    setup, hold = cell.one("pin", "D").named("timing")
    # each edge holds the larger entry somewhere
    assert table_values(setup.one("rise_constraint"))[2] == [[0.05, 0.02], [0.25, 0.1]]
    assert table_values(hold.one("rise_constraint"))[2] == [[0.02, 0.04], [0.02, 0.05]]
    (arc,) = cell.one("pin", "Q").named("timing")
    assert arc.attributes["timing_type"] == "rising_edge"
    assert table_values(arc.one("cell_rise"))[2] == [[0.3, 0.6], [0.45, 0.7]]
    assert table_values(arc.one("cell_fall"))[2] == [[0.32, 0.32], [0.32, 0.32]]
    assert "cell (rhc_buf_1)" in new and new.count("values (\"0.1, 0.2\"") == 2

    _, _, cell = single_view("hold")
    (arc,) = cell.one("pin", "Q").named("timing")
    assert table_values(arc.one("cell_rise"))[2] == [[0.26, 0.5], [0.4, 0.65]]
    assert table_values(arc.one("cell_fall"))[2] == [[0.28, 0.28], [0.28, 0.28]]
    setup, hold = cell.one("pin", "D").named("timing")
    assert table_values(hold.one("rise_constraint"))[2] == [[0.02, 0.04], [0.02, 0.05]]


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("timing_type : setup_falling;", "timing_type : recovery_falling;"),
     "setup_rising related to CLK has no setup_falling partner"),
    (lambda t: t.replace("timing_type : rising_edge;", "timing_type : rising_edge;\n        timing_sense : x;", 1),
     "differ in their attributes"),
    (lambda t: t.replace('index_1 ("0.1, 1");\n          index_2 ("0.001, 0.1");\n          values ("0.26',
                         'index_1 ("0.2, 1");\n          index_2 ("0.001, 0.1");\n          values ("0.26'),
     "index_1 differs"),
    (lambda t: t.replace('clocked_on_also : "!CLK";', ""), "no dual-edge cell"),
    (lambda t: t.replace('values ("0.3, 0.5", \\\n            "0.4, 0.7");', 'values ("0.3, 0.5");'),
     "differ in size"),
])
def test_single_edge_view_of_a_garbled_library_fails(edit, message):
    with pytest.raises((ProofError, LibertyError), match=message):
        single_edge.single_edge_text(edit(text("single_edge.lib")), "setup", "case")


def test_unknown_view_fails():
    with pytest.raises(ProofError, match="unknown view"):
        single_edge.single_edge_text(text("single_edge.lib"), "typical", "case")


def test_opensta_reads_the_single_edge_views(tmp_path):
    for view in single_edge.VIEWS:
        copy = tmp_path / f"{view}.lib"
        single_edge.write(LIB, copy, view)
        script = tmp_path / "read.tcl"
        script.write_text(f"read_liberty {copy}\nputs \"cells [llength [get_lib_cells */*]]\"\n")
        done = subprocess.run([tool("sta"), "-threads", "1", "-no_init", "-no_splash", "-exit", str(script)],
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
        assert done.returncode == 0 and done.stdout.strip() == "cells 6" and not done.stderr, done.stdout


# OpenSTA on the hand-made block
#
# Every table of the test library is constant but the GCLK drivers' (rhc_buf_4), whose delay is
# 0.10 + slew / 2 for a rise and 0.12 + slew / 2 for a fall. CLK reaches both gates through
# clock_driver (rise 0.10, fall 0.12). Gate edge delays: RR 0.40, RF 0.35, FR 0.25, FF 0.30. OpenSTA
# keeps one slew per GCLK transition over both arcs, so GCLK rises with 0.05 early and 0.15 late
# and falls with 0.04 early and 0.05 late. The drivers then take 0.125 or 0.175 to rise and 0.14 or
# 0.145 to fall, and with T = 20 and W = 10 the register clock pins see (early, late)
#   mode F: rise 0.10 + 0.40 + (0.125, 0.175) = (0.625, 0.675), fall 10.12 + 0.30 + (0.14, 0.145) = (10.56, 10.565)
#   mode C: fall 0.10 + 0.35 + (0.14, 0.145) = (0.59, 0.595), rise 10.12 + 0.25 + (0.125, 0.175) = (10.495, 10.545)
# Pairs on one gate share gclk_X_driver/X, where the early-late gap is 0.05 on a rise and 0.005
# on a fall; the credit is that gap, and the smaller one where the two clock edges differ.
# DETFF clock to Q: rising edge Q rise 0.30, Q fall 0.28; falling edge Q rise 0.26, Q fall 0.32.
# Setup: rising D rise 0.05, D fall 0.06; falling D rise 0.07, D fall 0.04.
# Hold: rising D rise 0.02, D fall 0.03; falling D rise 0.01, D fall 0.04.
# a0 to a1 runs through a buffer (Q and D alike, 0.10 rise, 0.12 fall), a1 to b0 through an
# inverter (Q rise gives D fall after 0.08, Q fall gives D rise after 0.11).
def test_dump_matches_the_hand_calculation(block, tmp_path):
    for mode in "FC":
        data, _ = dump.dump(CORNER, mode, 0.5, block, LIB, tmp_path / "proof")
        assert (data["corner"], data["mode"], data["period_ns"], data["high_ns"]) == (CORNER, mode, 20.0, 10.0)
        gate = data["gates"]["gate_a"]
        assert gate["clock"]["rise"] == pytest.approx({"arrival_ns": 0.10, "slew_ns": 0.05}, abs=1e-5)
        assert gate["clock"]["fall"] == pytest.approx({"arrival_ns": 0.12, "slew_ns": 0.06}, abs=1e-5)
        # GCLK of gate_a: 0.004 pF of wire and the driver's 0.001 pF input; gate_b has the input only
        assert gate["load_pf"] == pytest.approx(0.005)
        assert data["gates"]["gate_b"]["load_pf"] == pytest.approx(0.001)

        # latency from the gate output: the driver alone, the same in both modes
        a0 = data["registers"]["a0"]
        assert a0["gate"] == "gate_a" and data["registers"]["b0"]["gate"] == "gate_b"
        assert a0["clock"]["rise"]["latency_ns"] == pytest.approx({"early": 0.125, "late": 0.175}, abs=1e-5)
        assert a0["clock"]["fall"]["latency_ns"] == pytest.approx({"early": 0.14, "late": 0.145}, abs=1e-5)
        assert a0["clock"]["rise"]["slew_ns"] == pytest.approx({"early": 0.05, "late": 0.05}, abs=1e-5)
        assert a0["clock"]["fall"]["slew_ns"] == pytest.approx({"early": 0.06, "late": 0.06}, abs=1e-5)
        assert a0["clock_path"] == ["gclk_a_driver/A", "gclk_a_driver/X"]
        point = data["clock_points"]["gclk_a_driver/X"]
        assert point["rise"]["latency_ns"] == pytest.approx({"early": 0.125, "late": 0.175}, abs=1e-5)
        assert point["fall"]["latency_ns"] == pytest.approx({"early": 0.14, "late": 0.145}, abs=1e-5)
        assert sorted(data["clock_points"]) == ["gclk_a_driver/A", "gclk_a_driver/X", "gclk_b_driver/A",
                                                "gclk_b_driver/X"]
        # a0/Q: 0.002 pF of wire and the link buffer's 0.001 pF
        assert a0["q_load_pf"] == pytest.approx({"rise": 0.003, "fall": 0.003})
        enable = data["registers"]["enable_a"]
        assert enable["gate"] is None and enable["cell"] == "rhc_dff_1" and enable["clock_path"] == []
        assert enable["clock"]["fall"]["latency_ns"] == pytest.approx({"early": 0.12, "late": 0.12}, abs=1e-5)
        assert enable["q_load_pf"] == pytest.approx({"rise": 0.002, "fall": 0.002})

        pairs = {(p["from"], p["to"], p["q"], p["d"]): p for p in data["pairs"]}
        assert sorted(pairs) == [("a0", "a1", "fall", "fall"), ("a0", "a1", "rise", "rise"),
                                 ("a1", "b0", "fall", "rise"), ("a1", "b0", "rise", "fall")]
        expected = {("a0", "a1", "rise", "rise"): (0.10, 0.05), ("a0", "a1", "fall", "fall"): (0.12, 0.06),
                    ("a1", "b0", "rise", "fall"): (0.08, 0.06), ("a1", "b0", "fall", "rise"): (0.11, 0.05)}
        for key, (delay, slew) in expected.items():
            found = pairs[key]
            assert (found["max_ns"], found["min_ns"]) == pytest.approx((delay, delay), abs=1e-5)
            assert (found["d_slew_max_ns"], found["d_slew_min_ns"]) == pytest.approx((slew, slew), abs=1e-5)


def test_reference_matches_the_hand_calculation(block, tmp_path):
    data, _ = reference.reference(CORNER, 0.5, block, LIB, tmp_path / "proof")
    assert data["runs"] == ["FF", "FC", "CF", "CC"]
    found = {(p["from"], p["to"]): p for p in data["pairs"]}
    assert sorted(found) == [("a0", "a1"), ("a1", "b0")]
    # a0 to a1 setup, late launch against early capture:
    #   gate F: launch rise 0.675, Q rise 0.975, D 1.075, caught at the fall 10.56 less 0.07 with
    #   credit min(0.05, 0.005): 9.42
    #   gate C: launch fall 0.595, Q fall 0.915, D 1.035, caught at the rise 10.495 less 0.06 with
    #   the same credit: 9.405
    # Hold, early launch against late capture, the same transition, so the whole gap comes back:
    #   F at the CLK fall: launch 10.56, Q rise 10.82, D 10.92 against 10.565 + 0.01 - 0.005: 0.35
    #   C at the CLK rise: launch 0.59, Q rise 0.85, D 0.95 against 0.595 + 0.01 - 0.005: 0.35
    expected_setup = {"FF": 9.42, "FC": 9.42, "CF": 9.405, "CC": 9.405}
    assert found[("a0", "a1")]["setup_ns"] == pytest.approx(expected_setup, abs=1e-5)
    assert found[("a0", "a1")]["hold_ns"] == pytest.approx({run: 0.35 for run in data["runs"]}, abs=1e-5)
    # a1 to b0 setup, no credit across gates:
    #   FF launch 0.675, Q fall 0.955, D rise 1.065, b fall 10.56 less 0.07: 9.425
    #   FC launch 0.675, D fall 1.055 and D rise 1.065 at b rise 10.495 less 0.06 and 0.05: 9.38
    #      (with the period OpenSTA gives -edges {2 3 4} this pair turns into a zero-cycle path)
    #   CF launch 0.595, Q fall 0.915, D rise 1.025, b fall 10.56 less 0.07: 9.465
    #   CC launch 0.595, D rise 1.025, b rise 10.495 less 0.05: 9.42
    # and hold, same CLK edge:
    #   FF launch 10.56, D fall 10.90 against b fall 10.565 + 0.04: 0.295
    #   FC launch 10.56, D fall 10.90 against b rise 10.545 + 0.03: 0.325
    #   CF launch 0.59, D fall 0.93 against b rise 0.675 + 0.03: 0.225
    #   CC launch 0.59, D fall 0.93 against b fall 0.595 + 0.04: 0.295
    assert found[("a1", "b0")]["setup_ns"] == pytest.approx({"FF": 9.425, "FC": 9.38, "CF": 9.465, "CC": 9.42},
                                                             abs=1e-5)
    assert found[("a1", "b0")]["hold_ns"] == pytest.approx({"FF": 0.295, "FC": 0.325, "CF": 0.225, "CC": 0.295},
                                                            abs=1e-5)


def test_tightest_matches_the_hand_calculation(block, tmp_path):
    data, _ = tightest.tightest(CORNER, 0.5, block, LIB, tmp_path / "proof")
    # spread 0.40 - 0.25 on both gates and CLK falls 0.02 later than it rises at both; period min(10, 10)
    assert data["period_ns"] == 10.0
    assert data["distortion_ns"] == pytest.approx({"gate_a": 0.02, "gate_b": 0.02}, abs=1e-6)
    assert data["uncertainty_ns"] == pytest.approx({"setup": 0.17, "hold": 0.17}, abs=1e-6)
    found = {(p["from"], p["to"]): p for p in data["pairs"]}
    # setup view: GCLK rise 0.10 + max(0.40, 0.25) with slew max(0.05, 0.15), so the driver takes
    # 0.175 and the pins rise at 0.675; Q fall 0.675 + max(0.28, 0.32) = 0.995;
    #   a0 to a1: D fall 1.115 against 10.675 - 0.17 - max(0.06, 0.04): 9.33
    #   a1 to b0: D rise 1.105 against 10.675 - 0.17 - max(0.05, 0.07): 9.33
    # hold view: GCLK rise 0.10 + min(0.40, 0.25) with slew 0.05, driver 0.125, pins at 0.475;
    # Q rise 0.475 + min(0.30, 0.26) = 0.735;
    #   a0 to a1: D rise 0.835 against 0.475 + 0.17 + max(0.02, 0.01): 0.17
    #   a1 to b0: D fall 0.815 against 0.475 + 0.17 + max(0.03, 0.04): 0.13
    assert found[("a0", "a1")] == pytest.approx({"from": "a0", "to": "a1", "setup_ns": 9.33, "hold_ns": 0.17},
                                                 abs=1e-5)
    assert found[("a1", "b0")] == pytest.approx({"from": "a1", "to": "b0", "setup_ns": 9.33, "hold_ns": 0.13},
                                                 abs=1e-5)
    assert (tmp_path / "proof" / "rhc__tt_025C_3v30_single_edge_setup.lib").is_file()


# u0 is ungated, and its CLK comes through u0_clock_driver (rhc_buf_1, 0.10 on a rise) below
# clk_tree, so its pin rises at 0.20 in both views. Its link to a0 is a buffer (0.10 rise, 0.12 fall).
#   setup view: Q rise 0.50, D rise 0.60; Q fall 0.52, D fall 0.64; a0 catches at 10.675 - 0.17:
#     D rise 10.505 - 0.07 - 0.60 = 9.835, D fall 10.505 - 0.06 - 0.64 = 9.805
#   hold view: Q rise 0.46, D rise 0.56; Q fall 0.48, D fall 0.60; against 0.475 + 0.17:
#     D rise 0.56 - 0.645 - 0.02 = -0.105, D fall 0.60 - 0.645 - 0.04 = -0.085
# On clk_tree itself u0 rises 0.10 earlier, so its setup slack grows and its hold slack shrinks by 0.10.
@pytest.mark.parametrize("clock, latency, setup, hold", [("u0_clock", 0.20, 9.805, -0.105),
                                                         ("clk_tree", 0.10, 9.905, -0.205)])
def test_tightest_run_follows_the_latency_of_an_ungated_register(ungated, tmp_path, clock, latency, setup, hold):
    netlist = ungated / "6_final.v"
    netlist.write_text(netlist.read_text().replace(".CLK(u0_clock)", f".CLK({clock})"))
    folder = tmp_path / "proof"
    data, _ = tightest.tightest(CORNER, 0.5, ungated, LIB, folder)
    found = {(p["from"], p["to"]): p for p in data["pairs"]}
    assert (found["u0", "a0"]["setup_ns"], found["u0", "a0"]["hold_ns"]) == pytest.approx((setup, hold), abs=1e-5)

    # the checker's single-edge view of u0 and its prediction of the run
    for mode in "FC":
        dumped, _ = dump.dump(CORNER, mode, 0.5, ungated, LIB, folder)
        (folder / f"dump_{CORNER}_{mode}.json").write_text(json.dumps(dumped))
    design = inputs.load(CORNER, 0.5, LIB, folder)
    assert design.registers["u0"].gate is None
    assert [design.registers["u0"].single[view].latency for view in ("setup", "hold")] == pytest.approx(
        [latency, latency], abs=1e-5)
    predicted = {(entry.launch, entry.capture): entry for entry in model.tightest(design)}
    assert (predicted["u0", "a0"].setup, predicted["u0", "a0"].hold) == pytest.approx((setup, hold), abs=1e-5)


@pytest.mark.parametrize("with_ungated", [False, True], ids=["gated", "ungated"])
def test_checker_on_the_hand_made_block_agrees_with_opensta(block, tmp_path, with_ungated):
    # The whole chain: both dumps, the checker and its tightest prediction, against the reference
    # and the tightest run, run by run, to the report resolution.
    if with_ungated:
        add_ungated(block / "6_final.v")
    folder = tmp_path / "proof"
    for mode in "FC":
        data, _ = dump.dump(CORNER, mode, 0.5, block, LIB, folder)
        (folder / f"dump_{CORNER}_{mode}.json").write_text(json.dumps(data))
    design = inputs.load(CORNER, 0.5, LIB, folder)
    runs, _ = reference.reference(CORNER, 0.5, block, LIB, folder)
    checked = {(pair.launch, pair.capture): pair for pair in model.check(design)}
    assert sorted(checked) == sorted((entry["from"], entry["to"]) for entry in runs["pairs"])
    for entry in runs["pairs"]:
        pair = checked[entry["from"], entry["to"]]
        for test in ("setup", "hold"):
            for run, slack in entry[f"{test}_ns"].items():
                assert pair.least(test, dict(zip(("gate_a", "gate_b"), run))).slack == pytest.approx(slack, abs=1e-5)
    tight, _ = tightest.tightest(CORNER, 0.5, block, LIB, folder)
    predicted = {(entry.launch, entry.capture): entry for entry in model.tightest(design)}
    for entry in tight["pairs"]:
        found = predicted[entry["from"], entry["to"]]
        assert (found.setup, found.hold) == pytest.approx((entry["setup_ns"], entry["hold_ns"]), abs=1e-5)
    assert model.uncertainty(design) == pytest.approx(tight["uncertainty_ns"]["setup"], abs=1e-6)


def test_unclocked_register_fails_the_reference(block, tmp_path):
    netlist = block / "6_final.v"
    netlist.write_text(netlist.read_text().replace(".CLK(gclk_b_tree)", ".CLK(EN_B)"))
    with pytest.raises(ProofError, match="check_setup: Warning: There is 1 unclocked register"):
        reference.reference(CORNER, 0.5, block, LIB, tmp_path / "proof")


def test_opensta_error_fails_the_run(block, tmp_path):
    netlist = block / "6_final.v"
    netlist.write_text(netlist.read_text().replace("rhc_inv_1 a1_link", "rhc_nand_9 a1_link"))
    with pytest.raises(ProofError, match="unexpected output: Warning 198: .* module rhc_nand_9 not found"):
        dump.dump(CORNER, "F", 0.5, block, LIB, tmp_path / "proof")


# clock paths below the gates, as the probe prints them
def test_clock_paths_from_the_probe_records():
    records = [["clock_path", "a0/CLK", "gate_a/GCLK", "gclk_a_driver/A", "gclk_a_driver/X"],
               ["arrival", "a0/CLK"], ["clock_path", "a1/CLK", "gate_a/GCLK"]]
    found = dump.clock_paths(records, ["a0/CLK", "a1/CLK"], "case")
    assert found == {"a0/CLK": ("gate_a/GCLK", ["gclk_a_driver/A", "gclk_a_driver/X"]),
                     "a1/CLK": ("gate_a/GCLK", [])}


@pytest.mark.parametrize("records, message", [
    ([["clock_path", "a0/CLK"]], "unreadable clock path record"),
    ([["clock_path", "a0/CLK", "gate_a/GCLK", "gclk_a_driver/A"]], "unreadable clock path record"),
    ([["clock_path", "a0/CLK", "gate_a/GCLK"], ["clock_path", "a0/CLK", "gate_b/GCLK"]], "two clock paths to a0/CLK"),
    ([["clock_path", "a1/CLK", "gate_a/GCLK"]], "no clock path to a0/CLK"),
])
def test_clock_paths_that_cannot_be_read_fail(records, message):
    with pytest.raises(ProofError, match=message):
        dump.clock_paths(records, ["a0/CLK"] + (["a1/CLK"] if records[0][1] == "a1/CLK" else []), "case")
