"""Hand figures of the drivers against the schematics, the engine's arithmetic and the Liberty text."""

import re
import shutil
from pathlib import Path

import pytest

from swidri import analytic, cases, driver as drivers, sizing
from swidri.analytic import AnalyticError
from swidri.liberty import syntax

ROOT = Path(__file__).resolve().parents[1]
OURS_TT = ROOT / "lib" / "typ_1p20V_25C" / "swidri_typ_1p20V_25C.lib"
UM = 1e-6
PF = 1e-12
PW = 1e-12
PJ = 1e-12
VDD = 1.2
TT = {"name": "tt", "process": "tt", "vdd": VDD}

# Round numbers, so that the arithmetic below can be followed by hand
ENGINE = cases.Engine(sizing.Process("round numbers", p_inv=0.5, tau=10e-12, c_gate=1e-9, c_p=1e-9, j_dn=400.0,
                                     vdd=VDD, beta=2.0), 3e-15, {}, {}, 0.0)


def near(value, rel=1e-6):
    # pytest.approx passes anything within 1e-12 by default, which is every figure here in SI units
    return pytest.approx(value, rel=rel, abs=0)


def lerp(low, high, share):
    return low + share * (high - low)


@pytest.fixture(scope="module")
def tg_cc():
    return drivers.make("tg_cc", [], ["swd_slicecc_4"])


@pytest.fixture(scope="module")
def kit():
    return drivers.make("kit", [], ["sg13g2_ebufn_8", "sg13g2_ebufn_8"])


def edited_library(tmp_path, old, new):
    text = OURS_TT.read_text()
    assert old in text
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new))
    return {"ours": path}


# Widths

def test_final_stage_widths(tg_cc, kit):
    # swd_slicecc_4.cdl: MN6 to MN36 (16 x 0.60u) and MP6 to MP36 (16 x 1.00u) reach Z
    found = analytic.widths(tg_cc)
    assert found.wn_final == near(16 * 0.60 * UM)
    assert found.wp_final == near(16 * 1.00 * UM)
    assert found.beta == near(1.0 / 0.60)

    # sg13g2_ebufn_8: MN2 5.92u and MP3 8.96u on Z, twice in the baseline
    one = analytic.widths(drivers.make("kit", [], ["sg13g2_ebufn_8"]))
    baseline = analytic.widths(kit)
    assert one.wn_final == near(5.92 * UM)
    assert baseline.wn_final == near(2 * one.wn_final)
    assert baseline.wp_final == near(2 * 8.96 * UM)


def test_select_devices_of_the_tg_mux(tg_cc):
    # S and SB gate MN0/MP0, MN1/MP1 and MN2/MP2; X carries A0 or A1, so MN3/MP3 switch with the data
    found = analytic.widths(tg_cc)
    assert found.select == near(3 * (0.64 + 1.24) * UM)
    assert found.data == near(found.total - found.select)
    assert found.total == near(4 * (0.64 + 1.24) * UM + 59.2 * UM)


def test_three_taper_inverters_count_three_times():
    with_tapers = analytic.widths(drivers.make("tg_sg", ["3 x swd_inv_1"], ["swd_slicesg_4"]))
    without = analytic.widths(drivers.make("tg_sg", [], ["swd_slicesg_4"]))
    assert with_tapers.total - without.total == near(3 * (0.64 + 1.24) * UM)
    assert with_tapers.data - without.data == near(3 * (0.64 + 1.24) * UM)
    assert with_tapers.select == near(without.select)
    assert ("swd_inv_1", 3, near((0.64 + 1.24) * UM)) in with_tapers.cells


def test_instances_and_multipliers(tmp_path):
    (tmp_path / "nokit_pair.cdl").write_text(
        "* two inverters, one of them through a subcircuit\n"
        ".SUBCKT nokit_inv A Y VDD VSS\n"
        "MN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=130.00n ng=2 m=2\n"
        "MP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=130.00n ng=2\n"
        ".ENDS\n"
        ".SUBCKT nokit_pair A Z VDD VSS\n"
        "X0 A mid VDD VSS nokit_inv\n"
        "MN1 Z mid VSS VSS sg13_lv_nmos W=0.64u L=0.13u\n"
        "+ m=3\n"
        ".ENDS\n")
    found = {device.name: device for device in analytic.devices("nokit_pair", tmp_path)}
    assert found["X0.MN0"].width == near(2 * 1.48 * UM)
    assert found["X0.MP0"].width == near(2.24 * UM)
    assert (found["X0.MN0"].drain, found["X0.MN0"].gate) == ("mid", "A")
    assert found["MN1"].width == near(3 * 0.64 * UM)


