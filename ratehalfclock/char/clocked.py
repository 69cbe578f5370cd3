"""Testbench of a clocked cell, and the probes that the constraint search and the constraint check share."""

from dataclasses import dataclass
from pathlib import Path

from ratehalfclock import spice
from ratehalfclock.char.bench import (DELAY_AT, OPTIONS, SETTLE_NS, SETTLE_NS_PER_PF, SLEW_HIGH, SLEW_LOW,
                                      SUPPLIES, SUPPLY_NODES, WORKLOAD_LOAD, BenchError, drive, node, ports)
from ratehalfclock.char.tables import CharError

# Timeline, in ns. The previous edge is a fast capturing edge that loads the opposite of the
# value under test, so that Q makes its move at the tested edge. A single-edge cell gets back
# to the tested edge's starting level with a second fast edge in between. The rest of the
# timeline follows from the cell's own figures at the corner (FIGURES).
PREP_AT = 0.2
PREP_SLEW = 0.03
RETURN_AT = 0.7

# D's settled move, at SETTLED_SLEW, comes MARGIN after the previous edge's largest hold. Every
# probe takes its reference clock-to-Q from D switched then, with the CLK slew of the probe, and a
# hold probe has D arrive the same way. The tested edge comes once the settled move lies the
# largest setup and SETTLED_MARGIN behind it (0.35 ns past the setup a D move still pushed
# clock-to-Q out by about 0.5 ps in the tables of 4ee22c9), once a hold probe's leaving D at the
# least hold and the slowest slew of a table (1 ns) clears the settled move, once a setup probe's
# D at the largest setup clears the previous edge's hold, and once Q has settled after the
# previous edge.
SLOWEST_DATA = 1.0
MARGIN = 0.1
SETTLED_MARGIN = 0.5
SETTLED_SLEW = 0.3

# The next CLK edge comes once Q has had its pushed-out 90 % time after the tested edge and after
# D's last move, and KEEP_SPAN more; a probe judges Q until then.
KEEP_SPAN = 0.3

# A probe passes when Q crosses 50 % no later than PUSH_OUT past the reference clock-to-Q, and
# stays within KEEP of its rail from the reference's 90 % time (pushed out as well) to the next
# edge. Push-out alone passes a Q that rises on time and falls back.
PUSH_OUT = 0.10
KEEP = 0.10

# Largest time step of every clocked transient. Against 1 ps it moves a probe's clock-to-Q by
# about 0.1 ps (see the tests), and a probe at tt takes 0.27 s instead of 1.6 s. At 20 ps
# ngspice loops at a breakpoint in some probes.
STEP_NS = 0.01

# Beyond every window: the time of a D transition that does not happen
NEVER = 1000.0

# A D edge with CLK held starts this long after the window opens. A D ramp that starts on the
# CLK source's corner at TESTED_AT gives two breakpoints a rounding error apart, and ngspice
# stops with its time step too small.
DATA_AFTER = 0.1

# Static states keep the timeline they were first characterised on: D moves at LEAK_MOVE_AT, the
# CLK source's unused corner lies at LEAK_CLOCK_AT, and the supply current is read LEAK_SETTLE_NS
# later. The pA currents move by several % with the time steps that those corners set. With the move 0.6 ns earlier, rhc_dff_1's
# current was still moving by more than 5 % over the last ns, and a pin run's end, 6 ns after its
# last edge, was further still from steady (by nA in rhc_detff_1).
LEAK_MOVE_AT = 1.7
LEAK_CLOCK_AT = 4.4

# The pin runs keep it too: their CLK or D edge comes at STEADY_AT, after every node has settled
# from the prep edges. On the probes' timeline rhc_dff_1's CLK pin drew 1.5 % more at ss.
STEADY_AT = 4.4
LEAK_SETTLE_NS = 5.0

TESTS = ("setup", "hold")
EDGE_WORD = {"rise": "RISE", "fall": "FALL"}


@dataclass(frozen=True)
class Figures:
    """A clocked cell's own figures at one corner that set its bench's timeline, in ns: its
    output's largest 90 % time after a capturing CLK edge (CLK slews up to 1 ns, the probes' load),
    its largest setup, and its largest and least hold. Each is the Liberty figure rounded away from
    zero to 0.1 ns, and a test holds it no nearer zero than the committed Liberty and within 0.2 ns
    of it, so a re-sized cell must state its new figures."""
    full: float
    setup: float
    hold: float
    least_hold: float


