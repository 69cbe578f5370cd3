"""The gate bench: a DET clock gate on rhc_buf_4's CLK, driving 16 rhc_detff_1 CLK pins with D held."""

import math
from dataclasses import dataclass
from pathlib import Path

from ratehalfclock import shown, spice
from ratehalfclock.char.bench import OPTIONS
from ratehalfclock.library import CORNERS, info
from ratehalfclock.study import StudyError, netlist
from ratehalfclock.study.bench import (CLOCK_BUFFER, COPIES, DATA_BUFFER, SOURCE_RAMP_NS, instance, integral,
                                       load_waveform, rises, slews, supply_energy)
from ratehalfclock.study.estimate import ENERGY_LIMIT, TIMING_LIMIT, Check
from ratehalfclock.study.glitch import GATE_PINS, LOAD_CELL, LOAD_PIN
from ratehalfclock.study.netlist import SUPPLIES

# The gates of the study, each toggling GCLK at every enabled CLK edge. The wait gate follows CLK
# only and may let the first CLK edge after un-gating pass, so its runs need checks of their own.
GATES = ("rhc_detcg_1",)

# CLK edges at 10 ns + 10 ns * k, rises at even k. EN is low from the start through the gated
# window and rises in the middle of the CLK-high phase at 75 ns or of the CLK-low phase at 85 ns.
# The un-gated window opens a cycle after that. Each window opens QUIET_NS before a CLK rise.
PERIOD_NS = 20.0
FIRST_EDGE_NS = 10.0
QUIET_NS = 2.0
GATED_NS = (28.0, 68.0)
UNGATED_NS = (108.0, 188.0)
ENABLE_NS = {"high": 75.0, "low": 85.0}
STOP_NS = UNGATED_NS[1] + QUIET_NS

# Largest time step. At 0.1 ns, as in the flip-flop bench, Δ came out 25 to 55 ps long and the gated
# energy 14 % high against runs at 10 ps (rhc_detcg_1 at tt); at 0.05 ns they lie within 3 ps and 0.5 %.
STEP_NS = 0.05

# Each run starts GCLK low (the .ic of the start state), so its first edge is a rise. Un-gated in the CLK-high phase the first
# CLK edge is a fall and GCLK follows the complement of CLK (mode C); in the CLK-low phase it is a
# rise and GCLK follows CLK (mode F).
PHASES = ("high", "low")

# Loads on GCLK. The study's figures come from the 16 CLK pins. The 16 pins' Liberty capacitance as
# one capacitor, which is how the Liberty's Δ were taken, serves the check against the Liberty: the
# pins' own switching moves Δ by up to 5 %, more than the Δ lie apart.
LOADS = ("pins", "lumped")
MODES = {"high": "C", "low": "F"}
DELTAS = {("rise", "rise"): "RR", ("fall", "fall"): "FF", ("rise", "fall"): "RF", ("fall", "rise"): "FR"}

# Each Δ of the lumped runs must lie within DELTA_LIMIT of the Liberty's either way, and nearer to it
# than to any other Δ of the Liberty, so that a Δ taken from a swapped edge fails. The Δ of
# rhc_detcg_1 lie 3 to 5 % apart, so the second bound is the tighter.
DELTA_LIMIT = 1.05

WAVEFORM = "wave.txt"
CLOCK_PIN, ENABLE_PIN, GATED_PIN, TREE = "clk", "en", "gclk", "gtree"
CURRENTS = {"gate": "i(vgate)", "pin": "i(vpin)"}


def case(phase, load="pins"):
    return f"enable_{phase}" if load == "pins" else f"{load}_{phase}"


def cycles(window):
    return round((window[1] - window[0]) / PERIOD_NS)


