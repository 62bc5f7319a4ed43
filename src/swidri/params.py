"""IHP SG13G2 parameters of the sizing engine, measured with ngspice.

tau, p_inv and the unit input capacitance are fitted twice: on swd_inv_1 as signoff extract writes it
(pre_layout=0 devices and the drawn wiring), which the engine uses, and on sg13_lv devices sized like
it (the kit's pre_layout=1 estimates), which stays as the second figure. C_p and J_D,n are measured
on the devices alone, as the sizing paper defines them."""

import math
import re
from pathlib import Path

import numpy as np
import yaml

from . import runner, spice
from .kit import ROOT, KitError, load_yaml
from .layout import CELLS
from .sizing import Process

BENCHES = ROOT / "benches" / "params"
DATA = BENCHES / "sg13g2_tt.yaml"
EXTRACTED = ROOT / "build" / "extracted" / "swd_inv_1.spice"
UNIT_CELL = "swd_inv_1"
MODELS = "libs.tech/ngspice/models"

KEYS = ("tau_ps", "p_inv", "c_p_ff_per_um", "j_dn_ma_per_um", "c_g_ff_per_um", "slope")
# The set that gives each engine parameter
ENGINE_FROM = {
    "tau_ps": "extracted",
    "p_inv": "extracted",
    "c_g_ff_per_um": "extracted",
    "slope": "extracted",
    "c_p_ff_per_um": "devices",
    "j_dn_ma_per_um": "devices",
}
SET_KEYS = {
    "extracted": ("tau_ps", "p_inv", "c_in_unit_ff", "c_g_ff_per_um", "slope"),
    "devices": ("tau_ps", "p_inv", "c_in_unit_ff", "c_g_ff_per_um", "slope", "c_p_ff_per_um", "j_dn_ma_per_um"),
}
FANOUTS = (1, 2, 3, 4, 5, 6)
SLOPE_OWN = (4, 2)
RING_STAGES = 9
RING_PERIODS = 5
AC_POINTS = 13
DISCHARGE_CAP = 1e-12
DISCHARGE_FROM, DISCHARGE_TO = 0.995, 0.945
EPSILON_0 = 8.8541878128e-12

DECKS = {
    "fanout": [f"{edge}{h}" for h in FANOUTS for edge in ("fall", "rise")],
    "ring": ["periods1", "periods4"],
    "gate_charge": ["qrise", "qfall"],
    "drain_charge": ["qrise", "qfall"],
    "drain_ac": [f"cap{k}" for k in range(AC_POINTS)],
    "drain_current": ["idc", "tdrop"],
    "slope": [f"own{own}_{edge}{h}" for own in SLOPE_OWN for h in FANOUTS for edge in ("first", "second")],
}
# The decks that each set runs; the drain decks hold bare devices
SET_DECKS = {
    "extracted": ("fanout", "ring", "gate_charge", "slope"),
    "devices": tuple(DECKS),
}

# How far each parameter may lie from its second measure
CHECK_LIMITS = {
    "extracted_fo1_ring": 0.10,
    "extracted_fo4_ring": 0.10,
    "devices_fo1_ring": 0.10,
    "devices_fo4_ring": 0.10,
    "c_p_small_signal": 0.05,
    "j_dn_discharge": 0.05,
    "c_g_oxide": 0.25,
    "extracted_slope_fanout2": 0.20,
    "devices_slope_fanout2": 0.20,
}

# Extracted over device value: the range each ratio must fall in. The kit's pre_layout=1 estimates
# stand for more gate-side fringe and overlap capacitance than swd_inv_1 draws, while the drawn output
# wiring adds to the cell's own load: the extracted cell has the smaller tau and unit C_in and the
# larger p_inv. A ratio on the other side of 1 is a swapped set; one near 0.5 or 2 a lost factor.
RATIO_LIMITS = {
    "tau_ps": (0.75, 0.95),
    "p_inv": (1.10, 1.45),
    "c_in_unit_ff": (0.75, 0.95),
}


class ParamsError(Exception):
    pass


