"""Hand figures of a driver beside its bench figures: (5), (8) and (9), and Liberty sums."""

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import driver as drivers
from . import runner, sizing, spice
from .kit import ROOT, KitError, load_yaml
from .liberty import syntax

SCHEMATICS = ROOT / "cells"
LIBRARIES = ROOT / "lib"
GRID = ROOT / "benches" / "liberty" / "grid.yaml"
KIT_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{}.lib"
RAILS = ("VDD", "VSS")
EMPTY_CELLS = ("swd_slicetap", "swd_sliceend")
LOAD = 300e-15

# PRBS7 moves every data node 64 times in its 127 bits, 32 of them rising, and S on every bit
BITS = 127
RISING = 32 / BITS
TRANSITIONS = 64 / BITS
SELECT_TRANSITIONS = 1.0

# The engine's parameters come from benches/params/sg13g2_tt.yaml
ENGINE_CORNER = "tt"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
PREFIXES = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)
MOS_MODEL = re.compile(r"sg13_(?:lv|hv)_([np])mos", re.I)


class AnalyticError(Exception):
    pass


# Schematics

@dataclass(frozen=True)
class Device:
    name: str
    kind: str        # n or p
    drain: str
    gate: str
    source: str
    width: float     # m, every finger and m= copy


def spice_number(text, where):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise AnalyticError(f"{where}: cannot read the number {text!r}")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def subckt_cards(path, cell):
    """(ports, cards) of one subcircuit, each card joined over its + lines."""
    try:
        ports, text = spice.read_subckt(path, cell)
    except spice.SpiceError as error:
        raise AnalyticError(str(error)) from None
    cards = re.sub(r"\n\+", " ", text).splitlines()
    start = next(i for i, card in enumerate(cards)
                 if card[:7].lower() == ".subckt" and card.split()[1:2] == [cell])
    body = []
    for card in cards[start + 1:]:
        if card.strip().lower().startswith(".ends"):
            return ports, body
        if card.strip() and not card.lstrip().startswith(("*", "$", ".")):
            body.append(card.split())
    raise AnalyticError(f"{path}: {cell} has no .ENDS")


def schematic(cell, schematics=SCHEMATICS):
    """The netlist that holds a cell: the kit's CDL for sg13g2_ cells, cells/<cell>.cdl for ours."""
    if cell.startswith("sg13g2_"):
        try:
            return runner.kit()[1] / KIT_CDL
        except runner.RunError as error:
            raise AnalyticError(str(error)) from None
    return Path(schematics) / f"{cell}.cdl"


def devices(cell, schematics=SCHEMATICS, nets=None, prefix="", depth=0, path=None):
    """Every MOS device of a cell, flattened through its subcircuit instances. Nets keep the cell's port
    names, and an instance's inner nets get the instance name in front.

    An instance's cell is looked up in the parent's netlist first, then where schematic() says."""
    if depth > 16:
        raise AnalyticError(f"{cell}: subcircuits nest more than 16 deep")
    path = path or schematic(cell, schematics)
    ports, cards = subckt_cards(path, cell)
    nets = nets or {port: port for port in ports}

    def net(name):
        return nets.get(name, f"{prefix}{name}")

    found = []
    for tokens in cards:
        where = f"{path}: {cell} {tokens[0]}"
        head = tokens[0][0].upper()
        if head == "M":
            if len(tokens) < 6:
                raise AnalyticError(f"{where} is not a MOS card")
            model = MOS_MODEL.fullmatch(tokens[5])
            if not model:
                raise AnalyticError(f"{where}: unknown device model {tokens[5]}")
            values = dict(token.lower().split("=", 1) for token in tokens[6:] if "=" in token)
            if "w" not in values:
                raise AnalyticError(f"{where} has no w=")
            width = spice_number(values["w"], where) * spice_number(values.get("m", "1"), where)
            found.append(Device(prefix + tokens[0], model[1].lower(), net(tokens[1]), net(tokens[2]),
                                net(tokens[3]), width))
        elif head == "X":
            positional = [token for token in tokens[1:] if "=" not in token]
            inner = positional[-1]
            inner_path = path if defines(path, inner) else schematic(inner, schematics)
            inner_ports, _ = subckt_cards(inner_path, inner)
            if len(positional) - 1 != len(inner_ports):
                raise AnalyticError(f"{where} connects {len(positional) - 1} nets to {inner}, which has "
                                    f"{len(inner_ports)} ports")
            mapping = {port: net(name) for port, name in zip(inner_ports, positional[:-1])}
            found += devices(inner, schematics, mapping, f"{prefix}{tokens[0]}.", depth + 1, inner_path)
    return found


