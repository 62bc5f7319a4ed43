import json

import klayout.db as db
import pytest
import yaml

from swidri.layout import LayoutError, cell_params, draw, draw_many

UNIT = {"family": "inverter", "fingers": 1, "wn": 0.64, "wp": 1.24, "l": 0.13}


def draw_one(tmp_path, template=None, **change):
    params = dict(UNIT, **change)
    cells = tmp_path / "cells.yaml"
    cells.write_text(yaml.safe_dump({"probe": params}))
    out = tmp_path / "probe.gds"
    kwargs = {"template": template} if template else {}
    draw("probe", out, cells_file=cells, **kwargs)
    layout = db.Layout()
    layout.read(str(out))
    return layout, layout.cell("probe")


def labels(layout, cell):
    found = {}
    for info in (db.LayerInfo(8, 25),):
        for shape in cell.shapes(layout.layer(info)).each():
            found[shape.text.string] = shape.text
    return found


@pytest.mark.parametrize("drive", [1, 2, 4, 8])
def test_inverter_set_is_fingers_of_the_unit(drive):
    params = cell_params(f"swd_inv_{drive}")
    assert params == dict(UNIT, fingers=drive, cell=f"swd_inv_{drive}")


def test_unit_inverter_draws(tmp_path):
    layout, cell = draw_one(tmp_path)
    box = cell.bbox_per_layer(layout.layer(189, 4))
    assert (box.width(), box.height()) == (1440, 3780)
    assert set(labels(layout, cell)) == {"A", "Y", "VDD", "VSS"}


# Limits of the device rows, each drawn at the limit and one 5 nm grid step past it. All probes
# are drawn in one KLayout run, because each run costs seconds of start-up.
AT_LIMIT = [{"wp": 1.24}, {"wn": 0.96}, {"wn": 0.30}, {"wp": 0.30}, {"l": 0.13}]
PAST_LIMIT = [
    ({"wp": 1.245}, "NW.c"),
    ({"wn": 0.965}, "NWell or pSD"),
    ({"wn": 0.295}, "contacted width"),
    ({"wp": 0.295}, "contacted width"),
    ({"l": 0.125}, "Gat.a1"),
    ({"fingers": 0}, "fingers"),
    ({"wn": 0.642}, "grid"),
    ({"family": "nand"}, "no cell family"),
]


TAPERS = [{"fingers": 2}, {"fingers": 4}, {"fingers": 8}]


@pytest.fixture(scope="module")
def probes(tmp_path_factory):
    folder = tmp_path_factory.mktemp("probes")
    changes = TAPERS + AT_LIMIT + [change for change, _ in PAST_LIMIT]
    jobs = [(dict(UNIT, cell=f"probe{i}", **change), folder / f"probe{i}.gds") for i, change in enumerate(changes)]
    failures = draw_many(jobs)
    return {json.dumps(change, sort_keys=True): (failures.get(f"probe{i}"), folder / f"probe{i}.gds")
            for i, change in enumerate(changes)}


@pytest.mark.parametrize("fingers, width_nm", [(2, 1920), (4, 2880), (8, 4800)])
def test_taper_set_widths(probes, fingers, width_nm):
    failure, gds = probes[json.dumps({"fingers": fingers})]
    assert failure is None
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    assert cell.bbox_per_layer(layout.layer(189, 4)).width() == width_nm
    gates = db.Region(cell.shapes(layout.layer(5, 0))) & db.Region(cell.shapes(layout.layer(1, 0)))
    assert gates.count() == 2 * fingers


@pytest.mark.parametrize("change", AT_LIMIT)
def test_at_limit_draws(probes, change):
    failure, gds = probes[json.dumps(change, sort_keys=True)]
    assert failure is None
    assert gds.is_file()


@pytest.mark.parametrize("change, message", PAST_LIMIT)
def test_past_limit_fails(probes, change, message):
    failure, gds = probes[json.dumps(change, sort_keys=True)]
    assert failure is not None and message in failure
    assert not gds.exists()


def test_missing_parameter_fails(tmp_path):
    params = dict(UNIT)
    del params["wp"]
    cells = tmp_path / "cells.yaml"
    cells.write_text(yaml.safe_dump({"probe": params}))
    with pytest.raises(LayoutError, match="wp"):
        draw("probe", tmp_path / "probe.gds", cells_file=cells)


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(LayoutError, match="swd_nothing"):
        cell_params("swd_nothing")


def test_garbled_cells_file_fails(tmp_path):
    cells = tmp_path / "cells.yaml"
    cells.write_text("probe: {family: inverter, fingers: [1\n")
    with pytest.raises(LayoutError, match="not valid YAML"):
        draw("probe", tmp_path / "probe.gds", cells_file=cells)


def test_missing_template_fails(tmp_path):
    with pytest.raises(LayoutError, match="missing"):
        draw_one(tmp_path, template=tmp_path / "none.yaml")


def test_wrong_kit_name_fails(tmp_path, template_copy):
    template_copy.write_text(template_copy.read_text().replace("kit: ihp-sg13g2", "kit: nokit"))
    with pytest.raises(LayoutError, match="nokit"):
        draw_one(tmp_path, template=template_copy)


