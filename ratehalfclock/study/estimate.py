"""Second figures for the clock bench: C V^2 over the switching nets, and the Liberty's energies on the pattern."""

from dataclasses import dataclass

from ratehalfclock.char.bench import SLEW_HIGH, SLEW_LOW
from ratehalfclock.study import StudyError
from ratehalfclock.study.bench import BIT_NS, CLOCK_BUFFER, COPIES, SOURCE_RAMP_NS, bit
from ratehalfclock.study.lookup import SENSES
from ratehalfclock.study.workload import LOAD_FF, PATTERN

# A simulated figure must lie within these factors of its second figure, either way. The energy
# window is 1.4 so that a clock energy halved by a bug fails even where short-circuit energy puts
# the clean figure 30 % above C V^2. Pin capacitance, clock-to-Q and the CLK slew differ from the
# Liberty's only by the shape of a real CLK edge, so their windows are tighter.
ENERGY_LIMIT = 1.4
PIN_LIMIT = 1.15
SLEW_LIMIT = 1.15
TIMING_LIMIT = 1.1

# 20-80 % time of the ideal clock source's ramp
SOURCE_SLEW_NS = SOURCE_RAMP_NS * (SLEW_HIGH - SLEW_LOW)


@dataclass(frozen=True)
class Check:
    name: str
    measured: float
    reference: float
    limit: float

    @property
    def ratio(self):
        if self.reference <= 0 or self.measured <= 0:
            raise StudyError(f"{self.name}: {self.measured:.4g} against {self.reference:.4g} cannot be compared")
        return self.measured / self.reference

    @property
    def passed(self):
        return 1 / self.limit <= self.ratio <= self.limit


def hand_clock_energy(capacitance, rates, vdd, bits_per_cycle, nets=None):
    """C V^2 per captured bit of one copy, in J. rates gives the rises per CLK cycle of every probed
    net; each net of copy 0 stands for one copy, and the clock buffer's nets are shared by all.
    nets, where given, limits the sum to those (cell, net) keys."""
    total = 0.0
    for key, rate in rates.items():
        if nets is not None and key not in nets:
            continue
        if key not in capacitance:
            raise StudyError(f"no capacitance for net {key[1]} of {key[0]}")
        share = 1 / COPIES if key[0] == CLOCK_BUFFER else 1
        total += share * rate * capacitance[key] * vdd * vdd
    if total <= 0:
        raise StudyError("no probed net switches")
    return total / bits_per_cycle


def liberty_bit_energy(cell, buffer, pins, clocking, clock_slew, data_slew, vdd, pattern=PATTERN):
    """Energy per bit of one copy on the pattern, in J, summed from the Liberty over one pattern: the
    Q arc's energy at each capturing edge that moves Q, the CLK pin's energy at every other CLK edge,
    the D pin's at every D edge, the CLK pin's C V^2 at each rise, a 16th of the clock buffer's energy,
    and leakage. Slews are in ns."""
    data, clock, output = pins
    load = LOAD_FF / 1000

    clock_energy = cell.pin_energy(clock)
    data_energy = cell.pin_energy(data)
    pin = cell.capacitance(clock)
    tree = COPIES * (pin["rise"] + pin["fall"]) / 2
    driver = buffer.output_energy("X", "A", SOURCE_SLEW_NS, tree)
    output_energy = {edge: cell.output_energy(output, clock, clock_slew[edge], load) for edge in clocking.edges}

    def edge(sense, level=None, moves=None):
        """One CLK edge in pJ; level is D's at a capturing edge, moves Q's new level where it moves."""
        if moves is not None:
            found = output_energy[sense]["rise" if moves else "fall"]
        elif level is not None:
            found = clock_energy[level][sense]
        else:
            found = (clock_energy[0][sense] + clock_energy[1][sense]) / 2
        return found + driver[sense] / COPIES + (pin["rise"] * vdd * vdd if sense == "rise" else 0.0)

    # Each bit has its capturing edge, and a single-edge cell also the opposite edge, where D moves.
    # Both when states of the D pin count alike, because CLK may move with D.
    total = 0.0
    for k, (_, sense) in enumerate(clocking.capturing(len(pattern))):
        new, old = bit(k, pattern), bit(k - 1, pattern)
        total += edge(sense, moves=new) if new != old else edge(sense, level=new)
        if not clocking.dual:
            total += edge("fall" if sense == "rise" else "rise")
        if new != old:
            direction = "rise" if new else "fall"
            total += (data_energy[0][direction] + data_energy[1][direction]) / 2

    # leakage, nW over ns
    total += cell.leakage_nw() * BIT_NS * len(pattern) * 1e-6
    return total * 1e-12 / len(pattern)


def hand_drive_energy(cell, driver, data, vdd, edges, writes, bits):
    """D drive energy per bit of one copy, in J, as the D pin's share and the driver's, from the D
    rises and falls in edges and the number of writes over bits.

    The driver's supply gives the pin its charge only while a node rises, so the pin's share is its
    Liberty rise capacitance times VDD^2 at each write, a rise of a node that D writes. A latch that
    opens at a CLK edge with a 0 while D is 1 is written then too. The driver's share is its Liberty
    internal energy at each D edge into the pin, at the ideal source's slew, and its leakage.
    """
    if writes < edges["rise"]:
        raise StudyError(f"{cell.where('pin', data)}: {writes} writes for {edges['rise']} D rises, "
                         "a D rise must write at least once")
    pin = cell.capacitance(data)
    internal = {sense: driver.output_energy("X", "A", SOURCE_SLEW_NS, pin[sense])[sense] for sense in SENSES}

    pin_share = writes * pin["rise"] * vdd * vdd
    driver_share = sum(edges[sense] * internal[sense] for sense in SENSES)
    driver_share += driver.leakage_nw() * BIT_NS * bits * 1e-6
    return {"pin": pin_share * 1e-12 / bits, "driver": driver_share * 1e-12 / bits}
