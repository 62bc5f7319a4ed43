from pathlib import Path

import klayout.db as db
import pytest
import yaml

from swidri.kit import Kit, load_catalogue, load_template
from swidri.layout import cell_params, draw_many

ROOT = Path(__file__).resolve().parents[1]
SITE_NM = 480
CELLS = ("swd_slicetap", "swd_sliceend", "swd_slicecc_1", "swd_slicesg_1")

@pytest.fixture(scope="module")
def kit():
    return Kit(load_template()["kit"])


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ends")
    failures = draw_many([(cell_params(cell), folder / f"{cell}.gds") for cell in CELLS])
    assert failures == {}
    return folder


def read(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


def region(layout, cell, kit, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name))))


def texts(layout, cell, kit, metal):
    found = {}
    for shape in cell.shapes(layout.layer(*kit.layer(f"{metal}.text"))).each():
        found.setdefault(shape.text.string, []).append((shape.text.x, shape.text.y))
    return found


def nm(value):
    return round(value * 1000)


def test_catalogue_entries_are_physical():
    catalogue = load_catalogue()
    assert catalogue["swd_slicetap"] == {"class": "block", "physical": True, "pins": {"A": "inout", "Z": "inout"}}
    assert catalogue["swd_sliceend"] == {"class": "block", "physical": True, "pins": {}}


