import pytest

from ratehalfclock import magic
from ratehalfclock.cells import build
from ratehalfclock.mag import MagCell
from ratehalfclock.magic import BEGIN, END, MagicError, between_markers, parse_drc


def test_missing_magic_binary_fails(tmp_path):
    with pytest.raises(MagicError, match="not on PATH"):
        magic.run('puts "hello"', tmp_path, magic="no-such-magic-binary")


# markers
def test_between_markers_returns_the_body():
    out = f"banner\n{BEGIN}\nfirst\nsecond\n{END}\n"
    assert between_markers(out) == ["first", "second"]


@pytest.mark.parametrize("out", [f"banner\n{BEGIN}\nfirst\n", f"banner\nfirst\n{END}\n", ""])
def test_between_markers_without_both_markers_fails(out):
    with pytest.raises(MagicError, match="stopped before the end"):
        between_markers(out, returncode=1, stderr="segmentation fault")


# DRC listing
def test_drc_listing_parses():
    lines = [
        'DRC style is now "drc(full)"',
        "Loading DRC CIF style.",
        "P-diff distance to N-tap must be < 15.0um (LU.3)\t2",
        "All nwells must contain metal-connected N+ taps (nwell.4)\t1",
        "total\t3",
    ]
    assert parse_drc(lines) == {
        "P-diff distance to N-tap must be < 15.0um (LU.3)": 2,
        "All nwells must contain metal-connected N+ taps (nwell.4)": 1,
    }


def test_clean_drc_listing_parses():
    assert parse_drc(["total\t0"]) == {}


def test_drc_row_with_garbled_count_fails():
    with pytest.raises(MagicError, match="unreadable DRC row"):
        parse_drc(["Metal1 spacing < 0.14um (m1.2)\ttwo", "total\t2"])


def test_drc_row_that_lost_its_tab_fails():
    with pytest.raises(MagicError, match="total says 3"):
        parse_drc(["Metal1 spacing < 0.14um (m1.2)\t2", "Metal1 width < 0.14um (m1.1) 1", "total\t3"])


def test_drc_listing_without_total_fails():
    with pytest.raises(MagicError, match="no total row"):
        parse_drc(["Metal1 spacing < 0.14um (m1.2)\t2"])


@pytest.mark.parametrize("total", ["1", "3"])
def test_drc_total_disagreeing_with_rows_fails(total):
    with pytest.raises(MagicError, match=f"total says {total}"):
        parse_drc(["Metal1 spacing < 0.14um (m1.2)\t2", f"total\t{total}"])


def test_drc_garbled_total_fails():
    with pytest.raises(MagicError):
        parse_drc(["Metal1 spacing < 0.14um (m1.2)\t2", "total\ttwo"])


@pytest.mark.magic
def test_drc_gives_a_listing(template, tmp_path):
    # A lone cell shows tap and latch-up rows, so only the form is checked here.
    mag = build("rhc_tiehi_1", template).write(tmp_path / "mag" / "rhc_tiehi_1.mag")
    found = magic.drc(mag, tmp_path / "drc")
    assert isinstance(found, dict)
    assert all(isinstance(rule, str) and rule and count > 0 for rule, count in found.items())


# start-up file
def test_rcfile_without_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MagicError, match="PDK_ROOT is not set"):
        magic.rcfile()
    with pytest.raises(MagicError, match="PDK_ROOT is not set"):
        magic.run('puts "hello"', tmp_path)


def test_rcfile_missing_under_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MagicError, match="no Magic start-up file"):
        magic.rcfile()


# read-back parsing
GOOD = [
    "property\tFIXED_BBOX\t0 0 288 814",
    "property\tLEFclass\tCORE TIEHIGH",
    "property\tLEFsite\trhc_site",
    "property\tLEFsymmetry\tX Y",
    "port\t1\tHI\toutput\tsignal",
    "port\t2\tVGND\tbidirectional\tground",
    "ports\t2",
]


def read_back_of(lines, monkeypatch, tmp_path):
    monkeypatch.setattr(magic, "run", lambda script, workdir: list(lines))
    return magic.read_back(tmp_path / "rhc_tiehi_1.mag", tmp_path)


def test_read_back_parses(monkeypatch, tmp_path):
    seen = read_back_of(GOOD, monkeypatch, tmp_path)
    assert seen["properties"]["LEFsymmetry"] == "X Y"
    assert seen["ports"] == [(1, "HI", "output", "signal"), (2, "VGND", "bidirectional", "ground")]


@pytest.mark.parametrize("line", [
    "port\t3\tVPWR\tbidirectional",
    "port\tx\tVPWR\tbidirectional\tpower",
    "port\t3\t\tbidirectional\tpower",
    "property\tLEFfoo\tbar",
    "Magic says something",
    "",
])
def test_read_back_unreadable_line_fails(line, monkeypatch, tmp_path):
    with pytest.raises(MagicError, match="unreadable read-back line"):
        read_back_of(GOOD[:-1] + [line] + GOOD[-1:], monkeypatch, tmp_path)


@pytest.mark.parametrize("key", ["FIXED_BBOX", "LEFclass", "LEFsite", "LEFsymmetry"])
def test_read_back_missing_property_fails(key, monkeypatch, tmp_path):
    dropped = [line for line in GOOD if f"\t{key}\t" not in line]
    with pytest.raises(MagicError, match=f"no {key} property"):
        read_back_of(dropped, monkeypatch, tmp_path)
    empty = [f"property\t{key}\t" if f"\t{key}\t" in line else line for line in GOOD]
    with pytest.raises(MagicError, match=f"no {key} property"):
        read_back_of(empty, monkeypatch, tmp_path)


@pytest.mark.parametrize("lines, message", [
    (GOOD[:-1], "no port count"),
    (GOOD[:-1] + ["ports\t3"], "count says 3"),
    (GOOD[:-1] + ["port\t2\tVPWR\tbidirectional\tpower", "ports\t3"], "index given twice"),
    (GOOD + [GOOD[0]], "read twice"),
])
def test_read_back_inconsistent_listing_fails(lines, message, monkeypatch, tmp_path):
    with pytest.raises(MagicError, match=message):
        read_back_of(lines, monkeypatch, tmp_path)


@pytest.mark.magic
def test_read_back_of_cell_without_site_fails(tmp_path):
    cell = MagCell("rhc_nosite")
    cell.rect("locali", 0, 0, 480, 480)
    for key, value in [("FIXED_BBOX", "0 0 96 96"), ("LEFclass", "CORE"), ("LEFsymmetry", "X Y")]:
        cell.prop(key, value)
    mag = cell.write(tmp_path / "mag" / "rhc_nosite.mag")
    with pytest.raises(MagicError, match="no LEFsite property"):
        magic.read_back(mag, tmp_path / "read_back")


@pytest.mark.magic
def test_read_back_of_missing_file_fails(tmp_path):
    with pytest.raises(MagicError):
        magic.read_back(tmp_path / "mag" / "rhc_absent.mag", tmp_path / "read_back")
