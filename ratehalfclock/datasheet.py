"""Writes build/doc/datasheet.md from the Liberty files: python -m ratehalfclock.datasheet."""

import argparse
import re
import sys
from pathlib import Path

from ratehalfclock import ROOT, library, shown
from ratehalfclock.liberty_reader import LIB, LibertyError, library_path, lookup, read_library, real, table_values

OUT = ROOT / "build" / "doc" / "datasheet.md"
COMMAND = "python -m ratehalfclock.datasheet"

# Every delay is read at this input slew and load
SLEW_NS = 0.3
LOAD_PF = 0.021

# Leakage under this is the simulator's noise floor (tie cells), and is shown as a bound
LEAKAGE_FLOOR_NW = 0.001


class DatasheetError(ValueError):
    pass


def picoseconds(value_ns):
    """Whole picoseconds."""
    text = f"{value_ns * 1000:.0f}"
    return "0" if text == "-0" else text


def figure(value):
    """Three significant digits, so that a rebuild within the Liberty's own tolerance reads the same."""
    if value == 0:
        return "0"
    rounded = float(f"{value:.3g}")
    if abs(rounded) >= 1000:
        return f"{rounded:.0f}"
    text = f"{value:#.3g}"
    if "e" in text:
        text = f"{value:.2e}"
    return text.rstrip(".")


def arc_label(timing, pin):
    kind = timing.attributes.get("timing_type", "combinational")
    edge = {"rising_edge": " rise", "falling_edge": " fall"}.get(kind, "")
    return f"{timing.attributes['related_pin']}{edge} to {pin}"


def storage(group):
    """What a flip-flop's state names read, e.g. {"IQ": "D, loaded on CLK and !CLK"}."""
    found = group.named("ff")
    if not found:
        return {}
    ff = found[0]
    if len(ff.args) != 2 or "next_state" not in ff.attributes or "clocked_on" not in ff.attributes:
        raise DatasheetError(f"{group.args[0]}: ff group without its state names, next_state or clocked_on")
    edges = " and ".join(ff.attributes[key] for key in ("clocked_on", "clocked_on_also") if key in ff.attributes)
    state, next_state = ff.args[0], ff.attributes["next_state"]
    # a clock gate's next state reads its own state, so the state name must stay in the sentence
    if re.search(rf"\b{re.escape(state)}\b", next_state):
        return {state: f"{state}, which takes {next_state} on {edges}"}
    return {state: f"{next_state}, loaded on {edges}"}


def cell_rows(group):
    """One row for each timing arc of a cell, or a single row for a cell without one."""
    name = group.args[0]
    real(group, "area", name)
    area = group.attributes["area"]
    leakage = real(group, "cell_leakage_power", name) if "cell_leakage_power" in group.attributes else None
    caps, arcs, functions = [], [], []
    loaded = storage(group)
    for pin in group.named("pin"):
        where = f"{name} pin {pin.args[0]}"
        direction = pin.attributes.get("direction")
        if direction == "input":
            caps.append(f"{pin.args[0]} {figure(real(pin, 'capacitance', where) * 1000)}")
        elif direction == "output":
            if "function" in pin.attributes:
                function = pin.attributes["function"]
                if loaded and function in loaded:
                    function = loaded[function]
                functions.append(f"{pin.args[0]} = {function}")
            for timing in pin.named("timing"):
                if "related_pin" not in timing.attributes:
                    raise DatasheetError(f"{where}: timing group without related_pin")
                delays = []
                for kind in ("cell_rise", "cell_fall"):
                    slews, loads, values = one_table(timing, kind, where)
                    delays.append(lookup(slews, loads, values, SLEW_NS, LOAD_PF, f"{where} {kind}"))
                arcs.append((arc_label(timing, pin.args[0]), delays))
        else:
            raise DatasheetError(f"{where}: direction {direction!r}")
    base = [name, ", ".join(functions) or "-", area, ", ".join(caps) or "-"]
    if leakage is None:
        tail = ["-"]
    elif leakage < LEAKAGE_FLOOR_NW:
        tail = [f"< {LEAKAGE_FLOOR_NW:g}"]
    else:
        tail = [figure(leakage)]
    if not arcs:
        return [base + ["-", "-", "-"] + tail]
    return [base + [label, picoseconds(rise), picoseconds(fall)] + tail for label, (rise, fall) in arcs]


def corner_table(path, corner, cells=None):
    path = Path(path)
    try:
        lib = read_library(path, corner).top
    except LibertyError as error:
        raise DatasheetError(str(error)) from None
    groups = {group.args[0]: group for group in lib.named("cell")}
    names = list(cells or library.LIBRARY)
    missing = [name for name in names if name not in groups]
    if missing:
        raise DatasheetError(f"{shown(path)}: no cell {', '.join(missing)}")
    rows, clocked = [], []
    for name in names:
        try:
            rows += cell_rows(groups[name])
            clocked += clocked_rows(groups[name])
        except LibertyError as error:
            raise DatasheetError(f"{shown(path)}: {error}") from None
    return rows, clocked


EDGE_TYPES = {"rise": ("rising_edge", "setup_rising", "hold_rising"),
              "fall": ("falling_edge", "setup_falling", "hold_falling")}


