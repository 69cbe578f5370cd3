import json
import re
import shutil
import subprocess

import pytest

from ratehalfclock import ROOT, library
from ratehalfclock.liberty import write
from ratehalfclock.liberty_reader import parse, table_values
from ratehalfclock.verilog import (BEGIN, END, SPECIFY_LOAD, VerilogError, check_within, larger, nearest,
                                   specify_lines, with_specify, write_all)

CASES = ROOT / "tests" / "cases" / "liberty"
CORNER = "tt_025C_3v30"
WITH_ARCS = ["rhc_inv_1", "rhc_buf_1"]
WITHOUT_ARCS = ["rhc_tap_1", "rhc_fill_1", "rhc_tiehi_1"]
ARC = re.compile(r"\((\w+) => (\w+)\) = \(([-\d.]+), ([-\d.]+)\);")


@pytest.fixture
def lib(tmp_path, netlist_root):
    cells = {name: library.LIBRARY[name] for name in WITHOUT_ARCS + WITH_ARCS}
    return write(CORNER, CASES, [CASES / "lef", ROOT / "lef"], tmp_path / "lib", cells, netlist_root)


@pytest.fixture
def models(lib, tmp_path):
    out = tmp_path / "verilog"
    return (write_all(lib, CASES, out, WITH_ARCS) + write_all(lib, ROOT / "cells", out, WITHOUT_ARCS))


# load picker
@pytest.mark.parametrize("indices, expected", [
    ([0.01, 0.03], 1),      # 0.011 below, 0.009 above
    ([0.015, 0.03], 0),     # 0.006 below, 0.009 above
    ([0.001, 0.005, 0.02, 0.06], 2),
    ([0.03, 0.08], 0),
    ([0.001, 0.01], 1),
])
def test_nearest_load(indices, expected):
    assert nearest(indices, SPECIFY_LOAD) == expected


def test_equal_distances_go_to_the_lighter_load():
    assert nearest([0.25, 0.75], 0.5) == 0


