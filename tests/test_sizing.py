import json
import math

import pytest

from swidri import sizing
from swidri.cli import capacitance, main
from swidri.sizing import PAPER, PAPER_FIRST_STAGE, PAPER_LOAD, Gate, SizingError

# Table I of the sizing paper, Wn and Wp in um, and the analytic columns of Tables II and III
TABLE_I = {
    3: [(1.7, 4.3), (5.5, 14.0), (17.5, 44.0)],
    4: [(1.7, 4.3), (4.0, 10.0), (10.0, 25.0), (24.0, 60.0)],
}
ANALYTIC = {
    3: {"delay_ps": 133, "data_rate_gbps": 5.2, "edge_ps": 96, "power_mw": 6.4, "energy_pj": 1.2},
    4: {"delay_ps": 151, "data_rate_gbps": 6.7, "edge_ps": 74, "power_mw": 9.2, "energy_pj": 1.4},
}


def paper_chain(stages=None):
    return sizing.size_chain(PAPER, PAPER_LOAD, *PAPER_FIRST_STAGE, stages=stages)


def test_paper_inputs_give_the_papers_stage_count():
    chain = paper_chain()
    assert round(chain.n_opt, 1) == 2.3, (
        f"N_opt = {chain.n_opt:.3f} from the paper's 0.18 um inputs, where the paper gives 2.3 "
        f"(rho {chain.rho:.3f}, F {chain.path_effort:.3f})")
    assert chain.stages == 3


def test_path_effort_by_hand():
    # 300 fF / (8.8 fF/um2 x 0.18 um x 6.0 um)
    assert paper_chain().path_effort == pytest.approx(300 / (8.8 * 0.18 * 6.0), rel=1e-9)


def test_rho_solves_its_equation():
    rho = sizing.optimum_stage_effort(2.33)
    assert rho * (1 - math.log(rho)) + 2.33 == pytest.approx(0, abs=1e-9)
    assert rho == pytest.approx(4.54, abs=0.01)


def test_rho_without_parasitic_is_e():
    assert sizing.optimum_stage_effort(0.0) == pytest.approx(math.e, rel=1e-9)


@pytest.mark.parametrize("p_inv", [-1e-9, -1.0])
def test_negative_p_inv_fails(p_inv):
    with pytest.raises(SizingError, match="p_inv"):
        sizing.optimum_stage_effort(p_inv)


@pytest.mark.parametrize("p_inv", [float("nan"), None, "2.33"])
def test_garbled_p_inv_fails(p_inv):
    with pytest.raises(SizingError, match="p_inv"):
        sizing.optimum_stage_effort(p_inv)


@pytest.mark.parametrize("c_load", [PAPER_LOAD / 1e9, PAPER.c_gate * sum(PAPER_FIRST_STAGE)])
def test_load_at_or_below_the_first_stage_fails(c_load):
    with pytest.raises(SizingError, match="not above 1"):
        sizing.size_chain(PAPER, c_load, *PAPER_FIRST_STAGE)


def test_load_just_above_the_first_stage_takes_one_stage():
    c_in = PAPER.c_gate * sum(PAPER_FIRST_STAGE)
    chain = sizing.size_chain(PAPER, c_in * 1.001, *PAPER_FIRST_STAGE)
    assert chain.stages == 1
    assert chain.stage_effort == pytest.approx(1.001)


@pytest.mark.parametrize("n_opt, stages", [(2.3, 3), (3.0, 3), (3.0001, 4), (0.01, 1)])
def test_stage_count_is_the_next_whole_number(n_opt, stages):
    assert sizing.stage_count(n_opt) == stages


@pytest.mark.parametrize("stages", [0, -1, 2.5, True])
def test_bad_fixed_stage_count_fails(stages):
    with pytest.raises(SizingError, match="stage count"):
        paper_chain(stages)


@pytest.mark.parametrize("stages", [3, 4])
def test_widths_beside_table_i(stages):
    # Table I rounds each width, to within 7 % of the exact chain
    chain = paper_chain(stages)
    for i, (wn, wp) in enumerate(TABLE_I[stages]):
        assert chain.wn[i] * 1e6 == pytest.approx(wn, rel=0.07), f"Wn of stage {i + 1}"
        assert chain.wp[i] * 1e6 == pytest.approx(wp, rel=0.07), f"Wp of stage {i + 1}"


