import json
import os
import shutil
import subprocess

import pytest

from ratehalfclock import ROOT, library
from ratehalfclock.liberty import lef_path, number, power_groups, read_lef, write
from ratehalfclock.liberty_reader import LibertyError, parse, table_values

CASES = ROOT / "tests" / "cases" / "liberty"
CORNER = "tt_025C_3v30"
SMALL = {name: library.LIBRARY[name] for name in
         ["rhc_tap_1", "rhc_fill_1", "rhc_tiehi_1", "rhc_inv_1", "rhc_buf_1"]}
LEF_FOLDERS = [CASES / "lef", ROOT / "lef"]


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH, so the Liberty cannot be checked with it"
    return path


@pytest.fixture
def char(tmp_path, netlist_root):
    """A private copy of the test cases, free to edit, beside the netlists they name."""
    folder = tmp_path / "char"
    shutil.copytree(CASES / CORNER, folder / CORNER)
    return folder


def edit(char, cell, change):
    path = char / CORNER / f"{cell}.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    return path


def build(char, tmp_path, cells=SMALL):
    return write(CORNER, char, LEF_FOLDERS, tmp_path / "lib", cells, tmp_path / "root")


# reading by the tools
def test_opensta_reads_the_library_without_warning(char, tmp_path):
    lib = build(char, tmp_path)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {lib}\nputs \"cells [llength [get_lib_cells rhc__{CORNER}/*]]\"\n")
    done = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert "Warning" not in log and "Error" not in log, log
    assert f"cells {len(SMALL)}" in log, log


