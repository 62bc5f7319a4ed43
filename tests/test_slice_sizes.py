import json
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from swidri.layout import cell_params, draw_many

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = yaml.safe_load((ROOT / "template" / "slice.yaml").read_text())
SITE = TEMPLATE["site"]["width"]

CLOCKED = {"family": "slice_clocked", "wn": 0.60, "wp": 1.00, "l": 0.13, "stacks": 4}
SPLIT = {"family": "slice_split", "wn": 0.60, "wp": 1.00, "l": 0.13, "fingers": 2}

# Cell, parameters, pitch and gate count (poly over diffusion). A clocked slice has its input
# inverter's fingers, its stacks on both sides and the enable inverter. A split-gate slice has two
# NAND and two NOR gates per x1 driver on both rows, the final pair's fingers on both rows and the
# enable inverter.
SIZES = {
    "swd_slicecc_2": (dict(CLOCKED, stacks=8, drivers=2, topology="clocked_x2"), 10.08, 2 * 2 + 2 + 4 * 8),
    "swd_slicecc_4": (dict(CLOCKED, stacks=16, drivers=4, topology="clocked_x4"), 17.76, 2 * 4 + 2 + 4 * 16),
    "swd_slicesg_2": (dict(SPLIT, fingers=4, drivers=2, topology="split_gate_x2"), 9.12, 2 * (4 * 2) + 2 * 4 + 2),
    "swd_slicesg_4": (dict(SPLIT, fingers=8, drivers=4, topology="split_gate_x4"), 14.88, 2 * (4 * 4) + 2 * 8 + 2),
}

DRIVERS_REFUSED = [({"drivers": 0}, "drivers must be 1 or more, got 0"),
                   ({"drivers": -1}, "drivers must be 1 or more, got -1")]
REFUSED = {
    "slice_clocked": DRIVERS_REFUSED + [
        ({"stacks": 0}, "stacks must be even and 2 or more, got 0"),
        ({"stacks": -2}, "stacks must be even and 2 or more, got -2"),
        ({"stacks": 7}, "stacks must be even"),
    ],
    "slice_split": DRIVERS_REFUSED + [
        ({"fingers": 0}, "fingers must be even and 2 or more, got 0"),
        ({"fingers": -2}, "fingers must be even and 2 or more, got -2"),
        ({"fingers": 5}, "fingers must be even"),
    ],
}
REFUSED_CASES = [(cell, index) for cell, (params, _, _) in SIZES.items()
                 for index in range(len(REFUSED[params["family"]]))]

# One site narrower fails for want of room: the clocked slice at its EN track, the split-gate slice
# at its diffusion
NARROW_REASONS = {"slice_clocked": ("no room for the final stage", "more than its pitch"),
                  "slice_split": ("more than its pitch",)}

# Split-gate EN track positions beside the template's. The ENB line runs from the NOR's first ENB
# contact to the inverter's drain, so no site near the inverter clears it in x4, while x2 has one on
# its i1.
TRACKS = [
    ("swd_slicesg_2", 8.64, None),
    ("swd_slicesg_2", 1.44, "EN track at x 1.44"),
    ("swd_slicesg_4", 14.4, "EN track at x 14.4"),
    ("swd_slicesg_4", 13.92, "EN track at x 13.92"),
    ("swd_slicesg_4", 10.08, None),
]

BOUNDARY = db.LayerInfo(189, 4)
GATPOLY = db.LayerInfo(5, 0)
ACTIV = db.LayerInfo(1, 0)
PINS = {"Metal2": db.LayerInfo(10, 2), "Metal3": db.LayerInfo(30, 2)}
TEXTS = {"Metal1": db.LayerInfo(8, 25), "Metal2": db.LayerInfo(10, 25), "Metal3": db.LayerInfo(30, 25)}


def um(box):
    return tuple(round(v / 1000, 3) for v in (box.left, box.bottom, box.right, box.top))


def template_with(folder, name, topology, **entry):
    data = json.loads(json.dumps(TEMPLATE))
    data["slices"][topology].update(entry)
    path = folder / f"{name}.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def shapes(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = []
    for info in layout.layer_infos():
        for shape in top.shapes(layout.layer(info)).each():
            found.append((info.layer, info.datatype, str(shape.text if shape.is_text() else shape.polygon)))
    return sorted(found)


