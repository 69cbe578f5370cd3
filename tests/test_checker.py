import json
import shutil

import pytest

from ratehalfclock import ROOT
from ratehalfclock.checker import CheckerError, inputs, model, tables
from ratehalfclock.checker import __main__ as checker_main
from ratehalfclock.checker.dump import read_dump
from ratehalfclock.checker.model import (MODES, Arc, Clock, Condition, Design, Gate, Path, Register, SingleEdge, check,
                                         gains, tightest, uncertainty, worst)

CASES = ROOT / "tests" / "cases" / "checker"
TT = "tt_025C_3v30"
BOTH = ("rise", "fall")
SEED = {"RR": 0.182, "FF": 0.114, "RF": 0.142, "FR": 0.072}
ZERO = {"RR": 0.0, "FF": 0.0, "RF": 0.0, "FR": 0.0}


# hand-built designs: figures in ns, the same in every gate mode and early as late unless a test says otherwise
def bounds(value, late=None):
    return {"early": value, "late": value if late is None else late}


def gate(delta, distortion=0.0):
    """A DET gate; its single-edge views take the larger and the smaller CLK rise to GCLK rise delay."""
    return Gate(delta, distortion=distortion, single={"setup": max(delta["RR"], delta["FR"]),
                                                      "hold": min(delta["RR"], delta["FR"])})


def views(latency, tcq):
    """Single-edge views of a register whose figures are the same at every slew."""
    return {"setup": SingleEdge(latency, {q: max(tcq) for q in BOTH}),
            "hold": SingleEdge(latency, {q: min(tcq) for q in BOTH})}


def dual(gate=None, tcq=(0.3, 0.5), latency=(0.0, 0.0)):
    """A DETFF; tcq and latency by GCLK edge at its pin (rise, fall), for both Q senses."""
    modes = ("F",) if gate is None else MODES
    return Register(gate, BOTH, {mode: {edge: bounds(value) for edge, value in zip(BOTH, latency)} for mode in modes},
                    {mode: {(edge, q): bounds(value) for edge, value in zip(BOTH, tcq) for q in BOTH}
                     for mode in modes},
                    single=views(latency[0], tcq))


def single(tcq=0.4, latency=0.0):
    return Register(None, ("rise",), {"F": {"rise": bounds(latency)}},
                    {"F": {("rise", q): bounds(tcq) for q in BOTH}}, single=views(latency, (tcq,)))


def path(launch, capture, delay=(1.0, 0.4), setup=(0.07, 0.11), hold=(0.05, 0.30)):
    """Arcs rise/rise and fall/fall; setup and hold by capturing GCLK edge (rise, fall)."""
    def by_edge(values):
        return {(mode, edge): value for mode in MODES for edge, value in zip(BOTH, values)}
    arcs = tuple(Arc(sense, sense, *delay, by_edge(setup), by_edge(hold), {"setup": max(setup), "hold": max(hold)})
                 for sense in BOTH)
    return Path(launch, capture, {mode: arcs for mode in MODES})


def slacks(conditions):
    """Least slack of each (modes, launch edge, capture edge)."""
    found = {}
    for condition in conditions:
        key = ("".join(condition.modes), condition.launch, condition.capture)
        found[key] = min(found.get(key, condition.slack), condition.slack)
    return found


def binding(conditions):
    least = min(condition.slack for condition in conditions)
    return {key for key, slack in slacks(conditions).items() if slack == pytest.approx(least, abs=1e-12)}


def same_gate(delta, high, tcq=(0.3, 0.5), **flops):
    return Design(Clock(20.0, high), {"g": gate(delta)}, {"i": dual("g", tcq=tcq), "j": dual("g")},
                  (path("i", "j", **flops),))


# the four edge-pair conditions of one gate, each binding in turn
# T = 20, D = 1.0. Launch T_cq is 0.3 on a GCLK rise (E1, E4) and 0.5 on a fall (E2, E3); capture
# setup is 0.07 on a rise and 0.11 on a fall. So E1>E2 and E4>E3 carry 0.3 + 1.0 + 0.11 = 1.41,
# and E2>E1 and E3>E4 carry 0.5 + 1.0 + 0.07 = 1.57.
FOUR = [
    # W = 8: E1>E2 = 8 + 0.10 - 0.40 - 1.41, E2>E1 = 12 + 0.40 - 0.10 - 1.57,
    #        E3>E4 = 8 + 0.30 - 0.20 - 1.57, E4>E3 = 12 + 0.20 - 0.30 - 1.41
    (8.0, {"RR": 0.40, "FF": 0.10, "RF": 0.20, "FR": 0.30},
     {"E1>E2": 6.29, "E2>E1": 10.73, "E3>E4": 6.53, "E4>E3": 10.49}, "E1>E2"),
    # W = 8: E1>E2 = 8 + 0.30 - 0.20 - 1.41, E3>E4 = 8 + 0.10 - 0.40 - 1.57
    (8.0, {"RR": 0.20, "FF": 0.30, "RF": 0.40, "FR": 0.10},
     {"E1>E2": 6.69, "E2>E1": 10.33, "E3>E4": 6.13, "E4>E3": 10.89}, "E3>E4"),
    # W = 12: E2>E1 = 8 + 0.10 - 0.40 - 1.57, E4>E3 = 8 + 0.30 - 0.20 - 1.41
    (12.0, {"RR": 0.10, "FF": 0.40, "RF": 0.30, "FR": 0.20},
     {"E1>E2": 10.89, "E2>E1": 6.13, "E3>E4": 10.33, "E4>E3": 6.69}, "E2>E1"),
    # W = 12: E2>E1 = 8 + 0.30 - 0.20 - 1.57, E4>E3 = 8 + 0.10 - 0.40 - 1.41
    (12.0, {"RR": 0.30, "FF": 0.20, "RF": 0.10, "FR": 0.40},
     {"E1>E2": 10.49, "E2>E1": 6.53, "E3>E4": 10.73, "E4>E3": 6.29}, "E4>E3"),
]


@pytest.mark.parametrize("high, delta, expected, binds", FOUR)
def test_each_edge_pair_condition_binds_in_turn(high, delta, expected, binds):
    [pair] = check(same_gate(delta, high))
    found = {f"{launch}>{capture}": slack for (_, launch, capture), slack in slacks(pair.setup_conditions).items()}
    assert found == pytest.approx(expected, abs=1e-9)
    assert f"{pair.setup.launch}>{pair.setup.capture}" == binds
    assert pair.setup.slack == pytest.approx(min(expected.values()), abs=1e-9)
    # one gate has one mode at a time
    assert {condition.modes for condition in pair.setup_conditions} == {("F", "F"), ("C", "C")}