def defines(path, cell):
    try:
        spice.read_subckt(path, cell)
    except spice.SpiceError:
        return False
    return True


def select_devices(found, select="S", ports=()):
    """The devices that switch with the select only: those whose gate is S, or a net that only such
    devices drive between the rails and other such nets.

    The TG mux's X is reached through S-gated pass devices from A0 and A1, so it is a data net. A net
    counts as select only where every device on it leads to a rail or another select net."""
    nets = {select}
    channel = {}
    for device in found:
        channel.setdefault(device.drain, []).append((device, device.source))
        channel.setdefault(device.source, []).append((device, device.drain))
    while True:
        grown = set(nets)
        for net, ends in channel.items():
            if net in RAILS or net in ports or net in grown:
                continue
            if all(device.gate in nets and (other in RAILS or other in nets) for device, other in ends):
                grown.add(net)
        if grown == nets:
            return [device for device in found if device.gate in nets]
        nets = grown


@dataclass(frozen=True)
class Widths:
    wn_final: float      # m, the final NMOS on Z over every slice
    wp_final: float      # m
    beta: float
    total: float         # m, Wn + Wp of every device of the driver
    data: float          # m, the part that switches with the data
    select: float        # m, the part that switches with S only
    cells: tuple         # (cell, instances, Wn + Wp of one instance in m)


def driver_cells(driver):
    """The cells of a driver, left to right, repeated as they stand."""
    if driver.kit:
        return [driver.mux] + [stage.cell for stage in driver.tapers for _ in range(stage.count)] + list(driver.slices)
    return drivers.members(driver)


def widths(driver, schematics=SCHEMATICS):
    cells = driver_cells(driver)
    flat = {cell: devices(cell, schematics) for cell in dict.fromkeys(cells)}

    # taps and end caps
    for cell in EMPTY_CELLS:
        if flat.get(cell):
            raise AnalyticError(f"{cell} holds {len(flat[cell])} transistors; a tap or end cap must hold none")

    # final stage
    wn = wp = 0.0
    for cell in driver.slices:
        ports, _ = subckt_cards(schematic(cell, schematics), cell)
        if "Z" not in ports:
            raise AnalyticError(f"{cell} has no port Z")
        on_z = [device for device in flat[cell] if "Z" in (device.drain, device.source)]
        if not on_z:
            raise AnalyticError(f"{cell}: no device reaches Z")
        wn += sum(device.width for device in on_z if device.kind == "n")
        wp += sum(device.width for device in on_z if device.kind == "p")
    if wn <= 0 or wp <= 0:
        raise AnalyticError(f"{driver.name}: the final stage needs NMOS and PMOS on Z")

    # data and select
    mux_ports, _ = subckt_cards(schematic(driver.mux, schematics), driver.mux)
    if "S" not in mux_ports:
        raise AnalyticError(f"{driver.mux} has no port S")
    select = sum(device.width for device in select_devices(flat[driver.mux], "S", mux_ports))
    counts = {cell: cells.count(cell) for cell in flat}
    one = {cell: sum(device.width for device in found) for cell, found in flat.items()}
    total = sum(one[cell] * counts[cell] for cell in flat)
    return Widths(wn, wp, wp / wn, total, total - select, select,
                  tuple((cell, counts[cell], one[cell]) for cell in flat))


# Analytic predictions

