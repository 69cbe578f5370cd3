"""Running OpenSTA on the routed block and reading back what it prints."""

import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ratehalfclock import library, shown
from ratehalfclock.liberty_reader import LibertyError, library_path, parse
from ratehalfclock.proof import BLOCK, PROOF, ProofError

PROBE = Path(__file__).with_name("probe.tcl")
DESIGN = "rhc_block"
CLOCK = "CLK"
GATE_CELLS = ("rhc_detcg_1",)
# generated clock edges of a DET gate: F follows CLK, C follows its complement
EDGES = {"F": (1, 2, 3), "C": (2, 3, 4)}
# enough paths for every edge pair of every endpoint; reaching it fails the run
PATH_COUNT = 10000
SENSE = {"^": "rise", "v": "fall"}
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


# inputs
@dataclass(frozen=True)
class Design:
    corner: str
    liberty: Path
    netlist: Path
    spef: Path
    period_ns: float
    high_ns: float


def clock_period(sdc):
    """The period of CLK in the flow's SDC."""
    text = Path(sdc).read_text()
    found = re.findall(rf"^\s*create_clock\b[^\n]*-period\s+({NUMBER})[^\n]*get_ports\s+\{{?{CLOCK}\}}?",
                       text, re.M)
    if len(found) != 1:
        raise ProofError(f"{shown(sdc)}: expected one create_clock on port {CLOCK}, found {len(found)}")
    period = float(found[0])
    if not period > 0:
        raise ProofError(f"{shown(sdc)}: CLK period {period} is not positive")
    return period


def design(corner, duty, block=BLOCK, liberty=None):
    if corner not in library.CORNERS:
        raise ProofError(f"unknown corner {corner}: use one of {', '.join(library.CORNERS)}")
    if not 0 < duty < 1:
        raise ProofError(f"duty {duty} must lie between 0 and 1")
    block = Path(block).resolve()
    liberty = Path(liberty).resolve() if liberty else library_path(corner)
    files = {"netlist": block / "6_final.v", "spef": block / "6_final.spef", "sdc": block / "6_final.sdc",
             "liberty": liberty}
    for path in files.values():
        if not path.is_file():
            raise ProofError(f"{shown(path)}: no such file")
    period = clock_period(files["sdc"])
    return Design(corner, liberty, files["netlist"], files["spef"], period, round(duty * period, 9))


@dataclass(frozen=True)
class Sequential:
    cell: str
    gate: bool
    clock_pin: str
    data_pin: str
    output_pin: str
    dual_edge: bool


def sequential_cells(path):
    """Every cell of the library with an ff group, with its clock, data and output pins."""
    try:
        top = parse(Path(path).read_text(), shown(path))
    except (OSError, UnicodeDecodeError) as err:
        raise ProofError(f"{shown(path)}: unreadable: {err}") from err
    except LibertyError as err:
        raise ProofError(str(err)) from None
    found = {}
    for cell in top.named("cell"):
        name = cell.args[0]
        ffs = cell.named("ff")
        if not ffs:
            continue
        if len(ffs) != 1:
            raise ProofError(f"{shown(path)}: {name} has {len(ffs)} ff groups")
        ff = ffs[0]
        state = ff.args[0] if ff.args else None
        clock = ff.attributes.get("clocked_on", "")
        if not NAME.fullmatch(clock):
            raise ProofError(f"{shown(path)}: {name} is clocked on {clock!r}, not on a single pin")
        inputs = [n for n in NAME.findall(ff.attributes.get("next_state", "")) if n not in ff.args]
        toggles = state in NAME.findall(ff.attributes.get("next_state", ""))
        outputs = [p.args[0] for p in cell.named("pin") if p.attributes.get("function") == state]
        gate = name in GATE_CELLS
        if toggles and not gate:
            raise ProofError(f"{shown(path)}: {name} toggles like a clock gate but is not a known gate cell")
        if len(inputs) != 1 or len(outputs) != 1:
            raise ProofError(f"{shown(path)}: {name} needs one data pin and one output pin, "
                             f"has {inputs} and {outputs}")
        found[name] = Sequential(name, gate, clock, inputs[0], outputs[0], "clocked_on_also" in ff.attributes)
    if not found:
        raise ProofError(f"{shown(path)}: no sequential cell")
    return found


