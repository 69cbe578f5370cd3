import shutil

import pytest

from ratehalfclock import ROOT
from ratehalfclock.datasheet import DatasheetError, corner_table, figure, lookup, main, text
from ratehalfclock.liberty import parse, table_values

CASES = ROOT / "tests" / "cases" / "datasheet"
CORNER = "tt_025C_3v30"


def case_row():
    return corner_table(CASES / "rhc__tt_025C_3v30.lib", CORNER, ["rhc_inv_1"])[0]


def test_delay_is_a_hand_lookup_in_the_table():
    # Slew 0.3 ns is the middle row. The 21 fF load lies 6/25 of the way from 15 to 40 fF:
    # rise 0.3 + (0.55 - 0.3) * 0.24 = 0.36 ns, fall 0.25 + (0.5 - 0.25) * 0.24 = 0.31 ns.
    name, function, area, caps, arc, rise, fall, leakage = case_row()
    assert (name, function, area, caps, arc) == ("rhc_inv_1", "Y = !A", "5.8608", "A 3.00", "A to Y")
    assert (rise, fall, leakage) == ("360", "310", "0.0200")


def test_lookup_between_slews_and_loads():
    # Halfway in both: the mean of the four corners, (1 + 2 + 3 + 4) / 4.
    assert lookup([1, 2], [10, 20], [[1, 2], [3, 4]], 1.5, 15, "t") == pytest.approx(2.5)


@pytest.mark.parametrize("slew, load, word", [(0.99, 15, "slew"), (2.01, 15, "slew"),
                                              (1.5, 9.99, "load"), (1.5, 20.01, "load")])
def test_lookup_just_outside_the_table_fails(slew, load, word):
    with pytest.raises(DatasheetError, match=word):
        lookup([1, 2], [10, 20], [[1, 2], [3, 4]], slew, load, "t")


def test_lookup_on_the_last_point():
    assert lookup([1, 2], [10, 20], [[1, 2], [3, 4]], 2, 20, "t") == 4


def test_figures_keep_three_digits():
    assert [figure(v) for v in (365.4, 0.016583, 12.0, 0)] == ["365", "0.0166", "12.0", "0"]


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        text(tmp_path, ["rhc_inv_1"], [CORNER])


def test_garbled_liberty_fails(tmp_path):
    shutil.copy(CASES / "garbled.lib", tmp_path / "rhc__tt_025C_3v30.lib")
    with pytest.raises(DatasheetError):
        text(tmp_path, ["rhc_inv_1"], [CORNER])


def test_cell_missing_from_liberty_fails():
    with pytest.raises(DatasheetError, match="no cell rhc_buf_1"):
        corner_table(CASES / "rhc__tt_025C_3v30.lib", CORNER, ["rhc_inv_1", "rhc_buf_1"])


def test_missing_liberty_exits_non_zero(tmp_path, capsys):
    assert main(["--lib", str(tmp_path), "--out", str(tmp_path / "datasheet.md")]) == 1
    assert "no such file" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


def test_committed_datasheet_matches_the_committed_liberty():
    # rhc_inv_1 at tt: the middle slew row, between the 15 fF and 40 fF columns.
    lib = parse((ROOT / "lib" / "rhc__tt_025C_3v30.lib").read_text())
    output = lib.one("cell", "rhc_inv_1").one("pin", "Y")
    slews, loads, rows = table_values(output.one("timing").one("cell_rise"))
    assert slews[2] == 0.3 and loads[2:4] == [0.015, 0.04]
    by_hand = (rows[2][2] + (rows[2][3] - rows[2][2]) * (0.021 - 0.015) / (0.04 - 0.015)) * 1000
    line = next(row for row in (ROOT / "doc" / "datasheet.md").read_text().splitlines()
                if row.startswith("| rhc_inv_1 |"))
    assert line.split(" | ")[5] == figure(by_hand)