@dataclass(frozen=True)
class Predictions:
    stages: int
    path_effort: float       # load over swd_inv_1's input capacitance
    stage_effort: float
    delay: float             # s, (5)
    wn_final: float          # m
    beta: float
    data_rate: float         # bit/s, (8)
    energy_load: float       # J per bit, the load at the data activity
    energy_data: float       # J per bit, C_p of the data devices at the data activity
    energy_select: float     # J per bit, C_p of the select devices, charged on every bit
    energy_per_bit: float    # J, (9) at the PRBS7 activity
    energy_every_bit: float  # J, (9) over (8), every node charged on every bit
    corner: str
    engine_corner: str
    caveat: str              # empty where the engine was measured at this corner


def predictions(driver, engine, condition, load=LOAD):
    """(5), (8) and (9) of a driver, from its widths and the engine's parameters.

    (9) charges OUT and every data node on 32 of the 127 bits and one of the mux's S nodes on every
    bit (DR26)."""
    process = engine.process
    found = widths(driver)
    try:
        stages = drivers.record(driver, area=0.0)["stages_from_bench"]
        effort = sizing.path_effort(load, engine.c_unit)
        stage_effort = sizing.stage_effort(effort, stages)
        delay = sizing.chain_delay(process.tau, stages, stage_effort, process.p_inv)
        vdd = float(condition["vdd"])
        rate = sizing.data_rate(vdd, process.j_dn, found.wn_final, load, process.c_p, found.beta)
    except (drivers.DriverError, sizing.SizingError, KeyError) as error:
        raise AnalyticError(f"{driver.name}: {error}") from None

    energy_load = vdd ** 2 * RISING * load
    energy_data = vdd ** 2 * RISING * process.c_p * found.data
    energy_select = vdd ** 2 * SELECT_TRANSITIONS * process.c_p * found.select
    # (9) over (8)
    every_bit = (load + process.c_p * found.total) * vdd ** 2
    name = condition.get("name", condition.get("process", "?"))
    caveat = ""
    if condition.get("process") != ENGINE_CORNER:
        caveat = (f"the engine's tau, p_inv, C_p and J_D,n are measured at {ENGINE_CORNER} only, and stand "
                  f"here for {name}")
    return Predictions(stages, effort, stage_effort, delay, found.wn_final, found.beta, rate, energy_load,
                       energy_data, energy_select, energy_load + energy_data + energy_select, every_bit, name,
                       ENGINE_CORNER, caveat)


# Liberty

@dataclass(frozen=True)
class Units:
    time: float          # s
    capacitance: float   # F
    voltage: float       # V
    leakage: float       # W
    energy: float        # J, capacitance times voltage squared
    slew_derate: float


def condition_of(corner):
    if isinstance(corner, dict):
        return corner
    try:
        return spice.corner(corner)
    except spice.SpiceError as error:
        raise AnalyticError(str(error)) from None


def liberty_path(cell, condition, liberty=None):
    """Our library of the corner for our cells, the kit's for sg13g2_ cells; liberty may give either
    path ({"ours": path, "kit": path})."""
    liberty = liberty or {}
    if cell.startswith("sg13g2_"):
        if "kit" in liberty:
            return Path(liberty["kit"])
        try:
            return runner.kit()[1] / KIT_LIBERTY.format(condition["library"])
        except runner.RunError as error:
            raise AnalyticError(str(error)) from None
    if "ours" in liberty:
        return Path(liberty["ours"])
    return syntax.library_path(LIBRARIES, condition)


@lru_cache(maxsize=8)
def _read(path, stamp):
    return syntax.read_liberty(path)


def library(path):
    path = Path(path)
    if not path.is_file():
        raise AnalyticError(f"{path} is missing")
    try:
        return _read(str(path), path.stat().st_mtime_ns)
    except syntax.LibertyError as error:
        raise AnalyticError(str(error)) from None


