import re
import subprocess
import tomllib

import klayout.db as db
import pytest
import yaml

from swidri import cases, driver, sweep
from swidri.driver import DriverError
from swidri.cli import main
from swidri.kit import ROOT

LIBERTY_TT = ROOT / "lib" / "typ_1p20V_25C" / "swidri_typ_1p20V_25C.lib"
ROW_HEIGHT = 3.78


def lef_width(cell):
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", (ROOT / "lef" / f"{cell}.lef").read_text())
    return float(size[1])


# The committed drivers
DRAWN = [name for name, built in driver.read_drivers().items() if not built.kit]
KIT = next(name for name, built in driver.read_drivers().items() if built.kit)
TG_CC = driver.make("tg_cc", [], ["swd_slicecc_4"])


def config_cells(name):
    return {cell["name"]: cell["ports"].split()
            for cell in tomllib.loads((ROOT / "signoff" / name).read_text()).get("cell", [])}


def test_committed_drivers_read():
    drivers = driver.read_drivers()
    assert sorted(d.pair for d in drivers.values()) == sorted(["tg_cc", "tg_sg", "aoi_cc", "aoi_sg", "kit"])


# cells/drivers.yaml is the one list: the Makefile reads it, and each drawn driver must stand in
# signoff/blocks.toml with its ports and have its committed views
def test_makefile_drivers_follow_the_file():
    printed = subprocess.run(["make", "-n", "-p", "-C", str(ROOT), "--no-print-directory", "venv"],
                             capture_output=True, text=True).stdout
    drawn = re.search(r"^DRIVERS := (.*)$", printed, re.M)[1].split()
    assert drawn == [name for name, d in driver.read_drivers().items() if not d.kit]


# A name that neither configuration lists has no extraction rule, rather than the library's
def test_an_unlisted_driver_has_no_extraction_rule():
    run = subprocess.run(["make", "-n", "-C", str(ROOT), "--no-print-directory", "build/extracted/swd_drv_tg_cc9x9.spice"],
                         capture_output=True, text=True)
    assert run.returncode != 0 and "No rule to make target" in run.stderr
    listed = subprocess.run(["make", "-n", "-C", str(ROOT), "--no-print-directory", "-W", f"cells/{DRAWN[0]}.cdl",
                             f"build/extracted/{DRAWN[0]}.spice"], capture_output=True, text=True)
    assert f"signoff extract signoff/blocks.toml {DRAWN[0]}" in listed.stdout


@pytest.mark.parametrize("name", [name for name, d in driver.read_drivers().items() if not d.kit])
def test_each_drawn_driver_is_a_block_with_its_views(name):
    built = driver.find(name)
    blocks = config_cells("blocks.toml")
    assert name in blocks, f"{name} of cells/drivers.yaml is missing from signoff/blocks.toml"
    assert blocks[name] == built.ports, f"{name} has other ports in signoff/blocks.toml"
    assert name not in config_cells("swidri.toml"), f"{name} is a block, not a cell of signoff/swidri.toml"
    for view in (f"cells/{name}.cdl", f"lef/{name}.lef", f"verilog/{name}.v"):
        assert (ROOT / view).is_file(), f"{name} has no committed {view} (make views)"


# The library keeps every committed view it compared before the blocks moved out (DR30)
def test_library_keeps_every_rebuilt_view():
    rebuilt = tomllib.loads((ROOT / "signoff" / "swidri.toml").read_text())["rebuilt"]
    assert sorted(entry["committed"] for entry in rebuilt) == sorted([
        "lef/*.lef", "lib/*/*.lib", "cells/swd_drv_*.cdl", "verilog/*.v", "benches/params/sg13g2_tt.yaml",
        "benches/efforts/sg13g2_tt.yaml"])


def test_every_driver_of_the_blocks_is_in_the_file():
    known = driver.read_drivers()
    listed = [name for name in config_cells("blocks.toml") if name.startswith(("swd_drv_", "kit_drv_"))]
    assert [name for name in listed if name not in known] == []


