"""Characterisation of combinational, tie and clocked cells into build/char/CORNER/NAME.json."""

import json
from dataclasses import dataclass
from pathlib import Path

from ratehalfclock import ROOT, shown, spice, usable_cores
from ratehalfclock.char import gate, logic, sequential, tables
from ratehalfclock.char.bench import NOMINAL_LOAD, NOMINAL_SLEW, Bench, grid
from ratehalfclock.library import CORNERS

CHAR_ROOT = ROOT / "build" / "char"
EXTRACTED = ROOT / "build" / "extracted"
KINDS = ("combinational", "tie", "flipflop")
NO_LOGIC = ("tap", "fill")


@dataclass
class Plan:
    """The decks of one cell at one corner and how their results become the JSON record."""
    info: object
    corner: str
    bench: Bench
    jobs: list

    @property
    def runs(self):
        """Transients and operating points; a steered job knows its count once it has run."""
        return sum(sequential.runs(job) for job in self.jobs)

    def job(self, table):
        return next(job for job in self.jobs if job.table == table)


def plan(info, corner, netlist, board=None):
    """The jobs of one cell at one corner. board carries the constraint tables of a clocked cell
    from the run's lead corner to the others (default: a run of this corner alone)."""
    if info.kind not in KINDS:
        raise tables.CharError(f"{info.name}: no characterisation for kind {info.kind!r}")
    if info.kind == "flipflop":
        family = gate if info.storage.toggles else sequential
        bench, jobs = family.plan_jobs(info, corner, netlist, board or sequential.Board([corner]))
        return Plan(info, corner, bench, jobs)
    setting = CORNERS[corner]
    bench = Bench(info.name, corner, setting["process"], setting["vdd"], setting["temp"],
                  netlist, tuple(info.inputs), dict(info.outputs))
    body = bench.body()

    def job(table, points):
        return spice.Job(info.name, corner, table, body, points)

    if info.kind == "tie":
        if info.inputs:
            raise tables.CharError(f"{info.name}: a tie cell has no inputs")
        return Plan(info, corner, bench, [job("static", [bench.static("s0", "no inputs", {})])])

    slews, loads = grid(info.name)
    arcs = logic.arcs(list(info.inputs), dict(info.outputs))
    jobs = []
    for arc in arcs:
        for out_edge, candidates in (("rise", arc.rise), ("fall", arc.fall)):
            points = []
            for number, candidate in enumerate(candidates):
                side = candidate.side_state
                side_words = ", ".join(f"{pin}={level}" for pin, level in side.items())
                for row, slew in enumerate(slews):
                    for column, load in enumerate(loads):
                        about = ", ".join(word for word in (
                            f"{arc.related_pin} {candidate.edge}", side_words,
                            f"slew {slew} ns, load {load} pF") if word)
                        points.append(bench.edge(f"c{number}s{row}l{column}", about, side,
                                                 arc.related_pin, candidate.edge, slew, load))
            jobs.append(job(f"{arc.related_pin}_{arc.pin}_{out_edge}", points))

    pin_points = []
    for pin in info.inputs:
        sensitised = [arc.rise[0].side_state for arc in arcs if arc.related_pin == pin]
        side = sensitised[0] if sensitised else {other: 0 for other in info.inputs if other != pin}
        for edge in ("rise", "fall"):
            about = f"{pin} {edge}, slew {NOMINAL_SLEW} ns, load {NOMINAL_LOAD} pF"
            pin_points.append(bench.edge(f"{pin.lower()}_{edge}", about, side, pin, edge,
                                         NOMINAL_SLEW, NOMINAL_LOAD, charge=True))
    jobs.append(job("pins", pin_points))

    leak_points = [bench.static(f"s{index}", logic.when(state), state)
                   for index, state in enumerate(logic.states(list(info.inputs)))]
    jobs.append(job("leakage", leak_points))
    return Plan(info, corner, bench, jobs)


def single_input_switches(info):
    return info.kind == "combinational" and len(info.inputs) == 1


