from ratehalfclock.draw.frame import CONTACT, frame

TAP_SITES = 2
LI_ENCLOSURE = 80


def tap(t):
    cell = frame(t, "rhc_tap_1", TAP_SITES, "CORE WELLTAP", body_pins=False)
    middle = cell.width // 2
    half = CONTACT // 2

    # substrate tap to VGND
    cy = (t.ptap_bottom + t.ptap_top) // 2
    cell.rect("mvpsubdiff", t.ptap_inset, t.ptap_bottom, cell.width - t.ptap_inset, t.ptap_top)
    cell.rect("mvpsubdiffcont", middle - half, cy - half, middle + half, cy + half)
    cell.rect("locali", middle - half, 0, middle + half, cy + half + LI_ENCLOSURE)

    # well tap to VPWR
    cy = (t.ntap_bottom + t.ntap_top) // 2
    cell.rect("mvnsubdiff", t.ntap_inset, t.ntap_bottom, cell.width - t.ntap_inset, t.ntap_top)
    cell.rect("mvnsubdiffcont", middle - half, cy - half, middle + half, cy + half)
    cell.rect("locali", middle - half, cy - half - LI_ENCLOSURE, middle + half, t.height)
    return cell
