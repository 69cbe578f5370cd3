"""Writes lef/rhc_site.lef from the template table."""

from ratehalfclock import ROOT


def um(nm):
    return f"{nm / 1000:.3f}"


def site_lef(t):
    return "\n".join([
        "# Written by ratehalfclock/lef.py from template/template.toml; do not edit.",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"SITE {t.site_name}",
        f"  CLASS {t.site_class} ;",
        f"  SYMMETRY {t.site_symmetry} ;",
        f"  SIZE {um(t.site_width)} BY {um(t.height)} ;",
        f"END {t.site_name}",
        "END LIBRARY",
        "",
    ])


def write_site(t, folder=ROOT / "build" / "lef"):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{t.site_name}.lef"
    path.write_text(site_lef(t))
    return path