@dataclass
class GateCircuit:
    """A gate and the netlists of the gate, the clock buffer, the EN driver and the load."""
    cell: str
    netlists: dict
    subcircuits: dict

    def probes(self):
        """Waveform column of each net of the gate; its ports are the bench's nodes."""
        sub = self.subcircuits[self.cell]
        ports = {GATE_PINS["enable"]: ENABLE_PIN, GATE_PINS["clock"]: CLOCK_PIN, GATE_PINS["output"]: GATED_PIN}
        unknown = [port for port in sub.ports if port not in ports and port not in SUPPLIES]
        if unknown:
            raise StudyError(f"{self.cell}: port {', '.join(unknown)} is neither EN, CLK nor GCLK")
        missing = [port for port in ports if port not in sub.ports]
        if missing:
            raise StudyError(f"{self.cell}: no port {', '.join(missing)}")
        return {net: f"v({ports[net]})" if net in ports else f"v(xgate.{net.lower()})" for net in sub.nets}

    def body(self, corner, phase, lumped_pf=None):
        """The bench with EN rising in phase, and GCLK into the 16 CLK pins or, given lumped_pf, into
        one capacitor."""
        if phase not in PHASES:
            raise StudyError(f"unknown phase {phase!r}")
        setting = CORNERS[corner]
        storage = info(self.cell).storage
        if storage is None or storage.power_up is None:
            raise StudyError(f"{self.cell}: the library gives no power-up state")
        ports = {name: sub.ports for name, sub in self.subcircuits.items()}
        rising = ENABLE_NS[phase]
        enable = (f"PWL(0 0 {rising - SOURCE_RAMP_NS / 2:g}n 0 {rising + SOURCE_RAMP_NS / 2:g}n {{vdd}})")
        lines = [spice.models(setting["process"]), f".temp {setting['temp']}", OPTIONS,
                 f".param vdd={spice.number(setting['vdd'])}"]
        lines += [f'.include "{Path(path).resolve()}"' for path in self.netlists.values()]
        lines += ["vbuffer vbuffer 0 {vdd}", "vgate vgate 0 {vdd}", "vloads vloads 0 {vdd}", "vdrivers vdrivers 0 {vdd}",
                  f"vclk clk_ideal 0 PULSE(0 {{vdd}} {FIRST_EDGE_NS - SOURCE_RAMP_NS / 2:g}n {SOURCE_RAMP_NS:g}n "
                  f"{SOURCE_RAMP_NS:g}n {PERIOD_NS / 2 - SOURCE_RAMP_NS:g}n {PERIOD_NS:g}n)",
                  instance("xclock", CLOCK_BUFFER, ports[CLOCK_BUFFER], {"A": "clk_ideal", "X": CLOCK_PIN}, "vbuffer"),
                  f"ven en_ideal 0 {enable}",
                  instance("xenable", DATA_BUFFER, ports[DATA_BUFFER], {"A": "en_ideal", "X": ENABLE_PIN}, "vdrivers"),
                  instance("xgate", self.cell, ports[self.cell],
                           {GATE_PINS["enable"]: ENABLE_PIN, GATE_PINS["clock"]: CLOCK_PIN,
                            GATE_PINS["output"]: GATED_PIN}, "vgate"),
                  f"vpin {GATED_PIN} {TREE} 0"]
        lines.append(storage.power_up.ic(setting["vdd"], "xgate"))
        if lumped_pf is not None:
            if not lumped_pf > 0:
                raise StudyError(f"{self.cell}: a lumped load of {lumped_pf} pF")
            return lines + [f"cload {TREE} 0 {spice.number(lumped_pf * 1000)}f"]
        load = info(LOAD_CELL)
        data, output = load.storage.data[0], next(iter(load.outputs))
        for k in range(COPIES):
            lines.append(instance(f"xload{k}", LOAD_CELL, ports[LOAD_CELL],
                                  {data: "0", LOAD_PIN: TREE, output: f"q_{k}"}, "vloads"))
        lines += [f".ic v(xload{k}.store_hi)=0" for k in range(COPIES)]
        return lines

    def job(self, corner, phase, lumped_pf=None):
        vectors = [*CURRENTS.values(), *dict.fromkeys(self.probes().values())]
        commands = ["set wr_singlescale", "set wr_vecnames", f"wrdata {WAVEFORM} {' '.join(vectors)}"]
        load = f"{COPIES} {LOAD_CELL} {LOAD_PIN} pins" if lumped_pf is None else f"{lumped_pf * 1000:g} fF"
        about = f"{self.cell} into {load}, EN rising in the CLK-{phase} phase"
        point = spice.Point("run", about, {}, f"tran {STEP_NS:g}n {STOP_NS:g}n", commands, {})
        return spice.Job(self.cell, corner, case(phase, "pins" if lumped_pf is None else "lumped"),
                         self.body(corner, phase, lumped_pf), [point])


