"""What each cell does: its signal pins and their functions, in Liberty syntax."""

from dataclasses import dataclass, field

CORNERS = {
    "tt_025C_3v30": {"process": "tt", "vdd": 3.3, "temp": 25},
    "ss_100C_3v00": {"process": "ss", "vdd": 3.0, "temp": 100},
}


@dataclass(frozen=True)
class CellInfo:
    name: str
    kind: str
    inputs: tuple = ()
    outputs: dict = field(default_factory=dict)


def _cell(name, kind, inputs=(), **outputs):
    return CellInfo(name, kind, tuple(inputs), dict(outputs))


LIBRARY = {info.name: info for info in [
    _cell("rhc_tap_1", "tap"),
    _cell("rhc_fill_1", "fill"),
    _cell("rhc_fill_2", "fill"),
    _cell("rhc_tiehi_1", "tie", HI="1"),
    _cell("rhc_tielo_1", "tie", LO="0"),
    _cell("rhc_inv_1", "combinational", ["A"], Y="!A"),
    _cell("rhc_inv_4", "combinational", ["A"], Y="!A"),
    _cell("rhc_buf_1", "combinational", ["A"], X="A"),
    _cell("rhc_buf_4", "combinational", ["A"], X="A"),
]}


def info(name):
    try:
        return LIBRARY[name]
    except KeyError:
        raise KeyError(f"unknown cell {name!r}") from None
