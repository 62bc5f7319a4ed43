import io
import re
from pathlib import Path

import pytest

from swidri.liberty import characterise, check, syntax
from swidri.liberty.characterise import CellModel, Grid
from swidri.liberty.check import CheckError
from swidri import spice

ROOT = Path(__file__).resolve().parents[1]
SLICE = {"pins": {"A": "input", "EN": "input", "Z": "output"}, "function": {"Z": "A"},
         "three_state": {"Z": "!EN"}, "class": "block"}
GRID = Grid([0.01, 0.1], [0.001, 0.01], 0.1, 0.01, 1.0)
T0 = check.T0


# Tolerances

@pytest.mark.parametrize("given_ff, measured_ff, holds", [
    (6.0 * 1.049, 6.0, True), (6.0 * 1.051, 6.0, False), (6.0 * 0.951, 6.0, True), (6.0 * 0.949, 6.0, False),
    (3.0, 6.0, False),
])
def test_capacitance_limits(given_ff, measured_ff, holds):
    assert check.capacitance_holds(given_ff * 1e-15, measured_ff * 1e-15) is holds


@pytest.mark.parametrize("given_ps, measured_ps, holds", [
    (104.9, 100.0, True), (105.1, 100.0, False), (95.1, 100.0, True), (94.9, 100.0, False),
    (21.9, 20.0, True), (22.1, 20.0, False), (18.1, 20.0, True), (17.9, 20.0, False),
    (-11.9, -10.0, True), (-12.1, -10.0, False),
])
def test_delay_limits(given_ps, measured_ps, holds):
    assert check.delay_holds(given_ps * 1e-12, measured_ps * 1e-12) is holds


def test_documentation_states_the_tolerances():
    text = (ROOT / "doc" / "characterisation.md").read_text()
    section = text.split("## Our Liberty check", 1)[1].split("\n## ", 1)[0]
    assert f"| off-state capacitance | {check.CAPACITANCE_SHARE * 100:g} % |" in section
    assert (f"| disable delay and transition | {check.DELAY_SHARE * 100:g} % or "
            f"{check.DELAY_FLOOR_S * 1e12:g} ps |") in section


# Waveforms

def waves_text(names, rows):
    return "\n".join([" ".join(["time"] + names)] + [" ".join(f"{v:.9e}" for v in row) for row in rows]) + "\n"


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time v(en)\n0 1\n1e-9 2\n2e-9 3\n", "columns"),
    ("time i(vz)\n0 1\n1e-9\n2e-9 3\n", "garbled"),
    ("time i(vz)\n0 1\n1e-9 x\n2e-9 3\n", "cannot read"),
    ("time i(vz)\n0 1\n1e-9 nan\n2e-9 3\n", "not finite"),
    ("time i(vz)\n0 1\n2e-9 2\n1e-9 3\n", "does not rise"),
])
def test_garbled_waveforms_fail(text, message):
    with pytest.raises(CheckError, match=message):
        check.waveforms(text, ["i(vz)"], "here")


def test_offstate_charge_over_swing():
    # a 6 fF capacitor driven by the check's own pulse: i(vz) = -C dV/dt while rising, +C dV/dt while falling
    vdd, slew, cap = 1.2, 0.05, 6e-15
    edge = spice.ramp_s(slew)
    fall = T0 + edge + check.SETTLE_S
    stop = fall + edge + check.SETTLE_S
    current = cap * vdd / edge
    rows = [(0, 0), (T0, 0), (T0 + 1e-15, -current), (T0 + edge, -current), (T0 + edge + 1e-15, 0),
            (fall, 0), (fall + 1e-15, current), (fall + edge, current), (fall + edge + 1e-15, 0), (stop, 0)]
    waves = check.waveforms(waves_text(["i(vz)"], rows), ["i(vz)"], "here")
    caps = check.offstate_charges(waves, slew, vdd, "here")
    assert caps["rise"] == pytest.approx(cap, rel=1e-3)
    assert caps["fall"] == pytest.approx(cap, rel=1e-3)


