"""Writes the Liberty library of each corner from the characteriser's JSON: python -m ratehalfclock.liberty."""

import argparse
import re
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

from ratehalfclock import ROOT, library, shown
from ratehalfclock.json_fields import FieldError, Reader, read_json
from ratehalfclock.liberty_reader import CONSTRAINT_TYPES, EDGE_TYPES, LIB, LibertyError, library_name

CHAR = ROOT / "build" / "char"
LEF_FOLDERS = (ROOT / "build" / "lef", ROOT / "lef")

PG_TYPES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
BIAS_OF = {"VPWR": "VPB", "VGND": "VNB"}
PG_ORDER = ["VPWR", "VGND", "VPB", "VNB"]
SENSES = {"positive_unate", "negative_unate", "non_unate"}
DELAY_TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
ENERGY_TABLES = ["rise_energy", "fall_energy"]
CONSTRAINT_TABLES = ["rise_constraint", "fall_constraint"]
NO_JSON_KINDS = {"tap", "fill"}


def number(value):
    """Six significant digits in plain decimal notation, so that a rebuild gives the same text."""
    text = f"{value:.6g}"
    if "e" in text:
        text = format(Decimal(text), "f")
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


WHEN_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()'*+]))")


def when_pins(text, reader, where):
    pins, position = set(), 0
    text = text.rstrip()
    while position < len(text):
        match = WHEN_TOKEN.match(text, position)
        if not match:
            reader.fail(where, f"cannot read the condition {text!r}")
        if match.group(1):
            pins.add(match.group(1))
        position = match.end()
    return pins


