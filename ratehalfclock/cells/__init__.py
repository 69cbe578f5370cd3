"""Cell generators, one module per family."""

from ratehalfclock.cells import detcg, detff, dff, fill, inverter, tap, tie

GENERATORS = {
    "rhc_tap_1": tap.tap,
    "rhc_fill_1": lambda t: fill.fill(t, 1),
    "rhc_fill_2": lambda t: fill.fill(t, 2),
    "rhc_tiehi_1": lambda t: tie.tie(t, high=True),
    "rhc_tielo_1": lambda t: tie.tie(t, high=False),
    "rhc_inv_1": lambda t: inverter.inverter(t, 1),
    "rhc_inv_4": lambda t: inverter.inverter(t, 4),
    "rhc_buf_1": lambda t: inverter.buffer(t, 1),
    "rhc_buf_4": lambda t: inverter.buffer(t, 4),
    "rhc_detff_1": detff.detff,
    "rhc_dff_1": dff.dff,
    "rhc_detcg_1": detcg.detcg,
}

CELLS = list(GENERATORS)


def build(name, template):
    try:
        generator = GENERATORS[name]
    except KeyError:
        raise KeyError(f"no generator for cell {name!r}") from None
    return generator(template)
