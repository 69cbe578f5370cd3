import json

import pytest

from conftest import spice_workers
from ratehalfclock import ROOT, spice
import ratehalfclock.char as char_package
from ratehalfclock.char import Plan, assemble, bench, characterise, logic, plan, tables, write
from ratehalfclock.char import __main__ as char_main
from ratehalfclock.char.bench import Bench, BenchError, grid, window
from ratehalfclock.char.tables import CharError
from ratehalfclock.library import CellInfo

CASES = ROOT / "tests" / "cases" / "char"
INVERTER = CellInfo("case_inv_1", "combinational", ("A",), {"Y": "!A"})
TT = "tt_025C_3v30"


# functions and arcs
@pytest.mark.parametrize("function, sense", [("!A", "negative_unate"), ("A", "positive_unate"),
                                             ("A'", "negative_unate"), ("A ^ B", "non_unate")])
def test_arc_sense_follows_the_function(function, sense):
    inputs = ["A", "B"] if "B" in function else ["A"]
    arc = logic.arcs(inputs, {"Y": function})[0]
    assert (arc.related_pin, arc.sense) == ("A", sense)


def test_side_states_of_a_nand():
    arcs = logic.arcs(["A", "B"], {"Y": "!(A & B)"})
    assert [(arc.related_pin, arc.sense) for arc in arcs] == [("A", "negative_unate"),
                                                              ("B", "negative_unate")]
    assert [c.side_state for c in arcs[0].rise] == [{"B": 1}]
    assert [c.edge for c in arcs[0].rise] == ["fall"]


@pytest.mark.parametrize("function", ["A &", "(A", "A)", "A $ B", "", "!"])
def test_garbled_function_fails(function):
    with pytest.raises(logic.FunctionError):
        logic.arcs(["A", "B"], {"Y": function})


def test_function_of_a_missing_input_fails():
    with pytest.raises(logic.FunctionError, match="names no input C"):
        logic.arcs(["A"], {"Y": "A & C"})


def test_leakage_states_are_named_as_liberty_when():
    assert [logic.when(state) for state in logic.states(["A", "B"])] == [
        "!A & !B", "!A & B", "A & !B", "A & B"]


# worst of the side states
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_picks_the_largest_delay(order):
    candidates = [{"delay": 0.120, "slew": 0.3}, {"delay": 0.135, "slew": 0.2}]
    chosen = tables.worst([candidates[index] for index in order])
    assert chosen is candidates[1]


def test_worst_of_nothing_fails():
    with pytest.raises(CharError):
        tables.worst([])


# grid
@pytest.mark.parametrize("name, loads", [("rhc_inv_1", [0.001, 0.005, 0.015, 0.04, 0.1]),
                                         ("rhc_buf_4", [0.004, 0.02, 0.06, 0.16, 0.4])])
def test_loads_scale_with_drive(name, loads):
    slews, found = grid(name)
    assert found == loads and len(slews) == 5


def test_workload_load_must_lie_strictly_inside_the_loads():
    assert grid("rhc_inv_20")[1][0] == 0.02
    with pytest.raises(BenchError, match="not inside"):
        grid("rhc_inv_21")


def test_cell_without_drive_fails():
    with pytest.raises(BenchError, match="drive"):
        grid("rhc_inv")


# rails and tie levels
def settled_point(start, end):
    point = spice.Point("p0", "", {}, "tran", [], {})
    point.context = {"before": {"Y": 1}, "after": {"Y": 0}}
    return point, {"Y.v0": start, "Y.v1": end}


@pytest.mark.parametrize("start, end, fails", [
    (3.3 - 0.032, 0.032, False), (3.3 - 0.034, 0.0, True), (3.3, 0.034, True), (0.0, 3.3, True)])
def test_outputs_must_sit_at_their_rails_at_both_ends(start, end, fails):
    point, values = settled_point(start, end)
    if fails:
        with pytest.raises(CharError, match="Y"):
            tables.check_rails("p0", point, values, 3.3)
    else:
        tables.check_rails("p0", point, values, 3.3)


@pytest.mark.parametrize("function, volts, fails", [
    ("1", 2.98, False), ("1", 2.96, True), ("0", 0.32, False), ("0", 0.34, True), ("A", 3.3, True)])
def test_tie_level_within_ten_percent_of_its_rail(function, volts, fails):
    if fails:
        with pytest.raises(CharError):
            tables.tie_level("rhc_tiehi_1", "HI", function, volts, 3.3)
    else:
        assert tables.tie_level("rhc_tiehi_1", "HI", function, volts, 3.3) == volts


