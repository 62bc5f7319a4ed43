"""Segmented drivers: one drawn row of end cap, tap, mux, taper stages, slices, tap and end cap, and the
kit baseline built from the same description as a netlist of kit cells."""

import json
import math
import re
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import cases, efforts, sizing, spice
from .kit import ROOT, KitError, load_catalogue, load_yaml
from .layout import cell_params, draw_many
from .lef import LefError, cell_area, cell_size, write_lef
from .liberty import syntax
from .runner import kit as kit_folder
from .verilog import module

DRIVERS = ROOT / "cells" / "drivers.yaml"
# The delay target stands in the blocks' locked limits
LIMITS = ROOT / "signoff" / "blocks.limits.toml"
SCHEMATICS = ROOT / "cells"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

# Each pair: the mux, the slice family and its sizes, and the taper cells
PAIRS = {
    "tg_cc": ("swd_mux2tg_1", "swd_slicecc_{}", (1, 2, 4)),
    "tg_sg": ("swd_mux2tg_1", "swd_slicesg_{}", (1, 2, 4)),
    "aoi_cc": ("swd_mux2aoi_1", "swd_slicecc_{}", (1, 2, 4)),
    "aoi_sg": ("swd_mux2aoi_1", "swd_slicesg_{}", (1, 2, 4)),
    "kit": ("sg13g2_mux2_1", "sg13g2_ebufn_{}", (2, 4, 8)),
}
TAPERS = {False: cases.TAPER_CELLS, True: tuple(f"sg13g2_inv_{k}" for k in (1, 2, 4, 8, 16))}
# A slice drives while its enable sits at this level
ENABLE = {False: ("EN", 1), True: ("TE_B", 0)}
MAX_SLICES = 32

TAPER_TEXT = re.compile(r"\s*(?:(\d+)\s*x\s*)?([A-Za-z_][A-Za-z0-9_]*)\s*")


class DriverError(Exception):
    pass


@dataclass(frozen=True)
class Stage:
    cell: str
    count: int


@dataclass(frozen=True)
class Driver:
    name: str
    pair: str
    mux: str
    tapers: tuple
    slices: tuple

    @property
    def kit(self):
        return self.pair == "kit"

    @property
    def enables(self):
        pin = ENABLE[self.kit][0]
        return [f"{pin}{index}" for index in range(len(self.slices))]

    @property
    def ports(self):
        return ["A0", "A1", "S", *self.enables, "Z", "VDD", "VSS"]


# Reading a description
def taper_stage(entry, kit):
    """A stage as "3 x swd_inv_2", "swd_inv_2" or {cell, count}; repeated instances only, never m=."""
    if isinstance(entry, dict):
        if "m" in entry:
            raise DriverError(f"taper stage {entry}: repeat the instance with count, never m=")
        unknown = sorted(set(entry) - {"cell", "count"})
        if unknown:
            raise DriverError(f"taper stage {entry}: unknown keys {', '.join(unknown)}")
        cell, count = entry.get("cell"), entry.get("count", 1)
    elif isinstance(entry, str):
        if re.search(r"\bm\s*=", entry):
            raise DriverError(f"taper stage {entry!r}: repeat the instance, never m=")
        match = TAPER_TEXT.fullmatch(entry)
        if not match:
            raise DriverError(f"taper stage {entry!r} is not COUNT x CELL")
        cell, count = match[2], int(match[1] or 1)
    else:
        raise DriverError(f"taper stage {entry!r} is not COUNT x CELL")
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise DriverError(f"taper stage {entry!r}: the count must be a whole number from 1")
    if cell not in TAPERS[kit]:
        raise DriverError(f"taper stage {entry!r}: {cell} is not one of {', '.join(TAPERS[kit])}")
    return Stage(cell, count)


def slice_size(pair, cell):
    _, family, sizes = PAIRS[pair]
    for size in sizes:
        if cell == family.format(size):
            return size
    raise DriverError(f"{cell} is not a slice of the pair {pair} ({', '.join(family.format(s) for s in sizes)})")


