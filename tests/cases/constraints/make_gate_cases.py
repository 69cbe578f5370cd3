"""Writes gate_clean.lib and gate_swapped.lib: python tests/cases/constraints/make_gate_cases.py [-j N]"""

import argparse
import os
import re
from pathlib import Path

from ratehalfclock import ROOT, liberty
from ratehalfclock.char import characterise
from ratehalfclock.library import LIBRARY

HERE = Path(__file__).resolve().parent
CELL = "rhc_detcg_1"
CORNER = "tt_025C_3v30"
WORK = ROOT / "build" / "dev" / "schem"


def swapped(text):
    """setup_rising with the must-toggle table (EN rising) and the must-hold one (EN falling) swapped."""
    start = text.index("timing_type : setup_rising;")
    end = text.index("timing_type :", start + 1)
    group = text[start:end]
    rise = re.search(r"rise_constraint \(constraint_1\) \{.*?\n        \}", group, re.S)
    fall = re.search(r"fall_constraint \(constraint_1\) \{.*?\n        \}", group, re.S)
    values = [re.search(r"values \(.*?\);", found.group(0), re.S).group(0) for found in (rise, fall)]
    group = (group[:rise.start()] + rise.group(0).replace(values[0], values[1])
             + group[rise.end():fall.start()] + fall.group(0).replace(values[1], values[0]) + group[fall.end():])
    return text[:start] + group + text[end:]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args()

    # the gate on its schematic, at one corner
    characterise([LIBRARY[CELL]], [CORNER], workers=args.jobs, run_root=WORK / "run", out_root=WORK / "char",
                 netlists={CELL: ROOT / "cells" / f"{CELL}.spice"})
    text = liberty.liberty_text(CORNER, WORK / "char", cells={CELL: LIBRARY[CELL]})
    note = ("/* Test input for tests/test_char_constraints.py: the library that ratehalfclock/liberty.py wrote\n"
            f"   for {CELL} alone, characterised on its schematic (cells/{CELL}.spice) at {CORNER},\n"
            "   by tests/cases/constraints/make_gate_cases.py. */\n")
    (HERE / "gate_clean.lib").write_text(note + text)
    note = ("/* Test input for tests/test_char_constraints.py: gate_clean.lib with the rise_constraint and\n"
            "   fall_constraint tables of setup_rising swapped, by tests/cases/constraints/make_gate_cases.py. */\n")
    (HERE / "gate_swapped.lib").write_text(note + swapped(text))


if __name__ == "__main__":
    main()