def test_same_gate_hold_is_taken_at_the_launching_edge():
    # the deltas cancel at one CLK edge; Dmin = 0.4, hold 0.05 on a GCLK rise and 0.30 on a fall
    # E1>E1 and E4>E4: 0.3 + 0.4 - 0.05 = 0.65; E2>E2 and E3>E3: 0.5 + 0.4 - 0.30 = 0.60
    [pair] = check(same_gate(FOUR[0][1], 8.0))
    assert slacks(pair.hold_conditions) == pytest.approx(
        {("FF", "E1", "E1"): 0.65, ("FF", "E2", "E2"): 0.60, ("CC", "E3", "E3"): 0.60, ("CC", "E4", "E4"): 0.65},
        abs=1e-9)
    assert pair.hold.slack == pytest.approx(0.60, abs=1e-9)
    assert binding(pair.hold_conditions) == {("FF", "E2", "E2"), ("CC", "E3", "E3")}


# two gates with unequal deltas, each launching in turn; W = 10, T = 20, D = 1.0
# g: RR 0.20 FF 0.10 RF 0.15 FR 0.05; h: RR 0.30 FF 0.25 RF 0.35 FR 0.12
# edge terms: E1>E4 and E4>E1 (rise to rise) 0.3 + 1.0 + 0.07 = 1.37; E2>E3 and E3>E2 1.61
G = {"RR": 0.20, "FF": 0.10, "RF": 0.15, "FR": 0.05}
H = {"RR": 0.30, "FF": 0.25, "RF": 0.35, "FR": 0.12}
CROSS = {
    # g launches: FC E1>E4 = 10 + FR(h) 0.12 - RR(g) 0.20 - 1.37 = 8.55,
    # CF E3>E2 = 10 + FF(h) 0.25 - RF(g) 0.15 - 1.61 = 8.49, CC E3>E4 = 10 + 0.12 - 0.15 - 1.57 = 8.40
    ("g", "h"): {("FF", "E1", "E2"): 8.64, ("FF", "E2", "E1"): 8.63, ("FC", "E1", "E4"): 8.55,
                 ("FC", "E2", "E3"): 8.64, ("CF", "E3", "E2"): 8.49, ("CF", "E4", "E1"): 8.88,
                 ("CC", "E3", "E4"): 8.40, ("CC", "E4", "E3"): 8.89},
    # h launches: FC E2>E3 = 10 + RF(g) 0.15 - FF(h) 0.25 - 1.61 = 8.29,
    # CF E3>E2 = 10 + FF(g) 0.10 - RF(h) 0.35 - 1.61 = 8.14, CC E3>E4 = 10 + FR(g) 0.05 - RF(h) 0.35 - 1.57 = 8.13
    ("h", "g"): {("FF", "E1", "E2"): 8.39, ("FF", "E2", "E1"): 8.38, ("FC", "E1", "E4"): 8.38,
                 ("FC", "E2", "E3"): 8.29, ("CF", "E3", "E2"): 8.14, ("CF", "E4", "E1"): 8.71,
                 ("CC", "E3", "E4"): 8.13, ("CC", "E4", "E3"): 8.62},
}


@pytest.mark.parametrize("launch, capture", [("g", "h"), ("h", "g")])
def test_cross_gate_pair_checks_every_mode_pair(launch, capture):
    design = Design(Clock(20.0, 10.0), {"g": gate(G), "h": gate(H)},
                    {"i": dual(launch), "j": dual(capture)}, (path("i", "j"),))
    [pair] = check(design)
    expected = CROSS[launch, capture]
    assert slacks(pair.setup_conditions) == pytest.approx(expected, abs=1e-9)
    assert pair.setup.slack == pytest.approx(min(expected.values()), abs=1e-9)
    assert ("".join(pair.setup.modes), pair.setup.launch, pair.setup.capture) == ("CC", "E3", "E4")

    # each OpenSTA run sees the modes of its two gates, whichever launches
    run = {"g": "F", "h": "C"}
    modes = run[launch] + run[capture]
    assert pair.least("setup", run).slack == pytest.approx(
        min(slack for key, slack in expected.items() if key[0] == modes), abs=1e-9)


def test_cross_gate_hold_at_one_clk_edge():
    # g launches into h; Dmin 0.4; a rise at CLK rise through RR(g) = 0.20 launches 0.20 + 0.3 + 0.4 = 0.90
    # FC E1>E3: capture at RF(h) 0.35 with hold 0.30 on a GCLK fall: 0.90 - 0.65 = 0.25
    # CF E4>E2: launch FR(g) 0.05 + 0.3 + 0.4 = 0.75, capture FF(h) 0.25 + 0.30 = 0.55: 0.20
    design = Design(Clock(20.0, 10.0), {"g": gate(G), "h": gate(H)},
                    {"i": dual("g"), "j": dual("h")}, (path("i", "j"),))
    [pair] = check(design)
    assert slacks(pair.hold_conditions) == pytest.approx(
        {("FF", "E1", "E1"): 0.55, ("FF", "E2", "E2"): 0.45, ("FC", "E1", "E3"): 0.25, ("FC", "E2", "E4"): 0.83,
         ("CF", "E3", "E1"): 0.70, ("CF", "E4", "E2"): 0.20, ("CC", "E3", "E3"): 0.40, ("CC", "E4", "E4"): 0.58},
        abs=1e-9)
    assert pair.hold.slack == pytest.approx(0.20, abs=1e-9)


@pytest.mark.parametrize("high, binds, slack", [
    # seed deltas, flops and wires of zero time, T = 20: E3>E4 = W - 0.070 and E2>E1 = T - W + 0.068
    # cross at W = 10.069; at 10.068 E3>E4 = 9.998 and E2>E1 = 10.000, at 10.070 the other way round
    (10.068, ("CC", "E3", "E4"), 9.998),
    (10.070, ("FF", "E2", "E1"), 9.998),
])
def test_binding_condition_changes_just_past_its_duty(high, binds, slack):
    [pair] = check(same_gate(SEED, high, tcq=(0.0, 0.0), delay=(0.0, 0.0), setup=(0.0, 0.0), hold=(0.0, 0.0)))
    assert binding(pair.setup_conditions) == {binds}
    assert pair.setup.slack == pytest.approx(slack, abs=1e-9)


def test_latency_of_each_pin_edge_and_mode():
    # no delta, no flop or wire time, W = 10, T = 20; latencies (rise, fall)
    # i: F (0.50, 0.60), C (0.55, 0.65); j: F (0.90, 0.70), C (1.00, 0.80)
    # E1>E2 = 10 + Lj(F fall) 0.70 - Li(F rise) 0.50 = 10.20; E2>E1 = 10 + 0.90 - 0.60 = 10.30
    # E3>E4 = 10 + Lj(C rise) 1.00 - Li(C fall) 0.65 = 10.35; E4>E3 = 10 + 0.80 - 0.55 = 10.25
    def register(latency):
        return Register("g", BOTH, {mode: {edge: bounds(value) for edge, value in zip(BOTH, values)}
                                    for mode, values in latency.items()},
                        {mode: {(edge, q): bounds(0.0) for edge in BOTH for q in BOTH} for mode in MODES})
    design = Design(Clock(20.0, 10.0), {"g": gate(ZERO)},
                    {"i": register({"F": (0.50, 0.60), "C": (0.55, 0.65)}),
                     "j": register({"F": (0.90, 0.70), "C": (1.00, 0.80)})},
                    (path("i", "j", delay=(0.0, 0.0), setup=(0.0, 0.0), hold=(0.0, 0.0)),))
    [pair] = check(design)
    assert slacks(pair.setup_conditions) == pytest.approx(
        {("FF", "E1", "E2"): 10.20, ("FF", "E2", "E1"): 10.30, ("CC", "E3", "E4"): 10.35,
         ("CC", "E4", "E3"): 10.25}, abs=1e-9)