def unit_value(text, symbol, where):
    """SI value of a unit such as 1ns, 1pW or 1pf, whose symbol is s, W, F or V."""
    match = re.fullmatch(rf"\s*([0-9.]+)?\s*([a-zA-Z]?){symbol}\s*", text or "", re.I)
    if not match or match[2] not in PREFIXES:
        raise AnalyticError(f"{where}: cannot read the unit {text!r} as a multiple of {symbol}")
    return float(match[1] or 1) * PREFIXES[match[2]]


def units(path):
    group = library(path)
    attributes = group.attributes
    for name in ("time_unit", "voltage_unit", "leakage_power_unit"):
        if name not in attributes:
            raise AnalyticError(f"{path} gives no {name}")
    load_unit = group.complex.get("capacitive_load_unit")
    if not load_unit or len(load_unit) != 2:
        raise AnalyticError(f"{path} gives no capacitive_load_unit")
    capacitance = float(load_unit[0]) * unit_value(load_unit[1], "F", f"{path} capacitive_load_unit")
    voltage = unit_value(attributes["voltage_unit"], "V", f"{path} voltage_unit")
    return Units(unit_value(attributes["time_unit"], "s", f"{path} time_unit"), capacitance, voltage,
                 unit_value(attributes["leakage_power_unit"], "W", f"{path} leakage_power_unit"),
                 capacitance * voltage ** 2, float(attributes.get("slew_derate_from_library", 1)))


def slew_thresholds(path):
    """(low, high) in percent; both edges must measure 20 to 80 % to stand beside the bench's tr and tf."""
    attributes = library(path).attributes
    found = set()
    for edge in ("rise", "fall"):
        try:
            found.add((float(attributes[f"slew_lower_threshold_pct_{edge}"]),
                       float(attributes[f"slew_upper_threshold_pct_{edge}"])))
        except KeyError as error:
            raise AnalyticError(f"{path} gives no {error.args[0]}") from None
    if found != {(syntax.SLEW_LOW_PCT, syntax.SLEW_HIGH_PCT)}:
        raise AnalyticError(f"{path} measures slews at {sorted(found)} %, not "
                            f"{syntax.SLEW_LOW_PCT} to {syntax.SLEW_HIGH_PCT} %")
    return syntax.SLEW_LOW_PCT, syntax.SLEW_HIGH_PCT


def cell_of(path, cell):
    try:
        return syntax.cell_group(library(path), cell, path)
    except syntax.LibertyError as error:
        raise AnalyticError(str(error)) from None


def pin_of(path, cell, pin):
    pins = cell_of(path, cell).find("pin", pin)
    if not pins:
        raise AnalyticError(f"{path}: {cell} has no pin {pin}")
    return pins[0]


def output_pin(path, cell):
    outputs = [pin for pin in cell_of(path, cell).find("pin") if pin.attributes.get("direction") == "output"]
    if len(outputs) != 1:
        raise AnalyticError(f"{path}: {cell} has {len(outputs)} output pins, not one")
    return outputs[0]


def capacitance(path, cell, pin):
    """A pin's capacitance in F."""
    text = pin_of(path, cell, pin).attributes.get("capacitance")
    try:
        return float(text) * units(path).capacitance
    except (TypeError, ValueError):
        raise AnalyticError(f"{path}: {cell} {pin} gives no capacitance, or one of {text!r}") from None


def expression(text, where):
    """A Liberty function or when, with the kit's * and + read as & and |."""
    try:
        return syntax.parse_function(text.replace("*", "&").replace("+", "|"))
    except syntax.LibertyError as error:
        raise AnalyticError(f"{where}: {error}") from None


def holds(tree, state, where):
    try:
        return syntax.evaluate(tree, state)
    except syntax.LibertyError as error:
        raise AnalyticError(f"{where}: {error}") from None


def arc(path, cell, output, pin, kind):
    """(slews, loads, rows) of one table of a combinational arc without when."""
    try:
        return syntax.arc_table(library(path), cell, output, pin, kind, path)
    except syntax.LibertyError as error:
        raise AnalyticError(str(error)) from None