# runs
def tcl_word(value):
    text = str(value)
    if any(c in text for c in "{}\\\n"):
        raise ProofError(f"cannot pass {text!r} to Tcl")
    return "{" + text + "}"


def tcl_list(items):
    return "{" + " ".join(tcl_list(i) if isinstance(i, (list, tuple)) else tcl_word(i) for i in items) + "}"


def settings_text(values):
    lines = []
    for key, value in values.items():
        word = tcl_list(value) if isinstance(value, (list, tuple)) else tcl_word(value)
        lines.append(f"set rhc({key}) {word}")
    return "\n".join(lines) + "\n"


def base_settings(design, liberty=None):
    return {"liberty": liberty or design.liberty, "netlist": design.netlist, "spef": design.spef,
            "design": DESIGN, "clock": CLOCK, "period": repr(design.period_ns), "high": repr(design.high_ns),
            "survey": 0, "cells": [], "generated": [], "uncertainty": [], "arrival_pins": [], "clock_paths": [],
            "clock_sources": [], "arcs": [], "data_pins": [], "path_count": PATH_COUNT}


@dataclass
class Output:
    records: list
    sections: dict


def parse_output(text, source="OpenSTA"):
    """Records and captured sections of a probe run; any other line fails."""
    records, sections, open_section, done = [], {}, None, False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if open_section is not None:
            if fields == ["rhc", "end"]:
                open_section = None
            else:
                sections[open_section].append(line)
            continue
        if not fields:
            continue
        if fields[0] != "rhc" or len(fields) < 2 or done:
            raise ProofError(f"{source} line {number}: unexpected output: {line.strip()}")
        if fields[1] == "fail":
            raise ProofError(f"{source}: {' '.join(fields[2:])}")
        if fields[1] == "begin":
            if len(fields) != 4:
                raise ProofError(f"{source} line {number}: unreadable section start: {line.strip()}")
            open_section = (fields[2], fields[3])
            if open_section in sections:
                raise ProofError(f"{source} line {number}: section {fields[2]} {fields[3]} given twice")
            sections[open_section] = []
        elif fields[1] == "done":
            done = True
        else:
            records.append(fields[1:])
    if open_section is not None:
        raise ProofError(f"{source}: section {open_section[0]} {open_section[1]} never ends")
    if not done:
        raise ProofError(f"{source}: the probe did not finish")
    return Output(records, {key: "\n".join(lines) for key, lines in sections.items()})


