import json
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from swidri.kit import Kit, load_catalogue, load_template
from swidri.layout import cell_params, draw_many

ROOT = Path(__file__).resolve().parents[1]
SITE_NM = 480
CELLS = ("swd_slicetap", "swd_sliceend", "swd_slicecc_1", "swd_slicesg_1")

# Rows for the kit's DRC through signoff: (cell, mirrored) from left to right. The end cap is drawn
# for the right-hand end of a stack and mirrored at the left.
ROWS = {
    "row_taps": [("swd_sliceend", True), ("swd_slicetap", False), ("swd_slicecc_1", False), ("swd_slicetap", False),
                 ("swd_slicesg_1", False), ("swd_slicetap", False), ("swd_sliceend", False)],
    "row_ends_cc_sg": [("swd_sliceend", True), ("swd_slicecc_1", False), ("swd_slicesg_1", False),
                       ("swd_sliceend", False)],
    "row_ends_sg_cc": [("swd_sliceend", True), ("swd_slicesg_1", False), ("swd_slicecc_1", False),
                       ("swd_sliceend", False)],
    "row_two_stacks": [("swd_sliceend", True), ("swd_slicetap", False), ("swd_slicecc_1", False),
                       ("swd_slicetap", False), ("swd_sliceend", False), ("swd_sliceend", True),
                       ("swd_slicetap", False), ("swd_slicesg_1", False), ("swd_slicetap", False),
                       ("swd_sliceend", False)],
}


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


def place_row(drawn, name, parts, folder):
    layout = db.Layout()
    for cell in {part for part, _ in parts}:
        layout.read(str(drawn / f"{cell}.gds"))
    boundary = layout.layer(189, 4)
    top = layout.create_cell(name)
    x = 0
    for part, mirrored in parts:
        cell = layout.cell(part)
        width = cell.bbox_per_layer(boundary).width()
        trans = db.Trans(db.Trans.M90, x + width, 0) if mirrored else db.Trans(x, 0)
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        x += width
    top.flatten(-1, True)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path, x


# The kit's deck, run by signoff on flat rows of the drawn cells, sees each tap against both slice
# topologies on both sides, each end cap against a tap and against either slice, and two stacks
# abutted end cap to end cap
def test_rows_pass_the_kits_drc(drawn, tmp_path):
    signoff = shutil.which("signoff")
    if not signoff:
        pytest.fail("signoff is not on PATH", pytrace=False)
    widths = {}
    for name, parts in ROWS.items():
        _, widths[name] = place_row(drawn, name, parts, tmp_path)
    assert widths["row_taps"] == 480 + 3 * 960 + 6240 + 5760 + 480

    lines = ['kind = "cells"', 'kit = "ihp-sg13g2"', 'name = "slice_ends"', "", "[library]", "cells = []",
             f'layout = "{tmp_path}/{{cell}}.gds"', ""]
    for name in ROWS:
        lines += ["[[cell]]", f'name = "{name}"', "row = false", ""]
    config = tmp_path / "rows.toml"
    config.write_text("\n".join(lines))
    out = tmp_path / "signoff"
    run = subprocess.run([signoff, "run", str(config), "--only", "drc", "-j", "2", "--out", str(out)],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    report = json.loads((out / "report.json").read_text())
    items = {item["name"]: item for item in report["checks"]["drc"]["items"]}
    assert {name: items[name]["status"] for name in ROWS} == {name: "pass" for name in ROWS}, run.stdout
