"""Characterisation of the cells with ngspice on the netlists that `signoff extract` writes."""

import itertools
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from .. import runner
from ..kit import ROOT, KitError, load_catalogue, load_yaml
from ..lef import cell_area
from ..spice import SpiceError, corner, model_lines, numbers, ramp_s, read_extracted, read_waveforms
from .syntax import (ARC_WORDS, DELAY_PCT, SLEW_HIGH_PCT, SLEW_LOW_PCT, TABLES, LibertyError, cell_arcs,
                     disabled_states, library_path, passive_inputs, state_name, timing_groups, whole_arc,
                     write_library)

BENCHES = ROOT / "benches" / "liberty"
GRID = BENCHES / "grid.yaml"
EXTRACTED = ROOT / "build" / "extracted"
LEF = ROOT / "build" / "lef"
RUNS = runner.RUNS / "lib"


class DeckTemplate(Template):
    delimiter = "@"


# Corners and grid

@dataclass
class Grid:
    slews: list
    loads: list
    nominal_slew: float
    nominal_load: float
    drive: float


def _positive_list(values, where):
    if not isinstance(values, list) or len(values) < 2:
        raise LibertyError(f"{where} needs at least two values")
    numbers = []
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise LibertyError(f"{where} holds {value!r}, which is not a positive number")
        numbers.append(float(value))
    if any(b <= a for a, b in zip(numbers, numbers[1:])):
        raise LibertyError(f"{where} does not rise")
    return numbers


def load_grid(cell, path=GRID):
    try:
        data = load_yaml(path)
    except KitError as error:
        raise LibertyError(str(error)) from None
    entry = (data.get("cells") or {}).get(cell)
    if not isinstance(entry, dict):
        raise LibertyError(f"{path} has no grid for {cell}")
    drive = entry.get("drive")
    if isinstance(drive, bool) or not isinstance(drive, (int, float)) or drive <= 0:
        raise LibertyError(f"{path}: {cell} has no positive drive")
    # a cell may have slews and base loads of its own
    slews = _positive_list(entry.get("slews_ns", data.get("slews_ns")), f"{path}: slews_ns of {cell}")
    loads = [drive * load for load in _positive_list(entry.get("base_loads_pf", data.get("base_loads_pf")),
                                                     f"{path}: base_loads_pf of {cell}")]
    nominal = data.get("nominal") or {}
    slew, load = nominal.get("slew_ns"), nominal.get("base_load_pf")
    if slew not in slews:
        raise LibertyError(f"{path}: the nominal slew {slew!r} is not on the grid")
    if load is None or not any(math.isclose(drive * load, x) for x in loads):
        raise LibertyError(f"{path}: the nominal load {load!r} is not on the grid")
    return Grid(slews, loads, float(slew), drive * float(load), float(drive))


# Decks

def run_times(slew_ns, load_pf, drive, settle_run=None):
    """Ramp, run length after the edge, time step and stop time, in seconds, for one grid point.

    The run goes on for 45 ps per fF of load and unit of drive past the ramp, so that the slowest
    output of the grid, the split-gate slice on 320 fF at ss, settles well inside SETTLE_SHARE and
    a rise and a fall return every charge they moved. settle_run, in units of the output's expected
    time, shortens the run where only delay and slew are wanted (BETWEEN_SETTLE_RUN)."""
    ramp = ramp_s(slew_ns)
    output = 25e-12 * (load_pf * 1e3 / drive)
    after = ramp + 0.3e-9 + (SETTLE_RUN if settle_run is None else settle_run) * output
    # a fast ramp into a heavy load needs the fine step only where the output is still slow to move
    step = min(max(ramp / 25, output / 400, 0.25e-12), 5e-12)
    return ramp, after, step, T1 + after


T1 = 0.1e-9
# Run length past the ramp, in units of the output's expected time, and how close to its rail the
# output must end for a run to count as settled, as a share of the supply
SETTLE_RUN = 1.8
SETTLE_SHARE = 0.01
# make lib-between compares delay and slew only, which are over once the output passes 80 %, so its
# runs go on past the ramp for 0.9 of the output's expected time instead of 1.8. ngspice's steps up
# to the sooner stop are the same steps: on the build of c09fe78 every delay and slew that
# lib-between simulates came out exactly equal at tt and ss (doc/ci.md). A run that ends before its
# output reaches 80 % prints a failed measure, which fails the check.
BETWEEN_SETTLE_RUN = 0.9
# Each run measures these, after the pin edge it names
RUN_MEASURES = ("delay", "slew", "q_vdd", "q_vss", "q_pin", "final")


def _edge_levels(pin_edge, vdd):
    return (0, vdd, "rise") if pin_edge == "rising" else (vdd, 0, "fall")


