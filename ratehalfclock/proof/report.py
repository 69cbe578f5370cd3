"""The proof's report: python -m ratehalfclock.proof.report [--corners ...] [--duties ...]"""

import argparse
import json
import math
import subprocess
import sys
import time
from pathlib import Path

from ratehalfclock import ROOT, shown
from ratehalfclock.library import CORNERS
from ratehalfclock.proof import PROOF, ProofError
from ratehalfclock.study import StudyError
from ratehalfclock.study.__main__ import revision
from ratehalfclock.study.report import table

DUTIES = (0.4, 0.5, 0.6)
TESTS = ("setup", "hold")

# The checker must agree with the least OpenSTA slack of a pair over the runs, and predict the
# gain over the tightest-condition run, within AGREE_NS. A measured gain below -AGREE_NS means
# the tightest run was optimistic for that pair.
AGREE_NS = 0.002
POINTS = (0.5, 0.9)


def load(path, what):
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ProofError(f"{shown(path)}: no such file (run make proof)") from None
    except json.JSONDecodeError as err:
        raise ProofError(f"{shown(path)}: not JSON ({err})") from None
    if not isinstance(data, dict) or not isinstance(data.get("pairs"), list) or not data["pairs"]:
        raise ProofError(f"{shown(path)}: no pairs in the {what}")
    return data


def by_pair(data, path):
    found = {}
    for entry in data["pairs"]:
        try:
            key = (entry["from"], entry["to"])
        except (KeyError, TypeError):
            raise ProofError(f"{shown(path)}: a pair without from and to") from None
        if key in found:
            raise ProofError(f"{shown(path)}: pair {key[0]} > {key[1]} twice")
        found[key] = entry
    return found


def number(entry, key, where):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ProofError(f"{where}: {key} is {value!r}, not a number")
    return float(value)


def compare(corner, duty, folder=PROOF):
    """One row per register pair: the checker's slack, the least reference slack over the runs,
    the tightest run's slack, and the predicted and measured gains, for setup and hold."""
    names = {kind: Path(folder) / f"{kind}_{corner}_{duty:g}.json" for kind in ("checker", "reference", "tightest")}
    checked, reference, tightest = (by_pair(load(path, kind), path) for kind, path in names.items())
    for kind, other in (("reference", reference), ("tightest", tightest)):
        if set(other) != set(checked):
            odd = sorted(set(other) ^ set(checked))
            raise ProofError(f"{corner} {duty:g}: the checker and the {kind} hold other pairs: "
                             + ", ".join(f"{a} > {b}" for a, b in odd[:4]))
    rows = []
    for key in checked:
        where = f"{corner} {duty:g} {key[0]} > {key[1]}"
        row = {"from": key[0], "to": key[1]}
        for test in TESTS:
            runs = reference[key].get(f"{test}_ns")
            if not isinstance(runs, dict) or not runs:
                raise ProofError(f"{where}: the reference has no {test} slack per run")
            least = min(number(runs, run, f"{where} reference {test}") for run in runs)
            mine = number(checked[key], f"{test}_ns", f"{where} checker")
            tight = number(tightest[key], f"{test}_ns", f"{where} tightest")
            predicted = number(checked[key], f"{test}_gain_ns", f"{where} checker")
            row[test] = {"checker": mine, "reference": least, "difference": mine - least, "tightest": tight,
                         "gain": least - tight, "predicted_gain": predicted, "gain_error": predicted - (least - tight)}
        rows.append(row)
    return rows


def misses(rows, limit=AGREE_NS):
    """Every pair and test that misses: the checker against OpenSTA, the predicted gain against the
    measured one, or a measured gain below -limit."""
    found = []
    for row in rows:
        for test in TESTS:
            figures = row[test]
            name = f"{row['from']} > {row['to']} {test}"
            if abs(figures["difference"]) > limit:
                found.append(f"{name}: checker {figures['difference'] * 1000:+.2f} ps from OpenSTA")
            if abs(figures["gain_error"]) > limit:
                found.append(f"{name}: predicted gain {figures['gain_error'] * 1000:+.2f} ps from the measured")
            if figures["gain"] < -limit:
                found.append(f"{name}: measured gain {figures['gain'] * 1000:+.2f} ps")
    return found