def run_figures(path, phase, vdd, probes):
    """Latency, edge delays, energies, charge into the load and CLK slew of one run, in s, J and C.

    Energies are per CLK cycle from the gate's supply. The load's charge is what flows into the 16
    CLK pins over each GCLK rise and each GCLK fall."""
    columns = [f"v({CLOCK_PIN})", f"v({ENABLE_PIN})", f"v({GATED_PIN})", *CURRENTS.values(), *probes.values()]
    wave = load_waveform(path, list(dict.fromkeys(columns)))
    where = shown(wave.path)
    threshold = vdd / 2

    # EN and the first GCLK edge
    enable = wave.crossings(f"v({ENABLE_PIN})", threshold)
    if [sense for _, sense in enable] != ["rise"]:
        raise StudyError(f"{where}: EN crosses VDD/2 {len(enable)} times, the bench raises it once")
    enabled = enable[0][0]
    gated = wave.crossings(f"v({GATED_PIN})", threshold)
    early = [t for t, _ in gated if t < enabled]
    if early:
        raise StudyError(f"{where}: GCLK moves at {early[0] * 1e9:.3f} ns, while gated")
    if not gated or gated[0][1] != "rise":
        raise StudyError(f"{where}: GCLK does not rise after EN")
    clock = wave.crossings(f"v({CLOCK_PIN})", threshold)
    following = [(t, sense) for t, sense in clock if t > enabled]
    if not following:
        raise StudyError(f"{where}: no CLK edge after EN rises")
    wanted = "fall" if phase == "high" else "rise"
    if following[0][1] != wanted:
        raise StudyError(f"{where}: EN rises in the CLK-{phase} phase, but the next CLK edge is a {following[0][1]}")
    if not following[0][0] < gated[0][0] < following[0][0] + PERIOD_NS / 2 * 1e-9:
        raise StudyError(f"{where}: the first GCLK edge at {gated[0][0] * 1e9:.3f} ns does not follow the CLK "
                         f"{wanted} at {following[0][0] * 1e9:.3f} ns")

    # GCLK after each CLK edge of the un-gated window
    start, stop = (t * 1e-9 for t in UNGATED_NS)
    delays, charge = {}, {"rise": [], "fall": []}
    half = PERIOD_NS / 2 * 1e-9
    for at, sense in clock:
        if not start <= at < stop:
            continue
        answer = [(t, s) for t, s in gated if at < t < at + half]
        if len(answer) != 1:
            raise StudyError(f"{where}: GCLK crosses VDD/2 {len(answer)} times after the CLK {sense} "
                             f"at {at * 1e9:.3f} ns")
        moved, direction = answer[0]
        if (direction == sense) != (MODES[phase] == "F"):
            raise StudyError(f"{where}: GCLK {direction}s at the CLK {sense} at {at * 1e9:.3f} ns, "
                             f"not in mode {MODES[phase]}")
        delays.setdefault(DELTAS[(sense, direction)], []).append(moved - at)
        quiet = QUIET_NS * 1e-9
        charge[direction].append(abs(integral(wave, CURRENTS["pin"], at - quiet, at + half - quiet)))
    if sorted(delays) != sorted(name for (clk, out), name in DELTAS.items() if (clk == out) == (MODES[phase] == "F")):
        raise StudyError(f"{where}: the un-gated window does not hold both CLK edges")

    # the gate's supply and the rises of its nets
    windows = {"gated": GATED_NS, "ungated": UNGATED_NS}
    energy, rates = {}, {}
    for name, window in windows.items():
        begin, end = (t * 1e-9 for t in window)
        energy[name] = supply_energy(wave, CURRENTS["gate"], vdd, begin, end) / cycles(window)
        rates[name] = {net: rises(wave, column, vdd, begin, end) / cycles(window) for net, column in probes.items()}

    return {
        "latency": gated[0][0] - enabled,
        "delays": {name: sum(values) / len(values) for name, values in delays.items()},
        "energy": energy,
        "rates": rates,
        "load_charge": {sense: sum(values) / len(values) for sense, values in charge.items()},
        "clock_slew": slews(wave, f"v({CLOCK_PIN})", vdd, start, stop),
        "next_edge": following[0][0] - enabled,
    }