def point_lines(index, slew_ns, load_pf, drive, pin, output, runs, vdd, settle_run=None):
    """One run for each (pin edge, output edge) of runs, each from the operating point."""
    ramp, after, step, stop = run_times(slew_ns, load_pf, drive, settle_run)
    mid = vdd * DELAY_PCT / 100
    low, high = vdd * SLEW_LOW_PCT / 100, vdd * SLEW_HIGH_PCT / 100
    lines = [f"alterparam ramp={ramp:.6g}", f"alterparam load={load_pf * 1e-12:.6g}"]
    for pin_edge, output_edge in runs:
        start, end, edge = _edge_levels(pin_edge, vdd)
        first, last = (low, high) if output_edge == "rise" else (high, low)
        lines += [
            f"alterparam vstart={start:g}",
            f"alterparam vend={end:g}",
            "reset",
            f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
            f"meas tran delay_{pin_edge} trig v({pin}) val={mid:.6g} {edge}=1 "
            f"targ v({output}) val={mid:.6g} {output_edge}=1",
            f"meas tran slew_{pin_edge} trig v({output}) val={first:.6g} {output_edge}=1 "
            f"targ v({output}) val={last:.6g} {output_edge}=1",
            f"meas tran q_vdd_{pin_edge} integ i(vvdd) from={T1:.6g} to={stop:.6g}",
            f"meas tran q_vss_{pin_edge} integ i(vvss) from={T1:.6g} to={stop:.6g}",
            f"meas tran q_pin_{pin_edge} integ i(vpin) from={T1:.6g} to={stop:.6g}",
            f"meas tran final_{pin_edge} find v({output}) at={stop - step:.6g}",
        ]
        # measures live in their run's plot, so they are copied to variables before the next run
        lines += [f"set {name}_{pin_edge} = \"$&{name}_{pin_edge}\"" for name in RUN_MEASURES]
    fields = [f"{name}_{pin_edge}" for name in RUN_MEASURES for pin_edge, _ in runs]
    lines += [f"echo \"point {index} " + " ".join(f"${name}" for name in fields) + "\"", "destroy all"]
    return lines


def arc_runs(arc, follows_or_level):
    """The (pin edge, output edge) runs of one side state of an arc that the arc deck simulates."""
    if arc.kind == "combinational":
        follows = follows_or_level
        return [("rising", "rise" if follows else "fall"), ("falling", "fall" if follows else "rise")]
    if arc.kind == "three_state_enable":
        return [(arc.edge, "rise" if follows_or_level else "fall")]
    raise LibertyError(f"{arc.kind} arcs have a deck of their own")


def _deck_words(cell, pin, output, side, condition, kit_root, netlist_name, ports):
    vdd = condition["vdd"]
    return dict(cell=cell, pin=pin, output=output, side=state_name(side), corner=condition["name"],
                models=model_lines(condition, kit_root), temp=f"{condition['temp']:g}", vdd=f"{vdd:g}",
                netlist=netlist_name, ports=" ".join(ports), t1=f"{T1:.6g}",
                side_sources="\n".join(f"vside_{p} {p} 0 {vdd if level else 0:g}" for p, level in side.items()))


def arc_deck(cell, arc, side, state, grid, condition, kit_root, netlist_name, ports, settle_run=None):
    """A combinational or enable arc in one side state over the whole grid.

    An enable run starts with the output held at the rail it leaves, as a bus that another driver
    had taken there."""
    vdd = condition["vdd"]
    runs = arc_runs(arc, state)
    initial = ""
    if arc.kind == "three_state_enable":
        initial = f".ic v({arc.output})={0 if state else vdd:g}"
    points = []
    for index, (slew, load) in enumerate(itertools.product(grid.slews, grid.loads)):
        points += point_lines(index, slew, load, grid.drive, arc.pin, arc.output, runs, vdd, settle_run)
    template = DeckTemplate((BENCHES / "arc.sp").read_text())
    return template.substitute(initial=initial, points="\n".join(points),
                               **_deck_words(cell, arc.pin, arc.output, side, condition, kit_root, netlist_name, ports))


# The disable arc, as a bus hand-over: the enabled driver holds the output while a resistor pulls it
# toward the other rail, as the next driver of the bus would, and the delay runs from the pin's 50 %
# crossing to the last time the output passes HANDOVER_SHARE of the supply away from the level it
# held. The last crossing, not the first, because the pin's edge couples into the output and can
# kick it across the threshold and back before the driver has let go. The pull is HANDOVER_PULL_OHM
# over the cell's drive, so that it keeps to the same share of every drive's strength, as the loads
# of the grid do. At 20 % the driver has fallen to a quarter of the pull's strength; at 10 % the
# clocked slice's output, which creeps up while EN slows the NMOS next to it, met the threshold
# during the creep, and the delay rose and fell again between two slews of the grid. The enabled
# driver must hold the output within half the share of its rail, and the output must end twice the
# share away from the level it held, or the run does not show a hand-over.
HANDOVER_PULL_OHM = 100e3
HANDOVER_SHARE = 0.2
HANDOVER_HOLD_SHARE = HANDOVER_SHARE / 2
HANDOVER_LEAVE_SHARE = 2 * HANDOVER_SHARE
# The transition comes from the other run of each slew, in which the output is held at half the
# supply, so that the driver carries a large current i_on until it turns off, and f is that current
# over i_on. The transition is 3.6 times the integral of f (1 - f), with f clipped to 0 .. 1, which
# is the 20 to 80 % time of a current that falls along a straight line. The charge that still
# reaches the held output after the pin's 50 % crossing, over i_on, is the current's delay, which
# make lib prints beside the hand-over. Neither run sees the grid's load, so a disable table holds
# one value for every load.
HOLD_SHARE = 0.5
TURN_OFF_SCALE = (SLEW_HIGH_PCT - SLEW_LOW_PCT) / 100 * 6
OPEN_OHM = 1e12
SHORT_OHM = 1e-3
DISABLE_FIELDS = ("delay", "current_delay", "turn_off", "q_pin")
DISABLE_WAVES = ("v({pin})", "i(vhold)", "i(vpin)")
HANDOVER_WAVES = ("v({pin})", "v({output})")


