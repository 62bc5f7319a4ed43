"""Logical effort g and parasitic delay p of the inputs that a driver path uses, measured with ngspice
on the netlists that signoff extract writes."""

import math
from pathlib import Path

import yaml

from . import params, runner, spice
from .kit import ROOT, KitError, load_catalogue, load_yaml
from .layout import CELLS
from .liberty import syntax

BENCHES = ROOT / "benches" / "efforts"
DATA = BENCHES / "sg13g2_tt.yaml"
EXTRACTED = ROOT / "build" / "extracted"

# Inputs of a driver path, each with the level of every other input of its cell. swd_inv_1 is the
# engine's unit (benches/params); the other inverters share diffusion between fingers, so each is
# fitted as a cell of its own.
INPUTS = {
    "swd_inv_2": {"A": {}},
    "swd_inv_4": {"A": {}},
    "swd_inv_8": {"A": {}},
    "swd_mux2tg_1": {"A0": {"S": 0, "A1": 0}, "A1": {"S": 1, "A0": 0}},
    "swd_mux2aoi_1": {"A0": {"S": 0, "A1": 0}, "A1": {"S": 1, "A0": 0}},
    "swd_slicecc_1": {"A": {"EN": 1}},
    "swd_slicesg_1": {"A": {"EN": 1}},
}
# A slice in a driver drives about 40 fF from an input near one unit load, so its chains go further
FANOUTS = {"row": (1, 2, 3, 4, 5, 6), "block": (2, 4, 6, 8, 10, 12)}
CHARGE_FANOUT = 4

# Fitted g against (C_in / C_in of swd_inv_1) x (unit drive / the cell's output drive)
G_LIMIT = 0.30


class EffortsError(Exception):
    pass


def evaluate(expression, levels):
    """A catalogue function such as !((A0 & !S) | (A1 & S)) at the given pin levels."""
    try:
        return bool(syntax.evaluate(syntax.parse_function(expression), {pin: int(bool(v)) for pin, v in levels.items()}))
    except syntax.LibertyError as error:
        raise EffortsError(str(error)) from None


def output_of(catalogue, cell):
    outputs = [pin for pin, direction in catalogue[cell]["pins"].items() if direction == "output"]
    if len(outputs) != 1:
        raise EffortsError(f"{cell} has outputs {outputs}, not one")
    return outputs[0]


def inverting(catalogue, cell, pin, tied):
    """True where the output falls as the pin rises with the other inputs tied, False where it follows."""
    entry = catalogue.get(cell)
    if not entry:
        raise EffortsError(f"{cell} is not in the cell catalogue")
    inputs = [name for name, direction in entry["pins"].items() if direction == "input"]
    if sorted(inputs) != sorted([pin, *tied]):
        raise EffortsError(f"{cell}: {pin} with {sorted(tied)} tied does not name every input {sorted(inputs)}")
    function = entry["function"][output_of(catalogue, cell)]
    low, high = (evaluate(function, dict(tied, **{pin: level})) for level in (0, 1))
    if low == high:
        raise EffortsError(f"{cell}: {pin} does not reach the output with {tied}")
    return low


def stages_text(cell, pin, tied, output, fanout, ports):
    """stages.inc: stage (one cell from pin a to y) and fanout (H cells on a)."""
    rails = {"VDD": "vdd", "VSS": "vss"}
    levels = {other: "vdd" if level else "vss" for other, level in tied.items()}

    def nets(out):
        return dict(rails, **levels, **{pin: "a", output: out})

    lines = ["* Written by swidri.efforts for one run", f".include {cell}.spice", "",
             ".subckt stage a y vdd vss",
             spice.instance("X0", cell, ports[cell], nets("y")),
             ".ends", "",
             ".subckt fanout a y vdd vss",
             spice.instance("X0", cell, ports[cell], nets("y"))]
    lines += [spice.instance(f"X{k}", cell, ports[cell], nets(f"d{k}")) for k in range(1, fanout)]
    lines += [".ends", ""]
    return "\n".join(lines)


