"""The parts every row cell shares: rails, wells, implant bands and properties."""

from ratehalfclock.mag import MagCell

CONTACT = 170
MCON_ENCLOSURE = 0


def hint(cell, *boxes):
    return " ".join(cell.boxes(*box) for box in boxes)


def frame(t, name, sites, lef_class, body_pins=True):
    width = sites * t.site_width
    cell = MagCell(name)
    cell.width = width
    cell.template = t
    half_li = t.li1_rail // 2
    half_m1 = t.met1_rail // 2
    top = t.height

    # wells
    cell.rect("nwell", 0, t.nwell_bottom, width, t.nwell_top)
    cell.rect("pwell", 0, 0, width, t.nwell_bottom)

    # rails and their contacts
    for y in (0, top):
        cell.rect("locali", 0, y - half_li, width, y + half_li)
        cell.rect("metal1", 0, y - half_m1, width, y + half_m1)
        for x in t.columns(width):
            cell.rect("viali", x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)

    cell.port("VGND", "metal1", 0, -half_m1, width, half_m1, use="ground", direction="bidirectional", abutment=True)
    if body_pins:
        cell.port("VNB", "pwell", 0, 0, width, t.nwell_bottom, use="ground", direction="bidirectional")
        cell.port("VPB", "nwell", 0, t.nwell_bottom, width, t.nwell_top, use="power", direction="bidirectional")
    cell.port("VPWR", "metal1", 0, top - half_m1, width, top + half_m1, use="power", direction="bidirectional", abutment=True)

    # abutment box, LEF view and mask hints across the whole width
    cell.prop("FIXED_BBOX", cell.boxes(0, 0, width, top))
    cell.prop("LEFclass", lef_class)
    cell.prop("LEFsite", t.site_name)
    cell.prop("LEFsymmetry", t.cell_symmetry)
    cell.prop("MASKHINTS_HVI", hint(cell, (0, t.hvi_bottom, width, t.hvi_top)))
    cell.prop("MASKHINTS_HVNTM", hint(cell, (0, t.hvntm_bottom, width, t.hvntm_top)))
    cell.prop("MASKHINTS_NSDM", hint(cell, (0, t.ptap_band_top, width, t.nsdm_psdm_edge),
                                     (0, t.ntap_band_bottom, width, top)))
    cell.prop("MASKHINTS_PSDM", hint(cell, (0, 0, width, t.ptap_band_top),
                                     (0, t.nsdm_psdm_edge, width, t.ntap_band_bottom)))
    return cell
