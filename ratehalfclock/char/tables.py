"""Figures from ngspice results: delays, slews, energies, pin capacitance, leakage, tie levels."""

from ratehalfclock.char.bench import SETTLED

NS = 1e9
PF = 1e12
PJ = 1e12
NW = 1e9

# Tie outputs must sit within this share of VDD from their rail
TIE_MARGIN = 0.1


class CharError(RuntimeError):
    pass


def tidy(value):
    return float(f"{value:.6g}")


def worst(candidates):
    """The candidate with the largest delay (the first of equal ones)."""
    if not candidates:
        raise CharError("no candidate to pick the worst delay from")
    chosen = candidates[0]
    for candidate in candidates[1:]:
        if candidate["delay"] > chosen["delay"]:
            chosen = candidate
    return chosen


def check_rails(where, point, values, vdd):
    """Every output starts and ends the window within SETTLED of the rail its function gives."""
    for pin, level in point.context["before"].items():
        start = values[f"{pin}.v0"]
        end = values[f"{pin}.v1"]
        final = point.context["after"][pin]
        if abs(start - vdd * level) > SETTLED * vdd:
            raise CharError(f"{where}: {pin} starts at {start:.4g} V, not at its "
                            f"{'high' if level else 'low'} rail")
        if abs(end - vdd * final) > SETTLED * vdd:
            raise CharError(f"{where}: {pin} ends the window at {end:.4g} V, not settled at its "
                            f"{'high' if final else 'low'} rail")


def edge_energy(point, values, vdd):
    """Internal energy in J: supply energy less leakage, less the CV^2 of loads that VPWR charges."""
    start, stop = point.context["window"]
    duration = (stop - start) / NS
    supplied = -values["qsupply"] * vdd
    leakage = -0.5 * (values["isupply0"] + values["isupply1"]) * vdd * duration
    load = point.context["load"] / PF
    rising = [pin for pin, level in point.context["after"].items()
              if level and not point.context["before"][pin]]
    return supplied - leakage - len(rising) * load * vdd * vdd


def edge_figures(where, point, values, vdd, pin):
    check_rails(where, point, values, vdd)
    return {
        "delay": values[f"{pin}.delay"] * NS,
        "slew": values[f"{pin}.slew"] * NS,
        "energy": edge_energy(point, values, vdd) * PJ,
    }


def input_capacitance(where, point, values, vdd):
    """Charge into the pin over the swing, in pF."""
    check_rails(where, point, values, vdd)
    sign = 1 if point.context["edge"] == "rise" else -1
    charge = -values["qin"] * sign
    if charge <= 0:
        raise CharError(f"{where}: the input draws no charge over its {point.context['edge']} "
                        f"({values['qin']:.4g} C)")
    return charge / vdd * PF


def leakage(where, values, vdd):
    current = -values["isupply"]
    if current < 0:
        raise CharError(f"{where}: VPWR sinks {-current:.4g} A in a static state")
    return current * vdd * NW


def tie_level(where, pin, function, volts, vdd):
    """The tie output voltage, or an error when it is not within TIE_MARGIN of its rail."""
    if function not in ("0", "1"):
        raise CharError(f"{where}: {pin} = {function!r} is not a constant")
    rail = vdd if function == "1" else 0.0
    if abs(volts - rail) > TIE_MARGIN * vdd:
        raise CharError(f"{where}: {pin} sits at {volts:.4g} V, more than "
                        f"{TIE_MARGIN:.0%} of VDD from {rail:g} V")
    return volts
