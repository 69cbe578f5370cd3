"""python -m ratehalfclock.study [-j N] [--cells ...] [--gates ...] [--corners ...] [--schematic] [--lib FOLDER]"""

import argparse
import json
import subprocess
import sys
import time
from pathlib import Path

from ratehalfclock import ROOT, shown, spice
from ratehalfclock.library import CORNERS, LIBRARY
from ratehalfclock.liberty_reader import LIB, SENSES, LibertyError, library_path, read_library
from ratehalfclock.study import StudyError, bench, estimate, gate, lookup, netlist, report
from ratehalfclock.study.bench import CASES, CLOCK_BUFFER, DATA_BUFFER, Circuit, Clocking
from ratehalfclock.study.estimate import ENERGY_LIMIT, PIN_LIMIT, SLEW_LIMIT, TIMING_LIMIT, Check
from ratehalfclock.study.workload import LOAD_FF, WorkloadError, largest_tcq

OUT = ROOT / "build" / "study"
RUN_ROOT = OUT / "run"
EXTRACTED = ROOT / "build" / "extracted"
SCHEMATICS = ROOT / "cells"
WORKERS = 4


def flipflops():
    return [name for name, info in LIBRARY.items() if is_flipflop(info)]


def is_flipflop(info):
    """A flip-flop stores its data pin. A clock gate's next state reads its own stored bit."""
    return info.kind == "flipflop" and info.storage.next_state.strip() in info.storage.data


def circuits(cells, schematic):
    """Each cell's Circuit, with its netlist and the drivers' netlists read; a missing one fails."""
    folder = SCHEMATICS if schematic else EXTRACTED
    found = {}
    for cell in cells:
        info = LIBRARY.get(cell)
        if info is None or not is_flipflop(info):
            raise StudyError(f"{cell} is not a flip-flop of the library")
        paths = {name: folder / f"{name}.spice" for name in (cell, CLOCK_BUFFER, DATA_BUFFER)}
        subcircuits = {name: netlist.read(path, name) for name, path in paths.items()}
        circuit = Circuit(info, paths, subcircuits)
        circuit.probes()
        found[cell] = circuit
    return found


def gate_circuits(gates, schematic):
    """Each gate's GateCircuit, with the netlists of the gate, its drivers and its load read."""
    folder = SCHEMATICS if schematic else EXTRACTED
    found = {}
    for cell in gates:
        if cell not in gate.GATES:
            raise StudyError(f"{cell} is not a clock gate of the study")
        names = (cell, CLOCK_BUFFER, DATA_BUFFER, gate.LOAD_CELL)
        paths = {name: folder / f"{name}.spice" for name in names}
        subcircuits = {name: netlist.read(path, name) for name, path in paths.items()}
        circuit = gate.GateCircuit(cell, paths, subcircuits)
        circuit.probes()
        found[cell] = circuit
    return found