def pull_ohm(drive):
    return HANDOVER_PULL_OHM / drive


def disable_lines(index, slew_ns, pin, output, edge, vdd, pull):
    ramp, after, step, stop = run_times(slew_ns, 0.0, 1.0)
    start, end, _ = _edge_levels(edge, vdd)
    held = " ".join(name.format(pin=pin) for name in DISABLE_WAVES)
    handover = " ".join(name.format(pin=pin, output=output) for name in HANDOVER_WAVES)
    return [f"alterparam ramp={ramp:.6g}", f"alterparam vstart={start:g}", f"alterparam vend={end:g}",
            f"alterparam rhold={SHORT_OHM:g}", f"alterparam rpull={OPEN_OHM:g}", "reset",
            f"tran {step:.4g} {stop:.6g} 0 {step:.4g}", f"wrdata disable_{index}.txt {held}", "destroy all",
            f"alterparam rhold={OPEN_OHM:g}", f"alterparam rpull={pull:.6g}", "reset",
            f"tran {step:.4g} {stop:.6g} 0 {step:.4g}", f"wrdata handover_{index}.txt {handover}", "destroy all"]


def disable_deck(cell, arc, side, level, grid, condition, kit_root, netlist_name, ports):
    """Both runs of a disable arc at every slew; level is the one that the output holds until the pin's edge."""
    vdd = condition["vdd"]
    pull = pull_ohm(grid.drive)
    points = []
    for index, slew in enumerate(grid.slews):
        points += disable_lines(index, slew, arc.pin, arc.output, arc.edge, vdd, pull)
    template = DeckTemplate((BENCHES / "disable.sp").read_text())
    return template.substitute(hold=f"{vdd * HOLD_SHARE:g}", rail=f"{0 if level else vdd:g}",
                               points="\n".join(points),
                               **_deck_words(cell, arc.pin, arc.output, side, condition, kit_root, netlist_name, ports))


# The off-state capacitance: charge into the disabled output over a full swing, divided by the
# supply, with the output driven by a ramp at the nominal slew
OFFSTATE_FIELDS = ("q_rising", "q_falling")


def offstate_deck(cell, output, side, slew_ns, condition, kit_root, netlist_name, ports):
    vdd = condition["vdd"]
    ramp, after, step, stop = run_times(slew_ns, 0.0, 1.0)
    lines = [f"alterparam ramp={ramp:.6g}"]
    for pin_edge in ("rising", "falling"):
        start, end, _ = _edge_levels(pin_edge, vdd)
        lines += [f"alterparam vstart={start:g}", f"alterparam vend={end:g}", "reset",
                  f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                  f"meas tran q_{pin_edge} integ i(vout) from={T1:.6g} to={stop:.6g}",
                  f"set q_{pin_edge} = \"$&q_{pin_edge}\""]
    lines += ["echo \"point 0 " + " ".join(f"${name}" for name in OFFSTATE_FIELDS) + "\"", "destroy all"]
    template = DeckTemplate((BENCHES / "offstate.sp").read_text())
    return template.substitute(points="\n".join(lines),
                               **_deck_words(cell, output, output, side, condition, kit_root, netlist_name, ports))


def leakage_deck(cell, inputs, condition, kit_root, netlist_name, ports):
    vdd = condition["vdd"]
    sources = [f"vin_{p} {p} 0 0" for p in inputs]
    lines = []
    # power from every source: the supply and, through gate leakage, each input held high
    for index, levels in enumerate(itertools.product((0, 1), repeat=len(inputs))):
        lines += [f"alter vin_{p} dc = {vdd if level else 0:g}" for p, level in zip(inputs, levels)]
        power = " + ".join([f"{vdd:g} * i(vvdd)"] + [f"{vdd:g} * i(vin_{p})" for p, level in zip(inputs, levels) if level])
        lines += ["op", f"let power = -({power})", f"echo \"state {index} $&power\"", "destroy all"]
    template = DeckTemplate((BENCHES / "leakage.sp").read_text())
    return template.substitute(
        cell=cell, corner=condition["name"], models=model_lines(condition, kit_root), temp=f"{condition['temp']:g}",
        vdd=f"{vdd:g}", netlist=netlist_name, ports=" ".join(ports), input_sources="\n".join(sources),
        states="\n".join(lines))


# Passive input energy. A floating output, or an inner stack node that the edge leaves between two
# off devices, relaxes through them long after the edge: 0.2 ns after a fast S fall of swd_mux2aoi_1
# the supply still gives 1.6 uA at tt, falling roughly as 1/t (12 nA at 10 ns, 1.3 nA at 100 ns) to
# the cell's 0.25 nA of leakage. Each run therefore lasts the ramp and 2 us, in ngspice's own steps.
# The edge's energy is the supply's charge up to the time its current has returned to leakage, less
# the leakage until then. That leakage is the run's own current over its last fifth, because the
# leakage runs count the inputs' gate current as well and find floating nodes at other levels.
PASSIVE_SETTLE_S = 2e-6
PASSIVE_MAX_STEP_S = 10e-9
LEAKAGE_WINDOW_SHARE = 0.2
# Returned to leakage: from then on the current stays within half the larger of the leakage before the
# edge and at the end (20 pA at least), and it must have done so for the last two fifths of the run
LEAKAGE_BAND_SHARE = 0.5
LEAKAGE_BAND_FLOOR_A = 20e-12
PASSIVE_FIELDS = ("energy", "settled")


