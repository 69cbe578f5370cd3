"""Typed fields of a JSON record, with the file named in every error."""

import json
import math
from pathlib import Path

from ratehalfclock import shown


class FieldError(ValueError):
    pass


class Reader:
    """Pulls typed fields out of one JSON file and names that file in every error."""

    def __init__(self, path):
        self.path = Path(path)

    def fail(self, where, message):
        raise FieldError(f"{shown(self.path)}: {where}: {message}")

    def field(self, data, key, kind, where):
        if not isinstance(data, dict):
            self.fail(where, f"expected an object, got {type(data).__name__}")
        if key not in data:
            self.fail(where, f"missing {key!r}")
        value = data[key]
        if kind is float:
            return self.real(value, f"{where}.{key}")
        if kind is int and (isinstance(value, bool) or not isinstance(value, int)):
            self.fail(f"{where}.{key}", f"expected a whole number, got {value!r}")
        if kind is not int and not isinstance(value, kind):
            self.fail(f"{where}.{key}", f"expected {kind.__name__}, got {value!r}")
        return value

    def real(self, value, where):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.fail(where, f"expected a number, got {value!r}")
        return float(value)

    def vector(self, data, key, where):
        values = self.field(data, key, list, where)
        if len(values) < 2:
            self.fail(f"{where}.{key}", f"needs at least 2 values, got {len(values)}")
        return [self.real(v, f"{where}.{key}[{i}]") for i, v in enumerate(values)]

    def index(self, data, key, where, least=0.0, above=True):
        """A vector that rises strictly, every value above (or at least) least."""
        values = self.vector(data, key, where)
        if values[0] < least or (above and values[0] == least):
            self.fail(f"{where}.{key}", f"values must be {'above' if above else 'at least'} {least:g}")
        if any(b <= a for a, b in zip(values, values[1:])):
            self.fail(f"{where}.{key}", "must rise strictly")
        return values

    def table(self, data, key, rows, columns, where, row_index="slew", column_index="load"):
        values = self.field(data, key, list, where)
        if len(values) != rows:
            self.fail(f"{where}.{key}", f"has {len(values)} rows, the {row_index} index has {rows}")
        table = []
        for i, row in enumerate(values):
            if not isinstance(row, list) or len(row) != columns:
                size = len(row) if isinstance(row, list) else "no"
                self.fail(f"{where}.{key}[{i}]",
                          f"has {size} columns, the {column_index} index has {columns}")
            table.append([self.real(v, f"{where}.{key}[{i}][{j}]") for j, v in enumerate(row)])
        return table


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise FieldError(f"{shown(path)}: no such file")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise FieldError(f"{shown(path)}: not valid JSON: {err}") from err
