"""Reads the Liberty files that the writer puts in build/lib, for every tool of the project."""

import bisect
import re
from dataclasses import dataclass
from pathlib import Path

from ratehalfclock import ROOT, shown

# Every consumer of a run reads the Liberty from here, after make lib
LIB = ROOT / "build" / "lib"

SENSES = ("rise", "fall")
EDGE_TYPES = {"rise": "rising_edge", "fall": "falling_edge"}
CONSTRAINT_TYPES = {"setup": {"rise": "setup_rising", "fall": "setup_falling"},
                    "hold": {"rise": "hold_rising", "fall": "hold_falling"}}
DELAY_AXES = ("input_net_transition", "total_output_net_capacitance")
POWER_AXES = ("input_transition_time", "total_output_net_capacitance")
CONSTRAINT_AXES = ("constrained_pin_transition", "related_pin_transition")
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1mA"}


class LibertyError(ValueError):
    pass


def library_name(corner):
    return f"rhc__{corner}"


def library_path(corner, folder=LIB):
    return Path(folder) / f"{library_name(corner)}.lib"


# parsing
TOKEN = re.compile(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"|\\\n|[(){}:;,]|[^\s(){}:;,"\\]+|\s+', re.S)


class Group:
    def __init__(self, kind, args):
        self.kind, self.args = kind, args
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def label(self):
        return f"{self.kind} ({', '.join(self.args)})"

    def named(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.args[:1] == [name])]

    def one(self, kind, name=None):
        found = self.named(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.label()}: {len(found)} groups {kind} {name or ''}".rstrip())
        return found[0]


def tokens_of(text, source):
    """Every token as it stands in the text, quotes kept, with its start, end and line."""
    tokens, line, read = [], 1, 0
    for match in TOKEN.finditer(text):
        if match.start() != read:
            raise LibertyError(f"{source} line {line}: unreadable text")
        token, read = match.group(), match.end()
        if not (token.isspace() or token.startswith("/*") or token == "\\\n"):
            tokens.append((token, match.start(), match.end(), line))
        line += token.count("\n")
    if read != len(text):
        raise LibertyError(f"{source} line {line}: unreadable text")
    return tokens


def parse(text, source="<liberty>"):
    """Reads Liberty text into Groups, enough for the files written here; returns the library group."""
    tokens = [(token[1:-1] if token.startswith('"') else token, line)
              for token, _, _, line in tokens_of(text, source)] + [(None, -1)]
    position = 0

    def peek():
        return tokens[position][0]

    def take(expected=None):
        nonlocal position
        token, line = tokens[position]
        if token is None:
            raise LibertyError(f"{source}: ends inside a statement")
        if expected is not None and token != expected:
            raise LibertyError(f"{source} line {line}: expected {expected!r}, got {token!r}")
        position += 1
        return token

    def body(group):
        while peek() not in ("}", None):
            name = take()
            if peek() == ":":
                take(":")
                group.attributes[name] = take()
                take(";")
                continue
            take("(")
            args = []
            while peek() != ")":
                args.append(take())
                if peek() == ",":
                    take(",")
            take(")")
            if peek() == "{":
                take("{")
                child = Group(name, args)
                body(child)
                take("}")
                group.groups.append(child)
            else:
                take(";")
                group.complex.setdefault(name, []).append(args)

    top = Group("file", [])
    body(top)
    if peek() is not None:
        raise LibertyError(f"{source} line {tokens[position][1]}: unexpected {peek()!r}")
    return top.one("library")


def table_values(group):
    """index_1, index_2 and values of a table group, as floats."""
    try:
        slews = [float(v) for v in group.complex["index_1"][0][0].split(",")]
        loads = [float(v) for v in group.complex["index_2"][0][0].split(",")]
        rows = [[float(v) for v in row.split(",")] for row in group.complex["values"][0]]
    except (KeyError, IndexError, ValueError) as err:
        raise LibertyError(f"{group.label()}: unreadable table") from err
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise LibertyError(f"{group.label()}: values do not fit the indices")
    return slews, loads, rows


# look-ups inside a table
def bracket(index, value, where):
    if not index[0] <= value <= index[-1]:
        raise LibertyError(f"{where}: {value} lies outside the index {index[0]} to {index[-1]}")
    upper = min(bisect.bisect_right(index, value), len(index) - 1)
    lower = upper - 1
    share = (value - index[lower]) / (index[upper] - index[lower])
    return lower, upper, share


def lookup(slews, loads, rows, slew, load, where):
    """Bilinear interpolation inside the table; a point outside it is an error."""
    r0, r1, a = bracket(slews, slew, f"{where} slew")
    c0, c1, b = bracket(loads, load, f"{where} load")
    low = rows[r0][c0] + (rows[r0][c1] - rows[r0][c0]) * b
    high = rows[r1][c0] + (rows[r1][c1] - rows[r1][c0]) * b
    return low + (high - low) * a