def passive_lines(index, slew_ns, pin, edges, vdd):
    ramp = ramp_s(slew_ns)
    step = min(max(ramp / 25, 0.25e-12), 5e-12)
    stop = T1 + ramp + PASSIVE_SETTLE_S
    lines = [f"alterparam ramp={ramp:.6g}"]
    for edge in edges:
        start, end, _ = _edge_levels(edge, vdd)
        lines += [f"alterparam vstart={start:g}", f"alterparam vend={end:g}", "reset",
                  f"tran {step:.4g} {stop:.8g} 0 {PASSIVE_MAX_STEP_S:.4g}",
                  f"wrdata {passive_file(index, edge)} i(vvdd) i(vvss)", "destroy all"]
    return lines


def passive_file(index, edge):
    return f"passive_{index}_{edge}.txt"


def passive_deck(cell, passive, side, grid, outputs, condition, kit_root, netlist_name, ports):
    """One side state of a passive input over the grid's slews, with the nominal load on every output."""
    vdd = condition["vdd"]
    points = []
    for index, slew in enumerate(grid.slews):
        points += passive_lines(index, slew, passive.pin, passive.edges, vdd)
    loads = "\n".join(f"cload_{output} {output} 0 {grid.nominal_load * 1e-12:.6g}" for output in outputs)
    template = DeckTemplate((BENCHES / "passive.sp").read_text())
    return template.substitute(loads=loads, points="\n".join(points),
                               **_deck_words(cell, passive.pin, outputs[0], side, condition, kit_root, netlist_name,
                                             ports))


# Waveforms that ngspice wrote

def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise LibertyError(f"the waveform does not reach {when:g} s")
    for k in range(len(time) - 1):
        if time[k] <= when <= time[k + 1]:
            share = (when - time[k]) / (time[k + 1] - time[k])
            return values[k] + share * (values[k + 1] - values[k])
    return values[-1]


def integral(time, values, start, stop):
    """Trapezoidal integral of values from start to stop."""
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def crossing(time, values, level, after):
    """The first time from `after` on that values pass through level, by linear interpolation."""
    for k in range(len(time) - 1):
        if time[k + 1] < after:
            continue
        low, high = values[k] - level, values[k + 1] - level
        if low == high or (low > 0 and high > 0) or (low < 0 and high < 0):
            continue
        when = time[k] + (time[k + 1] - time[k]) * low / (low - high)
        if when >= after:
            return when
    raise LibertyError(f"the waveform never passes {level:.4g}")


def last_crossing(time, values, level):
    """The last time that values pass through level, by linear interpolation."""
    for k in reversed(range(len(time) - 1)):
        low, high = values[k] - level, values[k + 1] - level
        if low == high or (low > 0 and high > 0) or (low < 0 and high < 0):
            continue
        return time[k] + (time[k + 1] - time[k]) * low / (low - high)
    raise LibertyError(f"the waveform never passes {level:.4g}")


def handover_delay(time, pin_wave, output_wave, start, vdd, level):
    """Delay of one disable edge as a bus hand-over (see HANDOVER_SHARE); negative where the output
    leaves before the pin's 50 % crossing."""
    rail = vdd if level else 0.0
    away = -1 if level else 1
    held = value_at(time, output_wave, start)
    if not abs(held - rail) <= HANDOVER_HOLD_SHARE * vdd:
        raise LibertyError(f"the driver holds the output at {held:.4g} V against the pull, "
                           f"{abs(held - rail) / vdd:.1%} of the supply from its rail (at most "
                           f"{HANDOVER_HOLD_SHARE:.0%})")
    moved = (output_wave[-1] - held) * away
    if not moved >= HANDOVER_LEAVE_SHARE * vdd:
        raise LibertyError(f"the output ends {moved / vdd:.1%} of the supply away from the level it held, "
                           f"short of {HANDOVER_LEAVE_SHARE:.0%}, so the driver has not let go within the run")
    edge_at = crossing(time, pin_wave, vdd * DELAY_PCT / 100, start)
    return last_crossing(time, output_wave, held + away * HANDOVER_SHARE * vdd) - edge_at


def disable_figures(time, pin_wave, current, start, vdd):
    """Current's delay and transition of one disable edge from the held output's current (see HOLD_SHARE)."""
    on = value_at(time, current, start)
    if on == 0:
        raise LibertyError("no current flows into the held output before the edge")
    if abs(current[-1]) > 0.01 * abs(on):
        raise LibertyError(f"the held output still carries {current[-1]:.3g} A at the end, "
                           f"more than a hundredth of {on:.3g} A")
    share = [value / on for value in current]
    edge_at = crossing(time, pin_wave, vdd * DELAY_PCT / 100, start)
    clipped = [min(1.0, max(0.0, f)) for f in share]
    spread = integral(time, [f * (1 - f) for f in clipped], start, time[-1])
    return {"current_delay": integral(time, share, edge_at, time[-1]), "turn_off": TURN_OFF_SCALE * spread}


def waveforms(text, names, where):
    try:
        return read_waveforms(text, names, where)
    except SpiceError as error:
        raise LibertyError(str(error)) from None


