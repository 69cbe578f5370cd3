"""The checker's OpenSTA dump of the proof block, every gate in one mode:
python -m ratehalfclock.proof.dump --mode F|C --corner CORNER."""

import sys

from ratehalfclock.proof import BLOCK, PROOF, ProofError, command
from ratehalfclock.proof.sta import (CLOCK, EDGES, base_settings, block_of, check_section, design, natural,
                                     pairs_of, parse_arrival, parse_dcalc, parse_paths, parse_slews, rounded, run)

SENSES = ("rise", "fall")
# report_arrival and report_slews print 1e-6 ns; two printed values of one figure differ by at most that
RESOLUTION = 1.5e-6


class Gaps:
    """Where OpenSTA keeps two values and the dump one, the largest gap between them, for the log."""

    def __init__(self):
        self.worst = {}

    def note(self, kind, one, other, where):
        gap = abs(other - one)
        if gap > self.worst.get(kind, (-1.0, ""))[0]:
            self.worst[kind] = (gap, where)

    def lines(self):
        return [f"largest gap, {kind}: {1000 * gap:.3f} at {where}"
                for kind, (gap, where) in sorted(self.worst.items())]


# picks
def one_arrival(arrivals, transition, where, clock=None):
    found = [a for a in arrivals if a.transition == transition and (clock is None or a.clock == clock)]
    if len(found) != 1:
        raise ProofError(f"{where}: {len(found)} {transition} arrivals" + (f" of clock {clock}" if clock else ""))
    return found[0]


def clock_of(arrivals, where):
    clocks = {a.clock for a in arrivals}
    if None in clocks:
        raise ProofError(f"{where}: unclocked (an arrival without a clock)")
    if len(clocks) != 1:
        raise ProofError(f"{where}: {len(clocks)} clocks ({', '.join(sorted(clocks))}), expected one")
    return clocks.pop()


def effective_loads(arcs, output_pin, where, gaps=None):
    """The largest load the delay calculator used for each output sense, over the arcs of both clock edges."""
    found = {}
    for arc in arcs:
        if arc.to_pin != output_pin:
            raise ProofError(f"{where}: arc to {arc.to_pin}, expected {output_pin}")
        found.setdefault(arc.to_edge, []).append(arc.load_pf)
    if set(found) != set(SENSES):
        raise ProofError(f"{where}: needs arcs to both {output_pin} senses")
    for sense, values in found.items():
        if gaps is not None:
            gaps.note("effective load between arcs of one sense (fF)", min(values), max(values),
                      f"{where} {sense}")
    return {sense: max(found[sense]) for sense in SENSES}


def gate_load(arcs, output_pin, where, gaps=None):
    """One load per gate: the larger of its two output senses."""
    loads = effective_loads(arcs, output_pin, where)
    if gaps is not None:
        gaps.note("gate output load between arcs (fF)", min(arc.load_pf for arc in arcs),
                  max(arc.load_pf for arc in arcs), where)
    return max(loads.values())


def port_edge_times(arrivals, high_ns):
    """CLK edge times on the port, which must be the waveform's (no source latency)."""
    edge_time = {"rise": 0.0, "fall": high_ns}
    for sense in SENSES:
        late = one_arrival(arrivals, sense, f"arrival at {CLOCK}", CLOCK).late
        # the report prints 1e-6 ns
        if abs(late - edge_time[sense]) > 1e-6:
            raise ProofError(f"{CLOCK} {sense} arrives at {late} ns on the port, expected {edge_time[sense]} ns")
    return edge_time


def clock_paths(records, registers, where):
    """{register clock pin: (source pin, [pins between them])} from the probe's clock_path records."""
    found = {}
    for record in records:
        if record[0] != "clock_path":
            continue
        if len(record) < 3 or len(record) % 2 == 0:
            raise ProofError(f"{where}: unreadable clock path record: {' '.join(record)}")
        if record[1] in found:
            raise ProofError(f"{where}: two clock paths to {record[1]}")
        found[record[1]] = (record[2], record[3:])
    missing = sorted(set(registers) - set(found), key=natural)
    if missing:
        raise ProofError(f"{where}: no clock path to {', '.join(missing)}")
    return found


def single_valued(early, late, what):
    """Upstream of the gates the tree must carry one value, because CRPR is only modelled below them."""
    if abs(late - early) > RESOLUTION:
        raise ProofError(f"{what} differs between early ({early}) and late ({late}) by more than "
                         f"the report resolution")