def arc_sense(path, cell, output, pin):
    """+1 where the output follows the pin, -1 where it inverts."""
    groups = [timing for timing in pin_of(path, cell, output).find("timing")
              if timing.attributes.get("related_pin") == pin and not timing.attributes.get("when")
              and timing.attributes.get("timing_type", "combinational") == "combinational"]
    senses = {timing.attributes.get("timing_sense") for timing in groups}
    if senses == {"positive_unate"}:
        return 1
    if senses == {"negative_unate"}:
        return -1
    raise AnalyticError(f"{path}: {cell} {pin} to {output} is not unate ({sorted(map(str, senses))})")


def own(path, cell, output, edge):
    """The output's own capacitance in F that its table index holds besides the external load."""
    try:
        return syntax.own_load(library(path), cell, output, edge, path) * units(path).capacitance
    except syntax.LibertyError as error:
        raise AnalyticError(str(error)) from None


def read_at(table, slew, load, path):
    """A table at a slew in s and a load in F, in the library's units."""
    scale = units(path)
    return syntax.interpolate(*table, slew / scale.time, load / scale.capacitance)


def nominal_slew():
    """The slew in s at which our Liberty's nominal figures are taken, used for the kit's cells as well."""
    try:
        slew = load_yaml(GRID).get("nominal", {}).get("slew_ns")
    except KitError as error:
        raise AnalyticError(str(error)) from None
    if isinstance(slew, bool) or not isinstance(slew, (int, float)) or slew <= 0:
        raise AnalyticError(f"{GRID} gives no nominal slew_ns")
    return slew * 1e-9


# The driver as Liberty sees it

@dataclass(frozen=True)
class Front:
    cell: str
    count: int
    pin: str             # the input on the data path
    output: str
    external: float      # F on each instance's output: the next stage's inputs shared out
    path: Path


def three_state(path, cell):
    """The name of a slice's three-state output."""
    found = [pin.args[0] for pin in cell_of(path, cell).find("pin") if "three_state" in pin.attributes]
    if len(found) != 1:
        raise AnalyticError(f"{path}: {cell} has {len(found)} three-state outputs, not one")
    return found[0]


def front_end(driver, condition, liberty):
    """The mux and each taper stage, from A0 to the slices' A."""
    stages = [(driver.mux, 1, "A0")] + [(stage.cell, stage.count, "A") for stage in driver.tapers]
    paths = [liberty_path(cell, condition, liberty) for cell, _, _ in stages]
    slices = sum(capacitance(liberty_path(cell, condition, liberty), cell, "A") for cell in driver.slices)
    following = [count * capacitance(path, cell, "A")
                 for (cell, count, _), path in zip(stages[1:], paths[1:])] + [slices]
    return [Front(cell, count, pin, output_pin(path, cell).args[0], load / count, path)
            for (cell, count, pin), path, load in zip(stages, paths, following)]


def flip(edge):
    return "fall" if edge == "rise" else "rise"


def input_slew(driver, condition, liberty, edge):
    """The slew in s at the slices' A on one edge: the nominal slew at the mux's A0, carried through
    every stage at its actual load."""
    front = front_end(driver, condition, liberty)

    # each stage's output edge, back from the slices' A
    edges = [edge]
    for stage in reversed(front[1:]):
        sense = arc_sense(stage.path, stage.cell, stage.output, stage.pin)
        edges.insert(0, edges[0] if sense > 0 else flip(edges[0]))

    slew = nominal_slew()
    for stage, out_edge in zip(front, edges):
        table = arc(stage.path, stage.cell, stage.output, stage.pin, f"{out_edge}_transition")
        load = stage.external + own(stage.path, stage.cell, stage.output, out_edge)
        scale = units(stage.path)
        slew = read_at(table, slew, load, stage.path) * scale.time * scale.slew_derate
    return slew


