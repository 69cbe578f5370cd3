"""Testbench and probes of the dual-edge clock gate, whose stored bit toggles at a CLK edge where EN is 1."""

from dataclasses import dataclass
from pathlib import Path

from ratehalfclock import spice
from ratehalfclock.char.bench import (DELAY_AT, OPTIONS, SETTLE_NS, SETTLE_NS_PER_PF, SUPPLIES,
                                      SUPPLY_NODES, BenchError, drive, node, ports)
from ratehalfclock.char.clocked import (KEEP, KEEP_SPAN, MARGIN, NEVER, PUSH_OUT, SETTLED_MARGIN, SETTLED_SLEW,
                                        SLOWEST_DATA, Figures, Outcome, Reference, figures, judge, ramp,
                                        window_measures)
from ratehalfclock.char.tables import CharError

# Timeline, in ns. The gate starts from its power-up state with CLK low. A fast prep rise, with
# EN at the level wanted before the tested edge, sets GCLK; a tested rise needs CLK low again,
# so a fast return fall follows with EN at 0. GCLK must settle after the prep edge and come back
# through the xor into the open latch before the return edge, so the gap between them is GCLK's
# pushed-out 90 % time (the cell's figures) and GAP_MARGIN, plus the time a load heavier than a
# domain adds to a combinational output's settling. Every run checks GCLK's level at the return
# edge and at the tested edge, so a gap that is too short fails instead of loading the wrong state.
PREP_AT = 0.2
PREP_SLEW = 0.03
GAP_MARGIN = 0.5

# The edge tables, pins and static states run on a steady timeline instead: gaps of STEADY_GAP_NS
# plus the load's settling, and EN settled STEADY_LEAD before the tested edge, each move at the
# point's own slew. With the probes' short gaps the gate's rising energy at 0.3 pF fell by up to
# 4 % at ss, because GCLK's load had not settled when the window opened.
STEADY_GAP_NS = 2.0
STEADY_LEAD = 4.0

# EN's settled move takes the xor and the open latch a long time to settle through the gate's long
# keepers: 2.9 ns after it at ss, a probe where GCLK must hold still passed 3 ps earlier than with
# 1 ns more, and no later than that. So the tested edge comes at least EN_SETTLE past the settled
# move's ramps and the largest setup.
EN_SETTLE = 1.0

# Near a constraint where it must hold, GCLK can toggle late: at ss one did so between 2.5 and 3 ns
# after the edge, which moved a table point by 2.9 ps. Such a probe watches GCLK for at least
# HELD_WATCH after the edge.
HELD_WATCH = 3.0

# EN's first two moves take SETTLED_SLEW, and only the tested one the table's slew. The settled
# move comes MARGIN after the return edge's largest hold, and the tested CLK edge once that move
# lies the largest setup and SETTLED_MARGIN behind it, once the tested move at the largest setup
# or the least hold and the slowest slew (1 ns) clears the settled move by EN_SETTLE, and once
# it clears the return edge's hold. The next CLK edge comes once GCLK has had its
# pushed-out 90 % time after the tested edge and after EN's last move, and KEEP_SPAN more; a
# probe judges GCLK until then and ends there.

# Largest time step. At exactly 10 ps, as the flip-flops use, ngspice 45 stopped half of the
# 48 ns runs under a 0.3 pF load at their end with "timestep too small" (a 1e-23 s step); a
# hair under it, none of them.
STEP_NS = 0.0099

# The supply current before a window is read this long before it starts
QUIET_BEFORE = 0.1

# An EN edge with the clock held starts this long after the tested ramp's start time
DATA_AFTER = 0.1

# A static state is held this long after its last move before the leakage windows. With EN
# rising while CLK is low at ss_100C_3v00 the supply current is still 20 nA 4 ns after the move
# and steady at 0.31 nA from 7 ns on, so the flip-flops' 5 ns is too short for the gate.
GATE_LEAK_SETTLE_NS = 12.0

# Constraint probes and pins drive a domain: 16 rhc_detff_1 CLK pins of 2.8 fF
PROBE_LOAD = 0.045


