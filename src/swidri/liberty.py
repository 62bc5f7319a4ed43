"""NLDM Liberty of the row cells and the three-state slices, characterised with ngspice on the netlists that
`signoff extract` writes."""

import itertools
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from . import runner
from .kit import ROOT, KitError, load_catalogue, load_yaml
from .params import ParamsError, corner as locked_corner

BENCHES = ROOT / "benches" / "liberty"
GRID = BENCHES / "grid.yaml"
EXTRACTED = ROOT / "build" / "extracted"
LEF = ROOT / "build" / "lef"
RUNS = runner.RUNS / "lib"
MODELS = "libs.tech/ngspice/models"

# Thresholds in percent of the supply, written once in the header and used by every measure
DELAY_PCT = 50
SLEW_LOW_PCT, SLEW_HIGH_PCT = 20, 80
# The kit's diode models have tt, ss and ff sections only, so the skewed corners are not offered
PROCESS_WORDS = {"tt": "typ", "ss": "slow", "ff": "fast"}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy")


class LibertyError(Exception):
    pass


class DeckTemplate(Template):
    delimiter = "@"


# Boolean functions in Liberty syntax (! & ^ | and parentheses)

FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()]))")


def function_tokens(text):
    """Names and operators of a Liberty function, in order."""
    tokens, position = [], 0
    text = text.strip()
    while position < len(text):
        match = FUNCTION_TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"cannot read {text!r} at {text[position:]!r}")
        tokens.append(match[1] or match[2])
        position = match.end()
    return tokens


def parse_function(text):
    """A Liberty function as a nested tuple; raises on anything it cannot read."""
    text = text.strip()
    tree, rest = _binary(function_tokens(text), text)
    if rest:
        raise LibertyError(f"cannot read function {text!r} at {' '.join(rest)!r}")
    return tree


# Operators from the loosest to the tightest binding
BINARY = ("|", "^", "&")


def _binary(tokens, text, level=0):
    if level == len(BINARY):
        return _unary(tokens, text)
    left, tokens = _binary(tokens, text, level + 1)
    while tokens and tokens[0] == BINARY[level]:
        right, tokens = _binary(tokens[1:], text, level + 1)
        left = (BINARY[level], left, right)
    return left, tokens


def _unary(tokens, text):
    if not tokens:
        raise LibertyError(f"cannot read function {text!r}: it ends early")
    head = tokens[0]
    if head == "!":
        operand, rest = _unary(tokens[1:], text)
        return ("!", operand), rest
    if head == "(":
        inner, rest = _binary(tokens[1:], text)
        if not rest or rest[0] != ")":
            raise LibertyError(f"cannot read function {text!r}: a parenthesis is not closed")
        return inner, rest[1:]
    if head in "&|^)":
        raise LibertyError(f"cannot read function {text!r} at {head!r}")
    return head, tokens[1:]


def evaluate(tree, values):
    if isinstance(tree, str):
        if tree not in values:
            raise LibertyError(f"function uses {tree}, which is not an input")
        return bool(values[tree])
    if tree[0] == "!":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"&": left and right, "|": left or right, "^": left != right}[tree[0]]


# Arcs and their side states

@dataclass
class Arc:
    output: str
    pin: str
    # combinational: (side state {input: 0 or 1}, True where the output follows the pin);
    # three-state arcs: (side state, the level that the output drives while enabled)
    states: list = field(default_factory=list)
    kind: str = "combinational"
    # three-state arcs: True where the pin's rising edge enables the output
    enables_on_rise: bool = True

    @property
    def sense(self):
        if self.kind != "combinational":
            return "positive_unate" if (self.kind == "three_state_enable") == self.enables_on_rise else "negative_unate"
        senses = {positive for _, positive in self.states}
        if senses == {True}:
            return "positive_unate"
        if senses == {False}:
            return "negative_unate"
        return "non_unate"

    @property
    def edge(self):
        """The pin edge of a three-state arc: the one that enables, or the one that disables."""
        if self.kind == "combinational":
            raise LibertyError(f"the arc from {self.pin} to {self.output} is run on both edges")
        return "rising" if (self.kind == "three_state_enable") == self.enables_on_rise else "falling"

    def key(self, cell, side):
        return (self.kind, cell, self.output, self.pin, tuple(side.items()))


def cell_arcs(cell, entry):
    """Every input-to-output arc with each side state in which the input switches the output.

    A three-state output adds an enable and a disable arc from each pin that switches it on and off,
    with each side state and the level that the output then drives."""
    pins = entry.get("pins") or {}
    inputs = [p for p, d in pins.items() if d == "input"]
    outputs = [p for p, d in pins.items() if d == "output"]
    three_state = entry.get("three_state") or {}
    arcs = []
    for output in outputs:
        function = (entry.get("function") or {}).get(output)
        if not function:
            raise LibertyError(f"{cell}: output {output} has no function")
        tree = parse_function(function)
        off = parse_function(three_state[output]) if output in three_state else None

        def drives(values):
            return off is None or not evaluate(off, values)

        for pin in inputs:
            arc = Arc(output, pin)
            enable = Arc(output, pin, kind="three_state_enable")
            disable = Arc(output, pin, kind="three_state_disable")
            enabling_edges = set()
            others = [p for p in inputs if p != pin]
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low, high = {**side, pin: 0}, {**side, pin: 1}
                if drives(low) and drives(high):
                    if evaluate(tree, low) != evaluate(tree, high):
                        arc.states.append((side, evaluate(tree, high)))
                elif drives(low) or drives(high):
                    enabling_edges.add(drives(high))
                    level = int(evaluate(tree, high if drives(high) else low))
                    enable.states.append((side, level))
                    disable.states.append((side, level))
            if len(enabling_edges) > 1:
                raise LibertyError(f"{cell}: {pin} switches {output} on with a rising edge in one state and with a "
                                   f"falling edge in another")
            enable.enables_on_rise = disable.enables_on_rise = enabling_edges == {True}
            arcs += [a for a in (arc, enable, disable) if a.states]
    if not arcs:
        raise LibertyError(f"{cell} has no arc from an input to an output")
    return arcs


