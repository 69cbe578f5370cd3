"""Clock-to-Q, setup and hold of the checker's cells, looked up in the Liberty as OpenSTA does."""

from dataclasses import dataclass, field
from pathlib import Path

from ratehalfclock import shown
from ratehalfclock.checker import CheckerError
from ratehalfclock.liberty_reader import CONSTRAINT_TYPES, EDGE_TYPES, SENSES, LibertyError, read_library

DELAY_VARIABLES = {"input_net_transition": "slew", "input_transition_time": "slew",
                   "total_output_net_capacitance": "load"}
CONSTRAINT_VARIABLES = {"constrained_pin_transition": "data", "related_pin_transition": "clock"}
SINGLE_EDGE_DELAY = {"setup": max, "hold": min}


def bracket(index, value):
    """Lower point and fraction along one axis. Outside the index the end pair is used and the
    fraction runs past 0 or 1, so the lookup extrapolates linearly instead of clamping."""
    if len(index) == 1:
        return 0, 0.0
    if value <= index[0]:
        lower = 0
    elif value >= index[-1]:
        lower = len(index) - 2
    else:
        lower = max(i for i in range(len(index) - 1) if value >= index[i])
    return lower, (value - index[lower]) / (index[lower + 1] - index[lower])


def interpolate(index_1, index_2, rows, value_1, value_2):
    i, a = bracket(index_1, value_1)
    j, b = bracket(index_2, value_2)
    i_next = min(i + 1, len(index_1) - 1)
    j_next = min(j + 1, len(index_2) - 1)
    return ((1 - a) * (1 - b) * rows[i][j] + a * (1 - b) * rows[i_next][j]
            + a * b * rows[i_next][j_next] + (1 - a) * b * rows[i][j_next])


@dataclass(frozen=True)
class Table:
    variables: tuple
    index_1: list
    index_2: list
    rows: list

    def value(self, **point):
        return interpolate(self.index_1, self.index_2, self.rows,
                           point[self.variables[0]], point[self.variables[1]])

    def merged(self, other, pick, where):
        """Entry by entry the pick of two tables on one grid, as the single-edge view is written."""
        if (self.variables, self.index_1, self.index_2) != (other.variables, other.index_1, other.index_2):
            raise CheckerError(f"{where}: the two edges' tables lie on different grids")
        rows = [[pick(a, b) for a, b in zip(one, two)] for one, two in zip(self.rows, other.rows)]
        return Table(self.variables, self.index_1, self.index_2, rows)


@dataclass(frozen=True)
class Cell:
    name: str
    clock: str
    data: str
    output: str
    edges: tuple
    tables: dict

    def table(self, key):
        if key not in self.tables:
            raise CheckerError(f"{self.name}: no {' '.join(key)} table")
        return self.tables[key]

    def clock_to_q(self, edge, sense, clock_slew, load):
        return self.table(("delay", edge, sense)).value(slew=clock_slew, load=load)

    def constraint(self, test, edge, sense, data_slew, clock_slew):
        return self.table((test, edge, sense)).value(data=data_slew, clock=clock_slew)

    def single_edge(self, kind, sense, view):
        """The rising-edge table of the single-edge view: a dual-edge cell's two edges merged, the
        larger delay for the setup view and the smaller for the hold view, the larger constraint in both."""
        if view not in SINGLE_EDGE_DELAY:
            raise CheckerError(f"unknown single-edge view {view!r}")
        pick = SINGLE_EDGE_DELAY[view] if kind == "delay" else max
        found = self.table((kind, self.edges[0], sense))
        for edge in self.edges[1:]:
            found = found.merged(self.table((kind, edge, sense)), pick, f"{self.name} {kind} {sense}")
        return found

    def single_edge_clock_to_q(self, view, sense, clock_slew, load):
        return self.single_edge("delay", sense, view).value(slew=clock_slew, load=load)

    def single_edge_constraint(self, view, sense, data_slew, clock_slew):
        return self.single_edge(view, sense, view).value(data=data_slew, clock=clock_slew)


