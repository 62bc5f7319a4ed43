import io
import os
import stat

import pytest

from swidri.liberty import characterise, compare, syntax
from swidri.liberty.characterise import CellModel, Grid
from swidri.liberty.syntax import Arc, LibertyError
from swidri.runner import RunError
from swidri.verilog import VerilogError, specify_delays, write_verilog
from swidri import spice

CASES = os.path.join(os.path.dirname(__file__), "cases")
MUX = {"pins": {"A0": "input", "A1": "input", "S": "input", "Y": "output"}, "function": {"Y": "!((A0 & !S) | (A1 & S))"},
       "class": "row"}
INVERTER = {"pins": {"A": "input", "Y": "output"}, "function": {"Y": "!A"}, "class": "row"}
GRID = Grid([0.01, 0.1], [0.001, 0.01], 0.1, 0.01, 1.0)
COMMITTED_TT = os.path.join(os.path.dirname(__file__), "..", "lib", "typ_1p20V_25C", "swidri_typ_1p20V_25C.lib")


# Functions and arcs

def test_mux_function_truth_table():
    tree = syntax.parse_function(MUX["function"]["Y"])
    for a0 in (0, 1):
        for a1 in (0, 1):
            for s in (0, 1):
                assert syntax.evaluate(tree, {"A0": a0, "A1": a1, "S": s}) == (not (a1 if s else a0))


@pytest.mark.parametrize("text", ["A &", "(A", "A B", "& A", ""])
def test_garbled_function_fails(text):
    with pytest.raises(LibertyError, match="cannot read"):
        syntax.parse_function(text)


def test_mux_arcs_and_side_states():
    arcs = {arc.pin: arc for arc in syntax.cell_arcs("mux", MUX)}
    assert arcs["A0"].sense == "negative_unate"
    assert [side for side, _ in arcs["A0"].states] == [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]
    assert arcs["S"].sense == "non_unate"
    assert sorted((side["A0"], side["A1"], follows) for side, follows in arcs["S"].states) == [(0, 1, False),
                                                                                             (1, 0, True)]


SLICE = {"pins": {"A": "input", "EN": "input", "Z": "output"}, "function": {"Z": "A"}, "three_state": {"Z": "!EN"},
         "class": "block"}


def test_three_state_arcs():
    arcs = {(arc.pin, arc.kind): arc for arc in syntax.cell_arcs("slice", SLICE)}
    assert sorted(arcs) == [("A", "combinational"), ("EN", "three_state_disable"), ("EN", "three_state_enable")]
    # A passes only while EN drives Z
    assert arcs[("A", "combinational")].states == [({"EN": 1}, True)]
    enable, disable = arcs[("EN", "three_state_enable")], arcs[("EN", "three_state_disable")]
    assert enable.states == disable.states == [({"A": 0}, 0), ({"A": 1}, 1)]
    assert (enable.edge, enable.sense) == ("rising", "positive_unate")
    assert (disable.edge, disable.sense) == ("falling", "negative_unate")


def test_active_low_enable_senses():
    entry = dict(SLICE, pins={"A": "input", "TE_B": "input", "Z": "output"}, three_state={"Z": "TE_B"})
    arcs = {arc.kind: arc for arc in syntax.cell_arcs("ebufn", entry) if arc.pin == "TE_B"}
    assert (arcs["three_state_enable"].edge, arcs["three_state_enable"].sense) == ("falling", "negative_unate")
    assert (arcs["three_state_disable"].edge, arcs["three_state_disable"].sense) == ("rising", "positive_unate")


def test_enable_that_is_not_unate_fails():
    entry = dict(SLICE, pins={"A": "input", "E0": "input", "E1": "input", "Z": "output"},
                 three_state={"Z": "E0 ^ E1"})
    with pytest.raises(LibertyError, match="rising edge in one state"):
        syntax.cell_arcs("slice", entry)


