import re

import pytest

from swidri import driver as drivers
from swidri import params, runner, study
from swidri.liberty import syntax
from swidri.cli import main
from swidri.study import DelayError
from swidri import spice

INVERTER_PORTS = ["A", "Y", "VDD", "VSS"]
INVERTER = ".subckt swd_inv_1 A Y VDD VSS\n.ends swd_inv_1\n"


def record(pair, tapers, slices):
    return drivers.record(drivers.make(pair, tapers, slices), area=0.0)


@pytest.fixture(scope="module")
def records():
    return {"inverting": record("tg_sg", ["3 x swd_inv_1"], ["swd_slicesg_4"]),
            "non-inverting": record("tg_cc", [], ["swd_slicecc_4"]),
            "kit": record("kit", [], ["sg13g2_ebufn_8", "sg13g2_ebufn_8"])}


def bench(entry):
    ports = ["A0", "A1", "S", *entry["enable_pins"], "Z", "VDD", "VSS"]
    return study.bench_text(entry, f".include {entry['name']}.spice", INVERTER_PORTS, ports)


# Bench netlist
@pytest.mark.parametrize("sense", ["inverting", "non-inverting"])
def test_our_driver_is_held_selected_and_enabled(records, sense):
    entry = records[sense]
    assert entry["bench_sense"] == sense and entry["enable_active"] == 1
    text = bench(entry)
    assert entry["select_at_bench"]["A0"] == 1
    assert "vs s_in 0 {vdd}" in text
    # A1 high at the mux, so low into its bench inverter
    assert "va1 a1_in 0 0" in text
    assert "ven0 en0 0 {vdd}" in text
    assert f"Xdriver a0 a1 s en0 z vdd 0 {entry['name']}" in text
    assert "Xshape src a0_in vdd 0 swd_inv_1" in text and "Xbench_a0 a0_in a0 vdd 0 swd_inv_1" in text
    assert "Xbench_a1 a1_in a1 vdd 0 swd_inv_1" in text and "Xbench_s s_in s vdd 0 swd_inv_1" in text


def test_kit_enables_are_held_low(records):
    entry = records["kit"]
    assert entry["enable_active"] == 0
    text = bench(entry)
    assert "vte_b0 te_b0 0 0" in text and "vte_b1 te_b1 0 0" in text
    assert "{vdd}" not in text.split("* Slices enabled")[1]
    assert f"Xdriver a0 a1 s te_b0 te_b1 z vdd 0 {entry['name']}" in text


def test_levels_come_from_the_record(records):
    entry = dict(records["non-inverting"], select_at_bench={"A0": 0, "A1": 1}, enable_active=0)
    text = bench(entry)
    assert "vs s_in 0 0" in text and "ven0 en0 0 0" in text


def test_deck_measures_what_the_edges_need():
    deck = (study.BENCHES / study.DECK).read_text()
    assert deck.splitlines()[0].startswith("*")
    assert set(re.findall(r"^\.meas tran (\w+)", deck, re.M)) == set(study.MEASURES)


def test_missing_netlists_fail(tmp_path):
    condition, unit = spice.corner("tt"), params.unit_inverter()
    built = drivers.make("aoi_cc", [], ["swd_slicecc_4"])
    with pytest.raises(DelayError, match="swd_inv_1.spice is missing"):
        study.bench_files(built, condition, unit, extracted=tmp_path)
    (tmp_path / "swd_inv_1.spice").write_text(INVERTER)
    with pytest.raises(DelayError, match=f"{built.name}.spice is missing"):
        study.bench_files(built, condition, unit, extracted=tmp_path)
    kit = drivers.make("kit", [], ["sg13g2_ebufn_8"])
    with pytest.raises(DelayError, match="sg13g2_mux2_1.spice is missing"):
        study.bench_files(kit, condition, unit, extracted=tmp_path)


# Edges
VDD = 1.2