def corner_figures(circuit, corner, waveforms, library):
    """Every figure of one cell at one corner from its three waveforms and its Liberty."""
    vdd = CORNERS[corner]["vdd"]
    info = circuit.info
    clocking = Clocking(info.storage.edges)
    pins = circuit.pins()
    cell = library.cell(circuit.cell)
    buffer = library.cell(CLOCK_BUFFER)
    driver = library.cell(DATA_BUFFER)
    probes = circuit.probes()

    # clock energy and pin charge, D held
    held = {level: bench.held_figures(waveforms[f"held_{level}"], clocking, vdd, level, probes) for level in (0, 1)}
    clock_energy = {level: bench.per_bit(found["energy_buffer"] + found["energy_cells"])
                    for level, found in held.items()}
    buffer_share = {level: bench.per_bit(found["energy_buffer"]) for level, found in held.items()}

    capacitance = {}
    for name, sub in circuit.subcircuits.items():
        for net, farads in netlist.net_capacitance(sub, vdd).items():
            capacitance[(name, net)] = farads
    bits = len(info.storage.edges)
    hand = {level: estimate.hand_clock_energy(capacitance, found["rates"], vdd, bits)
            for level, found in held.items()}

    # the buffer charges its own nets and the CLK pin net of every copy
    driven = {key for key in capacitance if key[0] == CLOCK_BUFFER} | {(circuit.cell, pins[1])}
    buffer_hand = {level: estimate.hand_clock_energy(capacitance, found["rates"], vdd, bits, driven)
                   for level, found in held.items()}

    # the pattern
    try:
        window = largest_tcq(library.path, circuit.cell, info.storage.edges, LOAD_FF)
    except WorkloadError as err:
        raise StudyError(str(err)) from None
    run = bench.pattern_figures(waveforms["pattern"], clocking, vdd, window, circuit.written())
    load = bench.load_energy(run["q_rises"], vdd)
    drive = bench.per_bit(run["energy_drivers"])
    writes = sum(run["writes"].values())
    drive_hand = estimate.hand_drive_energy(cell, driver, pins[0], vdd, run["data_edges"], writes, bench.WINDOW_BITS)
    total = bench.per_bit(run["energy_buffer"] + run["energy_cells"] + run["energy_drivers"] - load)
    clock_slew = {sense: value * 1e9 for sense, value in run["clock_slew"].items()}
    data_slew = {sense: value * 1e9 for sense, value in run["data_slew"].items()}
    liberty_total = estimate.liberty_bit_energy(cell, buffer, pins, clocking, clock_slew, data_slew, vdd)
    liberty_total += sum(drive_hand.values())

    # timing from the Liberty
    timing = lookup.timing(cell, pins, info.storage.edges, clock_slew, data_slew, LOAD_FF / 1000)
    liberty_pin = {sense: value * 1e-12 for sense, value in cell.capacitance(pins[1]).items()}
    pin = {level: found["pin_capacitance"] for level, found in held.items()}
    tree = {sense: bench.COPIES * value * 1e12 for sense, value in liberty_pin.items()}
    liberty_slew = {sense: buffer.transition("X", "A", estimate.SOURCE_SLEW_NS, tree[sense])[sense]
                    for sense in SENSES}

    checks = {f"clock_energy_{level}": Check(f"{circuit.cell} {corner} clock energy, D = {level}, against C V^2",
                                             clock_energy[level], hand[level], ENERGY_LIMIT) for level in (0, 1)}
    checks |= {f"buffer_{level}": Check(f"{circuit.cell} {corner} buffer energy, D = {level}, against C V^2",
                                        buffer_share[level], buffer_hand[level], ENERGY_LIMIT) for level in (0, 1)}
    larger = bench.larger_capacitance(pin)
    for sense in SENSES:
        checks[f"pin_{sense}"] = Check(f"{circuit.cell} {corner} CLK {sense} capacitance against the Liberty",
                                       larger[sense], liberty_pin[sense], PIN_LIMIT)
        checks[f"slew_{sense}"] = Check(f"{circuit.cell} {corner} CLK {sense} slew against the Liberty's "
                                        f"{CLOCK_BUFFER}", clock_slew[sense], liberty_slew[sense], SLEW_LIMIT)
    checks["drive_energy"] = Check(f"{circuit.cell} {corner} D drive energy against C V^2 of the D pin and "
                                   f"{DATA_BUFFER}'s own energy", drive, sum(drive_hand.values()), ENERGY_LIMIT)
    checks["total_energy"] = Check(f"{circuit.cell} {corner} total energy against the Liberty's energies",
                                   total, liberty_total, ENERGY_LIMIT)
    measured_tcq = {key: value * 1e9 for key, value in run["clock_to_q"].items()}
    for edge in info.storage.edges:
        for sense in SENSES:
            if (edge, sense) not in measured_tcq:
                raise StudyError(f"{circuit.cell} {corner}: Q never {sense}s at a CLK {edge} in the window")
            checks[f"tcq_{edge}_{sense}"] = Check(
                f"{circuit.cell} {corner} clock-to-Q, CLK {edge}, Q {sense}, against the Liberty",
                measured_tcq[(edge, sense)], timing[edge]["tcq"][sense], TIMING_LIMIT)

    entry = report.Entry(circuit.cell, (clock_energy[0] + clock_energy[1]) / 2, cell.area(),
                         lookup.worst_clock_to_q(timing), lookup.data_to_output(timing))
    return {"entry": entry, "clock_energy": clock_energy, "buffer_share": buffer_share, "hand": hand,
            "buffer_hand": buffer_hand, "pin_capacitance": pin, "liberty_capacitance": liberty_pin,
            "liberty_slew": liberty_slew,
            "total_energy": total, "load_share": bench.per_bit(load), "liberty_total": liberty_total,
            "drive_energy": drive, "drive_hand": drive_hand, "data_edges": run["data_edges"],
            "writes": run["writes"],
            "data_capacitance": {sense: value * 1e-12 for sense, value in cell.capacitance(pins[0]).items()},
            "clock_slew": clock_slew, "data_slew": data_slew, "timing": timing, "measured_tcq": measured_tcq,
            "checks": checks}