def test_disabled_states():
    assert syntax.disabled_states(SLICE, "Z") == [{"A": 0, "EN": 0}, {"A": 1, "EN": 0}]


# Worst side state

def point(delay_rising, delay_falling, vdd=1.2):
    """A result row of an inverting arc with the given delays and slews, no charge, and each output
    settled on its rail: delay, slew, q_vdd, q_vss, q_pin and final, each for the rising and the
    falling pin."""
    return [delay_rising, delay_falling, delay_rising, delay_falling, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, vdd]


@pytest.mark.parametrize("order", [0, 1])
def test_table_takes_the_slower_side_state_in_either_order(order):
    arc = Arc("Y", "A0", [({"A1": 0, "S": 0}, False), ({"A1": 1, "S": 0}, False)])
    slow = [point(30e-12, 50e-12)] * 4
    fast = [point(20e-12, 40e-12)] * 4
    # the second side state is slower at the last point only
    fast[3] = point(90e-12, 70e-12)
    rows = (slow, fast) if order == 0 else (fast, slow)
    results = {("combinational", "mux", "Y", "A0", tuple(side.items())): rows[k] for k, (side, _) in enumerate(arc.states)}
    tables = characterise.arc_tables(arc, GRID, results, "mux", 1.2, lambda state: 0.0)
    # negative sense: the output falls as the pin rises
    assert tables["cell_fall"] == [[30e-12, 30e-12], [30e-12, 90e-12]]
    assert tables["cell_rise"] == [[50e-12, 50e-12], [50e-12, 70e-12]]


def inverter_row(vdd_in, vss_out, finals=(0.0, 1.2)):
    """delay, slew, q_vdd, q_vss, q_pin and final of an inverter's rising and falling input; charges in fC
    drawn from VDD and returned to VSS, as ngspice signs them."""
    return [10e-12, 10e-12, 10e-12, 10e-12, -vdd_in[0] * 1e-15, -vdd_in[1] * 1e-15, vss_out[0] * 1e-15,
            vss_out[1] * 1e-15, 0.0, 0.0, *finals]


def test_energy_splits_the_cycle_between_the_edges():
    # On 10 fF at 1.2 V the load takes 12 fC. The falling output draws 1 fC from VDD and returns the
    # load's 12 fC and 2 fC more to VSS; the rising output draws the load's 12 fC and 2 fC more from
    # VDD and returns 1 fC. Each edge: 1.2 V x 15 fC / 2 less half of 14.4 fJ.
    arc = Arc("Y", "A", [({}, False)])
    results = {("combinational", "inv", "Y", "A", ()): [inverter_row((1, 14), (14, 1))] * 4}
    tables = characterise.arc_tables(arc, GRID, results, "inv", 1.2, lambda state: 0.0)
    assert tables["fall_energy"][0][1] == pytest.approx(1.8e-15)
    assert tables["rise_energy"][0][1] == pytest.approx(1.8e-15)
    # the pair is the supply's 16.8 fJ less C V^2, as when all of VDD's charge was counted
    assert tables["fall_energy"][0][1] + tables["rise_energy"][0][1] == pytest.approx((15 * 1.2 - 14.4) * 1e-15)


def test_energy_leaves_out_the_outputs_own_capacitance():
    # 2 fF of its own on each edge takes 1.44 fJ more off each edge, as STA counts it in the net
    arc = Arc("Y", "A", [({}, False)])
    results = {("combinational", "inv", "Y", "A", ()): [inverter_row((1, 14), (14, 1))] * 4}
    plain = characterise.arc_tables(arc, GRID, results, "inv", 1.2, lambda state: 0.0)
    loaded = characterise.arc_tables(arc, GRID, results, "inv", 1.2, lambda state: 0.0, {"rise": 2e-15, "fall": 2e-15})
    for name in ("rise_energy", "fall_energy"):
        assert plain[name][0][1] - loaded[name][0][1] == pytest.approx(1.44e-15)