def test_member_without_schematic_raises(tg_cc):
    lost = drivers.Driver("swd_drv_nokit", "tg_cc", "nokit_mux2_1", (), ("swd_slicecc_4",))
    with pytest.raises(AnalyticError, match="nokit_mux2_1.cdl is missing"):
        analytic.widths(lost)


def test_tap_with_a_transistor_raises(tmp_path, tg_cc):
    for cell in set(drivers.members(tg_cc)):
        shutil.copy(ROOT / "cells" / f"{cell}.cdl", tmp_path)
    tap = tmp_path / "swd_slicetap.cdl"
    tap.write_text(tap.read_text().replace(".ENDS", "MN0 A A VSS VSS sg13_lv_nmos W=0.60u L=0.13u\n.ENDS"))
    with pytest.raises(AnalyticError, match="swd_slicetap holds 1 transistors"):
        analytic.widths(tg_cc, tmp_path)


# Predictions of (5), (8) and (9)

def test_predictions_by_hand(tg_cc):
    found = analytic.predictions(tg_cc, ENGINE, TT)

    # (5): bench, mux and the slice's two stages, into F = 300 fF / 3 fF
    stage_effort = 100 ** (1 / 4)
    assert found.stages == 4
    assert found.delay == near(10e-12 * 4 * (stage_effort + 0.5))

    # (8): 9.6 um on Z, beta 16 / 9.6
    c_par = 1e-9 * 9.6 * UM * (1 + 16 / 9.6)
    assert found.data_rate == near(0.5 * 400.0 * 9.6 * UM / (VDD * (300e-15 + c_par)))

    # (9): 61.08 um of data devices at 32/127, 5.64 um of select devices on every bit
    expected = VDD ** 2 * (32 / 127 * (300e-15 + 1e-9 * 61.08 * UM) + 1.0 * 1e-9 * 5.64 * UM)
    assert found.energy_per_bit == near(expected)
    assert found.energy_every_bit == near(VDD ** 2 * (300e-15 + 1e-9 * 66.72 * UM))
    assert found.caveat == ""


def test_activities_of_nine(tg_cc):
    found = analytic.predictions(tg_cc, ENGINE, TT)
    assert found.energy_load == near(VDD ** 2 * 32 / 127 * 300e-15)
    assert found.energy_data == near(VDD ** 2 * 32 / 127 * 1e-9 * 61.08 * UM)
    assert found.energy_select == near(VDD ** 2 * 1e-9 * 5.64 * UM)
    # unscaled, (9) would charge every node on every bit
    assert found.energy_per_bit < 0.3 * found.energy_every_bit


def test_doubled_load(tg_cc):
    single = analytic.predictions(tg_cc, ENGINE, TT)
    double = analytic.predictions(tg_cc, ENGINE, TT, load=600e-15)
    assert double.data_rate / single.data_rate == near(0.5, 0.05)
    assert double.energy_per_bit - single.energy_per_bit == near(VDD ** 2 * 32 / 127 * 300e-15)


def test_engine_at_ss_is_flagged(tg_cc):
    found = analytic.predictions(tg_cc, ENGINE, {"name": "ss", "process": "ss", "vdd": 1.08})
    assert "tt only" in found.caveat


# Hand figures from the Liberty

def test_leakage(tg_cc, kit):
    # the TG mux inverts, so A0 at 0 leaves the slice's A at 1
    low, high = analytic.leakage_hand(tg_cc, "tt")
    assert low.power == near((94.4001 + 617.779) * PW)
    assert high.power == near((211.281 + 604.973) * PW)
    assert low.current == near(low.power / VDD)
    assert [part.source for part in low.parts[:2]] == ["when !A0&!A1&!S", "when A&!EN"]

    # the kit's mux follows A0, and each ebufn_8 sits with TE_B at 1
    low, high = analytic.leakage_hand(kit, "tt")
    assert low.power == near((223.461 + 2 * 278.544) * PW)
    assert high.power == near((242.777 + 2 * 407.12) * PW)