def run(cells, corners, workers, schematic=False, lib_folder=LIB, run_root=RUN_ROOT, gates=()):
    """Flip-flop figures {(cell, corner): figures}, and the gates' alike."""
    found = circuits(cells, schematic)
    found_gates = gate_circuits(gates, schematic)
    try:
        libraries = {corner: read_library(library_path(corner, lib_folder), corner) for corner in corners}
        for corner, library in libraries.items():
            for cell in [*cells, *gates, CLOCK_BUFFER, *([DATA_BUFFER] if cells else []),
                         *([gate.LOAD_CELL] if gates else [])]:
                library.cell(cell)
    except LibertyError as err:
        raise StudyError(str(err)) from None

    jobs = {(cell, corner, case): circuit.job(corner, case)
            for cell, circuit in found.items() for corner in corners for case in CASES}
    gate_jobs = {}
    for cell, circuit in found_gates.items():
        for corner in corners:
            lumped = gate.lumped_pf(libraries[corner])
            for load in gate.LOADS:
                for phase in gate.PHASES:
                    gate_jobs[(cell, corner, load, phase)] = circuit.job(corner, phase,
                                                                         lumped if load == "lumped" else None)
    # the gate's runs are the longest, so they start first
    spice.run_all([*gate_jobs.values(), *jobs.values()], workers=workers, run_root=run_root)

    results = {}
    for cell, circuit in found.items():
        for corner in corners:
            waveforms = {case: Path(run_root) / jobs[(cell, corner, case)].key / bench.WAVEFORM for case in CASES}
            results[(cell, corner)] = corner_figures(circuit, corner, waveforms, libraries[corner])
    gate_results = {}
    for cell, circuit in found_gates.items():
        for corner in corners:
            waveforms = {(load, phase): Path(run_root) / gate_jobs[(cell, corner, load, phase)].key / gate.WAVEFORM
                         for load in gate.LOADS for phase in gate.PHASES}
            gate_results[(cell, corner)] = gate.corner_figures(circuit, corner, waveforms, libraries[corner])
    return results, gate_results


def revision():
    """The commit and whether the tree differs from it; git that cannot answer fails the report."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as err:
        raise StudyError(f"git cannot name the commit: {err}") from None
    return commit, bool(status.strip())


def checks_record(checks):
    return {name: {"measured": check.measured, "reference": check.reference, "ratio": check.ratio,
                   "limit": check.limit, "passed": check.passed}
            for name, check in checks.items()}


def gate_record(gate_results):
    """The gates' figures: times in ns, energies in fJ per CLK cycle, capacitances in fF."""
    rows = []
    for (cell, corner), found in gate_results.items():
        rows.append({
            "gate": cell, "corner": corner,
            "delta_ns": found["delays"], "liberty_delta_ns": found["liberty_deltas"],
            "lumped_delta_ns": found["lumped_delays"],
            "delta_limits": {name: {"limit": limit, "nearest": nearest}
                             for name, (limit, nearest) in found["delta_limits"].items()},
            "spread_ns": found["entry"].spread, "clock_slew_ns": found["clock_slew"],
            "load_ff": found["load"] * 1e15, "liberty_load_ff": found["liberty_load"] * 1e15,
            "energy_gated_fj": found["energy_gated"] * 1e15, "gated_hand_fj": found["gated_hand"] * 1e15,
            "energy_ungated_fj": {mode: value * 1e15 for mode, value in found["energy_ungated"].items()},
            "ungated_hand_fj": {mode: value * 1e15 for mode, value in found["ungated_hand"].items()},
            "load_share_fj": {mode: value * 1e15 for mode, value in found["load_share"].items()},
            "latency_ns": found["latency"], "latency_hand_ns": found["latency_hand"],
            "area_um2": found["entry"].area,
            "checks": checks_record(found["checks"]),
        })
    return rows