def test_setup_takes_late_launch_and_early_capture_and_hold_the_reverse():
    # no delta, W = 10, T = 20, D (1.0, 0.4), no shared clock pin
    # i: latency rise 0.10 early, 0.14 late; fall 0.20, 0.23; T_cq rise edge 0.28, 0.30; fall edge 0.48, 0.50
    # j: latency rise 0.30, 0.35; fall 0.40, 0.41
    # E1>E2: 0.14 + 0.30 + 1.0 = 1.44 against 10 + 0.40 - 0.11 = 10.29: 8.85
    # E2>E1: 10.23 + 0.50 + 1.0 = 11.73 against 20.30 - 0.07 = 20.23: 8.50
    # hold E1>E1: 0.10 + 0.28 + 0.4 = 0.78 against 0.35 + 0.05: 0.38; E2>E2: 11.08 against 10.41 + 0.30: 0.37
    def register(latency, tcq):
        return Register("g", BOTH, {mode: {edge: bounds(*value) for edge, value in zip(BOTH, latency)}
                                    for mode in MODES},
                        {mode: {(edge, q): bounds(*value) for edge, value in zip(BOTH, tcq) for q in BOTH}
                         for mode in MODES})
    design = Design(Clock(20.0, 10.0), {"g": gate(ZERO)},
                    {"i": register(((0.10, 0.14), (0.20, 0.23)), ((0.28, 0.30), (0.48, 0.50))),
                     "j": register(((0.30, 0.35), (0.40, 0.41)), ((0.0, 0.0), (0.0, 0.0)))},
                    (path("i", "j"),))
    [pair] = check(design)
    found = slacks(pair.setup_conditions)
    assert (found["FF", "E1", "E2"], found["FF", "E2", "E1"]) == pytest.approx((8.85, 8.50), abs=1e-9)
    found = slacks(pair.hold_conditions)
    assert (found["FF", "E1", "E1"], found["FF", "E2", "E2"]) == pytest.approx((0.38, 0.37), abs=1e-9)


def credits(conditions):
    return {("".join(c.modes), c.launch, c.capture): c.credit for c in conditions}


FIRST = {"rise": 0.01, "fall": 0.03}


@pytest.mark.parametrize("gap, setup, hold", [
    # the credit across transitions is the smaller gap, whichever transition has it
    ({"rise": 0.02, "fall": 0.05}, 0.02, {"E1": 0.02, "E2": 0.05, "E3": 0.05, "E4": 0.02}),
    ({"rise": 0.05, "fall": 0.02}, 0.02, {"E1": 0.05, "E2": 0.02, "E3": 0.02, "E4": 0.05}),
])
def test_common_path_credit_at_the_last_shared_pin(gap, setup, hold):
    # i and j share p1 (gaps 0.01 and 0.03) and then p2 (gap as given), where their paths part
    def register(*points):
        found = dual("g")
        return Register("g", BOTH, found.latency, found.clock_to_q, {mode: points for mode in MODES})
    design = Design(Clock(20.0, 10.0), {"g": gate(ZERO)},
                    {"i": register(("p1", FIRST), ("p2", gap), ("p3", {"rise": 0.2, "fall": 0.2})),
                     "j": register(("p1", FIRST), ("p2", gap), ("p4", {"rise": 0.3, "fall": 0.3}))},
                    (path("i", "j"),))
    [pair] = check(design)
    assert list(credits(pair.setup_conditions).values()) == pytest.approx([setup] * 4)
    assert credits(pair.hold_conditions) == pytest.approx(
        {(modes, edge, edge): hold[edge] for modes, edge in (("FF", "E1"), ("FF", "E2"), ("CC", "E3"), ("CC", "E4"))})
    # either credit adds to the slack: E1>E2 without it is 10 - (0.3 + 1.0 + 0.11) = 8.59,
    # and the hold E1>E1 is 0.3 + 0.4 - 0.05 = 0.65
    assert slacks(pair.setup_conditions)["FF", "E1", "E2"] == pytest.approx(8.59 + setup, abs=1e-9)
    assert slacks(pair.hold_conditions)["FF", "E1", "E1"] == pytest.approx(0.65 + hold["E1"], abs=1e-9)


def test_no_common_path_credit_without_a_shared_pin():
    # paths that part at once, and registers on two gates, get none
    def register(name, *points):
        found = dual(name)
        return Register(name, BOTH, found.latency, found.clock_to_q, {mode: points for mode in MODES})
    apart = {"rise": 0.05, "fall": 0.05}
    design = Design(Clock(20.0, 10.0), {"g": gate(ZERO), "h": gate(ZERO)},
                    {"i": register("g", ("p1", apart)), "j": register("g", ("p2", apart)),
                     "k": register("h", ("q1", apart))},
                    (path("i", "j"), path("i", "k")))
    for pair in check(design):
        assert set(credits(pair.setup_conditions + pair.hold_conditions).values()) == {0.0}


def test_single_edge_flop_launches_and_captures_at_clk_rises():
    # ungated, W = 8, T = 20, D (1.0, 0.4); DFF T_cq 0.4, setup 0.07 and hold 0.05 on its rise
    # DFF to DFF: 20 - (0.4 + 1.0 + 0.07) = 18.53, hold 0.4 + 0.4 - 0.05 = 0.75
    # DETFF to DFF: the fall at 8 is caught at 20: 12 - (0.5 + 1.0 + 0.07) = 10.43;
    #   hold at the rise at 0: 0.3 + 0.4 - 0.05 = 0.65
    # DFF to DETFF: caught at the CLK fall with the fall's setup 0.11: 8 - (0.4 + 1.0 + 0.11) = 6.49
    design = Design(Clock(20.0, 8.0), {}, {"s": single(), "t": single(), "d": dual(), "e": dual()},
                    (path("s", "t"), path("d", "t"), path("s", "e")))
    plain, into, out = check(design)
    assert slacks(plain.setup_conditions) == pytest.approx({("FF", "E1", "E1"): 18.53}, abs=1e-9)
    assert plain.hold.slack == pytest.approx(0.75, abs=1e-9)
    assert slacks(into.setup_conditions) == pytest.approx({("FF", "E1", "E1"): 18.63, ("FF", "E2", "E1"): 10.43},
                                                          abs=1e-9)
    assert into.hold.slack == pytest.approx(0.65, abs=1e-9)
    assert slacks(out.setup_conditions) == pytest.approx({("FF", "E1", "E2"): 6.49}, abs=1e-9)
    assert len(out.setup_conditions) == 2