def disable_rows(on=4e-4, dip=False, overshoot=False, tail=0.0):
    """EN falls from 1.2 V to 0 between T0 and T0 + 100 ps; the held current holds until T0 + 80 ps
    and falls along a straight line to zero at T0 + 120 ps. The pulled copy's Z holds 0.03 V until
    T0 + 60 ps and rises at 1.2 V per 100 ps to 0.6 V. Sampled every 0.25 ps, as ngspice does."""
    corners = [(0, on), (T0, on)]
    if overshoot:
        # the pin's edge couples into the held output
        corners += [(T0 + 10e-12, on * 1.75), (T0 + 20e-12, on)]
    corners += [(T0 + 80e-12, on)]
    if dip:
        # a dip to zero that comes back, as the edge of an internal net coupling into the output
        corners += [(T0 + 85e-12, 0.0), (T0 + 90e-12, on * 0.75)]
    corners += [(T0 + 100e-12, on * 0.5), (T0 + 120e-12, tail), (T0 + 400e-12, tail)]
    # every corner lies on the 0.25 ps grid, up to T0 + 400 ps
    times = [k * 0.25e-12 for k in range(2001)]
    en = [characterise.value_at([0, T0, T0 + 100e-12, 1], [1.2, 1.2, 0.0, 0.0], t) for t in times]
    current = [characterise.value_at([t for t, _ in corners], [v for _, v in corners], t) for t in times]
    pulled = [characterise.value_at([0, T0 + 60e-12, T0 + 107.5e-12, 1], [0.03, 0.03, 0.6, 0.6], t) for t in times]
    return list(zip(times, en, current, pulled))


NAMES = ["v(en)", "i(vhold)", "v(z_pull)"]


def current_delay(waves):
    return characterise.disable_figures(waves["time"], waves["v(en)"], waves["i(vhold)"], T0, 1.2)["current_delay"]


def test_disable_times_by_hand():
    waves = check.waveforms(waves_text(NAMES, disable_rows()), NAMES, "here")
    times = check.disable_times(waves, "EN", "Z", 0, 1.2, "here")
    # the pulled Z passes 0.27 V at T0 + 80 ps, 30 ps after EN's 50 %
    assert times["delay"] == pytest.approx(30e-12, abs=1e-15)
    # after EN's 50 % the held output receives 30 ps + 40 ps / 2 of the on current; a straight 40 ps
    # fall has a 20 to 80 % time of 24 ps
    assert current_delay(waves) == pytest.approx(50e-12, rel=1e-4)
    assert times["turn_off"] == pytest.approx(24e-12, rel=1e-3)


def test_overshoot_before_the_crossing_is_left_out():
    waves = check.waveforms(waves_text(NAMES, disable_rows(overshoot=True)), NAMES, "here")
    times = check.disable_times(waves, "EN", "Z", 0, 1.2, "here")
    assert current_delay(waves) == pytest.approx(50e-12, rel=1e-4)
    assert times["turn_off"] == pytest.approx(24e-12, rel=1e-3)


def test_dip_that_comes_back_counts_its_charge():
    waves = check.waveforms(waves_text(NAMES, disable_rows(dip=True)), NAMES, "here")
    times = check.disable_times(waves, "EN", "Z", 0, 1.2, "here")
    # integral of f from T0 + 50 ps: 30 + 2.5 + 1.875 + 6.25 + 5 ps;
    # integral of f (1 - f) over the four straight pieces: 5/6 + 0.9375 + 2.2917 + 3.3333 ps, times 3.6
    assert current_delay(waves) == pytest.approx(45.625e-12, rel=1e-4)
    assert times["turn_off"] == pytest.approx(3.6 * 7.3958e-12, rel=1e-3)


@pytest.mark.parametrize("tail, holds", [(3.96e-6, True), (4.04e-6, False)])
def test_driver_that_never_turns_off_fails(tail, holds):
    waves = check.waveforms(waves_text(NAMES, disable_rows(tail=tail)), NAMES, "here")
    if holds:
        check.disable_times(waves, "EN", "Z", 0, 1.2, "here")
    else:
        with pytest.raises(CheckError, match="still carries"):
            check.disable_times(waves, "EN", "Z", 0, 1.2, "here")


def test_edge_without_current_fails():
    waves = check.waveforms(waves_text(NAMES, disable_rows(on=0.0)), NAMES, "here")
    with pytest.raises(CheckError, match="no current flows"):
        check.disable_times(waves, "EN", "Z", 0, 1.2, "here")


def test_pulled_output_far_from_the_rail_it_drives_fails():
    # with A high the driver must hold Z near 1.2 V, and this Z sits at 0.03 V
    waves = check.waveforms(waves_text(NAMES, disable_rows()), NAMES, "here")
    with pytest.raises(CheckError, match="holds the output"):
        check.disable_times(waves, "EN", "Z", 1, 1.2, "here")


# The larger of the side states

