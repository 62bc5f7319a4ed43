"""Our Liberty check of the three-state outputs, which signoff's arcs check does not compare.

`make liberty-check` measures again, on the netlists that `signoff extract` writes, the off-state
capacitance of every three-state pin and every point of its disable tables, and compares them with
the Liberty of each corner. Its decks are written apart from the characteriser's: ngspice only
writes the waveforms, and the charges, crossings and delays are worked out here in Python. The
definitions (the hand-over delay on a pulled output, the turn-off time of the current into a held
one) are the characteriser's, which doc/characterisation.md states.
"""

import itertools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import runner
from ..kit import load_catalogue
from ..spice import SpiceError, corner, model_lines, ramp_s, read_subckt, read_waveforms
from .characterise import (EXTRACTED, HOLD_SHARE, characterised_cells, disable_figures, handover_delay, integral,
                           load_grid, pull_ohm)
from .syntax import (LibertyError, arc_table, cell_arcs, cell_group, disabled_states, library_path,
                     own_load, read_liberty, state_name, table_entry)

# The tolerances stated in doc/characterisation.md
CAPACITANCE_SHARE = 0.05
DELAY_SHARE, DELAY_FLOOR_S = 0.05, 2e-12

RUNS = runner.RUNS / "liberty_check"
T0 = 0.1e-9
SETTLE_S = 1e-9
# Past the edge of a disable run, longer than the characteriser's 0.3 ns
DISABLE_SETTLE_S = 0.5e-9
# First and printed step, and the largest step that ngspice may take. A fixed 0.5 ps step cost
# twice the time and moved no measured figure by more than 0.07 ps (doc/ci.md).
STEP_S = 0.5e-12
MAX_STEP_S = 1e-12
CAPACITANCES = ("rise_capacitance", "fall_capacitance", "capacitance")


class CheckError(Exception):
    pass


# Decks

CHECK_DECK = """\
* Liberty check: {title}, at {corner}
{models}
.temp {temp}
.include {netlist}

xdut {ports} {cell}
vvdd VDD 0 {vdd}
vvss VSS 0 0
{inputs}
{sources}

.options reltol=1e-4 abstol=1e-14
.control
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {max_step}
wrdata {waves}
.endc
.end
"""


def _common(cell, side, condition, kit_root, netlist):
    vdd = condition["vdd"]
    return dict(cell=cell, corner=condition["name"],
                models=model_lines(condition, kit_root), temp=f"{condition['temp']:g}", vdd=f"{vdd:g}",
                netlist=netlist.name, ports=" ".join(read_subckt(netlist, cell)[0]),
                inputs="\n".join(f"vin_{pin} {pin} 0 {vdd if level else 0:g}" for pin, level in side.items()),
                step=f"{STEP_S:g}", max_step=f"{MAX_STEP_S:g}")


def offstate_deck(cell, pin, side, slew_ns, condition, kit_root, netlist):
    edge = ramp_s(slew_ns)
    width = SETTLE_S
    sources = (f"* {pin} rises at t0 and falls once the charge has settled\n"
               f"vz {pin} 0 pulse(0 {condition['vdd']:g} {T0:g} {edge:g} {edge:g} {width:g} 1)")
    return CHECK_DECK.format(title=f"off-state capacitance of {cell} {pin} with {state_name(side)}", sources=sources,
                             stop=f"{T0 + 2 * edge + width + SETTLE_S:g}", waves="offstate.txt i(vz)",
                             **_common(cell, side, condition, kit_root, netlist))


def disable_deck(cell, output, pin, rising, side, level, slew_ns, pull, condition, kit_root, netlist):
    """Two copies of the cell on one pin edge: xdut with its output held, xpull with its output pulled."""
    vdd, edge = condition["vdd"], ramp_s(slew_ns)
    start, end = (0, vdd) if rising else (vdd, 0)
    common = _common(cell, side, condition, kit_root, netlist)
    ports = common["ports"].split()
    pulled = " ".join(f"{output}_pull" if port == output else port for port in ports)
    sources = (f"vpin {pin} 0 pulse({start:g} {end:g} {T0:g} {edge:g} {edge:g} 1 2)\n"
               "* the output is held, so the driver's current flows into vhold until it turns off\n"
               f"vhold {output} 0 {vdd * HOLD_SHARE:g}\n"
               "* the second copy hands its output over to a resistor toward the other rail\n"
               f"xpull {pulled} {cell}\n"
               f"rpull {output}_pull rail {pull:g}\n"
               f"vrail rail 0 {0 if level else vdd:g}")
    return CHECK_DECK.format(title=f"{pin} disables {output} of {cell} with {state_name(side)}, {slew_ns:g} ns slew",
                             sources=sources, stop=f"{T0 + edge + DISABLE_SETTLE_S:g}",
                             waves=f"disable.txt v({pin}) i(vhold) v({output}_pull)", **common)