# tightest-condition prediction and its gain
def seed_design(high, delta=SEED):
    """Two gates of the same deltas; symmetric flops: T_cq 0.3, setup 0.1, hold 0.05 on both edges."""
    flops = {"setup": (0.1, 0.1), "hold": (0.05, 0.05)}
    registers = {"a0": dual("g", tcq=(0.3, 0.3)), "a1": dual("g", tcq=(0.3, 0.3)), "b0": dual("h", tcq=(0.3, 0.3))}
    return Design(Clock(20.0, high), {"g": gate(delta), "h": gate(delta)}, registers,
                  (path("a0", "a1", **flops), path("a1", "b0", **flops)))


def test_seed_deltas_at_40_percent_gain_on_one_gate_only():
    # W = 8, spread 0.182 - 0.072 = 0.110, edge terms 0.3 + 1.0 + 0.1 = 1.4
    # tightest: 8 - 0.110 - 1.4 = 6.49
    # same gate: E3>E4 = 8 + 0.072 - 0.142 - 1.4 = 6.53, gain 0.040
    # across gates: FC E1>E4 = 8 + FR 0.072 - RR 0.182 - 1.4 = 6.49, gain 0
    design = seed_design(8.0)
    checked = check(design)
    tight = tightest(design)
    assert uncertainty(design) == pytest.approx(0.110, abs=1e-12)
    assert [entry.setup for entry in tight] == pytest.approx([6.49, 6.49], abs=1e-9)
    assert [pair.setup.slack for pair in checked] == pytest.approx([6.53, 6.49], abs=1e-9)
    found = gains(checked, tight)
    assert found["a0", "a1"]["setup"] == pytest.approx(0.040, abs=1e-9)
    assert found["a1", "b0"]["setup"] == pytest.approx(0.0, abs=1e-9)
    assert ("".join(checked[1].setup.modes), checked[1].setup.launch, checked[1].setup.capture) == ("FC", "E1", "E4")


# Additive deltas (c_R 0.10, c_F 0.08, o_R 0.09, o_F 0.06): RR 0.19, RF 0.16, FR 0.17, FF 0.14, spread 0.05
ADDITIVE = {"RR": 0.190, "RF": 0.160, "FR": 0.170, "FF": 0.140}


@pytest.mark.parametrize("delta, high, gain", [
    # 40 %: E1>E2 = 8 + 0.14 - 0.19 - 1.4 = 6.55, tightest 8 - 0.05 - 1.4 = 6.55: no gain
    (ADDITIVE, 8.0, 0.0),
    # 60 %: E4>E3 = 8 + 0.16 - 0.17 - 1.4 = 6.59, E2>E1 = 6.65, tightest 6.55: gain 0.04
    (ADDITIVE, 12.0, 0.040),
    # seed deltas, not additive: gains at both duties
    (SEED, 8.0, 0.040),
    # 60 %: E2>E1 = 8 + 0.182 - 0.114 - 1.4 = 6.668 against 8 - 0.110 - 1.4 = 6.49
    (SEED, 12.0, 0.178),
])
def test_same_gate_gain_with_additive_and_other_deltas(delta, high, gain):
    design = seed_design(high, delta)
    assert gains(check(design), tightest(design))["a0", "a1"]["setup"] == pytest.approx(gain, abs=1e-9)


@pytest.mark.parametrize("distortion, setup, hold", [(0.0, 6.31, 0.27), (0.05, 6.26, 0.22), (-0.05, 6.26, 0.22)])
def test_tightest_prediction_takes_the_single_edge_views(distortion, setup, hold):
    # W = 8, no delta; the views differ from the dual-edge figures, so only they can give these
    # i: setup view latency 0.02, T_cq 0.60 (Q rise) and 0.55; hold view latency 0.01, T_cq 0.25 and 0.20
    # j: setup view latency 0.05, hold view latency 0.03; arcs: setup 0.12 and hold 0.31 in the views
    # setup: 8 + 0.05 - (0.02 + 0.60 + 1.0 + 0.12) = 6.31; hold: 0.01 + 0.20 + 0.4 - 0.31 - 0.03 = 0.27
    # a duty distortion of either sign adds its size to the uncertainty of both
    launch = Register("g", BOTH, dual("g").latency, dual("g").clock_to_q,
                      single={"setup": SingleEdge(0.02, {"rise": 0.60, "fall": 0.55}),
                              "hold": SingleEdge(0.01, {"rise": 0.25, "fall": 0.20})})
    capture = Register("g", BOTH, dual("g").latency, single={"setup": SingleEdge(0.05, {}),
                                                             "hold": SingleEdge(0.03, {})})
    arcs = tuple(Arc(sense, sense, 1.0, 0.4, {}, {}, {"setup": 0.12, "hold": 0.31}) for sense in BOTH)
    design = Design(Clock(20.0, 8.0), {"g": gate(ZERO, distortion)}, {"i": launch, "j": capture},
                    (Path("i", "j", {mode: arcs for mode in MODES}),))
    [entry] = tightest(design)
    assert (entry.period, entry.uncertainty) == pytest.approx((8.0, abs(distortion)), abs=1e-12)
    assert (entry.setup, entry.hold) == pytest.approx((setup, hold), abs=1e-9)


def test_tightest_prediction_adds_the_gate_delay_of_each_view():
    # g (RR 0.40, FR 0.25) launches into h (RR 0.30, FR 0.35), W = 12, T = 20, so the period is 8
    # setup view: launch 0.40, capture max(0.30, 0.35) = 0.35; hold view: 0.25 and 0.30
    # uncertainty: spread of g 0.40 - 0.25 = 0.15 (h: 0.35 - 0.20 = 0.15) plus no distortion
    # setup: 8 + 0.35 - 0.40 - 0.15 - (0.5 + 1.0 + 0.11) = 6.19; hold: 0.25 + 0.3 + 0.4 - 0.30 - 0.30 - 0.15 = 0.20
    g = {"RR": 0.40, "RF": 0.30, "FR": 0.25, "FF": 0.35}
    h = {"RR": 0.30, "RF": 0.20, "FR": 0.35, "FF": 0.25}
    design = Design(Clock(20.0, 12.0), {"g": gate(g), "h": gate(h)}, {"i": dual("g"), "j": dual("h")},
                    (path("i", "j"),))
    [entry] = tightest(design)
    assert (entry.period, entry.uncertainty, entry.setup, entry.hold) == pytest.approx((8.0, 0.15, 6.19, 0.20),
                                                                                      abs=1e-9)