def pair_delays(paths, where):
    """Per Q and D sense of one register pair: the largest Q-to-D delay of the setup paths and
    the least of the hold paths."""
    found = {}
    for path in paths:
        found.setdefault((path.start_sense, path.end_sense), {"setup": [], "hold": []})[path.role].append(
            path.end_ns - path.start_ns)
    delays = {}
    for senses in sorted(found, key=lambda pair: (SENSES.index(pair[0]), SENSES.index(pair[1]))):
        for role in ("setup", "hold"):
            if not found[senses][role]:
                raise ProofError(f"{where} (Q {senses[0]}, D {senses[1]}) has no {role} path")
        delays[senses] = (max(found[senses]["setup"]), min(found[senses]["hold"]))
    return delays


# the dump
def build_dump(design, block, mode, output, gaps=None):
    """The dump from one probe run. Register clocks and data paths keep OpenSTA's early and late
    values, the gates' CLK pins (checked to carry one) and the output loads the late one."""
    gaps = gaps or Gaps()
    arrivals = {pin: parse_arrival(text, f"arrival at {pin}") for (kind, pin), text in output.sections.items()
                if kind == "arrival"}
    slews = {pin: parse_slews(text, f"slews at {pin}") for (kind, pin), text in output.sections.items()
             if kind == "slews"}

    def arrivals_at(pin):
        if pin not in arrivals:
            raise ProofError(f"no arrival report for {pin}")
        return arrivals[pin]

    def slew_at(pin, transition, kind):
        if pin not in slews:
            raise ProofError(f"no slew report for {pin}")
        early, late = slews[pin][transition]
        gaps.note(f"early and late {kind} (ps)", early, late, f"{pin} {transition}")
        return early, late

    def arcs_of(clock_pin):
        text = output.sections.get(("dcalc_max", clock_pin))
        if text is None:
            raise ProofError(f"no delay calculation from {clock_pin}")
        return parse_dcalc(text, f"dcalc from {clock_pin}")

    # OpenSTA gives the early CLK fall on the port, and along the gates' source paths, at the rise
    # edge time, so the port's edge times are taken from the waveform we set.
    edge_time = port_edge_times(arrivals_at(CLOCK), design.high_ns)

    gates = {}
    for gate, cell in block.gates.items():
        pin = f"{gate}/{cell.clock_pin}"
        if clock_of(arrivals_at(pin), pin) != CLOCK:
            raise ProofError(f"{pin} is not on {CLOCK}")
        clock = {}
        for sense in SENSES:
            at_pin = one_arrival(arrivals_at(pin), sense, f"arrival at {pin}", CLOCK)
            early, late = slew_at(pin, sense, "gate clock slew")
            single_valued(early, late, f"the {sense} slew at {pin}")
            clock[sense] = {"arrival_ns": rounded(at_pin.late - edge_time[sense]), "slew_ns": late}
        # The early fall arrival along a generated clock's source path lacks the edge time, so only
        # the rise is compared here.
        at_pin = one_arrival(arrivals_at(pin), "rise", f"arrival at {pin}", CLOCK)
        single_valued(at_pin.early, at_pin.late, f"the rise arrival at {pin}")
        gates[gate] = {"cell": cell.cell, "clock": clock,
                       "load_pf": gate_load(arcs_of(pin), cell.output_pin, f"{gate}/{cell.output_pin}", gaps)}

    def latency(pin, sense, clock_name, gate):
        """Early and late latency of one transition at a pin, from the gate output or the CLK port."""
        at_pin = one_arrival(arrivals_at(pin), sense, f"arrival at {pin}", clock_name)
        if gate is None:
            early = late = edge_time[sense]
        else:
            source = f"{gate}/{block.gates[gate].output_pin}"
            at_source = one_arrival(arrivals_at(source), sense, f"arrival at {source}", clock_name)
            if at_pin.edge != at_source.edge:
                raise ProofError(f"{pin}: the {sense} transition comes from another clock edge than at {source}")
            early, late = at_source.early, at_source.late
        return {"early": rounded(at_pin.early - early), "late": rounded(at_pin.late - late)}

    paths = clock_paths(output.records, block.clock_pins(), f"dump {design.corner} {mode}")
    registers, points = {}, {}
    for name, cell in block.registers.items():
        pin = f"{name}/{cell.clock_pin}"
        clock_name = clock_of(arrivals_at(pin), pin)
        if clock_name not in block.gates and clock_name != CLOCK:
            raise ProofError(f"{pin} is clocked by {clock_name}, which is neither {CLOCK} nor a gate")
        gate = clock_name if clock_name in block.gates else None
        clock = {}
        for sense in SENSES:
            found = latency(pin, sense, clock_name, gate)
            gaps.note("early and late register clock latency (ps)", found["early"], found["late"], f"{pin} {sense}")
            if gate is None:
                single_valued(found["early"], found["late"], f"the {sense} latency of {pin} on {CLOCK}")
            early, late = slew_at(pin, sense, "register clock slew")
            clock[sense] = {"latency_ns": found, "slew_ns": {"early": early, "late": late}}

        # The pins below a gate output, where early and late part. A register on clk_tree keeps no
        # path, because that tree carries one value (checked above) and so earns no credit.
        source, path = paths[pin]
        expected = CLOCK if gate is None else f"{gate}/{block.gates[gate].output_pin}"
        if source != expected:
            raise ProofError(f"the clock path of {pin} starts at {source}, not at {expected}")
        if gate is None:
            path = []
        for point in path:
            entry = {sense: {"latency_ns": latency(point, sense, clock_name, gate)} for sense in SENSES}
            if points.setdefault(point, entry) != entry:
                raise ProofError(f"{point} has two latencies on the clock paths of {gate}")
        registers[name] = {"cell": cell.cell, "gate": gate, "clock": clock, "clock_path": path,
                           "q_load_pf": effective_loads(arcs_of(pin), cell.output_pin,
                                                        f"{name}/{cell.output_pin}", gaps)}

    where = f"dump {design.corner} {mode}"
    pairs = []
    grouped = pairs_of(parse_paths(output.records, where), block, where)
    for launch, capture in sorted(grouped, key=lambda pair: (natural(pair[0]), natural(pair[1]))):
        d_pin = f"{capture}/{block.registers[capture].data_pin}"
        delays = pair_delays(grouped[(launch, capture)], f"{where}: {launch} to {capture}")
        for (q, d), (largest, least) in delays.items():
            early, late = slew_at(d_pin, d, "data pin slew")
            pairs.append({"from": launch, "to": capture, "q": q, "d": d,
                          "max_ns": rounded(largest), "min_ns": rounded(least),
                          "d_slew_max_ns": late, "d_slew_min_ns": early})
    return {"corner": design.corner, "mode": mode, "period_ns": design.period_ns, "high_ns": design.high_ns,
            "gates": gates, "clock_points": dict(sorted(points.items(), key=lambda item: natural(item[0]))),
            "registers": registers, "pairs": pairs}