@pytest.mark.parametrize("name", DRAWN)
def test_area_is_the_members_widths_times_the_row(name):
    built = driver.find(name)
    widths = sum(lef_width(cell) for cell in driver.members(built))
    assert driver.driver_area(built) == pytest.approx(widths * ROW_HEIGHT, abs=1e-6)
    assert driver.record(built)["area_um2"] == pytest.approx(widths * ROW_HEIGHT, abs=1e-6)


def test_kit_baseline_area_is_the_sum_of_its_cells():
    built = driver.make("kit", [], ["sg13g2_ebufn_8", "sg13g2_ebufn_8"])
    assert driver.driver_area(built) == pytest.approx(18.144 + 2 * 45.36)
    entry = driver.record(built)
    assert "best case" in entry["note"] and "no taps" in entry["note"]


# Each driver of cells/drivers.yaml is its pair's ranking point: the least area among the drawn sweep
# points that meet the target, and for the kit among its netlist points
@pytest.mark.parametrize("pair", ["tg_cc", "tg_sg", "aoi_cc", "aoi_sg", "kit"])
def test_each_driver_is_its_pairs_ranking_point(pair):
    rows = sweep.read_rows(sweep.DRAWN_ROWS if pair != "kit" else sweep.ROWS)
    ranked = sweep.rank([row for row in rows.values() if row["pair"] == pair], driver.delay_target() * 1e12)
    chosen = [name for name, built in driver.read_drivers().items() if built.pair == pair]
    assert ranked["pairs"], f"no drawn point of {pair} meets the target"
    assert chosen == [ranked["pairs"][pair]["name"]]


def test_engine_with_a_target_takes_the_least_area():
    engine = cases.engine()
    fastest = driver.size("tg_sg", 4, 300e-15, engine, LIBERTY_TT)
    least = driver.size("tg_sg", 4, 300e-15, engine, LIBERTY_TT, 350e-12)
    assert least.area < fastest.area
    assert least.predicted <= 350e-12
    assert fastest.count == round(fastest.exact_slices)
    # a target that nothing meets gives the fastest
    assert driver.size("tg_sg", 4, 300e-15, engine, LIBERTY_TT, 1e-12) == fastest


def test_delay_target_is_the_locked_row(tmp_path):
    assert driver.delay_target() == pytest.approx(350e-12)
    broken = tmp_path / "limits.toml"
    broken.write_text('[[spec]]\nname = "driver_delay"\nmax = 350\nunit = "ns"\n')
    with pytest.raises(DriverError, match="driver_delay"):
        driver.delay_target(broken)
    broken.write_text("[[spec\n")
    with pytest.raises(DriverError, match="cannot read"):
        driver.delay_target(broken)


# What the generator refuses
@pytest.mark.parametrize("pair, tapers, slices, message", [
    ("tg_xx", [], ["swd_slicecc_4"], "unknown pair"),
    ("tg_cc", [], [], "one or more slices"),
    ("tg_cc", [], "swd_slicecc_4", "one or more slices"),
    ("tg_cc", [], ["swd_slicesg_4"], "not a slice of the pair tg_cc"),
    ("aoi_sg", [], ["swd_slicesg_4", "swd_slicecc_1"], "not a slice of the pair aoi_sg"),
    ("tg_cc", [], ["sg13g2_ebufn_8"], "not a slice"),
    ("kit", [], ["swd_slicecc_4"], "not a slice of the pair kit"),
    ("tg_cc", ["swd_inv_4 m=2"], ["swd_slicecc_4"], "never m="),
    ("tg_cc", ["2 x swd_inv_4 m = 2"], ["swd_slicecc_4"], "never m="),
    ("tg_cc", [{"cell": "swd_inv_4", "m": 2}], ["swd_slicecc_4"], "never m="),
    ("tg_cc", ["0 x swd_inv_4"], ["swd_slicecc_4"], "whole number from 1"),
    ("tg_cc", ["sg13g2_inv_4"], ["swd_slicecc_4"], "is not one of"),
    ("kit", ["swd_inv_4"], ["sg13g2_ebufn_8"], "is not one of"),
    ("tg_cc", ["swd_inv_4 swd_inv_2"], ["swd_slicecc_4"], "COUNT x CELL"),
    ("tg_cc", "swd_inv_4", ["swd_slicecc_4"], "list of stages"),
])
def test_generator_refuses(pair, tapers, slices, message):
    with pytest.raises(DriverError, match=message):
        driver.make(pair, tapers, slices)