# Waveforms

def waveforms(text, names, where):
    try:
        return read_waveforms(text, names, where)
    except SpiceError as error:
        raise CheckError(str(error)) from None


def offstate_charges(waves, slew_ns, vdd, where):
    """Capacitance over a full swing of the rising and the falling edge, in farads."""
    time, current = waves["time"], waves["i(vz)"]
    edge = ramp_s(slew_ns)
    fall_start = T0 + edge + SETTLE_S
    if time[-1] < fall_start + edge + SETTLE_S * 0.99:
        raise CheckError(f"{where}: the waveform ends before the falling edge has settled")
    # i(vz) flows from the node into the source, so the charge into the pin is its negative
    rise = -integral(time, current, T0, fall_start) / vdd
    fall = integral(time, current, fall_start, time[-1]) / vdd
    return {"rise": rise, "fall": fall}


def disable_times(waves, pin, output, level, vdd, where):
    """Hand-over delay and turn-off time of a disable edge by the characteriser's definitions, on this deck's
    waveforms."""
    time = waves["time"]
    try:
        delay = handover_delay(time, waves[f"v({pin.lower()})"], waves[f"v({output.lower()}_pull)"], T0, vdd, level)
        turn_off = disable_figures(time, waves[f"v({pin.lower()})"], waves["i(vhold)"], T0, vdd)["turn_off"]
    except LibertyError as error:
        raise CheckError(f"{where}: {error}") from None
    return {"delay": delay, "turn_off": turn_off}


# Measuring

@dataclass
class Expected:
    """One three-state output of a characterised cell, as the catalogue describes it."""
    cell: str
    output: str
    three_state: str
    disabled: list        # input states that float the output
    disables: list        # Arc of kind three_state_disable


def expected_outputs(cells=None, catalogue=None):
    catalogue = catalogue if catalogue is not None else load_catalogue()
    cells = cells if cells is not None else characterised_cells()
    found = []
    for cell in cells:
        entry = catalogue.get(cell)
        if entry is None:
            raise CheckError(f"{cell} is not in the cell catalogue")
        for output, condition in (entry.get("three_state") or {}).items():
            arcs = [arc for arc in cell_arcs(cell, entry)
                    if arc.kind == "three_state_disable" and arc.output == output]
            found.append(Expected(cell, output, condition, disabled_states(entry, output), arcs))
    if not found:
        raise CheckError("no characterised cell has a three-state output")
    return found


