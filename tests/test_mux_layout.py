import json

import klayout.db as db
import pytest
import yaml

from swidri.kit import TEMPLATE, load_catalogue
from swidri.layout import cell_params, draw_many
from swidri.verilog import module

TG = {"family": "mux_tg", "wn": 0.64, "wp": 1.24, "l": 0.13, "s_x": 0.48}
AOI = {"family": "mux_aoi", "wn": 0.64, "wp": 1.24, "l": 0.13, "fingers": 2, "s_x": 0.48}
MUXES = {"swd_mux2tg_1": TG, "swd_mux2aoi_1": AOI}

BOUNDARY = db.LayerInfo(189, 4)
METAL2 = db.LayerInfo(10, 0)
TEXTS = {"Metal1": db.LayerInfo(8, 25), "Metal2": db.LayerInfo(10, 25)}
PINS = {"Metal1": db.LayerInfo(8, 2), "Metal2": db.LayerInfo(10, 2)}

# Each probe is drawn at a limit or one 5 nm grid step past it, all in one KLayout run. The TG mux
# needs wn + wp at most 1.93 um for three poly lines in the gap. The AOI22 mux needs wn + wp at
# most 1.90 um for its two contact bands, and wp at least 0.68 um for a PMOS contact beside its
# Metal1 runs.
AT_LIMIT = [
    (TG, {"wn": 0.69}),
    (TG, {"s_x": 0.96}),
    (AOI, {"wn": 0.66}),
    (AOI, {"wp": 0.68}),
    (AOI, {"s_x": 4.80}),
]
PAST_LIMIT = [
    (TG, {"wn": 0.695}, "three poly lines"),
    (TG, {"s_x": 1.44}, "X line"),
    (AOI, {"wn": 0.665}, "two contact bands"),
    (AOI, {"wp": 0.675}, "beside the P1 and Y runs"),
    (AOI, {"s_x": 5.28}, "off the S bar"),
    (TG, {"s_x": 0.475}, "site grid"),
    (AOI, {"s_x": 0.475}, "site grid"),
    (TG, {"l": 0.125}, "Gat.a1"),
    (AOI, {"l": 0.125}, "Gat.a1"),
    (TG, {"wn": 0.295}, "contacted width"),
    (AOI, {"wp": 0.295}, "contacted width"),
    (AOI, {"fingers": 1}, "fingers"),
    (AOI, {"fingers": 3}, "fingers"),
]


def key(params):
    return json.dumps(params, sort_keys=True)


@pytest.fixture(scope="module")
def probes(tmp_path_factory):
    folder = tmp_path_factory.mktemp("muxes")
    cases = list(MUXES.values()) + [dict(base, **change) for base, change in AT_LIMIT]
    cases += [dict(base, **change) for base, change, _ in PAST_LIMIT]
    jobs = [(dict(params, cell=f"probe{i}"), folder / f"probe{i}.gds") for i, params in enumerate(cases)]
    failures = draw_many(jobs)
    return {key(params): (failures.get(f"probe{i}"), folder / f"probe{i}.gds") for i, params in enumerate(cases)}


def read(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


def um(box, dbu):
    return [round(v * dbu, 3) for v in (box.left, box.bottom, box.right, box.top)]


@pytest.mark.parametrize("cell", sorted(MUXES))
def test_library_entries_are_the_probes(cell):
    assert cell_params(cell) == dict(MUXES[cell], cell=cell)


@pytest.mark.parametrize("cell", sorted(MUXES))
def test_mux_is_a_row_cell_with_its_pins(probes, cell):
    failure, gds = probes[key(MUXES[cell])]
    assert failure is None
    layout, top = read(gds)
    template = yaml.safe_load(TEMPLATE.read_text())
    box = top.bbox_per_layer(layout.layer(BOUNDARY))
    site = template["site"]
    assert box.height() * layout.dbu == pytest.approx(site["height"])
    assert (box.width() * layout.dbu / site["width"]) % 1 == pytest.approx(0, abs=1e-6)

    found = {}
    for metal, info in TEXTS.items():
        for shape in top.shapes(layout.layer(info)).each():
            found.setdefault(shape.text.string, set()).add(metal)
    assert found == {"A0": {"Metal1"}, "A1": {"Metal1"}, "Y": {"Metal1"}, "S": {"Metal2"},
                     "VDD": {"Metal1"}, "VSS": {"Metal1"}}


@pytest.mark.parametrize("cell", sorted(MUXES))
def test_select_stripe_spans_the_metal2_band_at_s_x(probes, cell):
    params = MUXES[cell]
    _, gds = probes[key(params)]
    layout, top = read(gds)
    low, high = yaml.safe_load(TEMPLATE.read_text())["metal2_band_y"]
    stripes = [um(s.bbox(), layout.dbu) for s in top.shapes(layout.layer(PINS["Metal2"])).each()]
    assert len(stripes) == 1
    assert stripes[0] == pytest.approx([params["s_x"] - 0.10, low, params["s_x"] + 0.10, high])


@pytest.mark.parametrize("cell", sorted(MUXES))
def test_every_metal2_shape_inside_the_band(probes, cell):
    _, gds = probes[key(MUXES[cell])]
    layout, top = read(gds)
    low, high = yaml.safe_load(TEMPLATE.read_text())["metal2_band_y"]
    metal2 = db.Region(top.begin_shapes_rec(layout.layer(METAL2)))
    assert not metal2.is_empty()
    extent = metal2.bbox()
    assert extent.bottom * layout.dbu >= low - 1e-9
    assert extent.top * layout.dbu <= high + 1e-9


@pytest.mark.parametrize("base,change", AT_LIMIT)
def test_at_limit_draws(probes, base, change):
    failure, gds = probes[key(dict(base, **change))]
    assert failure is None and gds.exists()


@pytest.mark.parametrize("base,change,message", PAST_LIMIT)
def test_past_limit_fails(probes, base, change, message):
    failure, gds = probes[key(dict(base, **change))]
    assert failure is not None and message in failure
    assert not gds.exists()


def test_both_muxes_share_one_inverting_model():
    catalogue = load_catalogue()
    models = [module(cell, catalogue[cell]).replace(cell, "mux") for cell in sorted(MUXES)]
    assert models[0] == models[1]
    assert "assign Y = ~((A0 & ~S) | (A1 & S));" in models[0]


@pytest.mark.parametrize("cell", sorted(MUXES))
def test_missing_select_track_fails(tmp_path, cell):
    params = {k: v for k, v in MUXES[cell].items() if k != "s_x"}
    out = tmp_path / "probe.gds"
    failures = draw_many([(dict(params, cell="probe"), out)])
    assert "s_x" in failures["probe"]
    assert not out.exists()
