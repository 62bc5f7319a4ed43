"""The sizing cases of tests/cases/: each path sized by the engine, built of extracted cells and
re-simulated in ngspice against the engine's delay as built."""

import math
from dataclasses import dataclass, field

from . import efforts, params, runner, sizing, spice
from .kit import ROOT, KitError, load_yaml
from .lef import LefError, cell_area

CASES = ROOT / "tests" / "cases" / "sizing.yaml"
BENCHES = ROOT / "benches" / "sizing"
EXTRACTED = ROOT / "build" / "extracted"
LEF = ROOT / "lef"
PENDING_KEY = "sizing:cases"

CASE_COUNT = 20
WITHIN = 0.10
NEEDED = 18
TAPER_CELLS = ("swd_inv_1", "swd_inv_2", "swd_inv_4", "swd_inv_8")
MUXES = ("swd_mux2tg_1", "swd_mux2aoi_1")
SLICES = ("swd_slicecc_1", "swd_slicesg_1")
MAX_TAPERS = 6
MAX_LOAD_FF = 5000.0


class CaseError(Exception):
    pass


# Reading the cases
def whole(value, name, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise CaseError(f"{name} must be a whole number from {least}, got {value!r}")
    return value


def read_cases(path=CASES):
    """The cases of a file, each checked; exactly CASE_COUNT of them, with unique names."""
    try:
        data = load_yaml(path)
    except KitError as error:
        raise CaseError(str(error)) from None
    entries = data.get("cases")
    if not isinstance(entries, list):
        raise CaseError(f"{path}: no list of cases")
    cases, names = [], set()
    for number, entry in enumerate(entries, 1):
        where = f"{path}: case {number}"
        if not isinstance(entry, dict):
            raise CaseError(f"{where} is not a table")
        name = entry.get("name")
        if not isinstance(name, str) or not name.replace("_", "").isalnum():
            raise CaseError(f"{where} needs a name of letters, digits and _")
        if name in names:
            raise CaseError(f"{where}: {name} is given twice")
        names.add(name)
        where = f"{path}: {name}"
        kind = entry.get("kind")
        allowed = {"chain": {"name", "kind", "load_ff", "stages"},
                   "path": {"name", "kind", "load_ff", "mux", "pin", "slice", "tapers"}}
        if kind not in allowed:
            raise CaseError(f"{where}: kind must be chain or path, got {kind!r}")
        unknown = sorted(set(entry) - allowed[kind])
        if unknown:
            raise CaseError(f"{where}: unknown fields {', '.join(unknown)}")
        load = entry.get("load_ff")
        if isinstance(load, bool) or not isinstance(load, (int, float)) or not 0 < load <= MAX_LOAD_FF:
            raise CaseError(f"{where}: load_ff must be a number above 0 and up to {MAX_LOAD_FF:g}, got {load!r}")
        case = {"name": name, "kind": kind, "load": float(load) * 1e-15}
        if kind == "chain":
            case["stages"] = None if entry.get("stages") is None else whole(entry["stages"], f"{where}: stages", 1)
        else:
            for key, choices in (("mux", MUXES), ("slice", SLICES)):
                if entry.get(key) not in choices:
                    raise CaseError(f"{where}: {key} must be one of {', '.join(choices)}, got {entry.get(key)!r}")
                case[key] = entry[key]
            if entry.get("pin") not in efforts.INPUTS[case["mux"]]:
                raise CaseError(f"{where}: pin must be A0 or A1, got {entry.get('pin')!r}")
            case["pin"] = entry["pin"]
            tapers = entry.get("tapers")
            case["tapers"] = None if tapers is None else whole(tapers, f"{where}: tapers", 0)
        cases.append(case)
    if len(cases) != CASE_COUNT:
        raise CaseError(f"{path} holds {len(cases)} cases, not {CASE_COUNT}")
    return cases


# The engine's view of the cells
@dataclass
class Engine:
    process: sizing.Process
    c_unit: float                 # F, swd_inv_1 A by charge, extracted
    taper_set: dict               # cell: (unit inverters, area um2)
    inputs: dict                  # (cell, pin): (Gate, C_in in F)
    slope: float
    unit: dict = field(default_factory=dict)


def engine(parameters_file=params.DATA, efforts_file=efforts.DATA, lef_folder=LEF):
    parameters = params.load(parameters_file)
    unit = params.unit_inverter()
    process = params.process(parameters, unit)
    fitted = efforts.load(efforts_file, parameters)
    try:
        taper_set = {cell: (2 ** index, cell_area(cell, lef_folder)) for index, cell in enumerate(TAPER_CELLS)}
    except LefError as error:
        raise CaseError(str(error)) from None
    inputs = {}
    for cell, pins in fitted["cells"].items():
        for pin, entry in pins.items():
            inputs[(cell, pin)] = (sizing.Gate(f"{cell} {pin}", entry["g"], entry["p"]), entry["c_in_ff"] * 1e-15)
    c_unit = parameters["extracted"]["c_in_unit_ff"] * 1e-15
    return Engine(process, c_unit, taper_set, inputs, parameters["slope"], unit)


# Sizing each case
@dataclass
class Stage:
    role: str          # bench, first, taper, mux, slices
    cell: str
    count: int
    exact: float       # wanted size in units of the cell (unit inverters for inverters)
    gate: sizing.Gate
    c_in: float        # built input capacitance, F
    pin: str = "A"


@dataclass
class Plan:
    case: dict
    stages: list
    predicted: float

    @property
    def summary(self):
        return " ".join(f"{s.count}x{s.cell.removeprefix('swd_')}" for s in self.stages)

    @property
    def sizes(self):
        """Each stage's built size beside the engine's exact one, in unit inverters or slices."""
        parts = []
        for stage in self.stages:
            if stage.role == "taper":
                size = stage.count * 2 ** TAPER_CELLS.index(stage.cell)
                parts.append(f"{size} for {stage.exact:.3g}")
            elif stage.role == "slices":
                parts.append(f"{stage.count} slices for {stage.exact:.3g}")
        return ", ".join(parts) or "no tapers"


def inverter_gate(process, name):
    return sizing.Gate(name, 1.0, process.p_inv)


def cell_input(cell, engine_data):
    """Gate and input capacitance of one inverter of the taper set; swd_inv_1 is the unit itself."""
    if cell == "swd_inv_1":
        return inverter_gate(engine_data.process, cell), engine_data.c_unit
    return engine_data.inputs[(cell, "A")]


def taper(units, engine_data):
    built = sizing.taper_stage(units, engine_data.taper_set)
    gate, c_in = cell_input(built.cell, engine_data)
    return Stage("taper", built.cell, built.count, units, gate, built.count * c_in)


def plan_chain(case, engine_data):
    """An inverter chain from one swd_inv_1, sized by (1) to (5), each later stage from the taper set."""
    process, unit = engine_data.process, engine_data.unit
    chain = sizing.size_chain(process, case["load"], unit["wn"] * 1e-6, unit["wp"] * 1e-6, stages=case["stages"])
    first = Stage("first", "swd_inv_1", 1, 1.0, inverter_gate(process, "swd_inv_1"), engine_data.c_unit)
    stages = [first] + [taper(wn / chain.wn[0], engine_data) for wn in chain.wn[1:]]
    return finish(case, stages, engine_data)


def plan_path(case, engine_data):
    """swd_inv_1 into the mux pin, tapers, and x1 slices in parallel into the load.

    The mux is fixed, so the path from its pin is sized for equal stage effort; each taper count up
    to MAX_TAPERS is tried where the case leaves it free, and the fastest as built is kept."""
    process = engine_data.process
    mux_gate, c_mux = engine_data.inputs[(case["mux"], case["pin"])]
    slice_gate, c_slice = engine_data.inputs[(case["slice"], "A")]
    bench = Stage("bench", "swd_inv_1", 1, 1.0, inverter_gate(process, "swd_inv_1"), engine_data.c_unit)
    mux = Stage("mux", case["mux"], 1, 1.0, mux_gate, c_mux, case["pin"])
    counts = range(MAX_TAPERS + 1) if case["tapers"] is None else [case["tapers"]]
    best = None
    for count in counts:
        gates = [mux_gate] + [inverter_gate(process, "taper")] * count + [slice_gate]
        sized = sizing.size_gate_path(gates, c_mux, case["load"], process.tau)
        tapers = [taper(c / engine_data.c_unit, engine_data) for c in sized.c_in[1:-1]]
        exact = sized.c_in[-1] / c_slice
        slices = Stage("slices", case["slice"], max(1, math.floor(exact + 0.5)), exact, slice_gate, 0.0)
        slices.c_in = slices.count * c_slice
        plan = finish(case, [bench, mux, *tapers, slices], engine_data)
        if best is None or plan.predicted < best.predicted - 1e-15:
            best = plan
    return best


def finish(case, stages, engine_data):
    # the path's first swd_inv_1 is driven by a swd_inv_1 that drives nothing else, an edge of effort 1
    predicted = sizing.built_path_delay(engine_data.process.tau, [s.gate for s in stages], [s.c_in for s in stages],
                                        case["load"], engine_data.slope, input_effort=1.0)
    return Plan(case, stages, predicted)


def plan(case, engine_data):
    return plan_chain(case, engine_data) if case["kind"] == "chain" else plan_path(case, engine_data)


# Netlist of extracted cells
def stages_text(built, ports):
    """stages.inc of benches/sizing/case.sp: the path from in to out, repeated instances, and cload."""
    rails = {"VDD": "vdd", "VSS": "0"}
    cells = ["swd_inv_1"] + [stage.cell for stage in built.stages]
    lines = [f"* Written by swidri.cases for one run: case {built.case['name']}",
             *[f".include {cell}.spice" for cell in dict.fromkeys(cells)],
             f".param cload={built.case['load']:.6g}",
             spice.instance("Xshape", "swd_inv_1", ports["swd_inv_1"], dict(rails, A="src", Y="in"))]
    node = "in"
    for index, stage in enumerate(built.stages):
        out = "out" if index == len(built.stages) - 1 else f"n{index + 1}"
        if stage.role == "mux":
            tied = efforts.INPUTS[stage.cell][stage.pin]
            nets = dict(rails, **{stage.pin: node, "Y": out})
            for other, level in tied.items():
                # each side input through its own swd_inv_1, as the study's bench drives them
                driver = f"{other.lower()}_in"
                nets[other] = driver
                lines.append(spice.instance(f"Xside_{other}", "swd_inv_1", ports["swd_inv_1"],
                                              dict(rails, A="0" if level else "vdd", Y=driver)))
        elif stage.role == "slices":
            nets = dict(rails, A=node, EN="vdd", Z=out)
        else:
            nets = dict(rails, A=node, Y=out)
        for copy in range(stage.count):
            lines.append(spice.instance(f"X{index + 1}_{copy + 1}", stage.cell, ports[stage.cell], nets))
        node = out
    return "\n".join(lines) + "\n"


def run_case(built, condition, unit, netlists, ports, runs):
    files = {"setup.inc": params.setup_text(condition, unit), "stages.inc": stages_text(built, ports),
             "case.sp": (BENCHES / "case.sp").read_text()}
    files.update({f"{cell}.spice": netlists[cell] for cell in netlists})
    folder = runner.prepare(f"{condition['name']}_{built.case['name']}", files, runs)
    measured = runner.measurements(runner.run_deck(folder, "case.sp"), ["after_fall", "after_rise"])
    if min(measured.values()) <= 0:
        raise CaseError(f"{built.case['name']}: the output moved before the input: {measured}")
    return measured


# Judging
def judge(rows):
    """(passed, within): each row holds predicted and the two edges; a row without them fails."""
    within = 0
    for row in rows:
        for key in ("predicted", "after_fall", "after_rise"):
            value = row.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise CaseError(f"{row.get('name', '?')}: {key} is not a positive number: {value!r}")
        row["mean"] = (row["after_fall"] + row["after_rise"]) / 2
        row["ratio"] = row["mean"] / row["predicted"]
        row["within"] = abs(row["ratio"] - 1) <= WITHIN + 1e-12
        within += row["within"]
    if len(rows) != CASE_COUNT:
        raise CaseError(f"{len(rows)} cases were judged, not {CASE_COUNT}")
    return within >= NEEDED, within


def run(cases_file=CASES, parameters_file=params.DATA, efforts_file=efforts.DATA, corner_name="tt",
        runs=runner.RUNS / "sizing", parallel=None, extracted=EXTRACTED, out=None):
    """Size, build and simulate every case; returns the rows and the verdict of judge."""
    cases = read_cases(cases_file)
    engine_data = engine(parameters_file, efforts_file)
    condition = spice.corner(corner_name)
    plans = [plan(case, engine_data) for case in cases]
    netlists, ports = {}, {}
    for cell in dict.fromkeys(["swd_inv_1", *TAPER_CELLS, *MUXES, *SLICES]):
        ports[cell], netlists[cell] = spice.read_extracted(cell, extracted)

    def job(built):
        return lambda: run_case(built, condition, engine_data.unit, netlists, ports, runs)

    measured = runner.run_all([(built.case["name"], job(built)) for built in plans], parallel)
    rows = [dict(name=built.case["name"], plan=built, predicted=built.predicted, **measured[built.case["name"]])
            for built in plans]
    passed, within = judge(rows)
    return rows, passed, within


def table(rows, within):
    lines = [f"{'case':<22}{'built':<44}{'engine ps':>10}{'fall ps':>9}{'rise ps':>9}{'mean ps':>9}{'ratio':>7}"]
    for row in rows:
        mark = "" if row["within"] else "  MISS"
        lines.append(f"{row['name']:<22}{row['plan'].summary:<44}{row['predicted'] * 1e12:>10.1f}"
                     f"{row['after_fall'] * 1e12:>9.1f}{row['after_rise'] * 1e12:>9.1f}{row['mean'] * 1e12:>9.1f}"
                     f"{row['ratio']:>7.3f}{mark}")
        lines.append(f"{'':<22}built for exact: {row['plan'].sizes}")
    lines.append("")
    lines.append(f"{within} of {len(rows)} within {WITHIN:.0%} of the engine's delay as built (A7 needs {NEEDED})")
    misses = [row for row in rows if not row["within"]]
    for row in misses:
        lines.append(f"miss: {row['name']} at {row['ratio']:.3f} of the engine's delay")
    return "\n".join(lines)