def dump(corner, mode, duty=0.5, block_folder=BLOCK, liberty=None, folder=PROOF, sta="sta"):
    if mode not in EDGES:
        raise ProofError(f"unknown gate mode {mode!r}: use F or C")
    found = design(corner, duty, block_folder, liberty)
    block = block_of(found, f"dump_{corner}_{mode}", folder, sta)
    settings = base_settings(found) | {
        "generated": block.generated({gate: mode for gate in block.gates}),
        "arrival_pins": [CLOCK] + [f"{g}/{c.clock_pin}" for g, c in block.gates.items()]
        + [f"{g}/{c.output_pin}" for g, c in block.gates.items()] + block.clock_pins() + block.data_pins(),
        "clock_paths": block.clock_pins(), "clock_sources": [f"{g}/{c.output_pin}" for g, c in block.gates.items()],
        "arcs": [[f"{n}/{c.clock_pin}", f"{n}/{c.output_pin}"] for n, c in (block.gates | block.registers).items()],
        "data_pins": block.data_pins()}
    output = run(f"dump_{corner}_{mode}", settings, folder, sta)
    check_section(output, f"dump {corner} {mode}")
    gaps = Gaps()
    return build_dump(found, block, mode, output, gaps), gaps


def main(argv=None):
    def work(args):
        data, gaps = dump(args.corner, args.mode, args.duty, args.block, args.liberty)
        return data, gaps.lines()

    return command(argv, __doc__, "dump", work, lambda data: f"{len(data['gates'])} gates, "
                   f"{len(data['registers'])} registers, {len(data['pairs'])} pair senses", sorted(EDGES))


if __name__ == "__main__":
    sys.exit(main())