def test_tightest_run_times_every_pair_at_the_shorter_phase():
    # the run has one clock, so a DFF pair sees min(W, T - W) = 8 as well: 8 - (0.4 + 1.0 + 0.07) = 6.53
    design = Design(Clock(20.0, 8.0), {}, {"s": single(), "t": single()},
                    (path("s", "t", setup=(0.07, 0.07), hold=(0.05, 0.05)),))
    [entry] = tightest(design)
    assert (entry.period, entry.setup) == pytest.approx((8.0, 6.53), abs=1e-9)
    assert gains(check(design), [entry])["s", "t"]["setup"] == pytest.approx(12.0, abs=1e-9)


# An ungated DFF s (T_cq 0.4) and a DETFF j behind g with the seed's deltas, W = 8: period 8,
# uncertainty 0.110, and j's GCLK rise at 0.182 in the setup view and 0.072 in the hold view.
# Arcs take setup 0.11 and hold 0.30 in the views. With s's latency L:
#   s to j: setup 8 + 0.182 - 0.110 - (L + 0.4 + 1.0 + 0.11) = 6.562 - L
#           hold L + 0.4 + 0.4 - 0.30 - 0.072 - 0.110 = 0.318 + L
#   j to s: setup 8 + L - 0.110 - (0.182 + 0.5 + 1.0 + 0.11) = 6.098 + L
#           hold 0.072 + 0.3 + 0.4 - 0.30 - L - 0.110 = 0.362 - L
@pytest.mark.parametrize("latency", [0.0, 0.1])
def test_tightest_prediction_follows_the_latency_of_an_ungated_register(latency):
    design = Design(Clock(20.0, 8.0), {"g": gate(SEED)}, {"s": single(latency=latency), "j": dual("g")},
                    (path("s", "j"), path("j", "s")))
    into, out = tightest(design)
    assert (into.setup, into.hold) == pytest.approx((6.562 - latency, 0.318 + latency), abs=1e-9)
    assert (out.setup, out.hold) == pytest.approx((6.098 + latency, 0.362 - latency), abs=1e-9)


def test_register_without_a_single_edge_view_fails():
    bare = Register("g", BOTH, dual("g").latency, dual("g").clock_to_q)
    design = Design(Clock(20.0, 8.0), {"g": gate(ZERO)}, {"i": bare, "j": dual("g")}, (path("i", "j"),))
    with pytest.raises(CheckerError, match="i single-edge view"):
        tightest(design)


@pytest.mark.parametrize("order", [("wide", "narrow"), ("narrow", "wide")])
def test_uncertainty_is_the_widest_spread_and_distortion_in_either_order(order):
    # spreads 0.110 and 0.050, distortions 0.02 and -0.03: 0.110 + 0.03
    spreads = {"wide": gate(SEED, 0.02), "narrow": gate(ADDITIVE, -0.03)}
    design = Design(Clock(20.0, 10.0), {name: spreads[name] for name in order}, {}, ())
    assert uncertainty(design) == pytest.approx(0.140, abs=1e-12)


@pytest.mark.parametrize("values", [(1.0, 0.5), (0.5, 1.0)])
def test_worst_condition_in_either_order(values):
    conditions = [Condition(("F", "F"), "E1", "E2", "rise", "rise", 0.0, value, value) for value in values]
    assert worst(conditions).slack == 0.5
    pair = model.PairSlack("i", "j", ("g", "g"), tuple(conditions), tuple(conditions))
    assert (pair.setup.slack, pair.hold.slack) == (0.5, 0.5)


# model inputs that cannot be checked
@pytest.mark.parametrize("period, high", [(20.0, 20.0), (20.0, 0.0), (20.0, 20.001)])
def test_clock_high_time_outside_the_period_fails(period, high):
    with pytest.raises(CheckerError, match="high time"):
        Clock(period, high)


def test_gate_without_a_delta_of_its_modes_fails():
    with pytest.raises(CheckerError, match="mode C"):
        Gate({"RR": 0.1, "FF": 0.1, "RF": 0.1})
    assert Gate({"RR": 0.1, "FF": 0.1}, ("F",)).spread() == 0.0


def test_arc_with_max_below_min_fails():
    with pytest.raises(CheckerError, match="below the min"):
        Arc("rise", "rise", 0.3, 0.4, {}, {})


def test_missing_latency_fails_instead_of_reading_zero():
    register = Register("g", BOTH, {"F": {"rise": bounds(0.0), "fall": bounds(0.0)}}, dual("g").clock_to_q)
    design = Design(Clock(20.0, 10.0), {"g": gate(ZERO)}, {"i": register, "j": dual("g")}, (path("i", "j"),))
    with pytest.raises(CheckerError, match="i latency"):
        check(design)
    early_only = Register("g", BOTH, {mode: {edge: {"early": 0.0} for edge in BOTH} for mode in MODES},
                          dual("g").clock_to_q)
    design = Design(Clock(20.0, 10.0), {"g": gate(ZERO)}, {"i": early_only, "j": dual("g")}, (path("i", "j"),))
    with pytest.raises(CheckerError, match="i rise latency in mode F: no value for 'late'"):
        check(design)


def test_path_with_an_arc_listed_twice_fails():
    rise, fall = path("i", "j").arcs["F"]
    slower = Arc(rise.q, rise.d, 2.0, 0.5, rise.setup, rise.hold, rise.single)
    for arcs in ((rise, rise), (rise, fall, slower)):
        with pytest.raises(CheckerError, match="i to j: an arc is listed twice in mode C"):
            Path("i", "j", {"F": (rise, fall), "C": arcs})
    crossed = Arc("rise", "fall", 1.0, 0.4, rise.setup, rise.hold, rise.single)
    assert len(Path("i", "j", {mode: (rise, fall, crossed) for mode in MODES}).arcs["C"]) == 3


def test_path_to_an_unknown_register_or_gate_fails():
    with pytest.raises(CheckerError, match="no register k"):
        Design(Clock(20.0, 10.0), {}, {"i": dual()}, (path("i", "k"),))
    with pytest.raises(CheckerError, match="gate 'nogate'"):
        Design(Clock(20.0, 10.0), {}, {"i": dual("nogate")}, ())


# table lookups
# 3 x 3 table, not bilinear as a whole, so extrapolation must use the end pair of points
INDEX_1 = [0.1, 0.3, 1.0]
INDEX_2 = [0.01, 0.04, 0.1]
ROWS = [[1.0, 1.3, 2.0], [1.2, 1.6, 2.5], [2.0, 2.6, 4.0]]


@pytest.mark.parametrize("point, value", [
    ((0.3, 0.04), 1.6),
    # just inside the top corner, a = b = 0.9 on the last cells:
    # 0.01 * 1.6 + 0.09 * 2.6 + 0.81 * 4.0 + 0.09 * 2.5 = 3.715
    ((0.93, 0.094), 3.715),
    # just past it, a = b = 1.1: 0.01 * 1.6 - 0.11 * 2.6 + 1.21 * 4.0 - 0.11 * 2.5 = 4.295 (a clamp gives 4.0)
    ((1.07, 0.106), 4.295),
    # below the first slew, a = -0.1: 1.1 * 1.0 - 0.1 * 1.2 = 0.98
    ((0.08, 0.01), 0.98),
])
def test_interpolation_inside_and_past_the_index(point, value):
    assert tables.interpolate(INDEX_1, INDEX_2, ROWS, *point) == pytest.approx(value, abs=1e-12)


