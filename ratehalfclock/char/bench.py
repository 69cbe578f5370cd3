"""Testbench decks for one cell at one corner: ramps in, plain capacitors out."""

import re
from dataclasses import dataclass
from pathlib import Path

from ratehalfclock import spice
from ratehalfclock.char import logic

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
SUPPLY_NODES = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}

# Thresholds, as shares of VDD
DELAY_AT = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# Grids. Drive N cells take N times the loads of drive 1.
INDEX_SLEW = (0.03, 0.1, 0.3, 1.0, 3.0)
INDEX_LOAD_DRIVE_1 = (0.001, 0.005, 0.015, 0.04, 0.1)
WORKLOAD_LOAD = 0.021

# The clock gate's output inverter has three fingers of rhc_inv_1's devices, so it takes the loads
# of drive 3 (3 to 300 fF). 16 rhc_detff_1 CLK pins are a grid point (45 fF), and a domain with
# its wiring (45 to 60 fF) lies in the span above it.
OUTPUT_FINGERS = {"rhc_detcg_1": 3}

# Nominal point for pin capacitance and input energy
NOMINAL_SLEW = INDEX_SLEW[2]
NOMINAL_LOAD = WORKLOAD_LOAD

# Transient window. The output must be within SETTLED of its rail at both ends of the window,
# so a window that is too short fails instead of cutting a crossing or the supply charge short.
START_NS = 0.1
SETTLE_NS = 3.0
SETTLE_NS_PER_PF = 150.0
SETTLED = 0.01

# Largest time step: 1 ps, or a 10000th of the window where that is longer
STEP_NS = 0.001
STEPS = 10000

# gmin stays at the ngspice default of 1e-12 S. At tt it carries most of the leakage figure
# (3.3 pA across each reverse-biased junction), so a re-simulation must use the same value.
OPTIONS = ".options reltol=1e-4 abstol=1e-15 vntol=1e-7"


class BenchError(RuntimeError):
    pass