@dataclass(frozen=True)
class Timeline:
    """Edge times of one run, in ns, from the load that GCLK drives, the tested CLK slew, the
    cell's figures at the corner, and how long after the tested edge EN moves last (moved)."""
    load: float
    clock_slew: float
    cell: str
    figures: Figures
    moved: float = -1.0
    steady: bool = False
    watch: float = 0.0

    @property
    def settle(self):
        """Time for GCLK to reach its rail through the load, as the combinational window allows."""
        return SETTLE_NS + SETTLE_NS_PER_PF * self.load / drive(self.cell)

    @property
    def gap(self):
        if self.steady:
            return STEADY_GAP_NS + SETTLE_NS_PER_PF * self.load / drive(self.cell)
        heavier = max(0.0, self.load - PROBE_LOAD)
        return (1 + PUSH_OUT) * self.figures.full + GAP_MARGIN + SETTLE_NS_PER_PF * heavier / drive(self.cell)

    @property
    def enable_free(self):
        """EN's 50 % crossing after the prep edge, halfway to the return edge."""
        return PREP_AT + ramp(PREP_SLEW) + self.gap / 2

    @property
    def return_at(self):
        return PREP_AT + ramp(PREP_SLEW) + self.gap

    @property
    def settled_at(self):
        if self.steady:
            return self.return_at + ramp(PREP_SLEW) + self.gap / 2
        return self.return_at + ramp(PREP_SLEW) + self.figures.hold + ramp(SETTLED_SLEW) / 2 + MARGIN

    @property
    def tested_at(self):
        if self.steady:
            return self.settled_at + STEADY_LEAD
        line = self.figures
        free = self.return_at + ramp(PREP_SLEW) + line.hold
        ramps = (ramp(SETTLED_SLEW) + ramp(SLOWEST_DATA)) / 2
        return max(self.settled_at + line.setup + SETTLED_MARGIN,
                   self.settled_at + ramps + max(line.setup, -line.least_hold) + EN_SETTLE,
                   free + line.setup + ramp(SLOWEST_DATA) / 2 + MARGIN)

    @property
    def edge_at(self):
        return self.tested_at + ramp(self.clock_slew) / 2

    @property
    def next_at(self):
        settled = self.edge_at + max(0.0, self.moved) + (1 + PUSH_OUT) * self.figures.full + KEEP_SPAN
        return max(settled, self.tested_at + ramp(self.clock_slew) + MARGIN, self.edge_at + self.watch)

    @property
    def stop(self):
        return self.next_at


def clock_levels(edge, held=None):
    """CLK levels at the start, after the prep, return, tested and next edges.

    A tested rise needs the return edge; a tested fall does not. held gives CLK sitting at one
    level after the prep edges instead of a tested edge."""
    if held is not None:
        return (0, 1, held, held, held)
    if edge == "rise":
        return (0, 1, 0, 1, 0)
    return (0, 1, 1, 0, 1)


def enable_levels(start, levels):
    """EN during the prep rise (start toggles GCLK to start from its power-up 0), at 0 through
    the return edge, then levels (two values) at the two later transitions."""
    return (start, 0, *levels)


@dataclass(frozen=True)
class GateProbe:
    """One transient of an EN constraint search. test is "setup", "hold" or "settled".

    required is EN's value at the tested edge (1: GCLK must toggle there, 0: it must hold), and
    start is GCLK before the tested edge. offset is in ns from CLK's 50 % crossing to EN's: a
    setup probe has EN move to required offset before the edge, a hold probe has EN leave it
    offset after the edge, and a settled probe has EN at required from the settled time on."""
    test: str
    edge: str
    required: int
    start: int
    clock_slew: float
    data_slew: float
    offset: float = 0.0
    load: float = PROBE_LOAD

    @property
    def toggles(self):
        return bool(self.required)

    @property
    def captured(self):
        """GCLK's level after the tested edge."""
        return 1 - self.start if self.required else self.start

    def label(self):
        words = (f"CLK {self.edge} slew {self.clock_slew:g} ns, EN slew {self.data_slew:g} ns, "
                 f"GCLK {self.start} {'toggles' if self.required else 'holds'}")
        if self.test == "settled":
            return f"settled EN, {words}"
        return f"{self.test} offset {self.offset * 1000:.2f} ps, {words}"