@pytest.fixture(scope="module")
def linear():
    return tables.read(CASES / "linear.lib", TT)


def test_lookups_follow_the_template_variable_order(linear):
    # rhc_detff_1 constraints list the clock slew first: setup_rising rise = 0.06 + 0.2 data + 0.1 clock
    assert linear.cell("rhc_detff_1").constraint("setup", "rise", "rise", 0.5, 0.1) == pytest.approx(0.17)
    # rhc_dff_1 lists the data slew first
    assert linear.cell("rhc_dff_1").constraint("setup", "rise", "rise", 0.5, 0.1) == pytest.approx(0.20)
    # rhc_detcg_1 delays list the load first: RR = 0.70 + 0.3 slew + 1.5 load
    assert linear.cell("rhc_detcg_1").clock_to_q("rise", "rise", 0.5, 0.01) == pytest.approx(0.865)


@pytest.mark.parametrize("slew, load, value", [
    (0.49, 0.049, 0.30 + 0.245 + 0.098),
    (0.51, 0.051, 0.30 + 0.255 + 0.102),
    (0.6, 0.06, 0.30 + 0.3 + 0.12),
])
def test_clock_to_q_just_inside_and_past_the_index(linear, slew, load, value):
    assert linear.cell("rhc_detff_1").clock_to_q("rise", "rise", slew, load) == pytest.approx(value, abs=1e-12)


def test_registers_read_their_edges_and_pins(linear):
    detff, dff, gate = (linear.cell(name) for name in ("rhc_detff_1", "rhc_dff_1", "rhc_detcg_1"))
    assert (detff.clock, detff.data, detff.output, detff.edges) == ("CLK", "D", "Q", ("rise", "fall"))
    assert dff.edges == ("rise",)
    assert (gate.data, gate.output) == ("EN", "GCLK")
    with pytest.raises(CheckerError, match="no setup fall"):
        dff.constraint("setup", "fall", "rise", 0.1, 0.1)


# single-edge view: two 2 x 2 tables on one grid, each the larger at two entries
CROSSED = (tables.Table(("slew", "load"), [0.0, 1.0], [0.0, 1.0], [[1.0, 2.0], [3.0, 1.0]]),
           tables.Table(("slew", "load"), [0.0, 1.0], [0.0, 1.0], [[2.0, 1.0], [1.0, 3.0]]))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_single_edge_table_is_merged_entry_by_entry_in_either_order(order):
    one, other = (CROSSED[k] for k in order)
    larger, smaller = one.merged(other, max, "case"), one.merged(other, min, "case")
    assert larger.rows == [[2.0, 2.0], [3.0, 3.0]] and smaller.rows == [[1.0, 1.0], [1.0, 1.0]]
    # between the points the merged table is not the larger of the two lookups (1.75 each)
    assert larger.value(slew=0.5, load=0.5) == pytest.approx(2.5, abs=1e-12)
    assert max(table.value(slew=0.5, load=0.5) for table in CROSSED) == pytest.approx(1.75, abs=1e-12)


def test_single_edge_tables_on_two_grids_fail():
    moved = tables.Table(("slew", "load"), [0.0, 2.0], [0.0, 1.0], CROSSED[1].rows)
    with pytest.raises(CheckerError, match="different grids"):
        CROSSED[0].merged(moved, max, "case")


def test_single_edge_views_of_the_cells(linear):
    detff, dff = linear.cell("rhc_detff_1"), linear.cell("rhc_dff_1")
    # rhc_detff_1 Q rise at slew 0.1 and load 0.01: rising edge 0.37, falling edge 0.47
    assert detff.single_edge_clock_to_q("setup", "rise", 0.1, 0.01) == pytest.approx(0.47, abs=1e-12)
    assert detff.single_edge_clock_to_q("hold", "rise", 0.1, 0.01) == pytest.approx(0.37, abs=1e-12)
    # setup of D rise at both slews 0.1: setup_rising 0.09, setup_falling 0.13; hold 0.05 and 0.07,
    # the larger in both views
    assert detff.single_edge_constraint("setup", "rise", 0.1, 0.1) == pytest.approx(0.13, abs=1e-12)
    assert detff.single_edge_constraint("hold", "rise", 0.1, 0.1) == pytest.approx(0.07, abs=1e-12)
    # a single-edge cell keeps its own tables
    assert dff.single_edge_clock_to_q("setup", "rise", 0.1, 0.01) == pytest.approx(0.42, abs=1e-12)
    with pytest.raises(CheckerError, match="unknown single-edge view 'typical'"):
        detff.single_edge("delay", "rise", "typical")


# Liberty that cannot be read
def edited(tmp_path, old, new, name="linear.lib"):
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, cell, message", [
    ("timing_type : hold_falling;", "timing_type : hold_fallen;", "rhc_detff_1", "0 hold_falling timing groups"),
    ('values ("0.37, 0.45"', 'values ("0.37, zero"', "rhc_detff_1", "unreadable table"),
    ("variable_1 : related_pin_transition;", "variable_1 : time;", "rhc_detff_1", "indexed by"),
    ('clocked_on_also : "!CLK";', 'clocked_on_also : "CLK";', "rhc_detff_1", "both edges of one pin"),
    ("cell (rhc_dff_1)", "cell (rhc_other_1)", "rhc_dff_1", "0 cells named rhc_dff_1"),
])
def test_liberty_without_a_table_or_with_a_garbled_one_fails(tmp_path, old, new, cell, message):
    library = tables.read(edited(tmp_path, old, new), TT)
    with pytest.raises(CheckerError, match=message):
        library.cell(cell)


def test_table_without_indices_takes_them_from_its_template(tmp_path, linear):
    # the first rhc_detff_1 table loses its indices; a lookup past the index gives the formula still
    inline = 'cell_rise (delay_slew_first) {\n          index_1 ("0.1, 0.5");\n          index_2 ("0.01, 0.05");\n'
    library = tables.read(edited(tmp_path, inline, "cell_rise (delay_slew_first) {\n"), TT)
    assert library.cell("rhc_detff_1").clock_to_q("rise", "rise", 0.6, 0.06) == pytest.approx(
        linear.cell("rhc_detff_1").clock_to_q("rise", "rise", 0.6, 0.06), abs=1e-12)
    bare = edited(tmp_path, inline, "cell_rise (no_template) {\n")
    with pytest.raises(CheckerError, match="no template no_template"):
        tables.read(bare, TT).cell("rhc_detff_1")


