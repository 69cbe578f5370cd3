"""Tie cells: the output is driven through a device whose gate a diode-connected
device of the other type holds on."""

from ratehalfclock.draw import devices
from ratehalfclock.draw.frame import frame

SITES = 3
LENGTH = 500
NMOS_WIDTH = 420
PMOS_WIDTH = 840
PIN_WIDTH = 260


def tie(t, high):
    name = "rhc_tiehi_1" if high else "rhc_tielo_1"
    cell = frame(t, name, SITES, "CORE TIEHIGH" if high else "CORE TIELOW")
    span = 2 * devices.DIFF_ENCLOSURE + 2 * devices.CONTACT + 2 * devices.CONTACT_TO_GATE + LENGTH
    x0 = (cell.width - span) // 2 // 5 * 5

    # gate between the two bands holds the poly contact
    gate_y = (t.ndiff_top + t.pdiff_bottom) // 2 // 5 * 5
    pad_low = gate_y - devices.CONTACT // 2 - devices.LI_ENCLOSURE
    pad_high = gate_y + devices.CONTACT // 2 + devices.LI_ENCLOSURE
    li_space = 170

    ny0, ny1 = t.ndiff_top - NMOS_WIDTH, t.ndiff_top
    py0, py1 = t.pdiff_bottom, t.pdiff_bottom + PMOS_WIDTH

    # the output's drain contacts stop short of the gate pad's li1
    if high:
        n_rows = {}
        p_rows = {1: (pad_high + li_space + devices.LI_ENCLOSURE - devices.DIFF_END_ENCLOSURE, py1)}
    else:
        n_rows = {1: (ny0, pad_low - li_space - devices.LI_ENCLOSURE + devices.DIFF_END_ENCLOSURE)}
        p_rows = {}
    nmos = devices.strip(cell, "n", x0, ny0, ny1, ["c", LENGTH, "c"], n_rows)
    pmos = devices.strip(cell, "p", x0, py0, py1, ["c", LENGTH, "c"], p_rows)

    gx0, gx1 = nmos.gates[0]
    devices.gate_poly(cell, gx0, gx1, ny0 - devices.POLY_ENDCAP, py1 + devices.POLY_ENDCAP)
    pad = devices.poly_contact(cell, (gx0 + gx1) // 2, gate_y)

    # sources to the rails
    devices.contact_li(cell, nmos, 0, low=0)
    devices.contact_li(cell, pmos, 0, high=t.height)

    # the diode-connected drain joins the gate pad; the other drain is the pin
    if high:
        devices.contact_li(cell, nmos, 1, high=pad[3])
        cell.rect("locali", pad[0], pad[1], nmos.contacts[1] + devices.CONTACT, pad[3])
        pin = devices.contact_li(cell, pmos, 1)
        box = (pin[0], pin[1], pin[0] + PIN_WIDTH, pin[3])
        cell.rect("locali", *box)
        cell.port("HI", "locali", *box, direction="output")
    else:
        devices.contact_li(cell, pmos, 1, low=pad[1])
        cell.rect("locali", pad[0], pad[1], pmos.contacts[1] + devices.CONTACT, pad[3])
        pin = devices.contact_li(cell, nmos, 1)
        box = (pin[0], pin[1], pin[0] + PIN_WIDTH, pin[3])
        cell.rect("locali", *box)
        cell.port("LO", "locali", *box, direction="output")
    return cell
