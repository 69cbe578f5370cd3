"""ngspice in batch: one deck per cell, corner and table, looping over the table's points."""

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from ratehalfclock import ROOT

RUN_ROOT = ROOT / "build" / "char" / "run"
DECK = "deck.sp"
LOG = "run.log"
DONE = "DONE"

# One thread and a fixed seed in every run, set at start-up and again in the deck
SETTINGS = ("set num_threads=1", "set rndseed=1")
SPICEINIT = ("set ngbehavior=hsa", "set ng_nomodcheck", *SETTINGS)

# A guard against a hung process only. The work in a deck is bounded by its point count.
TIMEOUT_BASE_S = 300
TIMEOUT_PER_POINT_S = 30

RESULT = re.compile(r"^RESULT (\S+) (\S+) = (\S+)$")
POINT = re.compile(r"^POINT (\S+)$", re.MULTILINE)
TROUBLE = re.compile(r"error|failed|fatal|abort|warning|too small|singular|no such", re.IGNORECASE)
NAME = re.compile(r"^[a-z][a-z0-9_]*$")


class SpiceError(RuntimeError):
    pass


@dataclass
class Point:
    """One simulation in a deck: parameter values, the analysis and what to print from it."""
    name: str
    about: str
    params: dict
    analysis: str
    commands: list = field(default_factory=list)
    results: dict = field(default_factory=dict)
    context: dict = field(default_factory=dict)


@dataclass
class Job:
    cell: str
    corner: str
    table: str
    body: list
    points: list

    @property
    def key(self):
        return f"{self.cell}_{self.corner}_{self.table}"

    @property
    def label(self):
        return f"{self.cell} {self.corner} {self.table}"

    def where(self, point):
        if point is None:
            return f"{self.label}, before the first point"
        found = next((p for p in self.points if p.name == point), None)
        about = f" ({found.about})" if found and found.about else ""
        return f"{self.label}, point {point}{about}"


def models(process):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SpiceError(f"no model library at {path}")
    return f'.lib "{path}" {process}'


def number(value):
    return f"{value:.9g}"


def render(job):
    """The deck text: the circuit, then a .control block that runs every point in turn."""
    names = [point.name for point in job.points]
    if len(set(names)) != len(names):
        raise SpiceError(f"{job.label}: point names repeat")
    lines = [f"* {job.label}", *job.body, ".control"]
    lines += SETTINGS
    for point in job.points:
        if not NAME.match(point.name):
            raise SpiceError(f"{job.label}: bad point name {point.name!r}")
        lines.append(f'echo "POINT {point.name}"')
        for key, value in point.params.items():
            lines.append(f"alterparam {key}={number(value)}")
        lines.append("reset")
        lines.append(point.analysis)
        lines += point.commands
        for short, vector in point.results.items():
            lines.append(f'echo "RESULT {point.name} {short} = $&{vector}"')
    lines += [f'echo "{DONE} {len(job.points)}"', "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def parse(job, text):
    """Reads the RESULT lines of a log into {point: {name: value}}, or raises naming the point."""
    current = None
    values = {}
    done = None
    expected = {point.name: point for point in job.points}
    for line in text.splitlines():
        line = line.strip()
        marker = POINT.match(line)
        if marker:
            current = marker.group(1)
            continue
        if TROUBLE.search(line):
            raise SpiceError(f"{job.where(current)}: ngspice says {line!r}")
        if line.startswith("RESULT"):
            found = RESULT.match(line)
            if not found:
                raise SpiceError(f"{job.where(current)}: unreadable line {line!r}")
            point, name, value = found.groups()
            try:
                value = float(value)
            except ValueError:
                raise SpiceError(f"{job.where(point)}: {name} is not a number: {line!r}") from None
            if not math.isfinite(value):
                raise SpiceError(f"{job.where(point)}: {name} is {value}")
            if point not in expected or name not in expected[point].results:
                raise SpiceError(f"{job.where(current)}: unexpected result {line!r}")
            if name in values.setdefault(point, {}):
                raise SpiceError(f"{job.where(point)}: {name} printed twice")
            values[point][name] = value
        elif line.startswith(DONE):
            done = line

    if done != f"{DONE} {len(job.points)}":
        raise SpiceError(f"{job.where(current)}: ngspice stopped before the end of the deck")
    for point in job.points:
        missing = [name for name in point.results if name not in values.get(point.name, {})]
        if missing:
            raise SpiceError(f"{job.where(point.name)}: no result for {', '.join(missing)}")
    return values


def run(job, run_root=RUN_ROOT, ngspice="ngspice", timeout=None):
    exe = shutil.which(ngspice)
    if exe is None:
        raise SpiceError(f"{job.label}: ngspice ({ngspice}) is not on PATH")
    folder = Path(run_root) / job.key
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / DECK).write_text(render(job))

    # HOME is the run folder, so that no other .spiceinit is read.
    env = dict(os.environ, HOME=str(folder), OMP_NUM_THREADS="1")
    limit = timeout or TIMEOUT_BASE_S + TIMEOUT_PER_POINT_S * len(job.points)
    log = folder / LOG
    try:
        done = subprocess.run([exe, "-b", DECK, "-o", LOG], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=limit,
                              stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{job.where(last_point(log))}: ngspice did not finish within "
                         f"the {limit} s guard") from None

    if done.returncode != 0:
        tail = log.read_text(errors="replace")[-600:] if log.is_file() else done.stderr[-600:]
        raise SpiceError(f"{job.where(last_point(log))}: ngspice exited with "
                         f"{done.returncode}: {tail}")
    if not log.is_file():
        raise SpiceError(f"{job.label}: ngspice wrote no {LOG}")
    text = log.read_text(errors="replace")
    if done.stderr.strip():
        text += "\n" + done.stderr
    return parse(job, text)


def last_point(log):
    if not log.is_file():
        return None
    found = POINT.findall(log.read_text(errors="replace"))
    return found[-1] if found else None


def run_all(jobs, workers=None, run_root=RUN_ROOT, ngspice="ngspice"):
    """Runs jobs on a pool of workers; the first failure stops every job not yet started."""
    workers = workers or os.cpu_count() or 1
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run, job, run_root, ngspice): job for job in jobs}
        _, pending = wait(futures, return_when=FIRST_EXCEPTION)
        for future in pending:
            future.cancel()
        wait(pending)
        failures = [future.exception() for future in futures
                    if not future.cancelled() and future.exception()]
        if failures:
            raise SpiceError("; ".join(str(error) for error in failures))
        for future, job in futures.items():
            results[job.key] = future.result()
    return results