def state_name(side):
    return " ".join(f"{pin}={level}" for pin, level in side.items()) or "no side input"


def when(side):
    return "&".join(pin if level else f"!{pin}" for pin, level in side.items())


# Passive input edges

@dataclass
class Passive:
    pin: str
    edges: tuple            # the pin edges that switch no output in these states
    states: list            # side states {input: 0 or 1}

    def key(self, cell, side):
        return ("passive", cell, self.pin, tuple(side.items()))

    @property
    def when(self):
        """The condition that names the states, or "" where they are every state of the other inputs."""
        cubes = merged_states(self.states)
        if any(not cube for cube in cubes):
            return ""
        if len(cubes) == 1:
            return when(cubes[0])
        return " | ".join(f"({when(cube)})" if len(cube) > 1 else when(cube) for cube in cubes)


def merged_states(states):
    """Side states merged where two differ in one input only, so that A1=0 S=1 and A1=1 S=1 become S=1."""
    cubes = [dict(state) for state in states]
    while True:
        for first, second in itertools.combinations(range(len(cubes)), 2):
            a, b = cubes[first], cubes[second]
            differ = [pin for pin in a if a[pin] != b.get(pin)]
            if a.keys() == b.keys() and len(differ) == 1:
                joined = {pin: level for pin, level in a.items() if pin != differ[0]}
                cubes = [cube for k, cube in enumerate(cubes) if k not in (first, second)]
                if joined not in cubes:
                    cubes.append(joined)
                break
        else:
            return cubes