def test_energy_of_an_edge_by_hand():
    # 2 fC from VDD and 6 fC into VSS at 1.2 V, 1 fJ of leakage, 5 fF of load
    assert characterise.edge_energy(-2e-15, 6e-15, 5e-15, 1.2, 1e-15) == pytest.approx(4.8e-15 - 1e-15 - 3.6e-15)


@pytest.mark.parametrize("final, edge, passes", [(1.2 * 0.9901, "rise", True), (1.2 * 0.9899, "rise", False),
                                                 (1.2 * 0.0099, "fall", True), (1.2 * 0.0101, "fall", False),
                                                 (float("nan"), "rise", False)])
def test_run_settles_within_one_percent(final, edge, passes):
    if passes:
        characterise.settled(final, edge, 1.2, "probe")
    else:
        with pytest.raises(LibertyError, match="probe: the output ends at .* so the run has not settled"):
            characterise.settled(final, edge, 1.2, "probe")


def test_unsettled_point_is_refused_by_name():
    arc = Arc("Y", "A", [({}, False)])
    rows = [inverter_row((1, 14), (14, 1))] * 4
    rows[3] = inverter_row((1, 14), (14, 1), finals=(0.0, 1.1))
    results = {("combinational", "inv", "Y", "A", ()): rows}
    with pytest.raises(LibertyError, match=r"inv A to Y \(no side input\) at 0.1 ns, 0.01 pF: the output ends at 1.1 V"):
        characterise.arc_tables(arc, GRID, results, "inv", 1.2, lambda state: 0.0)


def test_unsettled_point_is_taken_for_delay_and_slew_only_when_asked():
    # lib-between's runs stop before the output settles; its delays and slews are read all the same
    arc = Arc("Y", "A", [({}, False)])
    rows = [inverter_row((1, 14), (14, 1))] * 4
    rows[3] = inverter_row((1, 14), (14, 1), finals=(0.1, 1.05))
    results = {("combinational", "inv", "Y", "A", ()): rows}
    tables = characterise.arc_tables(arc, GRID, results, "inv", 1.2, lambda state: 0.0, settle=False)
    assert tables["cell_rise"][1][1] == tables["cell_fall"][1][1] == 10e-12
    with pytest.raises(LibertyError, match="has not settled"):
        characterise.arc_tables(arc, GRID, results, "inv", 1.2, lambda state: 0.0, settle=True)


# Between grid points

@pytest.mark.parametrize("table_ps, ngspice_ps, holds", [
    (104.9, 100.0, True), (105.1, 100.0, False), (95.1, 100.0, True), (94.9, 100.0, False),
    (21.9, 20.0, True), (22.1, 20.0, False), (18.1, 20.0, True), (17.9, 20.0, False),
])
def test_between_limits(table_ps, ngspice_ps, holds):
    assert compare.between_holds(table_ps * 1e-12, ngspice_ps * 1e-12) is holds


def test_interpolation():
    rows = [[1.0, 2.0], [3.0, 5.0]]
    assert syntax.interpolate([0.0, 1.0], [0.0, 1.0], rows, 0.5, 0.5) == pytest.approx(2.75)
    assert syntax.interpolate([0.0, 1.0], [0.0, 1.0], rows, 1.0, 0.0) == pytest.approx(3.0)


# ngspice output

def test_rows_are_read():
    text = "point 1 1 2\npoint 0 3 4\n"
    assert characterise.parse_rows(text, "point", 2, 2, "here") == [[3.0, 4.0], [1.0, 2.0]]


@pytest.mark.parametrize("text, message", [
    ("point 0 1 2\n", "no result for point 1"),
    ("", "no result for point 0"),
    ("point 0 1 2\npoint 1 1\n", "garbled"),
    ("point 0 1 2\npoint 1 1 x\n", "cannot read"),
    ("point 0 1 2\npoint 1 1 nan\n", "not finite"),
    ("point 0 1 2\npoint 0 1 2\npoint 1 1 2\n", "twice"),
    ("point 0 1 2\npoint 1 1 2\npoint 2 1 2\n", "not on the grid"),
])
def test_bad_rows_fail(text, message):
    with pytest.raises(LibertyError, match=message):
        characterise.parse_rows(text, "point", 2, 2, "here")


