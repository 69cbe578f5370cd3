"""OpenSTA runs on the routed proof block: the checker's dumps, the reference and the tightest-condition run."""

import argparse
import json
import sys
import time

from ratehalfclock import ROOT, library, shown

BLOCK = ROOT / "build" / "block" / "results" / "rhc" / "rhc_block" / "base"
PROOF = ROOT / "build" / "proof"


class ProofError(RuntimeError):
    pass


def command(argv, description, name, work, summary, modes=None):
    """The command line of one OpenSTA step: work(args) gives (data, notes); the data goes to
    build/proof/NAME_CORNER_(MODE or DUTY).json, and summary(data) ends the printed lines."""
    parser = argparse.ArgumentParser(description=description)
    if modes:
        parser.add_argument("--mode", required=True, choices=modes)
    parser.add_argument("--corner", required=True, choices=sorted(library.CORNERS))
    parser.add_argument("--duty", type=float, default=0.5, help="CLK high time over period (default 0.5)")
    parser.add_argument("--block", default=BLOCK, help="folder of the routed block (default: the flow's results)")
    parser.add_argument("--liberty", help="Liberty file (default: build/lib of the corner)")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        data, notes = work(args)
    except ProofError as err:
        print(f"{name}: {err}", file=sys.stderr)
        return 1
    PROOF.mkdir(parents=True, exist_ok=True)
    path = PROOF / f"{name}_{args.corner}_{args.mode if modes else f'{args.duty:g}'}.json"
    path.write_text(json.dumps(data, indent=1) + "\n")
    for line in notes:
        print(line)
    print(f"wrote {shown(path)}: {summary(data)}, {time.monotonic() - started:.1f} s")
    return 0
