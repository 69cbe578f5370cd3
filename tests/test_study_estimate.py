import pytest

from ratehalfclock import ROOT
from ratehalfclock.liberty_reader import LibertyError, library_path, read_library
from ratehalfclock.study import StudyError, estimate, lookup, netlist
from ratehalfclock.study.bench import Clocking

CASES = ROOT / "tests" / "cases" / "study"
TT = "tt_025C_3v30"
VDD = 3.3
PINS = ("D", "CLK", "Q")
DETFF = Clocking(("rise", "fall"))
DFF = Clocking(("rise",))


def share(grading, potential, vdd=VDD):
    """Charge of a junction over 0 to vdd against its zero-bias capacitance's, by hand."""
    return potential / ((1 - grading) * vdd) * ((1 + vdd / potential) ** (1 - grading) - 1)


def copy(tmp_path, name, *edits):
    text = (CASES / name).read_text()
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = tmp_path / name
    path.write_text(text)
    return path


# netlists
def test_case_netlist_reads_ports_devices_and_capacitors():
    sub = netlist.read(CASES / "case.spice", "rhc_case_1")
    assert sub.ports == ["D", "CLK", "Q", "VGND", "VNB", "VPB", "VPWR"]
    assert sub.nets == ["D", "CLK", "Q", "clkn"]
    assert sub.inner_nets == ["clkn"]
    assert [device.name for device in sub.devices] == ["X0", "X1", "X2"]
    assert sub.devices[1].params == {"ad": 0.2, "pd": 2.0, "as": 0.2, "ps": 2.0, "w": 1.0, "l": 0.5}
    assert [capacitor.farads for capacitor in sub.capacitors] == pytest.approx([1e-15, 0.5e-15])


def test_net_capacitance_by_hand():
    caps = netlist.net_capacitance(netlist.read(CASES / "case.spice", "rhc_case_1"), VDD)
    # gates of n 0.5/0.5 and p 1/0.5, and 1.5 fF of wiring
    clock = 2.98 * 0.25 + 2 * 0.275 * 0.5 + 2.94 * 0.5 + 2 * 0.194 * 1.0 + 1.5
    # two drains, the gates of an n 0.42/0.5 with m = 2, and 0.5 fF of wiring
    inverted = (0.1 * 0.831 * share(0.295, 0.725) + 1.0 * 0.0864 * share(0.0376, 0.291)
                + 0.2 * 0.741 * share(0.340, 0.659) + 2.0 * 0.0996 * share(0.247, 1.0)
                + 2 * (2.98 * 0.42 * 0.5 + 2 * 0.275 * 0.42) + 0.5)
    assert caps["CLK"] * 1e15 == pytest.approx(clock)
    assert caps["clkn"] * 1e15 == pytest.approx(inverted)
    assert caps["D"] == caps["Q"] == 0.0
    assert "VPWR" not in caps


def test_channel_neighbours_leave_out_gates_and_supplies():
    sub = netlist.read(CASES / "case.spice", "rhc_case_1")
    assert sub.channel_neighbours("D") == ["Q"]
    assert sub.channel_neighbours("Q") == ["D"]
    assert sub.channel_neighbours("CLK") == []
    assert sub.channel_neighbours("clkn") == []


def test_committed_detff_schematic_has_its_nets():
    sub = netlist.read(ROOT / "cells" / "rhc_detff_1.spice", "rhc_detff_1")
    assert set(sub.inner_nets) == {"clkn", "clkp", "store_hi", "out_hi", "store_lo", "out_lo", "mux"}


@pytest.mark.parametrize("edits, message", [
    ((("ps=1.0 w=0.5", "ps=1.0"),), "has no w or l"),
    ((("X2 Q clkn D VNB", "X2 Q clkn D"),), "four nodes and a model"),
    ((("m=2", "m 2"),), "'m' is not a parameter"),
    ((("Cw0 CLK VGND 1e-15", "Cw0 CLK VGND 1e-15x"),), "is not a number"),
    ((("Cw0 CLK VGND 1e-15", "R0 CLK VGND 10"),), "unexpected element R0"),
    ((("Cw0 CLK VGND 1e-15", "Cw0 CLK 1e-15"),), "two nodes and a value"),
    ((("sky130_fd_pr__nfet_g5v0d10v5 w=0.42", "nokit_nfet w=0.42"),), "no capacitance figures for model nokit_nfet"),
    (((".ends rhc_case_1", ""),), "has no .ends"),
    ((("Cw1 clkn CLK", "Cw1 clk#n CLK"),), "cannot be probed"),
])
def test_garbled_netlist_fails(tmp_path, edits, message):
    with pytest.raises(StudyError, match=message):
        netlist.read(copy(tmp_path, "case.spice", *edits), "rhc_case_1")