def unit_inverter(cells_file=CELLS):
    """Device sizes of swd_inv_1 in um."""
    try:
        entry = load_yaml(cells_file).get("swd_inv_1")
    except KitError as error:
        raise ParamsError(str(error)) from None
    if not isinstance(entry, dict):
        raise ParamsError(f"{cells_file} has no swd_inv_1")
    unit = {}
    for key in ("wn", "wp", "l"):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise ParamsError(f"{cells_file}: swd_inv_1 {key} is not a positive number")
        unit[key] = float(value)
    return unit


def setup_text(condition, unit):
    try:
        models = spice.model_lines(condition, runner.kit()[1])
    except runner.RunError as error:
        raise ParamsError(str(error)) from None
    return "\n".join([
        "* Written by swidri.params for one run",
        models,
        f".param vdd={condition['vdd']:g} wn={unit['wn']:g}u wp={unit['wp']:g}u l={unit['l']:g}u",
        f".temp {condition['temp']:g}",
        "",
    ])


def unit_text(set_name, netlist=EXTRACTED):
    """unit.sp of one set: the unit inverter unit_inv (a y vdd vss), and the files it includes."""
    if set_name == "devices":
        return (BENCHES / "unit_devices.sp").read_text(), {}
    if set_name != "extracted":
        raise ParamsError(f"no parameter set {set_name!r}")
    nets = {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "vss"}
    try:
        ports, text = spice.read_subckt(netlist, UNIT_CELL)
        cell_line = spice.instance("Xcell", UNIT_CELL, ports, nets)
    except spice.SpiceError as error:
        raise ParamsError(str(error)) from None
    unit = "\n".join([
        f"* Written by swidri.params for one run: unit_inv is {UNIT_CELL} as signoff extract writes it",
        f".include {UNIT_CELL}.spice",
        "",
        ".subckt unit_inv a y vdd vss",
        cell_line,
        ".ends",
        "",
    ])
    return unit, {f"{UNIT_CELL}.spice": text}


def run_benches(condition, unit, runs=runner.RUNS / "params", parallel=None, netlist=EXTRACTED):
    """Every deck of each set in its own folder; measurements by set and deck."""
    shared = {"setup.inc": setup_text(condition, unit), "loads.sp": (BENCHES / "loads.sp").read_text()}
    units = {name: unit_text(name, netlist) for name in SET_DECKS}

    def job(set_name, deck):
        def run():
            text, included = units[set_name]
            files = dict(shared, **included, **{"unit.sp": text, f"{deck}.sp": (BENCHES / f"{deck}.sp").read_text()})
            folder = runner.prepare(f"{condition['name']}_{set_name}_{deck}", files, runs)
            return runner.measurements(runner.run_deck(folder, f"{deck}.sp"), DECKS[deck])
        return run

    jobs = [(f"{set_name}/{deck}", job(set_name, deck)) for set_name, decks in SET_DECKS.items() for deck in decks]
    results = runner.run_all(jobs, parallel)
    measured = {set_name: {} for set_name in SET_DECKS}
    for name, value in results.items():
        set_name, deck = name.split("/")
        measured[set_name][deck] = value
    return measured


def fit_line(xs, ys):
    """Least-squares slope and intercept."""
    xs, ys = np.asarray(xs, float), np.asarray(ys, float)
    if xs.shape != ys.shape or len(set(xs.tolist())) < 2:
        raise ParamsError("a line needs at least two distinct points")
    if not (np.all(np.isfinite(xs)) and np.all(np.isfinite(ys))):
        raise ParamsError("a point of the line is not a number")
    slope, intercept = np.polyfit(xs, ys, 1)
    return float(slope), float(intercept)


def tau_and_p_inv(fanouts, delays):
    """d = tau (h + p_inv), fitted over the fanouts."""
    if any(d <= 0 for d in delays):
        raise ParamsError(f"a delay is not positive: {delays}")
    slope, intercept = fit_line(fanouts, delays)
    if slope <= 0:
        raise ParamsError(f"delay does not grow with fanout (slope {slope:.3g})")
    return slope, intercept / slope


