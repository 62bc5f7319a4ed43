import re

import numpy as np
import pytest

from swidri import driver as drivers
from swidri import params, runner, study
from swidri.liberty import syntax
from swidri.cli import main
from swidri.study import DelayError
from swidri import spice

INVERTER_PORTS = ["A", "Y", "VDD", "VSS"]
DRAWN = [name for name, built in drivers.read_drivers().items() if not built.kit]
INVERTER = ".subckt swd_inv_1 A Y VDD VSS\n.ends swd_inv_1\n"


def entry_of(pair, tapers, slices):
    built = drivers.make(pair, tapers, slices)
    return dict(drivers.record(built, area=0.0), ports=built.ports)


def bench(entry, sources=(), **options):
    return study.bench_text(entry, f".include {entry['name']}.spice", INVERTER_PORTS, list(sources), **options)


# Bench netlist
def test_bench_inverters_are_on_their_own_supply():
    entry = entry_of("tg_cc", [], ["swd_slicecc_4"])
    text = bench(entry)
    for name in ("a0", "a1", "s"):
        assert f"Xshape_{name} src_{name} {name}_in vbench 0 swd_inv_1" in text
        assert f"Xbench_{name} {name}_in {name} vbench 0 swd_inv_1" in text
    assert "vbench vbench 0 {vdd}" in text and "vdd vdd 0 {vdd}" in text
    assert f"Xdriver a0 a1 s en0 z vdd 0 {entry['name']}" in text
    assert "ven0 en0 0 {vdd}" in text and "cl z 0 {cload}" in text


def test_enables_follow_the_record():
    kit = entry_of("kit", [], ["sg13g2_ebufn_8", "sg13g2_ebufn_8"])
    assert "vte_b0 te_b0 0 0" in bench(kit) and "vte_b1 te_b1 0 0" in bench(kit)
    assert "vte_b0 te_b0 0 {vdd}" in bench(kit, enabled=False)
    ours = entry_of("tg_cc", [], ["swd_slicecc_4"])
    assert "ven0 en0 0 0" in bench(ours, enabled=False)


def test_select_level_at_the_mux_comes_from_the_record():
    entry = entry_of("tg_cc", [], ["swd_slicecc_4"])
    assert entry["select_at_bench"] == {"A0": 1, "A1": 0}
    assert study.select_level(entry, "A0") == 0 and study.select_level(entry, "A1") == 1
    swapped = dict(entry, select_at_bench={"A0": 0, "A1": 1})
    assert study.select_level(swapped, "A0") == 1


# The delay plan: eight measured edges in eleven windows (DR16, DR20)
@pytest.mark.parametrize("pair, tapers", [("tg_cc", []), ("tg_sg", ["3 x swd_inv_1"]), ("aoi_cc", ["swd_inv_2"]),
                                          ("kit", [])])
def test_plan_measures_both_edges_in_every_state(pair, tapers):
    slices = {"tg_cc": ["swd_slicecc_4"], "tg_sg": ["swd_slicesg_4"], "aoi_cc": ["swd_slicecc_4"],
              "kit": ["sg13g2_ebufn_8"]}[pair]
    entry = entry_of(pair, tapers, slices)
    plan = study.delay_plan(entry)
    assert len(plan) == 12
    measured = [window for window in plan if window["label"]]
    assert len(measured) == 8
    states = {}
    for window in measured:
        states.setdefault(window["label"], set()).add(window["z_edge"])
        # the bench input moves opposite to the mux input, and Z follows the bench sense
        same = window["z_edge"] == window["input_edge"]
        assert same == (entry["bench_sense"] == "non-inverting")
    assert states == {label: {"rise", "fall"} for label in ("A0, A1 at 0", "A0, A1 at 1", "A1, A0 at 0",
                                                            "A1, A0 at 1")}


