import pytest
import yaml

from swidri import efforts, params
from swidri.efforts import EffortsError
from swidri.kit import load_catalogue, load_yaml
from swidri.layout import CELLS
from swidri import spice

CATALOGUE = load_catalogue()
MUX = "!((A0 & !S) | (A1 & S))"


# Cell functions
@pytest.mark.parametrize("levels, value", [({"A0": 1, "A1": 0, "S": 0}, False), ({"A0": 1, "A1": 0, "S": 1}, True),
                                           ({"A0": 0, "A1": 1, "S": 1}, False)])
def test_mux_function(levels, value):
    assert efforts.evaluate(MUX, levels) is value


def test_function_of_an_unknown_pin_fails():
    with pytest.raises(EffortsError, match="not an input"):
        efforts.evaluate(MUX, {"A0": 1, "S": 0})


@pytest.mark.parametrize("cell, pin, tied, inverts", [
    ("swd_mux2tg_1", "A0", {"S": 0, "A1": 0}, True),
    ("swd_mux2aoi_1", "A1", {"S": 1, "A0": 1}, True),
    ("swd_slicecc_1", "A", {"EN": 1}, False),
    ("swd_inv_8", "A", {}, True),
])
def test_sense_from_the_catalogue(cell, pin, tied, inverts):
    assert efforts.inverting(CATALOGUE, cell, pin, tied) is inverts


def test_unselected_input_fails():
    with pytest.raises(EffortsError, match="does not reach"):
        efforts.inverting(CATALOGUE, "swd_mux2tg_1", "A0", {"S": 1, "A1": 0})


def test_side_state_missing_an_input_fails():
    with pytest.raises(EffortsError, match="every input"):
        efforts.inverting(CATALOGUE, "swd_mux2tg_1", "A0", {"S": 0})


def test_unknown_cell_fails():
    with pytest.raises(EffortsError, match="not in the cell catalogue"):
        efforts.inverting(CATALOGUE, "nokit_inv", "A", {})


def test_every_measured_input_reaches_its_output():
    for cell, pins in efforts.INPUTS.items():
        for pin, tied in pins.items():
            efforts.inverting(CATALOGUE, cell, pin, tied)


# Netlists
def test_fanout_stage_hangs_every_copy_on_the_pin():
    ports = {"swd_mux2tg_1": ["A0", "A1", "S", "Y", "VDD", "VSS"]}
    text = efforts.stages_text("swd_mux2tg_1", "A0", {"S": 0, "A1": 1}, "Y", 3, ports)
    fanout = text.split(".subckt fanout")[1]
    assert "X0 a vdd vss y vdd vss swd_mux2tg_1" in fanout
    assert "X2 a vdd vss d2 vdd vss swd_mux2tg_1" in fanout
    assert "X3 " not in fanout and " m=" not in text


# Hand figure
@pytest.mark.parametrize("cell, widths", [("swd_inv_8", (5.12, 9.92)), ("swd_mux2tg_1", (0.64, 1.24)),
                                          ("swd_mux2aoi_1", (0.64, 1.24)), ("swd_slicecc_1", (1.2, 2.0)),
                                          ("swd_slicesg_1", (1.2, 2.0))])
def test_output_drive_widths(cell, widths):
    assert efforts.drive_widths(load_yaml(CELLS)[cell]) == pytest.approx(widths)


def test_unknown_family_has_no_drive():
    with pytest.raises(EffortsError, match="no output drive"):
        efforts.drive_widths({"family": "nokit", "wn": 1, "wp": 2})


def test_hand_g_of_the_unit_is_one():
    unit = params.unit_inverter()
    assert efforts.hand_g(3.2, 3.2, load_yaml(CELLS)["swd_inv_1"], unit) == pytest.approx(1.0)


def test_hand_g_of_a_cell_at_twice_the_unit_load_and_drive():
    unit = params.unit_inverter()
    assert efforts.hand_g(6.4, 3.2, load_yaml(CELLS)["swd_inv_2"], unit) == pytest.approx(1.0)