# One KLayout run for every probe, because each run costs seconds of start-up
@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sizes")
    jobs, narrow = [], {}

    # Every size, its refused variants, and x1 with its defaults spelled out
    for cell, (params, _, _) in SIZES.items():
        jobs.append((dict(params, cell=cell), folder / f"{cell}.gds"))
        for index, (change, _) in enumerate(REFUSED[params["family"]]):
            name = f"{cell}_refused{index}"
            jobs.append((dict(params, cell=name, **change), folder / f"{name}.gds"))
    for x1, topology in ((CLOCKED, "clocked"), (SPLIT, "split_gate")):
        jobs.append((dict(x1, cell=f"{topology}_plain"), folder / f"{topology}_plain.gds"))
        jobs.append((dict(x1, cell=f"{topology}_spelled", drivers=1, topology=topology),
                     folder / f"{topology}_spelled.gds"))

    # One site narrower, with the EN track on every site inside
    for cell, (params, pitch, _) in SIZES.items():
        width = round(pitch - SITE, 3)
        for site in range(1, round(width / SITE)):
            en_x = round(site * SITE, 3)
            name = f"{cell}_narrow{site}"
            template = template_with(folder, name, params["topology"], pitch=width, en_x=en_x)
            jobs.append((dict(params, cell=name), folder / f"{name}.gds", template))
            narrow.setdefault(cell, []).append((en_x, name))

    # Other EN track positions at the committed pitch
    for index, (cell, en_x, _) in enumerate(TRACKS):
        params = SIZES[cell][0]
        name = f"{cell}_track{index}"
        template = template_with(folder, name, params["topology"], en_x=en_x)
        jobs.append((dict(params, cell=name), folder / f"{name}.gds", template))

    failures = draw_many(jobs)
    return folder, failures, narrow


def test_catalogue_entries_are_the_probes():
    for cell, (params, _, _) in SIZES.items():
        assert cell_params(cell) == dict(params, cell=cell)


def test_template_pitches_are_the_ones_tested():
    for params, pitch, _ in SIZES.values():
        assert TEMPLATE["slices"][params["topology"]]["pitch"] == pitch
        assert round(pitch / SITE, 6) == round(pitch / SITE)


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

    # Pins where the template puts them, so slices of any size and topology abut
    en, data, strap = TEMPLATE["en_track"], TEMPLATE["data_track"], TEMPLATE["z_strap"]
    metal2 = sorted(um(s.box) for s in top.shapes(layout.layer(PINS["Metal2"])).each())
    metal3 = [um(s.box) for s in top.shapes(layout.layer(PINS["Metal3"])).each()]
    a_rect = (0, round(data["y"] - data["width"] / 2, 3), pitch, round(data["y"] + data["width"] / 2, 3))
    en_rect = (round(en_x - en["width"] / 2, 3), en["y"][0], round(en_x + en["width"] / 2, 3), en["y"][1])
    z_rect = (0, round(strap["y"] - strap["width"] / 2, 3), pitch, round(strap["y"] + strap["width"] / 2, 3))
    assert metal2 == sorted([a_rect, en_rect])
    assert metal3 == [z_rect]

    gates = db.Region(top.shapes(layout.layer(GATPOLY))) & db.Region(top.shapes(layout.layer(ACTIV)))
    assert gates.count() == gate_count


@pytest.mark.parametrize("cell, index", REFUSED_CASES)
def test_size_of_zero_or_below_is_refused(drawn, cell, index):
    folder, failures, _ = drawn
    _, message = REFUSED[SIZES[cell][0]["family"]][index]
    name = f"{cell}_refused{index}"
    assert message in failures[name]
    assert not (folder / f"{name}.gds").exists()


@pytest.mark.parametrize("cell", SIZES)
def test_one_site_less_fails_at_every_en_track(drawn, cell):
    _, failures, narrow = drawn
    probes = narrow[cell]
    assert len(probes) == round(SIZES[cell][1] / SITE) - 2
    assert [en_x for en_x, name in probes if name not in failures] == []
    reasons = NARROW_REASONS[SIZES[cell][0]["family"]]
    found = {name: failures[name] for _, name in probes}
    assert all(any(reason in text for reason in reasons) for text in found.values()), found


@pytest.mark.parametrize("index", range(len(TRACKS)))
def test_split_gate_en_track_positions(drawn, index):
    folder, failures, _ = drawn
    cell, _, message = TRACKS[index]
    name = f"{cell}_track{index}"
    if message is None:
        assert name not in failures
    else:
        assert message in failures.get(name, "")
        assert not (folder / f"{name}.gds").exists()


@pytest.mark.parametrize("topology", ["clocked", "split_gate"])
def test_x1_defaults_draw_the_x1_slice(drawn, topology):
    folder, failures, _ = drawn
    assert f"{topology}_plain" not in failures and f"{topology}_spelled" not in failures
    assert shapes(folder / f"{topology}_plain.gds") == shapes(folder / f"{topology}_spelled.gds")
