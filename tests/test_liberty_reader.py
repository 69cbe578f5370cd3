import pytest

from ratehalfclock import ROOT
from ratehalfclock.block import shiftreg
from ratehalfclock.liberty_reader import LIB, LibertyError, library_path, parse, read_library, tokens_of
from ratehalfclock.library import TYPICAL

CASE = ROOT / "tests" / "cases" / "study" / "rhc__tt_025C_3v30.lib"
TT = "tt_025C_3v30"


def written(tmp_path, old, new):
    path = tmp_path / CASE.name
    path.write_text(CASE.read_text().replace(old, new, 1))
    return path


def test_every_run_reads_the_built_liberty():
    assert LIB == ROOT / "build" / "lib"
    assert library_path(TT) == LIB / "rhc__tt_025C_3v30.lib"
    assert shiftreg.LIBERTY == library_path(TYPICAL)


def test_library_of_any_name_is_read_without_a_corner(tmp_path):
    path = written(tmp_path, "library (rhc__tt_025C_3v30)", "library (rhc__nokit)")
    assert read_library(path).top.args == ["rhc__nokit"]
    with pytest.raises(LibertyError, match=r"library \['rhc__nokit'\], expected rhc__tt_025C_3v30"):
        read_library(path, TT)


@pytest.mark.parametrize("old, new", [
    ('time_unit : "1ns";', 'time_unit : "1ps";'),
    ('voltage_unit : "1V";', 'voltage_unit : "1mV";'),
    ('current_unit : "1mA";', 'current_unit : "1uA";'),
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);"),
])
def test_library_in_other_units_fails(tmp_path, old, new):
    assert old in CASE.read_text()
    with pytest.raises(LibertyError, match="units are not 1ns, 1V, 1mA and 1 pf"):
        read_library(written(tmp_path, old, new), TT)


def test_tokens_keep_their_quotes_and_place():
    text = 'library (x) {\n  note : "a, b";\n}\n'
    assert tokens_of(text, "case")[6:9] == [(":", 21, 22, 2), ('"a, b"', 23, 29, 2), (";", 29, 30, 2)]
    assert parse(text).attributes == {"note": "a, b"}
