import math
import os
import shutil

import pytest
import yaml

from swidri import params, runner, sizing
from swidri.params import ParamsError
from swidri.runner import RunError
from swidri import spice

KIT_ROOT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")


# ngspice output
def test_measurements_read():
    text = "fall1               =  2.807390e-11 targ=  2.83e-10 trig=  2.55e-10\ncap0 = 1.47e-15\n"
    assert runner.measurements(text, ["fall1", "cap0"]) == {"fall1": 2.80739e-11, "cap0": 1.47e-15}


def test_missing_measurement_fails():
    with pytest.raises(RunError, match="not printed: rise1"):
        runner.measurements("fall1 = 1e-11\n", ["fall1", "rise1"])


def test_measurement_printed_twice_fails():
    with pytest.raises(RunError, match="twice"):
        runner.measurements("fall1 = 1e-11\nfall1 = 2e-11\n", ["fall1"])


@pytest.mark.parametrize("value", ["1.2.3", "nan", "inf", "-"])
def test_garbled_measurement_fails(value):
    with pytest.raises(RunError, match="fall1"):
        runner.measurements(f"fall1 = {value}\n", ["fall1"])


@pytest.mark.parametrize("line", [
    " meas tran bad trig v(in) val=2 rise=1 targ v(in) val=0.6 fall=1 failed!",
    "Error: no such vector as ii(vd2).",
    "run simulation(s) aborted",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-10",
])
def test_ngspice_failure_lines_fail(line):
    with pytest.raises(RunError, match="deck"):
        runner.check_output(f"Circuit: probe\n{line}\nqrise = 1e-15\n", "deck")


def test_clean_ngspice_output_passes():
    runner.check_output("Circuit: probe\nDoing analysis at TEMP = 25.000000\nqrise = 1e-15\n", "deck")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RunError, match="ngspice is not on PATH"):
        runner.run_deck(tmp_path, "none.sp")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RunError, match="missing"):
        runner.spiceinit()


def test_failed_job_is_raised_after_the_others(tmp_path):
    done = []

    def bad():
        raise RunError("broken deck")

    with pytest.raises(RunError, match="b: broken deck"):
        runner.run_all([("a", lambda: done.append("a")), ("b", bad), ("c", lambda: done.append("c"))], 2)
    assert sorted(done) == ["a", "c"]


def test_progress_reports_each_job_once_with_its_failure():
    seen = []

    def bad():
        raise RunError("broken deck")

    with pytest.raises(RunError):
        runner.run_all([("a", lambda: 1), ("b", bad)], 2,
                       lambda done, total, name, error: seen.append((name, total, str(error) if error else None)))
    assert sorted(seen) == [("a", 2, None), ("b", 2, "broken deck")]


def test_many_failures_are_counted_not_listed():
    def bad():
        raise RunError("broken deck")

    with pytest.raises(RunError, match=r"\(and 2 more failed\)$"):
        runner.run_all([(name, bad) for name in "abcde"], 2)


# Fits and reductions
def test_tau_and_p_inv_from_an_exact_line():
    tau, p_inv = params.tau_and_p_inv([1, 2, 3, 4], [18e-12 * (h + 0.5) for h in (1, 2, 3, 4)])
    assert tau == pytest.approx(18e-12)
    assert p_inv == pytest.approx(0.5)


def test_one_fanout_is_not_a_line():
    with pytest.raises(ParamsError, match="two distinct"):
        params.tau_and_p_inv([4, 4], [80e-12, 80e-12])


def test_delay_falling_with_fanout_fails():
    with pytest.raises(ParamsError, match="does not grow"):
        params.tau_and_p_inv([1, 2, 3], [30e-12, 20e-12, 10e-12])


@pytest.mark.parametrize("delays", [[0.0, 40e-12], [float("nan"), 40e-12]])
def test_bad_delay_fails(delays):
    with pytest.raises(ParamsError):
        params.tau_and_p_inv([1, 2], delays)


def test_swing_charge_is_the_mean_of_both_edges():
    assert params.swing_charge({"qrise": -4e-15, "qfall": 2e-15}, 1.0) == pytest.approx(3e-15)