def test_widths_grow_by_f_and_beta():
    chain = paper_chain(4)
    for i in range(1, 4):
        assert chain.wn[i] / chain.wn[i - 1] == pytest.approx(chain.stage_effort)
        assert chain.wp[i] == pytest.approx(2.5 * chain.wn[i])


@pytest.mark.parametrize("stages", [3, 4])
def test_delay_beside_the_paper(stages):
    assert paper_chain(stages).delay * 1e12 == pytest.approx(ANALYTIC[stages]["delay_ps"], rel=0.02)


@pytest.mark.parametrize("stages", [3, 4])
def test_rate_edge_and_power_at_table_i_widths(stages):
    # The paper computes (6), (8) and (9) from Table I's rounded widths
    wn = [w[0] * 1e-6 for w in TABLE_I[stages]]
    wp = [w[1] * 1e-6 for w in TABLE_I[stages]]
    p = PAPER
    rate = sizing.data_rate(p.vdd, p.j_dn, wn[-1], PAPER_LOAD, p.c_p, p.beta)
    edge = sizing.edge_time(p.vdd, p.j_dn, wn[-1], PAPER_LOAD, p.c_p, p.beta)
    power = sizing.power(PAPER_LOAD, p.c_p, wn, wp, p.vdd, rate)
    expected = ANALYTIC[stages]
    assert rate * 1e-9 == pytest.approx(expected["data_rate_gbps"], rel=0.02)
    assert edge * 1e12 == pytest.approx(expected["edge_ps"], rel=0.02)
    assert power * 1e3 == pytest.approx(expected["power_mw"], rel=0.02)
    assert power / rate * 1e12 == pytest.approx(expected["energy_pj"], rel=0.05)


def test_data_rate_by_hand():
    # 0.5 x 0.38 mA/um x 17.5 um / (1.8 V x (300 fF + 0.9 fF/um x 17.5 um x 3.5))
    by_hand = 0.5 * 0.38e-3 * 17.5 / (1.8 * (300e-15 + 0.9e-15 * 17.5 * 3.5))
    assert sizing.data_rate(1.8, PAPER.j_dn, 17.5e-6, PAPER_LOAD, PAPER.c_p, 2.5) == pytest.approx(by_hand)


def test_power_bounds_enclose_the_power():
    chain = paper_chain()
    assert chain.power_low < chain.power < chain.power_up
    assert chain.power_up == pytest.approx(1.8 * 0.38e-3 * chain.wn[-1] * 1e6)


def test_missing_process_parameter_fails():
    broken = sizing.Process(**{**PAPER.__dict__, "j_dn": None})
    with pytest.raises(SizingError, match="j_dn"):
        sizing.size_chain(broken, PAPER_LOAD, *PAPER_FIRST_STAGE)


def test_garbled_load_fails():
    with pytest.raises(SizingError, match="c_load"):
        sizing.size_chain(PAPER, float("nan"), *PAPER_FIRST_STAGE)


# General logical effort
def test_gate_path_of_inverters_is_the_chain():
    chain = paper_chain(3)
    c_in = PAPER.c_gate * sum(PAPER_FIRST_STAGE)
    path = sizing.size_gate_path([Gate(f"inv{i}", 1.0, PAPER.p_inv) for i in range(3)], c_in, PAPER_LOAD, PAPER.tau)
    assert path.stage_effort == pytest.approx(chain.stage_effort)
    assert path.delay == pytest.approx(chain.delay)
    for size, wn in zip(path.c_in, chain.wn):
        assert size == pytest.approx(c_in * wn / chain.wn[0])


@pytest.mark.parametrize("efforts", [(1.0, 2.0, 1.0), (2.0, 1.0, 1.0)])
def test_gate_path_divides_by_logical_effort(efforts):
    gates = [Gate(f"g{i}", g, 1.0) for i, g in enumerate(efforts)]
    path = sizing.size_gate_path(gates, 1e-15, 64e-15, 10e-12)
    f = (2.0 * 64) ** (1 / 3)
    assert path.stage_effort == pytest.approx(f)
    for i in range(2):
        assert path.c_in[i + 1] == pytest.approx(f * path.c_in[i] / efforts[i])
    # The last stage's effort f drives exactly the load
    assert f * path.c_in[-1] / efforts[-1] == pytest.approx(64e-15)
    assert path.delay == pytest.approx(10e-12 * (3 * f + 3.0))