def point(values, share):
    """The least value that at least share of the values do not exceed (the cumulative histogram's
    share point)."""
    if not values:
        raise ProofError("no values for a histogram point")
    ordered = sorted(values)
    return ordered[max(0, math.ceil(share * len(ordered)) - 1)]


def same_gate_gains(rows, gates):
    """Setup gains of the pairs whose registers share a gate, by the gate map {register: gate}."""
    return [row["setup"]["gain"] for row in rows if gates.get(row["from"]) == gates.get(row["to"])]


def register_gates(corner, folder=PROOF):
    path = Path(folder) / f"dump_{corner}_F.json"
    data = json.loads(path.read_text()) if path.is_file() else None
    if not data or not isinstance(data.get("registers"), dict):
        raise ProofError(f"{shown(path)}: no registers (run make proof)")
    return {name: entry.get("gate") for name, entry in data["registers"].items()}


def benchmark(corner, duty):
    """Seconds of the checker and of the OpenSTA reference (one run per mode combination), each
    run once here as make proof runs it."""
    timings = {}
    for name, module in (("checker", "ratehalfclock.checker"), ("reference", "ratehalfclock.proof.reference")):
        started = time.monotonic()
        done = subprocess.run([sys.executable, "-m", module, "--corner", corner, "--duty", f"{duty:g}"],
                              cwd=ROOT, capture_output=True, text=True)
        if done.returncode:
            raise ProofError(f"{module} failed: {(done.stderr or done.stdout).strip().splitlines()[-1:]}")
        timings[name] = time.monotonic() - started
    return timings