# Fit
def test_fit_of_an_exact_line():
    g, p = efforts.fit({h: 15e-12 * (2.0 * h + 1.5) for h in (1, 2, 3)}, 15e-12)
    assert (g, p) == (pytest.approx(2.0), pytest.approx(1.5))


def test_fit_falling_with_fanout_fails():
    with pytest.raises(EffortsError, match="does not grow"):
        efforts.fit({1: 30e-12, 2: 20e-12}, 15e-12)


def test_fit_without_parasitic_delay_fails():
    with pytest.raises(EffortsError, match="no parasitic delay"):
        efforts.fit({1: 10e-12, 2: 30e-12}, 15e-12)


def synthetic(monkeypatch, ratio):
    """Measurements of swd_inv_2 alone whose fitted g is `ratio` times its hand figure."""
    monkeypatch.setattr(efforts, "INPUTS", {"swd_inv_2": {"A": {}}})
    parameters = {"tau_ps": 15.0, "extracted": {"c_in_unit_ff": 3.0}}
    # C_in 6 fF and twice the unit's drive give a hand g of 1
    measured = {"swd_inv_2/A/charge": {"qrise": -7.2e-15, "qfall": 7.2e-15}}
    for h in efforts.FANOUTS["row"]:
        delay = 15e-12 * (ratio * h + 0.5)
        measured[f"swd_inv_2/A/{h}"] = {"fall": delay * 1.05, "rise": delay * 0.95}
    cells = load_yaml(CELLS)
    return efforts.extract(measured, parameters, CATALOGUE, cells, params.unit_inverter(), spice.corner("tt"))


@pytest.mark.parametrize("ratio, passed", [(1.2999, True), (1.3001, False), (0.7001, True), (0.6999, False)])
def test_g_limit_on_both_sides(monkeypatch, ratio, passed):
    result = synthetic(monkeypatch, ratio)["swd_inv_2"]["A"]
    assert result["ratio"] == pytest.approx(ratio)
    assert result["passed"] is passed


def test_measure_writes_nothing_when_g_misses(monkeypatch, tmp_path):
    results = synthetic(monkeypatch, 2.0)
    monkeypatch.setattr(efforts, "jobs", lambda *args: [])
    monkeypatch.setattr(efforts, "extract", lambda *args: results)
    out = tmp_path / "efforts.yaml"
    out.write_text("stale\n")
    efforts.measure(out)
    assert not out.exists()


# The data file
def copy_data(tmp_path, change):
    data = yaml.safe_load(efforts.DATA.read_text())
    change(data)
    path = tmp_path / "efforts.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def test_committed_data_reads():
    data = efforts.load(parameters=params.load())
    assert data["cells"]["swd_mux2aoi_1"]["A0"]["inverting"] is True
    assert data["cells"]["swd_slicecc_1"]["A"]["inverting"] is False


def test_committed_data_names_its_generator():
    assert efforts.DATA.read_text().startswith("# Generated by swidri.efforts")


def test_data_without_an_input_fails(tmp_path):
    with pytest.raises(EffortsError, match="swd_slicesg_1 A is missing"):
        efforts.load(copy_data(tmp_path, lambda d: d["cells"]["swd_slicesg_1"].pop("A")))


@pytest.mark.parametrize("key, value", [("g", "heavy"), ("p", -0.1), ("c_in_ff", 0), ("g", True)])
def test_garbled_data_fails(tmp_path, key, value):
    with pytest.raises(EffortsError, match="not a positive number"):
        efforts.load(copy_data(tmp_path, lambda d: d["cells"]["swd_mux2tg_1"]["A1"].update({key: value})))


def test_data_with_a_missed_hand_figure_fails(tmp_path):
    with pytest.raises(EffortsError, match="disagrees"):
        efforts.load(copy_data(tmp_path, lambda d: d["cells"]["swd_inv_4"]["A"].update(passed=False)))


def test_data_fitted_with_another_tau_fails(tmp_path):
    path = copy_data(tmp_path, lambda d: d.update(tau_ps=17.8))
    with pytest.raises(EffortsError, match="run make efforts"):
        efforts.load(path, params.load())


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "efforts.yaml"
    path.write_text("cells: [unclosed\n")
    with pytest.raises(EffortsError):
        efforts.load(path)
