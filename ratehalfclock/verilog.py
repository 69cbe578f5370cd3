"""Writes build/verilog/NAME.v: the model in cells/ with its specify block from the typical Liberty."""

import argparse
import re
import sys
from pathlib import Path

from ratehalfclock import ROOT, library, shown
from ratehalfclock.liberty import number
from ratehalfclock.liberty_reader import LibertyError, library_path, read_library, table_values

CELLS = ROOT / "cells"
OUT = ROOT / "build" / "verilog"
BEGIN = "// specify: written by ratehalfclock/verilog.py from the Liberty file"
END = "// end of written specify"
SPECIFY_LOAD = 0.021  # pF, the load of the specification's workload

EDGES = {"rising_edge": "posedge", "falling_edge": "negedge"}
CHECKS = {"setup_rising": ("$setup", "posedge"), "setup_falling": ("$setup", "negedge"),
          "hold_rising": ("$hold", "posedge"), "hold_falling": ("$hold", "negedge")}
IDENTIFIER = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class VerilogError(ValueError):
    pass


def nearest(indices, target):
    """Position of the index value nearest to target; a tie goes to the lighter load."""
    if not indices:
        raise VerilogError("empty index")
    return min(range(len(indices)), key=lambda i: (abs(indices[i] - target), i))


def middle(indices):
    return (len(indices) - 1) // 2


def check_within(value, rows, where):
    low = min(min(row) for row in rows)
    high = max(max(row) for row in rows)
    if not low <= value <= high:
        raise VerilogError(f"{where}: {value} ns lies outside its table ({low} to {high} ns)")
    return value


def arc_delays(timing, where):
    """(rise, fall) of one timing group at the middle slew and the load nearest SPECIFY_LOAD."""
    delays = []
    for kind in ("cell_rise", "cell_fall"):
        tables = timing.named(kind)
        if len(tables) != 1:
            raise VerilogError(f"{where}: {len(tables)} {kind} tables")
        slews, loads, rows = table_values(tables[0])
        value = rows[middle(slews)][nearest(loads, SPECIFY_LOAD)]
        delays.append(check_within(float(number(value)), rows, f"{where} {kind}"))
    return tuple(delays)


def check_limit(timing, where):
    """A setup or hold value at the middle data slew and middle clock slew, the larger of the D
    rising and D falling tables, since one Verilog check covers both."""
    values = []
    for kind in ("rise_constraint", "fall_constraint"):
        tables = timing.named(kind)
        if len(tables) != 1:
            raise VerilogError(f"{where}: {len(tables)} {kind} tables")
        data_slews, clock_slews, rows = table_values(tables[0])
        value = rows[middle(data_slews)][middle(clock_slews)]
        values.append(check_within(float(number(value)), rows, f"{where} {kind}"))
    return larger(values)


def larger(values):
    if not values:
        raise VerilogError("no value to take the larger of")
    chosen = values[0]
    for value in values[1:]:
        if value > chosen:
            chosen = value
    return chosen


def data_source(cell):
    """(polarity, pin) of an edge-sensitive path from the flip-flop's next_state. A next state that
    is one pin gives "+"; one that reads one pin and the stored bit, as a clock gate's toggle
    does, gives no polarity."""
    found = cell.named("ff")
    if len(found) != 1:
        raise VerilogError(f"{cell.label()}: clocked arcs need exactly one ff group, found {len(found)}")
    group = found[0]
    state = group.attributes.get("next_state", "").strip()
    if IDENTIFIER.match(state):
        return "+", state
    stored = set(group.args)
    pins = sorted(set(NAME.findall(state)) - stored)
    if len(pins) != 1 or not set(NAME.findall(state)) & stored:
        raise VerilogError(f"{cell.label()}: next_state {state!r} is neither one pin nor one pin and "
                           "the stored bit, so no edge path is written")
    return "", pins[0]


def specify_lines(cell):
    """The specify statements of one Liberty cell group; none for a cell without arcs."""
    lines, checks = [], []
    for pin in cell.named("pin"):
        name = pin.args[0]
        for timing in pin.named("timing"):
            related = timing.attributes.get("related_pin")
            if not related:
                raise VerilogError(f"{cell.label()} pin {name}: timing group without related_pin")
            kind = timing.attributes.get("timing_type", "combinational")
            where = f"{cell.args[0]} {related} to {name}"
            if kind == "combinational":
                rise, fall = arc_delays(timing, where)
                lines.append(f"({related} => {name}) = ({number(rise)}, {number(fall)});")
            elif kind in EDGES:
                rise, fall = arc_delays(timing, f"{where} {kind}")
                polarity, source = data_source(cell)
                lines.append(f"({EDGES[kind]} {related} => ({name} {polarity}: {source})) = "
                             f"({number(rise)}, {number(fall)});")
            elif kind in CHECKS:
                task, edge = CHECKS[kind]
                limit = number(check_limit(timing, f"{cell.args[0]} {kind} {name}"))
                if task == "$setup":
                    checks.append(f"$setup({name}, {edge} {related}, {limit});")
                else:
                    checks.append(f"$hold({edge} {related}, {name}, {limit});")
            else:
                raise VerilogError(f"{cell.label()} pin {name}: no specify form for timing_type {kind}")
    return lines + checks


def with_specify(text, lines, source):
    """The model text with the part between the markers replaced by a specify block of lines."""
    rows = text.splitlines(keepends=True)
    begins = [i for i, row in enumerate(rows) if row.strip() == BEGIN]
    ends = [i for i, row in enumerate(rows) if row.strip() == END]
    if not begins and not ends:
        if lines:
            raise VerilogError(f"{source}: the cell has arcs but no specify markers")
        return text
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise VerilogError(f"{source}: needs exactly one {BEGIN!r} line followed by one {END!r} line")
    first, last = begins[0], ends[0]
    indent = rows[first][: len(rows[first]) - len(rows[first].lstrip())]
    block = []
    if lines:
        block = [f"{indent}specify\n"] + [f"{indent}    {line}\n" for line in lines] + [f"{indent}endspecify\n"]
    return "".join(rows[: first + 1] + block + rows[last:])


def write_all(liberty_path, cells_folder=CELLS, out=OUT, cells=None):
    liberty_path = Path(liberty_path)
    try:
        lib = read_library(liberty_path).top
    except LibertyError as err:
        raise VerilogError(str(err)) from None
    written = []
    for name in cells or library.drawn():
        model = Path(cells_folder) / f"{name}.v"
        if not model.is_file():
            raise VerilogError(f"{shown(model)}: no such file")
        try:
            cell = lib.one("cell", name)
        except LibertyError as err:
            raise VerilogError(f"{shown(liberty_path)}: {err}") from err
        text = with_specify(model.read_text(), specify_lines(cell), shown(model))
        path = Path(out) / f"{name}.v"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--liberty", type=Path, default=library_path(library.TYPICAL))
    args = parser.parse_args(argv)
    try:
        paths = write_all(args.liberty)
    except (VerilogError, LibertyError) as err:
        print(f"verilog: {err}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"wrote {shown(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