def disable_rows(files, pin, output, level, count, vdd, where):
    """A row of DISABLE_FIELDS for each slew of a disable deck, from the waveforms it wrote."""
    def waves(name, patterns):
        if name not in files:
            raise LibertyError(f"{where}: ngspice wrote no {name}")
        names = [pattern.format(pin=pin, output=output) for pattern in patterns]
        found = waveforms(files[name], names, f"{where}, {name}")
        return found["time"], [found[name.lower()] for name in names]

    rows = []
    for index in range(count):
        name = f"disable_{index}.txt"
        time, (pin_wave, current, pin_current) = waves(name, DISABLE_WAVES)
        try:
            figures = disable_figures(time, pin_wave, current, T1, vdd)
        except LibertyError as error:
            raise LibertyError(f"{where}, {name}: {error}") from None
        figures["q_pin"] = integral(time, pin_current, T1, time[-1])

        name = f"handover_{index}.txt"
        time, (pin_wave, output_wave) = waves(name, HANDOVER_WAVES)
        try:
            figures["delay"] = handover_delay(time, pin_wave, output_wave, T1, vdd, level)
        except LibertyError as error:
            raise LibertyError(f"{where}, {name}: {error}") from None
        rows.append([figures[field_name] for field_name in DISABLE_FIELDS])
    return rows


def passive_edge(time, current, vdd, sign=-1):
    """Energy of one passive edge through one supply source, and the time after the edge start at which
    its current has returned to leakage. i(vvdd) runs into the source, so VDD gives a negative current
    (sign -1), while VSS takes a positive one (sign 1)."""
    stop = time[-1]
    window = PASSIVE_SETTLE_S * LEAKAGE_WINDOW_SHARE
    leakage = integral(time, current, stop - window, stop) / window
    before = value_at(time, current, T1 / 2)
    band = max(LEAKAGE_BAND_SHARE * max(abs(before), abs(leakage)), LEAKAGE_BAND_FLOOR_A)
    settled = T1
    for index, (moment, value) in enumerate(zip(time, current)):
        if moment > T1 and abs(value - leakage) > band:
            settled = time[min(index + 1, len(time) - 1)]
    if settled > stop - 2 * window:
        raise LibertyError(f"the supply current has not returned to leakage ({leakage:.4g} A, within {band:.3g} A) "
                           f"by {(stop - 2 * window - T1) * 1e9:.4g} ns after the edge start, only at "
                           f"{(settled - T1) * 1e9:.4g} ns")
    energy = sign * vdd * (integral(time, current, T1, settled) - leakage * (settled - T1))
    return energy, settled - T1


def passive_rows(files, edges, count, vdd, where):
    """[energy and settling time of each edge] for each slew of a passive deck, from its waveforms."""
    rows = []
    for index in range(count):
        row = []
        for edge in edges:
            name = passive_file(index, edge)
            if name not in files:
                raise LibertyError(f"{where}: ngspice wrote no {name}")
            waves = waveforms(files[name], ["i(vvdd)", "i(vvss)"], f"{where}, {name}")
            try:
                # the mean of the two supplies' energy, as for the output edges (edge_energy)
                drawn, drawn_by = passive_edge(waves["time"], waves["i(vvdd)"], vdd, -1)
                returned, returned_by = passive_edge(waves["time"], waves["i(vvss)"], vdd, 1)
            except LibertyError as error:
                raise LibertyError(f"{where}, {name}: {error}") from None
            row += [(drawn + returned) / 2, max(drawn_by, returned_by)]
        rows.append(row)
    return rows


# Reading what ngspice printed

def _numbers(fields, line, where):
    try:
        return numbers(fields, line, where)
    except SpiceError as error:
        raise LibertyError(str(error)) from None


def parse_rows(text, keyword, count, width, where):
    """Rows printed as 'KEYWORD INDEX v1 v2 ...': exactly one for each index below count."""
    runner.check_output(text, where)
    rows = {}
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] != keyword:
            continue
        if len(parts) != width + 2 or not parts[1].isdigit():
            raise LibertyError(f"{where}: garbled line {line.strip()!r}")
        index = int(parts[1])
        if index in rows:
            raise LibertyError(f"{where}: {keyword} {index} is printed twice")
        if index >= count:
            raise LibertyError(f"{where}: {keyword} {index} is not on the grid")
        rows[index] = _numbers(parts[2:], line, where)
    missing = [i for i in range(count) if i not in rows]
    if missing:
        raise LibertyError(f"{where}: no result for {keyword} {', '.join(map(str, missing[:8]))}"
                           + (" and more" if len(missing) > 8 else ""))
    return [rows[i] for i in range(count)]


# Runs

@dataclass
class Job:
    key: tuple
    label: str
    files: dict
    deck: str
    parse: object               # takes what ngspice printed, or (printed, {file: text}) with outputs
    outputs: tuple = ()         # files that the deck writes