def test_missing_truncated_or_wrong_corner_liberty_fails(tmp_path):
    with pytest.raises(CheckerError, match="no such file"):
        tables.read(tmp_path / "none.lib", TT)
    truncated = tmp_path / "truncated.lib"
    truncated.write_text((CASES / "linear.lib").read_text()[:3000])
    with pytest.raises(CheckerError):
        tables.read(truncated, TT)
    with pytest.raises(CheckerError, match="expected rhc__ss_100C_3v00"):
        tables.read(CASES / "linear.lib", "ss_100C_3v00")


def test_cell_that_is_no_register_fails():
    library = tables.read(ROOT / "lib" / f"rhc__{TT}.lib", TT)
    with pytest.raises(CheckerError, match="0 ff groups"):
        library.cell("rhc_inv_1")


# the two dumps through the Liberty, against hand figures
@pytest.fixture(scope="module")
def block():
    return inputs.load(TT, None, CASES / "linear.lib", CASES)


def condition(pair, test, modes, launch, capture, q, d):
    [found] = [entry for entry in getattr(pair, f"{test}_conditions")
               if (entry.modes, entry.launch, entry.capture, entry.q, entry.d) == (modes, launch, capture, q, d)]
    return found


def test_gate_deltas_from_each_mode_dump(block):
    # g1: CLK rise slew 0.10, fall slew 0.50, GCLK load 0.01; delay a + 0.3 slew + 1.5 load
    # RR 0.70 + 0.03 + 0.015, RF 0.60 + 0.045, FF 0.65 + 0.15 + 0.015, FR 0.55 + 0.165
    assert block.gates["g1"].delta == pytest.approx({"RR": 0.745, "RF": 0.645, "FF": 0.815, "FR": 0.715})
    assert block.gates["g2"].delta == pytest.approx({"RR": 0.805, "RF": 0.705, "FF": 0.755, "FR": 0.655})


def test_same_gate_setup_from_the_dumps(block):
    # a0 to a1, F, E1 at CLK rise to E2 at CLK fall (W = 10), Q rise, D rise
    # launch, late: 0 + g1 CLK rise 0.50 + RR 0.745 + a0 rise latency 0.20 = 1.445
    # T_cq at the late slew 0.10: 0.30 + 0.5 * 0.10 + 2 * 0.01 = 0.37; data at 1.445 + 0.37 + 1.00 = 2.815
    # capture, early: 10 + g1 CLK fall 0.60 + FF 0.815 + a1 fall latency 0.26 = 11.675
    # setup_falling rise at D slew 0.10, clock slew 0.10: 0.10 + 0.02 + 0.01 = 0.13
    # credit at g1_driver/X, launched by a rise (gap 0.02) and caught by a fall (gap 0.01): 0.01
    # required 11.675 - 0.13 + 0.01 = 11.555, slack 8.740
    [same, _, _] = check(block)
    found = condition(same, "setup", ("F", "F"), "E1", "E2", "rise", "rise")
    assert (found.arrival, found.required, found.slack, found.credit) == pytest.approx((2.815, 11.555, 8.740, 0.01),
                                                                                      abs=1e-9)


def test_same_gate_hold_credit_is_the_gap_of_the_one_transition(block):
    # a0 to a1, C, E4 at the CLK fall (pin rise) to E4, Q rise, D rise
    # launch, early: 10 + 0.60 + FR 0.715 + a0 C rise latency 0.19 = 11.505
    # T_cq at a0's early rise slew 0.50 and load 0.01: 0.30 + 0.25 + 0.02 = 0.57; data 11.505 + 0.57 + 0.82 = 12.895
    # capture, late: 11.315 + a1 C rise latency 0.26 = 11.575
    # hold_rising rise at D slew 0.50 and a1's late rise slew 0.50: 0.02 + 0.2 * 0.50 + 0.1 * 0.50 = 0.17
    # credit: both rise at g1_driver/X, so its rise gap 0.18 - 0.16 = 0.02
    # required 11.575 + 0.17 - 0.02 = 11.725, slack 1.17
    [same, _, _] = check(block)
    found = condition(same, "hold", ("C", "C"), "E4", "E4", "rise", "rise")
    assert (found.arrival, found.required, found.slack, found.credit) == pytest.approx((12.895, 11.725, 1.17, 0.02),
                                                                                      abs=1e-9)


def test_cross_gate_setup_uses_the_capturing_mode_slews(block):
    # a1 (g1 in F) to b0 (g2 in C), E1 at CLK rise to E4 at CLK fall, Q rise, D fall
    # launch, late: 0.50 + 0.745 + a1 F rise latency 0.25 = 1.495; T_cq 0.30 + 0.05 + 2 * 0.05 = 0.45
    # data: 1.495 + 0.45 + 2.00 (F dump) = 3.945
    # capture, early: 10 + g2 CLK fall 0.45 + FR 0.655 + b0 C rise latency 0.315 = 11.42
    # setup_rising fall at D slew 0.10 (F dump) and b0's early C rise slew 0.50: 0.08 + 0.02 + 0.05 = 0.15
    # no credit across gates: slack 11.27 - 3.945
    [_, cross, _] = check(block)
    found = condition(cross, "setup", ("F", "C"), "E1", "E4", "rise", "fall")
    assert (found.arrival, found.required, found.slack, found.credit) == pytest.approx((3.945, 11.27, 7.325, 0.0),
                                                                                      abs=1e-9)


def test_cross_gate_hold_uses_the_launching_mode_dump(block):
    # a1 (g1 in C) to b0 (g2 in F) at the CLK fall: E4 to E2, Q fall, D rise
    # launch, early: 10 + g1 CLK fall 0.60 + FR 0.715 + a1 C rise latency 0.24 = 11.555
    # T_cq (rising_edge cell_fall at a1's early C slew 0.46): 0.32 + 0.23 + 0.10 = 0.65
    # data: 11.555 + 0.65 + 1.64 (C dump min) = 13.845
    # capture, late: 10 + 0.45 + FF 0.755 + b0 F fall latency 0.31 = 11.515
    # hold_falling rise at D slew 0.50 (C dump) and clock slew 0.10: 0.04 + 0.10 + 0.01 = 0.15
    [_, cross, _] = check(block)
    found = condition(cross, "hold", ("C", "F"), "E4", "E2", "fall", "rise")
    assert (found.arrival, found.required, found.slack) == pytest.approx((13.845, 11.665, 2.180), abs=1e-9)


def test_enable_register_into_a_gate(block):
    # e0 (rhc_dff_1 on CLK) to g1's EN, launched at the CLK rise from latency 1.00 and caught at the CLK fall,
    # at g1's CLK pin 10 + 0.60; the clock slew there is 0.50
    # Q rise: T_cq 0.35 + 0.05 + 0.02 = 0.42, data 1.00 + 0.42 + 0.50 = 1.92,
    #   setup_falling rise 0.55 + 0.02 + 0.05 = 0.62, slack 9.98 - 1.92 = 8.06
    # Q fall: T_cq 0.37 + 0.07 = 0.44, data 1.00 + 0.44 + 0.60 = 2.04,
    #   setup_falling fall 0.48 + 0.07 = 0.55, slack 10.05 - 2.04 = 8.01
    # hold at the CLK rise (0.50 at the pin, slew 0.10), Q rise: 1.00 + 0.42 + 0.40 - (0.50 + 0.01 + 0.03) = 1.28
    [_, _, enable] = check(block)
    assert slacks(enable.setup_conditions) == pytest.approx({("FF", "E1", "E2"): 8.01}, abs=1e-9)
    assert [entry.slack for entry in enable.setup_conditions] == pytest.approx([8.06, 8.01], abs=1e-9)
    assert enable.hold.slack == pytest.approx(1.28, abs=1e-9)


