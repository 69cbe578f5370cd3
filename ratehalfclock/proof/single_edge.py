"""Single-edge view of a Liberty library, for the tightest-condition run."""

import os
from dataclasses import dataclass, field
from pathlib import Path

from ratehalfclock import shown
from ratehalfclock.liberty import number
from ratehalfclock.liberty_reader import LibertyError, tokens_of
from ratehalfclock.proof import ProofError

# rising-edge timing types and their falling-edge partners
PARTNERS = {"rising_edge": "falling_edge", "setup_rising": "setup_falling", "hold_rising": "hold_falling"}
FALLING = {falling: rising for rising, falling in PARTNERS.items()}
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")

# Clock-to-output tables take the larger value for setup and the smaller for hold.
# Setup and hold constraints take the larger value in both views.
VIEWS = {"setup": max, "hold": min}


@dataclass
class Node:
    name: str
    args: list
    start: int
    end: int
    value: str | None = None
    children: list = field(default_factory=list)
    group: bool = False

    def groups(self, name):
        return [c for c in self.children if c.group and c.name == name]

    def attribute(self, name):
        found = [c for c in self.children if not c.group and c.name == name]
        return found[0] if found else None

    def bare(self, name):
        found = self.attribute(name)
        return None if found is None or found.value is None else found.value.strip('"')


# reading with offsets
def parse_nodes(text, source="<liberty>"):
    """The file as a tree of Nodes that keep their place in the text."""
    tokens = tokens_of(text, source)
    position = 0

    def peek():
        return tokens[position][0] if position < len(tokens) else None

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise LibertyError(f"{source}: ends inside a statement")
        token = tokens[position]
        if expected is not None and token[0] != expected:
            raise LibertyError(f"{source} line {token[3]}: expected {expected!r}, got {token[0]!r}")
        position += 1
        return token

    def body(parent):
        while peek() not in ("}", None):
            name, start, _, _ = take()
            if peek() == ":":
                take(":")
                value = take()[0]
                end = take(";")[2]
                parent.children.append(Node(name, [], start, end, value=value))
                continue
            take("(")
            args = []
            while peek() != ")":
                args.append(take()[0])
                if peek() == ",":
                    take(",")
            take(")")
            if peek() == "{":
                take("{")
                node = Node(name, args, start, 0, group=True)
                body(node)
                node.end = take("}")[2]
                parent.children.append(node)
            else:
                end = take(";")[2]
                parent.children.append(Node(name, args, start, end))

    top = Node("file", [], 0, len(text), group=True)
    body(top)
    if peek() is not None:
        raise LibertyError(f"{source} line {tokens[position][3]}: unexpected {peek()!r}")
    return top


# editing
def whole_lines(text, start, end):
    """Widens a span to its full lines when nothing else shares them."""
    line_start = text.rfind("\n", 0, start) + 1
    line_end = text.find("\n", end)
    line_end = len(text) if line_end < 0 else line_end + 1
    if text[line_start:start].strip() or text[end:line_end].strip():
        return start, end
    return line_start, line_end


def indent_of(text, node):
    return text[text.rfind("\n", 0, node.start) + 1:node.start]


def table_rows(node, where):
    values = node.attribute("values")
    if values is None or not values.args:
        raise LibertyError(f"{where}: {node.name} has no values")
    try:
        return [[float(v) for v in row.strip('"').split(",")] for row in values.args]
    except ValueError as err:
        raise LibertyError(f"{where}: {node.name} has an unreadable value") from err


def merged_table(text, rising, falling, pick, where):
    keys = []
    for key in ("index_1", "index_2"):
        a, b = rising.attribute(key), falling.attribute(key)
        if (a is None) != (b is None) or (a is not None and a.args != b.args):
            raise LibertyError(f"{where}: {rising.name} {key} differs between the two edges")
        if a is not None:
            keys.append(key)
    if rising.args != falling.args:
        raise LibertyError(f"{where}: {rising.name} templates differ between the two edges")
    first, second = table_rows(rising, where), table_rows(falling, where)
    if [len(r) for r in first] != [len(r) for r in second]:
        raise LibertyError(f"{where}: {rising.name} tables differ in size between the two edges")
    rows = [[pick(a, b) for a, b in zip(one, two)] for one, two in zip(first, second)]
    pad = indent_of(text, rising)
    lines = [f"{pad}{rising.name} ({', '.join(rising.args)}) {{"]
    for key in keys:
        lines.append(f"{pad}  {key} ({', '.join(rising.attribute(key).args)});")
    quoted = ['"' + ", ".join(number(v) for v in row) + '"' for row in rows]
    joint = ", \\\n" + pad + "    "
    lines.append(f"{pad}  values ({joint.join(quoted)});")
    lines.append(f"{pad}}}")
    return "\n".join(lines)