def test_missing_netlist_or_cell_fails(tmp_path):
    with pytest.raises(StudyError, match="no such file"):
        netlist.read(tmp_path / "none.spice", "rhc_case_1")
    with pytest.raises(StudyError, match="no .subckt rhc_other_1"):
        netlist.read(CASES / "case.spice", "rhc_other_1")


# C V^2 of the switching nets
def test_hand_clock_energy_counts_each_copy_and_shares_the_buffer():
    capacitance = {("rhc_case_1", "CLK"): 3e-15, ("rhc_case_1", "clkn"): 10e-15, ("rhc_case_1", "D"): 1e-15,
                   ("rhc_buf_4", "X"): 2e-15, ("rhc_buf_4", "mid"): 14e-15}
    rates = {("rhc_case_1", "CLK"): 1.0, ("rhc_case_1", "clkn"): 1.0, ("rhc_case_1", "D"): 0.0,
             ("rhc_buf_4", "X"): 1.0, ("rhc_buf_4", "mid"): 1.0}
    per_cycle = (3e-15 + 10e-15 + (2e-15 + 14e-15) / 16) * VDD * VDD
    assert estimate.hand_clock_energy(capacitance, rates, VDD, 1) == pytest.approx(per_cycle)
    assert estimate.hand_clock_energy(capacitance, rates, VDD, 2) == pytest.approx(per_cycle / 2)
    # the buffer's share: its own nets and the CLK pin net of each copy
    driven = {("rhc_buf_4", "X"), ("rhc_buf_4", "mid"), ("rhc_case_1", "CLK")}
    buffer = (3e-15 + (2e-15 + 14e-15) / 16) * VDD * VDD / 2
    assert estimate.hand_clock_energy(capacitance, rates, VDD, 2, driven) == pytest.approx(buffer)


def test_hand_clock_energy_without_a_net_fails():
    with pytest.raises(StudyError, match="no capacitance for net clkn"):
        estimate.hand_clock_energy({("rhc_case_1", "CLK"): 3e-15}, {("rhc_case_1", "clkn"): 1.0}, VDD, 2)
    with pytest.raises(StudyError, match="no probed net switches"):
        estimate.hand_clock_energy({("rhc_case_1", "CLK"): 3e-15}, {("rhc_case_1", "CLK"): 0.0}, VDD, 2)


# the Liberty
@pytest.fixture(scope="module")
def library():
    return read_library(CASES / "rhc__tt_025C_3v30.lib", TT)


CLOCK_SLEW = {"rise": 0.2, "fall": 0.1}
DATA_SLEW = {"rise": 0.3, "fall": 0.1}


def test_timing_is_a_hand_lookup_for_each_edge_and_sense(library):
    found = lookup.timing(library.cell("rhc_detff_1"), PINS, ("rise", "fall"), CLOCK_SLEW, DATA_SLEW, 0.021)
    # a load of 21 fF lies 0.55 of the way from 10 to 30 fF
    assert found["rise"]["tcq"] == pytest.approx({"rise": 0.55 + 0.55 * 0.2, "fall": 0.47 + 0.55 * 0.2})
    assert found["fall"]["tcq"] == pytest.approx({"rise": 0.58 + 0.55 * 0.2, "fall": 0.45 + 0.55 * 0.2})
    # D slews 0.3 (half way from 0.1 to 0.5) and 0.1, CLK slews 0.2 (rise) and 0.1 (fall)
    assert found["rise"]["setup"] == pytest.approx({"rise": 0.125, "fall": 0.055})
    assert found["fall"]["setup"] == pytest.approx({"rise": 0.17, "fall": -0.1})
    assert found["rise"]["hold"] == pytest.approx({"rise": -0.02, "fall": 0.04})
    assert found["fall"]["hold"] == pytest.approx({"rise": -0.07, "fall": 0.2})
    assert lookup.worst_clock_to_q(found) == pytest.approx(0.69)
    assert lookup.data_to_output(found) == pytest.approx(0.17 + 0.69)


def test_buffer_transition_is_a_hand_lookup(library):
    found = library.cell("rhc_buf_4").transition("X", "A", 0.06, 0.048)
    assert found == pytest.approx({"rise": 0.1 + 0.038 / 0.09 * 0.18, "fall": 0.08 + 0.038 / 0.09 * 0.12})


@pytest.mark.parametrize("first, second", [(0.7, 0.9), (0.9, 0.7)])
def test_worst_clock_to_q_and_data_to_output_in_either_order(first, second):
    found = {"rise": {"tcq": {"rise": first, "fall": 0.1}, "setup": {"rise": 0.0, "fall": 0.3}},
             "fall": {"tcq": {"rise": 0.1, "fall": second}, "setup": {"rise": 0.3, "fall": 0.0}}}
    assert lookup.worst_clock_to_q(found) == 0.9
    assert lookup.data_to_output(found) == 0.9


