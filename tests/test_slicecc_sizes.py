import json
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from swidri.layout import cell_params, draw_many

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = yaml.safe_load((ROOT / "template" / "slice.yaml").read_text())
SITE = TEMPLATE["site"]["width"]

X1 = {"family": "slice_clocked", "wn": 0.60, "wp": 1.00, "l": 0.13, "stacks": 4}

# Cell, parameters, pitch and gate count (poly over diffusion). Each size has its input inverter's
# fingers and its stacks, both sides, and the one enable inverter.
SIZES = {
    "swd_slicecc_2": (dict(X1, stacks=8, drivers=2, topology="clocked_x2"), 10.08, 2 * 2 + 2 + 4 * 8),
    "swd_slicecc_4": (dict(X1, stacks=16, drivers=4, topology="clocked_x4"), 17.76, 2 * 4 + 2 + 4 * 16),
}

REFUSED = [
    ({"drivers": 0}, "drivers must be 1 or more, got 0"),
    ({"drivers": -1}, "drivers must be 1 or more, got -1"),
    ({"stacks": 0}, "stacks must be even and 2 or more, got 0"),
    ({"stacks": -2}, "stacks must be even and 2 or more, got -2"),
    ({"stacks": 7}, "stacks must be even"),
]

BOUNDARY = db.LayerInfo(189, 4)
GATPOLY = db.LayerInfo(5, 0)
ACTIV = db.LayerInfo(1, 0)
PINS = {"Metal2": db.LayerInfo(10, 2), "Metal3": db.LayerInfo(30, 2)}
TEXTS = {"Metal1": db.LayerInfo(8, 25), "Metal2": db.LayerInfo(10, 25), "Metal3": db.LayerInfo(30, 25)}


def um(box):
    return tuple(round(v / 1000, 3) for v in (box.left, box.bottom, box.right, box.top))


# Every probe goes into one KLayout run: the two cells, the refused sizes, and each size one site
# narrower with its EN track on every site inside
@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("slicecc")
    jobs, narrow = [], {}
    for cell, (params, _, _) in SIZES.items():
        jobs.append((dict(params, cell=cell), folder / f"{cell}.gds"))
        for i, (change, _) in enumerate(REFUSED):
            name = f"{cell}_refused{i}"
            jobs.append((dict(params, cell=name, **change), folder / f"{name}.gds"))

    for cell, (params, pitch, _) in SIZES.items():
        topology = params["topology"]
        width = round(pitch - SITE, 3)
        for site in range(1, round(width / SITE)):
            en_x = round(site * SITE, 3)
            data = json.loads(json.dumps(TEMPLATE))
            data["slices"][topology].update(pitch=width, en_x=en_x)
            name = f"{cell}_narrow{site}"
            template = folder / f"{name}.yaml"
            template.write_text(yaml.safe_dump(data))
            jobs.append((dict(params, cell=name), folder / f"{name}.gds", template))
            narrow.setdefault(cell, []).append((en_x, name))

    failures = draw_many(jobs)
    return folder, failures, narrow


def test_catalogue_entries_are_the_probes():
    for cell, (params, _, _) in SIZES.items():
        assert cell_params(cell) == dict(params, cell=cell)


def test_template_pitches_are_the_ones_tested():
    for params, pitch, _ in SIZES.values():
        assert TEMPLATE["slices"][params["topology"]]["pitch"] == pitch


@pytest.mark.parametrize("cell", SIZES)
def test_size_on_its_pitch_with_its_tracks(drawn, cell):
    folder, failures, _ = drawn
    params, pitch, gate_count = SIZES[cell]
    assert cell not in failures
    layout = db.Layout()
    layout.read(str(folder / f"{cell}.gds"))
    top = layout.top_cell()

    box = top.bbox_per_layer(layout.layer(BOUNDARY))
    assert (box.width(), box.height()) == (round(pitch * 1000), 3780)

    labels = {}
    for metal, info in TEXTS.items():
        for shape in top.shapes(layout.layer(info)).each():
            labels.setdefault(shape.text.string, []).append((metal, round(shape.text.x * layout.dbu, 3)))
    en_x = TEMPLATE["slices"][params["topology"]]["en_x"]
    assert labels["EN"] == [("Metal2", en_x)]
    assert [metal for metal, _ in labels["A"]] == ["Metal2"]
    assert [metal for metal, _ in labels["Z"]] == ["Metal3"]
    assert {"VDD", "VSS"} <= set(labels)

    # Pin shapes where the template puts them, so mixed slices abut
    en, data, strap = TEMPLATE["en_track"], TEMPLATE["data_track"], TEMPLATE["z_strap"]
    metal2 = sorted(um(s.box) for s in top.shapes(layout.layer(PINS["Metal2"])).each())
    metal3 = [um(s.box) for s in top.shapes(layout.layer(PINS["Metal3"])).each()]
    a_rect = (0, round(data["y"] - data["width"] / 2, 3), pitch, round(data["y"] + data["width"] / 2, 3))
    en_rect = (round(en_x - en["width"] / 2, 3), en["y"][0], round(en_x + en["width"] / 2, 3), en["y"][1])
    assert metal2 == sorted([a_rect, en_rect])
    assert metal3 == [(0, round(strap["y"] - strap["width"] / 2, 3), pitch, round(strap["y"] + strap["width"] / 2, 3))]

    gates = db.Region(top.shapes(layout.layer(GATPOLY))) & db.Region(top.shapes(layout.layer(ACTIV)))
    assert gates.count() == gate_count


@pytest.mark.parametrize("cell", SIZES)
@pytest.mark.parametrize("change, message", REFUSED)
def test_size_out_of_range_is_refused(drawn, cell, change, message):
    folder, failures, _ = drawn
    name = f"{cell}_refused{REFUSED.index((change, message))}"
    assert message in failures[name]
    assert not (folder / f"{name}.gds").exists()


@pytest.mark.parametrize("cell", SIZES)
def test_one_site_less_fails_at_every_en_track(drawn, cell):
    _, failures, narrow = drawn
    probes = narrow[cell]
    assert len(probes) == round(SIZES[cell][1] / SITE) - 2
    assert [en_x for en_x, name in probes if name not in failures] == []
    reasons = {name: failures[name] for _, name in probes}
    assert all("no room for the final stage" in r or "more than its pitch" in r for r in reasons.values()), reasons