def merged_timing(text, rising, falling, pick_delay, where):
    """One rising-edge timing group whose tables are the chosen worst of the two edges."""
    kind = rising.bare("timing_type")
    plain = {c.name: c.value for c in rising.children if not c.group and c.name != "timing_type"}
    other = {c.name: c.value for c in falling.children if not c.group and c.name != "timing_type"}
    if plain != other:
        raise LibertyError(f"{where}: {kind} and {falling.bare('timing_type')} differ in their attributes")
    names = [c.name for c in rising.children if c.group]
    if sorted(names) != sorted(c.name for c in falling.children if c.group):
        raise LibertyError(f"{where}: {kind} and {falling.bare('timing_type')} hold different tables")
    pad = indent_of(text, rising)
    lines = [f"{pad}timing () {{"]
    lines += [f"{pad}  {c.name} : {c.value};" for c in rising.children if not c.group]
    for name in names:
        if name in CONSTRAINT_TABLES:
            pick = max
        elif name in DELAY_TABLES:
            pick = pick_delay
        else:
            raise LibertyError(f"{where}: {kind} holds a {name} group, which has no single-edge form here")
        lines.append(merged_table(text, rising.groups(name)[0], falling.groups(name)[0], pick, f"{where} {kind}"))
    lines.append(f"{pad}}}")
    return "\n".join(lines).lstrip()


def pin_edits(text, pin, pick_delay, where):
    timings = {}
    for timing in pin.groups("timing"):
        kind = timing.bare("timing_type")
        key = (timing.bare("related_pin"), kind)
        if key in timings:
            raise LibertyError(f"{where}: two {kind} groups related to {key[0]}")
        timings[key] = timing
    edits = []
    for (related, kind), timing in timings.items():
        if kind in FALLING and (related, FALLING[kind]) not in timings:
            raise LibertyError(f"{where}: {kind} related to {related} has no {FALLING[kind]} partner")
        if kind not in PARTNERS:
            continue
        partner = timings.get((related, PARTNERS[kind]))
        if partner is None:
            raise LibertyError(f"{where}: {kind} related to {related} has no {PARTNERS[kind]} partner")
        edits.append((timing.start, timing.end, merged_timing(text, timing, partner, pick_delay, where)))
        edits.append((*whole_lines(text, partner.start, partner.end), ""))
    return edits


def single_edge_text(text, view, source="<liberty>", origin=None):
    """The library with every dual-edge cell turned into a rising-edge flop. Returns the
    text and the names of the cells changed."""
    if view not in VIEWS:
        raise ProofError(f"unknown view {view!r}: use one of {', '.join(VIEWS)}")
    top = parse_nodes(text, source)
    libraries = top.groups("library")
    if len(libraries) != 1:
        raise LibertyError(f"{source}: {len(libraries)} library groups")
    edits, changed = [], []
    for cell in libraries[0].groups("cell"):
        ff = cell.groups("ff")
        also = ff[0].attribute("clocked_on_also") if ff else None
        if also is None:
            continue
        name = cell.args[0] if cell.args else "?"
        edits.append((*whole_lines(text, also.start, also.end), ""))
        for pin in cell.groups("pin"):
            edits += pin_edits(text, pin, VIEWS[view], f"{source}: {name} pin {pin.args[0]}")
        changed.append(name)
    if not changed:
        raise ProofError(f"{source}: no cell has clocked_on_also, so there is no dual-edge cell to change")
    edits.sort(reverse=True)
    for (start, end, _), (next_start, _, _) in zip(edits[1:], edits):
        if end > next_start:
            raise LibertyError(f"{source}: overlapping edits at offset {start}")
    for start, end, new in edits:
        text = text[:start] + new + text[end:]
    header = (f"/* Single-edge {view} view of {origin or source}, written by "
              f"ratehalfclock/proof/single_edge.py for the tightest-condition run; do not edit. */\n")
    return header + text, changed


def write(source_path, target_path, view):
    source_path, target_path = Path(source_path), Path(target_path)
    new, changed = single_edge_text(source_path.read_text(), view, shown(source_path), shown(source_path))
    target_path.parent.mkdir(parents=True, exist_ok=True)
    # written whole and renamed, so that a run reading the copy never sees half of it
    partial = target_path.with_name(f"{target_path.name}.{os.getpid()}")
    partial.write_text(new)
    os.replace(partial, target_path)
    return changed
