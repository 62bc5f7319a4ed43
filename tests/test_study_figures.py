"""Each kind of study figure that signoff does not simulate, set once beside a hand figure from the
Liberty or a second simulation, tightly enough that a factor of 2 or a swapped edge fails."""

import re

import numpy as np
import pytest

from swidri import analytic, params, runner, spice, study
from swidri import driver as drivers

# The TG mux straight into one x4 clocked slice, as its cells joined by ideal wires
BUILT = drivers.make("tg_cc", [], ["swd_slicecc_4"])
DRIVER = BUILT.name


@pytest.fixture(scope="module")
def setting(tmp_path_factory):
    condition = spice.corner("tt")
    bench = study.prepare(BUILT, drawn=False)
    setup = params.setup_text(condition, params.unit_inverter())
    folders = runner.WorkerFolders(tmp_path_factory.mktemp("figures"), 1)
    return condition, bench, setup, folders


def within(measured, hand, low, high):
    return low * hand <= measured <= high * hand


# Energy per bit: one PRBS7 run at 3 Gb/s, well below the rate found, against C V^2 at the pattern's
# activity plus the front end's internal energy (DR26). The band holds the measured figure and
# leaves out twice and half of it.
ENERGY_BAND = (0.7, 1.45)


def test_energy_per_bit_beside_the_hand_sum(setting):
    condition, bench, setup, folders = setting
    latency = study.latency_run(bench, setup, condition["vdd"], 1.2e9, folders)
    run = study.rate_run(bench, setup, condition["vdd"], 3e9, latency.mean, folders)
    hand = analytic.energy_hand(bench.driver, "tt").total
    print(f"\n{DRIVER}: {run.energy_per_bit * 1e15:.1f} fJ/bit simulated, {hand * 1e15:.1f} fJ/bit by hand")
    assert run.passed
    assert within(run.energy_per_bit, hand, *ENERGY_BAND)
    for wrong in (2 * run.energy_per_bit, 0.5 * run.energy_per_bit):
        assert not within(wrong, hand, *ENERGY_BAND)


# Leakage, off-state capacitance: the operating points and the ramp of the off-state benches
@pytest.fixture(scope="module")
def off(setting):
    condition, bench, setup, folders = setting
    return study.off_state(bench, setup, condition["vdd"], folders)


def test_leakage_beside_the_liberty(off, setting):
    # Z floats in the Liberty's leakage runs, as in idd_float; A0, A1 and S sit low in both
    hand = analytic.leakage_hand(setting[1].driver, "tt")[0].current
    print(f"\n{DRIVER}: {off['idd_float'] * 1e12:.0f} pA simulated, {hand * 1e12:.0f} pA from the Liberty")
    assert within(off["idd_float"], hand, 0.75, 1.33)


def test_held_output_moves_the_supply_current_the_right_way(off):
    # Z held low draws the PMOS leakage of the final stage out through Z's source, and Z held high
    # feeds the NMOS leakage, so the source's current changes sign between the two
    assert off["iz_z0"] < 0 < off["iz_z1"]
    assert off["idd_z0"] > off["idd_z1"]


def test_offstate_capacitance_beside_the_liberty(off, setting):
    hand = analytic.offstate_capacitance_hand(setting[1].driver, "tt")
    print(f"\n{DRIVER}: {off['c_off'] * 1e15:.2f} fF simulated, {hand * 1e15:.2f} fF from the Liberty")
    assert within(off["c_off"], hand, 0.8, 1.25)
    assert off["c_off_rise"] == pytest.approx(off["c_off_fall"], rel=0.05)


# One disabled slice against its final devices alone, as signoff extract writes them with their
# diffusion areas: the slice's Z held at VDD leaks through the final NMOS, and at 0 through the final PMOS
SLICE = "swd_slicesg_4"
DEVICE = "^(X\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(sg13_lv_[np]mos)\\s+(.*)$"


def final_devices(text):
    """The device lines of an extracted slice whose drain or source is Z, with every other terminal
    tied off: NMOS gates and sources to 0, PMOS gates and sources to vdd."""
    lines = {"nmos": [], "pmos": []}
    for match in re.finditer(DEVICE, text, re.M):
        name, drain, gate, source, bulk, model, rest = match.groups()
        if "Z" not in (drain, source):
            continue
        kind = model[-4:]
        rail = "0" if kind == "nmos" else "vdd"
        node = "z" + kind[0]
        lines[kind].append(f"{name}{kind[0]} {node if drain == 'Z' else rail} {rail} {node if source == 'Z' else rail} "
                           f"{rail} {model} {rest}")
    return lines