def cell_jobs(cell, entry, condition, kit_root, extracted=EXTRACTED, grid=None, leakage=True, settle_run=None):
    """The ngspice runs of one cell at one corner; leakage=False leaves out leakage, off-state capacitance and
    passive input energy, and settle_run shortens the arc runs (run_times)."""
    netlist = Path(extracted) / f"{cell}.spice"
    ports, netlist_text = read_extracted(cell, extracted)
    pins = entry["pins"]
    missing = [p for p in list(pins) + ["VDD", "VSS"] if p not in ports]
    if missing:
        raise LibertyError(f"{netlist}: {cell} has no port {', '.join(missing)}")
    grid = grid or load_grid(cell)
    jobs = []

    def add(key, where, name, deck, count, width):
        jobs.append(Job(key, where, {netlist.name: netlist_text, name: deck}, name,
                        lambda text: parse_rows(text, "point", count, width, where)))

    for arc in cell_arcs(cell, entry):
        for side, state in arc.states:
            where = f"{cell} {arc.pin} {ARC_WORDS[arc.kind]}({state_name(side)}) {condition['name']}"
            if arc.kind == "three_state_disable":
                deck = disable_deck(cell, arc, side, state, grid, condition, kit_root, netlist.name, ports)
                count = len(grid.slews)
                jobs.append(Job(arc.key(cell, side), where, {netlist.name: netlist_text, "disable.sp": deck},
                                "disable.sp", lambda result, where=where, arc=arc, level=state, count=count:
                                disable_rows(result[1], arc.pin, arc.output, level, count, condition["vdd"], where),
                                tuple(f"{kind}_{index}.txt" for index in range(count)
                                      for kind in ("disable", "handover"))))
            else:
                deck = arc_deck(cell, arc, side, state, grid, condition, kit_root, netlist.name, ports, settle_run)
                add(arc.key(cell, side), where, "arc.sp", deck, len(grid.slews) * len(grid.loads),
                    len(RUN_MEASURES) * len(arc_runs(arc, state)))
    if not leakage:
        return jobs, grid
    for output in entry.get("three_state") or {}:
        for side in disabled_states(entry, output):
            where = f"{cell} {output} off-state ({state_name(side)}) {condition['name']}"
            deck = offstate_deck(cell, output, side, grid.nominal_slew, condition, kit_root, netlist.name, ports)
            add(("offstate", cell, output, tuple(side.items())), where, "offstate.sp", deck, 1, len(OFFSTATE_FIELDS))
    outputs = [p for p, d in pins.items() if d == "output"]
    for passive in passive_inputs(cell, entry):
        for side in passive.states:
            where = f"{cell} {passive.pin} passive ({state_name(side)}) {condition['name']}"
            deck = passive_deck(cell, passive, side, grid, outputs, condition, kit_root, netlist.name, ports)
            count = len(grid.slews)
            jobs.append(Job(passive.key(cell, side), where, {netlist.name: netlist_text, "passive.sp": deck},
                            "passive.sp", lambda result, where=where, edges=passive.edges, count=count: passive_rows(
                                result[1], edges, count, condition["vdd"], where),
                            tuple(passive_file(index, edge) for index in range(count) for edge in passive.edges)))
    inputs = [p for p, d in pins.items() if d == "input"]
    where = f"{cell} leakage {condition['name']}"
    deck = leakage_deck(cell, inputs, condition, kit_root, netlist.name, ports)
    jobs.append(Job(("leakage", cell), where, {netlist.name: netlist_text, "leakage.sp": deck}, "leakage.sp",
                    lambda text, where=where: parse_rows(text, "state", 2 ** len(inputs), 1, where)))
    return jobs, grid


def run_jobs(jobs, runs=RUNS, parallel=None, out=sys.stdout):
    """Run every job on the pool of workers and print each as it finishes; results by job key."""
    parallel = parallel or runner.workers()
    folders = runner.WorkerFolders(runs, min(parallel, len(jobs)) or 1)

    def work(job):
        return lambda: job.parse(folders.run(job.files, job.deck, job.outputs))

    def progress(done, total, label, error):
        print(f"lib [{done}/{total}] {label}: {'FAILED' if error else 'done'}", file=out, flush=True)

    try:
        results = runner.run_all([(job.label, work(job)) for job in jobs], parallel, progress)
    except runner.RunError as error:
        raise LibertyError(str(error)) from None
    return {job.key: results[job.label] for job in jobs}


# Tables

def _state_key(side, pin, level):
    return tuple(sorted({**side, pin: level}.items()))


def settled(final, output_edge, vdd, where):
    """Refuse a run whose output ended further than SETTLE_SHARE of the supply from its rail."""
    rail = vdd if output_edge == "rise" else 0.0
    short = abs(final - rail) / vdd
    if not short <= SETTLE_SHARE:
        raise LibertyError(f"{where}: the output ends at {final:.4g} V, {short:.2%} of the supply from its rail "
                           f"(at most {SETTLE_SHARE:.0%}), so the run has not settled")


def edge_energy(q_vdd, q_vss, load_f, vdd, leakage_j):
    """Internal energy of one output edge: the mean of the charge drawn from VDD and the charge
    returned to VSS, times the supply, less leakage and half the load's C V^2.

    Over a rise and a fall the two charges are equal, so the pair sums to the supply's energy less
    C V^2, while each edge takes half of what the input's coupling moves between the rails."""
    # i(vvdd) runs into the source, so the charge it delivers is negative; i(vvss) takes the return
    return vdd * (-q_vdd + q_vss) / 2 - leakage_j - load_f * vdd ** 2 / 2


