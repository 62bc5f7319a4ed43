import pytest
import yaml

from swidri import cases
from swidri.cases import CaseError
from swidri.runner import RunError
from swidri.spice import SpiceError


# The case file
def write_cases(tmp_path, change):
    data = yaml.safe_load(cases.CASES.read_text())
    change(data["cases"])
    path = tmp_path / "sizing.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def test_committed_cases_read():
    read = cases.read_cases()
    assert len(read) == 20
    assert {case["kind"] for case in read} == {"chain", "path"}
    loads = [case["load"] for case in read if case["kind"] == "chain"]
    assert min(loads) == pytest.approx(20e-15) and max(loads) == pytest.approx(2e-12)
    paths = [case for case in read if case["kind"] == "path"]
    assert {(case["mux"], case["slice"]) for case in paths if case["load"] == pytest.approx(300e-15)} == \
        {(mux, slice_) for mux in cases.MUXES for slice_ in cases.SLICES}


@pytest.mark.parametrize("change, message", [
    (lambda c: c[0].pop("load_ff"), "load_ff"),
    (lambda c: c[0].update(load_ff="300f"), "load_ff"),
    (lambda c: c[0].update(load_ff=0), "load_ff"),
    (lambda c: c[0].update(kind="ring"), "kind"),
    (lambda c: c[0].update(tapers=2), "unknown fields"),
    (lambda c: c[0].update(stages=0), "stages"),
    (lambda c: c[12].update(mux="sg13g2_mux2_1"), "mux"),
    (lambda c: c[12].update(pin="S"), "pin"),
    (lambda c: c[12].pop("slice"), "slice"),
    (lambda c: c[1].update(name=c[0]["name"]), "given twice"),
    (lambda c: c.pop(), "19 cases, not 20"),
    (lambda c: c.append(dict(c[0], name="extra")), "21 cases, not 20"),
])
def test_bad_case_fails(tmp_path, change, message):
    with pytest.raises(CaseError, match=message):
        cases.read_cases(write_cases(tmp_path, change))


def test_garbled_case_file_fails(tmp_path):
    path = tmp_path / "sizing.yaml"
    path.write_text("cases: [{name: a, kind: chain\n")
    with pytest.raises(CaseError):
        cases.read_cases(path)


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(CaseError):
        cases.read_cases(tmp_path / "none.yaml")


# The judge
def rows(ratios):
    return [{"name": f"case{i}", "predicted": 100e-12, "after_fall": 100e-12 * r * 1.02,
             "after_rise": 100e-12 * r * 0.98} for i, r in enumerate(ratios)]