FIGURES = {
    "rhc_detff_1": {"tt_025C_3v30": Figures(1.4, 0.5, 0.6, -0.4), "ss_100C_3v00": Figures(1.9, 0.6, 0.7, -0.5)},
    "rhc_dff_1": {"tt_025C_3v30": Figures(1.7, 0.5, 0.3, -0.4), "ss_100C_3v00": Figures(2.3, 0.5, 0.4, -0.4)},
    "rhc_detcg_1": {"tt_025C_3v30": Figures(1.4, 1.2, 0.4, -0.6), "ss_100C_3v00": Figures(2.0, 1.7, 0.4, -0.8)},
}


def figures(cell, corner):
    try:
        return FIGURES[cell][corner]
    except KeyError:
        raise BenchError(f"{cell} has no bench figures at {corner}") from None


def ramp(slew):
    """Full swing of a straight ramp whose 20-80 % time is slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def captured_value(test, sense):
    """The value the tested edge loads in a rise_constraint or fall_constraint table."""
    if test == "setup":
        return 1 if sense == "rise" else 0
    return 0 if sense == "rise" else 1


def clock_levels(storage, before):
    """CLK levels (start, after the previous edge, after the return edge), so that a capturing
    edge loads D and CLK then sits at before."""
    closing = "rise" if before else "fall"
    if closing in storage.edges:
        return 1 - before, before, before
    return before, 1 - before, before


@dataclass(frozen=True)
class Probe:
    """One transient of the constraint search: test is "setup", "hold" or "settled".

    offset is in ns, from CLK's 50 % crossing at the tested edge to D's. A setup probe has D move
    to the captured value offset before the edge, a hold probe has D leave it offset after the
    edge, and a settled probe has D move at the bench's settled time."""
    test: str
    edge: str
    captured: int
    clock_slew: float
    data_slew: float
    offset: float = 0.0
    load: float = WORKLOAD_LOAD

    def label(self):
        words = f"CLK {self.edge} slew {self.clock_slew:g} ns, D slew {self.data_slew:g} ns, " \
                f"loads {self.captured}"
        if self.test == "settled":
            return f"settled D, {words}"
        return f"{self.test} offset {self.offset * 1000:.2f} ps, {words}"


@dataclass
class Reference:
    """The settled probe's clock-to-Q and 90 % time, from the tested edge's 50 % crossing, in ns."""
    delay: float
    full: float

    @property
    def limit(self):
        return (1 + PUSH_OUT) * self.delay

    @property
    def keep_from(self):
        return (1 + PUSH_OUT) * self.full


@dataclass
class Outcome:
    """A probe's verdict. A gate's probe where GCLK must hold gives its excursion instead of a delay."""
    passed: bool
    delay: float
    why: str
    excursion: float = None
    values: dict = None


