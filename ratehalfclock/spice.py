"""ngspice: batch decks, and sessions in pipe mode that a pool of workers shares out by circuit."""

import math
import os
import re
import shutil
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Optional

from ratehalfclock import ROOT, usable_cores

RUN_ROOT = ROOT / "build" / "char" / "run"
DECK = "deck.sp"
LOG = "run.log"
DONE = "DONE"

# One thread and a fixed seed in every run, set at start-up and again in the deck
SETTINGS = ("set num_threads=1", "set rndseed=1")
SPICEINIT = ("set ngbehavior=hsa", "set ng_nomodcheck", *SETTINGS)

# A guard against a hung process only. The work in a deck is bounded by its point count, and a
# session gives each point the guard of a one-point deck, because the study's points run for
# minutes.
TIMEOUT_BASE_S = 300
TIMEOUT_PER_POINT_S = 30

RESULT = re.compile(r"^RESULT (\S+) (\S+) = (\S+)$")
SYNC = "SYNC"
PROMPT = re.compile(r"^ngspice \d+ -> ")
POINT = re.compile(r"^POINT (\S+)$", re.MULTILINE)
TROUBLE = re.compile(r"error|failed|fatal|abort|warning|too small|singular|no such", re.IGNORECASE)
NAME = re.compile(r"^[a-z][a-z0-9_]*$")


class SpiceError(RuntimeError):
    pass


@dataclass
class Point:
    """One simulation in a deck: parameter values, the analysis and what to print from it.

    A point without an analysis only measures again on the last one (steered jobs only)."""
    name: str
    about: str
    params: dict
    analysis: Optional[str]
    commands: list = field(default_factory=list)
    results: dict = field(default_factory=dict)
    context: dict = field(default_factory=dict)


@dataclass
class Job:
    """A deck and its points. A steered job has no fixed points: steer(session) runs them one by
    one and returns what the job found. weight is the job's share of work against a table search,
    for the order in which the pool takes jobs, and after the keys of jobs that must end first."""
    cell: str
    corner: str
    table: str
    body: list
    points: list
    steer: Optional[Callable] = None
    weight: float = 1.0
    after: tuple = ()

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


def read_result(job, current, line, expected, values):
    """Files one RESULT line into values[point][name], or raises naming the point."""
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
            read_result(job, current, line, expected, values)
        elif line.startswith(DONE):
            done = line

    if done != f"{DONE} {len(job.points)}":
        raise SpiceError(f"{job.where(current)}: ngspice stopped before the end of the deck")
    for point in job.points:
        missing = [name for name in point.results if name not in values.get(point.name, {})]
        if missing:
            raise SpiceError(f"{job.where(point.name)}: no result for {', '.join(missing)}")
    return values


def run_folder(job, run_root, ngspice, folder=None):
    """The ngspice executable, an emptied run folder (run_root/job.key unless folder is given) with
    its .spiceinit, and the environment that reads it."""
    exe = shutil.which(ngspice)
    if exe is None:
        raise SpiceError(f"{job.label}: ngspice ({ngspice}) is not on PATH")
    folder = Path(folder) if folder is not None else Path(run_root) / job.key
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    # HOME is the run folder, so that no other .spiceinit is read.
    env = dict(os.environ, HOME=str(folder), OMP_NUM_THREADS="1")
    return exe, folder, env


def run(job, run_root=RUN_ROOT, ngspice="ngspice", timeout=None):
    if job.steer is not None:
        with Session(job, run_root, ngspice, timeout) as session:
            return job.steer(session)
    exe, folder, env = run_folder(job, run_root, ngspice)
    (folder / DECK).write_text(render(job))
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