def measure(expected, condition, grid_of, extracted=EXTRACTED, runs=RUNS, parallel=None, out=sys.stdout):
    """Run every off-state and disable deck of one corner and combine them (below)."""
    kit_root = runner.kit()[1]
    vdd = condition["vdd"]
    jobs = []
    for item in expected:
        netlist = Path(extracted) / f"{item.cell}.spice"
        if not netlist.is_file():
            raise CheckError(f"{netlist} is missing; run signoff extract for {item.cell}")
        text = netlist.read_text()
        grid = grid_of(item.cell)
        for side in item.disabled:
            where = f"{item.cell}/{condition['name']} {item.output} with {state_name(side)}"
            deck = offstate_deck(item.cell, item.output, side, grid.nominal_slew, condition, kit_root, netlist)
            jobs.append((("offstate", item.cell, item.output, tuple(side.items())), where,
                         {netlist.name: text, "offstate.sp": deck}, "offstate.sp", "offstate.txt",
                         lambda waves, where=where, slew=grid.nominal_slew: offstate_charges(
                             waveforms(waves, ["i(vz)"], where), slew, vdd, where)))
        for arc in item.disables:
            rising = arc.edge == "rising"
            for (side, level), (index, slew) in itertools.product(arc.states, enumerate(grid.slews)):
                where = f"{item.cell}/{condition['name']} {arc.pin} disables {item.output} with {state_name(side)} " \
                        f"at {slew:g} ns"
                deck = disable_deck(item.cell, item.output, arc.pin, rising, side, level, slew, pull_ohm(grid.drive),
                                    condition, kit_root, netlist)
                jobs.append((("disable", item.cell, item.output, arc.pin, tuple(side.items()), level, index), where,
                             {netlist.name: text, "disable.sp": deck}, "disable.sp", "disable.txt",
                             lambda waves, where=where, pin=arc.pin, output=item.output, level=level: disable_times(
                                 waveforms(waves, [f"v({pin})", "i(vhold)", f"v({output}_pull)"], where),
                                 pin, output, level, vdd, where)))
    folders = runner.WorkerFolders(runs, min(parallel or runner.workers(), len(jobs)) or 1)

    def work(files, deck, output, parse):
        return lambda: parse(folders.run(files, deck, (output,))[1][output])

    print(f"liberty-check: {len(jobs)} ngspice runs at {condition['name']}", file=out, flush=True)
    try:
        results = runner.run_all([(where, work(files, deck, output, parse))
                                  for _, where, files, deck, output, parse in jobs], parallel)
    except runner.RunError as error:
        raise CheckError(str(error)) from None
    return combine([(key, results[where]) for key, where, *_ in jobs])


def combine(results):
    """The larger value over the side states: off-state capacitance {(cell, output): {rise, fall}} and
    disable times {(cell, output, pin): {(level, slew index): {delay, turn_off}}}."""
    offstate, disable = {}, {}
    for key, value in results:
        if key[0] == "offstate":
            caps = offstate.setdefault(key[1:3], {})
            for edge in ("rise", "fall"):
                caps[edge] = max(caps.get(edge, -math.inf), value[edge])
        else:
            _, cell, output, pin, _, level, index = key
            times = disable.setdefault((cell, output, pin), {}).setdefault((level, index), {})
            for name in ("delay", "turn_off"):
                times[name] = max(times.get(name, -math.inf), value[name])
    return offstate, disable


# Comparing

@dataclass
class Item:
    group: str        # cell/corner, pin and figure, one line of the summary
    where: str        # the point within the group
    figure: str       # the words that a failure prints
    liberty: float
    measured: float
    holds: bool
    unit: str


def capacitance_holds(liberty_f, measured_f):
    return abs(liberty_f - measured_f) <= CAPACITANCE_SHARE * abs(measured_f)


def delay_holds(liberty_s, measured_s):
    return abs(liberty_s - measured_s) <= max(DELAY_SHARE * abs(measured_s), DELAY_FLOOR_S)


def _pin_group(library, item, path):
    try:
        cell = cell_group(library, item.cell, path)
    except LibertyError as error:
        raise CheckError(str(error)) from None
    pins = cell.find("pin", item.output)
    if not pins:
        raise CheckError(f"{path}: {item.cell} has no pin {item.output}")
    pin = pins[0]
    given = pin.attributes.get("three_state")
    if given is None or given.replace(" ", "") != item.three_state.replace(" ", ""):
        raise CheckError(f"{path}: {item.cell} {item.output} has three_state {given!r}, "
                         f"not {item.three_state!r} as the catalogue says")
    return pin


def compare_offstate(library, item, corner_name, measured, path):
    pin = _pin_group(library, item, path)
    caps = measured[(item.cell, item.output)]
    values = {"rise_capacitance": caps["rise"], "fall_capacitance": caps["fall"],
              "capacitance": (caps["rise"] + caps["fall"]) / 2}
    items = []
    for attribute in CAPACITANCES:
        text = pin.attributes.get(attribute)
        if text is None:
            raise CheckError(f"{path}: {item.cell} {item.output} gives no off-state capacitance ({attribute})")
        try:
            given = float(text) * 1e-12
        except ValueError:
            raise CheckError(f"{path}: {item.cell} {item.output} {attribute} {text!r} is not a number") from None
        group = f"{item.cell}/{corner_name} {item.output} {attribute}"
        items.append(Item(group, "", "off-state capacitance", given, values[attribute],
                          capacitance_holds(given, values[attribute]), "fF"))
    return items


