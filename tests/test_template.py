import pytest
import yaml

from swidri.kit import Kit, KitError, load_catalogue, load_template


def edit(path, change):
    data = yaml.safe_load(path.read_text())
    change(data)
    path.write_text(yaml.safe_dump(data))
    return path


def test_template_reads():
    template = load_template()
    assert template["site"]["height"] == 3.78
    assert template["metal2_band_y"] == [0.60, 3.18]


def test_metal2_band_at_its_limit_passes(template_copy):
    # Rails are 0.44 wide and Mn.b is 0.21, so the band may start at 0.43 and end at 3.35
    edit(template_copy, lambda d: d.update(metal2_band_y=[0.43, 3.35]))
    load_template(template_copy)


@pytest.mark.parametrize("band", [[0.425, 3.18], [0.60, 3.355]])
def test_metal2_band_one_grid_step_into_a_rail_fails(template_copy, band):
    edit(template_copy, lambda d: d.update(metal2_band_y=band))
    with pytest.raises(KitError, match="metal2_band_y"):
        load_template(template_copy)


def test_missing_template_fails(tmp_path):
    with pytest.raises(KitError, match="missing"):
        load_template(tmp_path / "none.yaml")


def test_garbled_template_fails(template_copy):
    template_copy.write_text("site: [height: 3.78\n")
    with pytest.raises(KitError, match="not valid YAML"):
        load_template(template_copy)


def test_missing_entry_fails(template_copy):
    edit(template_copy, lambda d: d["nwell"].pop("y"))
    with pytest.raises(KitError, match="nwell.y"):
        load_template(template_copy)


def test_falling_pair_fails(template_copy):
    edit(template_copy, lambda d: d["psd"].update(y=[3.60, 1.76]))
    with pytest.raises(KitError, match="psd.y"):
        load_template(template_copy)


def test_text_for_number_fails(template_copy):
    edit(template_copy, lambda d: d["rails"].update(width="0.44"))
    with pytest.raises(KitError, match="rails.width"):
        load_template(template_copy)


def test_rail_off_the_site_height_fails(template_copy):
    edit(template_copy, lambda d: d["rails"].update(vdd_y=3.785))
    with pytest.raises(KitError, match="rails"):
        load_template(template_copy)


def test_wrong_kit_name_fails(template_copy):
    edit(template_copy, lambda d: d.update(kit="nokit"))
    with pytest.raises(KitError, match="nokit"):
        load_template(template_copy)


def test_kit_without_pdk_root_fails():
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit("ihp-sg13g2", pdk_root="")


def test_kit_reads_rules_and_layers():
    kit = Kit("ihp-sg13g2")
    assert kit.rule("Cnt_a") == 0.16
    assert kit.layer("Metal1.drawing") == (8, 0)
    with pytest.raises(KitError):
        kit.rule("no_such_rule")
    with pytest.raises(KitError):
        kit.layer("Nothing.drawing")


def test_slice_tracks_read():
    template = load_template()
    assert template["slices"]["clocked"] == {"pitch": 6.24, "en_x": 5.76}
    assert template["slices"]["split_gate"] == {"pitch": 5.76, "en_x": 5.28}
    assert template["z_strap"]["layer"] == "Metal3"


def test_en_track_at_the_data_track_limit_passes(template_copy):
    # The data track starts at 2.94 and Mn.b is 0.21
    edit(template_copy, lambda d: d["en_track"].update(y=[0.60, 2.73]))
    load_template(template_copy)


def test_en_track_one_grid_step_into_the_data_track_fails(template_copy):
    edit(template_copy, lambda d: d["en_track"].update(y=[0.60, 2.735]))
    with pytest.raises(KitError, match="Mn.b of data_track"):
        load_template(template_copy)


@pytest.mark.parametrize("key, value", [("pitch", 6.245), ("en_x", 5.765), ("en_x", 6.24)])
def test_slice_off_the_site_grid_fails(template_copy, key, value):
    edit(template_copy, lambda d: d["slices"]["clocked"].update({key: value}))
    with pytest.raises(KitError, match=f"slices.clocked.{key}"):
        load_template(template_copy)


def test_data_track_out_of_the_band_fails(template_copy):
    edit(template_copy, lambda d: d["data_track"].update(y=3.085))
    with pytest.raises(KitError, match="data_track .* leaves metal2_band_y"):
        load_template(template_copy)


def test_strap_on_the_wrong_layer_fails(template_copy):
    edit(template_copy, lambda d: d["z_strap"].update(layer="Metal2"))
    with pytest.raises(KitError, match="z_strap.layer"):
        load_template(template_copy)


def test_missing_slices_fail(template_copy):
    edit(template_copy, lambda d: d.pop("slices"))
    with pytest.raises(KitError, match="no slices"):
        load_template(template_copy)


def test_tap_and_end_widths_read():
    template = load_template()
    assert (template["slice_tap"]["width"], template["slice_end"]["width"]) == (0.96, 0.48)


@pytest.mark.parametrize("key, value", [("slice_tap", 0.965), ("slice_end", 0.0), ("slice_end", -0.48)])
def test_tap_or_end_off_the_site_grid_fails(template_copy, key, value):
    edit(template_copy, lambda d: d[key].update(width=value))
    with pytest.raises(KitError, match=f"{key}.width"):
        load_template(template_copy)


def test_missing_end_width_fails(template_copy):
    edit(template_copy, lambda d: d.pop("slice_end"))
    with pytest.raises(KitError, match="slice_end.width"):
        load_template(template_copy)


def test_physical_cell_may_have_no_signal_pins(tmp_path):
    path = tmp_path / "library.yaml"
    path.write_text("probe_end: {class: block, physical: true, pins: {}}\n")
    assert load_catalogue(path)["probe_end"]["pins"] == {}
    path.write_text("probe_end: {class: block, pins: {}}\n")
    with pytest.raises(KitError, match="has no pins"):
        load_catalogue(path)


def test_stacks_read():
    assert load_template()["stacks"]["swd_stack_cc8"] == ["clocked"] * 8


@pytest.mark.parametrize("change, message", [
    (lambda d: d.pop("stacks"), "no stacks"),
    (lambda d: d["stacks"].update(swd_stack_cc8=[]), "not a list of slices"),
    (lambda d: d["stacks"].update(swd_stack_cc8=["clocked", "nokit"]), "names nokit"),
])
def test_bad_stack_fails(template_copy, change, message):
    edit(template_copy, change)
    with pytest.raises(KitError, match=message):
        load_template(template_copy)