def test_a_name_holds_every_stage():
    built = driver.make("tg_cc", ["2 x swd_inv_4"], ["swd_slicecc_4", "swd_slicecc_4", "swd_slicecc_1"])
    assert built.name == "swd_drv_tg_inv4x2_cc4x2_1x1"
    assert built.tapers == (driver.Stage("swd_inv_4", 2),)
    assert built.enables == ["EN0", "EN1", "EN2"]
    with pytest.raises(DriverError, match="which is swd_drv_tg_cc4x1"):
        driver.make("tg_cc", [], ["swd_slicecc_4"], name="swd_drv_tg_cc4x2")
    kit = driver.make("kit", ["sg13g2_inv_2"], ["sg13g2_ebufn_8", "sg13g2_ebufn_4"])
    assert kit.name == "kit_drv_mux2_inv2x1_ebufn8x1_4x1"


def test_drivers_that_differ_only_in_their_tapers_differ_in_name():
    slices = ["swd_slicesg_4"]
    names = [driver.make("tg_sg", tapers, slices).name
             for tapers in ([], ["3 x swd_inv_1"], ["swd_inv_1", "2 x swd_inv_1"], ["2 x swd_inv_1", "swd_inv_1"],
                            ["3 x swd_inv_2"], ["swd_inv_2", "swd_inv_4"], ["swd_inv_4", "swd_inv_2"])]
    assert len(set(names)) == len(names)
    assert names[0] == "swd_drv_tg_sg4x1" and names[1] == "swd_drv_tg_inv1x3_sg4x1"


def test_a_name_held_by_a_committed_driver_of_other_stages_is_refused(tmp_path):
    built = driver.make("tg_sg", [], ["swd_slicesg_4"])
    (tmp_path / f"{built.name}.cdl").write_text(driver.cdl_text(driver.make("tg_sg", ["3 x swd_inv_1"],
                                                                             ["swd_slicesg_4"])))
    with pytest.raises(DriverError, match="a driver of other stages"):
        driver.check_name_is_free(built, tmp_path)
    driver.check_name_is_free(driver.make("tg_sg", ["3 x swd_inv_1"], ["swd_slicesg_4"]), tmp_path.parent)
    for name in DRAWN:
        driver.check_name_is_free(driver.find(name))


def test_a_duplicate_name_in_the_file_fails(tmp_path):
    path = tmp_path / "drivers.yaml"
    entry = "  pair: tg_cc\n  tapers: []\n  slices: [swd_slicecc_4]\n"
    path.write_text(f"swd_drv_tg_cc4x1:\n{entry}\nswd_drv_tg_cc4x1:\n{entry}")
    with pytest.raises(DriverError, match="duplicate key 'swd_drv_tg_cc4x1'"):
        driver.read_drivers(path)


@pytest.mark.parametrize("text, message", [
    ("swd_drv_tg_cc4x1: [1, 2]\n", "not a table"),
    ("swd_drv_tg_cc4x1: {pair: tg_cc, slices: [swd_slicecc_4], m: 2}\n", "unknown keys"),
    ("swd_drv_tg_cc4x1: {pair: tg_cc}\n", "one or more slices"),
    ("swd_drv_tg_cc4x1: [\n", "not valid YAML"),
])
def test_garbled_driver_file_fails(tmp_path, text, message):
    path = tmp_path / "drivers.yaml"
    path.write_text(text)
    with pytest.raises(DriverError, match=message):
        driver.read_drivers(path)


