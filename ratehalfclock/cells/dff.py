"""rhc_dff_1, the master-slave flip-flop that captures at every CLK rise, as strips of gate columns.

Device names follow cells/rhc_dff_1.spice (M3 is XMN3 with XMP3).
"""

from ratehalfclock.cells.sequential import SOURCE, Bus, Contact, Gap, Pair, Pin, Strip, Track, draw

# In any order, the gates, contacts, their spacings, two diffusion breaks and the side margins
# take at least 9.76 um, so 20 sites (9.60 um) cannot hold them.
SITES = 21
KEEPER = {"length": 1000, "pmos_width": 420}

# D and Q take the two cell edges, where their pins can widen onto a site centre. The clock
# strip is drawn from clkp to clkn, so that M1 falls 65 nm short of a site centre and the
# alignment fits in the spare width.
STRIPS = (
    # both latches, one diffusion from D to out_s
    Strip((Contact("D"), Pair("M3", "clkn", "clkp"), Contact("store_m"), Pair("M5", "out_m", **KEEPER),
           Contact(SOURCE, "source_m"), Pair("M4", "store_m"), Contact("out_m"),
           Pair("M6", "clkp", "clkn"), Contact("store_s"), Pair("M8", "out_s", **KEEPER),
           Contact(SOURCE, "source_s"), Pair("M7", "store_s"), Contact("out_s"))),

    # local clock
    Strip((Contact("clkp"), Pair("M2", "clkn"), Contact(SOURCE),
           Pair("M1", "CLK", contact="below"), Contact("clkn")), align="M1"),

    # output inverter
    Strip((Contact(SOURCE, "source_q"), Pair("M9", "store_s", nmos_width=620, pmos_width=1000), Contact("Q"))),
)

# Each latch is cross-coupled over its shared source, as in rhc_detff_1. The clocks reach the
# split gates on met1, with clkn on the tracks either side of clkp. store_s crosses the clock
# strip to M9 on track 8 and leaves track 7 empty, because it is held by a weak keeper while
# CLK is low. signoff extract gave 0.56 fF from clkn to store_s with the bar on track 7, and
# 0.40 fF on track 8.
ROUTES = (
    Gap("store_m", ("M4", "store_m")),
    Bus("out_m", "M5", "out_m"),
    Gap("store_s", ("M7", "store_s")),
    Bus("out_s", "M8", "out_s"),
    Gap("clkn", ("M2", "clkn")),
    Track("clkn", 4, ("M3", "clkn")),
    Track("clkp", 5, ("M3", "M6", "clkp")),
    Track("clkn", 6, ("M6", "clkn")),
    Track("store_s", 8, ("M7", "M9")),
)

PINS = (
    Pin("D", "D"),
    Pin("CLK", "M1", use="clock"),
    Pin("Q", "Q", direction="output"),
)


def dff(t):
    return draw(t, "rhc_dff_1", SITES, STRIPS, ROUTES, PINS)
