"""Setup and hold slack of register pairs over every gate mode and both launching CLK edges."""

from dataclasses import dataclass, field
from itertools import product

from ratehalfclock.checker import CheckerError

SENSES = ("rise", "fall")
OTHER = {"rise": "fall", "fall": "rise"}
MODES = ("F", "C")
BOUNDS = ("early", "late")
VIEWS = ("setup", "hold")

# GCLK edge name and gate delay, by gate mode and the CLK edge that makes the GCLK edge
EDGE_NAMES = {("F", "rise"): "E1", ("F", "fall"): "E2", ("C", "rise"): "E3", ("C", "fall"): "E4"}
DELTAS = {("F", "rise"): "RR", ("F", "fall"): "FF", ("C", "rise"): "RF", ("C", "fall"): "FR"}


def need(mapping, key, where):
    try:
        return mapping[key]
    except (KeyError, TypeError):
        raise CheckerError(f"{where}: no value for {key!r}") from None


def clock_sense(edge):
    return "fall" if edge % 2 else "rise"


def pin_edge(mode, sense):
    """The GCLK edge that a CLK edge of this sense makes in this gate mode."""
    return sense if mode == "F" else OTHER[sense]


@dataclass(frozen=True)
class Clock:
    period: float
    high: float

    def __post_init__(self):
        if not 0 < self.high < self.period:
            raise CheckerError(f"clock high time {self.high} ns must lie inside the period {self.period} ns")

    def time(self, edge):
        """CLK edge n at the port: even n rise, odd n fall, edge 0 the rise at 0."""
        return (edge // 2) * self.period + (self.high if edge % 2 else 0.0)


@dataclass(frozen=True)
class Gate:
    """distortion: CLK fall arrival less CLK rise arrival at the gate's CLK pin.
    single: {view: ns}, the CLK rise to GCLK rise delay in each single-edge view."""
    delta: dict
    modes: tuple = MODES
    distortion: float = 0.0
    single: dict = field(default_factory=dict)

    def __post_init__(self):
        if not self.modes or any(mode not in MODES for mode in self.modes):
            raise CheckerError(f"gate modes {self.modes!r} are not a choice of {MODES}")
        for mode in self.modes:
            for sense in SENSES:
                need(self.delta, DELTAS[mode, sense], f"gate delay in mode {mode}")

    def delay(self, mode, sense):
        return self.delta[DELTAS[mode, sense]]

    def spread(self):
        values = [self.delay(mode, sense) for mode in self.modes for sense in SENSES]
        return max(values) - min(values)


UNGATED = Gate({"RR": 0.0, "FF": 0.0}, ("F",), single={view: 0.0 for view in VIEWS})


@dataclass(frozen=True)
class SingleEdge:
    """A register in one single-edge view: GCLK rise latency from the CLK port, the gate's
    delay left out, and clock-to-Q by Q sense."""
    latency: float
    clock_to_q: dict


@dataclass(frozen=True)
class Register:
    """latency: {mode: {pin edge: {"early": ns, "late": ns}}} from the CLK port edge, the gate's delta left out.
    clock_to_q: {mode: {(pin edge, Q sense): {"early": ns, "late": ns}}}, empty for a register that only captures.
    clock_path: {mode: ((pin, {pin edge: late less early latency}), ...)}, the pins below the gate output.
    single: {view: SingleEdge} for the tightest-condition run."""
    gate: str | None
    edges: tuple
    latency: dict
    clock_to_q: dict = field(default_factory=dict)
    clock_path: dict = field(default_factory=dict)
    single: dict = field(default_factory=dict)

    def __post_init__(self):
        if not self.edges or any(edge not in SENSES for edge in self.edges):
            raise CheckerError(f"register edges {self.edges!r} are not a choice of {SENSES}")


@dataclass(frozen=True)
class Arc:
    """One Q and D transition pair; setup and hold keyed by (capture mode, capture pin edge),
    single by view."""
    q: str
    d: str
    delay_max: float
    delay_min: float
    setup: dict
    hold: dict
    single: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.q not in SENSES or self.d not in SENSES:
            raise CheckerError(f"arc {self.q}/{self.d}: transitions are rise or fall")
        if self.delay_max < self.delay_min:
            raise CheckerError(f"arc {self.q}/{self.d}: max delay {self.delay_max} ns is below "
                               f"the min delay {self.delay_min} ns")


@dataclass(frozen=True)
class Path:
    """arcs: {launching gate mode: (Arc, ...)}, because Q slews follow the launching clock."""
    launch: str
    capture: str
    arcs: dict

    def __post_init__(self):
        for mode, arcs in self.arcs.items():
            pairs = [(arc.q, arc.d) for arc in arcs]
            if not pairs:
                raise CheckerError(f"{self.launch} to {self.capture}: no arcs in mode {mode}")
            if len(set(pairs)) != len(pairs):
                raise CheckerError(f"{self.launch} to {self.capture}: an arc is listed twice in mode {mode}")


@dataclass(frozen=True)
class Design:
    clock: Clock
    gates: dict
    registers: dict
    paths: tuple

    def __post_init__(self):
        for name, register in self.registers.items():
            if register.gate is not None and register.gate not in self.gates:
                raise CheckerError(f"register {name}: gate {register.gate!r} is not in the design")
        seen = set()
        for path in self.paths:
            for name in (path.launch, path.capture):
                if name not in self.registers:
                    raise CheckerError(f"path {path.launch} to {path.capture}: no register {name}")
            if (path.launch, path.capture) in seen:
                raise CheckerError(f"path {path.launch} to {path.capture} is listed twice")
            seen.add((path.launch, path.capture))

    def gate(self, register):
        return UNGATED if register.gate is None else self.gates[register.gate]


@dataclass(frozen=True)
class Condition:
    """One edge pair and transition pair; modes are the launching and capturing gates' modes.
    required holds the common path pessimism credit."""
    modes: tuple
    launch: str
    capture: str
    q: str
    d: str
    arrival: float
    required: float
    slack: float
    credit: float = 0.0


def worst(conditions):
    return min(conditions, key=lambda condition: condition.slack)


@dataclass(frozen=True)
class PairSlack:
    launch: str
    capture: str
    gates: tuple
    setup_conditions: tuple
    hold_conditions: tuple

    @property
    def setup(self):
        return worst(self.setup_conditions)

    @property
    def hold(self):
        return worst(self.hold_conditions)

    def least(self, test, modes):
        """Worst condition of one OpenSTA run, modes giving each gate's mode ({"gate_a": "F"})."""
        conditions = {"setup": self.setup_conditions, "hold": self.hold_conditions}[test]
        wanted = []
        for gate in self.gates:
            wanted.append("F" if gate is None else need(modes, gate, f"run modes of {self.launch} to {self.capture}"))
        found = [condition for condition in conditions if list(condition.modes) == wanted]
        if not found:
            raise CheckerError(f"{self.launch} to {self.capture}: no condition with modes {wanted}")
        return worst(found)


def mode_pairs(design, launch, capture):
    if launch.gate is not None and launch.gate == capture.gate:
        return [(mode, mode) for mode in design.gate(launch).modes]
    return list(product(design.gate(launch).modes, design.gate(capture).modes))


def arrival(design, name, mode, edge):
    """Early and late time of the clock edge at a register's pin made by CLK edge n, and that pin edge."""
    register = design.registers[name]
    sense = clock_sense(edge)
    pin = pin_edge(mode, sense)
    latency = need(need(register.latency, mode, f"{name} latency"), pin, f"{name} latency in mode {mode}")
    start = design.clock.time(edge) + design.gate(register).delay(mode, sense)
    return {bound: start + need(latency, bound, f"{name} {pin} latency in mode {mode}") for bound in BOUNDS}, pin


def clocked(register, mode, edge):
    return pin_edge(mode, clock_sense(edge)) in register.edges


def credit(launch, capture, modes, pins):
    """Common path pessimism removal as OpenSTA does it: the late less early latency at the last pin
    that both clock paths pass, the smaller of the two transitions' gaps when the edges differ. Above
    the gate outputs the tree carries one value, so pairs on different gates get none."""
    shared = None
    for (pin, gap), (other, _) in zip(launch.clock_path.get(modes[0], ()), capture.clock_path.get(modes[1], ())):
        if pin != other:
            break
        shared = gap
    return 0.0 if shared is None else min(shared[pins[0]], shared[pins[1]])


def check_path(design, path):
    launch = design.registers[path.launch]
    capture = design.registers[path.capture]
    where = f"{path.launch} to {path.capture}"
    setups, holds = [], []
    for launch_mode, capture_mode in mode_pairs(design, launch, capture):
        arcs = need(path.arcs, launch_mode, f"{where} arcs")
        modes = (launch_mode, capture_mode)
        for launch_edge in (0, 1):
            if not clocked(launch, launch_mode, launch_edge):
                continue
            # setup at the next capturing CLK edge, hold at the latest one not after the launch
            setup_edge = next(n for n in (launch_edge + 1, launch_edge + 2) if clocked(capture, capture_mode, n))
            hold_edge = next(n for n in (launch_edge, launch_edge - 1) if clocked(capture, capture_mode, n))
            start, launch_pin = arrival(design, path.launch, launch_mode, launch_edge)
            setup_clock, setup_pin = arrival(design, path.capture, capture_mode, setup_edge)
            hold_clock, hold_pin = arrival(design, path.capture, capture_mode, hold_edge)
            setup_credit = credit(launch, capture, modes, (launch_pin, setup_pin))
            hold_credit = credit(launch, capture, modes, (launch_pin, hold_pin))
            launch_name = EDGE_NAMES[launch_mode, clock_sense(launch_edge)]
            clock_to_q = need(launch.clock_to_q, launch_mode, f"{path.launch} clock-to-Q")
            for arc in arcs:
                tcq = need(clock_to_q, (launch_pin, arc.q), f"{path.launch} clock-to-Q in mode {launch_mode}")
                setup = need(arc.setup, (capture_mode, setup_pin), f"{where} {arc.q}/{arc.d} setup")
                hold = need(arc.hold, (capture_mode, hold_pin), f"{where} {arc.q}/{arc.d} hold")

                # setup: late launch, early capture
                late = start["late"] + need(tcq, "late", f"{path.launch} clock-to-Q") + arc.delay_max
                required = setup_clock["early"] - setup + setup_credit
                setups.append(Condition(modes, launch_name, EDGE_NAMES[capture_mode, clock_sense(setup_edge)],
                                        arc.q, arc.d, late, required, required - late, setup_credit))

                # hold: early launch, late capture
                early = start["early"] + need(tcq, "early", f"{path.launch} clock-to-Q") + arc.delay_min
                required = hold_clock["late"] + hold - hold_credit
                holds.append(Condition(modes, launch_name, EDGE_NAMES[capture_mode, clock_sense(hold_edge)],
                                       arc.q, arc.d, early, required, early - required, hold_credit))
    return PairSlack(path.launch, path.capture, (launch.gate, capture.gate), tuple(setups), tuple(holds))


def check(design):
    """Slack of every path of the design, positive when met, as OpenSTA signs it."""
    return [check_path(design, path) for path in design.paths]


# the tightest-condition run
@dataclass(frozen=True)
class TightSlack:
    launch: str
    capture: str
    period: float
    uncertainty: float
    setup: float
    hold: float


def uncertainty(design):
    """The largest spread of a gate's four delays, plus the largest CLK duty distortion at a gate."""
    gates = design.gates.values()
    return max((gate.spread() for gate in gates), default=0.0) + max((abs(gate.distortion) for gate in gates),
                                                                     default=0.0)


def tightest_period(clock):
    return min(clock.high, clock.period - clock.high)


def single_edge(design, name, view):
    """A register's view and its GCLK rise time at the pin from the CLK port rise."""
    register = design.registers[name]
    found = need(register.single, view, f"{name} single-edge view")
    return found, found.latency + need(design.gate(register).single, view, f"gate of {name} single-edge view")


def tightest_path(design, path, period, margin):
    where = f"{path.launch} to {path.capture}"
    arcs = need(path.arcs, "F", f"{where} arcs")

    # setup view: the next rise one period on
    launch, start = single_edge(design, path.launch, "setup")
    _, end = single_edge(design, path.capture, "setup")
    late = max(start + need(launch.clock_to_q, arc.q, f"{path.launch} clock-to-Q") + arc.delay_max
               + need(arc.single, "setup", f"{where} setup") for arc in arcs)
    setup = period + end - margin - late

    # hold view: the same rise
    launch, start = single_edge(design, path.launch, "hold")
    _, end = single_edge(design, path.capture, "hold")
    early = min(start + need(launch.clock_to_q, arc.q, f"{path.launch} clock-to-Q") + arc.delay_min
                - need(arc.single, "hold", f"{where} hold") for arc in arcs)
    hold = early - end - margin
    return TightSlack(path.launch, path.capture, period, margin, setup, hold)


def tightest(design):
    """The tightest-condition run: one clock of period min(W, T - W) on every register, every gate
    in mode F, the single-edge views of the library, and the uncertainty above on setup and hold."""
    period = tightest_period(design.clock)
    margin = uncertainty(design)
    return [tightest_path(design, path, period, margin) for path in design.paths]


def gains(checked, tight):
    """{(launch, capture): {"setup": ns, "hold": ns}}, checker slack less tightest slack."""
    tight = {(entry.launch, entry.capture): entry for entry in tight}
    found = {}
    for pair in checked:
        entry = need(tight, (pair.launch, pair.capture), "tightest run")
        found[pair.launch, pair.capture] = {"setup": pair.setup.slack - entry.setup,
                                            "hold": pair.hold.slack - entry.hold}
    if len(found) != len(tight):
        raise CheckerError("the tightest run and the checker list different register pairs")
    return found