def interpolate(axis, values, at):
    i = max(1, min(bisect.bisect_left(axis, at), len(axis) - 1))
    x0, x1, y0, y1 = axis[i - 1], axis[i], values[i - 1], values[i]
    return y0 + (y1 - y0) * (at - x0) / (x1 - x0)


# a whole library
def read_library(path, corner=None):
    """The library group of one file, checked for its name (when a corner is given) and its units."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{shown(path)}: no such file")
    top = parse(path.read_text(errors="replace"), shown(path))
    if corner is not None and top.args[:1] != [library_name(corner)]:
        raise LibertyError(f"{shown(path)}: library {top.args[:1]}, expected {library_name(corner)}")
    if any(top.attributes.get(key) != value for key, value in UNITS.items()) \
            or top.complex.get("capacitive_load_unit") != [["1", "pf"]]:
        raise LibertyError(f"{shown(path)}: units are not 1ns, 1V, 1mA and 1 pf")
    return Library(path, top)


def real(group, key, where):
    if key not in group.attributes:
        raise LibertyError(f"{where}: no {key}")
    try:
        return float(group.attributes[key])
    except ValueError:
        raise LibertyError(f"{where}: {key} is {group.attributes[key]!r}, not a number") from None


def literal(text, where):
    """A when condition of one pin, "D" or "!D", as (pin, level)."""
    text = text.strip()
    pin = text[1:].strip() if text.startswith("!") else text
    if not pin.isidentifier():
        raise LibertyError(f"{where}: when {text!r} is not one pin or its complement")
    return pin, 0 if text.startswith("!") else 1


@dataclass
class Library:
    path: Path
    top: Group

    def cell(self, name):
        found = self.top.named("cell", name)
        if len(found) != 1:
            raise LibertyError(f"{shown(self.path)}: {len(found)} cells named {name}")
        return Cell(self, name, found[0])

    def axes(self, table, where):
        if not table.args:
            raise LibertyError(f"{where}: no template")
        for kind in ("lu_table_template", "power_lut_template"):
            found = self.top.named(kind, table.args[0])
            if found:
                return found[0].attributes.get("variable_1"), found[0].attributes.get("variable_2")
        raise LibertyError(f"{where}: no template {table.args[0]}")

    def filled_values(self, table):
        """table_values, with a missing index_1 or index_2 taken from the table's template as
        Liberty does."""
        missing = [key for key in ("index_1", "index_2") if key not in table.complex]
        templates = self.top.named("lu_table_template", table.args[0]) if missing and table.args else []
        if len(templates) != 1:
            return table_values(table)
        copy = Group(table.kind, table.args)
        copy.attributes, copy.complex, copy.groups = table.attributes, dict(table.complex), table.groups
        for key in missing:
            if key in templates[0].complex:
                copy.complex[key] = templates[0].complex[key]
        return table_values(copy)


@dataclass
class Cell:
    library: Library
    name: str
    group: Group

    def where(self, *words):
        return " ".join([f"{shown(self.library.path)}: {self.name}", *words])

    def pin(self, name):
        found = self.group.named("pin", name)
        if len(found) != 1:
            raise LibertyError(self.where(f"has {len(found)} pins named {name}"))
        return found[0]

    def area(self):
        return real(self.group, "area", self.where())

    def leakage_nw(self):
        return real(self.group, "cell_leakage_power", self.where())

    def capacitance(self, pin):
        """rise_capacitance and fall_capacitance of an input, in pF."""
        group = self.pin(pin)
        return {sense: real(group, f"{sense}_capacitance", self.where("pin", pin)) for sense in SENSES}

    def values(self, parent, kind, where):
        """The one table kind of parent, its axes and its values."""
        found = parent.named(kind)
        where = f"{where} {kind}"
        if len(found) != 1:
            raise LibertyError(self.where(f"{where}: {len(found)} tables"))
        axes = self.library.axes(found[0], self.where(where))
        try:
            return axes, *table_values(found[0])
        except LibertyError as err:
            raise LibertyError(self.where(f"{where}: {err}")) from None

    def table(self, parent, kind, axes, first, second, where):
        """One table of parent, looked up inside its indices at (first, second)."""
        got, index_1, index_2, rows = self.values(parent, kind, where)
        where = f"{where} {kind}"
        if got != axes:
            raise LibertyError(self.where(f"{where}: indexed by {got}, not {axes}"))
        try:
            return lookup(index_1, index_2, rows, first, second, self.where(where))
        except LibertyError as err:
            raise LibertyError(self.where(f"{where}: {err}")) from None

    def timings(self, pin, kind, related):
        group = self.pin(pin)
        found = [timing for timing in group.named("timing")
                 if timing.attributes.get("timing_type") == kind and timing.attributes.get("related_pin") == related]
        if len(found) != 1:
            raise LibertyError(self.where(f"pin {pin} has {len(found)} {kind} timing groups from {related}"))
        return found[0]

    def clock_to_q(self, output, clock, edge, clock_slew, load_pf):
        """cell_rise and cell_fall of the arc of one CLK edge, in ns."""
        timing = self.timings(output, EDGE_TYPES[edge], clock)
        where = f"{output} {EDGE_TYPES[edge]}"
        return {sense: self.table(timing, f"cell_{sense}", DELAY_AXES, clock_slew, load_pf, where)
                for sense in SENSES}

    def transition(self, output, related, slew, load_pf):
        """rise_transition and fall_transition of a combinational arc, in ns."""
        timing = self.timings(output, "combinational", related)
        where = f"{output} combinational"
        return {sense: self.table(timing, f"{sense}_transition", DELAY_AXES, slew, load_pf, where)
                for sense in SENSES}

    def constraint(self, test, data, clock, edge, data_slews, clock_slew):
        """rise_constraint and fall_constraint of setup or hold to one CLK edge, in ns."""
        kind = CONSTRAINT_TYPES[test][edge]
        timing = self.timings(data, kind, clock)
        return {sense: self.table(timing, f"{sense}_constraint", CONSTRAINT_AXES, data_slews[sense], clock_slew,
                                  f"{data} {kind}")
                for sense in SENSES}

    def largest_delay(self, output, related, load_pf, kinds=None):
        """The largest cell_rise or cell_fall at load_pf over the slew index, in ns, of the arcs from
        related to output: one arc of each timing type in kinds, or every arc when kinds is None."""
        if kinds is None:
            timings = [timing for timing in self.pin(output).named("timing")
                       if timing.attributes.get("related_pin") == related]
            if not timings:
                raise LibertyError(self.where(f"pin {output} has no timing from {related}"))
        else:
            timings = [self.timings(output, kind, related) for kind in kinds]
        largest = None
        for timing in timings:
            kind = timing.attributes.get("timing_type", "combinational")
            for name in ("cell_rise", "cell_fall"):
                axes, first, second, rows = self.values(timing, name, f"{output} {kind}")
                where = self.where(f"{output} {kind} {name}")
                if axes == DELAY_AXES:
                    loads = second
                elif axes == DELAY_AXES[::-1]:
                    loads, rows = first, [list(column) for column in zip(*rows)]
                else:
                    raise LibertyError(f"{where}: indexed by {axes}, not slew and load")
                if len(loads) < 2 or not loads[0] <= load_pf <= loads[-1]:
                    raise LibertyError(f"{where}: load {load_pf * 1000:g} fF lies outside the index "
                                       f"{loads[0] * 1000:g} to {loads[-1] * 1000:g} fF")
                for row in rows:
                    value = interpolate(loads, row, load_pf)
                    largest = value if largest is None else max(largest, value)
        return largest

    def pin_energy(self, pin):
        """{level of the when pin: {"rise": pJ, "fall": pJ}} of an input's scalar internal_power groups."""
        found = {}
        for group in self.pin(pin).named("internal_power"):
            where = self.where("pin", pin, "internal_power")
            if "when" not in group.attributes:
                raise LibertyError(f"{where}: no when")
            _, level = literal(group.attributes["when"], where)
            if level in found:
                raise LibertyError(f"{where}: when {group.attributes['when']!r} twice")
            energy = {}
            for sense in SENSES:
                tables = group.named(f"{sense}_power")
                if len(tables) != 1 or len(tables[0].complex.get("values", [])) != 1:
                    raise LibertyError(f"{where}: no single {sense}_power value")
                try:
                    energy[sense] = float(tables[0].complex["values"][0][0])
                except (ValueError, IndexError):
                    raise LibertyError(f"{where}: unreadable {sense}_power") from None
            found[level] = energy
        if set(found) != {0, 1}:
            raise LibertyError(f"{self.where('pin', pin)}: internal_power for both levels of its when pin is needed")
        return found

    def output_energy(self, output, related, slew, load_pf):
        """rise_power and fall_power of the output's internal_power from related, in pJ."""
        found = [group for group in self.pin(output).named("internal_power")
                 if group.attributes.get("related_pin") == related]
        if len(found) != 1:
            raise LibertyError(self.where(f"pin {output} has {len(found)} internal_power groups from {related}"))
        where = f"{output} internal_power"
        return {sense: self.table(found[0], f"{sense}_power", POWER_AXES, slew, load_pf, where) for sense in SENSES}
