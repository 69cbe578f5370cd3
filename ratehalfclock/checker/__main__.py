"""Dual-edge slack of the proof block from its OpenSTA dumps: python -m ratehalfclock.checker."""

import argparse
import json
import re
import sys
from itertools import product
from pathlib import Path

from ratehalfclock import shown
from ratehalfclock.checker import CheckerError, inputs, model
from ratehalfclock.checker.dump import PROOF


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def label(condition):
    return f"{''.join(condition.modes)} {condition.launch}>{condition.capture} Q {condition.q} D {condition.d}"


def report(design, corner, duty):
    """Slack per pair, its binding condition, the least in each run of gate modes, and the gain."""
    # run labels give each gate's mode in natural name order (gate_a, gate_b, as the reference names them)
    names = sorted(design.gates, key=natural)
    runs = {"".join(modes): dict(zip(names, modes))
            for modes in product(*(design.gates[name].modes for name in names))}
    checked = model.check(design)
    tight = {(entry.launch, entry.capture): entry for entry in model.tightest(design)}
    gains = model.gains(checked, tight.values())
    pairs = []
    for pair in checked:
        entry = {"from": pair.launch, "to": pair.capture}
        for test in ("setup", "hold"):
            worst = getattr(pair, test)
            entry[f"{test}_ns"] = worst.slack
            entry[f"{test}_binds"] = label(worst)
            entry[f"{test}_by_run_ns"] = {run: pair.least(test, modes).slack for run, modes in runs.items()}
            entry[f"{test}_tightest_ns"] = getattr(tight[pair.launch, pair.capture], test)
            entry[f"{test}_gain_ns"] = gains[pair.launch, pair.capture][test]
        pairs.append(entry)
    return {"corner": corner, "duty": duty, "period_ns": design.clock.period, "high_ns": design.clock.high,
            "gates": names, "runs": list(runs), "uncertainty_ns": model.uncertainty(design),
            "distortion_ns": {name: design.gates[name].distortion for name in names}, "pairs": pairs}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--duty", type=float, required=True, help="CLK high time over the period")
    parser.add_argument("--liberty", type=Path, help="Liberty file (default: build/lib of the corner)")
    parser.add_argument("--folder", type=Path, default=PROOF, help="where the dumps are and the result goes")
    args = parser.parse_args(argv)
    try:
        design = inputs.load(args.corner, args.duty, args.liberty, args.folder)
        result = report(design, args.corner, args.duty)
    except CheckerError as err:
        print(f"checker: {err}", file=sys.stderr)
        return 1
    path = args.folder / f"checker_{args.corner}_{args.duty:g}.json"
    path.write_text(json.dumps(result, indent=1) + "\n")
    for entry in result["pairs"]:
        print(f"{entry['from']:>10} > {entry['to']:<10} setup {entry['setup_ns']:8.4f} ({entry['setup_binds']})"
              f"  hold {entry['hold_ns']:8.4f} ({entry['hold_binds']})")
    print(f"wrote {shown(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