# specify values
def test_specify_values_are_the_liberty_entries(lib, models):
    cells = parse(lib.read_text())
    for path in models[: len(WITH_ARCS)]:
        name = path.stem
        arcs = ARC.findall(path.read_text())
        assert len(arcs) == 1, path.read_text()
        related, pin, rise, fall = arcs[0]
        timing = cells.one("cell", name).one("pin", pin).one("timing")
        source = json.loads((CASES / CORNER / f"{name}.json").read_text())["arcs"][0]
        for text, kind in ((rise, "cell_rise"), (fall, "cell_fall")):
            slews, loads, rows = table_values(timing.one(kind))
            entry = rows[(len(slews) - 1) // 2][nearest(loads, SPECIFY_LOAD)]
            assert float(text) == entry == source[kind][2][2]


def test_specify_block_sits_between_the_markers(models):
    inverter = models[0].read_text()
    committed = (CASES / "rhc_inv_1.v").read_text()
    before, after = committed.split(BEGIN)[0], committed.split(END)[1]
    assert inverter.startswith(before + BEGIN + "\n    specify\n        (A => Y) = (")
    assert inverter.endswith("    endspecify\n    " + END + after)


def test_cells_without_arcs_are_copied_unchanged(models):
    for path in models[len(WITH_ARCS):]:
        assert path.read_text() == (ROOT / "cells" / path.name).read_text()
        assert "specify" not in path.read_text()


@pytest.mark.parametrize("value, fails", [(0.0635, False), (1.92, False), (1.9201, True), (0.0634, True)])
def test_value_outside_its_table_fails(value, fails):
    rows = [[0.0635, 0.244], [0.5045, 1.92]]
    if fails:
        with pytest.raises(VerilogError, match="outside its table"):
            check_within(value, rows, "rhc_inv_1 A to Y cell_rise")
    else:
        assert check_within(value, rows, "rhc_inv_1 A to Y cell_rise") == value


# markers and inputs
def test_cell_with_arcs_and_no_markers_fails():
    text = (ROOT / "cells" / "rhc_tiehi_1.v").read_text()
    with pytest.raises(VerilogError, match="no specify markers"):
        with_specify(text, ["(A => Y) = (0.3, 0.2);"], "cells/rhc_tiehi_1.v")


@pytest.mark.parametrize("order", [[END, BEGIN], [BEGIN, BEGIN, END], [BEGIN]])
def test_markers_out_of_order_fail(order):
    text = "module m;\n" + "".join(f"    {line}\n" for line in order) + "endmodule\n"
    with pytest.raises(VerilogError, match="exactly one"):
        with_specify(text, [], "m.v")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(VerilogError, match="rhc__tt_025C_3v30.lib: no such file"):
        write_all(tmp_path / "rhc__tt_025C_3v30.lib", CASES, tmp_path, WITH_ARCS)


def test_cell_missing_from_the_liberty_fails(lib, tmp_path):
    with pytest.raises(VerilogError, match="0 groups cell rhc_tielo_1"):
        write_all(lib, ROOT / "cells", tmp_path, ["rhc_tielo_1"])


def test_missing_model_fails(lib, tmp_path):
    with pytest.raises(VerilogError, match="rhc_inv_1.v: no such file"):
        write_all(lib, tmp_path, tmp_path / "verilog", ["rhc_inv_1"])


def test_committed_models_with_arcs_carry_the_markers():
    for info in library.LIBRARY.values():
        if info.inputs:
            lines = [line.strip() for line in (ROOT / "cells" / f"{info.name}.v").read_text().splitlines()]
            assert lines.count(BEGIN) == 1 and lines.count(END) == 1, info.name


# compile
@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_icarus_compiles_every_written_model(models, tmp_path, defines):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH, so the models cannot be compiled"
    for path in models:
        done = subprocess.run([iverilog, "-g2012", "-gspecify", *defines, "-o", str(tmp_path / "a.out"), str(path)],
                              capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
        assert done.returncode == 0 and not done.stderr, f"{path.name}: {done.stdout}{done.stderr}"


# the dual-edge flip-flop
EDGE_PATH = re.compile(r"\((posedge|negedge) CLK => \(Q \+: D\)\) = \(([-\d.]+), ([-\d.]+)\);")
CHECK = re.compile(r"\$(setup|hold)\((?:D, )?(posedge|negedge) CLK(?:, D)?, ([-\d.]+)\);")
TIMING_CHECK_WARNING = "warning: Timing checks are not supported."


@pytest.fixture
def flip_flop(tmp_path, netlist_root):
    cells = {name: library.LIBRARY[name] for name in WITH_ARCS + ["rhc_detff_1"]}
    lib = write(CORNER, CASES, [CASES / "lef", ROOT / "lef"], tmp_path / "lib", cells, netlist_root)
    (model,) = write_all(lib, ROOT / "cells", tmp_path / "verilog", ["rhc_detff_1"])
    return lib, model


def test_edge_paths_are_the_liberty_entries(flip_flop):
    lib, model = flip_flop
    pin = parse(lib.read_text()).one("cell", "rhc_detff_1").one("pin", "Q")
    paths = EDGE_PATH.findall(model.read_text())
    assert [edge for edge, _, _ in paths] == ["posedge", "negedge"]
    for (edge, rise, fall), timing in zip(paths, pin.named("timing")):
        assert timing.attributes["timing_type"] == {"posedge": "rising_edge", "negedge": "falling_edge"}[edge]
        for text, kind in ((rise, "cell_rise"), (fall, "cell_fall")):
            slews, loads, rows = table_values(timing.one(kind))
            assert float(text) == rows[(len(slews) - 1) // 2][nearest(loads, SPECIFY_LOAD)]


def test_setup_and_hold_take_the_larger_sense_at_the_middle_point(flip_flop):
    lib, model = flip_flop
    pin = parse(lib.read_text()).one("cell", "rhc_detff_1").one("pin", "D")
    checks = CHECK.findall(model.read_text())
    assert [(task, edge) for task, edge, _ in checks] == [
        ("setup", "posedge"), ("setup", "negedge"), ("hold", "posedge"), ("hold", "negedge")]
    kinds = {("setup", "posedge"): "setup_rising", ("setup", "negedge"): "setup_falling",
             ("hold", "posedge"): "hold_rising", ("hold", "negedge"): "hold_falling"}
    for task, edge, value in checks:
        (timing,) = [t for t in pin.named("timing") if t.attributes["timing_type"] == kinds[(task, edge)]]
        middles = []
        for kind in ("rise_constraint", "fall_constraint"):
            data_slews, clock_slews, rows = table_values(timing.one(kind))
            middles.append(rows[(len(data_slews) - 1) // 2][(len(clock_slews) - 1) // 2])
        assert float(value) == max(middles)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_larger_of_two_senses_whatever_the_order(order):
    values = [-0.061, 0.012]
    assert larger([values[k] for k in order]) == 0.012


def test_larger_of_nothing_fails():
    with pytest.raises(VerilogError):
        larger([])


@pytest.mark.parametrize("state", ["(D & CLK)", "(D ^ CLK ^ IQ)", "!IQ"])
def test_edge_path_needs_one_pin_in_its_next_state(flip_flop, state):
    lib, _ = flip_flop
    text = lib.read_text().replace('next_state : "D";', f'next_state : "{state}";')
    with pytest.raises(VerilogError, match="is neither one pin nor one pin and the stored bit"):
        specify_lines(parse(text).one("cell", "rhc_detff_1"))


def test_edge_path_of_a_toggle_has_no_polarity(flip_flop):
    lib, _ = flip_flop
    text = lib.read_text().replace('next_state : "D";', 'next_state : "(D ^ IQ)";')
    lines = specify_lines(parse(text).one("cell", "rhc_detff_1"))
    assert lines[0].startswith("(posedge CLK => (Q : D)) = (")


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_icarus_runs_the_flip_flop_on_both_edges(flip_flop, tmp_path, defines):
    _, model = flip_flop
    bench = tmp_path / "bench.v"
    bench.write_text("""`timescale 1ns / 1ps
module bench;
    reg D = 0, CLK = 0;
    wire Q;
    rhc_detff_1 dut (.D(D), .CLK(CLK), .Q(Q));
    initial begin
        #5 D = 1; #5 CLK = 1; #2 $display("rise %b", Q);
        #3 D = 0; #5 CLK = 0; #2 $display("fall %b", Q);
        #3 D = 1; #2 $display("held %b", Q);
        $finish;
    end
endmodule
""")
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH, so the model cannot be compiled"
    done = subprocess.run([iverilog, "-g2012", "-gspecify", *defines, "-o", str(tmp_path / "a.out"),
                           str(model), str(bench)], capture_output=True, text=True, timeout=120,
                          stdin=subprocess.DEVNULL)
    # Icarus parses the timing checks and says it does not run them; nothing else may be said.
    others = [line for line in done.stderr.splitlines() if not line.endswith(TIMING_CHECK_WARNING)]
    assert done.returncode == 0 and not others and not done.stdout, done.stdout + done.stderr
    ran = subprocess.run([shutil.which("vvp"), str(tmp_path / "a.out")], capture_output=True, text=True,
                         timeout=120, stdin=subprocess.DEVNULL)
    assert [line for line in ran.stdout.splitlines() if line[:4] in ("rise", "fall", "held")] == [
        "rise 1", "fall 0", "held 0"]


# the clock gate
GATE_PATH = re.compile(r"\((posedge|negedge) CLK => \(GCLK : EN\)\) = \(([-\d.]+), ([-\d.]+)\);")


@pytest.fixture
def clock_gate(tmp_path, netlist_root):
    cells = {name: library.LIBRARY[name] for name in WITH_ARCS + ["rhc_detcg_1"]}
    lib = write(CORNER, CASES, [CASES / "lef", ROOT / "lef"], tmp_path / "lib", cells, netlist_root)
    (model,) = write_all(lib, ROOT / "cells", tmp_path / "verilog", ["rhc_detcg_1"])
    return lib, model


def test_gate_paths_are_its_edge_delays(clock_gate):
    lib, model = clock_gate
    pin = parse(lib.read_text()).one("cell", "rhc_detcg_1").one("pin", "GCLK")
    paths = GATE_PATH.findall(model.read_text())
    assert [edge for edge, _, _ in paths] == ["posedge", "negedge"]
    for (edge, rise, fall), timing in zip(paths, pin.named("timing")):
        for text, kind in ((rise, "cell_rise"), (fall, "cell_fall")):
            slews, loads, rows = table_values(timing.one(kind))
            assert float(text) == rows[(len(slews) - 1) // 2][nearest(loads, SPECIFY_LOAD)]
    checks = re.findall(r"\$(setup|hold)\((?:EN, )?(posedge|negedge) CLK(?:, EN)?, ([-\d.]+)\);",
                        model.read_text())
    assert [(task, edge) for task, edge, _ in checks] == [
        ("setup", "posedge"), ("setup", "negedge"), ("hold", "posedge"), ("hold", "negedge")]


def test_gate_model_starts_from_the_power_up_state():
    text = (ROOT / "cells" / "rhc_detcg_1.v").read_text()
    (value,) = re.findall(r"initial IQ = 1'b([01]);", text)
    assert int(value) == library.LIBRARY["rhc_detcg_1"].storage.power_up.state


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_icarus_runs_the_gate_in_both_modes(clock_gate, tmp_path, defines):
    # Un-gated from the start state GCLK follows CLK; one gated edge puts it on the complement.
    _, model = clock_gate
    bench = tmp_path / "bench.v"
    bench.write_text("""`timescale 1ns / 1ps
module bench;
    reg EN = 1, CLK = 0;
    wire GCLK;
    rhc_detcg_1 dut (.EN(EN), .CLK(CLK), .GCLK(GCLK));
    initial begin
        #2 $display("start %b", GCLK);
        #3 CLK = 1; #2 $display("rise %b", GCLK);
        #3 CLK = 0; #2 $display("fall %b", GCLK);
        #1 EN = 0; #2 CLK = 1; #2 $display("gated %b", GCLK);
        #1 EN = 1; #2 CLK = 0; #2 $display("C fall %b", GCLK);
        #3 CLK = 1; #2 $display("C rise %b", GCLK);
        $finish;
    end
endmodule
""")
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH, so the model cannot be compiled"
    done = subprocess.run([iverilog, "-g2012", "-gspecify", *defines, "-o", str(tmp_path / "a.out"),
                           str(model), str(bench)], capture_output=True, text=True, timeout=120,
                          stdin=subprocess.DEVNULL)
    others = [line for line in done.stderr.splitlines() if not line.endswith(TIMING_CHECK_WARNING)]
    assert done.returncode == 0 and not others and not done.stdout, done.stdout + done.stderr
    ran = subprocess.run([shutil.which("vvp"), str(tmp_path / "a.out")], capture_output=True, text=True,
                         timeout=120, stdin=subprocess.DEVNULL)
    lines = [line for line in ran.stdout.splitlines() if line.split(" ")[0] in ("start", "rise", "fall", "gated", "C")]
    assert lines == ["start 0", "rise 1", "fall 0", "gated 0", "C fall 1", "C rise 0"], ran.stdout