def stage_token(cell):
    """inv2 for swd_inv_2 or sg13g2_inv_2."""
    return "inv" + cell.rsplit("_", 1)[1]


def default_name(pair, tapers, slices):
    """The name of a driver, which holds every stage: swd_drv_<mux>[_inv<size>x<count>...]_<slice><size>x<count>,
    one token for each taper stage and a size and count for each run of equal slices. The kit baseline
    is kit_drv_mux2[_inv<size>x<count>...]_ebufn<size>x<count>.

    For example, 3 x swd_inv_1 into one swd_slicesg_4 behind the TG mux is swd_drv_tg_inv1x3_sg4x1."""
    runs = []
    for cell in slices:
        size = slice_size(pair, cell)
        if runs and runs[-1][0] == size:
            runs[-1][1] += 1
        else:
            runs.append([size, 1])
    front = [f"{stage_token(stage.cell)}x{stage.count}" for stage in tapers]
    back = "_".join(f"{size}x{count}" for size, count in runs)
    if pair == "kit":
        return "_".join(["kit_drv_mux2", *front, f"ebufn{back}"])
    mux, topology = pair.split("_")
    return "_".join([f"swd_drv_{mux}", *front, f"{topology}{back}"])


def make(pair, tapers, slices, name=None):
    """A driver of a pair from its taper stages and slices, each checked. A name, where given, must be
    the one that the stages give."""
    if pair not in PAIRS:
        raise DriverError(f"unknown pair {pair!r}; the pairs are {', '.join(PAIRS)}")
    kit = pair == "kit"
    if isinstance(tapers, (str, dict)) or not isinstance(tapers, (list, tuple)):
        raise DriverError("tapers must be a list of stages")
    if isinstance(slices, str) or not isinstance(slices, (list, tuple)) or not slices:
        raise DriverError("a driver needs a list of one or more slices")
    if len(slices) > MAX_SLICES:
        raise DriverError(f"{len(slices)} slices, more than {MAX_SLICES}")
    stages = tuple(taper_stage(entry, kit) for entry in tapers)
    for cell in slices:
        slice_size(pair, cell)
    derived = default_name(pair, stages, slices)
    if name is not None and name != derived:
        raise DriverError(f"{name} is not the name of these stages, which is {derived}")
    return Driver(derived, pair, PAIRS[pair][0], stages, tuple(slices))


def read_drivers(path=DRIVERS):
    try:
        data = load_yaml(path)
    except KitError as error:
        raise DriverError(str(error)) from None
    drivers = {}
    for name, entry in data.items():
        if not isinstance(entry, dict):
            raise DriverError(f"{path}: {name} is not a table")
        unknown = sorted(set(entry) - {"pair", "tapers", "slices"})
        if unknown:
            raise DriverError(f"{path}: {name}: unknown keys {', '.join(unknown)}")
        try:
            drivers[name] = make(entry.get("pair"), entry.get("tapers", []), entry.get("slices"), name)
        except DriverError as error:
            raise DriverError(f"{path}: {name}: {error}") from None
    return drivers


def find(name, path=DRIVERS):
    drivers = read_drivers(path)
    if name not in drivers:
        raise DriverError(f"{name} is not in {path}")
    return drivers[name]