def arc_tables(arc, grid, results, cell, vdd, leakage, own=None, settle=True):
    """Delay, slew and energy tables of a combinational or enable arc, each point the worst of its side states.

    leakage gives watts for each full input state, as a sorted tuple of (pin, level). own is the
    output's own capacitance by edge where it carries one: STA counts it in the net's switching
    power, so the edge's energy leaves its C V^2 out as it does the load's. settle=False takes runs
    that stop before the output has settled, for delay and slew only: their energy tables mean nothing."""
    own = own or {"rise": 0.0, "fall": 0.0}
    tables = {name: [] for name in TABLES}
    for index, (slew, load) in enumerate(itertools.product(grid.slews, grid.loads)):
        worst = {}
        _, after, _, _ = run_times(slew, load, grid.drive)
        for side, state in arc.states:
            runs = arc_runs(arc, state)
            fields = [f"{name}_{pin_edge}" for name in RUN_MEASURES for pin_edge, _ in runs]
            row = dict(zip(fields, results[arc.key(cell, side)][index]))
            # the edge's leakage is taken as the mean of the states before and after it
            leakage_w = sum(leakage(_state_key(side, arc.pin, level)) for level in (0, 1)) / 2
            for pin_edge, output_edge in runs:
                where = f"{cell} {arc.pin} to {arc.output} ({state_name(side)}) at {slew:g} ns, {load:g} pF"
                if settle:
                    settled(row[f"final_{pin_edge}"], output_edge, vdd, where)
                energy = edge_energy(row[f"q_vdd_{pin_edge}"], row[f"q_vss_{pin_edge}"],
                                     load * 1e-12 + own[output_edge], vdd, leakage_w * after)
                values = {f"cell_{output_edge}": row[f"delay_{pin_edge}"],
                          f"{output_edge}_transition": row[f"slew_{pin_edge}"], f"{output_edge}_energy": energy}
                for name, value in values.items():
                    worst[name] = value if name not in worst else max(worst[name], value)
        for name in TABLES:
            if name not in worst:
                raise LibertyError(f"{cell} {arc.pin} to {arc.output}: no side state gives {name}")
            tables[name].append(worst[name])
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        bad = [v for v in tables[name] if not v > 0]
        if bad:
            raise LibertyError(f"{cell} {arc.pin} to {arc.output}: {name} holds {bad[0]:.4g} s, not a positive time")
    width = len(grid.loads)
    return {name: [values[i:i + width] for i in range(0, len(values), width)] for name, values in tables.items()}


def disable_tables(arc, grid, results, cell):
    """Tables of a disable arc, the slower side state at each slew: cell_rise and rise_transition
    for 0 to Z, cell_fall and fall_transition for 1 to Z.

    The output is held in these runs, so each row holds one value for every load."""
    tables = {}
    for edge, level in (("rise", 0), ("fall", 1)):
        for name, field_name in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "turn_off")):
            rows = []
            for index, _ in enumerate(grid.slews):
                values = [dict(zip(DISABLE_FIELDS, results[arc.key(cell, side)][index]))[field_name]
                          for side, state in arc.states if state == level]
                if not values:
                    raise LibertyError(f"{cell} {arc.pin} to {arc.output}: no side state drives {level}, so no {name}")
                rows.append([max(values)] * len(grid.loads))
            tables[name] = rows
    bad = [v for name in ("rise_transition", "fall_transition") for row in tables[name] for v in row if not v > 0]
    if bad:
        raise LibertyError(f"{cell} {arc.pin} disable to {arc.output}: a turn-off time of {bad[0]:.4g} s is not positive")
    return tables


def nominal_index(grid):
    return (grid.slews.index(grid.nominal_slew) * len(grid.loads)
            + next(i for i, x in enumerate(grid.loads) if math.isclose(x, grid.nominal_load)))


def pin_capacitance(arc, grid, results, cell, vdd):
    """Charge over swing into the pin at the nominal point, the larger over the arc's side states.

    A combinational arc gives both edges, an enable arc the enabling edge and a disable arc the other."""
    capacitance = {}
    for side, state in arc.states:
        if arc.kind == "three_state_disable":
            row = dict(zip(DISABLE_FIELDS, results[arc.key(cell, side)][grid.slews.index(grid.nominal_slew)]))
            charges = {arc.edge: row["q_pin"]}
        else:
            runs = arc_runs(arc, state)
            fields = [f"{name}_{pin_edge}" for name in RUN_MEASURES for pin_edge, _ in runs]
            row = dict(zip(fields, results[arc.key(cell, side)][nominal_index(grid)]))
            charges = {pin_edge: row[f"q_pin_{pin_edge}"] for pin_edge, _ in runs}
        for pin_edge, charge in charges.items():
            # i(vpin) runs into the source, so a rising pin draws a negative charge
            edge, value = ("rise", -charge / vdd) if pin_edge == "rising" else ("fall", charge / vdd)
            capacitance[edge] = max(capacitance.get(edge, 0.0), value)
    return capacitance


def offstate_capacitance(cell, entry, output, results, vdd):
    """Charge over swing into the disabled output, the larger over every state that disables it."""
    capacitance = {"rise": 0.0, "fall": 0.0}
    for side in disabled_states(entry, output):
        key = ("offstate", cell, output, tuple(side.items()))
        if key not in results:
            raise LibertyError(f"{cell} {output} ({state_name(side)}): no off-state result")
        row = dict(zip(OFFSTATE_FIELDS, results[key][0]))
        capacitance["rise"] = max(capacitance["rise"], -row["q_rising"] / vdd)
        capacitance["fall"] = max(capacitance["fall"], row["q_falling"] / vdd)
    return capacitance


def passive_tables(passive, grid, results, cell):
    """Rise and fall energy at each slew, the largest over the states; 0 for an edge that is not passive."""
    for side in passive.states:
        if passive.key(cell, side) not in results:
            raise LibertyError(f"{cell} {passive.pin} passive ({state_name(side)}): no result, so no table is written")
    fields = [f"{name}_{edge}" for edge in passive.edges for name in PASSIVE_FIELDS]
    tables = {"rise": [], "fall": []}
    for index, _ in enumerate(grid.slews):
        worst = {}
        for side in passive.states:
            row = dict(zip(fields, results[passive.key(cell, side)][index]))
            for edge in passive.edges:
                name = "rise" if edge == "rising" else "fall"
                energy = row[f"energy_{edge}"]
                worst[name] = energy if name not in worst else max(worst[name], energy)
        for name in tables:
            tables[name].append(worst.get(name, 0.0))
    return tables


