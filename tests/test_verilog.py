import json
import re
import shutil
import subprocess

import pytest

from ratehalfclock import ROOT, library
from ratehalfclock.liberty import parse, table_values, write
from ratehalfclock.verilog import (BEGIN, END, SPECIFY_LOAD, VerilogError, check_within, nearest,
                                   with_specify, write_all)

CASES = ROOT / "tests" / "cases" / "liberty"
CORNER = "tt_025C_3v30"
WITH_ARCS = ["rhc_inv_1", "rhc_buf_1"]
WITHOUT_ARCS = ["rhc_tap_1", "rhc_fill_1", "rhc_tiehi_1"]
ARC = re.compile(r"\((\w+) => (\w+)\) = \(([-\d.]+), ([-\d.]+)\);")


@pytest.fixture
def lib(tmp_path):
    cells = {name: library.LIBRARY[name] for name in WITHOUT_ARCS + WITH_ARCS}
    return write(CORNER, CASES, [CASES / "lef", ROOT / "lef"], tmp_path / "lib", cells)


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