def load_cell(path, info, corner):
    """Reads and checks one characterised cell; returns the JSON with numbers as floats."""
    reader = Reader(path)
    data = read_json(path)
    if not isinstance(data, dict):
        reader.fail("top", "expected an object")

    # corner and provenance
    if reader.field(data, "cell", str, "top") != info.name:
        reader.fail("cell", f"names {data['cell']!r}, expected {info.name!r}")
    if reader.field(data, "corner", str, "top") != corner:
        reader.fail("corner", f"names {data['corner']!r}, expected {corner!r}")
    expected = library.CORNERS[corner]
    if reader.field(data, "process", str, "top") != expected["process"]:
        reader.fail("process", f"is {data['process']!r}, the corner is {expected['process']!r}")
    for key in ("vdd", "temp"):
        if abs(reader.field(data, key, float, "top") - expected[key]) > 1e-9:
            reader.fail(key, f"is {data[key]}, the corner has {expected[key]}")
    reader.field(data, "netlist", str, "top")
    if reader.field(data, "runs", int, "top") < 1:
        reader.fail("runs", f"is {data['runs']}")

    # the stored bit against the cell table
    storage = info.storage
    if storage is not None:
        found = dict(reader.field(data, "storage", dict, "top"))
        wanted_storage = {"clock": storage.clock, "edges": list(storage.edges),
                          "next_state": storage.next_state}
        if storage.power_up is not None:
            wanted_storage["power_up"] = {"node": storage.power_up.node, "level": storage.power_up.level}
            power_up = reader.field(found, "power_up", dict, "storage")
            found["power_up"] = {key: power_up.get(key) for key in ("node", "level")}
        if found != wanted_storage:
            reader.fail("storage", f"is {found}, the cell table has {wanted_storage}")

    # pins against the cell table
    pins = reader.field(data, "pins", dict, "top")
    wanted = {name: "input" for name in info.inputs} | {name: "output" for name in info.outputs}
    if set(pins) != set(wanted):
        reader.fail("pins", f"has {sorted(pins)}, the cell table has {sorted(wanted)}")
    cell = {"pins": {}, "arcs": [], "constraints": [], "input_energy": {}, "leakage": [],
            "netlist": data["netlist"], "runs": data["runs"]}
    for name, direction in wanted.items():
        pin = pins[name]
        where = f"pins.{name}"
        if reader.field(pin, "direction", str, where) != direction:
            reader.fail(where, f"direction {pin['direction']!r}, the cell table says {direction!r}")
        entry = {"direction": direction}
        if direction == "input":
            for key in ("rise_capacitance", "fall_capacitance"):
                entry[key] = reader.field(pin, key, float, where)
                if entry[key] <= 0:
                    reader.fail(f"{where}.{key}", f"must be above 0, got {entry[key]}")
            is_clock = storage is not None and name == storage.clock
            if pin.get("clock", False) is not is_clock:
                reader.fail(where, f"clock is {pin.get('clock', False)!r}, but {name} "
                                   f"{'is' if is_clock else 'is not'} the clock of {info.name}")
            entry["clock"] = is_clock
        else:
            function = reader.field(pin, "function", str, where)
            if function.replace(" ", "") != info.outputs[name].replace(" ", ""):
                reader.fail(where, f"function {function!r}, the cell table says {info.outputs[name]!r}")
            entry["function"] = info.outputs[name]
        cell["pins"][name] = entry

    # arcs
    seen = set()
    for k, arc in enumerate(reader.field(data, "arcs", list, "top")):
        where = f"arcs[{k}]"
        pin = reader.field(arc, "pin", str, where)
        related = reader.field(arc, "related_pin", str, where)
        if pin not in info.outputs:
            reader.fail(where, f"pin {pin!r} is not an output of {info.name}")
        if related not in info.inputs:
            reader.fail(where, f"related_pin {related!r} is not an input of {info.name}")
        if storage is None:
            kind = reader.field(arc, "sense", str, where)
            if kind not in SENSES:
                reader.fail(where, f"sense {kind!r} is not one of {sorted(SENSES)}")
            entry = {"pin": pin, "related_pin": related, "sense": kind}
        else:
            kind = reader.field(arc, "timing_type", str, where)
            allowed = [EDGE_TYPES[edge] for edge in storage.edges]
            if kind not in allowed:
                reader.fail(where, f"timing_type {kind!r} is not one of {allowed}")
            if related != storage.clock:
                reader.fail(where, f"related_pin {related!r} is not the clock {storage.clock}")
            entry = {"pin": pin, "related_pin": related, "timing_type": kind}
        key = (pin, related) if storage is None else (pin, related, kind)
        if key in seen:
            word = "" if storage is None else f"{kind} "
            reader.fail(where, f"second {word}arc from {related} to {pin}")
        seen.add(key)
        slews = reader.index(arc, "index_slew", where)
        loads = reader.index(arc, "index_load", where, above=False)
        entry |= {"index_slew": slews, "index_load": loads}
        for key in DELAY_TABLES + ENERGY_TABLES:
            entry[key] = reader.table(arc, key, len(slews), len(loads), where)
        for key in ("rise_transition", "fall_transition"):
            if min(min(row) for row in entry[key]) <= 0:
                reader.fail(f"{where}.{key}", "holds a slew at or below 0")
        cell["arcs"].append(entry)

    if storage is not None:
        for edge in storage.edges:
            for name in info.outputs:
                if (name, storage.clock, EDGE_TYPES[edge]) not in seen:
                    reader.fail("arcs", f"has no {EDGE_TYPES[edge]} arc from {storage.clock} to {name}")
        cell["constraints"] = load_constraints(reader, data, info)

    # input energy, either one figure for each edge or one for each state of the other inputs
    energy = data.get("input_energy", {})
    if not isinstance(energy, dict):
        reader.fail("input_energy", f"expected an object, got {energy!r}")
    for name, value in energy.items():
        where = f"input_energy.{name}"
        if name not in info.inputs:
            reader.fail("input_energy", f"{name!r} is not an input of {info.name}")
        if isinstance(value, list):
            states = []
            for k, state in enumerate(value):
                when = reader.field(state, "when", str, f"{where}[{k}]")
                unknown = when_pins(when, reader, f"{where}[{k}]") - set(wanted)
                if unknown or not when.strip():
                    reader.fail(f"{where}[{k}]", f"condition {when!r} does not name pins of {info.name}")
                states.append({"when": when.strip()} | {
                    edge: reader.field(state, edge, float, f"{where}[{k}]") for edge in ("rise", "fall")})
            if not states:
                reader.fail(where, "is empty")
            cell["input_energy"][name] = states
        else:
            cell["input_energy"][name] = {edge: reader.field(value, edge, float, where)
                                          for edge in ("rise", "fall")}

    # leakage states
    states = reader.field(data, "leakage", list, "top")
    if not states:
        reader.fail("leakage", "is empty")
    conditions = set()
    for k, state in enumerate(states):
        where = f"leakage[{k}]"
        power = reader.field(state, "power", float, where)
        when = state.get("when", "")
        if not isinstance(when, str):
            reader.fail(where, f"when must be a string, got {when!r}")
        if power < 0:
            reader.fail(where, f"power {power} is below 0")
        if not when.strip():
            if info.inputs or len(states) != 1:
                reader.fail(where, "needs a when condition")
        else:
            unknown = when_pins(when, reader, where) - set(wanted)
            if unknown:
                reader.fail(where, f"condition names {sorted(unknown)}, not pins of {info.name}")
        if when.replace(" ", "") in conditions:
            reader.fail(where, f"state {when!r} is listed twice")
        conditions.add(when.replace(" ", ""))
        cell["leakage"].append({"when": when.strip(), "power": power})

    # static output levels of tie cells: only their form is checked here
    levels = data.get("outputs_static", {})
    if not isinstance(levels, dict):
        reader.fail("outputs_static", f"expected an object, got {levels!r}")
    for name, level in levels.items():
        if name not in info.outputs:
            reader.fail("outputs_static", f"{name!r} is not an output of {info.name}")
        reader.real(level, f"outputs_static.{name}")
    return cell


