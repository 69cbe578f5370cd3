"""ratehalfclock: a 3.3 V thick-oxide standard-cell library for SKY130."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