# Senses, from the cell tables
@lru_cache(maxsize=None)
def kit_functions(cell):
    """{pin: function} and {pin: three_state} of a kit cell, from the kit's typical Liberty."""
    path = kit_folder()[1] / KIT_LIBERTY
    try:
        text = path.read_text()
    except OSError:
        raise DriverError(f"{path} is missing") from None
    start = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', text, re.M)
    if not start:
        raise DriverError(f"{path} has no cell {cell}")
    following = re.compile(r'^\s*cell\s*\(', re.M).search(text, start.end())
    body = text[start.end():following.start() if following else len(text)]
    pins, functions, states = {}, {}, {}
    for match in re.finditer(r'^\s*pin\s*\(\s*"?(\w+)"?\s*\)\s*\{(.*?)^\s*\}', body, re.M | re.S):
        pin, inner = match[1], match[2]
        direction = re.search(r"direction\s*:\s*\"?(\w+)", inner)
        pins[pin] = direction[1] if direction else None
        function = re.search(r'function\s*:\s*"([^"]*)"', inner)
        if function:
            functions[pin] = function[1].replace("*", "&").replace("+", "|")
        state = re.search(r'three_state\s*:\s*"([^"]*)"', inner)
        if state:
            states[pin] = state[1].replace("*", "&").replace("+", "|")
    if not functions:
        raise DriverError(f"{path}: {cell} has no output function")
    return pins, functions, states


def cell_table(cell):
    """The pins and function of a cell: ours from cells/library.yaml, the kit's from its Liberty."""
    if cell.startswith("sg13g2_"):
        pins, functions, states = kit_functions(cell)
        return {"pins": pins, "function": functions, "three_state": states}
    catalogue = load_catalogue()
    if cell not in catalogue:
        raise DriverError(f"{cell} is not in the cell catalogue")
    return catalogue[cell]


def cell_sense(cell, pin, tied):
    """-1 where the cell's output falls as pin rises with the other inputs tied, +1 where it follows."""
    try:
        return -1 if efforts.inverting({cell: cell_table(cell)}, cell, pin, tied) else 1
    except efforts.EffortsError as error:
        raise DriverError(str(error)) from None


def path_cells(driver):
    """(cell, pin, tied) of each stage from A0 to Z, A0 selected and the slices driving."""
    enable, level = ENABLE[driver.kit]
    cells = [(driver.mux, "A0", {"S": 0, "A1": 0})]
    cells += [(stage.cell, "A", {}) for stage in driver.tapers]
    cells.append((driver.slices[0], "A", {enable: level}))
    return cells


def path_sense(cells):
    """The product of the cells' own senses."""
    return math.prod(cell_sense(cell, pin, tied) for cell, pin, tied in cells)


SENSE = {1: "non-inverting", -1: "inverting"}


def record(driver, area=None):
    """What a bench needs to know of a driver, with DR1, DR7, DR18 and DR19 in mind."""
    own = path_sense(path_cells(driver))
    bench_inverter = cell_sense("swd_inv_1", "A", {})
    enable, level = ENABLE[driver.kit]
    entry = {
        "name": driver.name,
        "pair": driver.pair,
        "mux": driver.mux,
        "tapers": [[stage.cell, stage.count] for stage in driver.tapers],
        "slices": list(driver.slices),
        "stages_from_bench": 1 + 1 + len(driver.tapers) + 2,
        "own_sense": SENSE[own],
        "bench_sense": SENSE[own * bench_inverter],
        # S reaches the mux through a bench inverter as well, so A0 is selected by S high at the bench
        "select_at_bench": {"A0": int(bench_inverter < 0), "A1": int(bench_inverter > 0)},
        "enable_pins": driver.enables,
        "enable_active": level,
        "area_um2": area if area is not None else driver_area(driver),
    }
    if driver.kit:
        entry["area_from"] = "the sum of the kit cells' LEF areas"
        entry["note"] = "the kit's best case: kit cells joined by ideal wires, with no taps, end caps or wiring"
    else:
        entry["area_from"] = "the placement boundary of the drawn row"
    return entry


# Areas
def kit_area(cell):
    path = kit_folder()[1] / KIT_LEF
    try:
        text = path.read_text()
    except OSError:
        raise DriverError(f"{path} is missing") from None
    match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    size = match and re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match[1], re.M)
    if not size:
        raise DriverError(f"{path} gives no SIZE of {cell}")
    return float(size[1]) * float(size[2])


def lef_area(lef):
    """The area of the LEF file NAME.lef of cell NAME."""
    try:
        return cell_area(Path(lef).stem, Path(lef).parent)
    except LefError as error:
        raise DriverError(str(error)) from None