@pytest.mark.parametrize("order", [0, 1])
def test_combine_takes_the_larger_state_in_either_order(order):
    low = [(("offstate", "s", "Z", (("A", 0), ("EN", 0))), {"rise": 5e-15, "fall": 7e-15}),
           (("disable", "s", "Z", "EN", (("A", 1),), 1, 0), {"delay": 30e-12, "turn_off": 9e-12})]
    high = [(("offstate", "s", "Z", (("A", 1), ("EN", 0))), {"rise": 6e-15, "fall": 4e-15}),
            (("disable", "s", "Z", "EN", (("A", 0),), 1, 0), {"delay": -5e-12, "turn_off": 12e-12})]
    offstate, disable = check.combine(low + high if order == 0 else high + low)
    assert offstate[("s", "Z")] == {"rise": 6e-15, "fall": 7e-15}
    assert disable[("s", "Z", "EN")][(1, 0)] == {"delay": 30e-12, "turn_off": 12e-12}


# Against a Liberty

def slice_model(cell="swd_slicecc_1", z_ff=6.0):
    arcs = syntax.cell_arcs(cell, SLICE)
    tables = {}
    for arc in arcs:
        names = syntax.DISABLE_TABLES if arc.kind == "three_state_disable" else syntax.TABLES
        tables[(arc.output, arc.pin, arc.kind)] = {name: [[20e-12, 20e-12], [40e-12, 40e-12]] for name in names}
    caps = {"A": {"rise": 3e-15, "fall": 3e-15}, "EN": {"rise": 8e-15, "fall": 8e-15},
            "Z": {"rise": z_ff * 1e-15, "fall": z_ff * 1e-15}}
    leakage = [({"A": a, "EN": e}, 1e-10) for a in (0, 1) for e in (0, 1)]
    return CellModel(cell, 23.6, GRID, SLICE["pins"], SLICE["function"], arcs, tables, caps, leakage,
                     SLICE["three_state"])


def expected(cell="swd_slicecc_1"):
    return check.expected_outputs([cell], {cell: SLICE})[0]


def write(tmp_path, models, edit=None):
    condition = spice.corner("tt")
    path = syntax.write_library(syntax.library_path(tmp_path, condition), condition, models)
    if edit:
        path.write_text(edit(path.read_text()))
    return path


def measured_caps(ff):
    return {("swd_slicecc_1", "Z"): {"rise": ff * 1e-15, "fall": ff * 1e-15}}


@pytest.mark.parametrize("measured_ff, holds", [(6.0 / 1.049, True), (6.0 / 1.051, False), (6.0 / 0.951, True),
                                                (6.0 / 0.949, False), (12.0, False)])
def test_offstate_capacitance_just_past_the_tolerance(tmp_path, measured_ff, holds):
    path = write(tmp_path, [slice_model()])
    items = check.compare_offstate(syntax.read_liberty(path), expected(), "tt", measured_caps(measured_ff),
                                   path)
    assert [item.holds for item in items] == [holds] * 3
    out = io.StringIO()
    assert check.report(items, out) is holds
    assert ("off-state capacitance" in out.getvalue()) is (not holds)
    if not holds:
        assert "swd_slicecc_1/tt Z rise_capacitance" in out.getvalue()


def test_halved_capacitance_fails(tmp_path):
    path = write(tmp_path, [slice_model(z_ff=3.0)])
    items = check.compare_offstate(syntax.read_liberty(path), expected(), "tt", measured_caps(6.0), path)
    out = io.StringIO()
    assert not check.report(items, out)
    assert "off-state capacitance 3 fF in Liberty, 6 fF in ngspice" in out.getvalue()


def measured_times(delay_s):
    times = {(level, index): {"delay": delay_s, "turn_off": delay_s} for level in (0, 1) for index in (0, 1)}
    return {("swd_slicecc_1", "Z", "EN"): times}


@pytest.mark.parametrize("rows_ps, holds", [
    ([[20.0, 20.0], [40.0, 40.0]], True),
    ([[21.9, 20.0], [40.0, 41.9]], True),
    ([[20.0, 20.0], [40.0, 42.1]], False),
    ([[20.0, 17.9], [40.0, 40.0]], False),
])
def test_disable_tables_against_measurement(tmp_path, rows_ps, holds):
    # measured: 20 ps at the first slew and 40 ps at the second, where the 2 ps floor and 5 % meet
    model = slice_model()
    key = ("Z", "EN", "three_state_disable")
    model.tables[key]["cell_fall"] = [[v * 1e-12 for v in row] for row in rows_ps]
    path = write(tmp_path, [model])
    times = {(level, index): {"delay": (20e-12, 40e-12)[index], "turn_off": (20e-12, 40e-12)[index]}
             for level in (0, 1) for index in (0, 1)}
    items = check.compare_disable(syntax.read_liberty(path), expected(), "tt",
                                  {("swd_slicecc_1", "Z", "EN"): times}, GRID, path)
    assert len(items) == 4 * 2 * 2
    out = io.StringIO()
    assert check.report(items, out) is holds
    if not holds:
        assert re.search(r"swd_slicecc_1/tt EN disable to Z cell_fall at 0\.\d+ ns, 0\.0\d+ pF: disable cell_fall",
                         out.getvalue())


