import shutil

import pytest

from ratehalfclock import ROOT
from ratehalfclock.datasheet import DatasheetError, cell_rows, clocked_rows, corner_table, figure, main, picoseconds, text
from ratehalfclock.liberty_reader import LibertyError, lookup, parse, table_values

CASES = ROOT / "tests" / "cases" / "datasheet"
CORNER = "tt_025C_3v30"


def case_row():
    return corner_table(CASES / "rhc__tt_025C_3v30.lib", CORNER, ["rhc_inv_1"])[0][0]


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
    with pytest.raises(LibertyError, match=word):
        lookup([1, 2], [10, 20], [[1, 2], [3, 4]], slew, load, "t")


def test_lookup_on_the_last_point():
    assert lookup([1, 2], [10, 20], [[1, 2], [3, 4]], 2, 20, "t") == 4


def test_figures_keep_three_digits():
    assert [figure(v) for v in (365.4, 0.016583, 12.0, 0)] == ["365", "0.0166", "12.0", "0"]


@pytest.mark.parametrize("value, text", [(999.4, "999"), (999.6, "1000"), (1266.4, "1270")])
def test_figures_from_a_thousand_up_are_whole_numbers(value, text):
    assert figure(value) == text


def test_flip_flop_function_names_its_next_state_and_edges():
    lib = parse((CASES / "detff.lib").read_text())
    rows = cell_rows(lib.one("cell", "rhc_detff_1"))
    assert [row[1] for row in rows] == ["Q = D, loaded on CLK and !CLK"] * 2
    assert [row[4] for row in rows] == ["CLK rise to Q", "CLK fall to Q"]


def test_clock_gate_function_keeps_the_state_that_its_next_state_reads():
    text = (CASES / "detff.lib").read_text().replace('next_state : "D";', 'next_state : "(D ^ IQ)";')
    assert text != (CASES / "detff.lib").read_text()
    rows = cell_rows(parse(text).one("cell", "rhc_detff_1"))
    assert [row[1] for row in rows] == ["Q = IQ, which takes (D ^ IQ) on CLK and !CLK"] * 2


def test_flip_flop_timing_is_a_hand_lookup_per_edge():
    # Clock-to-Q at 0.3 ns CLK slew and 21 fF: rise 0.8 + 0.1 * 16/35 = 0.846 ns, fall 0.746 ns.
    # Setup and hold at 0.3 ns on both slews: the mean of each 2 x 2 table, base + 0.06 ns for
    # D rising and base + 0.3 ns for D falling.
    lib = parse((CASES / "detff.lib").read_text())
    assert clocked_rows(lib.one("cell", "rhc_detff_1")) == [
        ["rhc_detff_1", "CLK rise", "846", "746", "70", "310", "260", "500"],
        ["rhc_detff_1", "CLK fall", "846", "746", "160", "400", "10", "250"],
    ]


@pytest.mark.parametrize("dropped", ["setup_falling", "hold_rising"])
def test_flip_flop_without_a_constraint_group_fails(dropped):
    text = (CASES / "detff.lib").read_text().replace(f"timing_type : {dropped};", "timing_type : nothing;")
    with pytest.raises(DatasheetError, match=f"0 {dropped} groups"):
        clocked_rows(parse(text).one("cell", "rhc_detff_1"))


def test_flip_flop_without_next_state_fails():
    text = (CASES / "detff.lib").read_text().replace('next_state : "D";', "")
    with pytest.raises(DatasheetError, match="next_state"):
        cell_rows(parse(text).one("cell", "rhc_detff_1"))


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
    by_hand = rows[2][2] + (rows[2][3] - rows[2][2]) * (0.021 - 0.015) / (0.04 - 0.015)
    line = next(row for row in (ROOT / "doc" / "datasheet.md").read_text().splitlines()
                if row.startswith("| rhc_inv_1 |"))
    assert line.split(" | ")[5] == picoseconds(by_hand)