def test_leakage_reads_the_unit(tmp_path, tg_cc):
    liberty = edited_library(tmp_path, 'leakage_power_unit : "1pW"', 'leakage_power_unit : "1nW"')
    low, _ = analytic.leakage_hand(tg_cc, "tt", liberty)
    assert low.power == near((94.4001 + 617.779) * 1e-9)


def test_leakage_falls_back_on_the_cell_figure(tmp_path, tg_cc):
    text = OURS_TT.read_text()
    start = text.index("cell (swd_mux2tg_1)")
    end = text.index("pin (Y)", start)
    head = re.sub(r"\s*leakage_power \(\) \{[^}]*\}", "", text[start:end])
    path = tmp_path / "edited.lib"
    path.write_text(text[:start] + head + text[end:])
    low, _ = analytic.leakage_hand(tg_cc, "tt", {"ours": path})
    assert low.parts[0].source == "cell_leakage_power"
    assert low.power == near((173.993 + 617.779) * PW)


def test_leakage_state_of_an_unknown_pin_raises(tmp_path, tg_cc):
    liberty = edited_library(tmp_path, 'when : "!A0&!A1&!S";', 'when : "!A0&!A1&!S&nokit";')
    with pytest.raises(AnalyticError, match="nokit"):
        analytic.leakage_hand(tg_cc, "tt", liberty)


def test_offstate_capacitance(tg_cc, kit):
    assert analytic.offstate_capacitance_hand(tg_cc, "tt") == near(0.0237873 * PF)
    assert analytic.offstate_capacitance_hand(kit, "tt") == near(2 * 0.0230497 * PF)


def test_capacitance_unit(tmp_path, tg_cc):
    liberty = edited_library(tmp_path, "capacitive_load_unit (1, pf);", "capacitive_load_unit (1000, ff);")
    assert analytic.offstate_capacitance_hand(tg_cc, "tt", liberty) == near(0.0237873 * PF)


def test_transition(tg_cc):
    found = analytic.transition_hand(tg_cc, "tt")

    # the mux's Y at the nominal 0.05 ns into the slice's A, 0.0122575 pF: a quarter of the way
    # from 0.01 to 0.02 pF
    across = (0.0122575 - 0.01) / (0.02 - 0.01)
    rise_in = lerp(0.0452811, 0.0806765, across)
    fall_in = lerp(0.0444679, 0.0783353, across)
    assert found.input_slews["rise"] == near(rise_in * 1e-9)
    assert found.input_slews["fall"] == near(fall_in * 1e-9)

    # the slice alone on 300 fF plus its own 0.023785 pF (rise), 0.0237895 pF (fall): 7/8 of the
    # way from the 0.18 to the 0.34 pF column, between the 0.05 and 0.1 ns rows
    column = (0.3 + 0.023785 - 0.183785) / (0.343785 - 0.183785)
    rise = lerp(lerp(0.123481, 0.212198, column), lerp(0.123545, 0.212222, column), (rise_in - 0.05) / 0.05)
    fall = lerp(lerp(0.0887575, 0.155568, column), lerp(0.0888735, 0.155595, column), (fall_in - 0.05) / 0.05)
    assert found.rise == near(rise * 1e-9)
    assert found.fall == near(fall * 1e-9)
    assert found.thresholds == (20, 80)


def test_transition_through_tapers():
    # the TG mux falls while the three swd_inv_1 rise into the slice's A, each with a third of its load
    library = syntax.read_liberty(OURS_TT)
    tapers = drivers.make("tg_sg", ["3 x swd_inv_1"], ["swd_slicesg_4"])
    inverter = float(syntax.cell_group(library, "swd_inv_1", OURS_TT).find("pin", "A")[0].attributes["capacitance"])
    slice_ = float(syntax.cell_group(library, "swd_slicesg_4", OURS_TT).find("pin", "A")[0].attributes["capacitance"])
    mux = syntax.interpolate(*syntax.arc_table(library, "swd_mux2tg_1", "Y", "A0", "fall_transition", OURS_TT),
                             0.05, 3 * inverter)
    rising = syntax.interpolate(*syntax.arc_table(library, "swd_inv_1", "Y", "A", "rise_transition", OURS_TT),
                                mux, slice_ / 3)
    assert analytic.transition_hand(tapers, "tt").input_slews["rise"] == near(rising * 1e-9)