def test_ngspice_error_fails():
    with pytest.raises(RunError, match="failed"):
        characterise.parse_rows("meas delay_rising failed!\npoint 0 1 2\npoint 1 1 2\n", "point", 2, 2, "here")


# Writing and reading Liberty

def model(rows=None):
    arc = syntax.cell_arcs("swd_inv_1", INVERTER)[0]
    table = rows or [[0.01e-9, 0.02e-9], [0.03e-9, 0.05e-9]]
    tables = {name: [list(row) for row in table] for name in syntax.TABLES}
    return CellModel("swd_inv_1", 5.4432, GRID, INVERTER["pins"], INVERTER["function"], [arc],
                     {("Y", "A", "combinational"): tables}, {"A": {"rise": 3e-15, "fall": 3e-15}}, [({"A": 0}, 4e-11), ({"A": 1}, 6e-11)])


def test_library_round_trip(tmp_path):
    condition = spice.corner("tt")
    path = syntax.write_library(tmp_path / "x.lib", condition, [model()])
    assert path.read_text().startswith("/* Generated by swidri.liberty")
    library = syntax.read_liberty(path)
    assert library.args == ["swidri_typ_1p20V_25C"]
    slews, loads, rows = syntax.arc_table(library, "swd_inv_1", "Y", "A", "cell_rise", path)
    assert (slews, loads) == (GRID.slews, GRID.loads)
    assert rows == [[0.01, 0.02], [0.03, 0.05]]
    cell = syntax.cell_group(library, "swd_inv_1", path)
    assert cell.find("pin", "A")[0].attributes["capacitance"] == "0.003"


def test_table_with_a_missing_point_is_not_written(tmp_path):
    path = tmp_path / "x.lib"
    path.write_text("earlier\n")
    with pytest.raises(LibertyError, match="misses a point"):
        syntax.write_library(path, spice.corner("tt"), [model([[0.01e-9, None], [0.03e-9, 0.05e-9]])])
    assert path.read_text() == "earlier\n"
    assert not (tmp_path / "x.lib.part").exists()


def test_short_table_is_not_written(tmp_path):
    with pytest.raises(LibertyError, match="is not 2 x 2"):
        syntax.write_library(tmp_path / "x.lib", spice.corner("tt"), [model([[0.01e-9, 0.02e-9]])])
    assert not (tmp_path / "x.lib").exists()


@pytest.mark.parametrize("cut", [100, -3])
def test_garbled_liberty_fails(tmp_path, cut):
    path = syntax.write_library(tmp_path / "x.lib", spice.corner("tt"), [model()])
    text = path.read_text()
    path.write_text(text[:cut] if cut > 0 else text[:cut] + "}}")
    with pytest.raises(LibertyError):
        syntax.read_liberty(path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyError, match="missing"):
        syntax.read_liberty(tmp_path / "none.lib")


# Corners and grid

def test_committed_grid_loads():
    grid = characterise.load_grid("swd_inv_4")
    assert grid.loads[-1] == pytest.approx(4 * 0.08)
    assert grid.nominal_load == pytest.approx(0.04)


