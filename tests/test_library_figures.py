"""Committed typical-corner Liberty figures of each cell kind against hand calculations."""

import pytest

from ratehalfclock import ROOT
from ratehalfclock.liberty_reader import parse, table_values

VDD = 3.3

# On-currents at VDD from the device models (the char tests simulate 229 uA for an nfet of
# 0.65/0.5 and 159 uA for a pfet of 1.0/0.5); the nfet here is 0.62 wide, so 218 uA.
R_N = VDD / 218e-6
R_P = VDD / 159e-6

# Gate capacitance of one n 0.62/0.5 plus p 1.0/0.5 pair: Cox of 2.98 and 2.94 fF/um2 on the
# gate areas (0.92 + 1.47 fF) and overlap of 2 * 0.275 fF/um * 0.62 um and 2 * 0.194 fF/um *
# 1.0 um (0.34 + 0.39 fF).
C_PAIR = 0.92 + 1.47 + 0.34 + 0.39
# drain junctions and wiring of a stage's output, about 1 fF per finger pair
C_DRAIN = 1.0


@pytest.fixture(scope="module")
def library():
    return parse((ROOT / "lib" / "rhc__tt_025C_3v30.lib").read_text())


def corner_point(library, cell, table):
    group = library.one("cell", cell)
    output = [p for p in group.named("pin") if p.attributes.get("direction") == "output"][0]
    slews, loads, rows = table_values(output.one("timing").one(table))
    return loads[-1], rows[0][-1]


def stage(resistance, farads):
    return 0.69 * resistance * farads * 1e9


@pytest.mark.parametrize("cell, fingers", [("rhc_buf_1", 1), ("rhc_buf_4", 4)])
def test_buffer_delay_against_two_rc_stages(library, cell, fingers):
    # Fastest slew into the largest load. The output rises when the first stage falls into
    # the second stage's gates and the second stage's pfets charge the load; for rhc_buf_1
    # 0.69 * 15.1 kOhm * 4.1 fF + 0.69 * 20.8 kOhm * 0.1 pF = 0.04 + 1.43 ns.
    load, rise = corner_point(library, cell, "cell_rise")
    _, fall = corner_point(library, cell, "cell_fall")
    inner = (fingers * (C_PAIR + C_DRAIN)) * 1e-15
    expected_rise = stage(R_N, inner) + stage(R_P / fingers, load * 1e-12)
    expected_fall = stage(R_P, inner) + stage(R_N / fingers, load * 1e-12)
    assert 1 / 1.5 < rise / expected_rise < 1.5, (rise, expected_rise)
    assert 1 / 1.5 < fall / expected_fall < 1.5, (fall, expected_fall)


@pytest.mark.parametrize("cell, pairs", [("rhc_inv_1", 1), ("rhc_inv_4", 4), ("rhc_buf_1", 1),
                                         ("rhc_buf_4", 1)])
def test_pin_capacitance_against_gate_area(library, cell, pairs):
    pin = library.one("cell", cell).one("pin", "A")
    for key in ("rise_capacitance", "fall_capacitance"):
        femto = float(pin.attributes[key]) * 1000
        assert 1 / 1.5 < femto / (pairs * C_PAIR) < 1.5, (key, femto)
