"""python -m ratehalfclock.char [--cells ...] [--corners ...] [-j N]"""

import argparse
import sys
import time

from ratehalfclock import spice, usable_cores
from ratehalfclock.char import KINDS, NO_LOGIC, bench, characterise, logic, tables
from ratehalfclock.library import CORNERS, LIBRARY, drawn


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ratehalfclock.char",
        description="Characterises every cell with an extracted netlist into build/char/CORNER/NAME.json.")
    parser.add_argument("--cells", nargs="+", help="cells (default: every cell with an extracted netlist)")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), help="corners (default: all)")
    parser.add_argument("-j", "--jobs", type=int, default=usable_cores(), help="ngspice workers")
    args = parser.parse_args(argv)

    unknown = [name for name in args.cells or [] if name not in LIBRARY]
    unknown += [corner for corner in args.corners if corner not in CORNERS]
    if unknown:
        parser.error(f"unknown cells or corners: {' '.join(unknown)}")
    if args.jobs < 1:
        parser.error("-j must be at least 1")

    chosen = []
    for name in args.cells or drawn():
        info = LIBRARY[name]
        if info.kind in NO_LOGIC:
            print(f"{name:16} skipped: a {info.kind} cell has no logic to characterise")
        elif info.kind not in KINDS:
            parser.error(f"{name}: this characteriser has no tables for kind {info.kind!r}")
        else:
            chosen.append(info)
    if not chosen:
        parser.error("no cell to characterise")

    began = time.monotonic()
    try:
        characterise(chosen, args.corners, workers=args.jobs)
    except (spice.SpiceError, tables.CharError, bench.BenchError, logic.FunctionError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1
    print(f"{len(chosen)} cells, {len(args.corners)} corners, {args.jobs} workers, "
          f"{time.monotonic() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
