"""The study's ranked tables, its report in Markdown and a bar chart of clock energy per bit in SVG."""

from dataclasses import dataclass
from html import escape

from ratehalfclock.liberty_reader import SENSES
from ratehalfclock.library import CORNERS, info
from ratehalfclock.study.bench import COPIES, DATA_BUFFER, LOAD_FF, PATTERN, WINDOW_BITS
from ratehalfclock.study.estimate import ENERGY_LIMIT, PIN_LIMIT, SLEW_LIMIT, SOURCE_SLEW_NS, TIMING_LIMIT
from ratehalfclock.study.gate import DELTA_LIMIT, ENABLE_NS, GATED_NS, PHASES, UNGATED_NS, cycles

DELTA_NAMES = ("RR", "FF", "RF", "FR")


@dataclass(frozen=True)
class Entry:
    """One flip-flop at one corner: clock energy per bit (J, mean of both D levels), area (um2),
    the largest clock-to-Q and the largest D-to-Q (ns)."""
    cell: str
    clock_energy: float
    area: float
    clock_to_q: float
    data_to_output: float


def femto(joules):
    """Three significant digits, as the report prints energies and capacitances."""
    return f"{joules * 1e15:.3g}"


def pico(seconds_ns):
    text = f"{seconds_ns * 1000:.0f}"
    return "0" if text == "-0" else text


def rank(entries):
    """Clock energy per bit as printed, then area, clock-to-Q, D-to-Q and the name, so that two cells
    whose energies read the same are ordered by area."""
    return sorted(entries, key=lambda entry: (float(femto(entry.clock_energy)), entry.area, entry.clock_to_q,
                                             entry.data_to_output, entry.cell))


def rank_gates(entries):
    """Δ spread as printed, then un-gated energy as printed, area, un-gating latency and the name."""
    return sorted(entries, key=lambda entry: (float(pico(entry.spread)), float(femto(entry.energy)), entry.area,
                                             entry.latency, entry.cell))


def savings(entries):
    """How much less clock energy per bit each dual-edge cell needs than each single-edge cell."""
    words = []
    for dual in entries:
        if not info(dual.cell).storage.dual_edge:
            continue
        for single in entries:
            if info(single.cell).storage.dual_edge:
                continue
            share = 1 - dual.clock_energy / single.clock_energy
            words.append(f"{dual.cell} needs {abs(share) * 100:.0f} % {'less' if share >= 0 else 'more'} "
                         f"clock energy per bit than {single.cell}")
    return words


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def ratio(check):
    return f"{check.ratio:.3f}"


def both(checks, name):
    return f"{ratio(checks[f'{name}_0'])} / {ratio(checks[f'{name}_1'])}"


def mean(by_level):
    return (by_level[0] + by_level[1]) / 2


def markdown(results, command, commit, dirty, schematic, gate_results=None):
    """results and gate_results: {(cell, corner): figures}, as __main__ assembles them."""
    gate_results = gate_results or {}
    netlists = ("the schematics (cells/NAME.spice)" if schematic
                else "the extracted netlists (build/extracted/NAME.spice)")
    tree = " The tree had uncommitted changes." if dirty else ""
    corners = list(dict.fromkeys(corner for _, corner in [*results, *gate_results]))
    studied = " and ".join(word for word, found in (("flip-flop", results), ("clock gate", gate_results)) if found)
    lines = [
        "# Flip-flop and clock gate study",
        "",
        f"Every {studied} below was simulated with ngspice on {netlists}. "
        f"The report was written by `{command}` on commit {commit}.{tree}",
        "",
        "Corners run: " + ", ".join(f"{corner} ({CORNERS[corner]['process']}, {CORNERS[corner]['vdd']:g} V, "
                                   f"{CORNERS[corner]['temp']:g} C)" for corner in corners) + ".",
    ]
    if results:
        lines += flipflop_sections(results)
    if gate_results:
        lines += gate_sections(gate_results)
    return "\n".join(lines) + "\n"