def test_unequal_slices_split_alike_in_both_orders():
    large_first = analytic.transition_hand(drivers.make("tg_cc", [], ["swd_slicecc_4", "swd_slicecc_2"]), "tt")
    small_first = analytic.transition_hand(drivers.make("tg_cc", [], ["swd_slicecc_2", "swd_slicecc_4"]), "tt")
    assert large_first.split_by_drive
    assert large_first.rise == near(small_first.rise)
    assert large_first.fall == near(small_first.fall)
    for edge in ("rise", "fall"):
        assert large_first.shares[edge] == near(small_first.shares[edge][::-1])
        assert sum(large_first.shares[edge]) == near(300e-15)
        assert large_first.shares[edge][0] > large_first.shares[edge][1]


def test_equal_slices_share_alike(kit):
    found = analytic.transition_hand(kit, "tt")
    assert found.shares["rise"] == [150e-15, 150e-15]
    assert not found.split_by_drive


def test_energy(tg_cc):
    found = analytic.energy_hand(tg_cc, "tt")
    rising = 32 / 127 * VDD ** 2
    assert found.load == near(rising * 300e-15)
    assert found.outputs == near(rising * 0.0237873 * PF)
    assert found.nodes == near(rising * 0.0122575 * PF)

    # the mux at 0.05 ns into the slice's A, the mean of A0 and A1, rise and fall
    across = (0.0122575 - 0.01) / (0.02 - 0.01)
    mux = (lerp(0.00303783, 0.00312867, across) + lerp(0.000291137, 0.000398288, across)
           + lerp(0.000905945, 0.000994718, across) + lerp(0.00242793, 0.00253591, across)) / 4
    # the slice at 0.05 ns on 300 fF plus its own Z, 7/8 of the way from 0.18 to 0.34 pF
    column = 0.875
    slice_ = (lerp(0.0714586, 0.0716826, column) + lerp(0.0493766, 0.0495589, column)) / 2
    assert found.internal_data == near(64 / 127 * (mux + slice_) * PJ)

    # S moves no output on its own, once a bit
    assert found.internal_select == near((0.00349457 + 0.00315694) / 2 * PJ)
    assert found.total == near(found.load + found.outputs + found.nodes + found.internal_data
                                        + found.internal_select)


def test_energy_unit(tmp_path, tg_cc):
    # internal energy is in the capacitance unit times the voltage unit squared
    liberty = edited_library(tmp_path, 'voltage_unit : "1V";', 'voltage_unit : "1mV";')
    found = analytic.energy_hand(tg_cc, "tt", liberty=liberty)
    assert found.internal_select == near((0.00349457 + 0.00315694) / 2 * PJ * 1e-6)


def test_energy_load_term(kit):
    assert analytic.energy_hand(kit, "tt").load == near(300e-15 * VDD ** 2 * 32 / 127)


# What is missing

def test_missing_liberty_raises(tmp_path, tg_cc):
    with pytest.raises(AnalyticError, match="missing"):
        analytic.offstate_capacitance_hand(tg_cc, "tt", {"ours": tmp_path / "none.lib"})


def test_missing_cell_raises(tmp_path, tg_cc):
    liberty = edited_library(tmp_path, "cell (swd_slicecc_4)", "cell (swd_slicecc_4_old)")
    with pytest.raises(AnalyticError, match="no cell swd_slicecc_4"):
        analytic.leakage_hand(tg_cc, "tt", liberty)


def test_missing_pin_raises(tmp_path, tg_cc):
    liberty = edited_library(tmp_path, "pin (A)", "pin (AA)")
    with pytest.raises(AnalyticError, match="no pin A"):
        analytic.transition_hand(tg_cc, "tt", liberty=liberty)


def test_missing_unit_raises(tmp_path, tg_cc):
    liberty = edited_library(tmp_path, "  time_unit : \"1ns\";\n", "")
    with pytest.raises(AnalyticError, match="no time_unit"):
        analytic.energy_hand(tg_cc, "tt", liberty=liberty)


def test_unknown_corner_raises(tg_cc):
    with pytest.raises(AnalyticError, match="no corner nokit"):
        analytic.offstate_capacitance_hand(tg_cc, "nokit")