def members(driver):
    """The cells of a drawn driver, left to right."""
    cells = ["swd_sliceend", "swd_slicetap", driver.mux]
    for stage in driver.tapers:
        cells += [stage.cell] * stage.count
    return cells + list(driver.slices) + ["swd_slicetap", "swd_sliceend"]


def driver_area(driver, lef_folder=ROOT / "lef"):
    """A drawn driver's area from its LEF; the baseline's, the sum of its kit cells' areas."""
    if driver.kit:
        cells = [driver.mux] + [s.cell for s in driver.tapers for _ in range(s.count)] + list(driver.slices)
        return sum(kit_area(cell) for cell in cells)
    return lef_area(Path(lef_folder) / f"{driver.name}.lef")


# Views
def catalogue_entry(driver):
    """pins, function and three_state of a driver, in the form of cells/library.yaml."""
    selected = "(A0 & !S) | (A1 & S)"
    own = path_sense(path_cells(driver))
    enable, level = ENABLE[driver.kit]
    pins = {"A0": "input", "A1": "input", "S": "input"}
    pins.update({pin: "input" for pin in driver.enables})
    pins["Z"] = "output"
    active = [pin if level else f"!{pin}" for pin in driver.enables]
    return {"class": "block", "pins": pins,
            "function": {"Z": selected if own > 0 else f"!({selected})"},
            "three_state": {"Z": f"!({' | '.join(active)})"}}


def stage_nets(driver):
    """The net into each taper stage and the net into the slices."""
    nets = ["mux_out"] + [f"taper{index + 1}" for index in range(len(driver.tapers))]
    nets[-1] = "data"
    return nets


def cdl_text(driver, folder=SCHEMATICS):
    """The driver's CDL from its cells' schematics, as it is drawn."""
    if driver.kit:
        raise DriverError("the kit baseline is a netlist of extracted kit cells, not a drawn cell")
    rails = {"VDD": "VDD", "VSS": "VSS"}
    nets = stage_nets(driver)
    lines = [f"* {driver.name}: written by swidri.driver from cells/drivers.yaml and the cells' schematics",
             f".SUBCKT {driver.name} {' '.join(driver.ports)}",
             "*.PININFO " + " ".join(f"{pin}:{'O' if pin == 'Z' else 'B' if pin in rails else 'I'}"
                                     for pin in driver.ports)]
    try:
        ports = {cell: spice.read_subckt(Path(folder) / f"{cell}.cdl", cell)[0] for cell in set(members(driver))}
    except spice.SpiceError as error:
        raise DriverError(str(error)) from None
    count = 0

    def add(cell, **connections):
        nonlocal count
        lines.append(spice.instance(f"X{count}", cell, ports[cell], dict(rails, **connections)))
        count += 1

    add("swd_sliceend")
    # The front-end tap holds ties only, so its A and Z go nowhere
    add("swd_slicetap", A="tap_a", Z="tap_z")
    add(driver.mux, A0="A0", A1="A1", S="S", Y=nets[0])
    for index, stage in enumerate(driver.tapers):
        for _ in range(stage.count):
            add(stage.cell, A=nets[index], Y=nets[index + 1])
    for enable, cell in zip(driver.enables, driver.slices):
        add(cell, A=nets[-1], EN=enable, Z="Z")
    add("swd_slicetap", A=nets[-1], Z="Z")
    add("swd_sliceend")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def layout_params(driver):
    """The parameters that layout/driver.rb draws the row from."""
    if driver.kit:
        raise DriverError("the kit baseline is not drawn")

    def member(cell):
        params = cell_params(cell)
        params.pop("cell")
        return params

    return {"cell": driver.name, "family": "driver", "mux": member(driver.mux),
            "stages": [{"member": member(stage.cell), "count": stage.count} for stage in driver.tapers],
            "slices": [member(cell) for cell in driver.slices]}