def flipflop_sections(results):
    cells = list(dict.fromkeys(cell for cell, _ in results))
    corners = list(dict.fromkeys(corner for _, corner in results))
    lines = [
        "",
        "## Flip-flops",
        "",
        f"The flip-flops run at equal throughput, 100 Mbit/s, with {COPIES} copies on one rhc_buf_4 driven from "
        f"an ideal clock source and Q of each copy into {LOAD_FF:g} fF. A dual-edge cell runs at a 50 MHz clock "
        "and a single-edge cell at 100 MHz.",
        "",
        "### Ranking",
        "",
        "The flip-flops are ranked by clock energy per bit, then by area, clock-to-Q and D-to-Q. "
        "D-to-Q is the largest setup plus clock-to-Q over the capturing edges and the two senses of D, "
        "and clock-to-Q is the largest of its edges and senses.",
    ]
    for corner in corners:
        entries = rank([results[(cell, corner)]["entry"] for cell in cells if (cell, corner) in results])
        rows = [[str(place), entry.cell, femto(entry.clock_energy), f"{entry.area:.2f}", pico(entry.clock_to_q),
                 pico(entry.data_to_output)] for place, entry in enumerate(entries, start=1)]
        lines += ["", f"{corner}:", ""]
        lines += table(["rank", "cell", "clock energy per bit (fJ)", "area (um2)", "clock-to-Q (ps)",
                        "D-to-Q (ps)"], rows)
        saving = savings(entries)
        if saving:
            lines += ["", f"At {corner}, " + ", and ".join(saving) + "."]

    lines += [
        "",
        "### Clock energy and clock-pin capacitance",
        "",
        f"D of every copy is held by one source. The clock energy is what the buffer's supply and the "
        f"cells' supply give over {WINDOW_BITS} bit times after two bits of start-up, divided by "
        f"{COPIES} copies and {WINDOW_BITS} bits. The D source and the ideal clock source are not counted. "
        "The hand figure is C V^2 for each rise of every net of one copy and of the buffer that switches "
        "in the run, with wiring from the netlist (a coupling capacitor counts in full on each of its "
        "nets) and the devices' gate and junction capacitance. The buffer's share is checked alike "
        "against its own nets and the CLK pin nets that it charges. The clock-pin capacitance is the charge "
        "into the CLK pin of one copy over each edge divided by VDD, against the Liberty's figure, which "
        "is the larger of the two D states at a 300 ps ramp. The ratios must lie within "
        f"{ENERGY_LIMIT:g} (energy) and {PIN_LIMIT:g} (capacitance) either way.",
        "",
    ]
    rows = []
    for (cell, corner), found in results.items():
        energy, checks = found["clock_energy"], found["checks"]
        rows.append([cell, corner, femto(energy[0]), femto(energy[1]), femto(mean(energy)),
                     femto(mean(found["hand"])), both(checks, "clock_energy"), femto(mean(found["buffer_share"])),
                     femto(mean(found["buffer_hand"])), both(checks, "buffer")])
    lines += table(["cell", "corner", "D = 0 (fJ)", "D = 1 (fJ)", "mean (fJ)", "C V^2 (fJ)", "ratio, D = 0 / D = 1",
                    "of which buffer (fJ)", "buffer C V^2 (fJ)", "ratio, D = 0 / D = 1"], rows)
    lines.append("")
    rows = []
    for (cell, corner), found in results.items():
        pin = found["pin_capacitance"]
        row = [cell, corner]
        for sense in SENSES:
            row += [femto(pin[0][sense]), femto(pin[1][sense]), femto(found["liberty_capacitance"][sense]),
                    ratio(found["checks"][f"pin_{sense}"])]
        row.append(femto(sum(pin[level][sense] for level in (0, 1) for sense in SENSES) / 4))
        rows.append(row)
    lines += table(["cell", "corner", "rise, D = 0 (fF)", "rise, D = 1 (fF)", "rise, Liberty (fF)", "ratio",
                    "fall, D = 0 (fF)", "fall, D = 1 (fF)", "fall, Liberty (fF)", "ratio", "mean (fF)"], rows)

    lines += [
        "",
        "### Total energy",
        "",
        f"The same bench runs the pattern {PATTERN}, D of each copy through its own {DATA_BUFFER}. "
        "The total energy is what the buffer's, the cells' and the D drivers' supplies give over one whole "
        "pattern, less the C V^2 of the Q loads at each rise, divided by the copies and the bits. It includes "
        "the D drive energy, which is also shown apart below. The clock energy beside them is the mean with "
        "D held, from the section above. The second figure adds up the Liberty's "
        "energies for the same edges: the Q arc where Q moves, the CLK pin's otherwise, the D pin's at each "
        "D edge, the CLK pin's C V^2, a share of the clock buffer's energy, leakage, and the hand figure of "
        "the D drive energy.",
        "",
    ]
    rows = [[cell, corner, femto(found["entry"].clock_energy), femto(found["drive_energy"]),
             femto(found["total_energy"]), femto(found["load_share"]), femto(found["liberty_total"]),
             ratio(found["checks"]["total_energy"])] for (cell, corner), found in results.items()]
    lines += table(["cell", "corner", "clock energy per bit (fJ)", "D drive energy per bit (fJ)",
                    "total energy per bit (fJ)", "load C V^2 removed (fJ)", "from the Liberty (fJ)", "ratio"], rows)

    lines += [
        "",
        "### D drive energy",
        "",
        f"The {COPIES} D drivers of the pattern run share one supply of their own. The D drive energy is "
        "what it gives over the same window, divided by the copies and the bits, so it holds the charge of "
        "the D pins as well as the drivers' own switching and leakage. The D pin of copy 0 must rise and "
        "fall exactly as often as the pattern in the window.",
        "",
        "The hand figure counts the D pin's Liberty rise capacitance times VDD^2 at each write, and adds "
        f"the Liberty's internal energy of {DATA_BUFFER} at each D edge into the pin's rise or fall "
        f"capacitance at the ideal source's {SOURCE_SLEW_NS * 1000:.0f} ps slew, and its leakage. A write is "
        "a rise of a net that D reaches through a transistor's channel (a latch's storage node), counted on "
        "copy 0, or a D rise where D reaches no such net. Only rises count, because the supply gives the pin "
        "no charge while it falls. A latch that opens at a CLK edge while it holds 0 and D is 1 is written "
        "then, so in rhc_detff_1, whose D feeds both latches, every D rise is followed by a second write at "
        "the next CLK edge, and the D pin draws its charge twice. The master latch of rhc_dff_1 opens as D "
        f"moves, so it is written once. The ratio must lie within {ENERGY_LIMIT:g} either way.",
        "",
    ]
    rows = []
    for (cell, corner), found in results.items():
        hand, capacitance = found["drive_hand"], found["data_capacitance"]
        rows.append([cell, corner, f"{found['data_edges']['rise']} / {found['data_edges']['fall']}",
                     str(sum(found["writes"].values())), femto(found["drive_energy"]),
                     f"{femto(capacitance['rise'])} / {femto(capacitance['fall'])}",
                     femto(hand["pin"]), femto(hand["driver"]), femto(sum(hand.values())),
                     ratio(found["checks"]["drive_energy"])])
    lines += table(["cell", "corner", f"D rises / falls in {WINDOW_BITS} bits", "writes",
                    "D drive energy per bit (fJ)", "D pin rise / fall, Liberty (fF)", "C V^2 of the writes (fJ)",
                    f"{DATA_BUFFER} own energy (fJ)", "hand figure (fJ)", "ratio"], rows)

    lines += [
        "",
        "### Timing",
        "",
        "Clock-to-Q, setup and hold are read from the Liberty of each corner and interpolated at a "
        f"{LOAD_FF:g} fF load and at the slews measured on the pattern: CLK at the pin of one of the "
        f"{COPIES} copies that rhc_buf_4 drives, and D from rhc_buf_1 into one D pin. A rising slew runs "
        "from the last 20 % crossing before the 50 % crossing to the first 80 % crossing after it, and a "
        f"falling one the other way round. The CLK slew must lie within {SLEW_LIMIT:g} of the Liberty's "
        f"transition of rhc_buf_4 into {COPIES} CLK pins either way. The D slew has no second figure, "
        "because the load that D meets changes while it moves (a latch opens or a keeper is overwritten). "
        "A sense names the edge of D and of Q alike. The simulated clock-to-Q is the mean over the edges "
        f"of the pattern that move Q of that copy, and it must lie within {TIMING_LIMIT:g} of the "
        "Liberty's either way. Setup and hold are not simulated again here.",
        "",
    ]
    rows = []
    for (cell, corner), found in results.items():
        for edge, figures in found["timing"].items():
            row = [cell, corner, edge, pico(found["clock_slew"][edge]), pico(found["liberty_slew"][edge]),
                   f"{pico(found['data_slew']['rise'])} / {pico(found['data_slew']['fall'])}"]
            for sense in SENSES:
                row += [pico(figures["tcq"][sense]), pico(found["measured_tcq"][(edge, sense)])]
            for kind in ("setup", "hold"):
                row += [pico(figures[kind]["rise"]), pico(figures[kind]["fall"])]
            rows.append(row)
    lines += table(["cell", "corner", "CLK edge", "CLK slew (ps)", "rhc_buf_4 Liberty (ps)",
                    "D slew, rise / fall (ps)",
                    "clock-to-Q, rise (ps)", "simulated", "clock-to-Q, fall (ps)", "simulated",
                    "setup, rise (ps)", "setup, fall (ps)", "hold, rise (ps)", "hold, fall (ps)"], rows)
    return lines


