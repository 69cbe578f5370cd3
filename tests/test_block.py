import os
import shutil
import subprocess
from pathlib import Path

import pytest

from ratehalfclock import ROOT, library
from ratehalfclock.block import masters, shiftreg
from ratehalfclock.block.masters import MastersError, compare, masters_of, parse_listing, row_cells
from ratehalfclock.block.shiftreg import BlockError, build, stage_pins, write

CASES = ROOT / "tests" / "cases" / "block"
LIBERTY = ROOT / "lib" / "rhc__tt_025C_3v30.lib"
CASE_CONFIG = CASES / "library.toml"
LOGIC = ["rhc_buf_1", "rhc_buf_4", "rhc_inv_1", "rhc_inv_4", "rhc_tiehi_1", "rhc_tielo_1"]
FLOW_KINDS = ("tap", "fill")


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH, so the block cannot be checked with it"
    return path


# netlist: refusals
@pytest.mark.parametrize("cells, message", [
    (["rhc_inv_1", "rhc_nocell_1"], "unknown cell 'rhc_nocell_1'"),
    (["rhc_inv_1", "rhc_tap_1"], "rhc_tap_1 is a tap cell"),
    (["rhc_fill_2"], "rhc_fill_2 is a fill cell"),
    ([], "no cells requested"),
])
def test_cells_outside_the_logic_rows_are_refused(cells, message):
    with pytest.raises(BlockError, match=message):
        build(cells)


def test_unknown_cell_exits_non_zero(tmp_path, capsys):
    out = tmp_path / "rhc_block.v"
    assert shiftreg.main(["--liberty", str(LIBERTY), "--out", str(out), "--cells", "rhc_nocell_1"]) == 1
    assert "rhc_nocell_1" in capsys.readouterr().err
    assert not out.exists()


def test_missing_liberty_is_refused(tmp_path, capsys):
    out = tmp_path / "rhc_block.v"
    assert shiftreg.main(["--liberty", str(tmp_path / "none.lib"), "--out", str(out)]) == 1
    assert "no such Liberty file" in capsys.readouterr().err
    assert not out.exists()


def test_liberty_cut_short_is_refused(tmp_path):
    cut = tmp_path / "cut.lib"
    cut.write_text(LIBERTY.read_text()[:4000])
    with pytest.raises(BlockError, match="unreadable Liberty file"):
        write(tmp_path / "rhc_block.v", cut)


@pytest.mark.parametrize("cells, fails", [(None, True), (["rhc_tiehi_1", "rhc_inv_1", "rhc_buf_1"], False)])
def test_liberty_lacking_a_placed_cell_is_refused(tmp_path, cells, fails):
    if fails:
        with pytest.raises(BlockError, match=r"0 cell \(rhc_buf_4\) groups"):
            write(tmp_path / "rhc_block.v", CASES / "no_buf_4.lib", cells)
    else:
        assert write(tmp_path / "rhc_block.v", CASES / "no_buf_4.lib", cells).cells() == sorted(cells)


def test_liberty_lacking_a_connected_pin_is_refused(tmp_path):
    with pytest.raises(BlockError, match=r"cell \(rhc_inv_4\) has no single pin \(Y\)"):
        write(tmp_path / "rhc_block.v", CASES / "wrong_pin.lib", LOGIC)


# netlist: contents
@pytest.mark.parametrize("cells", [None, ["rhc_inv_4"], ["rhc_buf_1", "rhc_tielo_1"], ["rhc_tiehi_1"],
                                   ["rhc_inv_1", "rhc_inv_4", "rhc_buf_4"]])
def test_netlist_places_every_requested_cell(tmp_path, cells):
    out = tmp_path / "rhc_block.v"
    write(out, LIBERTY, cells)
    found, _ = masters_of(out)
    assert found == sorted(cells or shiftreg.logic_cells())
    assert out.read_text().startswith("// Written by python -m ratehalfclock.block.shiftreg --liberty ")


def test_default_netlist_and_flow_cells_make_up_the_library_rows(tmp_path):
    out = tmp_path / "rhc_block.v"
    write(out, LIBERTY)
    found, _ = masters_of(out)
    placed_by_flow = [cell for cell in row_cells() if library.LIBRARY[cell].kind in FLOW_KINDS]
    assert compare(found + placed_by_flow, row_cells()) == []