def slice_shares(driver, condition, liberty, load, edge, slew):
    """The load each slice drives on one output edge, in F: load/K for equal slices, split by the slices'
    drive (one over their transition at load/K) where their sizes differ."""
    count = len(driver.slices)
    if len(set(driver.slices)) == 1:
        return [load / count] * count
    drive = []
    for cell in driver.slices:
        path = liberty_path(cell, condition, liberty)
        output = three_state(path, cell)
        transition = read_at(arc(path, cell, output, "A", f"{edge}_transition"), slew,
                             load / count + own(path, cell, output, edge), path)
        drive.append(1 / transition)
    return [load * share / sum(drive) for share in drive]


# Hand figures

@dataclass(frozen=True)
class LeakagePart:
    cell: str
    count: int
    state: dict
    power: float     # W, one instance
    source: str      # the when that matched, cell_leakage_power, or no devices


@dataclass(frozen=True)
class Leakage:
    data: int        # level at A0
    power: float     # W
    current: float   # A from VDD
    vdd: float
    parts: tuple


def cell_leakage(path, cell, state):
    """(W, source) of a cell in one full input state: the leakage_power whose when holds, or
    cell_leakage_power where the cell has no state groups."""
    group = cell_of(path, cell)
    scale = units(path).leakage
    states = [entry for entry in group.find("leakage_power") if entry.attributes.get("when")]
    matching = [entry for entry in states
                if holds(expression(entry.attributes["when"], f"{path}: {cell} leakage"), state,
                         f"{path}: {cell} leakage when {entry.attributes['when']}")]
    if len(matching) > 1:
        raise AnalyticError(f"{path}: {cell} has {len(matching)} leakage states that hold in {state}")
    if matching:
        when = matching[0].attributes["when"]
        if "value" not in matching[0].attributes:
            raise AnalyticError(f"{path}: {cell} leakage when {when} has no value")
        return float(matching[0].attributes["value"]) * scale, f"when {when}"
    if states:
        raise AnalyticError(f"{path}: {cell} has leakage states, none of which holds in {state}")
    if "cell_leakage_power" not in group.attributes:
        raise AnalyticError(f"{path}: {cell} gives no leakage")
    return float(group.attributes["cell_leakage_power"]) * scale, "cell_leakage_power"


def output_level(path, cell, state):
    pin = output_pin(path, cell)
    if "function" not in pin.attributes:
        raise AnalyticError(f"{path}: {cell} {pin.args[0]} has no function")
    where = f"{path}: {cell} {pin.args[0]}"
    return int(holds(expression(pin.attributes["function"], where), state, where))


def leakage_hand(driver, corner, liberty=None, schematics=SCHEMATICS):
    """The driver's leakage with every slice disabled, with A0 at 0 and at 1, indexed by that level.

    S and A1 sit at 0, so A0 is selected, and each stage takes the level that the one before it drives.
    A slice sits with EN at 0 (the kit's ebufn with TE_B at 1) and A at its stage's level. Taps and end
    caps count as zero once their schematics show no device."""
    condition = condition_of(corner)
    vdd = float(condition["vdd"])
    enable, level = drivers.ENABLE[driver.kit]
    empty = []
    if not driver.kit:
        for cell in EMPTY_CELLS:
            if devices(cell, schematics):
                raise AnalyticError(f"{cell} holds transistors, so its leakage is not zero")
            empty.append(LeakagePart(cell, drivers.members(driver).count(cell), {}, 0.0, "no devices"))

    results = []
    for data in (0, 1):
        parts = []
        path = liberty_path(driver.mux, condition, liberty)
        state = {"A0": data, "A1": 0, "S": 0}
        parts.append(LeakagePart(driver.mux, 1, state, *cell_leakage(path, driver.mux, state)))
        node = output_level(path, driver.mux, state)
        for stage in driver.tapers:
            path = liberty_path(stage.cell, condition, liberty)
            state = {"A": node}
            parts.append(LeakagePart(stage.cell, stage.count, state, *cell_leakage(path, stage.cell, state)))
            node = output_level(path, stage.cell, state)
        for cell in dict.fromkeys(driver.slices):
            path = liberty_path(cell, condition, liberty)
            state = {"A": node, enable: 1 - level}
            parts.append(LeakagePart(cell, driver.slices.count(cell), state, *cell_leakage(path, cell, state)))
        parts += empty
        power = sum(part.power * part.count for part in parts)
        results.append(Leakage(data, power, power / vdd, vdd, tuple(parts)))
    return tuple(results)


