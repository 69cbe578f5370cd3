"""Runs the proof block through ORFS: python -m ratehalfclock.block.flow."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from ratehalfclock import ROOT, usable_cores

BLOCK = ROOT / "build" / "block"
CONFIG = ROOT / "ratehalfclock" / "block" / "config.mk"
RESULTS = BLOCK / "results" / "rhc" / "rhc_block" / "base"


class FlowError(RuntimeError):
    pass


def merged_lef(lef_dir, out):
    """One LEF with the site and every cell, as the flow reads a single SC_LEF."""
    site = (lef_dir / "rhc_site.lef").read_text()
    parts = [re.search(r"^SITE .*?^END \S+\s*$", site, re.S | re.M)]
    if parts[0] is None:
        raise FlowError(f"no SITE in {lef_dir / 'rhc_site.lef'}")
    macros = []
    for path in sorted(lef_dir.glob("rhc_*.lef")):
        if path.name == "rhc_site.lef":
            continue
        found = re.search(r"^MACRO .*?^END \S+\s*$", path.read_text(), re.S | re.M)
        if found is None:
            raise FlowError(f"no MACRO in {path}")
        macros.append(found.group(0).rstrip() + "\n")
    if not macros:
        raise FlowError(f"no cell LEF in {lef_dir}")
    text = ["# Written by ratehalfclock/block/flow.py from the cell LEF files",
            "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
            parts[0].group(0).rstrip(), "", *macros, "END LIBRARY", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text))
    return out


def run_flow(target, jobs):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an OpenROAD-flow-scripts flow folder")
    if shutil.which("openroad") is None or shutil.which("yosys") is None:
        raise FlowError("openroad and yosys must be on PATH")
    env = dict(os.environ, RHC_ROOT=str(ROOT), NUM_CORES=str(jobs), WORK_HOME=str(BLOCK))
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", target]
    log = BLOCK / "flow.log"
    start = time.monotonic()
    with log.open("w") as handle:
        done = subprocess.run(command, cwd=BLOCK, env=env, stdout=handle, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    seconds = time.monotonic() - start
    if done.returncode != 0:
        tail = log.read_text().splitlines()[-30:]
        raise FlowError(f"ORFS {target} failed (exit {done.returncode}); last lines of {log}:\n"
                        + "\n".join(tail))
    return seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("target", nargs="?", default="finish")
    parser.add_argument("-j", "--jobs", type=int, default=usable_cores())
    args = parser.parse_args(argv)
    # the flow's own time stamps do not see platform changes, so it starts afresh
    for folder in ("results", "logs", "objects", "reports"):
        shutil.rmtree(BLOCK / folder, ignore_errors=True)
    merged_lef(ROOT / "build" / "lef", BLOCK / "rhc_cells.lef")
    seconds = run_flow(args.target, args.jobs)
    print(f"flow {args.target}: {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as err:
        print(f"error: {err}", file=sys.stderr)
        sys.exit(1)