def test_yosys_reads_the_library(char, tmp_path):
    lib = build(char, tmp_path)
    done = subprocess.run([tool("yosys"), "-p", f"read_liberty -lib {lib}"],
                          capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert "ERROR" not in log and "Warning" not in log, log
    assert f"Imported {len(SMALL)} cell types" in log, log


# content
def test_library_holds_what_the_json_and_lef_say(char, tmp_path):
    lib = parse(build(char, tmp_path).read_text())
    assert lib.args == [f"rhc__{CORNER}"]
    assert lib.attributes["nom_voltage"] == "3.3"
    assert lib.attributes["default_max_transition"] == "2.5"
    assert [m for m in lib.complex["voltage_map"]] == [["VPWR", "3.3"], ["VGND", "0"], ["VPB", "3.3"], ["VNB", "0"]]

    inv = lib.one("cell", "rhc_inv_1")
    assert inv.attributes["area"] == "5.8608"
    assert inv.attributes["cell_leakage_power"] == "0.275"
    assert [g.args[0] for g in inv.named("pg_pin")] == ["VPWR", "VGND", "VPB", "VNB"]
    assert inv.one("pin", "A").attributes["capacitance"] == "0.00395"
    output = inv.one("pin", "Y")
    assert output.attributes["max_capacitance"] == "0.15"
    slews, loads, rows = table_values(output.one("timing").one("cell_rise"))
    source = json.loads((CASES / CORNER / "rhc_inv_1.json").read_text())["arcs"][0]
    assert (slews, loads, rows) == (source["index_slew"], source["index_load"], source["cell_rise"])

    tap = lib.one("cell", "rhc_tap_1")
    assert [g.args[0] for g in tap.named("pg_pin")] == ["VPWR", "VGND"]
    assert "cell_leakage_power" not in tap.attributes and not tap.named("pin")
    assert lib.one("cell", "rhc_tiehi_1").one("pin", "HI").attributes["function"] == "1"


def test_rebuild_gives_the_same_text(char, tmp_path):
    first = build(char, tmp_path).read_text()
    assert build(char, tmp_path).read_text() == first
    assert first.startswith("/* Written by ratehalfclock/liberty.py from ")


@pytest.mark.parametrize("value, text", [
    (0.0041, "0.0041"), (1.2e-5, "0.000012"), (1234567.0, "1234570"), (-0.0, "0"), (3.3, "3.3"), (25, "25"),
    (0.123456789, "0.123457")])
def test_number_format(value, text):
    assert number(value) == text


def test_build_lef_is_taken_before_the_committed_one(tmp_path):
    build_lef = tmp_path / "build"
    build_lef.mkdir()
    shutil.copy(ROOT / "lef" / "rhc_tiehi_1.lef", build_lef)
    assert lef_path("rhc_tiehi_1", [build_lef, ROOT / "lef"]) == build_lef / "rhc_tiehi_1.lef"
    assert lef_path("rhc_tap_1", [build_lef, ROOT / "lef"]) == ROOT / "lef" / "rhc_tap_1.lef"


def test_lef_without_size_fails(tmp_path):
    path = tmp_path / "rhc_inv_1.lef"
    path.write_text((CASES / "lef" / "rhc_inv_1.lef").read_text().replace("SIZE 1.440 BY 4.070 ;\n", ""))
    with pytest.raises(LibertyError, match="rhc_inv_1.lef: MACRO rhc_inv_1 has no SIZE"):
        read_lef(path, "rhc_inv_1")


# inputs that must fail, each naming its file
def test_cell_without_json_fails(char, tmp_path):
    cells = SMALL | {"rhc_tielo_1": library.LIBRARY["rhc_tielo_1"]}
    with pytest.raises(LibertyError, match="rhc_tielo_1.json: no such file"):
        build(char, tmp_path, cells)


def test_garbled_json_fails(char, tmp_path):
    (char / CORNER / "rhc_inv_1.json").write_text('{"cell": "rhc_inv_1", "arcs": [')
    with pytest.raises(LibertyError, match="rhc_inv_1.json: not valid JSON"):
        build(char, tmp_path)


# a result against the netlist it names
NETLIST_NS = 1_700_000_000 * 10**9


def dated(char, tmp_path, offset_ns):
    """Dates the inverter's netlist and its record offset_ns after it; returns (record, netlist)."""
    record = char / CORNER / "rhc_inv_1.json"
    netlist = tmp_path / "root" / json.loads(record.read_text())["netlist"]
    os.utime(netlist, ns=(NETLIST_NS, NETLIST_NS))
    os.utime(record, ns=(NETLIST_NS + offset_ns, NETLIST_NS + offset_ns))
    return record, netlist


@pytest.mark.parametrize("offset_ns, passes", [(-1_000_000, False), (0, True), (1_000_000, True)])
def test_result_just_older_than_its_netlist_fails(char, tmp_path, offset_ns, passes):
    record, netlist = dated(char, tmp_path, offset_ns)
    if passes:
        assert "cell (rhc_inv_1)" in build(char, tmp_path).read_text()
        return
    with pytest.raises(LibertyError) as found:
        build(char, tmp_path)
    assert str(found.value) == f"{record} is older than its netlist {netlist}, so make char must run again"


def test_result_whose_netlist_is_missing_fails(char, tmp_path):
    record, netlist = dated(char, tmp_path, 1_000_000)
    netlist.unlink()
    with pytest.raises(LibertyError) as found:
        build(char, tmp_path)
    assert str(found.value) == f"{record} names the netlist {netlist}, which is missing"


def test_json_that_is_not_an_object_fails(char, tmp_path):
    (char / CORNER / "rhc_inv_1.json").write_text("[]")
    with pytest.raises(LibertyError, match="rhc_inv_1.json: top: expected an object"):
        build(char, tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda d: d.pop("leakage"), "missing 'leakage'"),
    (lambda d: d["arcs"][0].pop("fall_energy"), r"arcs\[0\]: missing 'fall_energy'"),
    (lambda d: d["pins"]["A"].pop("rise_capacitance"), "pins.A: missing 'rise_capacitance'"),
    (lambda d: d["pins"]["A"].update(fall_capacitance="0.0038"), "expected a number"),
    (lambda d: d["pins"]["A"].update(fall_capacitance=0), "must be above 0"),
    (lambda d: d["pins"].pop("Y"), "the cell table has"),
    (lambda d: d["pins"]["Y"].update(function="A"), "the cell table says '!A'"),
    (lambda d: d["arcs"][0].update(sense="negative"), "sense 'negative'"),
    (lambda d: d["arcs"][0].update(related_pin="B"), "not an input"),
    (lambda d: d["input_energy"].update(B={"rise": 0.001, "fall": 0.001}), "'B' is not an input"),
    (lambda d: d["arcs"].append(d["arcs"][0]), "second arc from A to Y"),
    (lambda d: d["arcs"][0]["index_load"].reverse(), "must rise strictly"),
    (lambda d: d["leakage"].append({"when": "A & B", "power": 0.3}), r"names \['B'\]"),
    (lambda d: d["leakage"].append({"when": "A", "power": 0.3}), "listed twice"),
    (lambda d: d.update(vdd=3.0), "vdd: is 3.0, the corner has 3.3"),
    (lambda d: d.update(corner="ss_100C_3v00"), "expected 'tt_025C_3v30'"),
    (lambda d: d.update(runs=0), "runs: is 0"),
])
def test_missing_or_malformed_field_fails(char, tmp_path, change, message):
    edit(char, "rhc_inv_1", change)
    with pytest.raises(LibertyError, match=f"rhc_inv_1.json: .*{message}"):
        build(char, tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda d: d["arcs"][0]["cell_rise"].pop(), "has 4 rows, the slew index has 5"),
    (lambda d: d["arcs"][0]["rise_transition"][3].pop(), r"rise_transition\[3\]: has 4 columns, the load index has 5"),
    (lambda d: d["arcs"][0]["fall_energy"][0].append(0.01), r"fall_energy\[0\]: has 6 columns"),
    (lambda d: d["arcs"][0].update(cell_fall=[0.1] * 5), r"cell_fall\[0\]: has no columns"),
])
def test_table_of_the_wrong_shape_fails(char, tmp_path, change, message):
    edit(char, "rhc_inv_1", change)
    with pytest.raises(LibertyError, match=f"rhc_inv_1.json: .*{message}"):
        build(char, tmp_path)