def assemble(plan, results):
    """The JSON record of one cell at one corner from its decks' results."""
    info, bench = plan.info, plan.bench
    vdd = bench.vdd
    setting = CORNERS[plan.corner]
    record = {
        "cell": info.name, "corner": plan.corner, "process": setting["process"],
        "vdd": setting["vdd"], "temp": setting["temp"], "netlist": shown(bench.netlist),
        "runs": plan.runs,
    }
    if info.kind == "flipflop":
        family = gate if info.storage.toggles else sequential
        return family.assemble(plan, results, record)
    record |= {"pins": {}, "arcs": [], "input_energy": {}, "leakage": [], "outputs_static": {}}

    def values(job, point):
        return results[job.key][point.name]

    if info.kind == "tie":
        job = plan.job("static")
        point = job.points[0]
        found = values(job, point)
        for pin, function in info.outputs.items():
            record["pins"][pin] = {"direction": "output", "function": function}
            volts = tables.tie_level(job.where(point.name), pin, function, found[f"{pin}.v"], vdd)
            record["outputs_static"][pin] = tables.tidy(volts)
        record["leakage"].append({"when": "", "power": tables.tidy(
            tables.leakage(job.where(point.name), found, vdd))})
        return record

    # pins
    job = plan.job("pins")
    for pin in info.inputs:
        caps, energy = {}, {}
        for edge in ("rise", "fall"):
            point = next(p for p in job.points if p.name == f"{pin.lower()}_{edge}")
            where = job.where(point.name)
            caps[edge] = tables.input_capacitance(where, point, values(job, point), vdd)
            energy[edge] = tables.edge_energy(point, values(job, point), vdd) * tables.PJ
        record["pins"][pin] = {"direction": "input",
                               "rise_capacitance": tables.tidy(caps["rise"]),
                               "fall_capacitance": tables.tidy(caps["fall"])}
        # Every edge of a single input moves the output, so its energy is already in the
        # arc's rise and fall energy; a pin energy as well would count it twice.
        if not single_input_switches(info):
            record["input_energy"][pin] = {edge: tables.tidy(energy[edge]) for edge in ("rise", "fall")}
    for pin, function in info.outputs.items():
        record["pins"][pin] = {"direction": "output", "function": function}

    # arcs
    slews, loads = grid(info.name)
    for arc in logic.arcs(list(info.inputs), dict(info.outputs)):
        entry = {"pin": arc.pin, "related_pin": arc.related_pin, "sense": arc.sense,
                 "index_slew": slews, "index_load": loads}
        figures = {}
        for out_edge, candidates in (("rise", arc.rise), ("fall", arc.fall)):
            job = plan.job(f"{arc.related_pin}_{arc.pin}_{out_edge}")
            table = [[None] * len(loads) for _ in slews]
            for row in range(len(slews)):
                for column in range(len(loads)):
                    seen = []
                    for number in range(len(candidates)):
                        point = next(p for p in job.points if p.name == f"c{number}s{row}l{column}")
                        seen.append(tables.edge_figures(job.where(point.name), point,
                                                        values(job, point), vdd, arc.pin))
                    table[row][column] = tables.worst(seen)
            figures[out_edge] = table
        for out_edge in ("rise", "fall"):
            entry[f"cell_{out_edge}"] = [[tables.tidy(cell["delay"]) for cell in row]
                                         for row in figures[out_edge]]
        for out_edge in ("rise", "fall"):
            entry[f"{out_edge}_transition"] = [[tables.tidy(cell["slew"]) for cell in row]
                                               for row in figures[out_edge]]
        for out_edge in ("rise", "fall"):
            entry[f"{out_edge}_energy"] = [[tables.tidy(cell["energy"]) for cell in row]
                                           for row in figures[out_edge]]
        record["arcs"].append(entry)

    # leakage
    job = plan.job("leakage")
    for point in job.points:
        power = tables.leakage(job.where(point.name), values(job, point), vdd)
        record["leakage"].append({"when": point.about, "power": tables.tidy(power)})
    return record


def write(record, out_root):
    path = Path(out_root) / record["corner"] / f"{record['cell']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_suffix(".json.part")
    scratch.write_text(json.dumps(record, indent=1) + "\n")
    scratch.replace(path)
    return path


def characterise(cells, corners, workers=None, run_root=spice.RUN_ROOT, out_root=CHAR_ROOT,
                 netlists=None, report=print):
    """Characterises each (CellInfo, corner) and writes its JSON as soon as its last job ends,
    reporting it then; returns {(cell, corner): runs}. A cell whose netlist is missing fails
    before anything runs."""
    netlists = netlists or {}
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown or not corners:
        raise tables.CharError(f"unknown corners {unknown!r}" if unknown else "no corner to characterise")
    plans = []
    board = sequential.Board([corner for corner in CORNERS if corner in corners])
    for info in cells:
        netlist = Path(netlists.get(info.name, EXTRACTED / f"{info.name}.spice"))
        if not netlist.is_file():
            raise tables.CharError(f"{info.name}: no extracted netlist {shown(netlist)} (make extract writes it)")
        for corner in corners:
            stale = Path(out_root) / corner / f"{info.name}.json"
            stale.unlink(missing_ok=True)
            plans.append(plan(info, corner, netlist, board))

    owner = {job.key: item for item in plans for job in item.jobs}
    left = {id(item): len(item.jobs) for item in plans}
    spent = {id(item): 0.0 for item in plans}
    results = {}
    counts = {}

    def finished(done):
        item = owner[done.job.key]
        results[done.job.key] = done.result
        spent[id(item)] += done.seconds
        left[id(item)] -= 1
        if left[id(item)] == 0:
            write(assemble(item, results), out_root)
            counts[(item.info.name, item.corner)] = item.runs
            report(f"{item.info.name:16} {item.corner:14} {item.runs:5} runs {spent[id(item)]:7.0f} s in ngspice")

    # Searches first and the heaviest of them first, so that the pool ends with short jobs
    jobs = sorted((job for item in plans for job in item.jobs), key=lambda job: (job.steer is None, -job.weight))
    pool = spice.Pool(jobs, workers or usable_cores(), run_root, "ngspice", finished)
    pool.run()
    report(f"{'total':31} {sum(counts.values()):5} runs, {pool.sessions} ngspice sessions")
    return counts