def hand_energy(capacitance, pin_capacitance, rates, vdd, driven):
    """C V^2 per CLK cycle over the nets that the gate's supply charges: the gate's nets in driven
    ({net: F} in capacitance) and, at each GCLK rise, the load's CLK pins of pin_capacitance each."""
    total = 0.0
    for net in driven:
        if net not in capacitance:
            raise StudyError(f"no capacitance for net {net}")
        total += rates[net] * capacitance[net] * vdd * vdd
    total += rates[GATE_PINS["output"]] * COPIES * pin_capacitance * vdd * vdd
    if total <= 0:
        raise StudyError("no net that the gate drives switches")
    return total


@dataclass(frozen=True)
class GateEntry:
    """One gate at one corner: Δ spread (ns), un-gated energy per CLK cycle (J, mean of both modes),
    area (um2) and the longer un-gating latency of the two CLK phases (ns)."""
    cell: str
    spread: float
    energy: float
    area: float
    latency: float


def liberty_deltas(cell, clock_slew, load_pf):
    """The four edge delays of the gate's Liberty at a CLK slew for each edge (ns) and a load, in ns."""
    found = {}
    for (clock, output), name in DELTAS.items():
        found[name] = cell.clock_to_q(GATE_PINS["output"], GATE_PINS["clock"], clock, clock_slew[clock], load_pf)[output]
    return found


def delta_limits(liberty, limit):
    """{Δ: (its limit, its nearest neighbour)}. The limit is the square root of the ratio to the
    nearest other Δ of the Liberty, where that is below limit: a value within it lies nearer to its
    own Δ than to any other, in ratio."""
    for name, value in liberty.items():
        if not value > 0:
            raise StudyError(f"the Liberty's Δ_{name} is {value:g} ns")
    found = {}
    for name, value in liberty.items():
        nearest = min((other for other in liberty if other != name),
                      key=lambda other: abs(math.log(liberty[other] / value)))
        apart = max(value, liberty[nearest]) / min(value, liberty[nearest])
        found[name] = (min(limit, math.sqrt(apart)), nearest)
    return found


def lumped_pf(library):
    """The 16 CLK pins as one capacitor: the larger of the Liberty's rise and fall capacitance, in pF."""
    return COPIES * max(library.cell(LOAD_CELL).capacitance(LOAD_PIN).values())