def gate_sections(gate_results):
    cells = list(dict.fromkeys(cell for cell, _ in gate_results))
    corners = list(dict.fromkeys(corner for _, corner in gate_results))
    lines = [
        "",
        "## Clock gates",
        "",
        f"Each gate drives the CLK pins of {COPIES} rhc_detff_1 (D held at 0) from GCLK, with CLK at 50 MHz "
        "through rhc_buf_4 from an ideal source and EN through rhc_buf_1. Each run starts GCLK low (the gate "
        "has no defined power-up level), and EN is low from the start, so GCLK holds low until EN rises "
        f"in the middle of a CLK phase ({ENABLE_NS['high']:g} ns in the CLK-high phase, "
        f"{ENABLE_NS['low']:g} ns in the CLK-low phase, one run each). Raised in the CLK-high phase, the next CLK "
        "edge is a fall, GCLK rises with it and from then on follows the complement of CLK (mode C, which gives "
        "Δ_RF and Δ_FR). Raised in the CLK-low phase, GCLK follows CLK (mode F, Δ_RR and Δ_FF). Each Δ is the "
        f"mean over {cycles(UNGATED_NS)} cycles from the 50 % crossing of CLK at the gate's pin to that of GCLK, "
        "and the spread is the largest Δ less the smallest. The un-gating latency runs from EN's 50 % crossing "
        "at the gate's pin to GCLK's first.",
        "",
        "The gates are ranked by Δ spread, then by un-gated energy per CLK cycle (the mean of both modes), "
        "area and the longer un-gating latency of the two phases. The wait gate rhc_detcgw_1 will join this "
        "table once it is drawn. It follows CLK only, so it will have Δ_RR and Δ_FF but no Δ_RF or Δ_FR.",
    ]
    for corner in corners:
        entries = rank_gates([gate_results[(cell, corner)]["entry"] for cell in cells
                              if (cell, corner) in gate_results])
        rows = [[str(place), entry.cell, pico(entry.spread), femto(entry.energy), f"{entry.area:.2f}",
                 pico(entry.latency)] for place, entry in enumerate(entries, start=1)]
        lines += ["", f"{corner}:", ""]
        lines += table(["rank", "cell", "Δ spread (ps)", "un-gated energy per cycle (fJ)", "area (um2)",
                        "un-gating latency (ps)"], rows)

    lines += [
        "",
        "### Edge delays",
        "",
        "The load is the charge into the 16 CLK pins over each GCLK edge divided by VDD. The Liberty's Δ "
        "were taken into a plain capacitor, and the pins' own switching moves Δ by a few per cent, so the "
        "check against the Liberty runs the same two cases once more with GCLK into one capacitor of 16 times "
        "the Liberty's rhc_detff_1 CLK pin capacitance. Each of those Δ is compared with the gate's Liberty "
        "at that capacitance and at the CLK slew measured at the gate's pin (20 to 80 %). It must lie within "
        f"{DELTA_LIMIT:g} of the Liberty's Δ either way, and within the square root of that Δ's ratio to its "
        "nearest neighbour in the Liberty, so that it lies nearer its own Δ than any other and a Δ taken "
        "from a swapped edge fails. The limit column gives the tighter of the two.",
        "",
    ]
    rows = []
    for (cell, corner), found in gate_results.items():
        delays = found["delays"]
        rows.append([cell, corner, f"{found['load'] * 1e15:.1f}", *(pico(delays[name]) for name in DELTA_NAMES),
                     pico(found["entry"].spread)])
    lines += table(["cell", "corner", "load (fF)", *(f"Δ_{name} (ps)" for name in DELTA_NAMES), "spread (ps)"], rows)
    lines.append("")
    rows = []
    for (cell, corner), found in gate_results.items():
        lumped, liberty = found["lumped_delays"], found["liberty_deltas"]
        for name in DELTA_NAMES:
            limit, nearest = found["delta_limits"][name]
            rows.append([cell, corner, f"{found['liberty_load'] * 1e15:.1f}",
                         f"{pico(found['clock_slew']['rise'])} / {pico(found['clock_slew']['fall'])}", f"Δ_{name}",
                         pico(lumped[name]), pico(liberty[name]), ratio(found["checks"][f"delta_{name}"]),
                         f"{limit:.4f}", f"Δ_{nearest} ({pico(liberty[nearest])})"])
    lines += table(["cell", "corner", "capacitor (fF)", "CLK slew, rise / fall (ps)", "Δ", "simulated (ps)",
                    "Liberty (ps)", "ratio", "limit", "nearest in the Liberty (ps)"], rows)

    lines += [
        "",
        "### Energy and un-gating latency",
        "",
        f"The energy is what the gate's own supply gives per CLK cycle, over {cycles(GATED_NS)} cycles while "
        f"gated and over {cycles(UNGATED_NS)} un-gated cycles in each mode. The clock buffer, the EN driver and "
        "the 16 flip-flops have supplies of their own, which are not counted. The un-gated energy includes the "
        "charge that GCLK puts into the 16 CLK pins at each rise, which is also shown apart as VDD times the "
        "charge through the GCLK wire. The hand figure is C V^2 for each rise of every net of the gate but CLK "
        "and EN, with wiring from the netlist and the devices' gate and junction capacitance, plus 16 times "
        "the CLK net of rhc_detff_1's netlist at each GCLK rise. The ratios must lie within "
        f"{ENERGY_LIMIT:g} either way. Each latency is checked against the time from EN to the next CLK edge "
        "plus the Liberty's Δ of that edge (Δ_FR after the CLK-high phase, Δ_RR after the CLK-low phase), "
        f"within {TIMING_LIMIT:g}.",
        "",
    ]
    rows = []
    for (cell, corner), found in gate_results.items():
        checks = found["checks"]
        row = [cell, corner, femto(found["energy_gated"]), femto(found["gated_hand"]), ratio(checks["energy_gated"])]
        for mode in ("F", "C"):
            row += [femto(found["energy_ungated"][mode]), femto(found["load_share"][mode]),
                    femto(found["ungated_hand"][mode]), ratio(checks[f"energy_{mode}"])]
        rows.append(row)
    lines += table(["cell", "corner", "gated (fJ)", "C V^2 (fJ)", "ratio", "mode F (fJ)", "of which CLK pins (fJ)",
                    "C V^2 (fJ)", "ratio", "mode C (fJ)", "of which CLK pins (fJ)", "C V^2 (fJ)", "ratio"], rows)
    lines.append("")
    rows = []
    for (cell, corner), found in gate_results.items():
        row = [cell, corner]
        for phase in PHASES:
            row += [pico(found["latency"][phase]), pico(found["latency_hand"][phase]),
                    ratio(found["checks"][f"latency_{phase}"])]
        rows.append(row)
    lines += table(["cell", "corner", "latency, EN in CLK-high (ps)", "next edge + Liberty Δ (ps)", "ratio",
                    "latency, EN in CLK-low (ps)", "next edge + Liberty Δ (ps)", "ratio"], rows)
    return lines