def load_constraints(reader, data, info):
    """Setup and hold groups of a flip-flop: one for each data pin, test and capturing edge."""
    storage = info.storage
    expected = {(pin, kinds[edge]) for pin in storage.data for edge in storage.edges
                for kinds in CONSTRAINT_TYPES.values()}
    found = []
    seen = set()
    for k, group in enumerate(reader.field(data, "constraints", list, "top")):
        where = f"constraints[{k}]"
        pin = reader.field(group, "pin", str, where)
        related = reader.field(group, "related_pin", str, where)
        kind = reader.field(group, "timing_type", str, where)
        if (pin, kind) not in expected:
            reader.fail(where, f"{kind} on {pin!r} is not a constraint of {info.name}")
        if related != storage.clock:
            reader.fail(where, f"related_pin {related!r} is not the clock {storage.clock}")
        if (pin, kind) in seen:
            reader.fail(where, f"second {kind} group on {pin}")
        seen.add((pin, kind))
        data_slews = reader.index(group, "index_data_slew", where)
        clock_slews = reader.index(group, "index_clock_slew", where)
        entry = {"pin": pin, "related_pin": related, "timing_type": kind,
                 "index_data_slew": data_slews, "index_clock_slew": clock_slews}
        for key in CONSTRAINT_TABLES:
            entry[key] = reader.table(group, key, len(data_slews), len(clock_slews), where,
                                      "data slew", "clock slew")
        found.append(entry)
    for pin, kind in sorted(expected - seen):
        reader.fail("constraints", f"has no {kind} group on {pin}")
    return found


# LEF
def lef_path(name, folders=LEF_FOLDERS):
    for folder in folders:
        path = Path(folder) / f"{name}.lef"
        if path.is_file():
            return path
    raise LibertyError(f"no LEF for {name} in {', '.join(shown(f) for f in folders)}")


def read_lef(path, name):
    """Returns the area in um2 (exact, from SIZE) and the supply pins of macro NAME."""
    size, supplies, pin, inside = None, [], None, False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:2] == ["MACRO", name]:
            inside = True
        elif not inside or not words:
            continue
        elif words[:2] == ["END", name]:
            break
        elif words[0] == "SIZE":
            try:
                size = Decimal(words[1]) * Decimal(words[3])
            except (IndexError, InvalidOperation) as err:
                raise LibertyError(f"{shown(path)}: cannot read {line.strip()!r}") from err
        elif words[0] == "PIN" and len(words) > 1:
            pin = words[1]
        elif words[0] == "USE" and pin and len(words) > 1 and words[1] in ("POWER", "GROUND"):
            if pin not in PG_TYPES:
                raise LibertyError(f"{shown(path)}: supply pin {pin} has no pg_type here")
            supplies.append(pin)
        elif words[:2] == ["END", pin]:
            pin = None
    if not inside:
        raise LibertyError(f"{shown(path)}: no MACRO {name}")
    if size is None:
        raise LibertyError(f"{shown(path)}: MACRO {name} has no SIZE")
    for needed in ("VPWR", "VGND"):
        if needed not in supplies:
            raise LibertyError(f"{shown(path)}: MACRO {name} has no {needed} pin")
    return format(size.normalize(), "f"), [p for p in PG_ORDER if p in supplies]