def test_duty_replaces_the_dump_high_time():
    design = inputs.load(TT, 0.4, CASES / "linear.lib", CASES)
    assert (design.clock.period, design.clock.high) == (20.0, 8.0)


def test_command_writes_slack_per_run(tmp_path, capsys):
    for name in ("dump_tt_025C_3v30_F.json", "dump_tt_025C_3v30_C.json"):
        shutil.copy(CASES / name, tmp_path)
    assert checker_main.main(["--corner", TT, "--duty", "0.5", "--liberty", str(CASES / "linear.lib"),
                              "--folder", str(tmp_path)]) == 0
    result = json.loads((tmp_path / "checker_tt_025C_3v30_0.5.json").read_text())
    assert result["gates"] == ["g1", "g2"] and result["runs"] == ["FF", "FC", "CF", "CC"]
    cross = result["pairs"][1]
    assert (cross["from"], cross["to"]) == ("a1", "b0")
    # the least of a1 to b0 is the least of its four runs, here with both gates following the complement
    assert cross["setup_ns"] == pytest.approx(min(cross["setup_by_run_ns"].values()), abs=1e-12)
    assert cross["setup_binds"].startswith("CC E4>E3")


# dumps that cannot be read
def dump_copy(tmp_path, mode, change):
    data = json.loads((CASES / f"dump_{TT}_{mode}.json").read_text())
    change(data)
    path = tmp_path / f"dump_{TT}_{mode}.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda data: data["registers"]["a0"]["clock"]["rise"].pop("slew_ns"), "missing 'slew_ns'"),
    (lambda data: data["registers"]["a0"]["clock"]["rise"]["latency_ns"].update(late="0.2"), "expected a number"),
    (lambda data: data["registers"]["a0"]["clock"]["rise"]["latency_ns"].pop("early"), "missing 'early'"),
    (lambda data: data["registers"]["a0"]["clock"]["rise"]["latency_ns"].update(early=0.2000016),
     "early 0.2000016 is above late 0.2"),
    (lambda data: data["registers"]["a0"].update(clock_path=["g9_driver/X"]), "not a clock point"),
    (lambda data: data["registers"]["a0"].update(clock_path=[["g1_driver/X"]]), "not a clock point"),
    (lambda data: data["registers"]["e0"].update(clock_path=["g1_driver/X"]), "on clk_tree has no clock path"),
    (lambda data: data["clock_points"].update({"spare/X": data["clock_points"]["g1_driver/X"]}),
     "spare/X lie on no register's clock path"),
    (lambda data: data["clock_points"]["g1_driver/X"]["fall"].pop("latency_ns"), "missing 'latency_ns'"),
    (lambda data: data.pop("clock_points"), "missing 'clock_points'"),
    (lambda data: data["gates"]["g1"].update(load_pf=True), "expected a number"),
    (lambda data: data["registers"]["a0"].pop("gate"), "missing 'gate'"),
    (lambda data: data["registers"]["a0"].update(gate="g9"), "not a gate"),
    (lambda data: data["pairs"][0].update(to="z9"), "neither a register nor a gate"),
    (lambda data: data["pairs"][0].update(q="high"), "rise or fall"),
    (lambda data: data["pairs"][0].update(min_ns=1.5), "below min_ns"),
    (lambda data: data["pairs"].append(dict(data["pairs"][0])), "listed twice"),
    (lambda data: data.update(pairs=[]), "is empty"),
    (lambda data: data.update(mode="C"), "expected 'F'"),
    (lambda data: data.update(high_ns=20.0), "inside the period"),
    (lambda data: data["registers"]["b0"]["clock"]["fall"]["slew_ns"].update(early=-0.1), "below 0"),
])
def test_garbled_dump_fails(tmp_path, change, message):
    with pytest.raises(CheckerError, match=message):
        read_dump(dump_copy(tmp_path, "F", change), "F")


def test_early_just_above_late_within_the_print_resolution_is_read(tmp_path):
    dump = read_dump(dump_copy(tmp_path, "F", lambda data: data["registers"]["a0"]["clock"]["rise"]["latency_ns"]
                               .update(early=0.2000014)), "F")
    assert dump.registers["a0"].clock["rise"].latency == {"early": 0.2000014, "late": 0.20}
    assert dump.registers["a0"].path == ("g1_driver/X",) and dump.registers["e0"].path == ()
    assert dump.points["g2_driver/X"]["rise"] == {"early": 0.25, "late": 0.255}


def test_missing_or_unreadable_dump_fails(tmp_path):
    with pytest.raises(CheckerError, match="no such file"):
        read_dump(tmp_path / f"dump_{TT}_F.json", "F")
    broken = tmp_path / f"dump_{TT}_F.json"
    broken.write_text('{"corner": "tt_025C_3v30", "mode": ')
    with pytest.raises(CheckerError, match="not valid JSON"):
        read_dump(broken, "F")
    with pytest.raises(CheckerError, match="no such file"):
        inputs.load(TT, None, CASES / "linear.lib", tmp_path / "empty")


def test_dumps_that_disagree_fail(tmp_path):
    shutil.copy(CASES / f"dump_{TT}_F.json", tmp_path)
    dump_copy(tmp_path, "C", lambda data: data.update(period_ns=10.0, high_ns=5.0))
    with pytest.raises(CheckerError, match="differ in period"):
        inputs.load(TT, None, CASES / "linear.lib", tmp_path)
    dump_copy(tmp_path, "C", lambda data: data["pairs"].pop())
    with pytest.raises(CheckerError, match="different pairs"):
        inputs.load(TT, None, CASES / "linear.lib", tmp_path)
    dump_copy(tmp_path, "C", lambda data: data["registers"]["a1"].update(clock_path=["g2_driver/X"]))
    with pytest.raises(CheckerError, match="different registers"):
        inputs.load(TT, None, CASES / "linear.lib", tmp_path)


def test_dump_of_another_corner_fails(tmp_path):
    for mode in MODES:
        shutil.copy(CASES / f"dump_{TT}_{mode}.json", tmp_path / f"dump_ss_100C_3v00_{mode}.json")
    with pytest.raises(CheckerError, match="corner 'tt_025C_3v30', expected 'ss_100C_3v00'"):
        inputs.load("ss_100C_3v00", None, CASES / "linear.lib", tmp_path)
