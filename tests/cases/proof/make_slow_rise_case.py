"""Writes slow_rise/rhc__tt_025C_3v30.lib: python tests/cases/proof/make_slow_rise_case.py"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
HERE = Path(__file__).resolve().parent
SOURCE = ROOT / "lib" / "rhc__tt_025C_3v30.lib"
SLOWER_NS = 0.1


def slower(text):
    """The gate's falling_edge arc (GCLK rises after a CLK fall in mode C) with every
    rise_transition value SLOWER_NS longer."""
    cell = text.index("cell (rhc_detcg_1)")
    arc = text.index("timing_type : falling_edge;", cell)
    table = re.compile(r"(rise_transition \(\w+\) \{.*?values \()(.*?)(\);)", re.S)
    found = table.search(text, arc)
    if found is None:
        raise SystemExit(f"{SOURCE}: no rise_transition after the gate's falling_edge arc")
    values = re.sub(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", lambda m: f"{float(m.group(0)) + SLOWER_NS:.6g}", found.group(2))
    return text[:found.start(2)] + values + text[found.end(2):]


def main():
    note = ("/* Test input for tests/test_proof.py: lib/rhc__tt_025C_3v30.lib with the rise_transition of\n"
            "   rhc_detcg_1's falling_edge arc 100 ps longer, so that GCLK rises slower in mode C than in\n"
            "   mode F, by tests/cases/proof/make_slow_rise_case.py. */\n")
    (HERE / "slow_rise").mkdir(exist_ok=True)
    (HERE / "slow_rise" / "rhc__tt_025C_3v30.lib").write_text(note + slower(SOURCE.read_text()))


if __name__ == "__main__":
    main()