def test_chains_are_non_inverting_and_differ_in_length():
    block = build()
    driver = {net: instance for instance in block.instances for pin, net in instance.pins
              if pin in library.LIBRARY[instance.cell].outputs}
    lengths = []
    for k in range(shiftreg.DATA_WIDTH):
        net, stages, inversions = f"Q[{k}]", 0, 0
        while net != f"D[{k}]":
            instance = driver[net]
            source, _, inverting = stage_pins(instance.cell)
            net, stages, inversions = dict(instance.pins)[source], stages + 1, inversions + inverting
        assert inversions % 2 == 0, f"chain {k} inverts"
        lengths.append(stages)
    assert len(set(lengths)) == len(lengths), lengths


def test_shift_register_links_are_non_inverting_and_differ_in_length():
    block = build(["rhc_inv_1", "rhc_inv_4", "rhc_buf_1", "rhc_buf_4", "rhc_detff_1"])
    driver = {net: instance for instance in block.instances for pin, net in instance.pins
              if pin in library.LIBRARY[instance.cell].outputs}
    net, links, stages, inversions = "DETFF_OUT", [], 0, 0
    while net != "DETFF_IN":
        instance = driver[net]
        pins = dict(instance.pins)
        if instance.cell == "rhc_detff_1":
            assert pins["CLK"] == "clk_tree", instance.name
            if stages:
                assert inversions % 2 == 0, f"the link into {instance.name} inverts"
                links.append(stages)
            net, stages, inversions = pins["D"], 0, 0
            continue
        source, _, inverting = stage_pins(instance.cell)
        net, stages, inversions = pins[source], stages + 1, inversions + inverting
    assert len(links) == shiftreg.REGISTER_BITS["dual"] - 1
    assert all(a != b for a, b in zip(links, links[1:])), links


def test_domains_run_from_a_into_b_and_back():
    block = build()
    driver = {net: instance for instance in block.instances for pin, net in instance.pins
              if pin in library.LIBRARY[instance.cell].outputs}
    net, trees, links, stages = "DOMAIN_OUT", [], [], 0
    while net != "DOMAIN_IN":
        instance = driver[net]
        pins = dict(instance.pins)
        if instance.cell == "rhc_detff_1":
            trees.append(pins["CLK"])
            if stages:
                links.append(stages)
            net, stages = pins["D"], 0
            continue
        source, _, _ = stage_pins(instance.cell)
        net, stages = pins[source], stages + 1
    trees.reverse()
    assert trees == ["gclk_a_tree"] * 6 + ["gclk_b_tree"] * 8 + ["gclk_a_tree"] * 6
    assert all(a != b for a, b in zip(links, links[1:])), links


@pytest.mark.parametrize("domain", ["a", "b"])
def test_each_domain_has_its_gate_enable_and_buffer(domain):
    pins = {instance.name: (instance.cell, dict(instance.pins)) for instance in build().instances}
    assert pins[f"enable_{domain}"] == ("rhc_dff_1", {"D": f"EN_{domain.upper()}", "CLK": "clk_tree",
                                                      "Q": f"gate_{domain}_enable"})
    assert pins[f"gate_{domain}"] == ("rhc_detcg_1", {"EN": f"gate_{domain}_enable", "CLK": "clk_tree",
                                                      "GCLK": f"gclk_{domain}"})
    assert pins[f"gclk_{domain}_driver"] == ("rhc_buf_4", {"A": f"gclk_{domain}", "X": f"gclk_{domain}_tree"})


@pytest.mark.parametrize("cells", [["rhc_buf_4", "rhc_detcg_1", "rhc_detff_1"],
                                   ["rhc_buf_4", "rhc_detcg_1", "rhc_dff_1"]])
def test_clock_gate_without_both_register_kinds_is_refused(cells):
    with pytest.raises(BlockError, match="needs a dual-edge register"):
        build(cells)


def test_clock_gate_is_no_shift_register_bit():
    block = shiftreg.Block("rhc_case")
    with pytest.raises(BlockError, match="cannot be a shift register bit"):
        shiftreg.add_shift_register(block, "rhc_detcg_1", [], "CLK")