def swing_charge(measured, swing):
    """Mean capacitance over the rising and falling swing, from integrated source current."""
    rise, fall = -measured["qrise"], measured["qfall"]
    if rise <= 0 or fall <= 0:
        raise ParamsError(f"charge has the wrong sign (rise {rise:.3g}, fall {fall:.3g})")
    return (rise + fall) / 2 / swing


def small_signal_mean(capacitances, swing):
    """Mean of C(V) over equal steps from 0 to the swing, by the trapezoid rule."""
    caps = np.asarray(capacitances, float)
    if len(caps) < 2 or np.any(caps <= 0):
        raise ParamsError(f"small-signal capacitances must be positive, got {capacitances}")
    volts = np.linspace(0, swing, len(caps))
    return float(np.trapezoid(caps, volts) / swing)


def oxide_capacitance_per_length(kit_root, process, unit):
    """eps_ox / t_ox L of sg13_lv, width-weighted over the NMOS and PMOS of the unit inverter."""
    models = Path(kit_root) / MODELS
    try:
        parameters = (models / "sg13g2_moslv_parm.lib").read_text()
        corners = (models / "cornerMOSlv.lib").read_text()
    except OSError as error:
        raise ParamsError(f"cannot read the kit's MOS models: {error}") from None
    section = re.search(rf"^\.LIB mos_{process}\s*$(.*?)^\.ENDL", corners, re.M | re.S | re.I)
    if not section:
        raise ParamsError(f"cornerMOSlv.lib has no section mos_{process}")

    per_length = {}
    for kind in ("nmos", "pmos"):
        block = re.search(rf"^\.model sg13g2_lv_{kind}_psp\s(.*?)(?=^\.model|\Z)", parameters, re.M | re.S)
        if not block:
            raise ParamsError(f"no model sg13g2_lv_{kind}_psp in the kit")
        tox = re.search(r"\btoxo\s*=\s*'?([0-9.eE+-]+)", block[1])
        eps = re.search(r"\bepsroxo\s*=\s*'?([0-9.eE+-]+)", block[1])
        scale = re.search(rf"sg13g2_lv_{kind}_toxo\s*=\s*([0-9.eE+-]+)", section[1])
        if not (tox and eps and scale):
            raise ParamsError(f"toxo or epsroxo of sg13g2_lv_{kind}_psp not found")
        per_length[kind] = EPSILON_0 * float(eps[1]) / (float(tox[1]) * float(scale[1])) * unit["l"] * 1e-6
    total = unit["wn"] * per_length["nmos"] + unit["wp"] * per_length["pmos"]
    return total / (unit["wn"] + unit["wp"])


def check(name, value, reference, how):
    limit = CHECK_LIMITS[name]
    if not (math.isfinite(value) and math.isfinite(reference)) or value <= 0 or reference <= 0:
        raise ParamsError(f"{name}: {value} against {reference} cannot be compared")
    ratio = value / reference
    return {"name": name, "how": how, "value": value, "reference": reference, "ratio": ratio,
            "limit": limit, "passed": abs(ratio - 1) <= limit}


def fit_set(set_name, measured, unit, condition):
    """tau, p_inv and the unit input capacitance of one set, with its two ring checks."""
    fanout = measured["fanout"]
    delays = [(fanout[f"fall{h}"] + fanout[f"rise{h}"]) / 2 for h in FANOUTS]
    tau, p_inv = tau_and_p_inv(FANOUTS, delays)
    if p_inv < 0:
        raise ParamsError(f"{set_name}: the fit gives a negative p_inv ({p_inv:.3g})")
    c_in = swing_charge(measured["gate_charge"], condition["vdd"])
    stage_periods = 2 * RING_STAGES * RING_PERIODS
    ring = {h: measured["ring"][f"periods{h}"] / stage_periods for h in (1, 4)}
    values = {
        "tau_ps": tau * 1e12,
        "p_inv": p_inv,
        "c_in_unit_ff": c_in * 1e15,
        "c_g_ff_per_um": c_in / ((unit["wn"] + unit["wp"]) * 1e-6) * 1e9,
        "fanout_delay_ps": {h: d * 1e12 for h, d in zip(FANOUTS, delays)},
    }
    checks = [
        check(f"{set_name}_fo1_ring", tau * (1 + p_inv), ring[1], "tau (1 + p_inv) against a 9-stage FO1 ring"),
        check(f"{set_name}_fo4_ring", tau * (4 + p_inv), ring[4], "tau (4 + p_inv) against a 9-stage FO4 ring"),
    ]
    if "slope" in measured:
        slopes = {own: slope_factor(measured["slope"], own, tau) for own in SLOPE_OWN}
        values["slope"] = slopes[SLOPE_OWN[0]]
        checks.append(check(f"{set_name}_slope_fanout2", slopes[2], slopes[4],
                            "slope factor of a fanout-2 stage against that of a fanout-4 stage"))
    return values, checks