@pytest.mark.parametrize("charge", [{"qrise": 4e-15, "qfall": 4e-15}, {"qrise": -4e-15, "qfall": -4e-15}])
def test_swing_charge_with_the_wrong_sign_fails(charge):
    with pytest.raises(ParamsError, match="wrong sign"):
        params.swing_charge(charge, 1.2)


def test_small_signal_mean_of_a_ramp():
    assert params.small_signal_mean([1e-15, 1.5e-15, 2e-15], 1.2) == pytest.approx(1.5e-15)


@pytest.mark.parametrize("caps", [[1e-15], [1e-15, -1e-15]])
def test_bad_small_signal_capacitances_fail(caps):
    with pytest.raises(ParamsError):
        params.small_signal_mean(caps, 1.2)


def test_slope_factor_of_an_exact_line():
    measured = {f"own4_{edge}{h}": 15e-12 * (4 + 0.6 + 0.55 * (h - 4)) for h in params.FANOUTS
                for edge in ("first", "second")}
    assert params.slope_factor(measured, 4, 15e-12) == pytest.approx(0.55)


def test_slope_factor_falling_with_fanout_fails():
    measured = {f"own4_{edge}{h}": 15e-12 * (10 - h) for h in params.FANOUTS for edge in ("first", "second")}
    with pytest.raises(ParamsError, match="does not grow"):
        params.slope_factor(measured, 4, 15e-12)