def jobs(condition, unit, catalogue, runs, extracted=EXTRACTED):
    """[(name, run), ...]: a fanout deck for every input and fanout, and a charge deck for every input."""
    netlists, ports = {}, {}
    for cell in INPUTS:
        ports[cell], netlists[cell] = spice.read_extracted(cell, extracted)
    setup = params.setup_text(condition, unit)
    decks = {name: (BENCHES / f"{name}.sp").read_text() for name in ("fanout", "pin_charge")}
    result = []

    def job(folder_name, deck, stages, names):
        def run():
            files = {"setup.inc": setup, "stages.inc": stages, f"{deck}.sp": decks[deck]}
            files.update({f"{cell}.spice": text for cell, text in netlists.items()})
            folder = runner.prepare(folder_name, files, runs)
            return runner.measurements(runner.run_deck(folder, f"{deck}.sp"), names)
        return run

    for cell, inputs in INPUTS.items():
        output = output_of(catalogue, cell)
        for pin, tied in inputs.items():
            inverting(catalogue, cell, pin, tied)
            for fanout in FANOUTS[catalogue[cell]["class"]]:
                stages = stages_text(cell, pin, tied, output, fanout, ports)
                result.append((f"{cell}/{pin}/{fanout}",
                               job(f"{condition['name']}_{cell}_{pin}_fo{fanout}", "fanout", stages, ["fall", "rise"])))
            stages = stages_text(cell, pin, tied, output, CHARGE_FANOUT, ports)
            result.append((f"{cell}/{pin}/charge",
                           job(f"{condition['name']}_{cell}_{pin}_charge", "pin_charge", stages, ["qrise", "qfall"])))
    return result


def drive_widths(entry):
    """Effective NMOS and PMOS widths of a cell's output stage, in um, from its drawing parameters."""
    family = entry.get("family")
    wn, wp = entry["wn"], entry["wp"]
    if family in ("inverter", "mux_tg"):
        fingers = entry.get("fingers", 1) if family == "inverter" else 1
        return wn * fingers, wp * fingers
    if family == "mux_aoi":
        # each path is a series pair of devices drawn as fingers
        return wn * entry["fingers"] / 2, wp * entry["fingers"] / 2
    if family == "slice_clocked":
        # each stack is a data and an enable device in series
        return wn * entry["stacks"] / 2, wp * entry["stacks"] / 2
    if family == "slice_split":
        return wn * entry["fingers"], wp * entry["fingers"]
    raise EffortsError(f"no output drive known for family {family!r}")


def hand_g(c_pin, c_unit, entry, unit):
    """g by hand: input capacitance over the unit's, times the unit's drive over the cell's."""
    wn, wp = drive_widths(entry)
    drive = (unit["wn"] / wn + unit["wp"] / wp) / 2
    return c_pin / c_unit * drive


def fit(delays, tau):
    """g and p from d = tau (g h + p) over the fanouts h; delays in s by fanout."""
    fanouts = sorted(delays)
    slope, intercept = params.fit_line(fanouts, [delays[h] for h in fanouts])
    if slope <= 0:
        raise EffortsError(f"delay does not grow with fanout (slope {slope:.3g})")
    if intercept <= 0:
        raise EffortsError(f"the fit gives no parasitic delay (intercept {intercept:.3g} s)")
    return slope / tau, intercept / tau


def extract(measured, parameters, catalogue, cells_table, unit, condition):
    """g, p, C_in and the hand g of every input, from the measurements by job name."""
    tau = parameters["tau_ps"] * 1e-12
    c_unit = parameters["extracted"]["c_in_unit_ff"]
    results = {}
    for cell, inputs in INPUTS.items():
        results[cell] = {}
        for pin, tied in inputs.items():
            fanouts = FANOUTS[catalogue[cell]["class"]]
            edges = {h: measured[f"{cell}/{pin}/{h}"] for h in fanouts}
            if any(value <= 0 for edge in edges.values() for value in edge.values()):
                raise EffortsError(f"{cell} {pin}: a delay is not positive: {edges}")
            delays = {h: (edge["fall"] + edge["rise"]) / 2 for h, edge in edges.items()}
            g, p = fit(delays, tau)
            c_pin = params.swing_charge(measured[f"{cell}/{pin}/charge"], condition["vdd"]) * 1e15
            g_by_hand = hand_g(c_pin, c_unit, cells_table[cell], unit)
            ratio = g / g_by_hand
            results[cell][pin] = {
                "g": g, "p": p, "c_in_ff": c_pin, "g_hand": g_by_hand, "ratio": ratio,
                "passed": abs(ratio - 1) <= G_LIMIT,
                "inverting": inverting(catalogue, cell, pin, tied),
                "tied": dict(tied),
                "delay_ps": {h: d * 1e12 for h, d in delays.items()},
                "fall_ps": {h: edge["fall"] * 1e12 for h, edge in edges.items()},
                "rise_ps": {h: edge["rise"] * 1e12 for h, edge in edges.items()},
            }
    return results