def test_capacitance_area_and_pin_energy(library):
    cell = library.cell("rhc_detff_1")
    assert cell.capacitance("CLK") == {"rise": 0.003, "fall": 0.0028}
    assert cell.area() == 40
    assert cell.pin_energy("CLK") == {0: {"rise": 0.1, "fall": 0.12}, 1: {"rise": 0.11, "fall": 0.13}}
    assert cell.pin_energy("D") == {0: {"rise": 0.01, "fall": 0.02}, 1: {"rise": 0.03, "fall": 0.04}}


@pytest.mark.parametrize("slew, load, passes", [(0.3, 0.021, True), (0.31, 0.021, False), (0.1, 0.01, True),
                                                (0.1, 0.0099, False)])
def test_lookup_just_past_the_index_fails(library, slew, load, passes):
    cell = library.cell("rhc_detff_1")
    if passes:
        cell.clock_to_q("Q", "CLK", "rise", slew, load)
    else:
        with pytest.raises(LibertyError, match="outside the index"):
            cell.clock_to_q("Q", "CLK", "rise", slew, load)


def test_single_edge_cell_has_no_falling_edge_arc(library):
    with pytest.raises(LibertyError, match="0 falling_edge timing groups"):
        lookup.timing(library.cell("rhc_dff_1"), PINS, ("rise", "fall"), CLOCK_SLEW, DATA_SLEW, 0.021)


@pytest.mark.parametrize("edits, message", [
    ((("library (rhc__tt_025C_3v30)", "library (rhc__ss_100C_3v00)"),), "expected rhc__tt_025C_3v30"),
    ((('current_unit : "1mA";', 'current_unit : "1uA";'),), "units"),
    ((("cell (rhc_detff_1) {", "cell (rhc_detff_1) {{"),), "rhc__tt_025C_3v30.lib"),
])
def test_broken_library_fails(tmp_path, edits, message):
    with pytest.raises(LibertyError, match=message):
        read_library(copy(tmp_path, "rhc__tt_025C_3v30.lib", *edits), TT)


@pytest.mark.parametrize("edits, call, message", [
    ((("cell (rhc_detff_1)", "cell (rhc_other_1)"),), lambda cell: None, "0 cells named rhc_detff_1"),
    ((("variable_1 : constrained_pin_transition;", "variable_1 : related_pin_transition;"),),
     lambda cell: cell.constraint("setup", "D", "CLK", "rise", DATA_SLEW, 0.2), "indexed by"),
    ((('values ("0.5, 0.7", "0.6, 0.8");', 'values ("0.5, x", "0.6, 0.8");'),),
     lambda cell: cell.clock_to_q("Q", "CLK", "rise", 0.2, 0.021), "unreadable table"),
    ((('when : "!D";', 'when : "!D & Q";'),), lambda cell: cell.pin_energy("CLK"), "not one pin"),
    ((('when : "!D";', 'when : "D";'),), lambda cell: cell.pin_energy("CLK"), "twice"),
    ((("area : 40;", "area : forty;"),), lambda cell: cell.area(), "not a number"),
    ((("cell_leakage_power : 0.5;", ""),), lambda cell: cell.leakage_nw(), "no cell_leakage_power"),
])
def test_garbled_cell_fails(tmp_path, edits, call, message):
    library = read_library(copy(tmp_path, "rhc__tt_025C_3v30.lib", *edits), TT)
    with pytest.raises(LibertyError, match=message):
        call(library.cell("rhc_detff_1"))


def test_missing_library_fails(tmp_path):
    with pytest.raises(LibertyError, match="no such file"):
        read_library(library_path(TT, tmp_path), TT)


# the Liberty's energy on the pattern
def test_liberty_energy_of_the_dual_edge_cell_by_hand(library):
    # Over 1111010110010000 Q rises 4 times and falls 4 times; of the other 8 edges, D is 1 at
    # rises 2 and 8 and at falls 1 and 3, and 0 at rises 10 and 14 and falls 13 and 15.
    moves = 4 * 0.2 + 4 * 0.15
    still = 2 * 0.11 + 2 * 0.1 + 2 * 0.13 + 2 * 0.12
    # the buffer drives 16 pins of 2.9 fF: 0.3 + (0.0464 - 0.01) / 0.09 * 0.1 on a rise
    driver = (8 * (0.3 + 0.0364 / 0.9) + 8 * (0.2 + 0.0364 / 0.9)) / 16
    pins = 8 * 0.003 * VDD * VDD
    data = 4 * (0.01 + 0.03) / 2 + 4 * (0.02 + 0.04) / 2
    leakage = 0.5 * 160 * 1e-6
    expected = (moves + still + driver + pins + data + leakage) / 16 * 1e-12
    found = estimate.liberty_bit_energy(library.cell("rhc_detff_1"), library.cell("rhc_buf_4"), PINS, DETFF,
                                        CLOCK_SLEW, DATA_SLEW, VDD)
    assert found == pytest.approx(expected)


