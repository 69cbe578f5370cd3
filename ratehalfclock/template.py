"""Reads template/template.toml into integer nanometres."""

import tomllib
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

from ratehalfclock import ROOT

GRID_NM = 5
DEFAULT_PATH = ROOT / "template" / "template.toml"


class TemplateError(ValueError):
    pass


def to_nm(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TemplateError(f"{where}: expected a length in um, got {value!r}")
    try:
        nm = Decimal(str(value)) * 1000
    except InvalidOperation as err:
        raise TemplateError(f"{where}: {value!r} is not a number") from err
    if nm != nm.to_integral_value():
        raise TemplateError(f"{where}: {value} um is not a whole number of nm")
    nm = int(nm)
    if nm % GRID_NM:
        raise TemplateError(f"{where}: {value} um is off the {GRID_NM} nm grid")
    return nm


@dataclass(frozen=True)
class Template:
    height: int
    site_name: str
    site_width: int
    site_class: str
    site_symmetry: str
    cell_symmetry: str
    track_pitch: int
    track_offset: int
    track_count: int
    pin_layer: str
    column_offset: int
    column_pitch: int
    met1_rail: int
    li1_rail: int
    nwell_bottom: int
    nwell_overhang: int
    ptap_band_top: int
    nsdm_psdm_edge: int
    ntap_band_bottom: int
    hvi_bottom: int
    hvi_top: int
    hvntm_bottom: int
    hvntm_top: int
    ptap_bottom: int
    ptap_top: int
    ntap_bottom: int
    ntap_top: int
    ptap_inset: int
    ntap_inset: int
    ndiff_bottom: int
    ndiff_top: int
    pdiff_bottom: int
    pdiff_top: int
    side_margin: int

    @property
    def nwell_top(self):
        return self.height + self.nwell_overhang

    def column(self, index):
        return self.column_offset + index * self.column_pitch

    def columns(self, width):
        return [self.column(k) for k in range(width // self.site_width)]

    def tracks(self):
        return [self.track_offset + k * self.track_pitch for k in range(self.track_count)]

    def check(self):
        if self.site_width <= 0 or self.height <= 0:
            raise TemplateError("site width and cell height must be positive")
        if self.column_pitch != self.site_width or 2 * self.column_offset != self.site_width:
            raise TemplateError(
                f"pin columns at {self.column_offset} + {self.column_pitch} k nm are not "
                f"the site centres of a {self.site_width} nm site")
        if self.track_offset + (self.track_count - 1) * self.track_pitch >= self.height:
            raise TemplateError("met1 tracks run past the cell height")
        if 2 * self.track_offset != self.track_pitch or self.track_count * self.track_pitch != self.height:
            raise TemplateError("met1 tracks do not fill the cell height evenly")
        bands = [
            ("ptap", self.ptap_bottom, self.ptap_top, self.ptap_band_top),
            ("ndiff", self.ndiff_bottom, self.ndiff_top, self.nsdm_psdm_edge),
            ("pdiff", self.pdiff_bottom, self.pdiff_top, self.ntap_band_bottom),
            ("ntap", self.ntap_bottom, self.ntap_top, self.height),
        ]
        floor = 0
        for name, low, high, ceiling in bands:
            if not floor <= low < high <= ceiling:
                raise TemplateError(f"{name} band {low}..{high} nm is out of order")
            floor = ceiling
        if not self.ndiff_top < self.nwell_bottom < self.pdiff_bottom:
            raise TemplateError("the n-well edge must lie between the nmos and pmos bands")
        if not (self.ptap_top < self.hvntm_bottom < self.ndiff_bottom and self.ndiff_top < self.hvntm_top):
            raise TemplateError("the HVNTM band must lie between the substrate tap and the nmos band's ends")
        if self.hvi_top < self.nwell_top:
            raise TemplateError("the thick-oxide marker must cover the n-well overhang")
        return self


SECTIONS = {
    "cell": ["height"],
    "site": ["name", "width", "class", "symmetry", "cell_symmetry"],
    "tracks": ["met1_pitch", "met1_offset", "met1_count"],
    "pins": ["layer", "column_offset", "column_pitch"],
    "rails": ["met1_width", "li1_width"],
    "well": ["nwell_bottom", "nwell_overhang"],
    "implant": ["ptap_band_top", "nsdm_psdm_edge", "ntap_band_bottom"],
    "hvi": ["bottom", "top"],
    "hvntm": ["bottom", "top"],
    "taps": ["ptap_bottom", "ptap_top", "ptap_inset", "ntap_bottom", "ntap_top", "ntap_inset"],
    "devices": ["ndiff_bottom", "ndiff_top", "pdiff_bottom", "pdiff_top", "side_margin"],
}
TEXT_KEYS = {("site", "name"), ("site", "class"), ("site", "symmetry"),
             ("site", "cell_symmetry"), ("pins", "layer")}
COUNT_KEYS = {("tracks", "met1_count")}


def parse(table):
    unknown = set(table) - set(SECTIONS)
    if unknown:
        raise TemplateError(f"unknown template sections: {sorted(unknown)}")
    values = {}
    for section, keys in SECTIONS.items():
        part = table.get(section)
        if not isinstance(part, dict):
            raise TemplateError(f"template has no [{section}] table")
        extra = set(part) - set(keys)
        if extra:
            raise TemplateError(f"[{section}] has unknown keys {sorted(extra)}")
        for key in keys:
            if key not in part:
                raise TemplateError(f"[{section}] lacks {key}")
            value = part[key]
            where = f"{section}.{key}"
            if (section, key) in TEXT_KEYS:
                if not isinstance(value, str) or not value:
                    raise TemplateError(f"{where}: expected text")
            elif (section, key) in COUNT_KEYS:
                if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                    raise TemplateError(f"{where}: expected a positive count")
            else:
                value = to_nm(value, where)
            values[where] = value
    return Template(
        height=values["cell.height"],
        site_name=values["site.name"],
        site_width=values["site.width"],
        site_class=values["site.class"],
        site_symmetry=values["site.symmetry"],
        cell_symmetry=values["site.cell_symmetry"],
        track_pitch=values["tracks.met1_pitch"],
        track_offset=values["tracks.met1_offset"],
        track_count=values["tracks.met1_count"],
        pin_layer=values["pins.layer"],
        column_offset=values["pins.column_offset"],
        column_pitch=values["pins.column_pitch"],
        met1_rail=values["rails.met1_width"],
        li1_rail=values["rails.li1_width"],
        nwell_bottom=values["well.nwell_bottom"],
        nwell_overhang=values["well.nwell_overhang"],
        ptap_band_top=values["implant.ptap_band_top"],
        nsdm_psdm_edge=values["implant.nsdm_psdm_edge"],
        ntap_band_bottom=values["implant.ntap_band_bottom"],
        hvi_bottom=values["hvi.bottom"],
        hvi_top=values["hvi.top"],
        hvntm_bottom=values["hvntm.bottom"],
        hvntm_top=values["hvntm.top"],
        ptap_bottom=values["taps.ptap_bottom"],
        ptap_top=values["taps.ptap_top"],
        ntap_bottom=values["taps.ntap_bottom"],
        ntap_top=values["taps.ntap_top"],
        ptap_inset=values["taps.ptap_inset"],
        ntap_inset=values["taps.ntap_inset"],
        ndiff_bottom=values["devices.ndiff_bottom"],
        ndiff_top=values["devices.ndiff_top"],
        pdiff_bottom=values["devices.pdiff_bottom"],
        pdiff_top=values["devices.pdiff_top"],
        side_margin=values["devices.side_margin"],
    ).check()


def load(path=DEFAULT_PATH):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise TemplateError(f"cannot read template {path}: {err}") from err
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as err:
        raise TemplateError(f"template {path} is not valid TOML: {err}") from err
    return parse(table)