@pytest.mark.parametrize("cell, bits", [("rhc_detff_1", 12), ("rhc_dff_1", 4)])
def test_shift_register_without_gates_links_registers_directly(cell, bits):
    block = build([cell])
    registers = [dict(i.pins) for i in block.instances if i.cell == cell]
    assert len(registers) == bits
    assert [r["D"] for r in registers[1:]] == [r["Q"] for r in registers[:-1]]


@pytest.mark.parametrize("cell", ["rhc_inv_1", "rhc_tiehi_1"])
def test_shift_register_of_a_cell_without_storage_is_refused(cell):
    block = shiftreg.Block("rhc_case")
    block.port("CLK", "input")
    with pytest.raises(BlockError, match="cannot be a shift register bit"):
        shiftreg.add_shift_register(block, cell, [], "CLK")


@pytest.mark.parametrize("extra, message", [
    ({"A": "D", "Y": "Q"}, "net Q has 2 drivers"),
    ({"A": "n2", "Y": "P"}, "net n2 has 0 drivers"),
    ({"A": "D", "Y": "n3"}, "net n3 drives nothing"),
])
def test_block_with_a_bad_net_is_refused(extra, message):
    block = shiftreg.Block("rhc_case")
    block.port("D", "input")
    block.port("Q", "output")
    block.add("first", "rhc_inv_1", A="D", Y="Q")
    if extra["Y"] == "P":
        block.port("P", "output")
    block.add("second", "rhc_inv_4", **extra)
    with pytest.raises(BlockError, match=message):
        block.check()


def test_nets_that_differ_only_in_case_are_refused():
    block = shiftreg.Block("rhc_case")
    block.port("EN_A", "input")
    block.port("Q", "output")
    block.add("first", "rhc_inv_1", A="EN_A", Y="en_a")
    block.add("second", "rhc_inv_1", A="en_a", Y="Q")
    with pytest.raises(BlockError, match="nets EN_A and en_a differ only in case"):
        block.check()


def test_built_netlist_has_no_nets_that_differ_only_in_case():
    block = build()
    nets = {net for instance in block.instances for _, net in instance.pins}
    nets |= {bit for port in block.ports for bit in port.bits()}
    assert len({net.lower() for net in nets}) == len(nets)


def test_connections_must_name_the_cell_pins():
    with pytest.raises(BlockError, match="rhc_buf_1 has pins A X, the connections name A Y"):
        shiftreg.Block("rhc_case").add("first", "rhc_buf_1", A="D", Y="Q")


def test_netlist_is_deterministic(tmp_path):
    first, second = tmp_path / "first" / "rhc_block.v", tmp_path / "second" / "rhc_block.v"
    write(first, LIBERTY)
    write(second, LIBERTY)
    body = first.read_text().split("\n", 1)[1]
    assert body == second.read_text().split("\n", 1)[1]
    write(first, LIBERTY)
    assert first.read_text().split("\n", 1)[1] == body


def test_yosys_reads_the_netlist_with_the_cell_models(tmp_path):
    out = tmp_path / "rhc_block.v"
    write(out, LIBERTY)
    models = " ".join(str(path) for path in sorted((ROOT / "cells").glob("*.v")))
    script = f"read_verilog -lib {models}; read_verilog {out}; hierarchy -check -top rhc_block"
    done = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True,
                          timeout=120, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout + done.stderr


# every-cell check on netlists
def test_complete_netlist_passes(capsys):
    assert masters.main([str(CASES / "complete.v"), "--config", str(CASE_CONFIG)]) == 0
    assert "every one of the 9 row cells is placed" in capsys.readouterr().out


@pytest.mark.parametrize("case, problems", [
    ("missing_buf_4.v", ["missing row cell: rhc_buf_4"]),
    ("foreign_master.v", ["not a row cell: sky130_fd_sc_hd__inv_1"]),
])
def test_netlist_unlike_the_rows_fails_and_names_the_cell(capsys, case, problems):
    assert masters.main([str(CASES / case), "--config", str(CASE_CONFIG)]) == 1
    out = capsys.readouterr().out
    assert [line for line in out.splitlines() if not line.startswith(" ")][1:] == problems