def slope_factor(measured, own, tau):
    """s of d = tau (h + p_inv + s (P - h)): how much of the driving stage's effort P reaches a stage
    of fanout h through its input edge, fitted over P."""
    delays = [(measured[f"own{own}_first{h}"] + measured[f"own{own}_second{h}"]) / 2 for h in FANOUTS]
    if any(d <= 0 for d in delays):
        raise ParamsError(f"a delay of the slope deck is not positive: {delays}")
    slope, _ = fit_line(FANOUTS, delays)
    if slope <= 0:
        raise ParamsError(f"the delay does not grow with the driving stage's fanout (slope {slope:.3g})")
    return slope / tau


def ratio(key, sets):
    """Extracted over device value of one parameter, against its range."""
    low, high = RATIO_LIMITS[key]
    extracted, devices = sets["extracted"][key], sets["devices"][key]
    if not (math.isfinite(extracted) and math.isfinite(devices)) or devices <= 0 or extracted < 0:
        raise ParamsError(f"{key}: extracted {extracted} over devices {devices} cannot be compared")
    value = extracted / devices
    return {"name": key, "how": "extracted over devices", "ratio": value, "low": low, "high": high,
            "passed": low <= value <= high}


def extract(measured, unit, condition, kit_root):
    """Both sets, the engine's values, the second measures and the ratios of the two sets."""
    vdd = condition["vdd"]
    wn, wp = unit["wn"] * 1e-6, unit["wp"] * 1e-6
    sets, checks = {}, []
    for set_name in SET_DECKS:
        if set_name not in measured:
            raise ParamsError(f"the {set_name} set was not measured")
        values, ring_checks = fit_set(set_name, measured[set_name], unit, condition)
        sets[set_name] = values
        checks += ring_checks

    devices = measured["devices"]
    c_par = swing_charge(devices["drain_charge"], vdd)
    c_par_ac = small_signal_mean([devices["drain_ac"][f"cap{k}"] for k in range(AC_POINTS)], vdd)
    current = devices["drain_current"]
    if current["idc"] >= 0 or current["tdrop"] <= 0:
        raise ParamsError(f"drain current has the wrong sign: {current}")
    i_dc = -current["idc"]
    i_discharge = DISCHARGE_CAP * (DISCHARGE_FROM - DISCHARGE_TO) * vdd / current["tdrop"]
    sets["devices"]["c_p_ff_per_um"] = c_par / (wn + wp) * 1e9
    sets["devices"]["j_dn_ma_per_um"] = i_dc / wn * 1e-3
    checks += [
        check("c_p_small_signal", c_par, c_par_ac, "swing charge against the mean small-signal C over 0 to vdd"),
        check("j_dn_discharge", i_dc, i_discharge, "DC current against the discharge of 1 pF"),
        check("c_g_oxide", sets["devices"]["c_g_ff_per_um"] * 1e-9,
              oxide_capacitance_per_length(kit_root, condition["process"], unit),
              "gate charge per um of the devices against eps_ox / t_ox L of the kit's models"),
    ]
    engine = {key: sets[ENGINE_FROM[key]][key] for key in KEYS}
    ratios = [ratio(key, sets) for key in RATIO_LIMITS]
    return engine, sets, checks, ratios


def significant(value, digits=3):
    return float(f"{value:.{digits}g}")


