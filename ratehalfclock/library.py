"""What each cell does: its signal pins and their functions, in Liberty syntax."""

from dataclasses import dataclass, field

CORNERS = {
    "tt_025C_3v30": {"process": "tt", "vdd": 3.3, "temp": 25},
    "ss_100C_3v00": {"process": "ss", "vdd": 3.0, "temp": 100},
}

EDGES = ("rise", "fall")

# Liberty names of the stored bit and its complement
STATE = "IQ"
STATE_INVERTED = "IQN"


@dataclass(frozen=True)
class Storage:
    """A clocked state bit: the clock pin, the CLK edges that load it, and what they load."""
    clock: str
    edges: tuple
    next_state: str
    data: tuple

    def __post_init__(self):
        if not self.edges or any(edge not in EDGES for edge in self.edges):
            raise ValueError(f"capturing edges {self.edges!r} are not among {EDGES}")
        if len(set(self.edges)) != len(self.edges):
            raise ValueError(f"capturing edges {self.edges!r} repeat")
        if self.clock in self.data:
            raise ValueError(f"{self.clock} is both the clock and a data pin")

    @property
    def dual_edge(self):
        return len(self.edges) == 2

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


def flipflop(name, data, clock, edges, next_state, **outputs):
    """A cell whose outputs read the stored bit, loaded from the data pins at each clock edge."""
    storage = Storage(clock, tuple(edges), next_state, tuple(data))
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