def test_liberty_without_the_pin_fails(tmp_path):
    path = write(tmp_path, [slice_model()], lambda text: text.replace("pin (Z)", "pin (Q)"))
    with pytest.raises(CheckError, match="has no pin Z"):
        check.compare_offstate(syntax.read_liberty(path), expected(), "tt", measured_caps(6.0), path)


def test_liberty_without_the_capacitance_fails(tmp_path):
    def drop(text):
        return re.sub(r"(three_state : \"!EN\";\n)\s*capacitance : [0-9.e-]+;\n", r"\1", text)
    path = write(tmp_path, [slice_model()], drop)
    with pytest.raises(CheckError, match=r"no off-state capacitance \(capacitance\)"):
        check.compare_offstate(syntax.read_liberty(path), expected(), "tt", measured_caps(6.0), path)


def test_liberty_without_three_state_fails(tmp_path):
    path = write(tmp_path, [slice_model()], lambda text: text.replace("three_state : \"!EN\";", ""))
    with pytest.raises(CheckError, match="three_state None"):
        check.compare_offstate(syntax.read_liberty(path), expected(), "tt", measured_caps(6.0), path)


def test_liberty_without_the_disable_arc_fails(tmp_path):
    path = write(tmp_path, [slice_model()], lambda text: text.replace("three_state_disable", "three_state_enable"))
    with pytest.raises(CheckError, match="no three_state_disable cell_rise from EN to Z"):
        check.compare_disable(syntax.read_liberty(path), expected(), "tt", measured_times(20e-12), GRID,
                              path)


def test_garbled_liberty_fails(tmp_path):
    path = write(tmp_path, [slice_model()], lambda text: text[: text.index("pin (A)")])
    with pytest.raises(CheckError, match="ends inside a group"):
        check.check(["tt"], tmp_path, ["swd_slicecc_1"], extracted=tmp_path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(CheckError, match="is missing"):
        check.check(["tt"], tmp_path, ["swd_slicecc_1"], extracted=tmp_path)


def test_missing_netlist_fails(tmp_path):
    write(tmp_path, [slice_model()])
    with pytest.raises(CheckError, match=r"swd_slicecc_1\.spice is missing"):
        check.check(["tt"], tmp_path, ["swd_slicecc_1"], extracted=tmp_path / "nothing")


def test_cells_without_three_state_outputs_fail():
    with pytest.raises(CheckError, match="no characterised cell has a three-state output"):
        check.expected_outputs(["swd_inv_1"])


# The summary line: each group's largest difference and its share of the measured value
def summary_items(differences_ps):
    return [check.Item("swd_slicecc_1/tt EN disable to Z cell_fall", f"point {i}", "disable cell_fall",
                       (40.0 + d) * 1e-12, 40e-12, True, "ps") for i, d in enumerate(differences_ps)]


@pytest.mark.parametrize("differences_ps", [[0.3, -1.2, 0.8], [0.8, 0.3, -1.2], [-1.2, 0.8, 0.3]])
def test_summary_names_the_largest_difference_in_any_order(differences_ps):
    out = io.StringIO()
    assert check.report(summary_items(differences_ps), out)
    # 1.2 ps on 40 ps measured is 3.00 %
    assert out.getvalue().strip() == ("ok   swd_slicecc_1/tt EN disable to Z cell_fall: 3 points, "
                                      "largest difference 1.2 ps (3.00 %)")


def test_summary_share_is_the_difference_over_the_measured_value():
    item = check.Item("swd_slicesg_1/ss Z capacitance", "", "off-state capacitance", 3.0e-15, 4.0e-15,
                      False, "fF")
    out = io.StringIO()
    assert not check.report([item], out)
    # Liberty 3 fF against 4 fF measured: 1 fF, 25.00 % of the measured value (not of the Liberty's)
    assert out.getvalue().splitlines()[0] == ("FAIL swd_slicesg_1/ss Z capacitance: 1 point, "
                                              "largest difference 1 fF (25.00 %)")