def offstate_capacitance_hand(driver, corner, liberty=None):
    """The sum of the slices' three-state output capacitance, in F."""
    condition = condition_of(corner)
    total = 0.0
    for cell in driver.slices:
        path = liberty_path(cell, condition, liberty)
        total += capacitance(path, cell, three_state(path, cell))
    return total


@dataclass(frozen=True)
class Transition:
    rise: float            # s, 20 to 80 %
    fall: float            # s
    shares: dict           # {edge: [F driven by each slice]}
    input_slews: dict      # {edge: s at the slices' A}
    thresholds: tuple      # (low, high) %
    split_by_drive: bool   # True where unequal slices share the load


def transition_hand(driver, corner, load=LOAD, liberty=None):
    """OUT's rise and fall time with every slice driving, from the slices' transition tables.

    Each slice is read at its share of the load plus its own output capacitance, at the slew that the
    stage before it gives into the K slices' A. Unequal slices split the load by their drive, taken as
    one over their transition at load/K. That is an approximation, and the figure is then the mean of
    the slices' transitions weighted by their shares."""
    condition = condition_of(corner)
    thresholds = None
    for cell in dict.fromkeys(driver.slices):
        path = liberty_path(cell, condition, liberty)
        thresholds = slew_thresholds(path)
        # Z's edge is A's edge only where the slice follows A
        if arc_sense(path, cell, three_state(path, cell), "A") < 0:
            raise AnalyticError(f"{path}: {cell} inverts A, and a slice must follow it")

    result, shares, slews = {}, {}, {}
    for edge in ("rise", "fall"):
        slews[edge] = input_slew(driver, condition, liberty, edge)
        shares[edge] = slice_shares(driver, condition, liberty, load, edge, slews[edge])
        total = 0.0
        for cell, share in zip(driver.slices, shares[edge]):
            path = liberty_path(cell, condition, liberty)
            output = three_state(path, cell)
            transition = read_at(arc(path, cell, output, "A", f"{edge}_transition"), slews[edge],
                                 share + own(path, cell, output, edge), path)
            total += share * transition * units(path).time * units(path).slew_derate
        result[edge] = total / load
    return Transition(result["rise"], result["fall"], shares, slews, thresholds, len(set(driver.slices)) > 1)


@dataclass(frozen=True)
class Energy:
    total: float              # J per bit
    load: float               # C V^2 of the load at the data activity
    outputs: float            # the slices' Z capacitance
    nodes: float              # the input capacitance of every stage after the mux
    internal_data: float      # the cells' internal energy on the data path
    internal_select: float    # the mux's internal energy from S
    parts: tuple              # (cell, instances, edge, J of one instance, the arc it was read from)


def internal(path, cell, output, pin, slew, load, edge):
    """Internal energy in J of one output edge from pin, at a slew in s and a load in F."""
    groups = [group for group in pin_of(path, cell, output).find("internal_power")
              if group.attributes.get("related_pin") == pin and not group.attributes.get("when")]
    if len(groups) != 1:
        raise AnalyticError(f"{path}: {cell} has {len(groups)} internal_power groups from {pin} to {output} "
                            f"without when, not one")
    tables = groups[0].find(f"{edge}_power")
    if not tables:
        raise AnalyticError(f"{path}: {cell} {pin} to {output} has no {edge}_power")
    try:
        table = syntax.table(tables[0], library(path), f"{path}: {cell} {pin} to {output} {edge}_power")
    except syntax.LibertyError as error:
        raise AnalyticError(str(error)) from None
    return read_at(table, slew, load + own(path, cell, output, edge), path) * units(path).energy


