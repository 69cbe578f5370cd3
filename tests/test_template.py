import pytest

from ratehalfclock.template import DEFAULT_PATH, TemplateError, load

TEXT = DEFAULT_PATH.read_text()


def variant(tmp_path, old, new):
    """Writes a copy of the real table with exactly one edit."""
    assert TEXT.count(old) == 1, f"{old!r} is not unique in the table"
    path = tmp_path / "template.toml"
    path.write_text(TEXT.replace(old, new))
    return path


def test_real_table_loads(template):
    assert template.height == 4070
    assert template.site_name == "rhc_site"
    assert template.site_width == 480
    assert template.cell_symmetry == "X Y"
    assert template.columns(3 * 480) == [240, 720, 1200]
    assert len(template.tracks()) == 11
    assert template.nwell_top == 4270


# grid
@pytest.mark.parametrize("old, new", [
    ("height = 4.07", "height = 4.072"),
    ("height = 4.07", "height = 4.0725"),
    ("side_margin = 0.15", "side_margin = 0.152"),
])
def test_off_grid_value_is_refused(tmp_path, old, new):
    with pytest.raises(TemplateError, match="grid|whole number"):
        load(variant(tmp_path, old, new))


def test_value_on_grid_passes(tmp_path):
    assert load(variant(tmp_path, "side_margin = 0.15", "side_margin = 0.155")).side_margin == 155


def test_length_given_as_text_is_refused(tmp_path):
    with pytest.raises(TemplateError, match="cell.height"):
        load(variant(tmp_path, "height = 4.07", 'height = "4.07"'))


# pin columns
@pytest.mark.parametrize("old, new", [
    ("column_offset = 0.24", "column_offset = 0.25"),
    ("column_pitch = 0.48", "column_pitch = 0.96"),
])
def test_pin_column_off_site_centre_is_refused(tmp_path, old, new):
    with pytest.raises(TemplateError, match="site centres"):
        load(variant(tmp_path, old, new))


# missing or garbled tables
def test_garbled_toml_is_refused(tmp_path):
    with pytest.raises(TemplateError, match="not valid TOML"):
        load(variant(tmp_path, "[cell]", "[cell"))


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(TemplateError, match="cannot read"):
        load(tmp_path / "absent.toml")


def test_missing_section_is_refused(tmp_path):
    with pytest.raises(TemplateError, match=r"no \[hvntm\] table"):
        load(variant(tmp_path, "[hvntm]\nbottom = 0.75\ntop = 1.745\n", ""))


def test_missing_key_is_refused(tmp_path):
    with pytest.raises(TemplateError, match=r"\[devices\] lacks side_margin"):
        load(variant(tmp_path, "side_margin = 0.15\n", ""))


# band order
@pytest.mark.parametrize("old, new, band", [
    ("ndiff_bottom = 0.935", "ndiff_bottom = 1.60", "ndiff"),
    ("pdiff_top = 3.27", "pdiff_top = 3.40", "pdiff"),
    ("ptap_top = 0.565", "ptap_top = 0.695", "ptap"),
])
def test_band_out_of_order_is_refused(tmp_path, old, new, band):
    with pytest.raises(TemplateError, match=f"{band} band .* out of order"):
        load(variant(tmp_path, old, new))


def test_band_reaching_its_ceiling_passes(tmp_path):
    assert load(variant(tmp_path, "pdiff_top = 3.27", "pdiff_top = 3.395")).pdiff_top == 3395


# HVNTM band between the substrate tap and the nmos band
@pytest.mark.parametrize("old, new", [
    ("[hvntm]\nbottom = 0.75", "[hvntm]\nbottom = 0.565"),
    ("[hvntm]\nbottom = 0.75", "[hvntm]\nbottom = 0.935"),
    ("top = 1.745", "top = 1.56"),
])
def test_hvntm_band_off_the_devices_is_refused(tmp_path, old, new):
    with pytest.raises(TemplateError, match="HVNTM band"):
        load(variant(tmp_path, old, new))


def test_hvntm_band_just_inside_passes(tmp_path):
    assert load(variant(tmp_path, "[hvntm]\nbottom = 0.75", "[hvntm]\nbottom = 0.57")).hvntm_bottom == 570