def test_liberty_energy_of_the_single_edge_cell_by_hand(library):
    # every bit has a capturing rise and a fall at which D moves
    moves = 4 * 0.12 + 4 * 0.1
    still = 4 * 0.065 + 4 * 0.06
    falls = 16 * (0.07 + 0.075) / 2
    driver = (16 * (0.3 + 0.0348 / 0.9) + 16 * (0.2 + 0.0348 / 0.9)) / 16
    pins = 16 * 0.0029 * VDD * VDD
    data = 4 * 0.01 + 4 * 0.02
    leakage = 0.4 * 160 * 1e-6
    expected = (moves + still + falls + driver + pins + data + leakage) / 16 * 1e-12
    found = estimate.liberty_bit_energy(library.cell("rhc_dff_1"), library.cell("rhc_buf_4"), PINS, DFF,
                                        {"rise": 0.2}, DATA_SLEW, VDD)
    assert found == pytest.approx(expected)


# the D drivers' energy on the pattern
EDGES = {"rise": 4, "fall": 4}


def drive(library, writes=8, edges=EDGES, cell="rhc_detff_1"):
    return estimate.hand_drive_energy(library.cell(cell), library.cell("rhc_buf_1"), "D", VDD, edges, writes, 16)


def test_drive_energy_of_the_dual_edge_cell_by_hand(library):
    # 8 writes of 12 fF over 16 bits: each of the 4 D rises, and again at the next CLK edge
    pin = 8 * 0.012 * VDD * VDD
    # rhc_buf_1 at a 60 ps slew, a ninth of the way along the slew index, into 12 fF on a rise
    # (2 fF into the load index) and 10 fF on a fall
    rise = 0.02 + 0.01 / 9 + 0.009 * 0.002 / 0.09
    fall = 0.015 + 0.01 / 9
    driver = 4 * rise + 4 * fall + 0.05 * 160 * 1e-6
    assert drive(library) == pytest.approx({"pin": pin / 16 * 1e-12, "driver": driver / 16 * 1e-12})


def test_drive_energy_of_the_single_edge_cell_by_hand(library):
    # one write for each D rise, into 11 fF
    found = drive(library, writes=4, cell="rhc_dff_1")
    assert found["pin"] == pytest.approx(4 * 0.011 * VDD * VDD / 16 * 1e-12)


def test_fewer_writes_than_d_rises_fail(library):
    assert drive(library, writes=4)["pin"] > 0
    with pytest.raises(StudyError, match="3 writes for 4 D rises"):
        drive(library, writes=3)


@pytest.mark.parametrize("factor, passes", [(0.999, True), (1.001, False)])
def test_drive_check_just_inside_and_past_its_window(library, factor, passes):
    hand = sum(drive(library).values())
    limit = estimate.ENERGY_LIMIT
    assert estimate.Check("high", hand * limit * factor, hand, limit).passed is passes
    assert estimate.Check("low", hand / (limit * factor), hand, limit).passed is passes


def test_drive_check_catches_a_factor_of_two(library):
    measured = sum(drive(library).values())
    # a hand figure without the writes at CLK edges, and a drive energy halved
    once = sum(drive(library, writes=4).values())
    assert not estimate.Check("writes at D rises only", measured, once, estimate.ENERGY_LIMIT).passed
    assert not estimate.Check("halved", measured / 2, measured, estimate.ENERGY_LIMIT).passed


@pytest.mark.parametrize("edits, message", [
    ((("rise_capacitance : 0.012;", ""),), "pin D: no rise_capacitance"),
    ((("cell (rhc_buf_1)", "cell (rhc_buf_9)"),), "0 cells named rhc_buf_1"),
    ((("cell_leakage_power : 0.05;", ""),), "rhc_buf_1: no cell_leakage_power"),
    ((("related_pin : A;\n        rise_power", "related_pin : B;\n        rise_power"),),
     "0 internal_power groups from A"),
    ((("fall_capacitance : 0.01;", "fall_capacitance : 0.0099;"),), "outside the index"),
])
def test_garbled_drive_inputs_fail(tmp_path, edits, message):
    with pytest.raises((StudyError, LibertyError), match=message):
        drive(read_library(copy(tmp_path, "rhc__tt_025C_3v30.lib", *edits), TT))