def chart(series):
    """Cumulative slack histograms, one panel per corner and duty: {title: {view: [slack ns]}}."""
    width, height, pad = 300, 180, 36
    columns = 3
    rows = math.ceil(len(series) / columns)
    colours = {"checker": "#1f77b4", "tightest": "#d62728"}
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{columns * width}" height="{rows * height}" '
             'font-family="sans-serif" font-size="10">']
    for index, (title, views) in enumerate(series.items()):
        left, top = (index % columns) * width, (index // columns) * height
        values = [value for slacks in views.values() for value in slacks]
        low, high = min(values), max(values)
        span = (high - low) or 1.0

        def x(value):
            return left + pad + (value - low) / span * (width - 2 * pad)

        def y(share):
            return top + height - pad - share * (height - 2 * pad)

        parts.append(f'<text x="{left + pad}" y="{top + 14}">{title}</text>')
        parts.append(f'<line x1="{x(low):.1f}" y1="{y(0):.1f}" x2="{x(high):.1f}" y2="{y(0):.1f}" stroke="black"/>')
        parts.append(f'<text x="{x(low):.1f}" y="{y(0) + 12:.1f}">{low:.3f} ns</text>')
        parts.append(f'<text x="{x(high) - 40:.1f}" y="{y(0) + 12:.1f}">{high:.3f} ns</text>')
        for line, (view, slacks) in enumerate(views.items()):
            ordered = sorted(slacks)
            steps = [(x(ordered[0]), y(0))]
            for rank, value in enumerate(ordered, 1):
                steps += [(x(value), y((rank - 1) / len(ordered))), (x(value), y(rank / len(ordered)))]
            path = " ".join(f"{px:.1f},{py:.1f}" for px, py in steps)
            parts.append(f'<polyline points="{path}" fill="none" stroke="{colours[view]}"/>')
            parts.append(f'<text x="{left + pad}" y="{top + 28 + 12 * line}" fill="{colours[view]}">{view}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def markdown(results, timings, corners, duties, commit="", dirty=False):
    lines = ["## The dual-edge checker against OpenSTA", "",
             f"This part was written by `make proof` on commit {commit}."
             + (" The tree had uncommitted changes." if dirty else ""), "",
             "The checker times every register pair of the routed block from two OpenSTA dumps (every gate "
             "in mode F, every gate in mode C) and the Liberty. The reference is OpenSTA itself, once for "
             "each mode combination of the two gates with generated clocks on their outputs, and a pair's "
             f"reference slack is the least over those runs. They must agree within {AGREE_NS * 1000:g} ps. The "
             "tightest-condition run is one conventional OpenSTA run with a single-edge view of the library, "
             "a clock period of the shorter CLK phase, and the gates' Δ spread and the clock tree's duty "
             "distortion as uncertainty. A pair's gain is its reference slack less its tightest-run slack, "
             "and the checker predicts it within the same bar.", "",
             "Corners run: " + ", ".join(corners) + ". Duties run: " + ", ".join(f"{duty:.0%}" for duty in duties)
             + ".", ""]
    header = ["corner", "duty", "pairs", "worst setup difference (ps)", "worst hold difference (ps)",
              "worst gain error (ps)", "least setup gain (ps)", "pairs that miss"]
    body = []
    for (corner, duty), entry in results.items():
        rows = entry["rows"]
        body.append([corner, f"{duty:.0%}", str(len(rows)),
                     f"{max(abs(row['setup']['difference']) for row in rows) * 1000:.2f}",
                     f"{max(abs(row['hold']['difference']) for row in rows) * 1000:.2f}",
                     f"{max(abs(row[test]['gain_error']) for row in rows for test in TESTS) * 1000:.2f}",
                     f"{min(row['setup']['gain'] for row in rows) * 1000:.1f}",
                     str(len({line.split(':')[0] for line in entry['misses']}))])
    lines += table(header, body) + [""]
    lines += ["The 50 % and 90 % points of the cumulative setup slack histogram over the register pairs, in ps, "
              "for the checker and for the tightest-condition run:", ""]
    header = ["corner", "duty", "pairs", "checker 50 %", "tightest 50 %", "checker 90 %", "tightest 90 %",
              "largest same-gate gain"]
    body = []
    for (corner, duty), entry in results.items():
        rows = entry["rows"]
        mine = [row["setup"]["checker"] for row in rows]
        tight = [row["setup"]["tightest"] for row in rows]
        body.append([corner, f"{duty:.0%}", str(len(rows)),
                     *[f"{point(values, share) * 1000:.1f}" for share in POINTS for values in (mine, tight)],
                     f"{max(entry['same_gate'], default=float('nan')) * 1000:.1f}"])
    lines += table(header, body) + [""]
    listed = [f"- {corner} {duty:.0%} {line}" for (corner, duty), entry in results.items() for line in entry["misses"]]
    if listed:
        lines += ["These pairs miss the bar:", "", *listed, ""]
    lines += [f"The checker took {timings['checker']:.2f} s and the OpenSTA reference "
              f"{timings['reference']:.2f} s on the block ({timings['corner']}, duty {timings['duty']:.0%}), "
              f"a ratio of {timings['reference'] / timings['checker']:.2f}. Both times include starting Python "
              "and reading the inputs.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--duties", nargs="+", type=float, default=list(DUTIES))
    parser.add_argument("--folder", type=Path, default=PROOF)
    args = parser.parse_args(argv)
    try:
        results = {}
        for corner in args.corners:
            gates = register_gates(corner, args.folder)
            for duty in args.duties:
                rows = compare(corner, duty, args.folder)
                results[(corner, duty)] = {"rows": rows, "misses": misses(rows),
                                           "same_gate": same_gate_gains(rows, gates)}
        timings = benchmark(args.corners[0], 0.5) | {"corner": args.corners[0], "duty": 0.5}
        commit, dirty = revision()
    except (ProofError, StudyError) as err:
        print(f"proof: {err}", file=sys.stderr)
        return 1
    series = {f"{corner} {duty:.0%}": {"checker": [row["setup"]["checker"] for row in entry["rows"]],
                                        "tightest": [row["setup"]["tightest"] for row in entry["rows"]]}
              for (corner, duty), entry in results.items()}
    (args.folder / "slack_histogram.svg").write_text(chart(series))
    text = markdown(results, timings, args.corners, args.duties, commit, dirty)
    (args.folder / "proof.md").write_text(text)
    (args.folder / "proof.json").write_text(json.dumps(
        [{"corner": corner, "duty": duty, **entry} for (corner, duty), entry in results.items()], indent=1) + "\n")
    print(text)
    missed = sum(len(entry["misses"]) for entry in results.values())
    print(f"wrote {shown(args.folder / 'proof.md')}, proof.json and slack_histogram.svg: "
          f"{missed} misses of the {AGREE_NS * 1000:g} ps bar")

    # the report is written first, so that it lists the pairs that fail the run
    if missed:
        print(f"proof: {missed} {'miss' if missed == 1 else 'misses'} of the {AGREE_NS * 1000:g} ps bar, "
              f"listed in {shown(args.folder / 'proof.md')}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
