"""Writes corners.lib, descending.lib and short.lib from clean.lib: python tests/cases/constraints/make_point_cases.py"""

import re
from pathlib import Path

HERE = Path(__file__).resolve().parent

# (group, table, row, column, shift in ns) of each wrong corner point
CORNER_FAULTS = [("setup_falling", "fall_constraint", 0, 0, -0.010),
                 ("setup_falling", "rise_constraint", 2, 2, 0.010)]


def table_span(text, group, table):
    """Start and end of the table's text inside the timing group labelled group."""
    start = text.index(f"timing_type : {group};")
    end = text.index("timing_type :", start + 1)
    found = re.compile(rf"{table} \(constraint_1\) \{{.*?\n        \}}", re.S).search(text, start, end)
    return found.start(), found.end()


def rows_of(block):
    return [[float(value) for value in row.split(",")]
            for row in re.findall(r'"([^"]*)"', re.search(r"values \(.*?\);", block, re.S).group(0))]


def with_rows(block, rows):
    lines = ", \\\n            ".join('"' + ", ".join(f"{value:g}" for value in row) + '"' for row in rows)
    return re.sub(r"values \(.*?\);", lambda _: f"values ({lines});", block, flags=re.S)


def corners(text):
    """clean.lib with one corner point moved in each table of CORNER_FAULTS."""
    for group, table, row, column, shift in CORNER_FAULTS:
        start, end = table_span(text, group, table)
        rows = rows_of(text[start:end])
        rows[row][column] += shift
        text = text[:start] + with_rows(text[start:end], rows) + text[end:]
    return text


def reindexed(text, order):
    """clean.lib with the data slews of setup_rising rise_constraint and their rows taken by order."""
    start, end = table_span(text, "setup_rising", "rise_constraint")
    block = text[start:end]
    index = re.search(r'index_1 \("([^"]*)"\);', block)
    slews = ", ".join(order(index.group(1).split(", ")))
    block = block[:index.start()] + f'index_1 ("{slews}");' + block[index.end():]
    return text[:start] + with_rows(block, order(rows_of(block))) + text[end:]


def main():
    clean = (HERE / "clean.lib").read_text()
    body = clean[clean.index("*/\n") + 3:]
    note = ("/* Test input for tests/test_char_constraints.py: clean.lib with the smallest point of setup_falling\n"
            "   fall_constraint 10 ps lower and the largest point of setup_falling rise_constraint 10 ps higher,\n"
            "   by tests/cases/constraints/make_point_cases.py. */\n")
    (HERE / "corners.lib").write_text(note + corners(body))
    note = ("/* Test input for tests/test_char_constraints.py: clean.lib with the data slew index of\n"
            "   setup_rising rise_constraint in descending order, by tests/cases/constraints/make_point_cases.py. */\n")
    (HERE / "descending.lib").write_text(note + reindexed(body, lambda items: items[::-1]))
    note = ("/* Test input for tests/test_char_constraints.py: clean.lib with setup_rising rise_constraint cut\n"
            "   to its two smaller data slews, by tests/cases/constraints/make_point_cases.py. */\n")
    (HERE / "short.lib").write_text(note + reindexed(body, lambda items: items[:-1]))


if __name__ == "__main__":
    main()
