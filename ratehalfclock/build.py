"""Builds the library's layouts and views: python -m ratehalfclock.build [cells...]."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

from ratehalfclock import ROOT, magic
from ratehalfclock.cells import CELLS, build
from ratehalfclock.lef import write_site
from ratehalfclock.template import load

BUILD = ROOT / "build"


def build_cell(name, template):
    mag = build(name, template).write(BUILD / "mag" / f"{name}.mag")
    work = BUILD / "magic" / name
    _, lef = magic.write_views(mag, BUILD / "gds" / f"{name}.gds", BUILD / "lef" / f"{name}.lef", work)
    lef.write_text(f"# {name}: written by Magic from the generator's .mag (python -m ratehalfclock.build)\n"
                   + lef.read_text())
    return name


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    names = args.cells or CELLS
    unknown = [n for n in names if n not in CELLS]
    if unknown:
        parser.error(f"unknown cells: {' '.join(unknown)}")
    template = load()
    write_site(template, BUILD / "lef")
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for name in pool.map(lambda n: build_cell(n, template), names):
            print(f"built {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