@pytest.mark.parametrize("text, message", [
    ("slews_ns: [0.1, 0.05]\nbase_loads_pf: [0.001, 0.01]\nnominal: {slew_ns: 0.1, base_load_pf: 0.01}\n"
     "cells: {c: {drive: 1}}\n", "does not rise"),
    ("slews_ns: [0.05, 0.1]\nbase_loads_pf: [0.001, 0.01]\nnominal: {slew_ns: 0.2, base_load_pf: 0.01}\n"
     "cells: {c: {drive: 1}}\n", "nominal slew"),
    ("slews_ns: [0.05, 0.1]\nbase_loads_pf: [0.001, 0.01]\nnominal: {slew_ns: 0.1, base_load_pf: 0.01}\n"
     "cells: {d: {drive: 1}}\n", "no grid for c"),
    ("slews_ns: [0.05, 0.1]\nbase_loads_pf: [0.001, -0.01]\nnominal: {slew_ns: 0.1, base_load_pf: 0.01}\n"
     "cells: {c: {drive: 1}}\n", "not a positive number"),
])
def test_bad_grid_fails(tmp_path, text, message):
    path = tmp_path / "grid.yaml"
    path.write_text(text)
    with pytest.raises(LibertyError, match=message):
        characterise.load_grid("c", path)


# Specify delays

def small_grid(tmp_path, cell):
    """The test grid, with its nominal point at the second slew and the first load."""
    grid = tmp_path / "grid.yaml"
    grid.write_text("slews_ns: [0.01, 0.1]\nbase_loads_pf: [0.001, 0.01]\n"
                    f"nominal: {{slew_ns: 0.1, base_load_pf: 0.001}}\ncells: {{{cell}: {{drive: 1}}}}\n")
    return grid


def test_specify_delays_come_from_the_nominal_entry(tmp_path):
    path = syntax.write_library(tmp_path / "x.lib", spice.corner("tt"), [model()])
    delays, point_ = specify_delays("swd_inv_1", INVERTER, path, small_grid(tmp_path, "swd_inv_1"))
    assert delays == {("A", "Y", ""): (0.03, 0.03)}
    assert point_ == (0.1, 0.001)


def test_row_cell_without_liberty_fails(tmp_path):
    with pytest.raises(VerilogError, match="need a Liberty"):
        write_verilog("swd_inv_1", tmp_path / "x.v")


# The characteriser against a broken ngspice

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    def install(script):
        folder = tmp_path / "bin"
        folder.mkdir()
        path = folder / "ngspice"
        path.write_text("#!/bin/sh\n" + script)
        path.chmod(path.stat().st_mode | stat.S_IEXEC)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return install


@pytest.mark.parametrize("script, message", [
    ("exit 0\n", "no result for point 0"),
    ("echo 'point 0 1 2 3'\necho 'state 0 1e-11'\necho 'state 1 1e-11'\n", "garbled line"),
    ("echo 'Error: no such vector delay_rising'\n", "no such vector"),
    ("exit 1\n", "exited 1"),
])
def test_broken_ngspice_output_fails_the_characteriser(tmp_path, fake_ngspice, script, message):
    fake_ngspice(script)
    with pytest.raises(LibertyError, match=message):
        characterise.characterise(["swd_inv_1"], ["tt"], tmp_path / "lib", runs=tmp_path / "runs", extracted=CASES,
                                  lef_folder=tmp_path, out=io.StringIO())
    assert not (tmp_path / "lib").exists()


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="run signoff extract"):
        characterise.characterise(["swd_inv_1"], ["tt"], tmp_path / "lib", runs=tmp_path / "runs", extracted=tmp_path,
                                  out=io.StringIO())


def test_comparison_reads_both_libraries(tmp_path):
    path = syntax.write_library(tmp_path / "x.lib", spice.corner("tt"), [model()])
    rows = compare.compare([("swd_inv_1", "swd_inv_1", "A")], path, path, 0.1, 0.001)
    assert [row["cell_rise"] for row in rows] == [pytest.approx(0.03)] * 2
    assert rows[0]["capacitance"] == pytest.approx(0.003)


def runner_kit():
    from swidri import runner
    return runner.kit()[1]


# Three-state tables

def enable_row(delay, slew, q_vdd=0.0, q_pin=0.0, q_vss=0.0, final=None):
    """An enable run's delay, slew, q_vdd, q_vss, q_pin and final; final defaults to the rail it drives
    (the rising energy below has its load charge in q_vdd)."""
    return [delay, slew, q_vdd, q_vss, q_pin, final]


