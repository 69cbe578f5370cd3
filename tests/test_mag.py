import re
from decimal import Decimal

import pytest

from ratehalfclock import magic
from ratehalfclock.cells import CELLS, build
from ratehalfclock.mag import MagCell, MagError, units

LEF_DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "bidirectional": "INOUT", "inout": "INOUT"}


def test_units_on_grid():
    assert units(0) == 0
    assert units(4070) == 814


@pytest.mark.parametrize("nm", [4072, -3, 4070.0, "4070"])
def test_units_refuses_off_grid(nm):
    with pytest.raises(MagError, match="off the 5 nm grid"):
        units(nm)


@pytest.mark.parametrize("box", [(0, 0, 0, 100), (0, 0, 100, 0), (100, 0, 0, 100), (0, 100, 100, 0)])
def test_rect_refuses_empty(box):
    with pytest.raises(MagError, match="empty"):
        MagCell("rhc_test").rect("locali", *box)


def test_port_name_given_twice_is_refused():
    cell = MagCell("rhc_test")
    cell.port("A", "locali", 0, 0, 170, 170)
    with pytest.raises(MagError, match="given twice"):
        cell.port("A", "locali", 340, 0, 510, 170)


def test_ports_come_signal_first_then_supplies():
    cell = MagCell("rhc_test")
    cell.port("VPWR", "metal1", 0, 0, 480, 480, use="power", direction="bidirectional")
    cell.port("B", "locali", 0, 0, 170, 170)
    cell.port("VGND", "metal1", 0, 0, 480, 480, use="ground", direction="bidirectional")
    cell.port("CLK", "locali", 0, 0, 170, 170, use="clock")
    cell.port("A", "locali", 0, 0, 170, 170)
    assert [p.name for p in cell.ordered_ports()] == ["B", "CLK", "A", "VGND", "VPWR"]

    # the .mag numbers them in that order
    labels = re.findall(r"^flabel .* (\S+)\nport (\d+) ", cell.text(), re.M)
    assert labels == [("B", "1"), ("CLK", "2"), ("A", "3"), ("VGND", "4"), ("VPWR", "5")]


def lef_macro(text):
    classes = re.findall(r"^\s*CLASS (.+?) ;", text, re.M)
    assert len(classes) == 1, classes
    width, height = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", text, re.M).groups()
    pins = []
    for name, body in re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1$", text, re.M | re.S):
        direction = re.search(r"DIRECTION (\w+) ;", body).group(1)
        use = re.search(r"USE (\w+) ;", body).group(1)
        pins.append((name, direction, use))
    return {
        "class": classes[0],
        "size": (int(Decimal(width) * 1000), int(Decimal(height) * 1000)),
        "site": re.findall(r"^\s*SITE (.+?) ;", text, re.M),
        "symmetry": re.findall(r"^\s*SYMMETRY (.+?) ;", text, re.M),
        "pins": pins,
    }


# design review, DR1
@pytest.mark.magic
@pytest.mark.parametrize("name", CELLS)
def test_magic_reads_back_the_written_cell(name, template, tmp_path):
    cell = build(name, template)
    mag = cell.write(tmp_path / "mag" / f"{name}.mag")
    written = dict(cell.properties)
    ports = [(p.index, p.name, p.direction, p.use) for p in cell.ordered_ports()]

    seen = magic.read_back(mag, tmp_path / "read_back")
    properties = seen["properties"]
    assert properties["FIXED_BBOX"] == written["FIXED_BBOX"] == f"0 0 {units(cell.width)} {units(template.height)}"
    assert properties["LEFsite"] == "rhc_site"
    assert properties["LEFsymmetry"] == "X Y"
    assert properties["LEFclass"] == written["LEFclass"]
    assert properties["LEFclass"].startswith("CORE")
    assert seen["ports"] == ports

    # the LEF that Magic writes from it
    _, lef = magic.write_views(mag, tmp_path / "gds" / f"{name}.gds", tmp_path / "lef" / f"{name}.lef",
                               tmp_path / "views")
    macro = lef_macro(lef.read_text())
    assert macro["size"] == (cell.width, template.height)
    assert macro["size"][0] % template.site_width == 0
    assert macro["site"] == ["rhc_site"]
    assert macro["symmetry"] == ["X Y"]
    assert macro["class"] == written["LEFclass"]
    assert macro["pins"] == [(name, LEF_DIRECTIONS[direction], use.upper()) for _, name, direction, use in ports]