class ClockedBench:
    """Decks for one clocked cell at one corner: PWL sources on CLK and the data pin, a capacitor on the output."""

    def __init__(self, info, corner, process, vdd, temp, netlist):
        if info.storage is None or len(info.storage.data) != 1 or len(info.outputs) != 1:
            raise BenchError(f"{info.name}: the clocked bench needs one data pin, one clock and one output")
        if info.storage.next_state.strip() != info.storage.data[0]:
            raise BenchError(f"{info.name}: next_state {info.storage.next_state!r} is not the data pin, "
                             "and this bench only loads the data pin's value")
        self.info = info
        self.cell = info.name
        self.corner = corner
        self.process = process
        self.vdd = vdd
        self.temp = temp
        self.netlist = Path(netlist)
        self.storage = info.storage
        self.clock = info.storage.clock
        self.data = info.storage.data[0]
        (self.output,) = info.outputs
        found = ports(self.netlist, self.cell)
        expected = set(info.inputs) | set(info.outputs) | set(SUPPLIES)
        if set(found) != expected or len(found) != len(expected):
            raise BenchError(f"{self.netlist}: ports {' '.join(found)} are not the pins "
                             f"{' '.join(sorted(expected))}")
        self.port_order = found
        drive(self.cell)
        line = self.figures = figures(self.cell, corner)
        free = max(PREP_AT + ramp(PREP_SLEW) + line.hold, RETURN_AT + ramp(PREP_SLEW))
        self.settled_at = free + ramp(SETTLED_SLEW) / 2 + MARGIN
        self.tested_at = max(self.settled_at + line.setup + SETTLED_MARGIN,
                             self.settled_at + (ramp(SETTLED_SLEW) + ramp(SLOWEST_DATA)) / 2 - line.least_hold + MARGIN,
                             free + line.setup + ramp(SLOWEST_DATA) / 2 + MARGIN,
                             PREP_AT + ramp(PREP_SLEW) + (1 + PUSH_OUT) * line.full + MARGIN)

    def edge_at(self, probe):
        return self.tested_at + ramp(probe.clock_slew) / 2

    def stop(self, probe):
        """The next CLK edge of a probe: Q has had its pushed-out 90 % time after the tested edge
        and after D's last move, and KEEP_SPAN more."""
        edge = self.edge_at(probe)
        moved = {"hold": probe.offset, "setup": -probe.offset}.get(probe.test, -1.0)
        last = max(edge, edge + moved + ramp(probe.data_slew) / 2)
        return last + (1 + PUSH_OUT) * self.figures.full + KEEP_SPAN

    # deck
    def body(self, models=True):
        clock, data, out = node(self.clock), node(self.data), node(self.output)
        prep = ramp(PREP_SLEW)
        lines = [spice.models(self.process)] if models else []
        lines += [
            f'.include "{self.netlist.resolve()}"',
            f".temp {self.temp}",
            OPTIONS,
            f".param ch_vdd={spice.number(self.vdd)} ch_c0=0 ch_c1=0 ch_c2=0 ch_c3=0 ch_cramp=1n "
            f"ch_at={self.tested_at:.9g}n ch_d0=0 ch_d1=0 ch_d2=0 ch_t1={NEVER:g}n ch_t2={NEVER + 10:g}n "
            "ch_dramp1=1n ch_dramp2=1n ch_cload=1f",
            "VPWR vpwr 0 {ch_vdd}",
            f"V{clock} {clock} 0 PWL(0 {{ch_c0}} {PREP_AT:g}n {{ch_c0}} {PREP_AT + prep:.9g}n {{ch_c1}} "
            f"{RETURN_AT:g}n {{ch_c1}} {RETURN_AT + prep:.9g}n {{ch_c2}} {{ch_at}} {{ch_c2}} "
            "{ch_at+ch_cramp} {ch_c3})",
            f"V{data} {data} 0 PWL(0 {{ch_d0}} {{ch_t1-ch_dramp1/2}} {{ch_d0}} {{ch_t1+ch_dramp1/2}} {{ch_d1}} "
            f"{{ch_t2-ch_dramp2/2}} {{ch_d1}} {{ch_t2+ch_dramp2/2}} {{ch_d2}})",
        ]
        nodes = [SUPPLY_NODES.get(port, node(port)) for port in self.port_order]
        lines.append(f"XDUT {' '.join(nodes)} {self.cell}")
        lines.append(f"C{out} {out} 0 {{ch_cload}}")
        return lines

    def analysis(self, stop):
        return f"tran {STEP_NS:g}n {stop + 2 * STEP_NS:.9g}n 0 {STEP_NS:g}n"

    def params(self, where, clock, data, clock_slew, data_slew, load, stop, at=None):
        """Parameters for CLK levels, the tested ramp's start, D levels and D's 50 % times (ns),
        checking their order. D's first move takes data["arrive"] as its slew where given."""
        at = self.tested_at if at is None else at
        first, second = data["times"]
        slews = (data.get("arrive", data_slew), data_slew)
        half_first, half_second = (ramp(slew) / 2 for slew in slews)
        earliest = RETURN_AT + ramp(PREP_SLEW)
        if not (earliest < first - half_first and first + half_first < second - half_second) or \
                (second < NEVER and second + half_second > stop):
            raise CharError(f"{where}: D's transitions at {first:.4g} and {second:.4g} ns do not fit "
                            f"between {earliest:.4g} and {stop:.4g} ns")
        values = {f"ch_c{k}": self.vdd * level for k, level in enumerate(clock)}
        values |= {f"ch_d{k}": self.vdd * level for k, level in enumerate(data["levels"])}
        values |= {"ch_t1": first * 1e-9, "ch_t2": second * 1e-9, "ch_dramp1": ramp(slews[0]) * 1e-9,
                   "ch_dramp2": ramp(slews[1]) * 1e-9,
                   "ch_cramp": ramp(clock_slew) * 1e-9, "ch_at": at * 1e-9, "ch_cload": load * 1e-12}
        return values

    def tested_clock(self, edge):
        before = 0 if edge == "rise" else 1
        return (*clock_levels(self.storage, before), 1 - before)

    def held_clock(self, level):
        return (*clock_levels(self.storage, level), level)

    # clock-to-Q tables
    def settle(self, load):
        """Time for the output to reach its rail through load, as the combinational window allows."""
        return SETTLE_NS + SETTLE_NS_PER_PF * load / drive(self.cell)

    def clocked_edge(self, name, about, edge, captured, clock_slew, load, data_slew):
        """The tested CLK edge loads captured after D settled; Q moves from the other value.

        The tested edge comes later under a heavy load, so that Q has settled after the previous edge."""
        at = self.tested_at + SETTLE_NS_PER_PF * load / drive(self.cell)
        stop = at + ramp(clock_slew) + self.settle(load)
        data = {"levels": (1 - captured, captured, captured), "times": (at - self.tested_at + self.settled_at, NEVER)}
        params = self.params(name, self.tested_clock(edge), data, clock_slew, data_slew, load, stop, at)
        before = {self.output: 1 - captured}
        after = {self.output: captured}
        return self.window_point(name, about, params, at, stop, before, after, load, edge,
                                 delay_from=(self.clock, edge))

    def window_point(self, name, about, params, at, stop, before, after, load, edge, delay_from=None,
                     charge=None):
        """A transient measured over [at, stop] as the combinational bench measures its edge."""
        commands, results = window_measures(name, self.vdd, self.output, at, stop, before, after, delay_from, charge)
        context = {"window": (at, stop), "before": before, "after": after, "load": load,
                   "edge": edge}
        return spice.Point(name, about, params, self.analysis(stop), commands, results, context)

    # pins: CLK with D held, D with CLK held
    def clock_edge_held(self, name, about, edge, level, slew):
        at = STEADY_AT
        stop = at + ramp(slew) + self.settle(WORKLOAD_LOAD)
        data = {"levels": (level, level, level), "times": (NEVER - 10, NEVER)}
        params = self.params(name, self.tested_clock(edge), data, slew, PREP_SLEW, WORKLOAD_LOAD, stop, at)
        state = {self.output: level}
        return self.window_point(name, about, params, at, stop, state, state, WORKLOAD_LOAD, edge,
                                 charge=self.clock)

    def data_edge_held(self, name, about, edge, clock_level, slew):
        """D makes one edge with its ramp starting DATA_AFTER past the steady time; the last CLK
        edge loaded the old D."""
        at = STEADY_AT
        old = 0 if edge == "rise" else 1
        stop = at + DATA_AFTER + ramp(slew) + self.settle(WORKLOAD_LOAD)
        data = {"levels": (old, 1 - old, 1 - old), "times": (at + DATA_AFTER + ramp(slew) / 2, NEVER)}
        params = self.params(name, self.held_clock(clock_level), data, PREP_SLEW, slew, WORKLOAD_LOAD, stop, at)
        state = {self.output: old}
        return self.window_point(name, about, params, at, stop, state, state, WORKLOAD_LOAD, edge,
                                 charge=self.data)

    # static states
    def static(self, name, about, clock_level, data_level, stored):
        """The last capturing edge loads stored, CLK then sits at clock_level and D moves to data_level."""
        stop = LEAK_MOVE_AT + LEAK_SETTLE_NS
        data = {"levels": (stored, data_level, data_level), "times": (LEAK_MOVE_AT, NEVER)}
        params = self.params(name, self.held_clock(clock_level), data, PREP_SLEW, PREP_SLEW, WORKLOAD_LOAD, stop,
                             LEAK_CLOCK_AT)
        out = node(self.output)
        commands = [f"meas tran {name}_isupply FIND i(vpwr) AT={stop:.9g}n",
                    f"meas tran {name}_isupply_early FIND i(vpwr) AT={stop - 1:.9g}n",
                    f"meas tran {name}_{out}_v FIND v({out}) AT={stop:.9g}n"]
        results = {"isupply": f"{name}_isupply", "isupply_early": f"{name}_isupply_early",
                   f"{self.output}.v": f"{name}_{out}_v"}
        context = {"stored": stored}
        return spice.Point(name, about, params, self.analysis(stop), commands, results, context)

    # constraint probes
    def probe_point(self, name, probe, reference=None):
        """The transient of one probe and its measures that never fail; see judge."""
        if probe.test == "settled":
            data = {"levels": (1 - probe.captured, probe.captured, probe.captured),
                    "times": (self.settled_at, NEVER)}
        elif probe.test == "setup":
            data = {"levels": (1 - probe.captured, probe.captured, probe.captured),
                    "times": (self.edge_at(probe) - probe.offset, NEVER)}
        elif probe.test == "hold":
            data = {"levels": (1 - probe.captured, probe.captured, 1 - probe.captured),
                    "times": (self.settled_at, self.edge_at(probe) + probe.offset), "arrive": SETTLED_SLEW}
        else:
            raise CharError(f"{name}: unknown probe {probe.test!r}")
        where = f"{name} ({probe.label()})"
        params = self.params(where, self.tested_clock(probe.edge), data, probe.clock_slew,
                             probe.data_slew, probe.load, self.stop(probe))
        out = node(self.output)
        start, end = f"{self.tested_at:.9g}n", f"{self.stop(probe):.9g}n"
        commands = [f"meas tran {name}_start FIND v({out}) AT={start}",
                    f"meas tran {name}_end FIND v({out}) AT={end}"]
        results = {"start": f"{name}_start", "end": f"{name}_end"}
        if reference is not None:
            more, extra = self.keep_measures(where, name, probe, reference)
            commands += more
            results |= extra
        return spice.Point(name, probe.label(), params, self.analysis(self.stop(probe)), commands, results)

    def keep_measures(self, where, name, probe, reference):
        """Q's lowest and highest level from the pushed-out 90 % time to the next edge."""
        keep, stop = self.edge_at(probe) + reference.keep_from, self.stop(probe)
        if keep >= stop:
            raise CharError(f"{where}: Q settles too late for a judgement before the next edge "
                            f"({keep:.4g} ns against {stop:.4g} ns)")
        out = node(self.output)
        commands = [f"meas tran {name}_low MIN v({out}) FROM={keep:.9g}n TO={stop:.9g}n",
                    f"meas tran {name}_high MAX v({out}) FROM={keep:.9g}n TO={stop:.9g}n"]
        return commands, {"low": f"{name}_low", "high": f"{name}_high"}

    def crossing_point(self, name, probe, share):
        """The last time Q crosses share of VDD in the window; asked only where a crossing exists."""
        out = node(self.output)
        level = self.vdd * share
        commands = [f"meas tran {name}_t WHEN v({out})={level:.9g} CROSS=LAST "
                    f"FROM={self.tested_at:.9g}n TO={self.stop(probe):.9g}n"]
        return spice.Point(name, f"Q crossing {share:.0%}, {probe.label()}", {}, None, commands,
                           {"t": f"{name}_t"})

    def crossed(self, values, probe):
        """Q starts on the old side of 50 % and ends on the captured side."""
        half = self.vdd * DELAY_AT
        start, end = values["start"], values["end"]
        if probe.captured:
            return start < half < end
        return start > half > end

    def check_start(self, where, values, probe):
        old = 1 - probe.captured
        if abs(values["start"] - self.vdd * old) > KEEP * self.vdd:
            raise CharError(f"{where}: Q is at {values['start']:.4g} V before the tested edge, not at "
                            f"{'high' if old else 'low'}: the previous edge did not load it")

    def reference_key(self, probe):
        """What a probe's reference run depends on."""
        return (probe.edge, probe.captured, probe.clock_slew, probe.load)

    def run_reference(self, session, name, probe):
        """Runs the settled probe of probe's CLK slew and sense; it must capture and keep its value."""
        settled = Probe("settled", probe.edge, probe.captured, probe.clock_slew, SETTLED_SLEW,
                        0.0, probe.load)
        where = f"{session.job.where(name)}"
        values = session.point(self.probe_point(name, settled))
        self.check_start(where, values, settled)
        if not self.crossed(values, settled):
            raise CharError(f"{where}: Q does not load {settled.captured} with D settled")
        share = 1 - KEEP if settled.captured else KEEP
        middle = session.point(self.crossing_point(f"{name}_m", settled, DELAY_AT))["t"] * 1e9
        full = session.point(self.crossing_point(f"{name}_f", settled, share))["t"] * 1e9
        reference = Reference(middle - self.edge_at(settled), full - self.edge_at(settled))
        commands, results = self.keep_measures(where, f"{name}_k", settled, reference)
        kept = session.point(spice.Point(f"{name}_k", f"Q kept, {settled.label()}", {}, None,
                                         commands, results))
        outcome = judge(kept, reference, reference.delay, settled, self.vdd)
        if not outcome.passed:
            raise CharError(f"{where}: the settled probe fails its own judgement: {outcome.why}")
        return reference

    def run_probe(self, session, name, probe, reference):
        """Runs one probe and judges it against the reference."""
        values = session.point(self.probe_point(name, probe, reference))
        self.check_start(session.job.where(name), values, probe)
        delay = None
        if self.crossed(values, probe):
            delay = session.point(self.crossing_point(f"{name}_m", probe, DELAY_AT))["t"] * 1e9 - self.edge_at(probe)
        return judge(values, reference, delay, probe, self.vdd)