# Senses, from the cell tables
@pytest.mark.parametrize("tapers, own, bench", [
    ([], "inverting", "non-inverting"),
    (["swd_inv_4"], "non-inverting", "inverting"),
    (["swd_inv_2", "2 x swd_inv_8"], "inverting", "non-inverting"),
    (["swd_inv_1", "swd_inv_2", "swd_inv_4"], "non-inverting", "inverting"),
])
def test_sense_follows_the_cells_in_both_parities(tapers, own, bench):
    for pair in ("tg_sg", "aoi_cc"):
        entry = driver.record(driver.make(pair, tapers, ["swd_slicesg_4" if pair == "tg_sg" else "swd_slicecc_4"]), 0.0)
        assert (entry["own_sense"], entry["bench_sense"]) == (own, bench)
        assert entry["select_at_bench"] == {"A0": 1, "A1": 0}
        assert entry["enable_pins"] == ["EN0"] and entry["enable_active"] == 1


def test_kit_path_sense_is_not_the_parity_of_its_stages():
    # swd_inv_1, sg13g2_mux2_1, two inverters and an ebufn: six stages, and still inverting from the bench,
    # because the kit's mux does not invert
    built = driver.make("kit", ["sg13g2_inv_1", "sg13g2_inv_2"], ["sg13g2_ebufn_2"])
    entry = driver.record(built)
    assert entry["stages_from_bench"] == 6
    assert entry["bench_sense"] == "inverting" and entry["own_sense"] == "non-inverting"
    assert entry["enable_pins"] == ["TE_B0"] and entry["enable_active"] == 0
    assert driver.cell_sense("sg13g2_mux2_1", "A0", {"S": 0, "A1": 0}) == 1
    assert driver.cell_sense("swd_mux2tg_1", "A0", {"S": 0, "A1": 0}) == -1
    assert driver.cell_sense("sg13g2_ebufn_2", "A", {"TE_B": 0}) == 1


def test_cell_sense_refuses_what_it_cannot_judge():
    with pytest.raises(DriverError, match="does not name every input"):
        driver.cell_sense("swd_mux2tg_1", "A0", {"S": 0})
    with pytest.raises(DriverError, match="does not reach the output"):
        driver.cell_sense("swd_mux2tg_1", "A0", {"S": 1, "A1": 0})
    with pytest.raises(DriverError, match="not in the cell catalogue"):
        driver.cell_sense("swd_inv_3", "A", {})
    with pytest.raises(DriverError, match="has no cell"):
        driver.cell_sense("sg13g2_inv_3", "A", {})


# Views
@pytest.mark.parametrize("name", DRAWN)
def test_cdl_is_the_committed_one(name):
    built = driver.find(name)
    assert driver.cdl_text(built) == (ROOT / "cells" / f"{built.name}.cdl").read_text()


def test_cdl_follows_the_row():
    built = driver.make("tg_sg", ["3 x swd_inv_1"], ["swd_slicesg_4"])
    text = driver.cdl_text(built)
    cells = [line.split()[-1] for line in text.splitlines() if line.startswith("X")]
    assert cells == driver.members(built)
    assert "X3 mux_out data VDD VSS swd_inv_1" in text
    assert "data EN0 Z VDD VSS swd_slicesg_4" in text
    assert " m=" not in text


def test_cdl_of_a_missing_schematic_fails(tmp_path):
    with pytest.raises(DriverError, match="missing"):
        driver.cdl_text(TG_CC, folder=tmp_path)