def test_enable_tables_take_each_edge_from_its_level():
    arc = next(a for a in syntax.cell_arcs("slice", SLICE) if a.kind == "three_state_enable")
    # A=1 makes Z rise on enable, drawing the load's 12 fC and 1 fC more from VDD; A=0 makes it fall,
    # returning the load's 12 fC to VSS with 2 fC drawn from VDD. Half of C V^2 comes off each.
    load_charge = 1.2 * 0.01e-12
    results = {arc.key("slice", {"A": 1}): [enable_row(30e-12, 31e-12, -load_charge - 1e-15, final=1.2)] * 4,
               arc.key("slice", {"A": 0}): [enable_row(50e-12, 51e-12, -2e-15, q_vss=load_charge, final=0.0)] * 4}
    tables = characterise.arc_tables(arc, GRID, results, "slice", 1.2, lambda state: 0.0)
    assert tables["cell_rise"] == [[30e-12] * 2] * 2 and tables["rise_transition"] == [[31e-12] * 2] * 2
    assert tables["cell_fall"] == [[50e-12] * 2] * 2 and tables["fall_transition"] == [[51e-12] * 2] * 2
    assert tables["rise_energy"][0][1] == pytest.approx(0.6e-15)
    assert tables["fall_energy"][0][1] == pytest.approx(1.2e-15)


@pytest.mark.parametrize("order", [0, 1])
def test_disable_tables_take_the_slower_state_in_either_order(order):
    entry = dict(SLICE, pins={"A": "input", "B": "input", "EN": "input", "Z": "output"}, function={"Z": "A & B"})
    arc = next(a for a in syntax.cell_arcs("slice", entry) if a.kind == "three_state_disable")
    # Z low in three states and high in one; fields are delay, current_delay, turn_off, q_pin
    low = {tuple(side.items()): side for side, level in arc.states if level == 0}
    slow, fast = [[40e-12, 1e-12, 9e-12, 0.0], [60e-12, 1e-12, 9e-12, 0.0]], [[10e-12, 50e-12, 12e-12, 0.0]] * 2
    sides = list(low.values())
    rows = {0: (slow, fast, fast), 1: (fast, fast, slow)}[order]
    results = {arc.key("slice", side): rows[k] for k, side in enumerate(sides)}
    high = next(side for side, level in arc.states if level == 1)
    results[arc.key("slice", high)] = [[25e-12, 0.0, 8e-12, 0.0], [26e-12, 0.0, 8e-12, 0.0]]
    tables = characterise.disable_tables(arc, GRID, results, "slice")
    # 0 to Z is the rise table, one value for every load of a row
    assert tables["cell_rise"] == [[40e-12, 40e-12], [60e-12, 60e-12]]
    assert tables["rise_transition"] == [[12e-12, 12e-12], [12e-12, 12e-12]]
    assert tables["cell_fall"] == [[25e-12, 25e-12], [26e-12, 26e-12]]


@pytest.mark.parametrize("order", [0, 1])
def test_offstate_capacitance_takes_the_larger_state_in_either_order(order):
    # fields q_rising (drawn by the source, so negative) and q_falling
    first, second = [[-6e-15 * 1.2, 5e-15 * 1.2]], [[-5e-15 * 1.2, 7e-15 * 1.2]]
    rows = (first, second) if order == 0 else (second, first)
    results = {("offstate", "slice", "Z", (("A", 0), ("EN", 0))): rows[0],
               ("offstate", "slice", "Z", (("A", 1), ("EN", 0))): rows[1]}
    caps = characterise.offstate_capacitance("slice", SLICE, "Z", results, 1.2)
    assert caps == {"rise": pytest.approx(6e-15), "fall": pytest.approx(7e-15)}


def test_missing_offstate_result_fails():
    results = {("offstate", "slice", "Z", (("A", 0), ("EN", 0))): [[-6e-15, 6e-15]]}
    with pytest.raises(LibertyError, match="no off-state result"):
        characterise.offstate_capacitance("slice", SLICE, "Z", results, 1.2)


