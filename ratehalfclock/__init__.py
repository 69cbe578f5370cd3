"""ratehalfclock: a 3.3 V thick-oxide standard-cell library for SKY130."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def shown(path):
    """The path from the project root where it lies inside it, else as given."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)