CHART_COLOURS = ("#3b6ea5", "#c8553d", "#6a994e", "#8d6a9f")


def chart(results):
    """Grouped bars of clock energy per bit, one group per cell and one bar per corner."""
    cells = list(dict.fromkeys(cell for cell, _ in results))
    corners = list(dict.fromkeys(corner for _, corner in results))
    values = {key: found["entry"].clock_energy * 1e15 for key, found in results.items()}
    top = max(values.values())
    left, bottom, height, bar, gap = 40, 60, 240, 36, 60
    group = bar * len(corners) + gap
    width = max(left + group * len(cells) + 20, left + 150 * len(corners) + 20, 360)
    total = bottom + height + 70
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{total}" '
             f'font-family="sans-serif" font-size="12">',
             f'<rect width="{width}" height="{total}" fill="white"/>',
             f'<text x="{left}" y="24" font-size="14">Clock energy per captured bit (fJ)</text>',
             f'<line x1="{left}" y1="{bottom + height}" x2="{width - 10}" y2="{bottom + height}" stroke="black"/>']
    for n, cell in enumerate(cells):
        x0 = left + gap / 2 + n * group
        for m, corner in enumerate(corners):
            if (cell, corner) not in values:
                continue
            value = values[(cell, corner)]
            size = height * value / top
            x = x0 + m * bar
            y = bottom + height - size
            parts.append(f'<rect x="{x:.1f}" y="{y:.1f}" width="{bar - 4}" height="{size:.1f}" '
                         f'fill="{CHART_COLOURS[m % len(CHART_COLOURS)]}"/>')
            parts.append(f'<text x="{x + (bar - 4) / 2:.1f}" y="{y - 4:.1f}" '
                         f'text-anchor="middle">{value:.3g}</text>')
        parts.append(f'<text x="{x0 + bar * len(corners) / 2:.1f}" y="{bottom + height + 18}" '
                     f'text-anchor="middle">{escape(cell)}</text>')
    for m, corner in enumerate(corners):
        x, y = left + m * 150, bottom + height + 40
        colour = CHART_COLOURS[m % len(CHART_COLOURS)]
        parts.append(f'<rect x="{x}" y="{y}" width="12" height="12" fill="{colour}"/>')
        parts.append(f'<text x="{x + 18}" y="{y + 11}">{escape(corner)}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"