class Session:
    """One ngspice in pipe mode, given one point at a time, so that the next point can depend on
    the results of the last. A session loads the models once and can run every job whose circuit
    (body) is its own, one after another. The points of a steered job are added to job.points as
    they run."""

    def __init__(self, job, run_root=RUN_ROOT, ngspice="ngspice", timeout=None, per_point=None,
                 folder=None):
        self.job = job
        self.body = list(job.body)
        self.run_root = run_root
        self.ngspice = ngspice
        self.timeout = timeout
        self.per_point = per_point or TIMEOUT_BASE_S + TIMEOUT_PER_POINT_S
        self.folder = folder
        self.runs = 0
        self.syncs = 0
        self.process = None
        self.log = None
        self.timer = None
        self.expired = False

    def __enter__(self):
        exe, folder, env = run_folder(self.job, self.run_root, self.ngspice, self.folder)
        self.home = folder.resolve()
        if self.job.steer is not None:
            self.job.points = []
        (folder / DECK).write_text("\n".join([f"* {self.job.label}", *self.body, ".end", ""]))
        self.log = (folder / LOG).open("w")
        # A dumb, wide terminal, so that ngspice echoes each command on one clean line.
        env |= {"TERM": "dumb", "COLUMNS": "4000"}
        self.process = subprocess.Popen([exe, "-p", DECK], cwd=folder, env=env, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)
        try:
            self.arm(self.timeout or TIMEOUT_BASE_S)
            for line in self.exchange(list(SETTINGS), None):
                if TROUBLE.search(line):
                    raise SpiceError(f"{self.job.where(None)}: ngspice says {line!r}")
        except BaseException:
            self.__exit__(None, None, None)
            raise
        return self

    def __exit__(self, kind, error, trace):
        if self.timer:
            self.timer.cancel()
        if self.process and self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        if self.log:
            self.log.close()
        return False

    def arm(self, seconds):
        """A guard against a hung process only; the work is bounded by the caller's step counts."""
        if self.timer:
            self.timer.cancel()
        self.timer = threading.Timer(seconds, self.expire)
        self.timer.daemon = True
        self.timer.start()

    def expire(self):
        self.expired = True
        try:
            self.process.kill()
        except OSError:
            pass

    def exchange(self, commands, current):
        """Sends commands and returns the lines that ngspice printed for them."""
        self.syncs += 1
        marker = f"{SYNC} {self.syncs}"
        try:
            self.process.stdin.write("\n".join([*commands, f'echo "{marker}"']) + "\n")
            self.process.stdin.flush()
        except OSError:
            self.process.wait()
            raise SpiceError(f"{self.job.where(current)}: ngspice stopped "
                             f"(exit {self.process.returncode})") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.process.wait()
                if self.expired:
                    raise SpiceError(f"{self.job.where(current)}: ngspice did not answer within "
                                     "its guard time")
                raise SpiceError(f"{self.job.where(current)}: ngspice stopped "
                                 f"(exit {self.process.returncode})")
            self.log.write(line)
            line = line.strip()
            if line == marker:
                return lines
            if not PROMPT.match(line):
                lines.append(line)

    def run_job(self, job):
        """Runs a job of this session's circuit: a steered one through its steer, a fixed one
        point by point. Returns what the job found. Files that the job's commands write land in
        run_root/job.key, as a batch run's would."""
        if list(job.body) != self.body:
            raise SpiceError(f"{job.label}: its circuit is not the one this session loaded "
                             f"({self.job.label})")
        self.job = job
        folder = (Path(self.run_root) / job.key).resolve()
        if folder != self.home:
            if folder.exists():
                shutil.rmtree(folder)
            folder.mkdir(parents=True)
            for line in self.exchange([f"cd {folder}"], None):
                if TROUBLE.search(line):
                    raise SpiceError(f"{job.where(None)}: ngspice says {line!r}")
        if job.steer is not None:
            job.points = []
            return job.steer(self)
        names = [point.name for point in job.points]
        if len(set(names)) != len(names):
            raise SpiceError(f"{job.label}: point names repeat")
        return {point.name: self.simulate(point) for point in job.points}

    def point(self, point):
        """Runs one point of a steered job, adding it to the job's points; returns its results."""
        if any(known.name == point.name for known in self.job.points):
            raise SpiceError(f"{self.job.label}: point names repeat ({point.name})")
        self.job.points.append(point)
        return self.simulate(point)

    def simulate(self, point):
        """Runs one point and returns its results {name: value}. The plots of earlier points are
        dropped first, so that a long session does not grow."""
        if not NAME.match(point.name):
            raise SpiceError(f"{self.job.label}: bad point name {point.name!r}")
        commands = []
        if point.analysis is not None:
            commands += ["destroy all"]
            commands += [f"alterparam {key}={number(value)}" for key, value in point.params.items()]
            commands += ["reset", point.analysis]
            self.runs += 1
        elif point.params:
            raise SpiceError(f"{self.job.where(point.name)}: parameters without an analysis")
        commands += point.commands
        commands += [f'echo "RESULT {point.name} {short} = $&{vector}"'
                     for short, vector in point.results.items()]
        self.arm(self.per_point)
        values = {}
        expected = {point.name: point}
        for line in self.exchange(commands, point.name):
            if TROUBLE.search(line):
                raise SpiceError(f"{self.job.where(point.name)}: ngspice says {line!r}")
            if line.startswith("RESULT"):
                read_result(self.job, point.name, line, expected, values)
        missing = [name for name in point.results if name not in values.get(point.name, {})]
        if missing:
            raise SpiceError(f"{self.job.where(point.name)}: no result for {', '.join(missing)}")
        return values.get(point.name, {})