def crossings(first, second, high_first):
    rail = {True: VDD, False: 0.0}
    first_z, second_z = ("z_fall", "z_rise") if high_first else ("z_rise", "z_fall")
    return {"in_fall": 0.2e-9, "in_rise": 3.2e-9, first_z: 0.2e-9 + first, second_z: 3.2e-9 + second,
            "z_before": rail[high_first], "z_between": rail[not high_first], "z_after": rail[high_first]}


def test_non_inverting_pairs_like_edges():
    delays = study.edges(crossings(300e-12, 400e-12, True), "non-inverting", VDD)
    assert delays == pytest.approx({"tphl": 300e-12, "tplh": 400e-12})


def test_inverting_pairs_opposite_edges():
    delays = study.edges(crossings(300e-12, 400e-12, False), "inverting", VDD)
    assert delays == pytest.approx({"tplh": 300e-12, "tphl": 400e-12})


@pytest.mark.parametrize("high_first, sense", [(True, "inverting"), (False, "non-inverting")])
def test_wrong_way_fails(high_first, sense):
    with pytest.raises(DelayError, match="wrong way"):
        study.edges(crossings(300e-12, 400e-12, high_first), sense, VDD)


def test_edge_before_its_input_fails():
    measured = crossings(300e-12, 400e-12, True)
    measured["z_rise"] = 3.1e-9
    with pytest.raises(DelayError, match="Z rises at 3100.0 ps"):
        study.edges(measured, "non-inverting", VDD)


def test_unsettled_output_fails():
    with pytest.raises(DelayError, match="z_between"):
        study.edges(dict(crossings(300e-12, 400e-12, True), z_between=0.3), "non-inverting", VDD)


def test_missing_measurement_fails():
    measured = crossings(300e-12, 400e-12, True)
    del measured["z_rise"]
    with pytest.raises(DelayError, match="no z_rise"):
        study.edges(measured, "non-inverting", VDD)


class Printed:
    def __init__(self, text=None, error=None):
        self.text, self.error = text, error

    def run(self, files, deck):
        if self.error:
            raise runner.RunError(self.error)
        return self.text


def test_unprinted_measurement_fails():
    with pytest.raises(DelayError, match="not printed: z_rise"):
        study.measure({}, Printed("\n".join(f"{name} = 1e-10" for name in study.MEASURES if name != "z_rise")))


def test_output_that_never_crosses_fails():
    failed = "worker0/delay.sp: Error: measure  z_fall  when(WHEN) : out of interval"
    with pytest.raises(DelayError, match=r"does not cross VDD/2 \(z_fall\)"):
        study.measure({}, Printed(error=failed))


# Table and command
def test_table_lists_each_driver(records):
    built = drivers.make("tg_sg", ["3 x swd_inv_1"], ["swd_slicesg_4"])
    row = {"name": built.name, "pair": built.pair, "tapers": built.tapers, "slices": built.slices,
           "bench_sense": "inverting", "area": 97.98, "corner": "tt", "load": 300e-15, "tphl": 345.7e-12,
           "tplh": 349.8e-12, "max": 349.8e-12}
    lines = study.table([row]).splitlines()
    assert lines[1].split() == [built.name, "3", "x", "swd_inv_1", "1", "x", "swd_slicesg_4", "inverting",
                                "97.98", "345.7", "349.8", "349.8"]


def test_unknown_driver_is_refused(capsys):
    assert main(["driver-delay", "nokit_drv"]) == 1
    assert "nokit_drv" in capsys.readouterr().err