def test_json_for_a_tap_cell_fails(char, tmp_path):
    (char / CORNER / "rhc_tap_1.json").write_text("{}")
    with pytest.raises(LibertyError, match="rhc_tap_1.json: tap cells are not characterised"):
        build(char, tmp_path)


def test_tie_leakage_without_condition_is_read(char, tmp_path):
    tie = parse(build(char, tmp_path).read_text()).one("cell", "rhc_tiehi_1")
    assert tie.attributes["cell_leakage_power"] == "0.08"
    assert not tie.named("leakage_power")


def test_inverter_leakage_without_condition_fails(char, tmp_path):
    edit(char, "rhc_inv_1", lambda d: d["leakage"][0].pop("when"))
    with pytest.raises(LibertyError, match=r"rhc_inv_1.json: leakage\[0\]: needs a when condition"):
        build(char, tmp_path)


def test_liberty_reader_refuses_a_cut_file(char, tmp_path):
    lines = build(char, tmp_path).read_text().splitlines(keepends=True)
    with pytest.raises(LibertyError, match="ends inside"):
        parse("".join(lines[: len(lines) // 2]))
    with pytest.raises(LibertyError, match="unreadable text"):
        parse("".join(lines) + 'note : "0.1, 0.2;\n')


# a dual-edge flip-flop
SEQUENTIAL = SMALL | {"rhc_detff_1": library.LIBRARY["rhc_detff_1"]}


def detff(char, tmp_path):
    return parse(build(char, tmp_path, SEQUENTIAL).read_text()).one("cell", "rhc_detff_1")


def test_tools_read_the_flip_flop_without_warning(char, tmp_path):
    lib = build(char, tmp_path, SEQUENTIAL)
    netlist = tmp_path / "top.v"
    netlist.write_text("module top (input d, input clk, output q);\n"
                       "    rhc_detff_1 r (.D(d), .CLK(clk), .Q(q));\nendmodule\n")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {lib}\nread_verilog {netlist}\nlink_design top\n"
                      "puts \"registers [llength [all_registers -edge_triggered]]\"\n")
    done = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and "Warning" not in log and "Error" not in log, log
    assert "registers 1" in log, log
    done = subprocess.run([tool("yosys"), "-p", f"read_liberty -lib {lib}"],
                          capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and "ERROR" not in log and "Warning" not in log, log
    assert f"Imported {len(SEQUENTIAL)} cell types" in log, log


def test_flip_flop_loads_on_both_clock_edges(char, tmp_path):
    cell = detff(char, tmp_path)
    state = cell.one("ff", "IQ")
    assert state.args == ["IQ", "IQN"]
    assert state.attributes == {"clocked_on": "CLK", "clocked_on_also": "!CLK", "next_state": "D"}
    assert cell.one("pin", "CLK").attributes["clock"] == "true"
    assert "clock" not in cell.one("pin", "D").attributes
    assert cell.one("pin", "Q").attributes["function"] == "IQ"


def test_flip_flop_has_both_clocked_arcs_and_all_four_constraint_groups(char, tmp_path):
    cell = detff(char, tmp_path)
    source = json.loads((CASES / CORNER / "rhc_detff_1.json").read_text())
    arcs = cell.one("pin", "Q").named("timing")
    assert [(t.attributes["related_pin"], t.attributes["timing_type"], t.attributes["timing_sense"])
            for t in arcs] == [("CLK", "rising_edge", "non_unate"), ("CLK", "falling_edge", "non_unate")]
    for timing, arc in zip(arcs, source["arcs"]):
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            assert table_values(timing.one(kind)) == (arc["index_slew"], arc["index_load"], arc[kind])
    groups = cell.one("pin", "D").named("timing")
    assert [(t.attributes["related_pin"], t.attributes["timing_type"]) for t in groups] == [
        ("CLK", "setup_rising"), ("CLK", "setup_falling"), ("CLK", "hold_rising"), ("CLK", "hold_falling")]
    for timing, group in zip(groups, source["constraints"]):
        for kind in ("rise_constraint", "fall_constraint"):
            table = timing.one(kind)
            assert table.args == ["constraint_1"]
            assert table_values(table) == (group["index_data_slew"], group["index_clock_slew"], group[kind])


def test_constraint_template_names_its_variables(char, tmp_path):
    lib = parse(build(char, tmp_path, SEQUENTIAL).read_text())
    template = lib.one("lu_table_template", "constraint_1")
    assert template.attributes["variable_1"] == "constrained_pin_transition"
    assert template.attributes["variable_2"] == "related_pin_transition"


def test_clock_power_is_given_for_each_data_state(char, tmp_path):
    cell = detff(char, tmp_path)
    source = json.loads((CASES / CORNER / "rhc_detff_1.json").read_text())["input_energy"]["CLK"]
    groups = cell.one("pin", "CLK").named("internal_power")
    assert [g.attributes["when"] for g in groups] == ["!D", "D"]
    for group, state in zip(groups, source):
        for edge in ("rise", "fall"):
            assert float(group.one(f"{edge}_power").complex["values"][0][0]) == state[edge]


def test_output_power_is_the_mean_of_the_two_edges(char, tmp_path):
    cell = detff(char, tmp_path)
    source = json.loads((CASES / CORNER / "rhc_detff_1.json").read_text())["arcs"]
    (group,) = cell.one("pin", "Q").named("internal_power")
    assert group.attributes["related_pin"] == "CLK"
    _, _, rows = table_values(group.one("rise_power"))
    mean = (source[0]["rise_energy"][2][3] + source[1]["rise_energy"][2][3]) / 2
    assert rows[2][3] == float(number(mean))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_power_groups_take_the_mean_whatever_the_order(order):
    arcs = [{"pin": "Q", "related_pin": "CLK", "index_slew": [0.1, 0.3], "index_load": [0.01, 0.02],
             "rise_energy": [[r, r], [r, r]], "fall_energy": [[f, f], [f, f]]}
            for r, f in ((0.08, 0.12), (0.10, 0.16))]
    (related, group), = power_groups([arcs[k] for k in order], "case")
    assert related == "CLK"
    assert group["rise_energy"][1][1] == pytest.approx(0.09)
    assert group["fall_energy"][0][0] == pytest.approx(0.14)


@pytest.mark.parametrize("kind", ["setup_rising", "setup_falling", "hold_rising", "hold_falling"])
def test_json_without_a_constraint_group_fails(char, tmp_path, kind):
    edit(char, "rhc_detff_1", lambda d: d.update(
        constraints=[g for g in d["constraints"] if g["timing_type"] != kind]))
    with pytest.raises(LibertyError, match=f"rhc_detff_1.json: constraints: has no {kind} group on D"):
        build(char, tmp_path, SEQUENTIAL)


@pytest.mark.parametrize("kind", ["rising_edge", "falling_edge"])
def test_json_without_a_clocked_arc_fails(char, tmp_path, kind):
    edit(char, "rhc_detff_1", lambda d: d.update(arcs=[a for a in d["arcs"] if a["timing_type"] != kind]))
    with pytest.raises(LibertyError, match=f"rhc_detff_1.json: arcs: has no {kind} arc from CLK to Q"):
        build(char, tmp_path, SEQUENTIAL)


@pytest.mark.parametrize("change, message", [
    (lambda d: d["constraints"][1].update(timing_type="setup_rising"), "second setup_rising group on D"),
    (lambda d: d["constraints"][0].update(timing_type="recovery_rising"), "recovery_rising on 'D'"),
    (lambda d: d["constraints"][0].update(related_pin="D"), "is not the clock CLK"),
    (lambda d: d["constraints"][0]["rise_constraint"].pop(), "has 2 rows, the data slew index has 3"),
    (lambda d: d["constraints"][0]["fall_constraint"][1].pop(), "has 2 columns, the clock slew index has 3"),
    (lambda d: d["constraints"][2]["index_clock_slew"].reverse(), "must rise strictly"),
    (lambda d: d["arcs"][0].update(timing_type="combinational"), "timing_type 'combinational'"),
    (lambda d: d["arcs"][1].update(timing_type="rising_edge"), "second rising_edge arc from CLK to Q"),
    (lambda d: d["pins"]["CLK"].pop("clock"), "but CLK is the clock"),
    (lambda d: d["pins"]["D"].update(clock=True), "but D is not the clock"),
    (lambda d: d["storage"].update(edges=["rise"]), "storage: is"),
    (lambda d: d.pop("storage"), "missing 'storage'"),
    (lambda d: d["input_energy"]["CLK"][0].update(when="!EN"), "does not name pins"),
])
def test_malformed_flip_flop_json_fails(char, tmp_path, change, message):
    edit(char, "rhc_detff_1", change)
    with pytest.raises(LibertyError, match=f"rhc_detff_1.json: .*{message}"):
        build(char, tmp_path, SEQUENTIAL)


def test_only_drawn_cells_are_written_by_default():
    drawn = library.drawn()
    assert list(drawn) == [name for name in library.LIBRARY if name in drawn]
    assert "rhc_inv_1" in drawn


# the clock gate
GATED = SMALL | {"rhc_detcg_1": library.LIBRARY["rhc_detcg_1"]}


def clock_gate(char, tmp_path):
    return parse(build(char, tmp_path, GATED).read_text()).one("cell", "rhc_detcg_1")


def test_tools_read_the_clock_gate_without_warning(char, tmp_path):
    lib = build(char, tmp_path, GATED)
    netlist = tmp_path / "top.v"
    netlist.write_text("module top (input en, input clk, output gclk);\n"
                       "    rhc_detcg_1 g (.EN(en), .CLK(clk), .GCLK(gclk));\nendmodule\n")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {lib}\nread_verilog {netlist}\nlink_design top\n"
                      "puts \"registers [llength [all_registers -edge_triggered]]\"\n")
    done = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and "Warning" not in log and "Error" not in log, log
    assert "registers 1" in log, log
    done = subprocess.run([tool("yosys"), "-p", f"read_liberty -lib {lib}"],
                          capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and "ERROR" not in log and "Warning" not in log, log
    assert f"Imported {len(GATED)} cell types" in log, log


def test_clock_gate_toggles_on_both_clock_edges(char, tmp_path):
    cell = clock_gate(char, tmp_path)
    state = cell.one("ff", "IQ")
    assert state.attributes == {"clocked_on": "CLK", "clocked_on_also": "!CLK", "next_state": "(EN ^ IQ)"}
    assert cell.one("pin", "GCLK").attributes["function"] == "IQ"
    assert cell.one("pin", "CLK").attributes["clock"] == "true"
    text = build(char, tmp_path, GATED).read_text()
    assert "/* no reset, power-up level not defined: simulation starts store_hi at 0, so IQ at 0 */" in text


def test_clock_gate_arcs_hold_the_four_edge_delays(char, tmp_path):
    # rising_edge: GCLK rises (mode F) or falls (mode C) at a CLK rise; falling_edge the same at a fall
    cell = clock_gate(char, tmp_path)
    source = json.loads((CASES / CORNER / "rhc_detcg_1.json").read_text())
    arcs = cell.one("pin", "GCLK").named("timing")
    assert [t.attributes["timing_type"] for t in arcs] == ["rising_edge", "falling_edge"]
    for timing, arc in zip(arcs, source["arcs"]):
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            assert table_values(timing.one(kind)) == (arc["index_slew"], arc["index_load"], arc[kind])
    _, loads, _ = table_values(arcs[0].one("cell_rise"))
    assert loads[2] == 0.045 and loads[0] < 0.021 < loads[-1]


def test_clock_gate_en_groups_keep_the_larger_state(char, tmp_path):
    cell = clock_gate(char, tmp_path)
    source = json.loads((CASES / CORNER / "rhc_detcg_1.json").read_text())["constraints"]
    groups = cell.one("pin", "EN").named("timing")
    assert [t.attributes["timing_type"] for t in groups] == [
        "setup_rising", "setup_falling", "hold_rising", "hold_falling"]
    for timing, group in zip(groups, source):
        for sense in ("rise", "fall"):
            _, _, rows = table_values(timing.one(f"{sense}_constraint"))
            states = group[f"{sense}_states"]
            assert rows == [[max(low, high) for low, high in zip(*pair)]
                            for pair in zip(states["GCLK=0"], states["GCLK=1"])]


def test_clock_pin_power_is_only_the_gated_edges(char, tmp_path):
    # With EN at 1 every CLK edge toggles GCLK, and the GCLK arcs carry that energy.
    cell = clock_gate(char, tmp_path)
    groups = cell.one("pin", "CLK").named("internal_power")
    assert [g.attributes["when"] for g in groups] == ["!EN"]
    assert [g.attributes["when"] for g in cell.one("pin", "EN").named("internal_power")] == ["!CLK", "CLK"]
    (output,) = cell.one("pin", "GCLK").named("internal_power")
    assert output.attributes["related_pin"] == "CLK"


@pytest.mark.parametrize("change, message", [
    (lambda d: d["storage"].pop("power_up"), "missing 'power_up'"),
    (lambda d: d["storage"]["power_up"].update(node="store_lo"), "storage: is"),
    (lambda d: d["storage"]["power_up"].update(level=1), "storage: is"),
    (lambda d: d["storage"].update(next_state="EN"), "storage: is"),
])
def test_clock_gate_json_with_another_state_fails(char, tmp_path, change, message):
    edit(char, "rhc_detcg_1", change)
    with pytest.raises(LibertyError, match=f"rhc_detcg_1.json: .*{message}"):
        build(char, tmp_path, GATED)