def test_enable_pin_capacitance_from_both_arcs():
    arcs = {a.kind: a for a in syntax.cell_arcs("slice", SLICE) if a.pin == "EN"}
    results = {}
    for side in ({"A": 0}, {"A": 1}):
        # the rising EN draws 9.6 fC with A=1 and 8.4 fC with A=0 from its source
        q = -(9.6e-15 if side["A"] else 8.4e-15)
        results[arcs["three_state_enable"].key("slice", side)] = [enable_row(1e-11, 1e-11, 0.0, q, final=0.0)] * 4
        results[arcs["three_state_disable"].key("slice", side)] = [[1e-11, 1e-11, 1e-11, 7.2e-15]] * 2
    rise = characterise.pin_capacitance(arcs["three_state_enable"], GRID, results, "slice", 1.2)
    fall = characterise.pin_capacitance(arcs["three_state_disable"], GRID, results, "slice", 1.2)
    assert rise == {"rise": pytest.approx(8e-15)} and fall == {"fall": pytest.approx(6e-15)}


def slice_model():
    arcs = syntax.cell_arcs("swd_slicecc_1", SLICE)
    values = {"combinational": (10, 20), "three_state_enable": (30, 40), "three_state_disable": (50, 60)}
    tables = {}
    for arc in arcs:
        rise, fall = values[arc.kind]
        names = syntax.DISABLE_TABLES if arc.kind == "three_state_disable" else syntax.TABLES
        tables[(arc.output, arc.pin, arc.kind)] = {
            name: [[(rise if "rise" in name else fall) * 1e-12] * 2] * 2 for name in names}
    caps = {"A": {"rise": 3e-15, "fall": 3e-15}, "EN": {"rise": 8e-15, "fall": 8e-15},
            "Z": {"rise": 6e-15, "fall": 7e-15}}
    leakage = [({"A": a, "EN": e}, 1e-10) for a in (0, 1) for e in (0, 1)]
    return CellModel("swd_slicecc_1", 23.6, GRID, SLICE["pins"], SLICE["function"], arcs, tables, caps, leakage,
                     SLICE["three_state"])


def test_three_state_library_round_trip(tmp_path):
    path = syntax.write_library(tmp_path / "x.lib", spice.corner("tt"), [slice_model()])
    library = syntax.read_liberty(path)
    z = syntax.cell_group(library, "swd_slicecc_1", path).find("pin", "Z")[0]
    assert z.attributes["three_state"] == "!EN"
    assert (z.attributes["rise_capacitance"], z.attributes["fall_capacitance"], z.attributes["capacitance"]) == \
        ("0.006", "0.007", "0.0065")
    timings = {(t.attributes["related_pin"], t.attributes["timing_type"]): t.attributes["timing_sense"]
               for t in z.find("timing")}
    assert timings == {("A", "combinational"): "positive_unate", ("EN", "three_state_enable"): "positive_unate",
                       ("EN", "three_state_disable"): "negative_unate"}
    _, _, rows = syntax.arc_table(library, "swd_slicecc_1", "Z", "EN", "cell_fall", path, "three_state_disable")
    assert rows == [[0.06, 0.06], [0.06, 0.06]]
    # the disable edge carries no energy table of its own
    assert [p.attributes["related_pin"] for p in z.find("internal_power")] == ["A", "EN"]


def test_three_state_without_offstate_capacitance_is_not_written(tmp_path):
    model = slice_model()
    del model.capacitance["Z"]
    with pytest.raises(LibertyError, match="pin Z has no capacitance"):
        syntax.write_library(tmp_path / "x.lib", spice.corner("tt"), [model])