def test_verilog_function_carries_the_sense():
    inverting = driver.catalogue_entry(driver.make("tg_cc", [], ["swd_slicecc_4", "swd_slicecc_4"]))
    assert inverting["function"]["Z"] == "!((A0 & !S) | (A1 & S))"
    assert inverting["three_state"]["Z"] == "!(EN0 | EN1)"
    following = driver.catalogue_entry(driver.make("tg_cc", ["swd_inv_4"], ["swd_slicecc_4"]))
    assert following["function"]["Z"] == "(A0 & !S) | (A1 & S)"
    kit = driver.catalogue_entry(driver.make("kit", [], ["sg13g2_ebufn_8", "sg13g2_ebufn_8"]))
    assert kit["three_state"]["Z"] == "!(!TE_B0 | !TE_B1)"


def test_kit_baseline_netlist_joins_the_extracted_kit_cells(tmp_path):
    for cell, ports in (("sg13g2_mux2_1", "X A0 A1 S VDD VSS"), ("sg13g2_ebufn_8", "Z A TE_B VDD VSS")):
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell} {ports}\n.ends\n")
    kit = driver.make("kit", [], ["sg13g2_ebufn_8", "sg13g2_ebufn_8"])
    text, files = driver.netlist(kit, tmp_path)
    assert sorted(files) == ["sg13g2_ebufn_8.spice", "sg13g2_mux2_1.spice"]
    assert ".subckt kit_drv_mux2_ebufn8x2 A0 A1 S TE_B0 TE_B1 Z VDD VSS" in text
    assert "X0 data A0 A1 S VDD VSS sg13g2_mux2_1" in text
    assert "XS0 Z data TE_B0 VDD VSS sg13g2_ebufn_8" in text
    assert "XS1 Z data TE_B1 VDD VSS sg13g2_ebufn_8" in text
    with pytest.raises(Exception, match="missing"):
        driver.netlist(kit, tmp_path / "none")


def test_drawn_driver_has_only_its_own_pins(tmp_path):
    built = driver.make("aoi_cc", ["swd_inv_2", "2 x swd_inv_4"], ["swd_slicecc_4", "swd_slicecc_1"])
    gds = tmp_path / f"{built.name}.gds"
    driver.write_views(built, gds=gds)
    layout = db.Layout()
    layout.read(str(gds))
    labels = set()
    for index in layout.layer_indexes():
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                labels.add(shape.text.string)
    assert labels == set(built.ports)
    width = layout.top_cell().dbbox().width()
    members = sum(lef_width(cell) for cell in driver.members(built))
    # the end caps close the wells inside the row
    assert width == pytest.approx(members, abs=1e-6)


def test_area_of_a_missing_or_garbled_lef_fails(tmp_path):
    built = TG_CC
    with pytest.raises(DriverError, match="missing"):
        driver.driver_area(built, lef_folder=tmp_path)
    (tmp_path / f"{built.name}.lef").write_text("MACRO swd_drv_tg_cc4x1\nEND swd_drv_tg_cc4x1\n")
    with pytest.raises(DriverError, match="no SIZE"):
        driver.driver_area(built, lef_folder=tmp_path)


# A failed call leaves no view behind
def test_a_record_without_a_lef_fails_before_drawing(tmp_path, capsys):
    gds, record = tmp_path / "new.gds", tmp_path / "new.json"
    assert main(["driver", "--pair", "tg_sg", "--slice", "swd_slicesg_4", "--gds", str(gds),
                 "--record", str(record)]) == 1
    assert "swd_drv_tg_sg4x1.lef is missing" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_a_failure_after_drawing_removes_every_view(tmp_path, monkeypatch):
    def drawn(jobs):
        for _, out in jobs:
            out.write_bytes(b"drawn")
        return {}

    def broken(*args, **kwargs):
        raise DriverError("LEF writer failed")

    monkeypatch.setattr(driver, "draw_many", drawn)
    monkeypatch.setattr(driver, "write_lef", broken)
    built = TG_CC
    views = {view: tmp_path / f"{built.name}.{view}" for view in ("gds", "cdl", "verilog", "lef", "record")}
    with pytest.raises(DriverError, match="LEF writer failed"):
        driver.write_views(built, views["gds"], views["cdl"], views["verilog"], views["lef"], views["record"])
    assert list(tmp_path.iterdir()) == []