def test_unknown_corner_is_refused(capsys):
    assert main(["driver-delay", "swd_drv_tg_cc4x1", "--corner", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err


def test_a_drawn_driver_without_its_lef_is_refused(tmp_path):
    built = drivers.make("tg_cc", [], ["swd_slicecc_4", "swd_slicecc_1"])
    with pytest.raises(DelayError, match="has no LEF"):
        study.bench_area(built, [tmp_path])


# The same driver by name and by its stages, one run each of about 3 s
def test_a_driver_by_its_stages_is_the_driver_by_name(capsys):
    assert main(["driver-delay", "swd_drv_tg_inv1x3_sg4x1", "--jobs", "1"]) == 0
    by_name = capsys.readouterr().out
    assert main(["driver-delay", "--pair", "tg_sg", "--taper", "3 x swd_inv_1", "--slice", "swd_slicesg_4",
                 "--load", "300f", "--corner", "tt", "--jobs", "1"]) == 0
    by_stages = capsys.readouterr().out
    assert by_stages == by_name
    row = by_name.splitlines()[1].split()
    assert row[0] == "swd_drv_tg_inv1x3_sg4x1" and float(row[-4]) == pytest.approx(97.98, abs=0.01)


# One run of the kit baseline, about 3 s
def test_kit_baseline_runs(tmp_path):
    kit = drivers.find("kit_drv_mux2_ebufn8x2")
    delays = study.driver_delay(kit, runs=tmp_path)
    assert set(delays) == {"tphl", "tplh"}
    for value in delays.values():
        assert 150e-12 < value < 700e-12


# A second figure for the bench: the tt Liberty's tables along the path of swd_drv_tg_cc4x1, each
# stage read at the next one's pin capacitance with the slew of the stage before. The driver's own
# wiring is not in it, so the bench may be a little slower; a factor of 2 or swapped edges is not.
LIBERTY_TT = drivers.ROOT / "lib" / "typ_1p20V_25C" / "swidri_typ_1p20V_25C.lib"


def liberty_path(stages, load_pf, first_slew_ns):
    """Sum of cell delays in ns along [(cell, pin, output, output edge)], the last into load_pf."""
    library = syntax.read_liberty(LIBERTY_TT)
    total, slew = 0.0, first_slew_ns
    for index, (cell, pin, output, edge) in enumerate(stages):
        if index + 1 < len(stages):
            following = syntax.cell_group(library, stages[index + 1][0], LIBERTY_TT)
            load = float(following.find("pin", stages[index + 1][1])[0].attributes["capacitance"])
        else:
            load = load_pf
        kind = f"cell_{edge}"
        load += syntax.own_load(library, cell, output, kind, LIBERTY_TT)
        total += syntax.interpolate(*syntax.arc_table(library, cell, output, pin, kind, LIBERTY_TT), slew, load)
        slew = syntax.interpolate(*syntax.arc_table(library, cell, output, pin, f"{edge}_transition", LIBERTY_TT),
                                  slew, load)
    return total


def test_bench_beside_the_liberty_of_its_cells(tmp_path):
    built = drivers.find("swd_drv_tg_cc4x1")
    assert drivers.record(built)["bench_sense"] == "non-inverting"
    delays = study.driver_delay(built, runs=tmp_path)
    # the bench input rising makes Z rise: swd_inv_1 falls, the mux rises, the slice follows
    rising = liberty_path([("swd_inv_1", "A", "Y", "fall"), ("swd_mux2tg_1", "A0", "Y", "rise"),
                           ("swd_slicecc_4", "A", "Z", "rise")], 0.3, 0.05) * 1e-9
    falling = liberty_path([("swd_inv_1", "A", "Y", "rise"), ("swd_mux2tg_1", "A0", "Y", "fall"),
                            ("swd_slicecc_4", "A", "Z", "fall")], 0.3, 0.05) * 1e-9
    print(f"\nswd_drv_tg_cc4x1: bench tPLH {delays['tplh'] * 1e12:.1f} ps, tPHL {delays['tphl'] * 1e12:.1f} ps; "
          f"Liberty {rising * 1e12:.1f} and {falling * 1e12:.1f} ps")
    assert delays["tplh"] == pytest.approx(rising, rel=0.10)
    assert delays["tphl"] == pytest.approx(falling, rel=0.10)
    assert (delays["tplh"] > delays["tphl"]) == (rising > falling)
