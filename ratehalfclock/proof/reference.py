"""OpenSTA's setup and hold slack of every register pair in every mode combination of the gates:
python -m ratehalfclock.proof.reference --corner CORNER --duty DUTY."""

import itertools
import sys
import time

from ratehalfclock.proof import BLOCK, PROOF, ProofError, command
from ratehalfclock.proof.sta import (CLOCK, EDGES, base_settings, block_of, check_section, design, natural,
                                     pairs_of, parse_arrival, parse_paths, rounded, run)

ROLES = ("setup", "hold")


def combinations(gates):
    """Mode strings, one letter per gate in name order: FF, FC, CF, CC for two gates."""
    return ["".join(combo) for combo in itertools.product(sorted(EDGES, reverse=True), repeat=len(gates))]


def check_clocked(output, block, where):
    """Every register clock pin carries exactly one clock, on both transitions."""
    for pin in block.clock_pins():
        text = output.sections.get(("arrival", pin))
        if text is None:
            raise ProofError(f"{where}: no arrival report for {pin}")
        arrivals = parse_arrival(text, f"{where}: arrival at {pin}")
        clocks = {a.clock for a in arrivals}
        if None in clocks:
            raise ProofError(f"{where}: {pin} is unclocked")
        if len(clocks) != 1:
            raise ProofError(f"{where}: {pin} has {len(clocks)} clocks: {', '.join(sorted(clocks))}")
        clock = clocks.pop()
        if clock != CLOCK and clock not in block.gates:
            raise ProofError(f"{where}: {pin} is clocked by {clock}, which is neither {CLOCK} nor a gate")
        if sorted(a.transition for a in arrivals) != ["fall", "rise"]:
            raise ProofError(f"{where}: {pin} needs exactly one rise and one fall arrival")


def worst_slacks(output, block, where):
    """(launch, capture) -> {"setup": least slack, "hold": least slack} over every path of the pair."""
    worst = {}
    for pair, paths in pairs_of(parse_paths(output.records, where), block, where).items():
        slacks = {role: [p.slack_ns for p in paths if p.role == role] for role in ROLES}
        for role in ROLES:
            if not slacks[role]:
                raise ProofError(f"{where}: {pair[0]} to {pair[1]} has no {role} path")
        worst[pair] = {role: min(values) for role, values in slacks.items()}
    return worst


def combine(runs, where):
    """The reference pairs from each run's worst slacks; a pair missing from any run fails."""
    every = set().union(*(set(found) for found in runs.values()))
    pairs = []
    for launch, capture in sorted(every, key=lambda pair: (natural(pair[0]), natural(pair[1]))):
        entry = {"from": launch, "to": capture, "setup_ns": {}, "hold_ns": {}}
        for run_name, found in runs.items():
            if (launch, capture) not in found:
                raise ProofError(f"{where}: {launch} to {capture} has no path in run {run_name}")
            for role in ROLES:
                entry[f"{role}_ns"][run_name] = rounded(found[(launch, capture)][role])
        pairs.append(entry)
    return pairs


def reference(corner, duty, block_folder=BLOCK, liberty=None, folder=PROOF, sta="sta"):
    found = design(corner, duty, block_folder, liberty)
    block = block_of(found, f"reference_{corner}_{duty:g}", folder, sta)
    gates = list(block.gates)
    runs, times = {}, {}
    for combo in combinations(gates):
        started = time.monotonic()
        where = f"reference {corner} duty {duty:g} run {combo}"
        settings = base_settings(found) | {
            "generated": block.generated(dict(zip(gates, combo))),
            "arrival_pins": block.clock_pins(),
            "data_pins": block.data_pins()}
        output = run(f"reference_{corner}_{duty:g}_{combo}", settings, folder, sta)
        check_section(output, where)
        check_clocked(output, block, where)
        runs[combo] = worst_slacks(output, block, where)
        times[combo] = time.monotonic() - started
    data = {"corner": corner, "duty": duty, "runs": list(runs), "pairs": combine(runs, f"reference {corner}")}
    return data, times


def main(argv=None):
    def work(args):
        data, times = reference(args.corner, args.duty, args.block, args.liberty)
        return data, [", ".join(f"run {name} {seconds:.1f} s" for name, seconds in times.items())]

    return command(argv, __doc__, "reference", work,
                   lambda data: f"{len(data['pairs'])} register pairs in {len(data['runs'])} runs")


if __name__ == "__main__":
    sys.exit(main())