def passive_inputs(cell, entry):
    """Each input's edges that switch no output, with the side states in which they do not.

    An edge is passive where the output keeps its level or floats on both sides of it. The edge that
    turns a three-state output off is passive too, as it leaves the output floating at its level. The
    edge that turns it on belongs to the enable arc."""
    pins = entry.get("pins") or {}
    inputs = [p for p, d in pins.items() if d == "input"]
    outputs = [p for p, d in pins.items() if d == "output"]
    three_state = entry.get("three_state") or {}
    trees, offs = {}, {}
    for output in outputs:
        function = (entry.get("function") or {}).get(output)
        if not function:
            raise LibertyError(f"{cell}: output {output} has no function")
        trees[output] = parse_function(function)
        offs[output] = parse_function(three_state[output]) if output in three_state else None
    groups = {}
    for pin in inputs:
        others = [p for p in inputs if p != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            low, high = {**side, pin: 0}, {**side, pin: 1}
            quiet = {"rising", "falling"}
            for output in outputs:
                off = offs[output]
                drives_low = off is None or not evaluate(off, low)
                drives_high = off is None or not evaluate(off, high)
                if drives_low and drives_high:
                    if evaluate(trees[output], low) != evaluate(trees[output], high):
                        quiet.clear()
                elif drives_low or drives_high:
                    quiet.discard("rising" if drives_high else "falling")
            edges = tuple(edge for edge in ("rising", "falling") if edge in quiet)
            if edges:
                groups.setdefault((pin, edges), []).append(side)
    return [Passive(pin, edges, states) for (pin, edges), states in groups.items()]


# Corners and grid

def corner(name):
    """A locked corner with the kit's library name (typ_1p20V_25C) and its model sections."""
    try:
        data = locked_corner(name)
    except ParamsError as error:
        raise LibertyError(str(error)) from None
    if data["process"] not in PROCESS_WORDS:
        raise LibertyError(f"corner {name}: unknown process {data['process']!r}")
    volts = f"{data['vdd']:.2f}".replace(".", "p")
    temp = f"{data['temp']:g}".replace("-", "m")
    data["library"] = f"{PROCESS_WORDS[data['process']]}_{volts}V_{temp}C"
    return data


def model_lines(condition, kit_root):
    process = condition["process"]
    sections = [("cornerMOSlv.lib", f"mos_{process}"), ("cornerMOShv.lib", f"mos_{process}"),
                ("cornerRES.lib", f"res_{condition.get('res', 'typ')}"),
                ("cornerCAP.lib", f"cap_{condition.get('cap', 'typ')}"),
                ("cornerHBT.lib", f"hbt_{condition.get('hbt', 'typ')}"), ("cornerDIO.lib", f"dio_{process}")]
    models = Path(kit_root) / MODELS
    lines = []
    for file_name, section in sections:
        path = models / file_name
        if not path.is_file():
            raise LibertyError(f"{path} is missing")
        if not re.search(rf"^\.lib\s+{re.escape(section)}\s*$", path.read_text(), re.M | re.I):
            raise LibertyError(f"{path} has no section {section}")
        lines.append(f".lib {path} {section}")
    return "\n".join(lines)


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

def subckt_ports(netlist, cell):
    text = Path(netlist).read_text() if Path(netlist).is_file() else None
    if text is None:
        raise LibertyError(f"{netlist} is missing; run signoff extract for {cell}")
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise LibertyError(f"{netlist} has no subcircuit {cell}")
    return match[1].split()


def ramp_s(slew_ns):
    """Rail-to-rail time of a straight ramp whose 20 to 80 % time is the slew, in seconds."""
    return slew_ns * 1e-9 / ((SLEW_HIGH_PCT - SLEW_LOW_PCT) / 100)


def run_times(slew_ns, load_pf, drive):
    """Ramp, run length after the edge, time step and stop time, in seconds, for one grid point.

    The run goes on for 45 ps per fF of load and unit of drive past the ramp, so that the slowest
    output of the grid, the split-gate slice on 320 fF at ss, settles well inside SETTLE_SHARE and
    a rise and a fall return every charge they moved."""
    ramp = ramp_s(slew_ns)
    output = 25e-12 * (load_pf * 1e3 / drive)
    after = ramp + 0.3e-9 + SETTLE_RUN * output
    # a fast ramp into a heavy load needs the fine step only where the output is still slow to move
    step = min(max(ramp / 25, output / 400, 0.25e-12), 5e-12)
    return ramp, after, step, T1 + after


T1 = 0.1e-9
# Run length past the ramp, in units of the output's expected time, and how close to its rail the
# output must end for a run to count as settled, as a share of the supply
SETTLE_RUN = 1.8
SETTLE_SHARE = 0.01
# Each run measures these, after the pin edge it names
RUN_MEASURES = ("delay", "slew", "q_vdd", "q_vss", "q_pin", "final")


def _edge_levels(pin_edge, vdd):
    return (0, vdd, "rise") if pin_edge == "rising" else (vdd, 0, "fall")


def point_lines(index, slew_ns, load_pf, drive, pin, output, runs, vdd):
    """One run for each (pin edge, output edge) of runs, each from the operating point."""
    ramp, after, step, stop = run_times(slew_ns, load_pf, drive)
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


def arc_deck(cell, arc, side, state, grid, condition, kit_root, netlist_name, ports):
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
        points += point_lines(index, slew, load, grid.drive, arc.pin, arc.output, runs, vdd)
    template = DeckTemplate((BENCHES / "arc.sp").read_text())
    return template.substitute(initial=initial, points="\n".join(points),
                               **_deck_words(cell, arc.pin, arc.output, side, condition, kit_root, netlist_name, ports))


# The disable arc: the output is held at half the supply, so that the driver carries a large
# current i_on until it turns off, and f is that current over i_on. The delay is the charge that
# still reaches the held output after the pin's 50 % crossing, over i_on: the time a driver that
# stopped at once would have gone on for. The transition is 3.6 times the integral of f (1 - f),
# with f clipped to 0 .. 1, which is the 20 to 80 % time of a current that falls along a straight
# line. The edges of the pin and of the nets it drives couple into the held output too, so the
# current overshoots during a fast edge and dips after it; both figures are integrals, which move
# smoothly with the slew through such bumps, where a threshold crossing jumps. Neither depends on
# the load, which the held output does not see.
HOLD_SHARE = 0.5
TURN_OFF_SCALE = (SLEW_HIGH_PCT - SLEW_LOW_PCT) / 100 * 6
DISABLE_FIELDS = ("delay", "turn_off", "q_pin")
DISABLE_WAVES = ("v({pin})", "i(vhold)", "i(vpin)")


def disable_lines(index, slew_ns, pin, edge, vdd):
    ramp, after, step, stop = run_times(slew_ns, 0.0, 1.0)
    start, end, _ = _edge_levels(edge, vdd)
    waves = " ".join(name.format(pin=pin) for name in DISABLE_WAVES)
    return [f"alterparam ramp={ramp:.6g}", f"alterparam vstart={start:g}", f"alterparam vend={end:g}", "reset",
            f"tran {step:.4g} {stop:.6g} 0 {step:.4g}", f"wrdata disable_{index}.txt {waves}", "destroy all"]


def disable_deck(cell, arc, side, slews, condition, kit_root, netlist_name, ports):
    vdd = condition["vdd"]
    points = []
    for index, slew in enumerate(slews):
        points += disable_lines(index, slew, arc.pin, arc.edge, vdd)
    template = DeckTemplate((BENCHES / "disable.sp").read_text())
    return template.substitute(hold=f"{vdd * HOLD_SHARE:g}", points="\n".join(points),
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

def read_waveforms(text, names, where):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames: {name: [values]}."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise LibertyError(f"{where}: the waveform file is empty")
    header = [name.lower() for name in lines[0]]
    if header != ["time"] + [name.lower() for name in names]:
        raise LibertyError(f"{where}: the waveform file has columns {' '.join(lines[0])}, "
                         f"not time {' '.join(names)}")
    columns = [[] for _ in header]
    for fields in lines[1:]:
        if len(fields) != len(header):
            raise LibertyError(f"{where}: garbled waveform line {' '.join(fields)!r}")
        for column, value in zip(columns, _numbers(fields, " ".join(fields), where)):
            column.append(value)
    time = columns[0]
    if len(time) < 3 or any(b <= a for a, b in zip(time, time[1:])):
        raise LibertyError(f"{where}: the waveform's time does not rise over at least three points")
    return dict(zip(header, columns))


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


def disable_figures(time, pin_wave, current, start, vdd):
    """Delay and transition of one disable edge from the held output's current (see HOLD_SHARE)."""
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
    return {"delay": integral(time, share, edge_at, time[-1]), "turn_off": TURN_OFF_SCALE * spread}


def disable_rows(files, pin, count, vdd, where):
    """[delay, turn_off, q_pin] for each slew of a disable deck, from the waveforms it wrote."""
    rows = []
    names = [name.format(pin=pin) for name in DISABLE_WAVES]
    for index in range(count):
        name = f"disable_{index}.txt"
        if name not in files:
            raise LibertyError(f"{where}: ngspice wrote no {name}")
        waves = read_waveforms(files[name], names, f"{where}, {name}")
        time = waves["time"]
        try:
            figures = disable_figures(time, waves[names[0].lower()], waves["i(vhold)"], T1, vdd)
        except LibertyError as error:
            raise LibertyError(f"{where}, {name}: {error}") from None
        q_pin = integral(time, waves["i(vpin)"], T1, time[-1])
        rows.append([figures["delay"], figures["turn_off"], q_pin])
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
            waves = read_waveforms(files[name], ["i(vvdd)", "i(vvss)"], f"{where}, {name}")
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
    values = []
    for text in fields:
        try:
            value = float(text)
        except ValueError:
            raise LibertyError(f"{where}: cannot read {text!r} in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise LibertyError(f"{where}: {text!r} is not finite in {line.strip()!r}")
        values.append(value)
    return values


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


ARC_WORDS = {"combinational": "", "three_state_enable": "enable ", "three_state_disable": "disable "}


def disabled_states(entry, output):
    """Every input state in which the three-state output floats."""
    inputs = [p for p, d in entry["pins"].items() if d == "input"]
    off = parse_function(entry["three_state"][output])
    states = [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]
    return [state for state in states if evaluate(off, state)]


def cell_jobs(cell, entry, condition, kit_root, extracted=EXTRACTED, grid=None, leakage=True):
    """The ngspice runs of one cell at one corner; leakage=False leaves out leakage, off-state capacitance and
    passive input energy."""
    netlist = Path(extracted) / f"{cell}.spice"
    ports = subckt_ports(netlist, cell)
    pins = entry["pins"]
    missing = [p for p in list(pins) + ["VDD", "VSS"] if p not in ports]
    if missing:
        raise LibertyError(f"{netlist}: {cell} has no port {', '.join(missing)}")
    grid = grid or load_grid(cell)
    netlist_text = netlist.read_text()
    jobs = []

    def add(key, where, name, deck, count, width):
        jobs.append(Job(key, where, {netlist.name: netlist_text, name: deck}, name,
                        lambda text: parse_rows(text, "point", count, width, where)))

    for arc in cell_arcs(cell, entry):
        for side, state in arc.states:
            where = f"{cell} {arc.pin} {ARC_WORDS[arc.kind]}({state_name(side)}) {condition['name']}"
            if arc.kind == "three_state_disable":
                deck = disable_deck(cell, arc, side, grid.slews, condition, kit_root, netlist.name, ports)
                count = len(grid.slews)
                jobs.append(Job(arc.key(cell, side), where, {netlist.name: netlist_text, "disable.sp": deck},
                                "disable.sp", lambda result, where=where, pin=arc.pin, count=count: disable_rows(
                                    result[1], pin, count, condition["vdd"], where),
                                tuple(f"disable_{index}.txt" for index in range(count))))
            else:
                deck = arc_deck(cell, arc, side, state, grid, condition, kit_root, netlist.name, ports)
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

DISABLE_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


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


def arc_tables(arc, grid, results, cell, vdd, leakage, own=None):
    """Delay, slew and energy tables of a combinational or enable arc, each point the worst of its side states.

    leakage gives watts for each full input state, as a sorted tuple of (pin, level). own is the
    output's own capacitance by edge where it carries one: STA counts it in the net's switching
    power, so the edge's energy leaves its C V^2 out as it does the load's."""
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


def cell_area(cell, lef_folder=LEF):
    path = Path(lef_folder) / f"{cell}.lef"
    if not path.is_file():
        raise LibertyError(f"{path} is missing; the area is taken from the LEF")
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise LibertyError(f"{path} has no SIZE")
    return float(match[1]) * float(match[2])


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
    tables, capacitance = {}, {p: {} for p in inputs}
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
        for edge, value in pin_capacitance(arc, grid, results, cell, vdd).items():
            capacitance[arc.pin][edge] = max(capacitance[arc.pin].get(edge, 0.0), value)
    model = CellModel(cell, cell_area(cell, lef_folder), grid, pins, entry["function"], arcs, tables, capacitance,
                      leakage, three_state)
    for passive in passive_inputs(cell, entry):
        model.passive[(passive.pin, passive.when)] = passive_tables(passive, grid, results, cell)
    return model


# Writing

def _number(value):
    return f"{value:.6g}"


def _index(values):
    return "\"" + ", ".join(_number(v) for v in values) + "\""


def arc_table_names(arc):
    return DISABLE_TABLES if arc.kind == "three_state_disable" else TABLES


def _check_complete(model):
    rows, columns = len(model.grid.slews), len(model.grid.loads)
    for arc in model.arcs:
        tables = model.tables.get((arc.output, arc.pin, arc.kind))
        where = f"{model.name} {arc.pin} {ARC_WORDS[arc.kind]}to {arc.output}"
        if tables is None:
            raise LibertyError(f"{where}: no tables")
        for name in arc_table_names(arc):
            table = tables.get(name)
            if (not isinstance(table, list) or len(table) != rows
                    or any(not isinstance(r, list) or len(r) != columns for r in table)):
                raise LibertyError(f"{where}: {name} is not {rows} x {columns}")
            for row in table:
                for value in row:
                    if value is None or not math.isfinite(value):
                        raise LibertyError(f"{where}: {name} misses a point")
    for pin in [p for p, d in model.pins.items() if d == "input"] + list(model.three_state):
        cap = model.capacitance.get(pin) or {}
        if not all(cap.get(edge, 0) > 0 for edge in ("rise", "fall")):
            raise LibertyError(f"{model.name}: pin {pin} has no capacitance")
    if not model.leakage or any(not math.isfinite(w) for _, w in model.leakage):
        raise LibertyError(f"{model.name}: leakage misses a state")


def _table_lines(kind, template, rows, scale, indent, index=None):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{"]
    if index:
        lines += [f"{pad}  index_1 ({index[0]});", f"{pad}  index_2 ({index[1]});"]
    lines.append(f"{pad}  values ( \\")
    for number, row in enumerate(rows):
        end = ", \\" if number < len(rows) - 1 else " \\"
        lines.append(f"{pad}    \"" + ", ".join(_number(v * scale) for v in row) + "\"" + end)
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def _capacitance_lines(cap, indent):
    pad, pf = " " * indent, 1e12
    return [f"{pad}capacitance : {_number((cap['rise'] + cap['fall']) / 2 * pf)};",
            f"{pad}rise_capacitance : {_number(cap['rise'] * pf)};",
            f"{pad}fall_capacitance : {_number(cap['fall'] * pf)};"]


# Load index of a three-state output

def own_capacitance_pf(model, output, edge):
    """The output's own capacitance on one edge in pF, as written on its pin; 0 for an output without one."""
    if output not in model.three_state:
        return 0.0
    return float(_number(model.capacitance[output][edge] * 1e12))


def load_index(model, output, name):
    """(index_1, index_2) text of a table on a three-state output, or None where the template's grid holds.

    STA adds the pin's own capacitance to the net, so the load index is the simulated external load plus
    the rise or fall capacitance written on the pin. Ten digits let a reader take the pin's value off
    again and land exactly on the grid."""
    if output not in model.three_state:
        return None
    own = own_capacitance_pf(model, output, "rise" if "rise" in name else "fall")
    loads = "\"" + ", ".join(f"{load + own:.10g}" for load in model.grid.loads) + "\""
    return _index(model.grid.slews), loads


def template_names(model):
    key = f"{len(model.grid.slews)}x{len(model.grid.loads)}_d{_number(model.grid.drive).replace('.', 'p')}"
    return f"delay_{key}", f"energy_{key}"


def passive_template_name(model):
    return f"passive_{len(model.grid.slews)}"


def passive_template_lines(models):
    """One-dimensional energy templates on the input slew, for the cells that have passive inputs."""
    seen, lines = {}, []
    for model in models:
        if not model.passive:
            continue
        name = passive_template_name(model)
        if name in seen:
            if seen[name] != model.grid.slews:
                raise LibertyError(f"{model.name}: template {name} would stand for two different slew lists")
            continue
        seen[name] = model.grid.slews
        lines += [f"  power_lut_template ({name}) {{", "    variable_1 : input_transition_time;",
                  f"    index_1 ({_index(model.grid.slews)});", "  }"]
    return lines


def _passive_lines(model, pin):
    lines = []
    for (owner, condition), tables in model.passive.items():
        if owner != pin:
            continue
        lines.append("      internal_power () {")
        if condition:
            lines.append(f"        when : \"{condition}\";")
        for kind, edge in (("rise_power", "rise"), ("fall_power", "fall")):
            values = tables.get(edge)
            if (not isinstance(values, list) or len(values) != len(model.grid.slews)
                    or any(v is None or not math.isfinite(v) for v in values)):
                raise LibertyError(f"{model.name} {pin} passive {kind}: not one value for each of "
                                   f"{len(model.grid.slews)} slews")
            lines += _table_lines(kind, passive_template_name(model), [values], 1e12, 8)
        lines.append("      }")
    return lines


def cell_lines(model):
    delay, energy = template_names(model)
    ns, pj, pw = 1e9, 1e12, 1e12
    inputs = [p for p, d in model.pins.items() if d == "input"]
    outputs = [p for p, d in model.pins.items() if d == "output"]
    lines = [f"  cell ({model.name}) {{", f"    area : {_number(model.area)};",
             f"    cell_leakage_power : {_number(sum(w for _, w in model.leakage) / len(model.leakage) * pw)};"]
    for state, watts in model.leakage:
        lines += ["    leakage_power () {", f"      value : {_number(watts * pw)};",
                  f"      when : \"{when(state)}\";", "    }"]
    for output in outputs:
        lines += [f"    pin ({output}) {{", "      direction : output;",
                  f"      function : \"{model.functions[output]}\";"]
        if output in model.three_state:
            # a floating output loads its net with its off-state capacitance
            lines += [f"      three_state : \"{model.three_state[output]}\";"]
            lines += _capacitance_lines(model.capacitance[output], 6)
        own = sum(own_capacitance_pf(model, output, edge) for edge in ("rise", "fall")) / 2
        lines += [f"      min_capacitance : {_number(model.grid.loads[0] + own)};",
                  f"      max_capacitance : {_number(model.grid.loads[-1] + own)};"]
        for arc in (a for a in model.arcs if a.output == output):
            tables = model.tables[(output, arc.pin, arc.kind)]
            lines += ["      timing () {", f"        related_pin : \"{arc.pin}\";",
                      f"        timing_sense : {arc.sense};", f"        timing_type : {arc.kind};"]
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                lines += _table_lines(name, delay, tables[name], ns, 8, load_index(model, output, name))
            lines.append("      }")
        for arc in (a for a in model.arcs if a.output == output and a.kind != "three_state_disable"):
            tables = model.tables[(output, arc.pin, arc.kind)]
            lines += ["      internal_power () {", f"        related_pin : \"{arc.pin}\";"]
            lines += _table_lines("rise_power", energy, tables["rise_energy"], pj, 8,
                                  load_index(model, output, "rise_power"))
            lines += _table_lines("fall_power", energy, tables["fall_energy"], pj, 8,
                                  load_index(model, output, "fall_power"))
            lines.append("      }")
        lines.append("    }")
    for pin in inputs:
        lines += [f"    pin ({pin}) {{", "      direction : input;"]
        lines += _capacitance_lines(model.capacitance[pin], 6)
        lines += [f"      max_transition : {_number(model.grid.slews[-1])};"]
        lines += _passive_lines(model, pin)
        lines.append("    }")
    lines.append("  }")
    return lines


def library_text(condition, models):
    name = f"swidri_{condition['library']}"
    lines = [
        "/* Generated by swidri.liberty (make lib) from ngspice runs on the netlists that signoff extract",
        f"   writes, at {condition['name']}: {condition['process']}, {condition['vdd']:g} V, {condition['temp']:g} C."
        " Do not edit. */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1uA\";",
        "  leakage_power_unit : \"1pW\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  capacitive_load_unit (1, pf);",
        f"  nom_process : 1;",
        f"  nom_voltage : {condition['vdd']:g};",
        f"  nom_temperature : {condition['temp']:g};",
    ]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : {DELAY_PCT};", f"  output_threshold_pct_{edge} : {DELAY_PCT};",
                  f"  slew_lower_threshold_pct_{edge} : {SLEW_LOW_PCT};",
                  f"  slew_upper_threshold_pct_{edge} : {SLEW_HIGH_PCT};"]
    lines += [
        "  slew_derate_from_library : 1;",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        f"  operating_conditions ({condition['library']}) {{",
        "    process : 1;",
        f"    voltage : {condition['vdd']:g};",
        f"    temperature : {condition['temp']:g};",
        "  }",
        f"  default_operating_conditions : {condition['library']};",
    ]
    seen = {}
    for model in models:
        delay, energy = template_names(model)
        if delay in seen:
            if seen[delay] != (model.grid.slews, model.grid.loads):
                raise LibertyError(f"{model.name}: template {delay} would stand for two different grids")
            continue
        seen[delay] = (model.grid.slews, model.grid.loads)
        for kind, template, first in (("lu_table_template", delay, "input_net_transition"),
                                      ("power_lut_template", energy, "input_transition_time")):
            lines += [f"  {kind} ({template}) {{", f"    variable_1 : {first};",
                      "    variable_2 : total_output_net_capacitance;",
                      f"    index_1 ({_index(model.grid.slews)});", f"    index_2 ({_index(model.grid.loads)});", "  }"]
    lines += passive_template_lines(models)
    for model in models:
        _check_complete(model)
        lines += cell_lines(model)
    lines += ["}", ""]
    return "\n".join(lines)


def write_library(path, condition, models):
    """Write the whole library, or nothing: an incomplete table raises before any file is touched."""
    text = library_text(condition, models)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(text)
    temporary.replace(path)
    return path


def library_path(out_root, condition):
    return Path(out_root) / condition["library"] / f"swidri_{condition['library']}.lib"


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
    return written


# Between grid points

BETWEEN_SHARE = 0.05
BETWEEN_FLOOR_S = 2e-12
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def midpoints(values):
    return [(a + b) / 2 for a, b in zip(values, values[1:])]


def between_holds(table_s, simulated_s):
    """A table value holds where it lies within 5 % or 2 ps of ngspice."""
    return abs(table_s - simulated_s) <= max(BETWEEN_SHARE * abs(simulated_s), BETWEEN_FLOOR_S)


def check_between(cells, corner_name, library_path, runs=RUNS, parallel=None, extracted=EXTRACTED, out=sys.stdout):
    """Each timing table against ngspice at the centre of every grid cell: [(where, table s, ngspice s, holds)]."""
    catalogue = load_catalogue()
    kit_root = runner.kit()[1]
    condition = corner(corner_name)
    library = read_liberty(library_path)
    jobs, grids = [], {}
    for cell in cells:
        full = load_grid(cell)
        grids[cell] = Grid(midpoints(full.slews), midpoints(full.loads), full.nominal_slew, full.nominal_load,
                           full.drive)
        jobs += cell_jobs(cell, catalogue[cell], condition, kit_root, extracted, grids[cell], leakage=False)[0]
    print(f"lib: {len(jobs)} ngspice runs between the grid points at {corner_name}", file=out, flush=True)
    results = run_jobs(jobs, runs, parallel, out)
    rows = []
    for cell in cells:
        grid = grids[cell]
        for arc in cell_arcs(cell, catalogue[cell]):
            if arc.kind == "three_state_disable":
                simulated, names = disable_tables(arc, grid, results, cell), DISABLE_TABLES
            else:
                simulated, names = arc_tables(arc, grid, results, cell, condition["vdd"], lambda state: 0.0), TIMING_TABLES
            for name in names:
                slews, loads, values = arc_table(library, cell, arc.output, arc.pin, name, library_path, arc.kind)
                # ngspice ran on the external load, the midpoint of the index less the pin's own capacitance
                own = own_load(library, cell, arc.output, name, library_path)
                for i, slew in enumerate(grid.slews):
                    for j, load in enumerate(grid.loads):
                        table_s = interpolate(slews, loads, values, slew, load + own) * 1e-9
                        measured = simulated[name][i][j]
                        rows.append((f"{cell} {arc.pin} {ARC_WORDS[arc.kind]}to {arc.output} {name} at {slew:.4g} ns, "
                                     f"{load + own:.4g} pF", table_s, measured, between_holds(table_s, measured)))
    return rows


# Reading Liberty

LIBERTY_TOKEN = re.compile(r"\s*(?:(/\*.*?\*/)|(\"(?:[^\"\\]|\\.)*\")|([{}();:,])|(\\\n)|([^\s{}();:,\"]+))", re.S)


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]


def _liberty_tokens(text, where):
    tokens, position = [], 0
    while True:
        match = LIBERTY_TOKEN.match(text, position)
        if not match:
            if text[position:].strip():
                raise LibertyError(f"{where}: cannot read Liberty at {text[position:].lstrip()[:40]!r}")
            break
        position = match.end()
        if match[1] or match[4]:
            continue
        tokens.append(match[2] or match[3] or match[5])
    return tokens


def read_liberty(path):
    """The library group of a Liberty file; raises on text it cannot read."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path} is missing")
    tokens = _liberty_tokens(path.read_text(), path)
    group, position = _group(tokens, 0, path)
    if group.kind != "library":
        raise LibertyError(f"{path} does not start with a library group")
    if position != len(tokens):
        raise LibertyError(f"{path}: text after the library group")
    return group


def _unquote(token):
    return token[1:-1] if token.startswith("\"") else token


def _args(tokens, position, where):
    if tokens[position] != "(":
        raise LibertyError(f"{where}: expected '(' before {tokens[position]!r}")
    args, position = [], position + 1
    while position < len(tokens) and tokens[position] != ")":
        if tokens[position] != ",":
            args.append(_unquote(tokens[position]))
        position += 1
    if position >= len(tokens):
        raise LibertyError(f"{where}: a parenthesis is not closed")
    return args, position + 1


def _group(tokens, position, where):
    try:
        kind = tokens[position]
        args, position = _args(tokens, position + 1, where)
        if tokens[position] != "{":
            raise LibertyError(f"{where}: {kind} has no body")
        group = Group(kind, args)
        position += 1
        while tokens[position] != "}":
            name = tokens[position]
            following = tokens[position + 1]
            if following == ":":
                value = tokens[position + 2]
                if tokens[position + 3] != ";":
                    raise LibertyError(f"{where}: {name} is not closed by ';'")
                group.attributes[name] = _unquote(value)
                position += 4
            elif following == "(":
                args, after = _args(tokens, position + 1, where)
                if tokens[after] == "{":
                    child, position = _group(tokens, position, where)
                    group.groups.append(child)
                else:
                    group.complex[name] = args
                    position = after + 1 if tokens[after] == ";" else after
            else:
                raise LibertyError(f"{where}: cannot read {name!r} {following!r}")
        return group, position + 1
    except IndexError:
        raise LibertyError(f"{where}: the Liberty ends inside a group") from None


def numbers(text, where):
    try:
        return [float(x) for x in text.replace("\\", " ").split(",") if x.strip()]
    except ValueError:
        raise LibertyError(f"{where}: cannot read numbers in {text!r}") from None


def table(group, library, where):
    """(index_1, index_2, rows) of a table group, taking indices from its template where not given."""
    index_1 = group.complex.get("index_1")
    index_2 = group.complex.get("index_2")
    if index_1 is None or index_2 is None:
        template = next((t for kind in ("lu_table_template", "power_lut_template")
                         for t in library.find(kind, group.args[0] if group.args else None)), None)
        if template is None:
            raise LibertyError(f"{where}: no template {group.args}")
        index_1 = index_1 or template.complex.get("index_1")
        index_2 = index_2 or template.complex.get("index_2")
    slews = numbers(index_1[0], where)
    loads = numbers(index_2[0], where)
    rows = [numbers(row, where) for row in group.complex.get("values", [])]
    if len(rows) != len(slews) or any(len(r) != len(loads) for r in rows):
        raise LibertyError(f"{where}: the table is not {len(slews)} x {len(loads)}")
    return slews, loads, rows


def interpolate(slews, loads, rows, slew, load):
    """Bilinear interpolation, as a timer does inside the grid."""
    def bracket(axis, value):
        i = max(0, min(len(axis) - 2, next((k - 1 for k, x in enumerate(axis) if x > value), len(axis) - 2)))
        return i, (value - axis[i]) / (axis[i + 1] - axis[i])
    i, u = bracket(slews, slew)
    j, v = bracket(loads, load)
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def table_entry(slews, loads, rows, slew, load, where):
    """The table's value on a grid point, which must be one."""
    i = [k for k, x in enumerate(slews) if math.isclose(x, slew, rel_tol=1e-6)]
    j = [k for k, x in enumerate(loads) if math.isclose(x, load, rel_tol=1e-6)]
    if not i or not j:
        raise LibertyError(f"{where} has no grid point at {slew:g} ns, {load:g} pF")
    return rows[i[0]][j[0]]


def specify_delays(cell, entry, path, grid_path=GRID):
    """Delays in ns at the grid's nominal slew and external load, for each path of the Liberty.

    A combinational path gives (rise, fall). A pin that switches a three-state output gives Verilog's
    six (0-1, 1-0, 0-z, z-1, 1-z, z-0): enable cell_rise and cell_fall for z-1 and z-0, and for 0-1
    and 1-0 as well, disable cell_rise for 0-z and disable cell_fall for 1-z."""
    library = read_liberty(path)
    grid = load_grid(cell, grid_path)
    found = {}
    for arc in cell_arcs(cell, entry):
        for kind in ("cell_rise", "cell_fall"):
            table_ = arc_table(library, cell, arc.output, arc.pin, kind, path, arc.kind)
            index = grid.nominal_load + own_load(library, cell, arc.output, kind, path)
            found[(arc.pin, arc.output, arc.kind, kind)] = table_entry(
                *table_, grid.nominal_slew, index, f"{path}: {cell} {arc.pin} {ARC_WORDS[arc.kind]}{kind}")
    delays = {}
    for pin, output, kind, _ in found:
        if kind == "combinational":
            delays[(pin, output)] = (found[(pin, output, kind, "cell_rise")], found[(pin, output, kind, "cell_fall")])
        else:
            enable = [found.get((pin, output, "three_state_enable", name)) for name in ("cell_rise", "cell_fall")]
            disable = [found.get((pin, output, "three_state_disable", name)) for name in ("cell_rise", "cell_fall")]
            if None in enable + disable:
                raise LibertyError(f"{path}: {cell} {pin} to {output} needs both an enable and a disable arc")
            delays[(pin, output)] = (enable[0], enable[1], disable[0], enable[0], disable[1], enable[1])
    return delays, (grid.nominal_slew, grid.nominal_load)


def timing_at(library, cell, pin, slew, load, where):
    """Delays and slews in ns of pin's default arc to the cell's output, interpolated at slew and an external
    load, to which the output's own capacitance is added as STA adds it."""
    group = cell_group(library, cell, where)
    outputs = [p.args[0] for p in group.groups if p.kind == "pin" and p.attributes.get("direction") == "output"]
    if len(outputs) != 1:
        raise LibertyError(f"{where}: {cell} has {len(outputs)} outputs, not one")
    return {kind: interpolate(*arc_table(library, cell, outputs[0], pin, kind, where), slew,
                              load + own_load(library, cell, outputs[0], kind, where))
            for kind in TIMING_TABLES}


def compare(pairs, ours, kit, slew, load):
    """Rows of our cells beside the kit's at one slew (ns) and load (pF), for the documentation."""
    libraries = {"ours": (read_liberty(ours), ours), "kit": (read_liberty(kit), kit)}
    rows = []
    for mine, theirs, pin in pairs:
        for side, cell in (("ours", mine), ("kit", theirs)):
            library, path = libraries[side]
            group = cell_group(library, cell, path)
            pin_group = group.find("pin", pin)
            if not pin_group or "capacitance" not in pin_group[0].attributes:
                raise LibertyError(f"{path}: {cell} has no capacitance on {pin}")
            row = {"cell": cell, "pin": pin, "area": float(group.attributes["area"]),
                   "capacitance": float(pin_group[0].attributes["capacitance"]),
                   "leakage": float(group.attributes["cell_leakage_power"])}
            row.update(timing_at(library, cell, pin, slew, load, path))
            rows.append(row)
    return rows


def cell_group(library, cell, where):
    found = library.find("cell", cell)
    if not found:
        raise LibertyError(f"{where} has no cell {cell}")
    return found[0]


def own_load(library, cell, output, kind, where):
    """The pF that the load index of a rise or fall table on output holds besides the external load.

    That is the pin's rise_capacitance or fall_capacitance (capacitance where only that is given), or 0
    for an output that carries none, as on a row cell."""
    pins = cell_group(library, cell, where).find("pin", output)
    if not pins:
        raise LibertyError(f"{where}: {cell} has no pin {output}")
    attributes = pins[0].attributes
    text = attributes.get(f"{'rise' if 'rise' in kind else 'fall'}_capacitance", attributes.get("capacitance"))
    if text is None:
        return 0.0
    try:
        return float(text)
    except ValueError:
        raise LibertyError(f"{where}: {cell} {output} has a capacitance of {text!r}") from None


def arc_table(library, cell, output, pin, kind, where, timing_type="combinational"):
    """(slews, loads, rows) of one table of the arc without a when condition, of the given timing type."""
    group = cell_group(library, cell, where)
    pins = group.find("pin", output)
    if not pins:
        raise LibertyError(f"{where}: {cell} has no pin {output}")
    for timing in pins[0].find("timing"):
        if (timing.attributes.get("related_pin") == pin and "when" not in timing.attributes
                and timing.attributes.get("timing_type", "combinational") == timing_type):
            tables = timing.find(kind)
            if tables:
                return table(tables[0], library, f"{where}: {cell} {pin} to {output} {kind}")
    raise LibertyError(f"{where}: {cell} has no {timing_type} {kind} from {pin} to {output}")