def record(results, gate_results=None):
    """The figures as JSON: energies in fJ per bit, capacitances in fF, times in ns; then the gates'."""
    rows = []
    for (cell, corner), found in results.items():
        rows.append({
            "cell": cell, "corner": corner,
            "clock_energy_fj": {str(level): value * 1e15 for level, value in found["clock_energy"].items()},
            "clock_energy_mean_fj": found["entry"].clock_energy * 1e15,
            "buffer_share_fj": {str(level): value * 1e15 for level, value in found["buffer_share"].items()},
            "hand_fj": {str(level): value * 1e15 for level, value in found["hand"].items()},
            "buffer_hand_fj": {str(level): value * 1e15 for level, value in found["buffer_hand"].items()},
            "liberty_clock_slew_ns": found["liberty_slew"],
            "pin_capacitance_ff": {str(level): {sense: value * 1e15 for sense, value in pins.items()}
                                   for level, pins in found["pin_capacitance"].items()},
            "liberty_capacitance_ff": {sense: value * 1e15 for sense, value in found["liberty_capacitance"].items()},
            "total_energy_fj": found["total_energy"] * 1e15, "total_includes_d_drive": True,
            "load_share_fj": found["load_share"] * 1e15, "liberty_total_fj": found["liberty_total"] * 1e15,
            "d_drive_energy_fj": found["drive_energy"] * 1e15,
            "d_drive_hand_fj": {share: value * 1e15 for share, value in found["drive_hand"].items()},
            "d_edges": found["data_edges"],
            "d_writes": {net: count for (_, net), count in found["writes"].items()},
            "d_liberty_capacitance_ff": {sense: value * 1e15 for sense, value in found["data_capacitance"].items()},
            "clock_slew_ns": found["clock_slew"], "data_slew_ns": found["data_slew"], "timing_ns": found["timing"],
            "measured_clock_to_q_ns": {f"{edge} {sense}": value
                                       for (edge, sense), value in found["measured_tcq"].items()},
            "area_um2": found["entry"].area, "clock_to_q_ns": found["entry"].clock_to_q,
            "d_to_q_ns": found["entry"].data_to_output,
            "checks": checks_record(found["checks"]),
        })
    rows += gate_record(gate_results or {})
    return json.dumps(rows, indent=1) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ratehalfclock.study",
        description="Runs the clock bench of every flip-flop and the gate bench of every clock gate at both "
                    "corners and writes build/study/study.md, study.json and clock_energy.svg.")
    parser.add_argument("-j", "--jobs", type=int, default=WORKERS, help="ngspice workers")
    parser.add_argument("--cells", nargs="+", default=[],
                        help="flip-flops (default, with no --gates: every flip-flop of the library)")
    parser.add_argument("--gates", nargs="+", default=[],
                        help="clock gates (default, with no --cells: every gate of the study)")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--schematic", action="store_true", help="simulate cells/NAME.spice, not the extraction")
    parser.add_argument("--lib", type=Path, default=LIB, help="folder of the Liberty files")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("-j must be at least 1")

    began = time.monotonic()
    command = "python -m ratehalfclock.study " + " ".join(argv if argv is not None else sys.argv[1:])
    targets = [OUT / name for name in ("study.md", "study.json", "clock_energy.svg")]
    for target in targets:
        target.unlink(missing_ok=True)
    cells, gates = args.cells, args.gates
    if not cells and not gates:
        cells, gates = flipflops(), list(gate.GATES)
    try:
        results, gate_results = run(cells, args.corners, args.jobs, args.schematic, args.lib, RUN_ROOT, gates)
        checks = [check for found in [*results.values(), *gate_results.values()] for check in found["checks"].values()]
        failed = [check for check in checks if not check.passed]
        commit, dirty = revision()
    except (StudyError, LibertyError, spice.SpiceError) as err:
        print(f"study: {err}", file=sys.stderr)
        return 1

    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "study.json").write_text(record(results, gate_results))
    for check in checks:
        print(f"{'pass' if check.passed else 'FAIL'}  {check.name}: ratio {check.ratio:.3f}, limit {check.limit:g}")
    if failed:
        print(f"study: {len(failed)} checks failed; figures in {shown(OUT / 'study.json')}, no report",
              file=sys.stderr)
        return 1
    (OUT / "study.md").write_text(report.markdown(results, command.strip(), commit, dirty, args.schematic,
                                                  gate_results))
    if results:
        (OUT / "clock_energy.svg").write_text(report.chart(results))
    written = [target for target in targets if target.exists()]
    print(f"wrote {', '.join(shown(target) for target in written)} in {time.monotonic() - began:.0f} s "
          f"with {args.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