def write(sets, checks, ratios, condition, unit, out):
    """The data file, rounded to three significant digits so that reruns give the same text.

    The engine's values are written from the rounded sets, so that each equals the figure it names."""
    rounded = {}
    for set_name, values in sets.items():
        rounded[set_name] = {key: significant(values[key]) for key in SET_KEYS[set_name]}
        rounded[set_name]["fanout_delay_ps"] = {h: significant(d) for h, d in values["fanout_delay_ps"].items()}
    data = {
        "corner": condition["name"],
        "vdd_v": condition["vdd"],
        "temp_c": condition["temp"],
        "unit": {"cell": UNIT_CELL, "nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos",
                 "wn_um": unit["wn"], "wp_um": unit["wp"], "l_um": unit["l"]},
    }
    data.update({key: rounded[ENGINE_FROM[key]][key] for key in KEYS})
    data["from"] = dict(ENGINE_FROM)
    data.update(rounded)
    data["ratios"] = [{"name": r["name"], "how": r["how"], "ratio": significant(r["ratio"]), "low": r["low"],
                       "high": r["high"], "passed": r["passed"]} for r in ratios]
    data["checks"] = [{"name": c["name"], "how": c["how"], "ratio": significant(c["ratio"]),
                       "limit": c["limit"], "passed": c["passed"]} for c in checks]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    header = ("# Generated by swidri.params (make params) from the decks in benches/params/; do not edit.\n"
              f"# ngspice at corner {condition['name']}, {condition['vdd']:g} V, {condition['temp']:g} C. The set "
              f"extracted is {UNIT_CELL} as signoff extract writes it;\n"
              f"# the set devices is sg13_lv devices sized like it. 'from' names the set of each engine value.\n")
    out.write_text(header + yaml.safe_dump(data, sort_keys=False))
    return out


def measure(out, corner_name="tt", runs=runner.RUNS / "params", parallel=None, netlist=EXTRACTED):
    """Run the benches and write the data file. A file whose second measures or ratios disagree is not written."""
    condition = spice.corner(corner_name)
    unit = unit_inverter()
    kit_root = runner.kit()[1]
    measured = run_benches(condition, unit, runs, parallel, netlist)
    engine, sets, checks, ratios = extract(measured, unit, condition, kit_root)
    Path(out).unlink(missing_ok=True)
    if all(c["passed"] for c in checks + ratios):
        write(sets, checks, ratios, condition, unit, out)
    return engine, sets, checks, ratios


def number(path, where, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"{path}: {where}{key} is not a number: {value!r}")
    if value <= 0:
        raise ParamsError(f"{path}: {where}{key} must be positive, got {value}")


def load(path=DATA):
    """The engine parameters and the conditions from a data file, checked against both sets."""
    try:
        data = load_yaml(path)
    except KitError as error:
        raise ParamsError(str(error)) from None
    for key in KEYS + ("vdd_v",):
        if key not in data:
            raise ParamsError(f"{path}: {key} is missing")
        number(path, "", key, data[key])
    for set_name, keys in SET_KEYS.items():
        values = data.get(set_name)
        if not isinstance(values, dict):
            raise ParamsError(f"{path}: the {set_name} set is missing; run make params")
        for key in keys:
            if key not in values:
                raise ParamsError(f"{path}: {set_name} {key} is missing")
            number(path, f"{set_name} ", key, values[key])
    if data.get("from") != ENGINE_FROM:
        raise ParamsError(f"{path}: the engine's values come from {data.get('from')}, not {ENGINE_FROM}")
    for key, set_name in ENGINE_FROM.items():
        if data[key] != data[set_name][key]:
            raise ParamsError(f"{path}: {key} {data[key]} is not the {set_name} value {data[set_name][key]}")

    ratios = data.get("ratios")
    if not isinstance(ratios, list) or sorted(str(r.get("name")) for r in ratios if isinstance(r, dict)) \
            != sorted(RATIO_LIMITS):
        raise ParamsError(f"{path}: the ratios of the two sets are not {sorted(RATIO_LIMITS)}")
    for key, (low, high) in RATIO_LIMITS.items():
        value = data["extracted"][key] / data["devices"][key]
        if not low <= value <= high:
            raise ParamsError(f"{path}: {key} extracted over devices is {value:.3f}, outside {low:g} to {high:g}; "
                              f"a swapped set or a lost factor")

    checks = data.get("checks")
    if not isinstance(checks, list) or not all(isinstance(c, dict) for c in checks):
        raise ParamsError(f"{path}: the second measures are missing")
    names = sorted(str(c.get("name")) for c in checks)
    if names != sorted(CHECK_LIMITS):
        raise ParamsError(f"{path}: second measures {names} are not {sorted(CHECK_LIMITS)}")
    missed = [c["name"] for c in checks + ratios if c.get("passed") is not True]
    if missed:
        raise ParamsError(f"{path}: second measures disagree: {', '.join(missed)}")
    if not isinstance(data.get("unit"), dict):
        raise ParamsError(f"{path}: the unit inverter's sizes are missing")
    return data