# netlist ports
def test_ports_follow_the_netlist(tmp_path):
    netlist = tmp_path / "case_inv_1.spice"
    netlist.write_text(".subckt case_inv_1 A Y\n+ VGND VNB VPB VPWR\n.ends\n")
    assert bench.ports(netlist, "case_inv_1") == ["A", "Y", "VGND", "VNB", "VPB", "VPWR"]


@pytest.mark.parametrize("text, message", [
    (".subckt case_inv_1 A Y VGND VNB VPWR\n.ends\n", "not the pins"),
    (".subckt case_inv_1 A Y Z VGND VNB VPB VPWR\n.ends\n", "not the pins"),
    (".subckt case_inv_2 A Y VGND VNB VPB VPWR\n.ends\n", "no .subckt case_inv_1"),
])
def test_netlist_that_does_not_fit_the_cell_fails(tmp_path, text, message):
    netlist = tmp_path / "case_inv_1.spice"
    netlist.write_text(text)
    with pytest.raises(BenchError, match=message):
        Bench("case_inv_1", TT, "tt", 3.3, 25, netlist, ("A",), {"Y": "!A"})


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        plan(INVERTER, TT, tmp_path / "case_inv_1.spice")


# crossings, on a delay line with no device models
def delay_line(tmp_path, delay_ns):
    netlist = tmp_path / "case_line_1.spice"
    netlist.write_text(".subckt case_line_1 A X VGND VNB VPB VPWR\n"
                       f"T1 A VGND X VGND Z0=50 TD={delay_ns:.6f}n\n"
                       "R1 X VGND 50\n.ends\n")
    line = Bench("case_line_1", TT, "tt", 3.3, 25, netlist, ("A",), {"X": "A"})
    point = line.edge("p0", "A rise, slew 0.1 ns, load 0.001 pF", {}, "A", "rise", 0.1, 0.001)
    job = spice.Job("case_line_1", TT, "line", line.body(models=False), [point])
    return job, point


def line_figures(tmp_path, delay_ns):
    job, point = delay_line(tmp_path, delay_ns)
    values = spice.run(job, tmp_path / "run")["p0"]
    return tables.edge_figures(job.where("p0"), point, values, 3.3, "X")


def test_delay_line_gives_its_delay(tmp_path):
    # A straight ramp through an ideal line: the delay is the line's, the slew the input's.
    figures = line_figures(tmp_path, 1.0)
    assert figures["delay"] == pytest.approx(1.0, abs=0.001)
    assert figures["slew"] == pytest.approx(0.1, abs=0.001)


def test_crossing_just_past_the_simulated_window_fails(tmp_path):
    start, stop, step = window("case_line_1", 0.1, 0.001)
    ramp = 0.1 / 0.6
    end = stop + 2 * step
    with pytest.raises(spice.SpiceError, match=r"case_line_1 tt_025C_3v30 line, point p0"):
        line_figures(tmp_path, end + 0.001 - start - ramp / 2)


@pytest.mark.parametrize("margin, fails", [(-0.01, False), (0.01, True)])
def test_output_reaching_its_rail_just_after_the_window_fails(tmp_path, margin, fails):
    # Every crossing is inside the window, but the output ramp ends 10 ps after it.
    start, stop, step = window("case_line_1", 0.1, 0.001)
    delay = stop + margin - start - 0.1 / 0.6
    if fails:
        with pytest.raises(CharError, match="not settled"):
            line_figures(tmp_path, delay)
    else:
        assert line_figures(tmp_path, delay)["delay"] == pytest.approx(delay, abs=0.001)


# the test inverter and the schematic tie cells through ngspice, with a second bench
SECOND = """.temp 25
VPWR vpwr 0 3.3
.param ain=0
VA a 0 {ain}
XLEAK a y 0 0 vpwr vpwr case_inv_1
VDN dn 0 3.3
XN dn dn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
VSP sp 0 3.3
VDP dp 0 0
XP dp dp sp sp sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
VPT vpt 0 3.3
VT t 0 PWL(0 0 1n 0 1.05n 3.3 21n 3.3 21.05n 0)
XT t ty 0 0 vpt vpt case_inv_1
CT ty 0 0.1p"""