def committed_stages(name, folder=SCHEMATICS):
    """The cells of the committed CDL of a driver, left to right, or None where there is none."""
    path = Path(folder) / f"{name}.cdl"
    if not path.is_file():
        return None
    return [line.split()[-1] for line in path.read_text().splitlines() if re.match(r"X\S*\s", line)]


def check_name_is_free(driver, folder=SCHEMATICS):
    """Refuse a name that a committed driver with other stages holds."""
    committed = committed_stages(driver.name, folder)
    if committed is not None and committed != members(driver):
        raise DriverError(f"{driver.name} is held by {Path(folder) / (driver.name + '.cdl')}, a driver of other "
                          f"stages ({' '.join(committed)})")


def write_views(driver, gds=None, cdl=None, verilog=None, lef=None, record_out=None, layout=None):
    """Draw the driver into gds and write each view asked for. The LEF is read from the GDS just drawn,
    or from layout, and the record's area from that LEF, or from the committed LEF without one.

    Everything that can be refused is refused before the first file is written, and a failure later
    removes every view of this call, so a failed call leaves nothing behind."""
    if gds and layout:
        raise DriverError("draw a GDS or read one, not both")
    if driver.kit and (gds or lef or layout):
        raise DriverError("the kit baseline is a netlist of kit cells; it has no layout or LEF of its own")
    if lef and not (gds or layout):
        raise DriverError("the LEF is written from the GDS, so --lef needs --gds or --layout")
    if not driver.kit:
        check_name_is_free(driver)
    entry = catalogue_entry(driver)
    texts = {}
    if cdl:
        texts[cdl] = cdl_text(driver)
    if verilog:
        texts[verilog] = module(driver.name, entry, source="cells/drivers.yaml")
    if record_out and not lef:
        texts[record_out] = json.dumps(record(driver), indent=1) + "\n"

    written = []
    try:
        if gds:
            written.append(gds)
            failures = draw_many([(layout_params(driver), gds)])
            if failures:
                raise DriverError(f"{driver.name}: {failures[driver.name]}")
        for path, text in texts.items():
            written.append(path)
            Path(path).parent.mkdir(parents=True, exist_ok=True)
            Path(path).write_text(text)
        if lef:
            written.append(lef)
            write_lef(driver.name, gds or layout, lef, catalogue={driver.name: entry})
        if record_out and lef:
            written.append(record_out)
            Path(record_out).parent.mkdir(parents=True, exist_ok=True)
            Path(record_out).write_text(json.dumps(record(driver, lef_area(lef)), indent=1) + "\n")
    except BaseException:
        for path in written:
            Path(path).unlink(missing_ok=True)
        raise
    return written


# Netlist for the benches
def netlist(driver, extracted, drawn=True):
    """A subcircuit of the driver for a bench: the drawn driver as signoff extract writes it, or its
    cells, each as signoff extract writes it, joined by ideal wires. The kit baseline is always the
    latter, and so is a sweep point (drawn=False), which lacks the row's own wiring. Returns (text,
    {file: text}) with the files it includes."""
    if drawn and not driver.kit:
        ports, text = spice.read_extracted(driver.name, extracted)
        if ports != driver.ports:
            raise DriverError(f"{driver.name} extracted with ports {' '.join(ports)}, not {' '.join(driver.ports)}")
        return f".include {driver.name}.spice\n", {f"{driver.name}.spice": text}
    cells = [driver.mux] + [stage.cell for stage in driver.tapers] + list(driver.slices)
    files, ports = {}, {}
    for cell in dict.fromkeys(cells):
        ports[cell], files[f"{cell}.spice"] = spice.read_extracted(cell, extracted)
    rails = {"VDD": "VDD", "VSS": "VSS"}
    nets = stage_nets(driver)
    output = "X" if driver.kit else "Y"
    enable = ENABLE[driver.kit][0]
    lines = [f"* {driver.name}: {'kit ' if driver.kit else ''}cells as signoff extract writes them, joined by "
             f"ideal wires",
             *[f".include {cell}.spice" for cell in dict.fromkeys(cells)],
             f".subckt {driver.name} {' '.join(driver.ports)}",
             spice.instance("X0", driver.mux, ports[driver.mux], dict(rails, A0="A0", A1="A1", S="S",
                                                                      **{output: nets[0]}))]
    for index, stage in enumerate(driver.tapers):
        for copy in range(stage.count):
            lines.append(spice.instance(f"X{index + 1}_{copy + 1}", stage.cell, ports[stage.cell],
                                        dict(rails, A=nets[index], Y=nets[index + 1])))
    for number, (pin, cell) in enumerate(zip(driver.enables, driver.slices)):
        lines.append(spice.instance(f"XS{number}", cell, ports[cell], dict(rails, A=nets[-1], Z="Z",
                                                                           **{enable: pin})))
    lines.append(".ends")
    return "\n".join(lines) + "\n", files