def process(data, unit):
    """A sizing Process from a data file's engine values, with beta of the unit inverter."""
    sizes = data.get("unit") or {}
    for key in ("wn", "wp", "l"):
        if sizes.get(f"{key}_um") != unit[key]:
            raise ParamsError(f"the parameters were measured at {key} = {sizes.get(f'{key}_um')} um, "
                              f"but swd_inv_1 now has {unit[key]} um: run make params")
    return Process(
        name=f"IHP SG13G2 sg13_lv, {data.get('corner', '?')}",
        p_inv=float(data["p_inv"]),
        tau=data["tau_ps"] * 1e-12,
        c_gate=data["c_g_ff_per_um"] * 1e-9,
        c_p=data["c_p_ff_per_um"] * 1e-9,
        j_dn=data["j_dn_ma_per_um"] * 1e3,
        vdd=float(data["vdd_v"]),
        beta=unit["wp"] / unit["wn"],
    )


def built_counts(chain, unit):
    """Each stage of an engine-sized chain as a whole number of unit inverters: the nearest, at least one."""
    beta = unit["wp"] / unit["wn"]
    counts = []
    for i, (wn, wp) in enumerate(zip(chain.wn, chain.wp)):
        if abs(wp / wn - beta) > 1e-9 * beta:
            raise ParamsError(f"stage {i + 1} of the chain has Wp/Wn {wp / wn:.4g}, not {beta:.4g} of swd_inv_1")
        counts.append(max(1, math.floor(wn / (unit["wn"] * 1e-6) + 0.5)))
    return counts


def chain_stages(counts, stage_effort, load):
    """The stages.inc of benches/params/chain.sp: each stage as repeated unit_inv instances."""
    lines = ["* Written by swidri.params for one run",
             f".param cload={load:.6g}",
             f"Xdrive in s0 vdd 0 scaled_inv k={counts[0] / stage_effort:.6g}"]
    for i, count in enumerate(counts):
        node_out = "out" if i == len(counts) - 1 else f"s{i + 1}"
        lines += [f"X{i + 1}_{j + 1} s{i} {node_out} vdd 0 unit_inv" for j in range(count)]
    return "\n".join(lines) + "\n"


def simulate_chain(chain, unit, load, corner_name="tt", runs=runner.RUNS / "params", name="chain",
                   netlist=EXTRACTED):
    """Build the chain of extracted swd_inv_1 and simulate it into its load.

    Returns the stage counts and the delays after the falling and the rising input of stage 1."""
    condition = spice.corner(corner_name)
    counts = built_counts(chain, unit)
    text, included = unit_text("extracted", netlist)
    files = dict(included, **{"setup.inc": setup_text(condition, unit), "unit.sp": text,
                              "stages.inc": chain_stages(counts, chain.stage_effort, load),
                              "chain.sp": (BENCHES / "chain.sp").read_text()})
    folder = runner.prepare(f"{condition['name']}_{name}", files, runs)
    measured = runner.measurements(runner.run_deck(folder, "chain.sp"), ["after_fall", "after_rise"])
    if min(measured.values()) <= 0:
        raise ParamsError(f"the chain's output moved before its input: {measured}")
    return counts, measured