@dataclass
class Library:
    path: Path
    source: object
    cells: dict = field(default_factory=dict)

    def cell(self, name):
        if name not in self.cells:
            try:
                self.cells[name] = read_cell(self, name)
            except LibertyError as err:
                raise CheckerError(str(err)) from None
        return self.cells[name]


def read(path, corner):
    try:
        return Library(Path(path), read_library(path, corner))
    except LibertyError as err:
        raise CheckerError(str(err)) from None


def storage(group, where):
    """Clock pin and its capturing edges from the ff group ("CLK" a rise, "!CLK" a fall)."""
    found = group.named("ff")
    if len(found) != 1:
        raise CheckerError(f"{where}: {len(found)} ff groups, a register needs one")
    ff = found[0]
    if "clocked_on" not in ff.attributes:
        raise CheckerError(f"{where}: ff group without clocked_on")
    pins, edges = set(), []
    for key in ("clocked_on", "clocked_on_also"):
        if key in ff.attributes:
            text = ff.attributes[key].strip()
            pin = text[1:].strip() if text.startswith("!") else text
            if not pin.isidentifier():
                raise CheckerError(f"{where}: {key} {text!r} is not one pin or its complement")
            pins.add(pin)
            edges.append("fall" if text.startswith("!") else "rise")
    if len(pins) != 1 or len(set(edges)) != len(edges):
        raise CheckerError(f"{where}: clocked_on and clocked_on_also must name both edges of one pin")
    return pins.pop(), tuple(edges)


def read_table(library, timing, kind, variables, where):
    found = timing.named(kind)
    where = f"{where} {kind}"
    if len(found) != 1:
        raise CheckerError(f"{where}: {len(found)} tables")
    axes = library.source.axes(found[0], where)
    if any(axis not in variables for axis in axes) or len({variables[axis] for axis in axes}) != 2:
        raise CheckerError(f"{where}: indexed by {axes}, needs one each of {sorted(set(variables.values()))}")
    index_1, index_2, rows = library.source.filled_values(found[0])
    for index in (index_1, index_2):
        if any(b <= a for a, b in zip(index, index[1:])):
            raise CheckerError(f"{where}: index {index} does not rise strictly")
    return Table(tuple(variables[axis] for axis in axes), index_1, index_2, rows)


def read_cell(library, name):
    where = f"{shown(library.path)}: {name}"
    cell = library.source.cell(name)
    clock, edges = storage(cell.group, where)

    # output and data pins
    outputs, inputs = [], []
    for pin in cell.group.named("pin"):
        timings = [timing for timing in pin.named("timing") if timing.attributes.get("related_pin") == clock]
        kinds = {timing.attributes.get("timing_type") for timing in timings}
        if pin.attributes.get("direction") == "output" and kinds & set(EDGE_TYPES.values()):
            outputs.append(pin.args[0])
        if pin.attributes.get("direction") == "input" and kinds & {"setup_rising", "setup_falling"}:
            inputs.append(pin.args[0])
    if len(outputs) != 1 or len(inputs) != 1:
        raise CheckerError(f"{where}: needs one clocked output and one data pin, "
                           f"found outputs {outputs} and data pins {inputs}")

    tables = {}
    for edge in edges:
        arc = cell.timings(outputs[0], EDGE_TYPES[edge], clock)
        for sense in SENSES:
            tables["delay", edge, sense] = read_table(library, arc, f"cell_{sense}", DELAY_VARIABLES,
                                                      f"{where} {outputs[0]} {EDGE_TYPES[edge]}")
        for test in ("setup", "hold"):
            kind = CONSTRAINT_TYPES[test][edge]
            group = cell.timings(inputs[0], kind, clock)
            for sense in SENSES:
                tables[test, edge, sense] = read_table(library, group, f"{sense}_constraint",
                                                       CONSTRAINT_VARIABLES, f"{where} {inputs[0]} {kind}")
    return Cell(name, clock, inputs[0], outputs[0], edges, tables)