def compare_disable(library, item, corner_name, measured, grid, path):
    _pin_group(library, item, path)
    items = []
    for arc in item.disables:
        times = measured[(item.cell, item.output, arc.pin)]
        for name, level, field_name in (("cell_rise", 0, "delay"), ("rise_transition", 0, "turn_off"),
                                        ("cell_fall", 1, "delay"), ("fall_transition", 1, "turn_off")):
            try:
                slews, loads, rows = arc_table(library, item.cell, item.output, arc.pin, name, path,
                                               "three_state_disable")
            except LibertyError as error:
                raise CheckError(str(error)) from None
            group = f"{item.cell}/{corner_name} {arc.pin} disable to {item.output} {name}"
            try:
                own = own_load(library, item.cell, item.output, name, path)
            except LibertyError as error:
                raise CheckError(str(error)) from None
            # The held output sees no load, but the index must still be the grid's external loads plus the
            # pin's own capacitance, as STA reads it
            off_grid = [load for load in loads if not any(math.isclose(load - own, external, rel_tol=1e-6)
                                                          for external in grid.loads)]
            if off_grid:
                raise CheckError(f"{path}: {group} has {off_grid[0]:g} pF in its load index, which less the "
                                 f"{own:g} pF of {item.output} is no external load of the grid")
            for index, slew in enumerate(grid.slews):
                if (level, index) not in times:
                    raise CheckError(f"{group}: nothing was measured at {slew:g} ns")
                for load in loads:
                    try:
                        given = table_entry(slews, loads, rows, slew, load, f"{path}: {group}") * 1e-9
                    except LibertyError as error:
                        raise CheckError(str(error)) from None
                    value = times[(level, index)][field_name]
                    items.append(Item(group, f"at {slew:g} ns, {load:g} pF", f"disable {name}", given, value,
                                      delay_holds(given, value), "ps"))
    return items


def _show(value, unit):
    return f"{value * (1e15 if unit == 'fF' else 1e12):.4g} {unit}"


def report(items, out=sys.stdout):
    """One line for each group, its largest difference; then each failing item. True when all hold."""
    groups = {}
    for item in items:
        groups.setdefault(item.group, []).append(item)
    for group, members in groups.items():
        worst = max(members, key=lambda i: abs(i.liberty - i.measured))
        failed = [i for i in members if not i.holds]
        share = abs(worst.liberty - worst.measured) / abs(worst.measured) * 100 if worst.measured else math.inf
        print(f"{'FAIL' if failed else 'ok  '} {group}: {len(members)} point{'s' if len(members) > 1 else ''}, "
              f"largest difference {_show(abs(worst.liberty - worst.measured), worst.unit)} ({share:.2f} %)",
              file=out)
        for i in failed:
            limit = (f"{CAPACITANCE_SHARE * 100:g} %" if i.unit == "fF"
                     else f"{DELAY_SHARE * 100:g} % or {DELAY_FLOOR_S * 1e12:g} ps")
            place = f" {i.where}" if i.where else ""
            print(f"     {group}{place}: {i.figure} {_show(i.liberty, i.unit)} in Liberty, "
                  f"{_show(i.measured, i.unit)} in ngspice, beyond {limit}", file=out)
    return all(item.holds for item in items)


def check(corner_names, lib_root, cells=None, extracted=EXTRACTED, runs=RUNS, parallel=None, out=sys.stdout):
    """Every three-state output of the characterised cells against the Liberty of each corner."""
    expected = expected_outputs(cells)
    items = []
    for name in corner_names:
        try:
            condition = corner(name)
            path = library_path(lib_root, condition)
            library = read_liberty(path)
        except LibertyError as error:
            raise CheckError(str(error)) from None
        grids = {}

        def grid_of(cell):
            if cell not in grids:
                try:
                    grids[cell] = load_grid(cell)
                except LibertyError as error:
                    raise CheckError(str(error)) from None
            return grids[cell]

        offstate, disable = measure(expected, condition, grid_of, extracted, Path(runs) / name, parallel, out)
        for item in expected:
            items += compare_offstate(library, item, name, offstate, path)
            items += compare_disable(library, item, name, disable, grid_of(item.cell), path)
    passed = report(items, out)
    failed = sum(not item.holds for item in items)
    print(f"liberty-check: {len(items) - failed} of {len(items)} points within the tolerance", file=out)
    return passed