@dataclass
class CellModel:
    name: str
    area: float
    grid: Grid
    pins: dict
    functions: dict
    arcs: list
    tables: dict          # (output, pin, arc kind) -> {table name: rows}
    capacitance: dict     # pin -> {"rise": F, "fall": F}, for inputs and three-state outputs
    leakage: list         # [(input state, watts)]
    three_state: dict = field(default_factory=dict)   # output -> the condition that floats it
    passive: dict = field(default_factory=dict)       # (input, when) -> {"rise": J, "fall": J} by slew
    groups: dict = field(default_factory=dict)        # TimingGroup.key -> tables, for arcs of several groups


def build_model(cell, entry, grid, results, vdd, lef_folder=LEF):
    pins = entry["pins"]
    inputs = [p for p, d in pins.items() if d == "input"]
    states = [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]
    currents = results.get(("leakage", cell))
    if currents is None:
        raise LibertyError(f"{cell}: no leakage result")
    leakage = [(state, row[0]) for state, row in zip(states, currents)]
    by_state = {tuple(sorted(state.items())): watts for state, watts in leakage}
    arcs = cell_arcs(cell, entry)
    tables, groups, capacitance = {}, {}, {p: {} for p in inputs}
    three_state = dict(entry.get("three_state") or {})
    for output in three_state:
        capacitance[output] = offstate_capacitance(cell, entry, output, results, vdd)
    for arc in arcs:
        for side, _ in arc.states:
            if arc.key(cell, side) not in results:
                raise LibertyError(f"{cell} {arc.pin} {ARC_WORDS[arc.kind]}({state_name(side)}): no result, "
                                   "so no table is written")
        if arc.kind == "three_state_disable":
            tables[(arc.output, arc.pin, arc.kind)] = disable_tables(arc, grid, results, cell)
        else:
            tables[(arc.output, arc.pin, arc.kind)] = arc_tables(arc, grid, results, cell, vdd, by_state.__getitem__,
                                                                 capacitance.get(arc.output))
            for group in timing_groups(arc):
                if not whole_arc(arc, group):
                    groups[group.key] = arc_tables(group.arc, grid, results, cell, vdd, by_state.__getitem__,
                                                   capacitance.get(arc.output))
        for edge, value in pin_capacitance(arc, grid, results, cell, vdd).items():
            capacitance[arc.pin][edge] = max(capacitance[arc.pin].get(edge, 0.0), value)
    model = CellModel(cell, cell_area(cell, lef_folder), grid, pins, entry["function"], arcs, tables, capacitance,
                      leakage, three_state, groups=groups)
    for passive in passive_inputs(cell, entry):
        model.passive[(passive.pin, passive.when)] = passive_tables(passive, grid, results, cell)
    return model


def characterised_cells(path=GRID):
    """The cells that the grid names: the row cells and the x1 slices, in the grid's order."""
    try:
        cells = load_yaml(path).get("cells")
    except KitError as error:
        raise LibertyError(str(error)) from None
    if not isinstance(cells, dict) or not cells:
        raise LibertyError(f"{path} names no cells")
    return list(cells)


def characterise(cells, corner_names, out_root, runs=RUNS, parallel=None, extracted=EXTRACTED, lef_folder=LEF,
                 out=sys.stdout):
    catalogue = load_catalogue()
    kit_root = runner.kit()[1]
    conditions = [corner(name) for name in corner_names]
    jobs, grids = [], {}
    for condition in conditions:
        for cell in cells:
            if cell not in catalogue:
                raise LibertyError(f"{cell} is not in the cell catalogue")
            cell_job_list, grids[cell] = cell_jobs(cell, catalogue[cell], condition, kit_root, extracted)
            for job in cell_job_list:
                job.key = (condition["name"],) + job.key
            jobs += cell_job_list
    print(f"lib: {len(jobs)} ngspice runs for {len(cells)} cells at {', '.join(corner_names)}", file=out, flush=True)
    results = run_jobs(jobs, runs, parallel, out)
    written = []
    for condition in conditions:
        mine = {key[1:]: value for key, value in results.items() if key[0] == condition["name"]}
        models = [build_model(cell, catalogue[cell], grids[cell], mine, condition["vdd"], lef_folder)
                  for cell in cells]
        written.append(write_library(library_path(out_root, condition), condition, models))
        for cell in cells:
            for line in disable_summary(cell, catalogue[cell], grids[cell], mine, condition["name"]):
                print(line, file=out)
    return written


def disable_summary(cell, entry, grid, results, corner_name):
    """A line for each disable edge at the nominal slew: the hand-over delay beside the current's."""
    index = grid.slews.index(grid.nominal_slew)
    lines = []
    for arc in cell_arcs(cell, entry):
        if arc.kind != "three_state_disable":
            continue
        for side, level in arc.states:
            row = dict(zip(DISABLE_FIELDS, results[arc.key(cell, side)][index]))
            lines.append(f"lib: {cell}/{corner_name} {arc.pin} disables {arc.output} from {level} "
                         f"({state_name(side)}) at {grid.nominal_slew:g} ns: hand-over {row['delay'] * 1e12:.1f} ps, "
                         f"current {row['current_delay'] * 1e12:.1f} ps, turn-off {row['turn_off'] * 1e12:.1f} ps")
    return lines
