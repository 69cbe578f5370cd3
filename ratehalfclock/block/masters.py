"""The routed block must hold every row cell (the design review, DR2)."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

from ratehalfclock import ROOT, shown

CONFIG = ROOT / "signoff" / "rhc.toml"
SCRIPT = Path(__file__).with_name("masters.tcl")
TIMEOUT_S = 300

COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)
END = re.compile(r";|\bendmodule\b")
NAME = r"(?:[A-Za-z_][\w$]*|\\\S+)"
CONNECTION = r"\.\w+\s*\([^()]*\)"
MODULE = re.compile(rf"module\s+({NAME})\s*(?:\([^()]*\))?", re.S)
DECLARATION = re.compile(r"(?:input|output|inout|wire|supply0|supply1)\b[^;]*", re.S)
ASSIGN = re.compile(r"assign\s+[^;=]+=[^;]+", re.S)
INSTANCE = re.compile(rf"({NAME})\s+({NAME})\s*\(\s*(?:{CONNECTION}(?:\s*,\s*{CONNECTION})*)?\s*\)", re.S)
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "always",
            "initial", "specify", "function", "task", "generate", "parameter", "localparam"}
LISTING_END = re.compile(r"end (\d+)")


class MastersError(RuntimeError):
    pass


# row cells
def row_cells(config=CONFIG):
    """The cells of [library] in the sign-off configuration."""
    path = Path(config)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError as err:
        raise MastersError(f"{shown(path)}: no such file") from err
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as err:
        raise MastersError(f"{shown(path)}: unreadable: {err}") from err
    section = table.get("library")
    cells = section.get("cells") if isinstance(section, dict) else None
    if not isinstance(cells, list) or not cells or not all(isinstance(c, str) and c for c in cells):
        raise MastersError(f"{shown(path)}: [library] cells must be a non-empty list of cell names")
    if len(set(cells)) != len(cells):
        raise MastersError(f"{shown(path)}: [library] cells lists a cell twice")
    return list(cells)


# structural Verilog
def statements(text, source):
    """(line, statement) pairs of a netlist without comments; endmodule is a statement of its own."""
    text = COMMENT.sub(lambda match: "\n" * match.group().count("\n"), text)
    found, start = [], 0
    for match in END.finditer(text):
        body = text[start:match.start()]
        line = text.count("\n", 0, start) + 1 + body[:len(body) - len(body.lstrip())].count("\n")
        if match.group() == ";":
            found.append((line, body.strip()))
        elif body.strip():
            raise MastersError(f"{source} line {line}: statement without ';' before endmodule")
        else:
            found.append((text.count("\n", 0, match.start()) + 1, "endmodule"))
        start = match.end()
    if text[start:].strip():
        raise MastersError(f"{source}: ends inside a statement")
    return found


def masters_of_netlist(path):
    """(sorted masters, instance count) of a flat structural Verilog netlist with one module."""
    path = Path(path)
    source = shown(path)
    try:
        text = path.read_text()
    except FileNotFoundError as err:
        raise MastersError(f"{source}: no such file") from err
    except (OSError, UnicodeDecodeError) as err:
        raise MastersError(f"{source}: unreadable: {err}") from err

    module, modules, cells = None, 0, []
    for line, statement in statements(text, source):
        if module is None:
            match = MODULE.fullmatch(statement)
            if not match:
                raise MastersError(f"{source} line {line}: expected a module header, got {statement[:60]!r}")
            module = match.group(1)
            continue
        if statement == "endmodule":
            module, modules = None, modules + 1
            continue
        if DECLARATION.fullmatch(statement) or ASSIGN.fullmatch(statement):
            continue
        match = INSTANCE.fullmatch(statement)
        if not match or match.group(1) in KEYWORDS:
            raise MastersError(f"{source} line {line}: unparsed statement {statement[:60]!r}")
        cells.append(match.group(1))

    if module is not None:
        raise MastersError(f"{source}: ends inside module {module}")
    if modules != 1:
        raise MastersError(f"{source}: {modules} modules, the block netlist has exactly one")
    if not cells:
        raise MastersError(f"{source}: no instances")
    return sorted(set(cells)), len(cells)


# OpenDB
def parse_listing(text, source):
    """(sorted masters, instance count) from the file that masters.tcl writes."""
    lines = text.splitlines()
    if not lines:
        raise MastersError(f"{source}: openroad wrote an empty master list")
    end = LISTING_END.fullmatch(lines[-1])
    if not end:
        raise MastersError(f"{source}: the master list has no end line, so it was cut short")
    names, count = lines[:-1], int(end.group(1))
    for name in names:
        if not re.fullmatch(r"\S+", name):
            raise MastersError(f"{source}: unreadable master name {name!r}")
    if len(set(names)) != len(names):
        raise MastersError(f"{source}: the master list names a master twice")
    if not names or count < len(names):
        raise MastersError(f"{source}: {len(names)} masters for {count} instances")
    return sorted(names), count


def masters_of_odb(path, openroad="openroad"):
    exe = shutil.which(openroad)
    if exe is None:
        raise MastersError(f"openroad ({openroad}) is not on PATH")
    path = Path(path)
    source = shown(path)
    if not path.is_file():
        raise MastersError(f"{source}: no such file")

    with tempfile.TemporaryDirectory(prefix="rhc_masters_") as folder:
        listing = Path(folder) / "masters.txt"
        env = dict(os.environ, RHC_MASTERS_ODB=str(path.resolve()), RHC_MASTERS_OUT=str(listing))
        try:
            done = subprocess.run([exe, "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                                  cwd=folder, env=env, capture_output=True, text=True,
                                  timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired as err:
            raise MastersError(f"{source}: openroad did not finish within {TIMEOUT_S} s") from err
        if done.returncode != 0:
            log = (done.stderr + done.stdout).strip()[-800:]
            raise MastersError(f"{source}: openroad exited with {done.returncode}: {log}")
        if not listing.is_file():
            raise MastersError(f"{source}: openroad wrote no master list")
        return parse_listing(listing.read_text(), source)


def masters_of(path, openroad="openroad"):
    suffix = Path(path).suffix
    if suffix == ".odb":
        return masters_of_odb(path, openroad)
    if suffix == ".v":
        return masters_of_netlist(path)
    raise MastersError(f"{shown(path)}: expected an .odb database or a .v netlist")


# comparison
def compare(found, expected):
    """One line for every expected cell not found and every master not expected."""
    problems = [f"missing row cell: {cell}" for cell in expected if cell not in found]
    problems += [f"not a row cell: {master}" for master in found if master not in expected]
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ratehalfclock.block.masters",
                                     description="Compares the masters of a block with the row cells.")
    parser.add_argument("design", type=Path, help="an OpenDB database (.odb) or a structural netlist (.v)")
    choice = parser.add_mutually_exclusive_group()
    choice.add_argument("--config", type=Path, default=CONFIG, help=f"default: {shown(CONFIG)}")
    choice.add_argument("--cells", nargs="+", help="the expected cells, in place of [library] cells")
    args = parser.parse_args(argv)
    try:
        expected = args.cells or row_cells(args.config)
        found, count = masters_of(args.design)
    except MastersError as err:
        print(f"masters: {err}", file=sys.stderr)
        return 1

    print(f"{shown(args.design)}: {count} instances of {len(found)} masters")
    for master in found:
        print(f"  {master}")
    problems = compare(found, expected)
    for problem in problems:
        print(problem)
    if problems:
        return 1
    print(f"every one of the {len(expected)} row cells is placed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