def test_gate_path_with_branching():
    gates = [Gate("a", 1.0, 1.0, branching=2.0), Gate("b", 1.0, 1.0)]
    path = sizing.size_gate_path(gates, 1e-15, 8e-15, 1e-12)
    assert path.stage_effort == pytest.approx(4.0)
    assert path.c_in[1] == pytest.approx(2e-15)


@pytest.mark.parametrize("gate", [Gate("g", 0.0, 1.0), Gate("g", 1.0, -0.1), Gate("g", 1.0, None)])
def test_gate_path_rejects_bad_gates(gate):
    with pytest.raises(SizingError, match="g"):
        sizing.size_gate_path([gate], 1e-15, 8e-15, 1e-12)


def test_empty_gate_path_fails():
    with pytest.raises(SizingError, match="at least one gate"):
        sizing.size_gate_path([], 1e-15, 8e-15, 1e-12)


# A chain as built
def test_built_delay_of_an_equal_chain_is_5():
    chain = paper_chain(3)
    c_in = [PAPER.c_gate * (wn + wp) for wn, wp in zip(chain.wn, chain.wp)]
    assert sizing.built_chain_delay(PAPER.tau, PAPER.p_inv, c_in, PAPER_LOAD) == pytest.approx(chain.delay)


def test_built_delay_by_hand():
    # efforts 3 and 4: 10 ps (3 + 0.5 + 4 + 0.5)
    assert sizing.built_chain_delay(10e-12, 0.5, [1e-15, 3e-15], 12e-15) == pytest.approx(80e-12)


@pytest.mark.parametrize("c_in, p_inv, message", [([], 0.5, "at least one stage"), ([1e-15, 0.0], 0.5, "stage 2"),
                                                  ([1e-15], -0.1, "p_inv")])
def test_bad_built_chain_fails(c_in, p_inv, message):
    with pytest.raises(SizingError, match=message):
        sizing.built_chain_delay(10e-12, p_inv, c_in, 12e-15)


def test_slope_term_by_hand():
    # efforts 3 and 4 from an input edge of effort 1: 10 ps (8 + 0.5 ((1 - 3) + (3 - 4)))
    delay = sizing.built_path_delay(10e-12, [Gate("a", 1.0, 0.5), Gate("b", 1.0, 0.5)], [1e-15, 3e-15], 12e-15,
                                    slope=0.5, input_effort=1.0)
    assert delay == pytest.approx(65e-12)


def test_slope_term_vanishes_in_an_equal_chain():
    chain = paper_chain(3)
    c_in = [PAPER.c_gate * (wn + wp) for wn, wp in zip(chain.wn, chain.wp)]
    delay = sizing.built_chain_delay(PAPER.tau, PAPER.p_inv, c_in, PAPER_LOAD, slope=0.6,
                                     input_effort=chain.stage_effort)
    assert delay == pytest.approx(chain.delay)


@pytest.mark.parametrize("slope, input_effort", [(1.0, 1.0), (-0.1, 1.0), (0.5, None), (0.5, 0.0)])
def test_bad_slope_fails(slope, input_effort):
    with pytest.raises(SizingError):
        sizing.built_chain_delay(10e-12, 0.5, [1e-15], 12e-15, slope=slope, input_effort=input_effort)


def test_path_with_a_capacitance_per_gate():
    with pytest.raises(SizingError, match="one input capacitance a gate"):
        sizing.built_path_delay(10e-12, [Gate("a", 1.0, 0.5)], [1e-15, 2e-15], 12e-15)


# Taper set
TAPERS = {"swd_inv_1": (1, 5.44), "swd_inv_2": (2, 7.26), "swd_inv_4": (4, 10.89), "swd_inv_8": (8, 18.14)}


def built(units, taper_set=TAPERS):
    stage = sizing.taper_stage(units, taper_set)
    return stage.count, stage.cell