def judge_hold(values, probe, vdd):
    """Pass: GCLK stays within KEEP of VDD of its held level from the tested edge until the next one."""
    held = vdd * probe.start
    excursion = max(values["high"] - held, held - values["low"])
    if excursion > KEEP * vdd:
        return Outcome(False, None, f"GCLK moves {excursion:.4g} V from its held level before the "
                                    "next edge", excursion)
    return Outcome(True, None, "", excursion)


class GateBench:
    """Decks for the clock gate at one corner: PWL sources on CLK and EN, a capacitor on GCLK,
    and the power-up state as an initial condition."""

    def __init__(self, info, corner, process, vdd, temp, netlist):
        storage = info.storage
        if storage is None or not storage.toggles or len(storage.data) != 1 or len(info.outputs) != 1:
            raise BenchError(f"{info.name}: the gate bench needs a stored bit that toggles, one "
                             "enable pin and one output")
        if storage.edges != ("rise", "fall"):
            raise BenchError(f"{info.name}: the gate bench needs both CLK edges, not {storage.edges}")
        if storage.power_up is None:
            raise BenchError(f"{info.name}: a gate without reset needs a power-up state")
        self.info = info
        self.cell = info.name
        self.corner = corner
        self.process = process
        self.vdd = vdd
        self.temp = temp
        self.netlist = Path(netlist)
        self.storage = storage
        self.power_up = storage.power_up
        self.clock = storage.clock
        self.data = storage.data[0]
        (self.output,) = info.outputs
        found = ports(self.netlist, self.cell)
        expected = set(info.inputs) | set(info.outputs) | set(SUPPLIES)
        if set(found) != expected or len(found) != len(expected):
            raise BenchError(f"{self.netlist}: ports {' '.join(found)} are not the pins "
                             f"{' '.join(sorted(expected))}")
        self.port_order = found
        drive(self.cell)
        self.figures = figures(self.cell, corner)

    def timeline(self, load, clock_slew, moved=-1.0, steady=False, watch=0.0):
        return Timeline(load, clock_slew, self.cell, self.figures, moved, steady, watch)

    def probe_timeline(self, probe):
        """A probe's timeline: EN's tested move, offset before (setup) or after (hold) the edge,
        ends half its ramp later."""
        moved = {"hold": probe.offset, "setup": -probe.offset}.get(probe.test, -1.0) + ramp(probe.data_slew) / 2
        watch = 0.0 if probe.toggles else HELD_WATCH
        return self.timeline(probe.load, probe.clock_slew, moved if probe.test != "settled" else -1.0, watch=watch)

    # deck
    def body(self, models=True):
        clock, data, out = node(self.clock), node(self.data), node(self.output)
        prep = ramp(PREP_SLEW)
        lines = [spice.models(self.process)] if models else []
        lines += [
            f'.include "{self.netlist.resolve()}"',
            f".temp {self.temp}",
            OPTIONS,
            f".param ch_vdd={spice.number(self.vdd)} ch_c0=0 ch_c1=0 ch_c2=0 ch_c3=0 ch_c4=0 "
            f"ch_back={PREP_AT + 1:g}n ch_at={PREP_AT + 2:g}n ch_next={PREP_AT + 4:g}n ch_cramp=1n "
            f"ch_e0=0 ch_e1=0 ch_e2=0 ch_e3=0 ch_t1={NEVER:g}n ch_t2={NEVER + 10:g}n "
            f"ch_t3={NEVER + 20:g}n ch_fixed={ramp(SETTLED_SLEW):.9g}n ch_dramp=1n ch_cload=1f ch_pramp={prep:.9g}n",
            "VPWR vpwr 0 {ch_vdd}",
            f"V{clock} {clock} 0 PWL(0 {{ch_c0}} {PREP_AT:g}n {{ch_c0}} {PREP_AT + prep:.9g}n {{ch_c1}} "
            "{ch_back} {ch_c1} {ch_back+ch_pramp} {ch_c2} {ch_at} {ch_c2} "
            "{ch_at+ch_cramp} {ch_c3} {ch_next} {ch_c3} {ch_next+ch_cramp} {ch_c4})",
            f"V{data} {data} 0 PWL(0 {{ch_e0}} {{ch_t1-ch_fixed/2}} {{ch_e0}} {{ch_t1+ch_fixed/2}} {{ch_e1}} "
            "{ch_t2-ch_fixed/2} {ch_e1} {ch_t2+ch_fixed/2} {ch_e2} "
            "{ch_t3-ch_dramp/2} {ch_e2} {ch_t3+ch_dramp/2} {ch_e3})",
        ]
        nodes = [SUPPLY_NODES.get(port, node(port)) for port in self.port_order]
        lines.append(f"XDUT {' '.join(nodes)} {self.cell}")
        lines.append(f"C{out} {out} 0 {{ch_cload}}")
        lines.append(self.power_up.ic(self.vdd))
        return lines

    def analysis(self, stop):
        return f"tran {STEP_NS:g}n {stop + 2 * STEP_NS:.9g}n 0 {STEP_NS:g}n"

    def params(self, where, timeline, clock, enable, times, data_slew, stop):
        """Parameters for one run: CLK levels, EN levels and EN's three 50 % times (ns), checking
        that every EN ramp lies between the CLK edges it must miss. The first two moves take
        SETTLED_SLEW, the third data_slew."""
        fixed_slew = data_slew if timeline.steady else SETTLED_SLEW
        fixed, half = ramp(fixed_slew) / 2, ramp(data_slew) / 2
        first, second, third = times
        prep_done = PREP_AT + ramp(PREP_SLEW)
        if not (prep_done < first - fixed and first + fixed < timeline.return_at
                and timeline.return_at + ramp(PREP_SLEW) < second - fixed
                and second + fixed < third - half) or (third < NEVER and third + half > stop):
            raise CharError(f"{where}: EN's transitions at {first:.4g}, {second:.4g} and {third:.4g} ns "
                            f"do not fit the edges at {PREP_AT:g}, {timeline.return_at:.4g} and "
                            f"{timeline.tested_at:.4g} ns and the end at {stop:.4g} ns")
        values = {f"ch_c{k}": self.vdd * level for k, level in enumerate(clock)}
        values |= {f"ch_e{k}": self.vdd * level for k, level in enumerate(enable)}
        values |= {f"ch_t{k + 1}": time * 1e-9 for k, time in enumerate(times)}
        values |= {"ch_back": timeline.return_at * 1e-9, "ch_at": timeline.tested_at * 1e-9,
                   "ch_next": timeline.next_at * 1e-9, "ch_cramp": ramp(timeline.clock_slew) * 1e-9,
                   "ch_dramp": ramp(data_slew) * 1e-9, "ch_fixed": ramp(fixed_slew) * 1e-9,
                   "ch_cload": timeline.load * 1e-12}
        return values

    def prep_measures(self, name, timeline):
        """GCLK at the return edge and at the tested edge: both must show the prepared level."""
        out = node(self.output)
        commands = [f"meas tran {name}_prep FIND v({out}) AT={timeline.return_at:.9g}n",
                    f"meas tran {name}_start FIND v({out}) AT={timeline.tested_at:.9g}n"]
        return commands, {"prep": f"{name}_prep", "start": f"{name}_start"}

    def check_prep(self, where, values, start, margin=KEEP):
        """GCLK at the prepared level, within margin of VDD, at the return and the tested edge."""
        for key, moment in (("prep", "at the return edge"), ("start", "before the tested edge")):
            if abs(values[key] - self.vdd * start) > margin * self.vdd:
                raise CharError(f"{where}: {self.output} is at {values[key]:.4g} V {moment}, not "
                                f"{'high' if start else 'low'}: the prep edges did not set it")

    # edge delays
    def clocked_edge(self, name, about, edge, captured, clock_slew, load, data_slew):
        """The tested CLK edge toggles GCLK to captured with EN settled at 1; GCLK starts at the
        other level. No next edge: the window runs as the combinational bench's does."""
        start = 1 - captured
        timeline = self.timeline(load, clock_slew, steady=True)
        stop = timeline.tested_at + ramp(clock_slew) + timeline.settle
        clock = clock_levels(edge)[:4] + (clock_levels(edge)[3],)
        enable = enable_levels(start, (1, 1))
        times = (timeline.enable_free, timeline.settled_at, NEVER)
        params = self.params(name, timeline, clock, enable, times, data_slew, stop)
        point = self.window_point(name, about, params, timeline, stop, {self.output: start},
                                  {self.output: captured}, load, edge, delay_from=(self.clock, edge))
        more, extra = self.prep_measures(name, timeline)
        point.commands += more
        point.results |= extra
        point.context["start"] = start
        return point

    def first_rise(self, name, clock_slew, load, data_slew):
        """From the power-up state, the first CLK edge is a rise with EN at 1 throughout."""
        timeline = self.timeline(load, clock_slew, steady=True)
        stop = timeline.tested_at + ramp(clock_slew) + timeline.settle
        clock = (0, 0, 0, 1, 1)
        enable = (1, 1, 1, 1)
        times = (timeline.enable_free, timeline.settled_at, NEVER)
        params = self.params(name, timeline, clock, enable, times, data_slew, stop)
        out = node(self.output)
        half = self.vdd * DELAY_AT
        commands = [f"meas tran {name}_before FIND v({out}) AT={timeline.tested_at:.9g}n",
                    f"meas tran {name}_after FIND v({out}) AT={stop:.9g}n",
                    f"meas tran {name}_crossing WHEN v({out})={half:.9g} CROSS=LAST "
                    f"FROM={timeline.tested_at:.9g}n TO={stop:.9g}n"]
        results = {"before": f"{name}_before", "after": f"{name}_after", "crossing": f"{name}_crossing"}
        about = f"first CLK rise from the power-up state, EN 1, slew {clock_slew} ns, load {load} pF"
        context = {"edge_at": timeline.edge_at}
        return spice.Point(name, about, params, self.analysis(stop), commands, results, context)

    def window_point(self, name, about, params, timeline, stop, before, after, load, edge, delay_from=None,
                     charge=None):
        """A transient measured over [tested_at, stop] as the combinational bench measures its edge.

        The leakage current at the start is read just before the window: at the source's corner
        itself ngspice gives a spurious 0.5 uA for one time step."""
        at = timeline.tested_at
        commands, results = window_measures(name, self.vdd, self.output, at, stop, before, after, delay_from,
                                            charge, quiet_at=at - QUIET_BEFORE)
        context = {"window": (at, stop), "before": before, "after": after, "load": load, "edge": edge}
        return spice.Point(name, about, params, self.analysis(stop), commands, results, context)

    # pins: CLK with EN held, EN with CLK held
    def clock_edge_held(self, name, about, edge, enable, start, slew, load=PROBE_LOAD):
        """A CLK edge with EN held at enable from the settled time; GCLK starts at start and toggles
        only where enable is 1."""
        timeline = self.timeline(load, slew, steady=True)
        stop = timeline.tested_at + ramp(slew) + timeline.settle
        clock = clock_levels(edge)[:4] + (clock_levels(edge)[3],)
        times = (timeline.enable_free, timeline.settled_at, NEVER)
        params = self.params(name, timeline, clock, enable_levels(start, (enable, enable)), times,
                             PREP_SLEW, stop)
        after = 1 - start if enable else start
        point = self.window_point(name, about, params, timeline, stop, {self.output: start},
                                  {self.output: after}, load, edge, charge=self.clock)
        more, extra = self.prep_measures(name, timeline)
        point.commands += more
        point.results |= extra
        point.context["start"] = start
        return point

    def data_edge_held(self, name, about, edge, clock_level, start, slew, load=PROBE_LOAD):
        """EN makes one edge, its ramp starting DATA_AFTER past the tested time, with CLK held."""
        old = 0 if edge == "rise" else 1
        timeline = self.timeline(load, PREP_SLEW, steady=True)
        moved = timeline.tested_at + DATA_AFTER + ramp(slew) / 2
        stop = timeline.tested_at + DATA_AFTER + ramp(slew) + timeline.settle
        times = (timeline.enable_free, timeline.settled_at, moved)
        params = self.params(name, timeline, clock_levels(edge, held=clock_level),
                             enable_levels(start, (old, 1 - old)), times, slew, stop)
        state = {self.output: start}
        point = self.window_point(name, about, params, timeline, stop, state, state, load, edge,
                                  charge=self.data)
        more, extra = self.prep_measures(name, timeline)
        point.commands += more
        point.results |= extra
        point.context["start"] = start
        return point

    # static states
    def static(self, name, about, clock_level, enable, stored):
        """The prep edges set GCLK to stored, CLK then sits at clock_level and EN moves to enable.

        The supply current is averaged over each of the last two ns: in this cell it rings by
        several 100 pA from one time step to the next. Both windows lie past the CLK source's
        unused corner at tested_at, where ngspice gives a spurious current for one step."""
        timeline = self.timeline(PROBE_LOAD, PREP_SLEW, steady=True)
        moved = timeline.settled_at
        stop = moved + GATE_LEAK_SETTLE_NS + 1.5
        times = (timeline.enable_free, moved, NEVER)
        params = self.params(name, timeline, clock_levels("rise", held=clock_level),
                             enable_levels(stored, (enable, enable)), times, PREP_SLEW, stop)
        out = node(self.output)
        commands = [f"meas tran {name}_isupply AVG i(vpwr) FROM={stop - 1:.9g}n TO={stop:.9g}n",
                    f"meas tran {name}_isupply_early AVG i(vpwr) FROM={stop - 2:.9g}n TO={stop - 1:.9g}n",
                    f"meas tran {name}_{out}_v FIND v({out}) AT={stop:.9g}n",
                    f"meas tran {name}_prep FIND v({out}) AT={timeline.return_at:.9g}n"]
        results = {"isupply": f"{name}_isupply", "isupply_early": f"{name}_isupply_early",
                   f"{self.output}.v": f"{name}_{out}_v", "prep": f"{name}_prep"}
        return spice.Point(name, about, params, self.analysis(stop), commands, results, {"stored": stored})

    # constraint probes
    def probe_point(self, name, probe):
        """The transient of one probe and the measures that never fail; see run_probe."""
        timeline = self.probe_timeline(probe)
        required = probe.required
        if probe.test == "settled":
            levels, third = (required, required), NEVER
        elif probe.test == "setup":
            levels, third = (1 - required, required), timeline.edge_at - probe.offset
        elif probe.test == "hold":
            levels, third = (required, 1 - required), timeline.edge_at + probe.offset
        else:
            raise CharError(f"{name}: unknown probe {probe.test!r}")
        where = f"{name} ({probe.label()})"
        times = (timeline.enable_free, timeline.settled_at, third)
        params = self.params(where, timeline, clock_levels(probe.edge), enable_levels(probe.start, levels),
                             times, probe.data_slew, timeline.stop)
        out = node(self.output)
        commands, results = self.prep_measures(name, timeline)
        commands += [f"meas tran {name}_next FIND v({out}) AT={timeline.next_at:.9g}n"]
        results |= {"next": f"{name}_next"}
        if not probe.toggles:
            more, extra = self.extremes(name, timeline.tested_at, timeline.next_at)
            commands += more
            results |= extra
        return spice.Point(name, probe.label(), params, self.analysis(timeline.stop), commands, results,
                           {"timeline": timeline})

    def extremes(self, name, first, last):
        out = node(self.output)
        commands = [f"meas tran {name}_low MIN v({out}) FROM={first:.9g}n TO={last:.9g}n",
                    f"meas tran {name}_high MAX v({out}) FROM={first:.9g}n TO={last:.9g}n"]
        return commands, {"low": f"{name}_low", "high": f"{name}_high"}

    def crossing_point(self, name, probe, share, which="CROSS=LAST"):
        """When GCLK crosses share of VDD between the tested and the next edge; asked only where it
        crosses."""
        timeline = self.probe_timeline(probe)
        out = node(self.output)
        commands = [f"meas tran {name}_t WHEN v({out})={self.vdd * share:.9g} {which} "
                    f"FROM={timeline.tested_at:.9g}n TO={timeline.next_at:.9g}n"]
        return spice.Point(name, f"GCLK crossing {share:.0%}, {probe.label()}", {}, None, commands,
                           {"t": f"{name}_t"})

    def crossed(self, values, probe):
        """GCLK starts on the old side of 50 % and is on the new side at the next edge."""
        half = self.vdd * DELAY_AT
        if probe.captured:
            return values["start"] < half < values["next"]
        return values["start"] > half > values["next"]

    def toggle(self, session, name, probe, values):
        """Delay and arrival of a GCLK toggle on the last run, and its extremes from the arrival to
        the next edge, in values; the delay is None where GCLK did not toggle.

        GCLK is kept from the time it first comes within KEEP of its new rail, not from the
        reference's pushed-out 90 % time as a flip-flop's Q is. EN falling just after the edge
        opens the xor's GCLK branch, so GCLK also charges next and the open latch and arrives up
        to 40 ps late at tt with its 50 % crossing on time; judged from the reference, such probes
        failed between passing ones and broke the bisection. A fall-back is still caught."""
        timeline = self.probe_timeline(probe)
        if not self.crossed(values, probe):
            return None
        delay = session.point(self.crossing_point(f"{name}_m", probe, DELAY_AT))["t"] * 1e9 - timeline.edge_at
        values["reached"] = abs(values["next"] - self.vdd * probe.captured) <= KEEP * self.vdd
        if not values["reached"]:
            return delay
        share, word = (1 - KEEP, "RISE=1") if probe.captured else (KEEP, "FALL=1")
        arrival = session.point(self.crossing_point(f"{name}_a", probe, share, word))["t"] * 1e9
        commands, results = self.extremes(f"{name}_k", arrival, timeline.next_at)
        values |= session.point(spice.Point(f"{name}_k", f"GCLK kept, {probe.label()}", {}, None, commands,
                                            results))
        values["arrival"] = arrival - timeline.edge_at
        return delay

    def reference_key(self, probe):
        """What a probe's reference run depends on: a probe where GCLK must hold shares the one of
        its CLK edge, slew and start state."""
        return (probe.edge, probe.start, probe.clock_slew, probe.load)

    def run_reference(self, session, name, probe):
        """The settled run of probe's CLK edge, slew and start state, with EN at 1: GCLK must toggle
        and keep."""
        settled = GateProbe("settled", probe.edge, 1, probe.start, probe.clock_slew, SETTLED_SLEW,
                            0.0, probe.load)
        where = session.job.where(name)
        values = session.point(self.probe_point(name, settled))
        self.check_prep(where, values, settled.start)
        delay = self.toggle(session, name, settled, values)
        if delay is None or not values["reached"]:
            raise CharError(f"{where}: GCLK does not toggle with EN settled at 1")
        reference = Reference(delay, values["arrival"])
        outcome = judge(values, reference, delay, settled, self.vdd)
        if not outcome.passed:
            raise CharError(f"{where}: the settled probe fails its own judgement: {outcome.why}")
        return reference

    def run_probe(self, session, name, probe, reference=None):
        """Runs one probe and judges it: by push-out where GCLK must toggle, by its excursion from
        the held level where it must hold."""
        if probe.toggles and reference is None:
            raise CharError(f"{session.job.where(name)}: a probe where GCLK toggles needs a reference")
        values = session.point(self.probe_point(name, probe))
        self.check_prep(session.job.where(name), values, probe.start)
        if probe.toggles:
            delay = self.toggle(session, name, probe, values)
            if delay is not None and not values["reached"]:
                outcome = Outcome(False, delay, f"GCLK is at {values['next']:.4g} V at the next edge, "
                                                "not at its new rail")
            else:
                outcome = judge(values, reference, delay, probe, self.vdd)
        else:
            outcome = judge_hold(values, probe, self.vdd)
        outcome.values = values
        return outcome
