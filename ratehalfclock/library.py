"""What each cell does: its signal pins and their functions, in Liberty syntax."""

import re
from dataclasses import dataclass, field

CORNERS = {
    "tt_025C_3v30": {"process": "tt", "vdd": 3.3, "temp": 25},
    "ss_100C_3v00": {"process": "ss", "vdd": 3.0, "temp": 100},
}

# the corner of the Verilog models' delays and of the block's flow
TYPICAL = "tt_025C_3v30"

EDGES = ("rise", "fall")

# Liberty names of the stored bit and its complement
STATE = "IQ"
STATE_INVERTED = "IQN"


@dataclass(frozen=True)
class PowerUp:
    """The state in which simulation starts a cell without reset (its real power-up level is not
    defined), set on the storage node that drives the output while CLK is low. Sign-off's start,
    the Verilog model's initial value and the .ic of every bench of our own all come from here."""
    node: str
    level: int

    def __post_init__(self):
        if self.level not in (0, 1):
            raise ValueError(f"power-up level {self.level!r} of {self.node} is not 0 or 1")

    @property
    def state(self):
        """IQ at the start: the node is closed while CLK is low and the output follows it."""
        return self.level

    def ic(self, vdd, instance="xdut"):
        return f".ic v({instance}.{self.node})={self.level * vdd:.9g}"

    def start(self):
        """Sign-off's start table of the cell."""
        return {self.node: str(self.level)}


@dataclass(frozen=True)
class Storage:
    """A clocked state bit: the clock pin, the CLK edges that load it, and what they load."""
    clock: str
    edges: tuple
    next_state: str
    data: tuple
    power_up: PowerUp = None

    def __post_init__(self):
        if not self.edges or any(edge not in EDGES for edge in self.edges):
            raise ValueError(f"capturing edges {self.edges!r} are not among {EDGES}")
        if len(set(self.edges)) != len(self.edges):
            raise ValueError(f"capturing edges {self.edges!r} repeat")
        if self.clock in self.data:
            raise ValueError(f"{self.clock} is both the clock and a data pin")
        if self.toggles and self.power_up is None:
            raise ValueError(f"next_state {self.next_state!r} reads the stored bit, so the cell "
                             "needs a power-up state")

    @property
    def dual_edge(self):
        return len(self.edges) == 2

    @property
    def toggles(self):
        """The next state reads the stored bit (a clock gate), rather than being one data pin."""
        return STATE in re.findall(r"[A-Za-z_][A-Za-z0-9_]*", self.next_state)

    def clocked_on(self):
        """Liberty's clocked_on and clocked_on_also (or None) for the capturing edges."""
        level = {"rise": self.clock, "fall": f"!{self.clock}"}
        also = level[self.edges[1]] if self.dual_edge else None
        return level[self.edges[0]], also


@dataclass(frozen=True)
class CellInfo:
    name: str
    kind: str
    inputs: tuple = ()
    outputs: dict = field(default_factory=dict)
    storage: Storage = None


def _cell(name, kind, inputs=(), **outputs):
    return CellInfo(name, kind, tuple(inputs), dict(outputs))


def flipflop(name, data, clock, edges, next_state, power_up=None, **outputs):
    """A cell whose outputs read the stored bit, loaded from the data pins at each clock edge."""
    storage = Storage(clock, tuple(edges), next_state, tuple(data), power_up)
    return CellInfo(name, "flipflop", (*data, clock), dict(outputs), storage)


LIBRARY = {info.name: info for info in [
    _cell("rhc_tap_1", "tap"),
    _cell("rhc_fill_1", "fill"),
    _cell("rhc_fill_2", "fill"),
    _cell("rhc_tiehi_1", "tie", HI="1"),
    _cell("rhc_tielo_1", "tie", LO="0"),
    _cell("rhc_inv_1", "combinational", ["A"], Y="!A"),
    _cell("rhc_inv_4", "combinational", ["A"], Y="!A"),
    _cell("rhc_buf_1", "combinational", ["A"], X="A"),
    _cell("rhc_buf_4", "combinational", ["A"], X="A"),
    flipflop("rhc_detff_1", ["D"], "CLK", EDGES, "D", Q=STATE),
    flipflop("rhc_dff_1", ["D"], "CLK", ("rise",), "D", Q=STATE),
    flipflop("rhc_detcg_1", ["EN"], "CLK", EDGES, f"(EN ^ {STATE})", PowerUp("store_hi", 0), GCLK=STATE),
]}


def drawn():
    """The cells of the table that have a layout generator, in table order. A cell that is not
    drawn yet has no LEF and no extracted netlist, so no view is written for it."""
    from ratehalfclock.cells import GENERATORS

    return {name: cell for name, cell in LIBRARY.items() if name in GENERATORS}


def info(name):
    try:
        return LIBRARY[name]
    except KeyError:
        raise KeyError(f"unknown cell {name!r}") from None
