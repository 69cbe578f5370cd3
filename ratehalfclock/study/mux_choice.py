"""Pass mux against transmission-gate mux in the parallel-latch DETFF: python -m ratehalfclock.study.mux_choice."""

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ratehalfclock import ROOT, spice
from ratehalfclock.library import CORNERS
from ratehalfclock.study.workload import PATTERN

DECK = ROOT / "benches" / "workload_detff.sp"
DECK_CELL = "rhc_detff_1"
RUN_ROOT = ROOT / "build" / "study" / "mux_choice"
RESULTS = ROOT / "build" / "study" / "mux_choice.json"
WAVEFORM = "workload.txt"


@dataclass(frozen=True)
class Variant:
    name: str
    cell: str
    netlist: Path


VARIANTS = (
    Variant("transmission gate", "rhc_detff_1", ROOT / "cells" / "rhc_detff_1.spice"),
    Variant("pass", "rhc_detff_passmux", ROOT / "benches" / "detff_passmux.spice"),
)
DRIVERS = (ROOT / "cells" / "rhc_buf_1.spice", ROOT / "cells" / "rhc_buf_4.spice")

# Workload timing of the deck. The ideal clock's edges lie at 10 ns + 10 ns * k, the first a rise,
# and one edge follows the last bit. A buffered CLK edge outside EDGE_LAG_NS of these fails the run.
FIRST_EDGE_NS = 10.0
BIT_NS = 10.0
BITS = 2 * len(PATTERN)
EDGE_LAG_NS = 1.0

# Quiet window before each edge, in ns from the ideal edge. D moved 5 ns earlier, and the
# buffered CLK has not moved yet.
QUIET_NS = (-2.0, -0.2)

# A copy of the output inverter on its own supply, driven by the mux level, shows how much of
# the quiet current the half-on output stage draws.
OUTPUT_DEVICES = {"XMN11": ("q_copy mux_copy 0 0", "sky130_fd_pr__nfet_g5v0d10v5"),
                  "XMP11": ("q_copy mux_copy vcopy vcopy", "sky130_fd_pr__pfet_g5v0d10v5")}


class StudyError(RuntimeError):
    pass


def circuit(deck=DECK, cell=DECK_CELL):
    """The workload deck's circuit with cell as the device under test, and its tran line."""
    deck = Path(deck)
    if not deck.is_file():
        raise StudyError(f"{deck}: no such file")
    lines = deck.read_text().splitlines()
    try:
        control = next(i for i, line in enumerate(lines) if line.strip().lower() == ".control")
    except StopIteration:
        raise StudyError(f"{deck}: no .control block") from None
    body, found = [], 0
    for line in lines[1:control]:
        words = line.split()
        if words and words[0].lower() == "xdut":
            if words[-1] != DECK_CELL:
                raise StudyError(f"{deck}: xdut is {words[-1]}, not {DECK_CELL}")
            line = " ".join(words[:-1] + [cell])
            found += 1
        body.append(line)
    if found != 1:
        raise StudyError(f"{deck}: {found} xdut lines, expected 1")
    trans = [line.strip() for line in lines[control:] if line.split()[:1] == ["tran"]]
    if len(trans) != 1:
        raise StudyError(f"{deck}: {len(trans)} tran lines in .control, expected 1")
    return body, trans[0]


def output_stage(netlist):
    """The copy of the output inverter, sized as XMN11 and XMP11 of the netlist."""
    lines = ["vcopy vcopy 0 {vdd}", "bcopy mux_copy 0 v=v(xdut.mux)"]
    found = {line.split()[0]: line.split() for line in Path(netlist).read_text().splitlines()
             if line.split()[:1] and line.split()[0] in OUTPUT_DEVICES}
    for name, (nodes, model) in OUTPUT_DEVICES.items():
        words = found.get(name)
        if not words or len(words) < 7 or words[1:3] != ["Q", "mux"] or words[5] != model:
            raise StudyError(f"{netlist}: no {name} from mux to Q with {model}")
        lines.append(f"xcopy{name[2].lower()} {nodes} {model} {' '.join(words[6:])}")
    return lines


def stop_ns(tran):
    words = tran.split()
    found = re.fullmatch(r"([0-9.]+)n", words[2]) if len(words) > 2 else None
    if not found:
        raise StudyError(f"cannot read the stop time of {tran!r}")
    return float(found.group(1))


def bit(k):
    return int(PATTERN[k % len(PATTERN)])


def edge_ns(k):
    return FIRST_EDGE_NS + BIT_NS * k


def sense(k):
    return "rise" if k % 2 == 0 else "fall"


def measures(vdd):
    """meas lines and result names: per edge the CLK crossing, D, quiet current and mux level,
    and clock-to-Q where Q must move (from the power-up low before edge 0)."""
    half = f"{vdd / 2:.9g}"
    commands, results = [], {}

    def add(name, line):
        commands.append(f"meas tran {name} {line}")
        results[name] = name

    previous = 0
    for k in range(BITS + 1):
        at = edge_ns(k)
        look = f"td={at - EDGE_LAG_NS:.9g}n"
        word = sense(k).upper()
        add(f"clk_{k}", f"when v(clk)={half} {word}=1 {look}")
        start, end = (f"{at + offset:.9g}n" for offset in QUIET_NS)
        add(f"ist_{k}", f"avg i(vdut) from={start} to={end}")
        add(f"icopy_{k}", f"avg i(vcopy) from={start} to={end}")
        add(f"mux_{k}", f"avg v(xdut.mux) from={start} to={end}")
        if k == BITS:
            break
        add(f"d_{k}", f"find v(d) at={at:.9g}n")
        if bit(k) != previous:
            q_word = "RISE" if bit(k) else "FALL"
            add(f"tcq_{k}", f"trig v(clk) val={half} {word}=1 {look} targ v(q) val={half} {q_word}=1 {look}")
        previous = bit(k)
    return commands, results


