import re
import shutil
import subprocess

import pytest

from ratehalfclock import ROOT, library

PLATFORM = ROOT / "ratehalfclock" / "block" / "platform" / "config.mk"
LIBERTY = ROOT / "lib" / "rhc__tt_025C_3v30.lib"
RTL = ROOT / "tests" / "cases" / "synthesis" / "posedge_register.v"
INSTANCE = re.compile(r"^\s*\\?(\w+)\s+\\?\S+\s*\(", re.M)


def dont_use_cells(text):
    found = re.findall(r"^export DONT_USE_CELLS\s*=(.*)$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"{len(found)} DONT_USE_CELLS lines in the platform configuration")
    return found[0].split()


def mapped_cells(tmp_path, dont_use):
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH, so the mapping cannot be checked"
    out = tmp_path / "mapped.v"
    flags = "".join(f" -dont_use {cell}" for cell in dont_use)
    script = (f"read_verilog {RTL}; synth -top posedge_register; "
              f"dfflibmap -liberty {LIBERTY}{flags}; abc -liberty {LIBERTY}; opt_clean; "
              f"write_verilog -noattr {out}")
    done = subprocess.run([yosys, "-q", "-p", script], capture_output=True, text=True, timeout=120,
                          stdin=subprocess.DEVNULL, cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    body = out.read_text().split(");", 1)[1]
    return [name for name in INSTANCE.findall(body) if name not in ("module", "endmodule")]


def test_platform_lists_every_dual_edge_cell_as_dont_use():
    dual = {name for name, info in library.LIBRARY.items() if info.storage and info.storage.dual_edge}
    assert dual <= set(dont_use_cells(PLATFORM.read_text()))


def test_rising_edge_register_maps_onto_the_single_edge_flip_flop(tmp_path):
    cells = mapped_cells(tmp_path, dont_use_cells(PLATFORM.read_text()))
    assert cells == ["rhc_dff_1"] * 4


def test_without_the_single_edge_cell_yosys_takes_a_dual_edge_one(tmp_path):
    # Yosys reads clocked_on_also as a rising-edge flop, which is why the platform lists them.
    cells = mapped_cells(tmp_path, ["rhc_dff_1"])
    assert cells == ["rhc_detff_1"] * 4, cells


@pytest.mark.parametrize("text", ["", "export DONT_USE_CELLS = a\nexport DONT_USE_CELLS = b\n"])
def test_platform_without_one_dont_use_line_fails(text):
    with pytest.raises(ValueError, match="DONT_USE_CELLS lines"):
        dont_use_cells(text)