def one_table(group, kind, where):
    tables = group.named(kind)
    if len(tables) != 1:
        raise DatasheetError(f"{where}: {len(tables)} {kind} tables")
    return table_values(tables[0])


def clocked_rows(group):
    """Clock-to-Q, setup and hold of a flip-flop for each CLK edge, or nothing for other cells."""
    if not group.named("ff"):
        return []
    name = group.args[0]
    pins = {pin.args[0]: pin for pin in group.named("pin")}
    outputs = [pin for pin in pins.values() if pin.attributes.get("direction") == "output"]
    data = [pin for pin in pins.values()
            if pin.attributes.get("direction") == "input" and pin.attributes.get("clock") != "true"]
    if len(outputs) != 1 or len(data) != 1:
        raise DatasheetError(f"{name}: a flip-flop row needs one data pin and one output")
    output, data = outputs[0], data[0]
    rows = []
    for edge, (arc_type, setup_type, hold_type) in EDGE_TYPES.items():
        arcs = [t for t in output.named("timing") if t.attributes.get("timing_type") == arc_type]
        if not arcs:
            continue
        if len(arcs) != 1:
            raise DatasheetError(f"{name}: {len(arcs)} {arc_type} arcs")
        clock = arcs[0].attributes["related_pin"]
        row = [name, f"{clock} {edge}"]
        for kind in ("cell_rise", "cell_fall"):
            slews, loads, values = one_table(arcs[0], kind, f"{name} {arc_type}")
            row.append(picoseconds(lookup(slews, loads, values, SLEW_NS, LOAD_PF, f"{name} {arc_type} {kind}")))
        for check in (setup_type, hold_type):
            found = [t for t in data.named("timing") if t.attributes.get("timing_type") == check]
            if len(found) != 1:
                raise DatasheetError(f"{name} pin {data.args[0]}: {len(found)} {check} groups")
            for kind in ("rise_constraint", "fall_constraint"):
                data_slews, clock_slews, values = one_table(found[0], kind, f"{name} {check}")
                value = lookup(data_slews, clock_slews, values, SLEW_NS, SLEW_NS, f"{name} {check} {kind}")
                row.append(picoseconds(value))
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{name}: a flip-flop without a clocked arc")
    return rows


CLOCKED_HEADER = ["cell", "edge", "clock to output, rise (ps)", "clock to output, fall (ps)",
                  "setup, data rise (ps)", "setup, data fall (ps)", "hold, data rise (ps)", "hold, data fall (ps)"]

HEADER = ["cell", "function", "area (um2)", "input capacitance (fF)", "arc",
          "rise delay (ps)", "fall delay (ps)", "leakage (nW)"]


def text(lib_folder=LIB, cells=None, corners=None):
    lines = [
        f"<!-- Generated by {COMMAND} from the Liberty files in build/lib; do not edit. -->",
        "",
        "# ratehalfclock datasheet",
        "",
        "ratehalfclock is a 3.3 V standard-cell library for SKY130 built only from the thick-oxide "
        "devices sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5. Every cell is 4.07 um "
        "high on the 0.48 um rhc_site, and every figure below is read from the Liberty file of its "
        "corner, which `make char lib` writes from the netlists of `signoff extract`.",
        "",
        f"Delays are taken from 50 % of the input to 50 % of the output, with a {SLEW_NS * 1000:g} ps "
        f"input slew (20 % to 80 %) and a {LOAD_PF * 1000:g} fF load, interpolated in the "
        "Liberty tables where that load lies between two of their points. The input capacitance is "
        "the mean of the rise and fall figures, and the leakage is the mean over the input states. "
        f"Leakage under {LEAKAGE_FLOOR_NW:g} nW is below what the simulator resolves and is shown "
        "as that bound. Tap and fill cells are not characterised, so they carry no leakage.",
        "",
        "For a flip-flop or clock gate, a second table gives the delay from each CLK edge to the "
        "output (Q, or GCLK of the gate) with the same input slew on CLK and the same load, and the setup "
        f"and hold of the data pin (D, or EN of the gate) with {SLEW_NS * 1000:g} ps slews on both it and CLK. "
        "Setup and hold are taken from the data pin's 50 % crossing to CLK's, and a negative figure "
        "means the data may change after (setup) or before (hold) the edge.",
    ]
    for corner in corners or library.CORNERS:
        setting = library.CORNERS[corner]
        rows, clocked = corner_table(library_path(corner, lib_folder), corner, cells)
        lines += [
            "",
            f"## {corner}",
            "",
            f"Process {setting['process']}, {setting['vdd']:g} V, {setting['temp']:g} C.",
            "",
            "| " + " | ".join(HEADER) + " |",
            "|" + "|".join("---" for _ in HEADER) + "|",
        ]
        lines += ["| " + " | ".join(row) + " |" for row in rows]
        if clocked:
            lines += ["", "| " + " | ".join(CLOCKED_HEADER) + " |",
                      "|" + "|".join("---" for _ in CLOCKED_HEADER) + "|"]
            lines += ["| " + " | ".join(row) + " |" for row in clocked]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lib", type=Path, default=LIB, help="folder of the Liberty files")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    try:
        body = text(args.lib)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(body)
    print(f"wrote {shown(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