def job(variant, corner, deck=DECK):
    setting = CORNERS[corner]
    lines, tran = circuit(deck, variant.cell)
    if stop_ns(tran) <= edge_ns(BITS):
        raise StudyError(f"{deck}: the run stops before the edge after the last bit")
    body = [spice.models(setting["process"]), f".temp {setting['temp']}",
            f".param vdd={spice.number(setting['vdd'])}",
            *(f'.include "{path}"' for path in (*DRIVERS, variant.netlist)),
            *lines, *output_stage(variant.netlist)]
    commands, results = measures(setting["vdd"])
    commands += ["set wr_singlescale", "set wr_vecnames", f"wrdata {WAVEFORM} v(clk) v(d) v(q) i(vdut)"]
    point = spice.Point("workload", f"{variant.name} mux on the workload", {}, tran, commands, results)
    return spice.Job(variant.cell, corner, "mux_choice", body, [point])


def figures(values, vdd, where):
    """Largest quiet current and largest clock-to-Q of each CLK edge from one run's measures."""
    for k in range(BITS + 1):
        lag = values[f"clk_{k}"] * 1e9 - edge_ns(k)
        if not 0 <= lag <= EDGE_LAG_NS:
            raise StudyError(f"{where}: CLK edge {k} comes {lag:.3f} ns after the ideal edge, "
                             f"outside 0 to {EDGE_LAG_NS} ns")
    for k in range(BITS):
        level = int(values[f"d_{k}"] > vdd / 2)
        if level != bit(k):
            raise StudyError(f"{where}: D is {level} at edge {k}, the pattern's bit is {bit(k)}")

    # supply current flows into the source's positive node, so the cell draws -i(vdut)
    quiet = [-values[f"ist_{k}"] for k in range(BITS + 1)]
    worst = max(range(BITS + 1), key=lambda k: quiet[k])
    if quiet[worst] <= 0:
        raise StudyError(f"{where}: the cell draws no current before any edge")

    tcq = {}
    for k in range(BITS):
        name = f"tcq_{k}"
        if name in values:
            tcq[sense(k)] = max(tcq.get(sense(k), values[name]), values[name])
    missing = [edge for edge in ("rise", "fall") if edge not in tcq]
    if missing:
        raise StudyError(f"{where}: Q never moves after a CLK {' or '.join(missing)}")

    return {
        "static_ua": quiet[worst] * 1e6,
        "static_edge": worst,
        "mux_v": values[f"mux_{worst}"],
        "output_stage_ua": -values[f"icopy_{worst}"] * 1e6,
        "tcq_rise_edge_ns": tcq["rise"] * 1e9,
        "tcq_fall_edge_ns": tcq["fall"] * 1e9,
        "quiet_ua": [round(value * 1e6, 6) for value in quiet],
    }


def run(corners, workers, run_root=RUN_ROOT, deck=DECK):
    jobs = {(variant.name, corner): job(variant, corner, deck) for corner in corners for variant in VARIANTS}
    values = spice.run_all(list(jobs.values()), workers=workers, run_root=run_root)
    return {key: figures(values[item.key]["workload"], CORNERS[key[1]]["vdd"], item.label)
            for key, item in jobs.items()}


def table(found):
    lines = ["| corner | mux | static current (uA) | before edge | mux level (V) | output stage alone (uA) "
             "| clock-to-Q, CLK rise (ns) | clock-to-Q, CLK fall (ns) |",
             "|---|---|---|---|---|---|---|---|"]
    for (variant, corner), row in found.items():
        lines.append(f"| {corner} | {variant} | {row['static_ua']:.3g} | {row['static_edge']} "
                     f"| {row['mux_v']:.3f} | {row['output_stage_ua']:.3g} "
                     f"| {row['tcq_rise_edge_ns']:.3f} | {row['tcq_fall_edge_ns']:.3f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ratehalfclock.study.mux_choice",
        description="Runs the workload on rhc_detff_1 and on its pass-mux copy (schematics) and prints "
                    "the largest quiet supply current and clock-to-Q of each.")
    parser.add_argument("--corners", nargs="+", default=["ss_100C_3v00"], choices=list(CORNERS))
    parser.add_argument("-j", "--jobs", type=int, default=2, help="ngspice workers")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("-j must be at least 1")

    try:
        found = run(args.corners, args.jobs)
    except (StudyError, spice.SpiceError) as err:
        print(f"mux choice: {err}", file=sys.stderr)
        return 1
    RESULTS.parent.mkdir(parents=True, exist_ok=True)
    RESULTS.write_text(json.dumps([{"mux": variant, "corner": corner, **row}
                                   for (variant, corner), row in found.items()], indent=1) + "\n")
    print(table(found))
    print(f"runs in {RUN_ROOT.relative_to(ROOT)}, figures in {RESULTS.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