def members_area(driver, lef_folder=ROOT / "lef"):
    """The placement boundary a drawn row of the driver's members would have, in um2: their LEF widths
    over the row height, which is what layout/driver.rb draws."""
    if driver.kit:
        return driver_area(driver)
    widths, height = 0.0, None
    for cell in members(driver):
        try:
            width, tall = cell_size(cell, lef_folder)
        except LefError as error:
            raise DriverError(str(error)) from None
        if height is not None and abs(tall - height) > 1e-9:
            raise DriverError(f"{cell} is {tall} um tall, not the row's {height} um")
        widths, height = widths + width, tall
    return widths * height


# Sizing by the engine
def delay_target(path=LIMITS):
    """The locked delay target of the study, in s."""
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DriverError(f"cannot read {path}: {error}") from None
    rows = [row for row in limits.get("spec", []) if row.get("name") == "driver_delay"]
    if len(rows) != 1 or rows[0].get("unit") != "ps" or not isinstance(rows[0].get("max"), (int, float)):
        raise DriverError(f"{path} holds no single driver_delay row with a max in ps")
    return rows[0]["max"] * 1e-12


@dataclass
class Sized:
    pair: str
    size: int
    tapers: list       # [(cell, count)]
    count: int
    predicted: float
    exact_slices: float
    area: float = 0.0     # of the cells, um2

    def driver(self):
        cell = PAIRS[self.pair][1].format(self.size)
        return make(self.pair, [f"{count} x {cell_}" for cell_, count in self.tapers], [cell] * self.count)


def slice_input(cell, liberty):
    """A slice's A capacitance from our Liberty, in F."""
    library = syntax.read_liberty(liberty)
    group = syntax.cell_group(library, cell, liberty)
    pins = group.find("pin", "A")
    if not pins or "capacitance" not in pins[0].attributes:
        raise DriverError(f"{liberty}: {cell} A has no capacitance")
    return float(pins[0].attributes["capacitance"]) * 1e-12


@dataclass
class EnginePath:
    """The engine's bench inverter, mux, tapers and slices of a pair, ready to size and predict."""
    pair: str
    engine: object
    bench: object
    front: object
    mux_gate: object
    c_mux: float
    slice_gate: object
    inverter: object

    def tapers(self, taper_count, c_slices):
        """Taper stages sized by equal effort from the mux into c_slices, each built of the taper set."""
        if not taper_count:
            return []
        into = sizing.size_gate_path([self.mux_gate] + [self.inverter] * taper_count, self.c_mux, c_slices,
                                     self.engine.process.tau)
        return [cases.taper(c / self.engine.c_unit, self.engine) for c in into.c_in[1:]]

    def predict(self, stages, slice_cell, count, exact, c_slices, load):
        slices = cases.Stage("slices", slice_cell, count, exact, self.slice_gate, c_slices)
        return cases.finish({"load": load}, [self.bench, self.front, *stages, slices], self.engine).predicted