def test_sources_step_only_the_planned_inputs():
    entry = entry_of("tg_cc", [], ["swd_slicecc_4"])
    plan = study.delay_plan(entry)
    lines = study.delay_sources(plan)
    edges_of = {line.split()[0]: (len(re.findall(r"\S+ \S+", line.split("pwl(")[1])) - 1) // 2 for line in lines}
    assert edges_of == {"vsrc_a0": 5, "vsrc_a1": 5, "vsrc_s": 1}


def measured_for(plan, delays, slews=None, vdd=1.2):
    values = {}
    for window in plan:
        values[f"settled{window['index']}"] = vdd if window["z"] else 0.0
        if window["label"]:
            index = window["index"]
            values[f"in{index}"] = window["start"] + 30e-12
            values[f"z{index}"] = window["start"] + 30e-12 + delays[index]
            values[f"slew{index}"] = (slews or {}).get(index, 150e-12)
    return values


def test_worst_edge_is_taken_in_either_order():
    entry = entry_of("aoi_cc", [], ["swd_slicecc_4"])
    plan = study.delay_plan(entry)
    indices = [window["index"] for window in plan if window["label"]]
    for order in (1, -1):
        delays = {index: 300e-12 + order * number * 5e-12 for number, index in enumerate(indices)}
        figures, rows = study.edges(measured_for(plan, delays), plan, 1.2)
        for edge, key in (("rise", "tplh"), ("fall", "tphl")):
            assert figures[key] == pytest.approx(max(delays[row["window"]] for row in rows if row["edge"] == edge))


def test_unsettled_or_wrong_way_output_fails():
    entry = entry_of("tg_cc", [], ["swd_slicecc_4"])
    plan = study.delay_plan(entry)
    delays = {window["index"]: 300e-12 for window in plan if window["label"]}
    values = measured_for(plan, delays)
    values["settled6"] = 0.6
    with pytest.raises(DelayError, match="end of window 6"):
        study.edges(values, plan, 1.2)
    flipped = {key: (1.2 - value if key.startswith("settled") else value)
               for key, value in measured_for(plan, delays).items()}
    with pytest.raises(DelayError, match="wrong way"):
        study.edges(flipped, plan, 1.2)


def test_crossing_outside_its_window_fails():
    entry = entry_of("tg_cc", [], ["swd_slicecc_4"])
    plan = study.delay_plan(entry)
    delays = {window["index"]: 300e-12 for window in plan if window["label"]}
    delays[1] = study.WINDOW_S
    with pytest.raises(DelayError, match="window 1"):
        study.edges(measured_for(plan, delays), plan, 1.2)


def test_missing_measurement_fails():
    entry = entry_of("tg_cc", [], ["swd_slicecc_4"])
    plan = study.delay_plan(entry)
    values = measured_for(plan, {window["index"]: 300e-12 for window in plan if window["label"]})
    del values["z7"]
    with pytest.raises(DelayError, match="no z7"):
        study.edges(values, plan, 1.2)


class Printed:
    def __init__(self, text=None, error=None):
        self.text, self.error = text, error

    def run(self, files, deck):
        if self.error:
            raise runner.RunError(self.error)
        return self.text


def test_output_that_never_crosses_fails():
    failed = "worker0/delay.sp: Error: measure  z4  when(WHEN) : out of interval"
    with pytest.raises(DelayError, match=r"does not reach its levels \(z4\)"):
        study.measure({}, Printed(error=failed), study.DELAY_DECK, ["z4"])


def test_missing_netlists_fail(tmp_path):
    built = drivers.make("aoi_cc", [], ["swd_slicecc_4"])
    with pytest.raises(DelayError, match="swd_inv_1.spice is missing"):
        study.prepare(built, extracted=tmp_path)
    (tmp_path / "swd_inv_1.spice").write_text(INVERTER)
    with pytest.raises(DelayError, match=f"{built.name}.spice is missing"):
        study.prepare(built, extracted=tmp_path)
    kit = drivers.make("kit", [], ["sg13g2_ebufn_8"])
    with pytest.raises(DelayError, match="sg13g2_mux2_1.spice is missing"):
        study.prepare(kit, extracted=tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt swd_drv_aoi_cc4x1 A0 A1 S Z VDD VSS\n.ends\n")
    with pytest.raises(DelayError, match="gives swd_drv_aoi_cc4x1 the ports"):
        study.prepare(drivers.make("aoi_cc", [], ["swd_slicecc_4"]), extracted=tmp_path, netlist=netlist)


# Supply energy: a square current pulse of known charge
def test_supply_energy_is_the_charge_times_vdd():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where((time > 2e-9) & (time < 4e-9), -1e-3, 0.0)
    assert study.supply_energy(time, current, 1.2, 0, 10e-9) == pytest.approx(1.2 * 2e-12, rel=0.01)
    assert study.supply_energy(time, current, 1.2, 3e-9, 10e-9) == pytest.approx(1.2 * 1e-12, rel=0.01)
    with pytest.raises(DelayError, match="fewer than three points"):
        study.supply_energy(time, current, 1.2, 5e-9, 5.001e-9)


# Table and command
def test_table_lists_each_driver():
    built = drivers.make("tg_sg", ["3 x swd_inv_1"], ["swd_slicesg_4"])
    row = {"name": built.name, "pair": built.pair, "tapers": built.tapers, "slices": built.slices,
           "bench_sense": "inverting", "area": 97.98, "corner": "tt", "load": 300e-15, "tphl": 345.7e-12,
           "tplh": 349.8e-12, "max": 349.8e-12, "tf": 151.6e-12, "tr": 178.1e-12}
    lines = study.table([row]).splitlines()
    assert lines[1].split() == [built.name, "3", "x", "swd_inv_1", "1", "x", "swd_slicesg_4", "inverting",
                                "97.98", "345.7", "349.8", "349.8", "151.6", "178.1"]


def test_unknown_driver_is_refused(capsys):
    assert main(["driver-delay", "nokit_drv"]) == 1
    assert "nokit_drv" in capsys.readouterr().err


def test_unknown_corner_is_refused(capsys):
    assert main(["driver-delay", DRAWN[0], "--corner", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err


def test_a_drawn_driver_without_its_lef_is_refused(tmp_path):
    built = drivers.make("tg_cc", [], ["swd_slicecc_4", "swd_slicecc_1"])
    with pytest.raises(DelayError, match="has no LEF"):
        study.bench_area(built, [tmp_path])


# The same driver by name and by its stages, one run each of about 8 s
def test_a_driver_by_its_stages_is_the_driver_by_name(capsys):
    built = drivers.find(DRAWN[0])
    assert main(["driver-delay", built.name, "--jobs", "1"]) == 0
    by_name = capsys.readouterr().out
    stages = [f"--taper={stage.count} x {stage.cell}" for stage in built.tapers] + [f"--slice={cell}"
                                                                                    for cell in built.slices]
    assert main(["driver-delay", "--pair", built.pair, *stages, "--load", "300f", "--corner", "tt", "--jobs", "1"]) == 0
    by_stages = capsys.readouterr().out
    assert by_stages == by_name
    row = by_name.splitlines()[1].split()
    assert row[0] == built.name and float(row[-6]) == pytest.approx(drivers.driver_area(built), abs=0.01)


# One run of the kit baseline, about 3 s
def test_kit_baseline_runs(tmp_path):
    kit = drivers.make("kit", [], ["sg13g2_ebufn_8", "sg13g2_ebufn_8"])
    delays = study.driver_delay(kit, runs=tmp_path)
    assert set(delays) == {"tphl", "tplh", "tr", "tf"}
    for key in ("tphl", "tplh"):
        assert 150e-12 < delays[key] < 700e-12


# A second figure for the bench: the tt Liberty's tables along the path of the TG mux straight into one
# x4 clocked slice, each stage read at the next one's pin capacitance with the slew of the stage
# before, beside the bench on the same cells joined by ideal wires; a factor of 2 or swapped edges fails.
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
    built = drivers.make("tg_cc", [], ["swd_slicecc_4"])
    assert drivers.record(built, area=0.0)["bench_sense"] == "non-inverting"
    delays = study.driver_delay(built, runs=tmp_path, drawn=False)
    # the bench input rising makes Z rise: swd_inv_1 falls, the mux rises, the slice follows
    rising = liberty_path([("swd_inv_1", "A", "Y", "fall"), ("swd_mux2tg_1", "A0", "Y", "rise"),
                           ("swd_slicecc_4", "A", "Z", "rise")], 0.3, 0.05) * 1e-9
    falling = liberty_path([("swd_inv_1", "A", "Y", "rise"), ("swd_mux2tg_1", "A0", "Y", "fall"),
                            ("swd_slicecc_4", "A", "Z", "fall")], 0.3, 0.05) * 1e-9
    print(f"\n{built.name}: bench tPLH {delays['tplh'] * 1e12:.1f} ps, tPHL {delays['tphl'] * 1e12:.1f} ps; "
          f"Liberty {rising * 1e12:.1f} and {falling * 1e12:.1f} ps")
    assert delays["tplh"] == pytest.approx(rising, rel=0.10)
    assert delays["tphl"] == pytest.approx(falling, rel=0.10)
    assert (delays["tplh"] > delays["tphl"]) == (rising > falling)
