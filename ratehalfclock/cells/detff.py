"""rhc_detff_1, the parallel-latch dual-edge flip-flop, as strips of gate columns.

Device names follow cells/rhc_detff_1.spice (M3 is XMN3 with XMP3).
"""

from ratehalfclock.cells.sequential import SOURCE, Bus, Contact, Gap, Pair, Pin, Strip, Track, draw

SITES = 24
KEEPER = {"length": 1000, "pmos_width": 420}

STRIPS = (
    # local clock
    Strip((Contact("clkn"), Pair("M1", "CLK", contact="below"), Contact(SOURCE),
           Pair("M2", "clkn"), Contact("clkp")), align="M1"),

    # output inverter
    Strip((Contact(SOURCE, "source_q"), Pair("M11", "mux", nmos_width=620, pmos_width=1000), Contact("Q"))),

    # both latches and the mux, one diffusion from mux to mux
    Strip((Contact("mux", "mux_lo"), Pair("M9", "clkp", "clkn"), Contact("out_lo"),
           Pair("M7", "store_lo"), Contact(SOURCE, "source_lo"), Pair("M8", "out_lo", **KEEPER),
           Contact("store_lo"), Pair("M6", "clkn", "clkp"), Contact("D"),
           Pair("M3", "clkp", "clkn"), Contact("store_hi"), Pair("M5", "out_hi", **KEEPER),
           Contact(SOURCE, "source_hi"), Pair("M4", "store_hi"), Contact("out_hi"),
           Pair("M10", "clkn", "clkp"), Contact("mux", "mux_hi"))),
)

# Each latch is cross-coupled over its shared source. The low latch's keeper takes its gate
# by poly below the nmos band, and its inverter by li1 in the gap. The high latch uses poly
# below and above, so that source_hi stays clear in the gap: the mux_select_cut test copy
# brings VPWR down there to hold M10 on. The clocks reach the split gates on met1. An nmos
# half always lands on a lower track than the pmos half above it, so clkn takes the tracks
# on both sides of clkp.
ROUTES = (
    Gap("clkn", ("clkn", "M2")),
    Gap("store_lo", ("M7", "store_lo")),
    Bus("out_lo", "M8", "out_lo"),
    Bus("out_hi", "M5", "out_hi"),
    Bus("store_hi", "M4", "store_hi", side="above"),
    Track("mux", 3, ("M11", "mux_lo", "mux_hi")),
    Track("clkn", 4, ("clkn", "M6", "M10")),
    Track("clkp", 5, ("clkp", "M9", "M6", "M3", "M10")),
    Track("clkn", 6, ("clkn", "M9", "M3")),
)

PINS = (
    Pin("D", "D"),
    Pin("CLK", "M1", use="clock"),
    Pin("Q", "Q", direction="output"),
)


def detff(t):
    return draw(t, "rhc_detff_1", SITES, STRIPS, ROUTES, PINS)