# text
class Text:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def add(self, line):
        self.lines.append("  " * self.depth + line if line else "")

    def open(self, head):
        self.add(head + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.add("}")

    def table(self, kind, template, slews, loads, values):
        self.open(f"{kind} ({template})")
        self.add(f'index_1 ("{", ".join(number(v) for v in slews)}");')
        self.add(f'index_2 ("{", ".join(number(v) for v in loads)}");')
        rows = ['"' + ", ".join(number(v) for v in row) + '"' for row in values]
        self.add("values (" + rows[0] + (", \\" if len(rows) > 1 else ");"))
        for i, row in enumerate(rows[1:], start=2):
            self.add("  " + row + (", \\" if i < len(rows) else ");"))
        self.close()


def write_cell(out, info, cell, area, supplies, templates):
    out.add("")
    out.open(f"cell ({info.name})")
    if cell is not None:
        out.add(f"/* {cell['netlist']}, {cell['runs']} simulator runs */")
    out.add(f"area : {area};")

    # leakage; tap and fill cells are not measured, so they carry none
    if cell is not None:
        states = cell["leakage"]
        mean = sum(s["power"] for s in states) / len(states)
        out.add(f"cell_leakage_power : {number(mean)};")
        for state in states:
            if state["when"]:
                out.open("leakage_power ()")
                out.add(f'when : "{state["when"]}";')
                out.add(f"value : {number(state['power'])};")
                out.close()

    # the stored bit
    storage = info.storage
    if cell is not None and storage is not None:
        clocked_on, also = storage.clocked_on()
        out.open(f"ff ({library.STATE}, {library.STATE_INVERTED})")
        out.add(f'clocked_on : "{clocked_on}";')
        if also:
            out.add(f'clocked_on_also : "{also}";')
        out.add(f'next_state : "{storage.next_state}";')
        out.close()
        if storage.power_up is not None:
            out.add(f"/* no reset, power-up level not defined: simulation starts "
                    f"{storage.power_up.node} at {storage.power_up.level}, "
                    f"so {library.STATE} at {storage.power_up.state} */")

    # supplies
    for name in supplies:
        out.open(f"pg_pin ({name})")
        out.add(f"pg_type : {PG_TYPES[name]};")
        out.add(f"voltage_name : {name};")
        if BIAS_OF.get(name) in supplies:
            out.add(f"related_bias_pin : {BIAS_OF[name]};")
        out.close()
    if cell is None:
        out.close()
        return

    # signal pins
    for name, pin in cell["pins"].items():
        out.open(f"pin ({name})")
        out.add(f"direction : {pin['direction']};")
        out.add("related_power_pin : VPWR;")
        out.add("related_ground_pin : VGND;")
        if pin["direction"] == "input":
            if pin.get("clock"):
                out.add("clock : true;")
            rise, fall = pin["rise_capacitance"], pin["fall_capacitance"]
            out.add(f"capacitance : {number((rise + fall) / 2)};")
            out.add(f"rise_capacitance : {number(rise)};")
            out.add(f"fall_capacitance : {number(fall)};")
            energy = cell["input_energy"].get(name, [])
            for state in energy if isinstance(energy, list) else [energy]:
                out.open("internal_power ()")
                if state.get("when"):
                    out.add(f'when : "{state["when"]}";')
                for edge in ("rise", "fall"):
                    out.open(f"{edge}_power (scalar)")
                    out.add(f'values ("{number(state[edge])}");')
                    out.close()
                out.close()
            for group in cell["constraints"]:
                if group["pin"] != name:
                    continue
                template = templates[("constraint", tuple(group["index_data_slew"]),
                                      tuple(group["index_clock_slew"]))]
                out.open("timing ()")
                out.add(f"related_pin : {group['related_pin']};")
                out.add(f"timing_type : {group['timing_type']};")
                for kind in CONSTRAINT_TABLES:
                    out.table(kind, template, group["index_data_slew"], group["index_clock_slew"],
                              group[kind])
                out.close()
            out.close()
            continue
        out.add(f'function : "{pin["function"]}";')
        arcs = [arc for arc in cell["arcs"] if arc["pin"] == name]
        if arcs:
            out.add(f"max_capacitance : {number(max(arc['index_load'][-1] for arc in arcs))};")
        for arc in arcs:
            delay = templates[(tuple(arc["index_slew"]), tuple(arc["index_load"]))][0]
            out.open("timing ()")
            out.add(f"related_pin : {arc['related_pin']};")
            out.add(f"timing_sense : {arc.get('sense', 'non_unate')};")
            out.add(f"timing_type : {arc.get('timing_type', 'combinational')};")
            for kind in DELAY_TABLES:
                out.table(kind, delay, arc["index_slew"], arc["index_load"], arc[kind])
            out.close()
        for related, group in power_groups(arcs, info.name):
            power = templates[(tuple(group["index_slew"]), tuple(group["index_load"]))][1]
            out.open("internal_power ()")
            out.add(f"related_pin : {related};")
            for edge in ("rise", "fall"):
                out.table(f"{edge}_power", power, group["index_slew"], group["index_load"],
                          group[f"{edge}_energy"])
            out.close()
        out.close()
    out.close()


def power_groups(arcs, cell):
    """One internal_power group for each related pin. Liberty has no internal power for each
    CLK edge of a clocked output, so a dual-edge cell's group takes the mean of its two arcs."""
    groups = {}
    for arc in arcs:
        groups.setdefault(arc["related_pin"], []).append(arc)
    merged = []
    for related, members in groups.items():
        first = members[0]
        for other in members[1:]:
            if (other["index_slew"], other["index_load"]) != (first["index_slew"], first["index_load"]):
                raise LibertyError(f"{cell}: the arcs from {related} to {first['pin']} have "
                                   "different indices, so their energy cannot share one table")
        group = {"index_slew": first["index_slew"], "index_load": first["index_load"]}
        for key in ENERGY_TABLES:
            group[key] = [[sum(arc[key][i][j] for arc in members) / len(members)
                           for j in range(len(first["index_load"]))]
                          for i in range(len(first["index_slew"]))]
        merged.append((related, group))
    return merged


def check_fresh(record, netlist):
    """A result older than its netlist may describe another layout, so it is refused."""
    if not netlist.is_file():
        raise LibertyError(f"{shown(record)} names the netlist {shown(netlist)}, which is missing")
    if record.stat().st_mtime_ns < netlist.stat().st_mtime_ns:
        raise LibertyError(f"{shown(record)} is older than its netlist {shown(netlist)}, so make char must run again")


def liberty_text(corner, char=CHAR, lef_folders=LEF_FOLDERS, cells=None, root=ROOT):
    """The whole library of one corner, for the cells given (default: every drawn cell of the table).
    Each record's netlist is looked for below root."""
    if corner not in library.CORNERS:
        raise LibertyError(f"unknown corner {corner!r}")
    infos = list((cells or library.drawn()).values())
    folder = Path(char) / corner

    # inputs, all read before anything is written
    loaded = {}
    for info in infos:
        path = folder / f"{info.name}.json"
        if info.kind in NO_JSON_KINDS:
            if path.exists():
                raise LibertyError(f"{shown(path)}: {info.kind} cells are not characterised")
            loaded[info.name] = None
        else:
            try:
                cell = load_cell(path, info, corner)
            except FieldError as err:
                raise LibertyError(str(err)) from None
            check_fresh(path, Path(root) / cell["netlist"])
            loaded[info.name] = cell
    views = {info.name: read_lef(lef_path(info.name, lef_folders), info.name) for info in infos}

    # one template pair for each distinct index pair, numbered in cell order, and one
    # constraint template for each distinct pair of data and clock slew indices
    templates = {}
    constraints = {}
    for cell in loaded.values():
        for arc in (cell or {}).get("arcs", []):
            key = (tuple(arc["index_slew"]), tuple(arc["index_load"]))
            if key not in templates:
                n = len(templates) + 1
                templates[key] = (f"delay_{n}", f"power_{n}")
        for group in (cell or {}).get("constraints", []):
            key = ("constraint", tuple(group["index_data_slew"]), tuple(group["index_clock_slew"]))
            if key not in constraints:
                constraints[key] = f"constraint_{len(constraints) + 1}"
    if not templates:
        raise LibertyError(f"{shown(folder)}: no cell has an arc, so there is no slew index "
                           "for default_max_transition")

    conditions = library.CORNERS[corner]
    vdd = number(conditions["vdd"])
    out = Text()
    out.add(f"/* Written by ratehalfclock/liberty.py from {shown(Path(char))}; do not edit. */")
    out.open(f"library ({library_name(corner)})")
    out.add("technology (cmos);")
    out.add("delay_model : table_lookup;")

    # units and thresholds
    out.add('time_unit : "1ns";')
    out.add('voltage_unit : "1V";')
    out.add('current_unit : "1mA";')
    out.add('pulling_resistance_unit : "1kohm";')
    out.add('leakage_power_unit : "1nW";')
    out.add("capacitive_load_unit (1, pf);")
    for edge in ("rise", "fall"):
        out.add(f"input_threshold_pct_{edge} : 50;")
        out.add(f"output_threshold_pct_{edge} : 50;")
        out.add(f"slew_lower_threshold_pct_{edge} : 20;")
        out.add(f"slew_upper_threshold_pct_{edge} : 80;")
    out.add("slew_derate_from_library : 1;")

    # operating point
    out.add("nom_process : 1;")
    out.add(f"nom_voltage : {vdd};")
    out.add(f"nom_temperature : {number(conditions['temp'])};")
    out.open(f"operating_conditions ({corner})")
    out.add("process : 1;")
    out.add(f"voltage : {vdd};")
    out.add(f"temperature : {number(conditions['temp'])};")
    out.close()
    out.add(f"default_operating_conditions : {corner};")
    for name in PG_ORDER:
        out.add(f"voltage_map ({name}, {vdd if PG_TYPES[name] in ('primary_power', 'nwell') else 0});")
    slews = max(key[0][-1] for key in templates)
    out.add(f"default_max_transition : {number(slews)};")

    # table templates
    for (slews, loads), (delay, power) in templates.items():
        for name, group, variable in ((delay, "lu_table_template", "input_net_transition"),
                                      (power, "power_lut_template", "input_transition_time")):
            out.add("")
            out.open(f"{group} ({name})")
            out.add(f"variable_1 : {variable};")
            out.add("variable_2 : total_output_net_capacitance;")
            out.add(f'index_1 ("{", ".join(number(v) for v in slews)}");')
            out.add(f'index_2 ("{", ".join(number(v) for v in loads)}");')
            out.close()
    for (_, data_slews, clock_slews), name in constraints.items():
        out.add("")
        out.open(f"lu_table_template ({name})")
        out.add("variable_1 : constrained_pin_transition;")
        out.add("variable_2 : related_pin_transition;")
        out.add(f'index_1 ("{", ".join(number(v) for v in data_slews)}");')
        out.add(f'index_2 ("{", ".join(number(v) for v in clock_slews)}");')
        out.close()

    for info in infos:
        area, supplies = views[info.name]
        write_cell(out, info, loaded[info.name], area, supplies, templates | constraints)
    out.close()
    return "\n".join(out.lines) + "\n"


def write(corner, char=CHAR, lef_folders=LEF_FOLDERS, folder=LIB, cells=None, root=ROOT):
    text = liberty_text(corner, char, lef_folders, cells, root)
    path = Path(folder) / f"{library_name(corner)}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", help=f"corners (default: {' '.join(library.CORNERS)})")
    args = parser.parse_args(argv)
    for corner in args.corners or library.CORNERS:
        try:
            path = write(corner)
        except LibertyError as err:
            print(f"liberty: {err}", file=sys.stderr)
            return 1
        print(f"wrote {shown(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