def passive(path, cell, pin, slew):
    """An input's own energy in J per edge, the mean of its rise and fall, from the group without when
    or, where every group has one, the mean of the groups."""
    groups = pin_of(path, cell, pin).find("internal_power")
    if not groups:
        raise AnalyticError(f"{path}: {cell} {pin} has no internal_power")
    plain = [group for group in groups if not group.attributes.get("when")]
    values = []
    for group in plain or groups:
        for edge in ("rise", "fall"):
            tables = group.find(f"{edge}_power")
            if not tables:
                raise AnalyticError(f"{path}: {cell} {pin} has no {edge}_power")
            values.append(one_dimensional(path, tables[0], slew, f"{cell} {pin} {edge}_power"))
    return sum(values) / len(values) * units(path).energy


def one_dimensional(path, group, slew, where):
    """A table on the input slew alone, read at a slew in s; the index may sit in the template."""
    index = group.complex.get("index_1")
    if index is None:
        template = next(iter(library(path).find("power_lut_template", group.args[0] if group.args else None)), None)
        index = template and template.complex.get("index_1")
    if not index:
        raise AnalyticError(f"{path}: {where} has no index_1")
    try:
        slews = syntax.numbers(index[0], where)
        rows = [syntax.numbers(row, where) for row in group.complex.get("values", [])]
    except syntax.LibertyError as error:
        raise AnalyticError(str(error)) from None
    if len(rows) != 1 or len(rows[0]) != len(slews):
        raise AnalyticError(f"{path}: {where} is not one row of {len(slews)}")
    return syntax.interpolate(slews, [0.0, 1.0], [[v, v] for v in rows[0]], slew / units(path).time, 0.0)


def energy_hand(driver, corner, load=LOAD, liberty=None):
    """Energy per bit over PRBS7 by hand: C V^2 of the load, the slices' Z and the data nodes after the mux
    on 32 of the 127 bits, the data-path cells' internal energy on 64 transitions, and the mux's own S
    energy on every bit.

    Internal energy is read at the nominal slew and each cell's actual load, the mean of the rise and
    the fall. The mux's output edge is counted once, on the data side (A0 and A1 averaged), and S adds
    the input energy of an edge that moves no output, which its pin's internal_power gives."""
    condition = condition_of(corner)
    vdd = float(condition["vdd"])
    slew = nominal_slew()

    # capacitance charged from VDD
    outputs = offstate_capacitance_hand(driver, condition, liberty)
    nodes = sum(stage.count * capacitance(liberty_path(stage.cell, condition, liberty), stage.cell, "A")
                for stage in driver.tapers)
    nodes += sum(capacitance(liberty_path(cell, condition, liberty), cell, "A") for cell in driver.slices)

    # internal energy on the data path
    parts, data = [], 0.0
    for edge in ("rise", "fall"):
        for index, stage in enumerate(front_end(driver, condition, liberty)):
            pins = ("A0", "A1") if index == 0 else (stage.pin,)
            each = sum(internal(stage.path, stage.cell, stage.output, pin, slew, stage.external, edge)
                       for pin in pins) / len(pins)
            parts.append((stage.cell, stage.count, edge, each, f"{' and '.join(pins)} to {stage.output}"))
            data += stage.count * each / 2
        for cell, share in zip(driver.slices, slice_shares(driver, condition, liberty, load, edge, slew)):
            path = liberty_path(cell, condition, liberty)
            output = three_state(path, cell)
            each = internal(path, cell, output, "A", slew, share, edge)
            parts.append((cell, 1, edge, each, f"A to {output}"))
            data += each / 2

    # the mux's S
    select = passive(liberty_path(driver.mux, condition, liberty), driver.mux, "S", slew)
    parts.append((driver.mux, 1, "rise and fall", select, "S input"))

    terms = {"load": vdd ** 2 * RISING * load, "outputs": vdd ** 2 * RISING * outputs,
             "nodes": vdd ** 2 * RISING * nodes, "internal_data": TRANSITIONS * data,
             "internal_select": SELECT_TRANSITIONS * select}
    return Energy(sum(terms.values()), parts=tuple(parts), **terms)