@dataclass
class Finished:
    """A job as the pool finished it: what it found, its transients and its time in ngspice."""
    job: Job
    result: object
    runs: int
    seconds: float


class Pool:
    """Jobs shared out to workers by circuit. A worker keeps its session while jobs of the same
    circuit are left, and only then loads another, so that the models are loaded about once for
    each circuit (a load takes 5 to 10 s). Jobs are taken in list order otherwise, each once the
    jobs it comes after have ended."""

    def __init__(self, jobs, workers, run_root, ngspice, finished=None):
        keys = [job.key for job in jobs]
        if len(set(keys)) != len(keys):
            raise SpiceError(f"job names repeat: {', '.join(sorted({k for k in keys if keys.count(k) > 1}))}")
        unknown = sorted({key for job in jobs for key in job.after if key not in keys})
        if unknown:
            raise SpiceError(f"jobs come after jobs that are not in the run: {', '.join(unknown)}")
        self.waiting = list(jobs)
        self.workers = max(1, min(workers, len(jobs)))
        self.run_root = Path(run_root)
        self.ngspice = ngspice
        self.finished = finished
        self.lock = threading.Lock()
        self.changed = threading.Condition(self.lock)
        self.results = {}
        self.failures = []
        self.sessions = 0

    def take(self, body):
        """The next job, one of body's circuit where one is ready; None once nothing is left or a
        job has failed. Waits while every job left still waits for another."""
        with self.lock:
            while True:
                if self.failures or not self.waiting:
                    return None
                ready = [job for job in self.waiting if all(key in self.results for key in job.after)]
                if ready:
                    break
                self.changed.wait()
            chosen = next((job for job in ready if body is not None and list(job.body) == body), ready[0])
            self.waiting.remove(chosen)
            return chosen

    def work(self, number):
        folder = self.run_root / f"worker{number}"
        session = None
        opened = 0
        try:
            while True:
                job = self.take(session.body if session else None)
                if job is None:
                    break
                if session is None or list(job.body) != session.body:
                    if session is not None:
                        session.__exit__(None, None, None)
                    opened += 1
                    session = Session(job, self.run_root, self.ngspice, folder=folder / f"session{opened}")
                    session.__enter__()
                    with self.lock:
                        self.sessions += 1
                began, runs = time.monotonic(), session.runs
                result = session.run_job(job)
                done = Finished(job, result, session.runs - runs, time.monotonic() - began)
                with self.lock:
                    self.results[job.key] = result
                    if self.finished:
                        self.finished(done)
                    self.changed.notify_all()
        except Exception as error:  # every failure stops the pool and is reported together
            with self.lock:
                self.failures.append(error)
                self.changed.notify_all()
        finally:
            if session is not None:
                session.__exit__(None, None, None)

    def run(self):
        threads = [threading.Thread(target=self.work, args=(number,), daemon=True)
                   for number in range(self.workers)]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        if self.failures:
            raise SpiceError("; ".join(str(error) for error in self.failures))
        return self.results


def run_all(jobs, workers=None, run_root=RUN_ROOT, ngspice="ngspice", finished=None):
    """Runs jobs on a pool of workers, one run folder each; the first failure stops every job not
    yet started. finished(Finished) is called as each job ends. Returns {job.key: result}."""
    if not jobs:
        return {}
    return Pool(jobs, workers or usable_cores(), run_root, ngspice, finished).run()
