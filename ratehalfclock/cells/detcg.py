"""rhc_detcg_1, the dual-edge clock gate, as strips of gate columns.

Device names follow cells/rhc_detcg_1.spice (M3 is XMN3 with XMP3). The output inverter's three
fingers are M15a, M15b and M15c.
"""

from ratehalfclock.cells.sequential import SOURCE, Bus, Contact, Gap, Pair, Pin, Strip, Track, draw

# Two strips are the fewest. clkn, clkp and enn each reach one device, so each ends a strip, and
# eleven devices stand on the sources, so a source column ends one too. The gates, contacts,
# spacings, one diffusion break and the side margins take 17.36 um before any step in diffusion
# width, so 36 sites (17.28 um) cannot hold them.
SITES = 37
KEEPER = {"length": 2000, "pmos_width": 420}
OUTPUT = {"nmos_width": 620, "pmos_width": 1000}

# The latches are drawn as in rhc_detff_1 but with their halves swapped, so that next sits at
# both ends of the latch run and mux in its middle. The xor's two legs then share next with the
# latch run, M6 and the GCLK inverter on the left and M5 and the output fingers on the right.
# M2 takes its gate contact below the nmos band, which leaves the gap free for the CLK pin.
STRIPS = (
    # local clock
    Strip((Contact("clkp"), Pair("M2", "clkn", contact="below"), Contact(SOURCE, "source_clk"),
           Pair("M1", "CLK"), Contact("clkn"))),

    # enable inverter, GCLK inverter, xor, both latches, output inverter
    Strip((Contact("enn"), Pair("M3", "EN"), Contact(SOURCE, "source_en"),
           Pair("M4", "GCLK", contact="below"), Contact("gclkn"), Pair("M6", "EN", "enn"),
           Contact("next", "next_lo"), Pair("M10", "clkn", "clkp"), Contact("store_lo"),
           Pair("M12", "out_lo", **KEEPER), Contact(SOURCE, "source_lo"), Pair("M11", "store_lo"),
           Contact("out_lo"), Pair("M13", "clkp", "clkn"), Contact("mux"), Pair("M14", "clkn", "clkp"),
           Contact("out_hi"), Pair("M8", "store_hi"), Contact(SOURCE, "source_hi"),
           Pair("M9", "out_hi", **KEEPER), Contact("store_hi"), Pair("M7", "clkp", "clkn"),
           Contact("next", "next_hi"), Pair("M5", "enn", "EN"), Contact("GCLK", "gclk_a"),
           Pair("M15a", "mux", **OUTPUT), Contact(SOURCE, "source_a"), Pair("M15b", "mux", **OUTPUT),
           Contact("GCLK", "gclk_b"), Pair("M15c", "mux", **OUTPUT), Contact(SOURCE, "source_b"))),
)

# Each latch is cross-coupled over its shared source, its inverter by li1 in the gap and its
# keeper by poly below the nmos band. Six nets cross the whole latch run on tracks 1 to 7, and
# mux takes track 8 from the middle of the run to the output fingers. As in rhc_detff_1, an
# nmos half lands below the pmos half above it, so clkn takes a track below clkp and one above.
# next and GCLK lie between the clock tracks: signoff extract gave 2.88 fF from clkn to clkp
# with the three side by side and 0.74 fF like this, and the extracted gate's CLK to GCLK delay
# at tt fell by about 45 ps. The xor needs EN above enn at M5 and below it at M6, so enn takes
# track 1 to M5 and track 8 to M6, with EN on track 7 between them.
ROUTES = (
    Gap("store_lo", ("store_lo", "M11")),
    Bus("out_lo", "M12", "out_lo"),
    Gap("store_hi", ("M8", "store_hi")),
    Bus("out_hi", "M9", "out_hi"),
    Track("enn", 1, ("enn", "M5")),
    Track("clkn", 2, ("M2", "clkn", "M10", "M14")),
    Track("next", 3, ("next_lo", "next_hi")),
    Track("clkp", 4, ("clkp", "M10", "M13", "M14", "M7")),
    Track("GCLK", 5, ("M4", "gclk_a", "gclk_b")),
    Track("clkn", 6, ("clkn", "M13", "M7")),
    Track("EN", 7, ("M3", "M6", "M5")),
    Track("enn", 8, ("enn", "M6")),
    Track("mux", 8, ("mux", "M15a", "M15b", "M15c")),
)

PINS = (
    Pin("EN", "M3"),
    Pin("CLK", "M1", use="clock"),
    Pin("GCLK", "gclk_a", direction="output", use="clock"),
)


def detcg(t):
    return draw(t, "rhc_detcg_1", SITES, STRIPS, ROUTES, PINS)