def second_job(netlist):
    body = [spice.models("tt"), f'.include "{netlist}"', *SECOND.splitlines()]
    ops = ["let {p}_ion_n = -i(vdn)", "let {p}_ion_p = i(vdp)", "let {p}_leak = -i(vpwr)"]
    points = [
        spice.Point(name, f"A = {level}", {"ain": 3.3 * level}, "op",
                    [line.format(p=name) for line in ops],
                    {key: f"{name}_{key}" for key in ("ion_n", "ion_p", "leak")})
        for name, level in (("low", 0), ("high", 1))]
    measures = [
        "meas tran edge_fall TRIG v(t) VAL=1.65 RISE=1 TARG v(ty) VAL=1.65 FALL=1",
        "meas tran edge_rise TRIG v(t) VAL=1.65 FALL=1 TARG v(ty) VAL=1.65 RISE=1",
        "meas tran edge_qfall INTEG i(vpt) FROM=1n TO=21n",
        "meas tran edge_qrise INTEG i(vpt) FROM=21n TO=41n",
    ]
    points.append(spice.Point("edge", "A pulse, slew 0.03 ns, load 0.1 pF", {}, "tran 1p 41n 0 2p",
                              measures, {key: f"edge_{key}" for key in
                                         ("fall", "rise", "qfall", "qrise")}))
    return spice.Job("case_inv_1", TT, "second", body, points)


@pytest.fixture(scope="session")
def characterised(tmp_path_factory):
    out = tmp_path_factory.mktemp("char")
    netlist = CASES / "case_inv_1.spice"
    plans = [plan(INVERTER, TT, netlist)]
    for name, function in (("rhc_tiehi_1", "1"), ("rhc_tielo_1", "0")):
        pin = "HI" if function == "1" else "LO"
        plans.append(plan(CellInfo(name, "tie", (), {pin: function}), TT,
                          ROOT / "cells" / f"{name}.spice"))
    second = second_job(netlist)
    jobs = [job for item in plans for job in item.jobs] + [second]
    results = spice.run_all(jobs, workers=spice_workers(), run_root=out / "run")
    records = {item.info.name: json.loads(write(assemble(item, results), out).read_text())
               for item in plans}
    return records, results[second.key]


def test_record_keeps_the_contract(characterised):
    record = characterised[0]["case_inv_1"]
    assert list(record) == ["cell", "corner", "process", "vdd", "temp", "netlist", "runs", "pins",
                            "arcs", "input_energy", "leakage", "outputs_static"]
    assert (record["corner"], record["process"], record["vdd"], record["temp"]) == (TT, "tt", 3.3, 25)
    assert record["netlist"] == "tests/cases/char/case_inv_1.spice"
    assert record["runs"] == 2 * 25 + 2 + 2
    assert record["pins"]["Y"] == {"direction": "output", "function": "!A"}
    assert list(record["pins"]["A"]) == ["direction", "rise_capacitance", "fall_capacitance"]
    arc = record["arcs"][0]
    assert list(arc) == ["pin", "related_pin", "sense", "index_slew", "index_load", "cell_rise",
                         "cell_fall", "rise_transition", "fall_transition", "rise_energy",
                         "fall_energy"]
    assert (arc["pin"], arc["related_pin"], arc["sense"]) == ("Y", "A", "negative_unate")
    for key in list(arc)[5:]:
        assert len(arc[key]) == 5 and all(len(row) == 5 for row in arc[key])
    assert [entry["when"] for entry in record["leakage"]] == ["!A", "A"]
    # each edge of the lone input moves Y, so its energy lives in the arc alone
    assert record["input_energy"] == {}
    assert record["outputs_static"] == {}


def test_inverter_delay_against_on_resistance(characterised):
    # Slew 0.03 ns into 0.1 pF. The nfet (0.65/0.5) gives about 229 uA at 3.3 V, so R_on is
    # about 14.4 kOhm and 0.69 * 14.4 kOhm * 0.1 pF = 0.99 ns for the fall. The pfet (1.0/0.5)
    # gives about 159 uA, 20.8 kOhm and 1.43 ns for the rise.
    record, second = characterised
    arc = record["case_inv_1"]["arcs"][0]
    load = arc["index_load"][4] * 1e-12
    for table, device in (("cell_fall", "ion_n"), ("cell_rise", "ion_p")):
        estimate = 0.69 * (3.3 / second["low"][device]) * load * 1e9
        assert 1 / 1.5 < arc[table][0][4] / estimate < 1.5, (table, arc[table][0][4], estimate)


def test_inverter_tables_against_a_second_bench(characterised):
    # The same point in a plain pulse bench: delays within 5 % or 2 ps, energies within 10 %
    # or 2 fJ. The output rise draws about 27 fJ beyond its load's CV^2 and the fall about
    # -4 fJ, so a swapped edge shows.
    record, second = characterised
    arc = record["case_inv_1"]["arcs"][0]
    edge = second["edge"]
    for table, key in (("cell_fall", "fall"), ("cell_rise", "rise")):
        fresh = edge[key] * 1e9
        assert abs(arc[table][0][4] - fresh) <= max(0.05 * abs(fresh), 0.002), (table, fresh)
    fall = -edge["qfall"] * 3.3 * 1e12
    rise = -edge["qrise"] * 3.3 * 1e12 - 0.1 * 3.3 ** 2
    for table, fresh in (("fall_energy", fall), ("rise_energy", rise)):
        assert abs(arc[table][0][4] - fresh) <= max(0.1 * abs(fresh), 0.002), (table, fresh)