@pytest.mark.parametrize("units, expected", [(0.3, (1, "swd_inv_1")), (1.0, (1, "swd_inv_1")),
                                             (3.0, (3, "swd_inv_1")), (7.0, (1, "swd_inv_8")),
                                             (12.0, (3, "swd_inv_4")), (100.0, (12, "swd_inv_8"))])
def test_taper_stage(units, expected):
    assert built(units) == expected


def test_taper_choice_does_not_follow_the_order_of_the_set():
    for units in (3.0, 5.0, 7.0, 12.0, 30.0, 100.0):
        assert built(units) == built(units, dict(reversed(list(TAPERS.items()))))


@pytest.mark.parametrize("areas, expected", [((1.0, 1.5), (1, "big")), ((1.0, 2.5), (2, "small"))])
def test_least_area_wins_in_both_orders(areas, expected):
    # 2 units: two small cells or one big one, both exact
    small, big = areas
    assert built(2.0, {"small": (1, small), "big": (2, big)}) == expected
    assert built(2.0, {"big": (2, big), "small": (1, small)}) == expected


@pytest.mark.parametrize("units, expected", [(6.4, (1, "x8")), (6.39, (6, "x1"))])
def test_taper_tolerance_edge(units, expected):
    # one x8 is 8 / 6.4 = 1.25 times the wanted size, just inside the tolerance, and least area
    assert built(units, {"x1": (1, 1.0), "x8": (8, 2.0)}) == expected


def test_stage_of_many_instances_keeps_its_count():
    stage = sizing.taper_stage(1000.0, TAPERS)
    assert (stage.cell, stage.count, stage.built) == ("swd_inv_8", 125, 1000)
    assert stage.total_area == pytest.approx(125 * 18.14)


@pytest.mark.parametrize("units, taper_set", [(0.0, TAPERS), (float("nan"), TAPERS), (2.0, {}),
                                              (2.0, {"x1": (0, 1.0)})])
def test_bad_taper_stage_fails(units, taper_set):
    with pytest.raises(SizingError):
        sizing.taper_stage(units, taper_set)


# Command line
def test_paper_json(capsys):
    assert main(["size", "--paper", "--json"]) == 0
    data = json.loads(capsys.readouterr().out)
    assert set(data) == {"n_opt", "stages", "stage_effort", "wn_um", "wp_um", "delay_ps", "data_rate_gbps",
                         "power_mw", "power_low_mw", "power_up_mw"}
    assert data["stages"] == 3 and len(data["wn_um"]) == 3


def test_paper_table_beside_the_engine(capsys):
    assert main(["size", "--paper", "--stages", "4"]) == 0
    out = capsys.readouterr().out
    assert "Table I, Driver Cathode" in out
    assert "24; 60" in out


def test_sg13g2_chain_from_the_committed_parameters(capsys):
    assert main(["size", "--load", "300f", "--json"]) == 0
    data = json.loads(capsys.readouterr().out)
    assert data["wn_um"][0] == pytest.approx(0.64)
    assert data["wp_um"][0] == pytest.approx(1.24)
    assert data["power_low_mw"] < data["power_mw"] < data["power_up_mw"]


@pytest.mark.parametrize("text, farads", [("300f", 3e-13), ("300fF", 3e-13), ("0.3p", 3e-13), ("3e-13", 3e-13),
                                          ("1n", 1e-9)])
def test_load_spellings(text, farads):
    assert capacitance(text) == pytest.approx(farads)


@pytest.mark.parametrize("argv", [["size", "--load", "300x"], ["size", "--load", "0f"], ["size", "--load", "-1f"],
                                  ["size", "--load", "300F"], ["size", "--load", "1.001n"], ["size", "--load", "300"],
                                  ["size", "--paper", "--stages", "0"], ["size"]])
def test_bad_command_lines_fail(argv):
    with pytest.raises(SystemExit) as stop:
        main(argv)
    assert stop.value.code == 2


def test_missing_parameter_file_fails(tmp_path, capsys):
    assert main(["size", "--load", "300f", "--params", str(tmp_path / "none.yaml")]) == 1
    assert "missing" in capsys.readouterr().err