def judge(values, reference, delay, probe, vdd):
    """Pass: Q crossed 50 % within the push-out limit, and kept within KEEP of its rail from the
    reference's pushed-out 90 % time to the next edge. delay is None where Q never crossed."""
    if delay is None:
        return Outcome(False, None, "Q does not reach the captured value")
    if delay > reference.limit:
        return Outcome(False, delay, f"clock-to-Q {delay * 1000:.2f} ps is past the limit "
                                     f"{reference.limit * 1000:.2f} ps")
    if probe.captured:
        if values["low"] < (1 - KEEP) * vdd:
            return Outcome(False, delay, f"Q falls back to {values['low']:.4g} V before the next edge")
    elif values["high"] > KEEP * vdd:
        return Outcome(False, delay, f"Q rises back to {values['high']:.4g} V before the next edge")
    return Outcome(True, delay, "")


def window_measures(name, vdd, output, at, stop, before, after, delay_from=None, charge=None, quiet_at=None):
    """Measures of supply charge, output levels and, where the output moves, its delay from
    delay_from (pin, edge) and its slew, over [at, stop]. The supply current at the start is read
    at quiet_at (default: at)."""
    half, low, high = (vdd * share for share in (DELAY_AT, SLEW_LOW, SLEW_HIGH))
    start, end = f"{at:.9g}n", f"{stop:.9g}n"
    quiet = start if quiet_at is None else f"{quiet_at:.9g}n"
    out = node(output)
    commands = [
        f"meas tran {name}_qsupply INTEG i(vpwr) FROM={start} TO={end}",
        f"meas tran {name}_isupply0 FIND i(vpwr) AT={quiet}",
        f"meas tran {name}_isupply1 FIND i(vpwr) AT={end}",
        f"meas tran {name}_{out}_v0 FIND v({out}) AT={start}",
        f"meas tran {name}_{out}_v1 FIND v({out}) AT={end}",
    ]
    results = {"qsupply": f"{name}_qsupply", "isupply0": f"{name}_isupply0",
               "isupply1": f"{name}_isupply1", f"{output}.v0": f"{name}_{out}_v0",
               f"{output}.v1": f"{name}_{out}_v1"}
    if charge:
        commands.append(f"meas tran {name}_qin INTEG i(v{node(charge)}) FROM={start} TO={end}")
        results["qin"] = f"{name}_qin"
    if delay_from and before[output] != after[output]:
        pin, pin_edge = delay_from
        word = EDGE_WORD["rise" if after[output] else "fall"]
        first, second = (low, high) if after[output] else (high, low)
        commands += [
            f"meas tran {name}_{out}_delay TRIG v({node(pin)}) VAL={half:.9g} TD={start} "
            f"{EDGE_WORD[pin_edge]}=1 TARG v({out}) VAL={half:.9g} TD={start} {word}=1",
            f"meas tran {name}_{out}_slew TRIG v({out}) VAL={first:.9g} TD={start} {word}=1 "
            f"TARG v({out}) VAL={second:.9g} TD={start} {word}=1",
        ]
        results |= {f"{output}.delay": f"{name}_{out}_delay", f"{output}.slew": f"{name}_{out}_slew"}
    return commands, results
