import io
import os
import stat

import pytest

from swidri import liberty
from swidri.liberty import Arc, CellModel, Grid, LibertyError
from swidri.runner import RunError
from swidri.verilog import VerilogError, write_verilog

CASES = os.path.join(os.path.dirname(__file__), "cases")
MUX = {"pins": {"A0": "input", "A1": "input", "S": "input", "Y": "output"}, "function": {"Y": "!((A0 & !S) | (A1 & S))"},
       "class": "row"}
INVERTER = {"pins": {"A": "input", "Y": "output"}, "function": {"Y": "!A"}, "class": "row"}
GRID = Grid([0.01, 0.1], [0.001, 0.01], 0.1, 0.01, 1.0)


# Functions and arcs

def test_mux_function_truth_table():
    tree = liberty.parse_function(MUX["function"]["Y"])
    for a0 in (0, 1):
        for a1 in (0, 1):
            for s in (0, 1):
                assert liberty.evaluate(tree, {"A0": a0, "A1": a1, "S": s}) == (not (a1 if s else a0))


@pytest.mark.parametrize("text", ["A &", "(A", "A B", "& A", ""])
def test_garbled_function_fails(text):
    with pytest.raises(LibertyError, match="cannot read"):
        liberty.parse_function(text)


def test_mux_arcs_and_side_states():
    arcs = {arc.pin: arc for arc in liberty.cell_arcs("mux", MUX)}
    assert arcs["A0"].sense == "negative_unate"
    assert [side for side, _ in arcs["A0"].states] == [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]
    assert arcs["S"].sense == "non_unate"
    assert sorted((side["A0"], side["A1"], follows) for side, follows in arcs["S"].states) == [(0, 1, False),
                                                                                             (1, 0, True)]


def test_three_state_cell_is_refused():
    entry = {"pins": {"A": "input", "EN": "input", "Z": "output"}, "function": {"Z": "A"}, "three_state": {"Z": "!EN"}}
    with pytest.raises(LibertyError, match="three-state"):
        liberty.cell_arcs("slice", entry)


# Worst side state

def point(delay_rising, delay_falling):
    """A result row with the given delays and slews; charges chosen so every energy is zero."""
    return [delay_rising, delay_falling, delay_rising, delay_falling, 0.0, 0.0, 0.0, 0.0]


@pytest.mark.parametrize("order", [0, 1])
def test_table_takes_the_slower_side_state_in_either_order(order):
    arc = Arc("Y", "A0", [({"A1": 0, "S": 0}, False), ({"A1": 1, "S": 0}, False)])
    slow = [point(30e-12, 50e-12)] * 4
    fast = [point(20e-12, 40e-12)] * 4
    # the second side state is slower at the last point only
    fast[3] = point(90e-12, 70e-12)
    rows = (slow, fast) if order == 0 else (fast, slow)
    results = {("arc", "mux", "Y", "A0", tuple(side.items())): rows[k] for k, (side, _) in enumerate(arc.states)}
    tables = liberty.arc_tables(arc, GRID, results, "mux", 1.2, lambda state: 0.0)
    # negative sense: the output falls as the pin rises
    assert tables["cell_fall"] == [[30e-12, 30e-12], [30e-12, 90e-12]]
    assert tables["cell_rise"] == [[50e-12, 50e-12], [50e-12, 70e-12]]


def test_energy_removes_the_load_charge_on_the_rising_output():
    arc = Arc("Y", "A", [({}, False)])
    load_charge = -1.2 * 0.01e-12
    row = [10e-12, 10e-12, 10e-12, 10e-12, -1e-15, load_charge - 2e-15, 0.0, 0.0]
    results = {("arc", "inv", "Y", "A", ()): [row] * 4}
    tables = liberty.arc_tables(arc, GRID, results, "inv", 1.2, lambda state: 0.0)
    assert tables["fall_energy"][0][0] == pytest.approx(1.2e-15)
    assert tables["rise_energy"][0][1] == pytest.approx(2.4e-15)


# Between grid points

@pytest.mark.parametrize("table_ps, ngspice_ps, holds", [
    (104.9, 100.0, True), (105.1, 100.0, False), (95.1, 100.0, True), (94.9, 100.0, False),
    (21.9, 20.0, True), (22.1, 20.0, False), (18.1, 20.0, True), (17.9, 20.0, False),
])
def test_between_limits(table_ps, ngspice_ps, holds):
    assert liberty.between_holds(table_ps * 1e-12, ngspice_ps * 1e-12) is holds


def test_interpolation():
    rows = [[1.0, 2.0], [3.0, 5.0]]
    assert liberty.interpolate([0.0, 1.0], [0.0, 1.0], rows, 0.5, 0.5) == pytest.approx(2.75)
    assert liberty.interpolate([0.0, 1.0], [0.0, 1.0], rows, 1.0, 0.0) == pytest.approx(3.0)


# ngspice output

def test_rows_are_read():
    text = "point 1 1 2\npoint 0 3 4\n"
    assert liberty.parse_rows(text, "point", 2, 2, "here") == [[3.0, 4.0], [1.0, 2.0]]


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
        liberty.parse_rows(text, "point", 2, 2, "here")


def test_ngspice_error_fails():
    with pytest.raises(RunError, match="failed"):
        liberty.parse_rows("meas delay_rising failed!\npoint 0 1 2\npoint 1 1 2\n", "point", 2, 2, "here")


