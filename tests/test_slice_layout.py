import json
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from swidri.layout import LayoutError, cell_params, draw, draw_many

ROOT = Path(__file__).resolve().parents[1]

SLICE = {"family": "slice_clocked", "wn": 0.60, "wp": 1.00, "l": 0.13, "stacks": 4}
PAIR = {"family": "array", "count": 2, "member": SLICE}
SPLIT = {"family": "slice_split", "wn": 0.60, "wp": 1.00, "l": 0.13, "fingers": 2}
SPLIT_PAIR = {"family": "array", "count": 2, "member": SPLIT}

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
SPLIT_AT_LIMIT = [{}, {"wn": 0.61}, {"wp": 1.01}, {"wn": 0.50, "wp": 1.11}]
SPLIT_PAST_LIMIT = [
    ({"wn": 0.615}, "too small for three bands"),
    ({"wp": 1.015}, "too small for three bands"),
    ({"fingers": 3}, "even"),
    ({"fingers": 4}, "more than its pitch 5.76"),
    ({"l": 0.125}, "Gat.a1"),
    ({"wn": 0.295}, "contacted width"),
]
ARRAY_FAULTS = [
    ({"count": 1}, "2 or more"),
    ({"member": PAIR}, "cannot hold an array"),
    ({"member": "swd_slicecc_1"}, "mapping"),
    ({"members": [SLICE, SLICE]}, "not both"),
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
    cases += [dict(SPLIT, **change) for change in SPLIT_AT_LIMIT + [c for c, _ in SPLIT_PAST_LIMIT]]
    cases += [SPLIT_PAIR]
    jobs = [(dict(params, cell=f"probe{i}"), folder / f"probe{i}.gds") for i, params in enumerate(cases)]
    failures = draw_many(jobs)
    return {json.dumps(params, sort_keys=True): (failures.get(f"probe{i}"), folder / f"probe{i}.gds")
            for i, params in enumerate(cases)}


def probe(probes, params):
    return probes[json.dumps(params, sort_keys=True)]


def test_library_entries_are_the_probes():
    assert cell_params("swd_slicecc_1") == dict(SLICE, cell="swd_slicecc_1")
    assert cell_params("swd_slicecc_1x2") == dict(PAIR, cell="swd_slicecc_1x2")
    assert cell_params("swd_slicesg_1") == dict(SPLIT, cell="swd_slicesg_1")
    assert cell_params("swd_slicesg_1x2") == dict(SPLIT_PAIR, cell="swd_slicesg_1x2")


# Each slice with its pair: pitch in nm, EN track x, and gates (poly over diffusion). The clocked
# slice has two inverters and four two-high stacks a side; the split-gate slice has the enable
# inverter, the NAND, the NOR and two final fingers a side.
TOPOLOGIES = [(SLICE, PAIR, 6240, 5.76, 20), (SPLIT, SPLIT_PAIR, 5760, 5.28, 14)]
LIMITS = [(SLICE, change) for change in AT_LIMIT] + [(SPLIT, change) for change in SPLIT_AT_LIMIT]
PAST = [(SLICE, *case) for case in PAST_LIMIT] + [(SPLIT, *case) for case in SPLIT_PAST_LIMIT]


@pytest.mark.parametrize("params, pair, width, en_x, gate_count", TOPOLOGIES)
def test_slice_on_its_pitch_with_its_tracks(probes, params, pair, width, en_x, gate_count):
    failure, gds = probe(probes, params)
    assert failure is None
    layout, cell = read(gds)
    box = cell.bbox_per_layer(layout.layer(BOUNDARY))
    assert (box.width(), box.height()) == (width, 3780)
    found = labels(layout, cell)
    assert found["EN"] == [("Metal2", en_x)]
    assert [metal for metal, _ in found["A"]] == ["Metal2"]
    assert [metal for metal, _ in found["Z"]] == ["Metal3"]
    assert {"VDD", "VSS"} <= set(found)
    gates = db.Region(cell.shapes(layout.layer(GATPOLY))) & db.Region(cell.shapes(layout.layer(ACTIV)))
    assert gates.count() == gate_count


@pytest.mark.parametrize("params, pair, width, en_x, gate_count", TOPOLOGIES)
def test_pair_abuts_with_its_own_enables(probes, params, pair, width, en_x, gate_count):
    failure, gds = probe(probes, pair)
    assert failure is None
    layout, cell = read(gds)
    assert cell.bbox_per_layer(layout.layer(BOUNDARY)).width() == 2 * width
    found = labels(layout, cell)
    assert found["EN0"] == [("Metal2", en_x)]
    assert found["EN1"] == [("Metal2", round(en_x + width / 1000, 3))]
    assert "EN" not in found
    assert len(found["A"]) == 2 and len(found["Z"]) == 2


@pytest.mark.parametrize("params, change", LIMITS)
def test_at_limit_draws(probes, params, change):
    failure, gds = probe(probes, dict(params, **change))
    assert failure is None
    assert gds.is_file()


@pytest.mark.parametrize("params, change, message", PAST)
def test_past_limit_fails(probes, params, change, message):
    failure, gds = probe(probes, dict(params, **change))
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


def with_slice(path, topology, **entry):
    data = yaml.safe_load(path.read_text())
    data["slices"][topology].update(entry)
    path.write_text(yaml.safe_dump(data))
    return path


# The split-gate EN track must keep Mn.b from the A riser on the NOR's outer column (x 3.39) and may
# sit anywhere right of it: 3.84 is the first site that does, 3.36 overlaps the riser and 0.48 runs
# the EN metal across every riser
@pytest.mark.parametrize("en_x, fails", [(3.84, False), (5.28, False), (3.36, True), (0.48, True)])
def test_split_en_track_clear_of_the_a_risers(tmp_path, template_copy, en_x, fails):
    with_slice(template_copy, "split_gate", en_x=en_x)
    cells = tmp_path / "cells.yaml"
    cells.write_text(yaml.safe_dump({"probe": SPLIT}))
    if fails:
        with pytest.raises(LayoutError, match=f"EN track at x {en_x}"):
            draw("probe", tmp_path / "probe.gds", template=template_copy, cells_file=cells)
    else:
        draw("probe", tmp_path / "probe.gds", template=template_copy, cells_file=cells)


# Each topology's pitch is the least whole number of sites that holds it: one site less fails for
# every EN track position on the site grid inside the slice, all drawn in one KLayout run
PITCHES = {"clocked": (SLICE, 6.24), "split_gate": (SPLIT, 5.76)}


@pytest.fixture(scope="module")
def one_site_less(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pitch")
    source = yaml.safe_load((ROOT / "template" / "slice.yaml").read_text())
    jobs, cases = [], []
    for topology, (params, pitch) in PITCHES.items():
        narrow = round(pitch - 0.48, 3)
        for site in range(1, round(narrow / 0.48)):
            en_x = round(site * 0.48, 3)
            data = yaml.safe_load(yaml.safe_dump(source))
            data["slices"][topology].update(pitch=narrow, en_x=en_x)
            name = f"{topology}_{site}"
            template = folder / f"{name}.yaml"
            template.write_text(yaml.safe_dump(data))
            jobs.append((dict(params, cell=name), folder / f"{name}.gds", template))
            cases.append((topology, en_x, name))
    failures = draw_many(jobs)
    return cases, failures


@pytest.mark.parametrize("topology", PITCHES)
def test_one_site_less_fails_at_every_en_track(one_site_less, topology):
    cases, failures = one_site_less
    mine = [(en_x, name) for t, en_x, name in cases if t == topology]
    assert len(mine) >= 10
    drawn = [en_x for en_x, name in mine if name not in failures]
    assert drawn == []
    # Each is refused for want of room, not for some other fault of the probe
    reasons = {name: failures[name] for _, name in mine}
    assert all("no room for the final stage" in r or "more than its pitch" in r for r in reasons.values()), reasons


def test_committed_pitches_are_the_ones_tested():
    # the x2 and x4 entries are tested with their sizes
    template = yaml.safe_load((ROOT / "template" / "slice.yaml").read_text())
    x1 = {t: e["pitch"] for t, e in template["slices"].items() if not t.endswith(("_x2", "_x4"))}
    assert x1 == {t: p for t, (_, p) in PITCHES.items()}


def test_a_job_with_a_broken_template_fails_alone(tmp_path, template_copy):
    broken = tmp_path / "broken.yaml"
    broken.write_text("site: [height\n")
    jobs = [(dict(SPLIT, cell="good"), tmp_path / "good.gds"),
            (dict(SPLIT, cell="bad"), tmp_path / "bad.gds", broken)]
    failures = draw_many(jobs)
    assert set(failures) == {"bad"} and "not valid YAML" in failures["bad"]
    assert (tmp_path / "good.gds").is_file() and not (tmp_path / "bad.gds").exists()