DEVICES_DECK = """* final devices of {cell} alone, off, VDD across each
.include setup.inc
.param vdd={vdd:g}
{lines}
vdd vdd 0 {{vdd}}
vzn zn 0 {{vdd}}
vzp zp 0 0
.control
op
let in_off = -i(vzn)
let ip_off = i(vzp)
echo "in_off = $&in_off"
echo "ip_off = $&ip_off"
.endc
.end
"""
SLICE_DECK = """* {cell} alone, disabled, Z held at 0 and at VDD
.include setup.inc
.include {cell}.spice
.param vdd={vdd:g}
{instance}
vdd vdd 0 {{vdd}}
va a 0 0
ven en 0 0
vz z 0 0
.option reltol=1e-6 abstol=1e-15
.control
op
let iz_low = i(vz)
echo "iz_low = $&iz_low"
alter vz dc = {vdd:g}
op
let iz_high = -i(vz)
echo "iz_high = $&iz_high"
.endc
.end
"""


def test_disabled_slice_beside_its_final_devices(tmp_path):
    condition = spice.corner("tt")
    vdd = condition["vdd"]
    ports, text = spice.read_extracted(SLICE)
    instance = spice.instance("x0", SLICE, ports, {"A": "a", "EN": "en", "Z": "z", "VDD": "vdd", "VSS": "0"})
    devices = final_devices(text)
    assert len(devices["nmos"]) == 8 and len(devices["pmos"]) == 8
    setup = params.setup_text(condition, params.unit_inverter())
    folders = runner.WorkerFolders(tmp_path, 1)
    held = runner.measurements(folders.run(
        {"setup.inc": setup, f"{SLICE}.spice": text,
         "slice.sp": SLICE_DECK.format(cell=SLICE, vdd=vdd, instance=instance)}, "slice.sp"), ["iz_low", "iz_high"])
    alone = runner.measurements(folders.run(
        {"setup.inc": setup,
         "devices.sp": DEVICES_DECK.format(cell=SLICE, vdd=vdd, lines="\n".join(devices["nmos"] + devices["pmos"]))},
        "devices.sp"), ["in_off", "ip_off"])
    print(f"\n{SLICE}: Z high {held['iz_high'] * 1e12:.1f} pA, NMOS alone {alone['in_off'] * 1e12:.1f} pA; "
          f"Z low {held['iz_low'] * 1e12:.1f} pA, PMOS alone {alone['ip_off'] * 1e12:.1f} pA")
    assert within(held["iz_high"], alone["in_off"], 0.75, 1.33)
    assert within(held["iz_low"], alone["ip_off"], 0.75, 1.33)


# tr and tf against the slices' transition tables at 300 fF
def test_output_edges_beside_the_liberty(tmp_path):
    delays = study.driver_delay(BUILT, runs=tmp_path, drawn=False)
    hand = analytic.transition_hand(BUILT, "tt")
    print(f"\n{DRIVER}: tr {delays['tr'] * 1e12:.1f} / tf {delays['tf'] * 1e12:.1f} ps simulated, "
          f"{hand.rise * 1e12:.1f} / {hand.fall * 1e12:.1f} ps from the Liberty")
    assert delays["tr"] == pytest.approx(hand.rise, rel=0.15)
    assert delays["tf"] == pytest.approx(hand.fall, rel=0.15)
    assert (delays["tr"] > delays["tf"]) == (hand.rise > hand.fall)


# The judge on a real run: an isolated bit's window is the latency-shifted one, and the same run
# judged without the latency fails bits
def test_judge_needs_the_latency_on_a_real_run(setting):
    condition, bench, setup, folders = setting
    latency = study.latency_run(bench, setup, condition["vdd"], 1.2e9, folders)
    assert 200e-12 < latency.mean < 1e-9
    assert latency.rising != latency.falling
    files = study.prbs_files(bench, setup, study.prbs.prbs7(), 1 / 3e9,
                             study.PATTERN_START_S + 128 / 3e9 + latency.mean)
    time, waves = study.prbs_waves(files, folders, "judge check")
    bits = study.prbs.prbs7()
    sense = study.inverting(bench.entry)
    late = study.prbs.judge(time, waves["v(z)"], bits, 1 / 3e9, latency.mean, condition["vdd"], sense)
    early = study.prbs.judge(time, waves["v(z)"], bits, 1 / 3e9, 0.0, condition["vdd"], sense)
    assert late.passed and not early.passed
    assert np.min(late.margins) > 0