@pytest.mark.parametrize("ratio, passed", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_check_limit_on_both_sides(ratio, passed):
    result = params.check("extracted_fo4_ring", ratio * 80e-12, 80e-12, "probe")
    assert result["passed"] is passed


@pytest.mark.parametrize("value, reference", [(0.0, 1.0), (1.0, float("nan"))])
def test_check_without_two_numbers_fails(value, reference):
    with pytest.raises(ParamsError, match="cannot be compared"):
        params.check("c_g_oxide", value, reference, "probe")


# Inputs
def test_unit_inverter_sizes():
    assert params.unit_inverter() == {"wn": 0.64, "wp": 1.24, "l": 0.13}


def test_unit_inverter_without_a_width_fails(tmp_path):
    cells = tmp_path / "cells.yaml"
    cells.write_text("swd_inv_1: {family: inverter, wn: 0.64, l: 0.13}\n")
    with pytest.raises(ParamsError, match="wp"):
        params.unit_inverter(cells)


def test_oxide_hand_value():
    # eps_ox / t_ox of sg13_lv is about 15 to 18 fF/um2, so C_ox L is 2 to 2.3 fF/um at L = 0.13 um
    value = params.oxide_capacitance_per_length(KIT_ROOT, "tt", params.unit_inverter())
    assert 2.0e-9 < value < 2.3e-9


def test_oxide_without_the_kit_models_fails(tmp_path):
    with pytest.raises(ParamsError, match="cannot read"):
        params.oxide_capacitance_per_length(tmp_path / "nokit", "tt", params.unit_inverter())


# The data file
def copy_data(tmp_path, change):
    data = yaml.safe_load(params.DATA.read_text())
    change(data)
    path = tmp_path / "params.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def test_committed_data_reads():
    data = params.load()
    assert data["corner"] == "tt"
    assert data["unit"]["wn_um"] == 0.64
    assert all(check["passed"] for check in data["checks"] + data["ratios"])


def test_engine_takes_the_extracted_tau_and_the_device_c_p():
    data = params.load()
    assert data["tau_ps"] == data["extracted"]["tau_ps"] != data["devices"]["tau_ps"]
    assert data["c_p_ff_per_um"] == data["devices"]["c_p_ff_per_um"]


def test_extracted_unit_capacitance_against_the_liberty():
    # A second bench: the characteriser's pin capacitance of swd_inv_1 A in the committed tt Liberty
    from swidri.liberty import syntax
    path = params.ROOT / "lib" / "typ_1p20V_25C" / "swidri_typ_1p20V_25C.lib"
    cell = syntax.cell_group(syntax.read_liberty(path), "swd_inv_1", path)
    pin_pf = float(cell.find("pin", "A")[0].attributes["capacitance"])
    assert params.load()["extracted"]["c_in_unit_ff"] == pytest.approx(pin_pf * 1e3, rel=0.05)


def test_committed_data_names_its_generator():
    assert params.DATA.read_text().startswith("# Generated by swidri.params")


@pytest.mark.parametrize("key", params.KEYS)
def test_data_without_a_parameter_fails(tmp_path, key):
    path = copy_data(tmp_path, lambda d: d.pop(key))
    with pytest.raises(ParamsError, match=f"{key} is missing"):
        params.load(path)


@pytest.mark.parametrize("key, value, message", [
    ("tau_ps", "fast", "not a number"),
    ("tau_ps", 0.0, "positive"),
    ("p_inv", -0.01, "positive"),
    ("c_g_ff_per_um", True, "not a number"),
])
def test_garbled_data_fails(tmp_path, key, value, message):
    path = copy_data(tmp_path, lambda d: d.update({key: value}))
    with pytest.raises(ParamsError, match=message):
        params.load(path)


def test_data_without_second_measures_fails(tmp_path):
    with pytest.raises(ParamsError, match="second measures are missing"):
        params.load(copy_data(tmp_path, lambda d: d.pop("checks")))


def test_data_without_the_extracted_set_fails(tmp_path):
    with pytest.raises(ParamsError, match="extracted set is missing"):
        params.load(copy_data(tmp_path, lambda d: d.pop("extracted")))


def test_data_without_an_extracted_value_fails(tmp_path):
    with pytest.raises(ParamsError, match="extracted c_in_unit_ff is missing"):
        params.load(copy_data(tmp_path, lambda d: d["extracted"].pop("c_in_unit_ff")))


def test_engine_value_from_the_wrong_set_fails(tmp_path):
    def device_tau(d):
        d["tau_ps"] = d["devices"]["tau_ps"]
    with pytest.raises(ParamsError, match="not the extracted value"):
        params.load(copy_data(tmp_path, device_tau))


def test_data_naming_another_source_fails(tmp_path):
    with pytest.raises(ParamsError, match="come from"):
        params.load(copy_data(tmp_path, lambda d: d["from"].update(tau_ps="devices")))


def test_swapped_sets_fail(tmp_path):
    def swap(d):
        for key in params.SET_KEYS["extracted"]:
            d["extracted"][key], d["devices"][key] = d["devices"][key], d["extracted"][key]
        d.update({key: d[params.ENGINE_FROM[key]][key] for key in params.KEYS})
    with pytest.raises(ParamsError, match="swapped set"):
        params.load(copy_data(tmp_path, swap))


def test_halved_extracted_capacitance_fails(tmp_path):
    with pytest.raises(ParamsError, match="c_in_unit_ff extracted over devices"):
        params.load(copy_data(tmp_path, lambda d: d["extracted"].update(c_in_unit_ff=d["extracted"]["c_in_unit_ff"] / 2)))


def test_data_without_the_ratios_fails(tmp_path):
    with pytest.raises(ParamsError, match="ratios of the two sets"):
        params.load(copy_data(tmp_path, lambda d: d.pop("ratios")))


def test_data_with_a_missed_second_measure_fails(tmp_path):
    with pytest.raises(ParamsError, match="disagree: c_g_oxide"):
        params.load(copy_data(tmp_path, lambda d: d["checks"][-1].update(passed=False)))


def test_data_with_a_second_measure_left_out_fails(tmp_path):
    with pytest.raises(ParamsError, match="are not"):
        params.load(copy_data(tmp_path, lambda d: d["checks"].pop()))


def test_data_measured_on_another_unit_inverter_fails(tmp_path):
    data = params.load(copy_data(tmp_path, lambda d: d["unit"].update(wp_um=1.6)))
    with pytest.raises(ParamsError, match="make params"):
        params.process(data, params.unit_inverter())


@pytest.mark.parametrize("key", params.RATIO_LIMITS)
@pytest.mark.parametrize("bound, factor, passed", [(0, 0.999, False), (0, 1.001, True), (1, 0.999, True),
                                                   (1, 1.001, False)])
def test_ratio_limit_on_both_sides(key, bound, factor, passed):
    value = params.RATIO_LIMITS[key][bound] * factor
    result = params.ratio(key, {"extracted": {key: value * 2.0}, "devices": {key: 2.0}})
    assert result["passed"] is passed


def test_zero_p_inv_fails(tmp_path):
    with pytest.raises(ParamsError, match="devices p_inv must be positive"):
        params.load(copy_data(tmp_path, lambda d: d["devices"].update(p_inv=0.0)))


def test_ratio_without_two_numbers_fails():
    with pytest.raises(ParamsError, match="cannot be compared"):
        params.ratio("tau_ps", {"extracted": {"tau_ps": 15.0}, "devices": {"tau_ps": 0.0}})


def test_process_takes_beta_of_the_unit_inverter():
    process = params.process(params.load(), params.unit_inverter())
    assert process.beta == pytest.approx(1.24 / 0.64)
    assert process.c_gate == pytest.approx(params.load()["c_g_ff_per_um"] * 1e-9)


# The extracted unit
EXTRACTED_TEXT = """* swd_inv_1, extracted by Magic
.subckt swd_inv_1 Y A VSS VDD
X0 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u pre_layout=0
.ends swd_inv_1
"""


def test_extracted_unit_maps_its_ports_by_name(tmp_path):
    netlist = tmp_path / "swd_inv_1.spice"
    netlist.write_text(EXTRACTED_TEXT)
    text, included = params.unit_text("extracted", netlist)
    assert "Xcell y a vss vdd swd_inv_1\n" in text
    assert included == {"swd_inv_1.spice": EXTRACTED_TEXT}


def test_missing_extracted_unit_fails(tmp_path):
    with pytest.raises(ParamsError, match="none.spice is missing"):
        params.unit_text("extracted", tmp_path / "none.spice")


@pytest.mark.parametrize("text, message", [
    (EXTRACTED_TEXT.replace("Y A VSS VDD", "Y A VSS VDD B"), "has ports"),
    (EXTRACTED_TEXT.replace("swd_inv_1 Y", "swd_inv_2 Y"), "no subcircuit"),
])
def test_garbled_extracted_unit_fails(tmp_path, text, message):
    netlist = tmp_path / "swd_inv_1.spice"
    netlist.write_text(text)
    with pytest.raises(ParamsError, match=message):
        params.unit_text("extracted", netlist)


def test_unknown_set_fails():
    with pytest.raises(ParamsError, match="no parameter set"):
        params.unit_text("nokit")


# ngspice runs
@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    runs = tmp_path_factory.mktemp("runs")
    condition = spice.corner("tt")
    unit = params.unit_inverter()
    results = params.run_benches(condition, unit, runs)
    return params.extract(results, unit, condition, KIT_ROOT)


def test_each_parameter_agrees_with_its_second_measure(measured):
    engine, sets, checks, ratios = measured
    missed = [f"{c['name']} ratio {c['ratio']:.3f}" for c in checks + ratios if not c["passed"]]
    assert not missed
    assert {c["name"] for c in checks} == set(params.CHECK_LIMITS)
    assert {r["name"] for r in ratios} == set(params.RATIO_LIMITS)


def test_parameters_in_their_expected_range(measured):
    engine, sets, checks, ratios = measured
    # Orders of magnitude for a 130 nm low-voltage device at 1.2 V
    for values in sets.values():
        assert 5 < values["tau_ps"] < 40
        assert 0 < values["p_inv"] < 2
        assert 1 < values["c_g_ff_per_um"] < 3
    assert 0.2 < engine["c_p_ff_per_um"] < 2
    assert 0.1 < engine["j_dn_ma_per_um"] < 1.5


def test_engine_takes_each_value_from_its_set(measured):
    engine, sets, checks, ratios = measured
    assert engine == {key: sets[params.ENGINE_FROM[key]][key] for key in params.KEYS}


@pytest.mark.parametrize("set_name", ["extracted", "devices"])
def test_fo4_delay_from_the_fit(measured, set_name):
    values = measured[1][set_name]
    fo4 = values["tau_ps"] * (4 + values["p_inv"])
    assert fo4 == pytest.approx(values["fanout_delay_ps"][4], rel=0.03)


def test_engine_delay_against_the_simulated_chain(tmp_path):
    unit = params.unit_inverter()
    process = params.process(params.load(), unit)
    chain = sizing.size_chain(process, 300e-15, unit["wn"] * 1e-6, unit["wp"] * 1e-6)
    counts, measured = params.simulate_chain(chain, unit, 300e-15, runs=tmp_path)
    c_unit = process.c_gate * (unit["wn"] + unit["wp"]) * 1e-6
    built = sizing.built_chain_delay(process.tau, process.p_inv, [n * c_unit for n in counts], 300e-15,
                                     params.load()["slope"], chain.stage_effort)
    mean = (measured["after_fall"] + measured["after_rise"]) / 2
    assert mean == pytest.approx(built, rel=0.10), f"the engine gives {built:.3e} s as built, ngspice {mean:.3e} s"


def test_chain_with_a_foreign_first_stage_fails(tmp_path):
    chain = sizing.size_chain(sizing.PAPER, 300e-15, *sizing.PAPER_FIRST_STAGE)
    with pytest.raises(ParamsError, match="Wp/Wn 2.529, not 1.938"):
        params.simulate_chain(chain, params.unit_inverter(), 300e-15, runs=tmp_path)


def test_chain_from_a_double_first_stage_keeps_its_size():
    unit = params.unit_inverter()
    chain = sizing.size_chain(params.process(params.load(), unit), 300e-15, 1.28e-6, 2.48e-6, stages=3)
    counts = params.built_counts(chain, unit)
    assert counts[0] == 2
    text = params.chain_stages(counts, chain.stage_effort, 300e-15)
    assert "X1_2 s0 s1 vdd 0 unit_inv\n" in text and "X1_3 " not in text
    assert f"k={2 / chain.stage_effort:.6g}" in text


@pytest.mark.parametrize("units, count", [(2.49, 2), (2.51, 3), (0.3, 1), (29.6, 30)])
def test_stage_rounds_to_the_nearest_whole_count(units, count):
    unit = params.unit_inverter()
    chain = sizing.ChainSizing(1, 1, 1, 1, 1, [units * 0.64e-6], [units * 1.24e-6], 1, 1, 1, 1, 1, 1)
    assert params.built_counts(chain, unit) == [count]


def test_chain_deck_has_every_stage():
    text = params.chain_stages([1, 3, 10], 3.1, 300e-15)
    assert "X1_1 s0 s1" in text and "X2_3 s1 s2" in text and "X3_10 s2 out" in text
    assert "X2_4 " not in text and "X3_11 " not in text
    assert f"k={1 / 3.1:.6g}" in text
    assert math.isclose(float(text.split("cload=")[1].split()[0]), 300e-15)


def fake_measure(monkeypatch, passed):
    checks = [{"name": name, "how": "probe", "value": 1.0, "reference": 1.0, "ratio": 1.0, "limit": limit,
               "passed": passed or name != "c_g_oxide"} for name, limit in params.CHECK_LIMITS.items()]
    data = yaml.safe_load(params.DATA.read_text())
    sets = {name: dict(data[name]) for name in params.SET_KEYS}
    ratios = [params.ratio(key, sets) for key in params.RATIO_LIMITS]
    engine = {key: sets[params.ENGINE_FROM[key]][key] for key in params.KEYS}
    monkeypatch.setattr(params, "run_benches", lambda *args: {})
    monkeypatch.setattr(params, "extract", lambda *args: (engine, sets, checks, ratios))


def test_measure_writes_a_file_whose_checks_pass(tmp_path, monkeypatch):
    fake_measure(monkeypatch, passed=True)
    out = tmp_path / "params.yaml"
    params.measure(out, runs=tmp_path)
    assert params.load(out)["tau_ps"] == params.load()["tau_ps"]


def test_measure_writes_nothing_when_a_check_misses(tmp_path, monkeypatch):
    fake_measure(monkeypatch, passed=False)
    out = tmp_path / "params.yaml"
    out.write_text("stale\n")
    engine, sets, checks, ratios = params.measure(out, runs=tmp_path)
    assert not out.exists()
    assert [c["name"] for c in checks if not c["passed"]] == ["c_g_oxide"]