def ports(netlist, name):
    """The port list of subcircuit name in a SPICE file, continuation lines included."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read netlist {netlist}: {error.strerror}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise BenchError(f"{netlist} has no .subckt {name}")


def drive(name):
    found = re.search(r"_(\d+)$", name)
    if not found:
        raise BenchError(f"{name} has no drive suffix")
    return OUTPUT_FINGERS.get(name, int(found.group(1)))


def grid(name):
    strength = drive(name)
    loads = [round(load * strength, 6) for load in INDEX_LOAD_DRIVE_1]
    if not loads[0] < WORKLOAD_LOAD < loads[-1]:
        raise BenchError(f"{name}: the {WORKLOAD_LOAD} pF workload load is not inside "
                         f"the load index {loads[0]} to {loads[-1]} pF")
    return list(INDEX_SLEW), loads


def window(name, slew, load):
    """Start, stop and largest step of a transient, in ns."""
    ramp = slew / 0.6
    stop = START_NS + ramp + SETTLE_NS + SETTLE_NS_PER_PF * load / drive(name)
    step = max(STEP_NS, stop / STEPS)
    return START_NS, stop, step


def node(pin):
    return pin.lower()


@dataclass
class Bench:
    cell: str
    corner: str
    process: str
    vdd: float
    temp: float
    netlist: Path
    inputs: tuple
    outputs: dict

    def __post_init__(self):
        self.netlist = Path(self.netlist)
        found = ports(self.netlist, self.cell)
        expected = set(self.inputs) | set(self.outputs) | set(SUPPLIES)
        if set(found) != expected or len(found) != len(expected):
            raise BenchError(f"{self.netlist}: ports {' '.join(found)} are not the pins "
                             f"{' '.join(sorted(expected))}")
        self.port_order = found

    def body(self, models=True):
        lines = [spice.models(self.process)] if models else []
        lines += [
            f'.include "{self.netlist.resolve()}"',
            f".temp {self.temp}",
            OPTIONS,
            f".param ch_vdd={spice.number(self.vdd)} ch_t0={spice.number(START_NS)}n "
            f"ch_ramp=1n ch_cload=1f",
            ".param " + " ".join(f"ch_{node(pin)}_0=0 ch_{node(pin)}_1=0" for pin in self.inputs)
            if self.inputs else "",
            "VPWR vpwr 0 {ch_vdd}",
        ]
        for pin in self.inputs:
            start, end = f"{{ch_{node(pin)}_0}}", f"{{ch_{node(pin)}_1}}"
            lines.append(f"V{node(pin)} {node(pin)} 0 PWL(0 {start} {{ch_t0}} {start} "
                         f"{{ch_t0+ch_ramp}} {end})")
        nodes = [SUPPLY_NODES.get(port, node(port)) for port in self.port_order]
        lines.append(f"XDUT {' '.join(nodes)} {self.cell}")
        if self.inputs:
            for pin in self.outputs:
                lines.append(f"C{node(pin)} {node(pin)} 0 {{ch_cload}}")
        return [line for line in lines if line]

    def levels(self, start, end):
        params = {}
        for pin in self.inputs:
            params[f"ch_{node(pin)}_0"] = self.vdd * start[pin]
            params[f"ch_{node(pin)}_1"] = self.vdd * end[pin]
        return params

    def outputs_at(self, state):
        return {pin: int(logic.parse(function)[0](state)) for pin, function in self.outputs.items()}

    def edge(self, name, about, side, pin, edge, slew, load, charge=False):
        """A transient in which pin makes one edge with the side inputs held."""
        before = {**side, pin: 0 if edge == "rise" else 1}
        after = {**side, pin: 1 - before[pin]}
        start, stop, step = window(self.cell, slew, load)
        half, low, high = (self.vdd * share for share in (DELAY_AT, SLEW_LOW, SLEW_HIGH))
        edge_word = {"rise": "RISE", "fall": "FALL"}
        params = {"ch_ramp": slew / 0.6 * 1e-9, "ch_cload": load * 1e-12, **self.levels(before, after)}
        at_start, at_stop = f"{start:.9g}n", f"{stop:.9g}n"
        commands = [
            f"meas tran {name}_qsupply INTEG i(vpwr) FROM={at_start} TO={at_stop}",
            f"meas tran {name}_isupply0 FIND i(vpwr) AT={at_start}",
            f"meas tran {name}_isupply1 FIND i(vpwr) AT={at_stop}",
        ]
        results = {"qsupply": f"{name}_qsupply", "isupply0": f"{name}_isupply0",
                    "isupply1": f"{name}_isupply1"}
        if charge:
            commands.append(f"meas tran {name}_qin INTEG i(v{node(pin)}) FROM={at_start} TO={at_stop}")
            results["qin"] = f"{name}_qin"
        was, now = self.outputs_at(before), self.outputs_at(after)
        for out in self.outputs:
            tag = node(out)
            commands += [
                f"meas tran {name}_{tag}_v0 FIND v({tag}) AT={at_start}",
                f"meas tran {name}_{tag}_v1 FIND v({tag}) AT={at_stop}",
            ]
            results |= {f"{out}.v0": f"{name}_{tag}_v0", f"{out}.v1": f"{name}_{tag}_v1"}
            if was[out] == now[out]:
                continue
            word = edge_word["rise" if now[out] else "fall"]
            first, second = (low, high) if now[out] else (high, low)
            commands += [
                f"meas tran {name}_{tag}_delay TRIG v({node(pin)}) VAL={half:.9g} "
                f"{edge_word[edge]}=1 TARG v({tag}) VAL={half:.9g} {word}=1",
                f"meas tran {name}_{tag}_slew TRIG v({tag}) VAL={first:.9g} {word}=1 "
                f"TARG v({tag}) VAL={second:.9g} {word}=1",
            ]
            results |= {f"{out}.delay": f"{name}_{tag}_delay", f"{out}.slew": f"{name}_{tag}_slew"}
        # The run goes on two steps past the window, so the measurements at its end never
        # fall on the last time point.
        analysis = f"tran {step:.9g}n {stop + 2 * step:.9g}n 0 {step:.9g}n"
        context = {"window": (start, stop), "before": was, "after": now, "load": load,
                   "edge": edge}
        return spice.Point(name, about, params, analysis, commands, results, context)

    def static(self, name, about, state):
        """An operating point with the inputs held in state."""
        commands = [f"let {name}_isupply = i(vpwr)"]
        results = {"isupply": f"{name}_isupply"}
        for out in self.outputs:
            commands.append(f"let {name}_{node(out)}_v = v({node(out)})")
            results[f"{out}.v"] = f"{name}_{node(out)}_v"
        return spice.Point(name, about, self.levels(state, state), "op", commands, results)