def test_three_state_specify_delays(tmp_path):
    path = syntax.write_library(tmp_path / "x.lib", spice.corner("tt"), [slice_model()])
    delays, _ = specify_delays("swd_slicecc_1", SLICE, path, small_grid(tmp_path, "swd_slicecc_1"))
    # (0-1, 1-0, 0-z, z-1, 1-z, z-0): enable 30 / 40 ps, disable 50 (0 to Z) / 60 (1 to Z) ps
    assert delays == {("A", "Z", ""): (0.01, 0.02), ("EN", "Z", ""): (0.03, 0.04, 0.05, 0.03, 0.06, 0.04)}


def test_cell_grid_of_its_own(tmp_path):
    path = tmp_path / "grid.yaml"
    path.write_text("slews_ns: [0.01, 0.1]\nbase_loads_pf: [0.001, 0.01]\nnominal: {slew_ns: 0.1, base_load_pf: 0.01}\n"
                    "cells:\n  c: {drive: 2, slews_ns: [0.02, 0.1, 0.4], base_loads_pf: [0.005, 0.01]}\n"
                    "  d: {drive: 1}\n")
    own, shared = characterise.load_grid("c", path), characterise.load_grid("d", path)
    assert (own.slews, own.loads) == ([0.02, 0.1, 0.4], [0.01, 0.02])
    assert (shared.slews, shared.loads) == ([0.01, 0.1], [0.001, 0.01])


def test_two_grids_under_one_template_name_fail(tmp_path):
    other = model()
    other.name = "swd_inv_2"
    other.grid = Grid([0.02, 0.1], GRID.loads, 0.1, 0.01, 1.0)
    with pytest.raises(LibertyError, match="two different grids"):
        syntax.write_library(tmp_path / "x.lib", spice.corner("tt"), [model(), other])


@pytest.mark.parametrize("slew_ns, load_pf, drive, step_ps", [
    (0.005, 0.002, 4, 0.3333),     # the ramp sets it
    (0.005, 0.32, 4, 5.0),         # the heavy load sets it, up to the 5 ps cap
    (0.005, 0.08, 4, 1.25),        # 25 ps x 20 fF per unit of drive / 400
    (0.0001, 0.0005, 1, 0.25),     # the floor
    (0.8, 0.002, 4, 5.0),          # a slow ramp, capped
])
def test_time_step_of_a_point(slew_ns, load_pf, drive, step_ps):
    ramp, after, step, stop = characterise.run_times(slew_ns, load_pf, drive)
    assert step * 1e12 == pytest.approx(step_ps, rel=1e-3)
    assert stop == pytest.approx(characterise.T1 + after)


@pytest.mark.parametrize("slew_ns, load_pf, drive", [(0.005, 0.002, 4), (0.8, 0.32, 4), (0.05, 0.01, 1)])
def test_between_run_keeps_the_ramp_and_step_and_stops_sooner(slew_ns, load_pf, drive):
    full = characterise.run_times(slew_ns, load_pf, drive)
    short = characterise.run_times(slew_ns, load_pf, drive, characterise.BETWEEN_SETTLE_RUN)
    assert short[0] == full[0] and short[2] == full[2]
    output = 25e-12 * load_pf * 1e3 / drive
    assert full[3] - short[3] == pytest.approx((characterise.SETTLE_RUN - characterise.BETWEEN_SETTLE_RUN) * output)


def test_between_asks_for_the_shorter_arc_runs(monkeypatch):
    """check_between asks cell_jobs for the shorter arc runs, without leakage, off-state or passive runs."""
    seen = {}

    def fake_jobs(cell, entry, condition, kit_root, extracted, grid, leakage, settle_run=None):
        seen[cell] = (leakage, settle_run)
        raise LibertyError("stop here")

    monkeypatch.setattr(compare, "cell_jobs", fake_jobs)
    with pytest.raises(LibertyError, match="stop here"):
        compare.check_between(["swd_inv_1"], "tt", COMMITTED_TT)
    assert seen == {"swd_inv_1": (False, characterise.BETWEEN_SETTLE_RUN)}