def engine_path(pair, engine_data):
    """The x1 slice's fitted g and p stand for every size, since x2 and x4 scale the predriver with the
    final stage; C_in is each size's own, from the Liberty."""
    if pair not in PAIRS or pair == "kit":
        raise DriverError(f"the engine sizes our pairs only, not {pair!r}")
    mux, family, _ = PAIRS[pair]
    process = engine_data.process
    mux_gate, c_mux = engine_data.inputs[(mux, "A0")]
    slice_gate, _ = engine_data.inputs[(family.format(1), "A")]
    bench = cases.Stage("bench", "swd_inv_1", 1, 1.0, cases.inverter_gate(process, "swd_inv_1"), engine_data.c_unit)
    front = cases.Stage("mux", mux, 1, 1.0, mux_gate, c_mux, "A0")
    return EnginePath(pair, engine_data, bench, front, mux_gate, c_mux, slice_gate,
                      cases.inverter_gate(process, "taper"))


def tapers_for(pair, slices, load, engine_data, liberty, max_tapers=cases.MAX_TAPERS):
    """The engine's taper stages in front of the given slices, as "COUNT x CELL", and the prediction: every
    taper count is sized into the slices' input capacitance and the fastest as built is kept."""
    path = engine_path(pair, engine_data)
    for cell in slices:
        slice_size(pair, cell)
    c_slices = sum(slice_input(cell, liberty) for cell in slices)
    options = []
    for taper_count in range(max_tapers + 1):
        stages = path.tapers(taper_count, c_slices)
        predicted = path.predict(stages, slices[0], len(slices), float(len(slices)), c_slices, load)
        options.append((round(predicted * 1e15), taper_count, [f"{stage.count} x {stage.cell}" for stage in stages],
                        predicted))
    _, _, tapers, predicted = min(options)
    return tapers, predicted


def size(pair, slice_cell_size, load, engine_data, liberty, target=None, max_tapers=cases.MAX_TAPERS):
    """The engine's driver of a pair into load with slices of one size.

    For each taper count the equal-effort path gives the slice count, and the tapers are sized again
    into the slices as rounded. Without a target the fastest of these predictions as built is kept.
    With one, every slice count up to the rounded one is tried as well, and the least area predicted
    within the target is kept, or the fastest as above where none is."""
    path = engine_path(pair, engine_data)
    mux, family, sizes = PAIRS[pair]
    if slice_cell_size not in sizes:
        raise DriverError(f"no slice of size {slice_cell_size} in {pair}")
    process = engine_data.process
    slice_cell = family.format(slice_cell_size)
    c_slice = slice_input(slice_cell, liberty)
    try:
        areas = {cell: cell_area(cell) for cell in (mux, slice_cell, *cases.TAPER_CELLS)}
    except LefError as error:
        raise DriverError(str(error)) from None

    def build(taper_count, count, exact):
        stages = path.tapers(taper_count, count * c_slice)
        predicted = path.predict(stages, slice_cell, count, exact, count * c_slice, load)
        area = areas[mux] + count * areas[slice_cell] + sum(areas[s.cell] * s.count for s in stages)
        return Sized(pair, slice_cell_size, [(s.cell, s.count) for s in stages], count, predicted, exact, area)

    sized_counts, candidates = [], []
    for taper_count in range(max_tapers + 1):
        sized = sizing.size_gate_path([path.mux_gate] + [path.inverter] * taper_count + [path.slice_gate], path.c_mux,
                                      load, process.tau)
        exact = sized.c_in[-1] / c_slice
        count = max(1, math.floor(exact + 0.5))
        sized_counts.append(build(taper_count, count, exact))
        if target is not None:
            candidates += [build(taper_count, k, exact) for k in range(1, count + 1)]
    fastest = min(sized_counts, key=lambda c: round(c.predicted * 1e15))
    meeting = [c for c in candidates if c.predicted <= target]
    if not meeting:
        return fastest
    return min(meeting, key=lambda c: (round(c.area, 6), round(c.predicted * 1e15)))


__all__ = ["Driver", "DriverError", "make", "read_drivers", "record", "size"]