# Writing and reading Liberty

def model(rows=None):
    arc = liberty.cell_arcs("swd_inv_1", INVERTER)[0]
    table = rows or [[0.01e-9, 0.02e-9], [0.03e-9, 0.05e-9]]
    tables = {name: [list(row) for row in table] for name in liberty.TABLES}
    return CellModel("swd_inv_1", 5.4432, GRID, INVERTER["pins"], INVERTER["function"], [arc],
                     {("Y", "A"): tables}, {"A": {"rise": 3e-15, "fall": 3e-15}}, [({"A": 0}, 4e-11), ({"A": 1}, 6e-11)])


def test_library_round_trip(tmp_path):
    condition = liberty.corner("tt")
    path = liberty.write_library(tmp_path / "x.lib", condition, [model()])
    assert path.read_text().startswith("/* Generated by swidri.liberty")
    library = liberty.read_liberty(path)
    assert library.args == ["swidri_typ_1p20V_25C"]
    slews, loads, rows = liberty.arc_table(library, "swd_inv_1", "Y", "A", "cell_rise", path)
    assert (slews, loads) == (GRID.slews, GRID.loads)
    assert rows == [[0.01, 0.02], [0.03, 0.05]]
    cell = liberty.cell_group(library, "swd_inv_1", path)
    assert cell.find("pin", "A")[0].attributes["capacitance"] == "0.003"


def test_table_with_a_missing_point_is_not_written(tmp_path):
    path = tmp_path / "x.lib"
    path.write_text("earlier\n")
    with pytest.raises(LibertyError, match="misses a point"):
        liberty.write_library(path, liberty.corner("tt"), [model([[0.01e-9, None], [0.03e-9, 0.05e-9]])])
    assert path.read_text() == "earlier\n"
    assert not (tmp_path / "x.lib.part").exists()


def test_short_table_is_not_written(tmp_path):
    with pytest.raises(LibertyError, match="is not 2 x 2"):
        liberty.write_library(tmp_path / "x.lib", liberty.corner("tt"), [model([[0.01e-9, 0.02e-9]])])
    assert not (tmp_path / "x.lib").exists()


@pytest.mark.parametrize("cut", [100, -3])
def test_garbled_liberty_fails(tmp_path, cut):
    path = liberty.write_library(tmp_path / "x.lib", liberty.corner("tt"), [model()])
    text = path.read_text()
    path.write_text(text[:cut] if cut > 0 else text[:cut] + "}}")
    with pytest.raises(LibertyError):
        liberty.read_liberty(path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyError, match="missing"):
        liberty.read_liberty(tmp_path / "none.lib")


# Corners and grid

def test_corner_names_follow_the_kit():
    assert liberty.corner("tt")["library"] == "typ_1p20V_25C"
    assert liberty.corner("ss")["library"] == "slow_1p08V_125C"


def test_unknown_corner_fails():
    with pytest.raises(LibertyError, match="no corner nokit"):
        liberty.corner("nokit")


def test_committed_grid_loads():
    grid = liberty.load_grid("swd_inv_4")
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
        liberty.load_grid("c", path)


# Specify delays

def test_specify_delays_come_from_the_nominal_entry(tmp_path):
    path = liberty.write_library(tmp_path / "x.lib", liberty.corner("tt"), [model()])
    grid = tmp_path / "grid.yaml"
    grid.write_text("slews_ns: [0.01, 0.1]\nbase_loads_pf: [0.001, 0.01]\n"
                    "nominal: {slew_ns: 0.1, base_load_pf: 0.001}\ncells: {swd_inv_1: {drive: 1}}\n")
    delays, point_ = liberty.specify_delays("swd_inv_1", INVERTER, path, grid)
    assert delays == {("A", "Y"): (0.03, 0.03)}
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
        liberty.characterise(["swd_inv_1"], ["tt"], tmp_path / "lib", runs=tmp_path / "runs", extracted=CASES,
                             lef_folder=tmp_path, out=io.StringIO())
    assert not (tmp_path / "lib").exists()


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(LibertyError, match="signoff extract"):
        liberty.characterise(["swd_inv_1"], ["tt"], tmp_path / "lib", runs=tmp_path / "runs", extracted=tmp_path,
                             out=io.StringIO())


def test_comparison_reads_both_libraries(tmp_path):
    path = liberty.write_library(tmp_path / "x.lib", liberty.corner("tt"), [model()])
    rows = liberty.compare([("swd_inv_1", "swd_inv_1", "A")], path, path, 0.1, 0.001)
    assert [row["cell_rise"] for row in rows] == [pytest.approx(0.03)] * 2
    assert rows[0]["capacitance"] == pytest.approx(0.003)


def test_model_sections_follow_the_locked_corner():
    lines = liberty.model_lines(liberty.corner("ss"), runner_kit())
    assert "cornerMOSlv.lib mos_ss" in lines and "cornerHBT.lib hbt_wcs" in lines and "cornerRES.lib res_typ" in lines


def test_section_the_kit_lacks_fails():
    condition = dict(liberty.corner("tt"), hbt="nokit")
    with pytest.raises(LibertyError, match="no section hbt_nokit"):
        liberty.model_lines(condition, runner_kit())


def runner_kit():
    from swidri import runner
    return runner.kit()[1]
