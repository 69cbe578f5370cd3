"""Cell generators, one module per family."""

from ratehalfclock.cells import fill, tap, tie

GENERATORS = {
    "rhc_tap_1": tap.tap,
    "rhc_fill_1": lambda t: fill.fill(t, 1),
    "rhc_fill_2": lambda t: fill.fill(t, 2),
    "rhc_tiehi_1": lambda t: tie.tie(t, high=True),
    "rhc_tielo_1": lambda t: tie.tie(t, high=False),
}

CELLS = list(GENERATORS)


def build(name, template):
    try:
        generator = GENERATORS[name]
    except KeyError:
        raise KeyError(f"no generator for cell {name!r}") from None
    return generator(template)