def test_inverter_leakage_against_a_second_bench(characterised):
    record, second = characterised
    leakage = {entry["when"]: entry["power"] for entry in record["case_inv_1"]["leakage"]}
    for when, name in (("!A", "low"), ("A", "high")):
        assert leakage[when] == pytest.approx(second[name]["leak"] * 3.3 * 1e9, rel=0.05)


def test_inverter_pin_capacitance_against_gate_area(characterised):
    # Cox from toxe: 3.9 * 8.854e-12 / 11.6 nm = 2.98 fF/um2 (nfet), / 11.75 nm = 2.94 fF/um2
    # (pfet). Gate area 0.65 * 0.5 and 1.0 * 0.5 um2 give 0.97 + 1.47 fF. Overlap (cgso + cgdo)
    # of 2 * 0.275 fF/um * 0.65 um and 2 * 0.194 fF/um * 1.0 um adds 0.36 + 0.39 fF: 3.18 fF.
    pin = characterised[0]["case_inv_1"]["pins"]["A"]
    estimate = 0.97 + 1.47 + 0.36 + 0.39
    for key in ("rise_capacitance", "fall_capacitance"):
        assert 1 / 1.5 < pin[key] * 1000 / estimate < 1.5, (key, pin[key])


@pytest.mark.parametrize("name, pin, check", [("rhc_tiehi_1", "HI", lambda v: v >= 0.9 * 3.3),
                                              ("rhc_tielo_1", "LO", lambda v: v <= 0.1 * 3.3)])
def test_tie_records(characterised, name, pin, check):
    record = characterised[0][name]
    assert record["arcs"] == [] and record["runs"] == 1
    assert record["pins"] == {pin: {"direction": "output", "function": "1" if pin == "HI" else "0"}}
    assert check(record["outputs_static"][pin])
    assert [entry["when"] for entry in record["leakage"]] == [""]
    assert record["leakage"][0]["power"] >= 0


def test_plan_counts_its_runs():
    found = plan(INVERTER, TT, CASES / "case_inv_1.spice")
    assert isinstance(found, Plan)
    assert [job.table for job in found.jobs] == ["A_Y_rise", "A_Y_fall", "pins", "leakage"]
    assert found.runs == 54


# the characteriser's run
TIES = [CellInfo(name, "tie", (), {pin: function}) for name, pin, function in
        (("rhc_tiehi_1", "HI", "1"), ("rhc_tielo_1", "LO", "0"))]


def test_missing_netlist_fails_before_anything_runs(tmp_path):
    with pytest.raises(CharError, match=r"case_inv_1: no extracted netlist .*absent\.spice \(make extract writes it\)"):
        characterise([INVERTER], [TT], workers=1, run_root=tmp_path / "run", out_root=tmp_path,
                     netlists={"case_inv_1": tmp_path / "absent.spice"})
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("corners, message", [(["nokit"], "unknown corners"), ([], "no corner")])
def test_unknown_or_no_corner_fails(tmp_path, corners, message):
    with pytest.raises(CharError, match=message):
        characterise([INVERTER], corners, workers=1, run_root=tmp_path / "run", out_root=tmp_path,
                     netlists={"case_inv_1": CASES / "case_inv_1.spice"})


def test_char_command_names_the_missing_netlist_in_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(char_package, "EXTRACTED", tmp_path)
    assert char_main.main(["--cells", "rhc_inv_1", "--corners", TT, "-j", "1"]) == 1
    error = capsys.readouterr().err.strip()
    assert error.count("\n") == 0 and "rhc_inv_1: no extracted netlist" in error and "make extract" in error


def test_each_cell_and_corner_is_reported_as_it_ends(tmp_path):
    lines = []
    counts = characterise(TIES, [TT], workers=2, run_root=tmp_path / "run", out_root=tmp_path,
                          netlists={info.name: ROOT / "cells" / f"{info.name}.spice" for info in TIES},
                          report=lines.append)
    assert counts == {("rhc_tiehi_1", TT): 1, ("rhc_tielo_1", TT): 1}
    assert sorted(line.split()[0] for line in lines[:2]) == ["rhc_tiehi_1", "rhc_tielo_1"]
    assert all(line.split()[1:4] == [TT, "1", "runs"] and line.endswith("s in ngspice") for line in lines[:2])
    assert lines[2].split()[:3] == ["total", "2", "runs,"] and lines[2].endswith("2 ngspice sessions")
    assert sorted(path.name for path in (tmp_path / TT).iterdir()) == ["rhc_tiehi_1.json", "rhc_tielo_1.json"]