def test_tap_has_rails_ties_and_the_tracks(drawn, kit):
    template = load_template()
    layout, cell = read(drawn / "swd_slicetap.gds")
    width = nm(template["slice_tap"]["width"])
    assert cell.bbox_per_layer(layout.layer(*kit.layer("prBoundary.boundary"))) == db.Box(0, 0, width, 3780)

    labels = texts(layout, cell, kit, "Metal1")
    assert set(labels) == {"VDD", "VSS"}
    assert set(texts(layout, cell, kit, "Metal2")) == {"A"}
    assert set(texts(layout, cell, kit, "Metal3")) == {"Z"}

    # One tie contact per site on each of the ntap and ptap rows, and no device
    activ = region(layout, cell, kit, "Activ.drawing")
    ties = [db.Box(0, nm(y0), width, nm(y1)) for y0, y1 in (template["ptap"]["activ_y"], template["ntap"]["activ_y"])]
    assert sorted(box for box in activ.each_merged()) == sorted(db.Polygon(box) for box in ties)
    contacts = region(layout, cell, kit, "Cont.drawing")
    for tie in ties:
        centres = sorted(box.bbox().center().x for box in contacts.interacting(db.Region(tie)).each())
        assert centres == [SITE_NM // 2 + i * SITE_NM for i in range(width // SITE_NM)]
    assert region(layout, cell, kit, "GatPoly.drawing").is_empty()

    # A and Z run edge to edge at the slices' places
    a_y = nm(template["data_track"]["y"])
    a_half = nm(template["data_track"]["width"]) // 2
    z_y = nm(template["z_strap"]["y"])
    z_half = nm(template["z_strap"]["width"]) // 2
    assert region(layout, cell, kit, "Metal2.drawing").bbox() == db.Box(0, a_y - a_half, width, a_y + a_half)
    assert region(layout, cell, kit, "Metal3.drawing").bbox() == db.Box(0, z_y - z_half, width, z_y + z_half)

    # The row's overhangs on both sides
    nwell = region(layout, cell, kit, "NWell.drawing").bbox()
    assert (nwell.left, nwell.right) == (-240, width + 240)
    psd = region(layout, cell, kit, "pSD.drawing").bbox()
    assert (psd.left, psd.right) == (-70, width + 70)


def test_end_cap_closes_the_row(drawn, kit):
    template = load_template()
    layout, cell = read(drawn / "swd_sliceend.gds")
    width = nm(template["slice_end"]["width"])
    assert cell.bbox_per_layer(layout.layer(*kit.layer("prBoundary.boundary"))) == db.Box(0, 0, width, 3780)
    assert set(texts(layout, cell, kit, "Metal1")) == {"VDD", "VSS"}
    metal1 = region(layout, cell, kit, "Metal1.drawing")
    assert metal1.count() == 2 and metal1.bbox() == db.Box(0, -220, width, 4000)

    # NWell has the row's overhang inside and stops at the outer edge; nothing else is drawn
    nwell = region(layout, cell, kit, "NWell.drawing").bbox()
    assert (nwell.left, nwell.right) == (-240, width)
    for name in ("Activ.drawing", "Cont.drawing", "GatPoly.drawing", "pSD.drawing", "Metal2.drawing",
                 "Metal3.drawing"):
        assert region(layout, cell, kit, name).is_empty(), name


@pytest.mark.parametrize("key, width, message", [
    ("slice_tap", 0.48, "slice_tap width 0.48 is under the 0.96 um (2 sites)"),
    ("slice_end", 0.0, "slice_end.width 0.0 is not a whole number"),
    ("slice_end", 0.72, "slice_end.width 0.72 is not a whole number"),
])
def test_narrower_or_broken_width_fails(tmp_path, template_copy, key, width, message):
    data = yaml.safe_load(template_copy.read_text())
    data[key]["width"] = width
    template_copy.write_text(yaml.safe_dump(data))
    cell = "swd_slicetap" if key == "slice_tap" else "swd_sliceend"
    failures = draw_many([(cell_params(cell), tmp_path / f"{cell}.gds", template_copy)])
    assert message in failures[cell]
    assert not (tmp_path / f"{cell}.gds").exists()


def test_left_end_cap_is_the_mirror_image(drawn, kit, tmp_path):
    failures = draw_many([(dict(family="slice_end", side="left", cell="left"), tmp_path / "left.gds"),
                          (dict(family="slice_end", side="middle", cell="middle"), tmp_path / "middle.gds")])
    assert set(failures) == {"middle"} and "side must be left or right" in failures["middle"]
    right_layout, right = read(drawn / "swd_sliceend.gds")
    left_layout, left = read(tmp_path / "left.gds")
    width = right.bbox_per_layer(right_layout.layer(189, 4)).width()
    for name in ("NWell.drawing", "Metal1.drawing", "prBoundary.boundary"):
        mirrored = region(right_layout, right, kit, name).transformed(db.Trans(db.Trans.M90, width, 0))
        assert (mirrored ^ region(left_layout, left, kit, name)).is_empty(), name


# Each stack of sizes: end cap, tap, x1, x2, x4, tap, end cap, with the slices' enables numbered
# from the left
@pytest.mark.parametrize("cell, sizes", [("swd_slicecc_mix", ("clocked", "clocked_x2", "clocked_x4")),
                                         ("swd_slicesg_mix", ("split_gate", "split_gate_x2", "split_gate_x4"))])
def test_stack_of_sizes(kit, tmp_path, cell, sizes):
    assert draw_many([(cell_params(cell), tmp_path / f"{cell}.gds")]) == {}
    layout, top = read(tmp_path / f"{cell}.gds")
    template = load_template()
    pitches = [round(template["slices"][size]["pitch"] * 1000) for size in sizes]
    end, tap = round(template["slice_end"]["width"] * 1000), round(template["slice_tap"]["width"] * 1000)
    assert top.bbox_per_layer(layout.layer(189, 4)).width() == 2 * end + 2 * tap + sum(pitches)
    found = texts(layout, top, kit, "Metal2")
    starts = [end + tap, end + tap + pitches[0], end + tap + pitches[0] + pitches[1]]
    for index, (size, start) in enumerate(zip(sizes, starts)):
        assert [x for x, _ in found[f"EN{index}"]] == [start + round(template["slices"][size]["en_x"] * 1000)]
    assert "EN" not in found and "EN3" not in found