def run(name, settings, folder=PROOF, sta="sta"):
    """One single-threaded OpenSTA run of the probe with these settings; its log is kept in folder/runs."""
    exe = shutil.which(sta)
    if exe is None:
        raise ProofError(f"OpenSTA ({sta}) is not on PATH")
    runs = Path(folder) / "runs"
    runs.mkdir(parents=True, exist_ok=True)
    script = runs / f"{name}.tcl"
    script.write_text(settings_text(settings) + f"source {tcl_word(PROBE)}\n")
    done = subprocess.run([exe, "-threads", "1", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, cwd=runs)
    log = runs / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    source = shown(log)
    if done.stderr.strip():
        raise ProofError(f"{source}: OpenSTA wrote to stderr: {done.stderr.strip().splitlines()[0]}")
    try:
        output = parse_output(done.stdout, source)
    except ProofError as err:
        raise ProofError(f"{err} (OpenSTA exit status {done.returncode})") from None
    if done.returncode != 0:
        raise ProofError(f"{source}: OpenSTA exited with {done.returncode}")
    return output


def survey(design, cells, name, folder=PROOF, sta="sta"):
    """Instance name to cell name, for every instance of a sequential cell."""
    settings = base_settings(design) | {"survey": 1, "cells": sorted(cells)}
    output = run(f"{name}_survey", settings, folder, sta)
    found = {}
    for record in output.records:
        if record[0] != "instance" or len(record) != 3 or record[2] not in cells:
            raise ProofError(f"survey: unreadable record: {' '.join(record)}")
        found[record[1]] = record[2]
    if not found:
        raise ProofError(f"{shown(design.netlist)}: no instance of a sequential cell")
    return found


def check_section(output, where):
    """check_setup for unclocked register pins, clocks on one pin, generated clocks and loops must be quiet."""
    text = output.sections.get(("check", "all"))
    if text is None:
        raise ProofError(f"{where}: the check_setup section is missing")
    if text.strip():
        raise ProofError(f"{where}: OpenSTA check_setup: {text.strip().splitlines()[0]}")


# report parsers
@dataclass(frozen=True)
class Arrival:
    clock: str | None
    edge: str
    transition: str
    early: float
    late: float


ARRIVAL = re.compile(rf"^(?:\((\S+) ([\^v])\) )?r (---|{NUMBER}):(---|{NUMBER}) f (---|{NUMBER}):(---|{NUMBER})$")


def parse_arrival(text, where):
    """report_arrival: one Arrival per clock edge and pin transition that has a value."""
    found = []
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = ARRIVAL.match(line)
        if not match:
            raise ProofError(f"{where}: unreadable arrival line: {line}")
        clock, edge = match.group(1), SENSE.get(match.group(2))
        for transition, (early, late) in (("rise", match.group(3, 4)), ("fall", match.group(5, 6))):
            if (early == "---") != (late == "---"):
                raise ProofError(f"{where}: arrival with one bound missing: {line}")
            if early != "---":
                found.append(Arrival(clock, edge, transition, float(early), float(late)))
    if not found:
        raise ProofError(f"{where}: no arrival")
    return found


def parse_slews(text, where):
    """report_slews of one pin: {"rise": (early, late), "fall": (early, late)}."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    match = re.fullmatch(rf"\S+ \^ ({NUMBER}):({NUMBER}) v ({NUMBER}):({NUMBER})", lines[0]) if len(lines) == 1 \
        else None
    if not match:
        raise ProofError(f"{where}: unreadable slews: {' | '.join(lines) or 'nothing'}")
    values = [float(v) for v in match.groups()]
    return {"rise": (values[0], values[1]), "fall": (values[2], values[3])}


@dataclass(frozen=True)
class Arc:
    from_pin: str
    from_edge: str
    to_pin: str
    to_edge: str
    load_pf: float
    delay_ns: float


ARC = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
LOAD = re.compile(rf"^\|\s+total_output_net_capacitance = ({NUMBER})$")
DELAY = re.compile(rf"^Delay = ({NUMBER})$")


def parse_dcalc(text, where):
    """report_dcalc of a clock-to-output arc set: the load (the delay table's capacitance axis,
    which is the effective capacitance when there are parasitics) and the delay of each arc."""
    arcs, current = [], None

    def close():
        if current is not None:
            if current.get("load") is None or current.get("delay") is None:
                raise ProofError(f"{where}: arc {current['name']} has no load or no delay")
            arcs.append(Arc(*current["pins"], current["load"], current["delay"]))

    for line in text.splitlines():
        line = line.strip()
        match = ARC.match(line)
        if match:
            close()
            pins = (match.group(1), SENSE[match.group(2)], match.group(3), SENSE[match.group(4)])
            current = {"name": line, "pins": pins, "load": None, "delay": None}
            continue
        if current is None:
            continue
        load, delay = LOAD.match(line), DELAY.match(line)
        if load and current["load"] is None:
            current["load"] = float(load.group(1))
        if delay and current["delay"] is None:
            current["delay"] = float(delay.group(1))
    close()
    if not arcs:
        raise ProofError(f"{where}: no timing arc")
    return arcs


@dataclass(frozen=True)
class PathEnd:
    role: str
    start: str
    start_sense: str
    end: str
    end_sense: str
    slack_ns: float
    start_ns: float
    end_ns: float


def parse_paths(records, where):
    """The path records of a run, in ns; fails if the path count limit was reached."""
    paths, counts = [], []
    for record in records:
        if record[0] == "path_count":
            counts.append(record)
            continue
        if record[0] != "path":
            continue
        if len(record) != 9 or record[1] not in ("setup", "hold") or record[3] not in SENSE \
                or record[5] not in SENSE:
            raise ProofError(f"{where}: unreadable path record: {' '.join(record)}")
        try:
            values = [float(v) * 1e9 for v in record[6:]]
        except ValueError:
            raise ProofError(f"{where}: unreadable path record: {' '.join(record)}") from None
        if not all(math.isfinite(v) for v in values):
            raise ProofError(f"{where}: path record without a finite value: {' '.join(record)}")
        paths.append(PathEnd(record[1], record[2], SENSE[record[3]], record[4], SENSE[record[5]], *values))
    if len(counts) != 1 or len(counts[0]) != 2 or not counts[0][1].isdigit():
        raise ProofError(f"{where}: the path count is missing")
    if int(counts[0][1]) >= PATH_COUNT:
        raise ProofError(f"{where}: {counts[0][1]} paths reach the limit of {PATH_COUNT}, so some may be missing")
    return paths


def rounded(value):
    """Times in ns and loads in pF to 1e-6, the resolution of OpenSTA's reports here."""
    return round(value, 6) + 0.0


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


@dataclass(frozen=True)
class Block:
    """The sequential instances of the block: gates and registers with their pins."""
    gates: dict
    registers: dict

    def owner_of_output(self, pin):
        for name, cell in self.registers.items():
            if pin == f"{name}/{cell.output_pin}":
                return name
        return None

    def owner_of_data(self, pin):
        for name, cell in self.registers.items():
            if pin == f"{name}/{cell.data_pin}":
                return name
        return None

    def data_pins(self):
        return [f"{name}/{cell.data_pin}" for name, cell in self.registers.items()]

    def clock_pins(self):
        return [f"{name}/{cell.clock_pin}" for name, cell in self.registers.items()]

    def generated(self, modes):
        """A generated clock on each gate output, named after the gate, in the mode given for it."""
        return [[gate, f"{gate}/{cell.clock_pin}", f"{gate}/{cell.output_pin}", list(EDGES[modes[gate]])]
                for gate, cell in self.gates.items()]


def block_of(design, name, folder=PROOF, sta="sta"):
    cells = sequential_cells(design.liberty)
    instances = survey(design, cells, name, folder, sta)
    ordered = sorted(instances, key=natural)
    gates = {name: cells[instances[name]] for name in ordered if cells[instances[name]].gate}
    registers = {name: cells[instances[name]] for name in ordered if not cells[instances[name]].gate}
    if not registers:
        raise ProofError(f"{shown(design.netlist)}: no register")
    return Block(gates, registers)


def pairs_of(paths, block, where):
    """Path ends grouped by launching and capturing register; paths from ports are left out."""
    grouped = {}
    for path in paths:
        launch, capture = block.owner_of_output(path.start), block.owner_of_data(path.end)
        if capture is None:
            raise ProofError(f"{where}: a path ends on {path.end}, which is not a register data pin")
        if launch is None:
            if "/" in path.start:
                raise ProofError(f"{where}: a path starts on {path.start}, which is not a register output")
            continue
        grouped.setdefault((launch, capture), []).append(path)
    if not grouped:
        raise ProofError(f"{where}: no path joins two registers")
    return grouped