@pytest.mark.parametrize("design, message", [
    (CASES / "garbled.v", r"line 14: unparsed statement"),
    (CASES / "truncated.v", "ends inside a statement"),
    (CASES / "none.v", "no such file"),
    (CASES / "no_buf_4.lib", r"expected an \.odb database or a \.v netlist"),
    (CASES / "garbled.odb", "openroad exited with 1"),
    (CASES / "none.odb", "no such file"),
])
def test_garbled_or_missing_design_fails(capsys, design, message):
    with pytest.raises(MastersError, match=message):
        masters_of(design)
    assert masters.main([str(design), "--config", str(CASE_CONFIG)]) == 1


def test_missing_openroad_fails(tmp_path):
    with pytest.raises(MastersError, match="is not on PATH"):
        masters_of(CASES / "garbled.odb", openroad=str(tmp_path / "openroad"))


@pytest.mark.parametrize("text, message", [
    ("", "empty master list"),
    ("rhc_inv_1\nrhc_buf_1\n", "no end line"),
    ("rhc_inv_1\nrhc_buf_1\nend 1\n", "2 masters for 1 instances"),
    ("end 0\n", "0 masters for 0 instances"),
    ("rhc_inv_1\nrhc_inv_1\nend 2\n", "names a master twice"),
    ("rhc inv_1\nend 1\n", "unreadable master name"),
])
def test_garbled_master_list_fails(text, message):
    with pytest.raises(MastersError, match=message):
        parse_listing(text, "case")


def test_master_list_is_read():
    assert parse_listing("rhc_inv_1\nrhc_buf_1\nend 2\n", "case") == (["rhc_buf_1", "rhc_inv_1"], 2)


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("[library\ncells = []\n", "unreadable"),
    ("[corner]\nname = 'tt'\n", "must be a non-empty list"),
    ("[library]\ncells = []\n", "must be a non-empty list"),
    ("[library]\ncells = ['rhc_inv_1', 2]\n", "must be a non-empty list"),
    ("[library]\ncells = ['rhc_inv_1', 'rhc_inv_1']\n", "lists a cell twice"),
])
def test_garbled_or_missing_config_fails(tmp_path, text, message):
    config = tmp_path / "rhc.toml"
    if text is not None:
        config.write_text(text)
    with pytest.raises(MastersError, match=message):
        row_cells(config)


# every-cell check on a database
@pytest.fixture(scope="module")
def logic_odb(tmp_path_factory):
    """logic.v linked on the library's LEF and written out, without the flow."""
    flow_home = os.environ.get("FLOW_HOME")
    assert flow_home, "FLOW_HOME is not set, so the technology LEF cannot be found"
    tlef = Path(flow_home) / "platforms" / "sky130hd" / "lef" / "sky130_fd_sc_hd.tlef"
    assert tlef.is_file(), f"no technology LEF at {tlef}"
    folder = tmp_path_factory.mktemp("odb")
    odb = folder / "logic.odb"
    lefs = [tlef, ROOT / "lef" / "rhc_site.lef"]
    lefs += [path for path in sorted((ROOT / "lef").glob("*.lef")) if path.name != "rhc_site.lef"]
    script = folder / "write.tcl"
    script.write_text("".join(f"read_lef {path}\n" for path in lefs)
                      + f"read_verilog {CASES / 'logic.v'}\nlink_design rhc_case_logic\nwrite_db {odb}\n")
    done = subprocess.run([tool("openroad"), "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                          capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    assert done.returncode == 0 and odb.is_file(), done.stdout + done.stderr
    return odb


def test_database_masters_are_read(logic_odb, capsys):
    assert masters_of(logic_odb) == (LOGIC, 6)
    assert masters.main([str(logic_odb), "--cells", *LOGIC]) == 0


def test_database_without_taps_and_fill_fails_against_the_rows(logic_odb):
    found, _ = masters_of(logic_odb)
    assert compare(found, row_cells(CASE_CONFIG)) == [
        "missing row cell: rhc_tap_1", "missing row cell: rhc_fill_1", "missing row cell: rhc_fill_2"]
