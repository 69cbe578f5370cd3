"""ratehalfclock: a 3.3 V thick-oxide standard-cell library for SKY130."""

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def shown(path):
    """The path from the project root where it lies inside it, else as given."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def usable_cores():
    """The cores this process may run on, which taskset can narrow below the machine's."""
    return len(os.sched_getaffinity(0)) or 1
