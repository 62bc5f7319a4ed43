import json

import klayout.db as db
import pytest
import yaml

from swidri.layout import LayoutError, cell_params, draw, draw_many

SLICE = {"family": "slice_clocked", "wn": 0.60, "wp": 1.00, "l": 0.13, "stacks": 4}
PAIR = {"family": "array", "count": 2, "member": SLICE}

BOUNDARY = db.LayerInfo(189, 4)
GATPOLY = db.LayerInfo(5, 0)
ACTIV = db.LayerInfo(1, 0)
TEXTS = {"Metal1": db.LayerInfo(8, 25), "Metal2": db.LayerInfo(10, 25), "Metal3": db.LayerInfo(30, 25)}

# Each probe is drawn at the limit or one 5 nm grid step past it; all in one KLayout run
# The gap holds three bands while wn + wp is at most 1.61 um
AT_LIMIT = [{}, {"wn": 0.61}, {"wp": 1.01}, {"wn": 0.50, "wp": 1.11}]
PAST_LIMIT = [
    ({"wn": 0.615}, "too small for three bands"),
    ({"wp": 1.015}, "too small for three bands"),
    ({"stacks": 3}, "even"),
    ({"stacks": 6}, "no room for the final stage"),
    ({"l": 0.125}, "Gat.a1"),
    ({"wn": 0.295}, "contacted width"),
]
ARRAY_FAULTS = [
    ({"count": 1}, "2 or more"),
    ({"member": PAIR}, "cannot hold an array"),
    ({"member": "swd_slicecc_1"}, "mapping"),
]


def read(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


def labels(layout, cell):
    found = {}
    for metal, info in TEXTS.items():
        for shape in cell.shapes(layout.layer(info)).each():
            found.setdefault(shape.text.string, []).append((metal, round(shape.text.x * layout.dbu, 3)))
    return found


@pytest.fixture(scope="module")
def probes(tmp_path_factory):
    folder = tmp_path_factory.mktemp("slices")
    cases = [dict(SLICE, **change) for change in AT_LIMIT + [c for c, _ in PAST_LIMIT]]
    cases += [dict(PAIR, **change) for change, _ in ARRAY_FAULTS] + [PAIR]
    jobs = [(dict(params, cell=f"probe{i}"), folder / f"probe{i}.gds") for i, params in enumerate(cases)]
    failures = draw_many(jobs)
    return {json.dumps(params, sort_keys=True): (failures.get(f"probe{i}"), folder / f"probe{i}.gds")
            for i, params in enumerate(cases)}


def probe(probes, params):
    return probes[json.dumps(params, sort_keys=True)]


def test_library_entries_are_the_probes():
    assert cell_params("swd_slicecc_1") == dict(SLICE, cell="swd_slicecc_1")
    assert cell_params("swd_slicecc_1x2") == dict(PAIR, cell="swd_slicecc_1x2")


def test_slice_on_its_pitch_with_its_tracks(probes):
    failure, gds = probe(probes, SLICE)
    assert failure is None
    layout, cell = read(gds)
    box = cell.bbox_per_layer(layout.layer(BOUNDARY))
    assert (box.width(), box.height()) == (6240, 3780)
    found = labels(layout, cell)
    assert found["EN"] == [("Metal2", 5.76)]
    assert [metal for metal, _ in found["A"]] == ["Metal2"]
    assert [metal for metal, _ in found["Z"]] == ["Metal3"]
    assert {"VDD", "VSS"} <= set(found)


def test_slice_has_twenty_gates(probes):
    # Input and enable inverters, and four two-high stacks on each side
    _, gds = probe(probes, SLICE)
    layout, cell = read(gds)
    gates = db.Region(cell.shapes(layout.layer(GATPOLY))) & db.Region(cell.shapes(layout.layer(ACTIV)))
    assert gates.count() == 20


def test_pair_abuts_with_its_own_enables(probes):
    failure, gds = probe(probes, PAIR)
    assert failure is None
    layout, cell = read(gds)
    assert cell.bbox_per_layer(layout.layer(BOUNDARY)).width() == 12480
    found = labels(layout, cell)
    assert found["EN0"] == [("Metal2", 5.76)]
    assert found["EN1"] == [("Metal2", 12.0)]
    assert "EN" not in found
    assert len(found["A"]) == 2 and len(found["Z"]) == 2


@pytest.mark.parametrize("change", AT_LIMIT)
def test_at_limit_draws(probes, change):
    failure, gds = probe(probes, dict(SLICE, **change))
    assert failure is None
    assert gds.is_file()


@pytest.mark.parametrize("change, message", PAST_LIMIT)
def test_past_limit_fails(probes, change, message):
    failure, gds = probe(probes, dict(SLICE, **change))
    assert failure is not None and message in failure
    assert not gds.exists()


@pytest.mark.parametrize("change, message", ARRAY_FAULTS)
def test_bad_array_fails(probes, change, message):
    failure, gds = probe(probes, dict(PAIR, **change))
    assert failure is not None and message in failure
    assert not gds.exists()


def test_en_track_one_site_left_fails(tmp_path, template_copy):
    data = yaml.safe_load(template_copy.read_text())
    data["slices"]["clocked"]["en_x"] = 5.28
    template_copy.write_text(yaml.safe_dump(data))
    cells = tmp_path / "cells.yaml"
    cells.write_text(yaml.safe_dump({"probe": SLICE}))
    with pytest.raises(LayoutError, match="EN track at x 5.28"):
        draw("probe", tmp_path / "probe.gds", template=template_copy, cells_file=cells)