def corner_figures(circuit, corner, waveforms, library):
    """Every figure of one gate at one corner from its runs ({(load, phase): waveform}) and its Liberty."""
    vdd = CORNERS[corner]["vdd"]
    probes = circuit.probes()
    found = {(load, phase): run_figures(waveforms[(load, phase)], phase, vdd, probes)
             for load in LOADS for phase in PHASES}
    runs = {phase: found[("pins", phase)] for phase in PHASES}
    lumped = {phase: found[("lumped", phase)] for phase in PHASES}
    cell = library.cell(circuit.cell)
    name = f"{circuit.cell} {corner}"

    # edge delays; the lumped runs' against the Liberty at their CLK slew and load
    delays = {key: value * 1e9 for phase in PHASES for key, value in runs[phase]["delays"].items()}
    load = sum(run["load_charge"][sense] for run in runs.values() for sense in ("rise", "fall")) / (4 * vdd)
    lumped_delays = {key: value * 1e9 for phase in PHASES for key, value in lumped[phase]["delays"].items()}
    clock_slew = {sense: sum(lumped[phase]["clock_slew"][sense] for phase in PHASES) / len(PHASES) * 1e9
                  for sense in ("rise", "fall")}
    capacitor = lumped_pf(library)
    liberty = liberty_deltas(cell, clock_slew, capacitor)
    limits = delta_limits(liberty, DELTA_LIMIT)

    # energy, with the charge into the load's CLK pins apart
    capacitance = netlist.net_capacitance(circuit.subcircuits[circuit.cell], vdd)
    pin = netlist.net_capacitance(circuit.subcircuits[LOAD_CELL], vdd)
    if LOAD_PIN not in pin:
        raise StudyError(f"{LOAD_CELL}: no net {LOAD_PIN}")
    driven = [net for net in circuit.subcircuits[circuit.cell].nets
              if net not in (GATE_PINS["enable"], GATE_PINS["clock"])]
    gated = sum(run["energy"]["gated"] for run in runs.values()) / len(runs)
    gated_hand = sum(hand_energy(capacitance, pin[LOAD_PIN], run["rates"]["gated"], vdd, driven)
                     for run in runs.values()) / len(runs)
    ungated = {MODES[phase]: run["energy"]["ungated"] for phase, run in runs.items()}
    ungated_hand = {MODES[phase]: hand_energy(capacitance, pin[LOAD_PIN], run["rates"]["ungated"], vdd, driven)
                    for phase, run in runs.items()}
    load_share = {MODES[phase]: vdd * run["load_charge"]["rise"] for phase, run in runs.items()}

    # latency: to the next CLK edge, then that edge's Δ from the Liberty
    latency = {phase: run["latency"] * 1e9 for phase, run in runs.items()}
    first = {"high": "FR", "low": "RR"}
    latency_hand = {phase: runs[phase]["next_edge"] * 1e9 + liberty[first[phase]] for phase in PHASES}

    checks = {f"delta_{delta}": Check(f"{name} Δ_{delta} into {capacitor * 1000:.1f} fF against the Liberty, "
                                      f"Δ_{nearest} the nearest other", lumped_delays[delta], liberty[delta], limit)
              for delta, (limit, nearest) in limits.items()}
    checks["energy_gated"] = Check(f"{name} gated energy against C V^2", gated, gated_hand, ENERGY_LIMIT)
    for mode in ungated:
        checks[f"energy_{mode}"] = Check(f"{name} un-gated energy, mode {mode}, against C V^2", ungated[mode],
                                         ungated_hand[mode], ENERGY_LIMIT)
    for phase in PHASES:
        checks[f"latency_{phase}"] = Check(f"{name} un-gating latency, EN in the CLK-{phase} phase, against the "
                                           f"next CLK edge and the Liberty's Δ_{first[phase]}", latency[phase],
                                           latency_hand[phase], TIMING_LIMIT)

    spread = max(delays.values()) - min(delays.values())
    mean = sum(ungated.values()) / len(ungated)
    entry = GateEntry(circuit.cell, spread, mean, cell.area(), max(latency.values()))
    return {"entry": entry, "delays": delays, "lumped_delays": lumped_delays, "liberty_deltas": liberty,
            "delta_limits": limits, "clock_slew": clock_slew, "load": load,
            "liberty_load": capacitor * 1e-12, "energy_gated": gated, "gated_hand": gated_hand,
            "energy_ungated": ungated, "ungated_hand": ungated_hand, "load_share": load_share,
            "latency": latency, "latency_hand": latency_hand, "checks": checks}
