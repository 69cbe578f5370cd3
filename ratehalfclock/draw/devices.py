"""Device strips: diffusion with contact columns and vertical gates."""

from dataclasses import dataclass

CONTACT = 170
CONTACT_SPACE = 170
DIFF_ENCLOSURE = 40
DIFF_END_ENCLOSURE = 60
CONTACT_TO_GATE = 55
POLY_ENDCAP = 130
LI_ENCLOSURE = 80
POLY_CONTACT_ENCLOSURE = 50

KINDS = {
    "n": {"diff": "mvndiff", "fet": "mvnfet", "contact": "mvndiffc"},
    "p": {"diff": "mvpdiff", "fet": "mvpfet", "contact": "mvpdiffc"},
}


@dataclass
class Strip:
    kind: str
    x0: int
    x1: int
    y0: int
    y1: int
    contacts: list
    gates: list


def contact_stack(y0, y1):
    """Contact rows that fit between y0 and y1 with the diffusion's end enclosure."""
    low = y0 + DIFF_END_ENCLOSURE
    high = y1 - DIFF_END_ENCLOSURE
    count = (high - low + CONTACT_SPACE) // (CONTACT + CONTACT_SPACE)
    if count < 1:
        raise ValueError(f"no contact fits between {y0} and {y1} nm")
    used = count * CONTACT + (count - 1) * CONTACT_SPACE
    start = low + ((high - low - used) // 10) * 5
    return [start + k * (CONTACT + CONTACT_SPACE) for k in range(count)]


def strip(cell, kind, x0, y0, y1, sequence, contact_rows=None):
    """Draws diffusion from x0 rightwards: 'c' a contact column, an int a gate of that length.

    contact_rows optionally limits a contact column to a (low, high) span, given by its index.
    """
    layers = KINDS[kind]
    x = x0 + DIFF_ENCLOSURE
    contacts, gates = [], []
    previous = None
    for item in sequence:
        if item == "c":
            if previous == "gate":
                x += CONTACT_TO_GATE
            contacts.append(x)
            x += CONTACT
            previous = "contact"
        else:
            if previous == "contact":
                x += CONTACT_TO_GATE
            gates.append((x, x + item))
            x += item
            previous = "gate"
    x1 = x + DIFF_ENCLOSURE if previous == "contact" else x + 250
    cell.rect(layers["diff"], x0, y0, x1, y1)
    for gx0, gx1 in gates:
        cell.rect(layers["fet"], gx0, y0, gx1, y1)
    rows = contact_rows or {}
    for index, cx in enumerate(contacts):
        low, high = rows.get(index, (y0, y1))
        for cy in contact_stack(low, high):
            cell.rect(layers["contact"], cx, cy, cx + CONTACT, cy + CONTACT)
    return Strip(kind, x0, x1, y0, y1, contacts, gates)


def contact_li(cell, strip, index, low=None, high=None):
    """li1 over a contact column, stretched to low and high if given."""
    cx = strip.contacts[index]
    ys = [y for y in _contact_ys(cell, strip, cx)]
    bottom = min(ys) - LI_ENCLOSURE
    top = max(ys) + CONTACT + LI_ENCLOSURE
    if low is not None:
        bottom = min(bottom, low)
    if high is not None:
        top = max(top, high)
    cell.rect("locali", cx, bottom, cx + CONTACT, top)
    return cx, bottom, cx + CONTACT, top


def _contact_ys(cell, strip, cx):
    layer = KINDS[strip.kind]["contact"]
    from ratehalfclock.template import GRID_NM
    found = [box[1] * GRID_NM for box in cell.rects.get(layer, []) if box[0] * GRID_NM == cx]
    if not found:
        raise ValueError(f"no contacts in column x = {cx} nm")
    return found


def gate_poly(cell, x0, x1, y0, y1):
    cell.rect("poly", x0, y0, x1, y1)


def poly_contact(cell, xc, yc):
    """A poly contact centred at (xc, yc) with its li1 pad; returns the pad."""
    half = CONTACT // 2
    cell.rect("polycont", xc - half, yc - half, xc + half, yc + half)
    pad = (xc - half, yc - half - LI_ENCLOSURE, xc + half, yc + half + LI_ENCLOSURE)
    cell.rect("locali", *pad)
    return pad
