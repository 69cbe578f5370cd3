"""A flip-flop's figures from the Liberty of its corner, at the slews and load of the workload."""

from dataclasses import dataclass
from pathlib import Path

from ratehalfclock import ROOT
from ratehalfclock.datasheet import DatasheetError, lookup
from ratehalfclock.liberty import EDGE_TYPES, LibertyError, library_name, parse, shown, table_values
from ratehalfclock.study import StudyError

LIB = ROOT / "build" / "lib"
DELAY_AXES = ("input_net_transition", "total_output_net_capacitance")
POWER_AXES = ("input_transition_time", "total_output_net_capacitance")
CONSTRAINT_AXES = ("constrained_pin_transition", "related_pin_transition")
CONSTRAINTS = {"setup": {"rise": "setup_rising", "fall": "setup_falling"},
               "hold": {"rise": "hold_rising", "fall": "hold_falling"}}
SENSES = ("rise", "fall")


def library_path(corner, folder=LIB):
    return Path(folder) / f"{library_name(corner)}.lib"


def read_library(path, corner):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{shown(path)}: no such file")
    try:
        top = parse(path.read_text(errors="replace"), shown(path))
    except LibertyError as err:
        raise StudyError(str(err)) from None
    if top.args[:1] != [library_name(corner)]:
        raise StudyError(f"{shown(path)}: library {top.args[:1]}, expected {library_name(corner)}")
    if top.attributes.get("time_unit") != "1ns" or top.complex.get("capacitive_load_unit") != [["1", "pf"]] \
            or top.attributes.get("voltage_unit") != "1V" or top.attributes.get("current_unit") != "1mA":
        raise StudyError(f"{shown(path)}: units are not 1ns, 1V, 1mA and 1 pf")
    return Library(path, top)


def real(group, key, where):
    if key not in group.attributes:
        raise StudyError(f"{where}: no {key}")
    try:
        return float(group.attributes[key])
    except ValueError:
        raise StudyError(f"{where}: {key} is {group.attributes[key]!r}, not a number") from None


def literal(text, where):
    """A when condition of one pin, "D" or "!D", as (pin, level)."""
    text = text.strip()
    pin = text[1:].strip() if text.startswith("!") else text
    if not pin.isidentifier():
        raise StudyError(f"{where}: when {text!r} is not one pin or its complement")
    return pin, 0 if text.startswith("!") else 1


@dataclass
class Library:
    path: Path
    top: object

    def cell(self, name):
        found = self.top.named("cell", name)
        if len(found) != 1:
            raise StudyError(f"{shown(self.path)}: {len(found)} cells named {name}")
        return Cell(self, name, found[0])

    def axes(self, table, where):
        if not table.args:
            raise StudyError(f"{where}: no template")
        for kind in ("lu_table_template", "power_lut_template"):
            found = self.top.named(kind, table.args[0])
            if found:
                return found[0].attributes.get("variable_1"), found[0].attributes.get("variable_2")
        raise StudyError(f"{where}: no template {table.args[0]}")


@dataclass
class Cell:
    library: Library
    name: str
    group: object

    def where(self, *words):
        return " ".join([f"{shown(self.library.path)}: {self.name}", *words])

    def pin(self, name):
        found = self.group.named("pin", name)
        if len(found) != 1:
            raise StudyError(self.where(f"has {len(found)} pins named {name}"))
        return found[0]

    def area(self):
        return real(self.group, "area", self.where())

    def leakage_nw(self):
        return real(self.group, "cell_leakage_power", self.where())

    def capacitance(self, pin):
        """rise_capacitance and fall_capacitance of an input, in pF."""
        group = self.pin(pin)
        return {sense: real(group, f"{sense}_capacitance", self.where("pin", pin)) for sense in SENSES}

    def table(self, parent, kind, axes, first, second, where):
        """One table of parent, looked up inside its indices at (first, second)."""
        found = parent.named(kind)
        where = f"{where} {kind}"
        if len(found) != 1:
            raise StudyError(self.where(f"{where}: {len(found)} tables"))
        got = self.library.axes(found[0], self.where(where))
        if got != axes:
            raise StudyError(self.where(f"{where}: indexed by {got}, not {axes}"))
        try:
            index_1, index_2, rows = table_values(found[0])
            return lookup(index_1, index_2, rows, first, second, self.where(where))
        except (LibertyError, DatasheetError) as err:
            raise StudyError(self.where(f"{where}: {err}")) from None

    def timings(self, pin, kind, related):
        group = self.pin(pin)
        found = [timing for timing in group.named("timing")
                 if timing.attributes.get("timing_type") == kind and timing.attributes.get("related_pin") == related]
        if len(found) != 1:
            raise StudyError(self.where(f"pin {pin} has {len(found)} {kind} timing groups from {related}"))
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
        kind = CONSTRAINTS[test][edge]
        timing = self.timings(data, kind, clock)
        return {sense: self.table(timing, f"{sense}_constraint", CONSTRAINT_AXES, data_slews[sense], clock_slew,
                                  f"{data} {kind}")
                for sense in SENSES}

    def pin_energy(self, pin):
        """{level of the when pin: {"rise": pJ, "fall": pJ}} of an input's scalar internal_power groups."""
        found = {}
        for group in self.pin(pin).named("internal_power"):
            where = self.where("pin", pin, "internal_power")
            if "when" not in group.attributes:
                raise StudyError(f"{where}: no when")
            _, level = literal(group.attributes["when"], where)
            if level in found:
                raise StudyError(f"{where}: when {group.attributes['when']!r} twice")
            energy = {}
            for sense in SENSES:
                tables = group.named(f"{sense}_power")
                if len(tables) != 1 or len(tables[0].complex.get("values", [])) != 1:
                    raise StudyError(f"{where}: no single {sense}_power value")
                try:
                    energy[sense] = float(tables[0].complex["values"][0][0])
                except (ValueError, IndexError):
                    raise StudyError(f"{where}: unreadable {sense}_power") from None
            found[level] = energy
        if set(found) != {0, 1}:
            raise StudyError(f"{self.where('pin', pin)}: internal_power for both levels of its when pin is needed")
        return found

    def output_energy(self, output, related, slew, load_pf):
        """rise_power and fall_power of the output's internal_power from related, in pJ."""
        found = [group for group in self.pin(output).named("internal_power")
                 if group.attributes.get("related_pin") == related]
        if len(found) != 1:
            raise StudyError(self.where(f"pin {output} has {len(found)} internal_power groups from {related}"))
        where = f"{output} internal_power"
        return {sense: self.table(found[0], f"{sense}_power", POWER_AXES, slew, load_pf, where) for sense in SENSES}


def timing(cell, pins, edges, clock_slew, data_slew, load_pf):
    """{edge: {"tcq", "setup", "hold": {sense: ns}}}. Q moves with D, so a sense names both."""
    data, clock, output = pins
    found = {}
    for edge in edges:
        found[edge] = {"tcq": cell.clock_to_q(output, clock, edge, clock_slew[edge], load_pf),
                       "setup": cell.constraint("setup", data, clock, edge, data_slew, clock_slew[edge]),
                       "hold": cell.constraint("hold", data, clock, edge, data_slew, clock_slew[edge])}
    return found


def worst_clock_to_q(found):
    return max(figures["tcq"][sense] for figures in found.values() for sense in SENSES)


def data_to_output(found):
    """The largest setup plus clock-to-Q over the capturing edges and the two senses."""
    return max(figures["setup"][sense] + figures["tcq"][sense] for figures in found.values() for sense in SENSES)