def write(results, parameters, condition, out):
    """The data file, to three significant digits so that reruns give the same text."""
    rounded = params.significant
    data = {"corner": condition["name"], "vdd_v": condition["vdd"], "temp_c": condition["temp"],
            "tau_ps": parameters["tau_ps"], "c_in_unit_ff": parameters["extracted"]["c_in_unit_ff"],
            "g_limit": G_LIMIT, "cells": {}}
    for cell, pins in results.items():
        data["cells"][cell] = {}
        for pin, result in pins.items():
            entry = {key: rounded(result[key]) for key in ("g", "p", "c_in_ff", "g_hand", "ratio")}
            entry["passed"] = result["passed"]
            entry["inverting"] = result["inverting"]
            entry["tied"] = result["tied"]
            for key in ("delay_ps", "fall_ps", "rise_ps"):
                entry[key] = {h: rounded(value) for h, value in result[key].items()}
            data["cells"][cell][pin] = entry
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    header = ("# Generated by swidri.efforts (make efforts) from the decks in benches/efforts/; do not edit.\n"
              f"# ngspice on the extracted cells at corner {condition['name']}, {condition['vdd']:g} V, "
              f"{condition['temp']:g} C, with tau from benches/params.\n")
    out.write_text(header + yaml.safe_dump(data, sort_keys=False))
    return out


def measure(out, corner_name="tt", parameters_file=params.DATA, runs=runner.RUNS / "efforts", parallel=None,
            extracted=EXTRACTED):
    """Run the decks and write the data file; a file whose hand g disagrees is not written."""
    condition = spice.corner(corner_name)
    unit = params.unit_inverter()
    parameters = params.load(parameters_file)
    try:
        catalogue = load_catalogue()
        cells_table = load_yaml(CELLS)
    except KitError as error:
        raise EffortsError(str(error)) from None
    measured = runner.run_all(jobs(condition, unit, catalogue, runs, extracted), parallel)
    results = extract(measured, parameters, catalogue, cells_table, unit, condition)
    Path(out).unlink(missing_ok=True)
    if all(result["passed"] for pins in results.values() for result in pins.values()):
        write(results, parameters, condition, out)
    return results


def load(path=DATA, parameters=None):
    """g and p of every path input from a data file, checked against the engine's tau."""
    try:
        data = load_yaml(path)
    except KitError as error:
        raise EffortsError(str(error)) from None
    cells = data.get("cells")
    if not isinstance(cells, dict):
        raise EffortsError(f"{path}: the cells are missing")
    for cell, inputs in INPUTS.items():
        for pin in inputs:
            entry = (cells.get(cell) or {}).get(pin)
            if not isinstance(entry, dict):
                raise EffortsError(f"{path}: {cell} {pin} is missing; run make efforts")
            for key in ("g", "p", "c_in_ff"):
                value = entry.get(key)
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                        or value <= 0:
                    raise EffortsError(f"{path}: {cell} {pin} {key} is not a positive number: {value!r}")
            if not isinstance(entry.get("inverting"), bool):
                raise EffortsError(f"{path}: {cell} {pin} does not say whether it inverts")
            if entry.get("passed") is not True:
                raise EffortsError(f"{path}: {cell} {pin}: g disagrees with its hand figure")
    if parameters is not None and data.get("tau_ps") != parameters["tau_ps"]:
        raise EffortsError(f"{path} was fitted with tau {data.get('tau_ps')} ps, the engine now has "
                           f"{parameters['tau_ps']} ps: run make efforts")
    return data
