import re
import subprocess

import pytest

from swidri import runner, spice
from swidri.kit import ROOT
from swidri.spice import SpiceError

INVERTER = ".subckt swd_inv_1 A Y VDD VSS\n.ends\n"


def kit_root():
    return runner.kit()[1]


# Corners
def test_corner_from_the_locked_limits():
    assert spice.corner("tt") == {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25.0, "res": "typ", "cap": "typ",
                                  "hbt": "typ", "library": "typ_1p20V_25C"}
    assert spice.corner("ss")["library"] == "slow_1p08V_125C"
    assert spice.corner("ss")["hbt"] == "wcs"


def test_unknown_corner_fails():
    with pytest.raises(SpiceError, match="has no corner nokit"):
        spice.corner("nokit")


@pytest.mark.parametrize("text, message", [
    ("[[corner]\nname = tt\n", "cannot read"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\n', "corner tt is incomplete"),
    ('[[corner]]\nname = "tt"\nprocess = "nokit"\nvdd = 1.2\ntemp = 25\n', "unknown process 'nokit'"),
])
def test_garbled_limits_fail(tmp_path, text, message):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(SpiceError, match=message):
        spice.corner("tt", limits)


# Model lines
def test_model_sections_follow_the_locked_corner():
    lines = spice.model_lines(spice.corner("ss"), kit_root())
    assert "cornerMOSlv.lib mos_ss" in lines and "cornerHBT.lib hbt_wcs" in lines and "cornerRES.lib res_typ" in lines
    assert len(lines.splitlines()) == 6


def test_section_the_kit_lacks_fails():
    with pytest.raises(SpiceError, match="no section hbt_nokit"):
        spice.model_lines(dict(spice.corner("tt"), hbt="nokit"), kit_root())


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="cornerMOSlv.lib is missing"):
        spice.model_lines(spice.corner("tt"), tmp_path)


# Subcircuit ports
def test_ports_of_an_extracted_netlist_and_of_a_cdl(tmp_path):
    extracted = tmp_path / "swd_inv_1.spice"
    extracted.write_text("* extracted\n.subckt swd_inv_1 A Y VDD VSS\nXM0 Y A VSS VSS sg13_lv_nmos\n.ends\n")
    assert spice.read_subckt(extracted, "swd_inv_1") == (["A", "Y", "VDD", "VSS"], extracted.read_text())
    cdl = tmp_path / "swd_inv_1.cdl"
    cdl.write_text(".SUBCKT swd_mux2tg_1 A0 A1 S Y VDD VSS\n.ENDS\n.SUBCKT swd_inv_1 A Y\n+ VDD VSS\n.ENDS\n")
    assert spice.read_subckt(cdl, "swd_inv_1")[0] == ["A", "Y", "VDD", "VSS"]
    assert spice.read_extracted("swd_inv_1", tmp_path)[0] == ["A", "Y", "VDD", "VSS"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SpiceError, match="swd_inv_2.spice is missing; run signoff extract for swd_inv_2"):
        spice.read_extracted("swd_inv_2", tmp_path)
    with pytest.raises(SpiceError, match="swd_inv_2.cdl is missing"):
        spice.read_subckt(tmp_path / "swd_inv_2.cdl", "swd_inv_2")


def test_netlist_without_its_subcircuit_fails(tmp_path):
    (tmp_path / "swd_inv_2.spice").write_text(".subckt swd_inv_4 A Y VDD VSS\n.ends\n")
    with pytest.raises(SpiceError, match="no subcircuit swd_inv_2"):
        spice.read_extracted("swd_inv_2", tmp_path)


@pytest.mark.parametrize("text, message", [
    (".subckt swd_inv_1\n.ends\n", "names no port"),
    (".subckt swd_inv_1 A Y VDD VSS w=1u\n.ends\n", re.escape("holds w=1u")),
    (".subckt swd_inv_1 A Y VDD VDD\n.ends\n", "names a port twice"),
    (".subckt swd_inv_1 A Y VDD VSS\n.ends\n.subckt swd_inv_1 A Y VDD VSS\n.ends\n", "defines swd_inv_1 2 times"),
])
def test_garbled_subckt_line_fails(tmp_path, text, message):
    (tmp_path / "swd_inv_1.spice").write_text(text)
    with pytest.raises(SpiceError, match=message):
        spice.read_extracted("swd_inv_1", tmp_path)


# Instance lines
def test_instance_by_port_name():
    assert spice.instance("X1", "swd_inv_1", ["Y", "A", "VSS", "VDD"],
                          {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "0"}) == "X1 y a 0 vdd swd_inv_1"


def test_instance_with_a_port_missing_fails():
    with pytest.raises(SpiceError, match="no net is given for VSS"):
        spice.instance("X1", "swd_inv_1", ["A", "Y", "VDD", "VSS"], {"A": "a", "Y": "y", "VDD": "vdd"})


def test_instance_with_a_port_too_many_fails():
    with pytest.raises(SpiceError, match="it has no port EN"):
        spice.instance("X1", "swd_inv_1", ["A", "Y", "VDD", "VSS"],
                       {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "0", "EN": "vdd"})


# Ramp
def test_ramp_is_the_slew_over_the_sixty_percent_between_its_thresholds():
    assert spice.ramp_s(0.06) == pytest.approx(0.1e-9)


# Every rule whose output a deck helper shapes names spice.py and lef.py, so an edit there rebuilds
# it in the work tree and in every fault copy (DR31)
SHAPED = ["build/lib/typ_1p20V_25C/swidri_typ_1p20V_25C.lib", "build/lib/slow_1p08V_125C/swidri_slow_1p08V_125C.lib",
          "build/params/sg13g2_tt.yaml", "build/efforts/sg13g2_tt.yaml", "build/sizing/cases.txt",
          "build/cdl/swd_drv_%.cdl"]


def test_rules_shaped_by_the_deck_helpers_depend_on_them():
    printed = subprocess.run(["make", "-n", "-p", "-C", str(ROOT), "--no-print-directory", "venv"],
                             capture_output=True, text=True).stdout
    rules = {}
    for line in printed.splitlines():
        target, colon, prerequisites = line.partition(": ")
        if colon and target in SHAPED:
            rules.setdefault(target, set()).update(prerequisites.split())
    assert sorted(rules) == sorted(SHAPED)
    for target, prerequisites in rules.items():
        missing = {"src/swidri/spice.py", "src/swidri/lef.py"} - prerequisites
        assert not missing, f"{target} does not depend on {' '.join(sorted(missing))}"