@pytest.mark.parametrize("ratio, within", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_case_just_past_ten_percent_each_way(ratio, within):
    judged = rows([ratio] + [1.0] * 19)
    cases.judge(judged)
    assert judged[0]["within"] is within
    assert judged[0]["mean"] == pytest.approx(100e-12 * ratio)


@pytest.mark.parametrize("misses, passed", [(2, True), (3, False)])
def test_eighteen_of_twenty_are_needed(misses, passed):
    assert cases.judge(rows([1.2] * misses + [1.0] * (20 - misses))) == (passed, 20 - misses)


def test_misses_in_either_order_count_the_same():
    assert cases.judge(rows([0.5, 1.5, 2.0] + [1.0] * 17)) == cases.judge(rows([1.0] * 17 + [2.0, 1.5, 0.5]))


@pytest.mark.parametrize("key, value", [("after_rise", None), ("predicted", 0.0), ("after_fall", float("nan"))])
def test_row_without_a_figure_fails(key, value):
    judged = rows([1.0] * 20)
    judged[4][key] = value
    with pytest.raises(CaseError, match=key):
        cases.judge(judged)


def test_judging_fewer_cases_fails():
    with pytest.raises(CaseError, match="not 20"):
        cases.judge(rows([1.0] * 19))


def test_table_lists_each_miss():
    judged = rows([1.2] + [1.0] * 19)
    for row in judged:
        row["plan"] = cases.Plan({"name": row["name"]}, [], row["predicted"])
    cases.judge(judged)
    text = cases.table(judged, 19)
    assert "MISS" in text and "miss: case0 at 1.200" in text
    assert len([line for line in text.splitlines() if line.startswith("case")]) == 21


# Sizing each case
@pytest.fixture(scope="module")
def engine():
    return cases.engine()


def by_name(name):
    return next(case for case in cases.read_cases() if case["name"] == name)


def test_chain_starts_at_one_swd_inv_1_and_uses_the_taper_set(engine):
    plan = cases.plan(by_name("chain_300f"), engine)
    assert (plan.stages[0].cell, plan.stages[0].count) == ("swd_inv_1", 1)
    assert {stage.cell for stage in plan.stages} <= set(cases.TAPER_CELLS)
    assert len(plan.stages) == 4
    assert plan.sizes.count(" for ") == 3


def test_fixed_stage_count_is_kept(engine):
    assert len(cases.plan(by_name("chain_2p_n5"), engine).stages) == 5


def test_path_with_fixed_tapers(engine):
    plan = cases.plan(by_name("aoi_cc_600f_t2"), engine)
    assert [stage.role for stage in plan.stages] == ["bench", "mux", "taper", "taper", "slices"]
    assert plan.stages[-1].count == round(plan.stages[-1].exact)


def test_free_taper_count_is_the_fastest_as_built(engine):
    case = by_name("tg_sg_600f")
    chosen = cases.plan(case, engine)
    for count in range(cases.MAX_TAPERS + 1):
        assert cases.plan(dict(case, tapers=count), engine).predicted >= chosen.predicted - 1e-15


PORTS = {"swd_inv_1": ["A", "Y", "VDD", "VSS"], "swd_inv_2": ["A", "Y", "VDD", "VSS"],
         "swd_inv_4": ["A", "Y", "VDD", "VSS"], "swd_inv_8": ["A", "Y", "VDD", "VSS"],
         "swd_mux2aoi_1": ["A0", "A1", "S", "Y", "VDD", "VSS"], "swd_slicecc_1": ["A", "EN", "Z", "VDD", "VSS"]}


def test_netlist_repeats_instances_and_drives_the_side_inputs(engine):
    plan = cases.plan(by_name("aoi_cc_600f_t2"), engine)
    text = cases.stages_text(plan, PORTS)
    assert " m=" not in text
    slices = plan.stages[-1].count
    assert f"X5_{slices} n4 vdd out vdd 0 swd_slicecc_1" in text and f"X5_{slices + 1} " not in text
    # A1 is selected: S high and A0 low, each from its own swd_inv_1
    assert "Xside_S 0 s_in vdd 0 swd_inv_1" in text
    assert "Xside_A0 vdd a0_in vdd 0 swd_inv_1" in text
    assert "X2_1 a0_in n1 s_in n2 vdd 0 swd_mux2aoi_1" in text
    assert "Xshape src in vdd 0 swd_inv_1" in text


def test_case_whose_simulation_fails_fails(engine, tmp_path):
    plan = cases.plan(by_name("chain_20f"), engine)
    netlists = {"swd_inv_1": ".subckt swd_inv_1 A Y VDD VSS\nX0 Y A VSS VSS nokit_nmos\n.ends\n",
                "swd_inv_2": ".subckt swd_inv_2 A Y VDD VSS\n.ends\n"}
    with pytest.raises((RunError, CaseError)):
        cases.run_case(plan, {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25.0}, engine.unit, netlists, PORTS,
                       tmp_path)


def test_run_with_a_missing_netlist_fails(tmp_path):
    with pytest.raises(SpiceError, match="run signoff extract"):
        cases.run(extracted=tmp_path, runs=tmp_path)
