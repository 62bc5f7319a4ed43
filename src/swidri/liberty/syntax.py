"""Liberty text: boolean functions, the arcs they give, the writer and the reader."""

import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

# Thresholds in percent of the supply, written once in the header and used by every measure
DELAY_PCT = 50
SLEW_LOW_PCT, SLEW_HIGH_PCT = 20, 80
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy")
DISABLE_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ARC_WORDS = {"combinational": "", "three_state_enable": "enable ", "three_state_disable": "disable "}


class LibertyError(Exception):
    pass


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


def sdf_cond(side):
    return " & ".join(f"{pin} == 1'b{level}" for pin, level in side.items())


# Timing groups of an arc

@dataclass
class TimingGroup:
    arc: Arc                # the side states whose slowest the group's tables hold
    side: dict = None       # the side state of a conditional group; None for a group without when

    @property
    def sense(self):
        return self.arc.sense

    @property
    def when(self):
        return "" if self.side is None else when(self.side)

    @property
    def key(self):
        return (self.arc.output, self.arc.pin, self.arc.kind, self.sense, self.when)

    @property
    def label(self):
        where = f"{self.arc.pin} {ARC_WORDS[self.arc.kind]}to {self.arc.output}"
        return where if self.side is None else f"{where} when {self.when}"


def timing_groups(arc):
    """The timing groups that an arc is written as, each holding the slowest of its side states.

    A unate arc, and every three-state arc, is one group without a condition. An arc that is not unate
    (a mux's select) has one group for each side state, with its when and sdf_cond, so that a timer
    pairs each pin edge with the state that produces it. It also has one group without a condition for
    each sense, holding the slowest state of that sense, where a single non_unate group would
    give both pin edges the slower state's table."""
    if arc.kind != "combinational" or arc.sense != "non_unate":
        return [TimingGroup(arc)]
    groups = []
    for follows in (True, False):
        states = [(side, positive) for side, positive in arc.states if positive == follows]
        groups.append(TimingGroup(Arc(arc.output, arc.pin, states, arc.kind)))
    for side, follows in arc.states:
        groups.append(TimingGroup(Arc(arc.output, arc.pin, [(side, follows)], arc.kind), side))
    return groups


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


def disabled_states(entry, output):
    """Every input state in which the three-state output floats."""
    inputs = [p for p, d in entry["pins"].items() if d == "input"]
    off = parse_function(entry["three_state"][output])
    states = [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]
    return [state for state in states if evaluate(off, state)]


# Writing

def _number(value):
    return f"{value:.6g}"


def _index(values):
    return "\"" + ", ".join(_number(v) for v in values) + "\""


def arc_table_names(arc):
    return DISABLE_TABLES if arc.kind == "three_state_disable" else TABLES


def whole_arc(arc, group):
    """True where the group is the whole arc, whose tables the model keeps with the arc's energy."""
    return group.side is None and group.arc.states == arc.states


def group_tables(model, arc, group):
    if whole_arc(arc, group):
        return model.tables.get((arc.output, arc.pin, arc.kind))
    return model.groups.get(group.key)


def _check_table(table, rows, columns, where, name):
    if (not isinstance(table, list) or len(table) != rows
            or any(not isinstance(r, list) or len(r) != columns for r in table)):
        raise LibertyError(f"{where}: {name} is not {rows} x {columns}")
    for row in table:
        for value in row:
            if value is None or not math.isfinite(value):
                raise LibertyError(f"{where}: {name} misses a point")


def _check_complete(model):
    rows, columns = len(model.grid.slews), len(model.grid.loads)
    for arc in model.arcs:
        tables = model.tables.get((arc.output, arc.pin, arc.kind))
        where = f"{model.name} {arc.pin} {ARC_WORDS[arc.kind]}to {arc.output}"
        if tables is None:
            raise LibertyError(f"{where}: no tables")
        for name in arc_table_names(arc):
            _check_table(tables.get(name), rows, columns, where, name)
        for group in timing_groups(arc):
            if whole_arc(arc, group):
                continue
            tables = model.groups.get(group.key)
            where = f"{model.name} {group.label}"
            if tables is None:
                raise LibertyError(f"{where}: no tables")
            for name in TIMING_TABLES:
                _check_table(tables.get(name), rows, columns, where, name)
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
            for group in timing_groups(arc):
                tables = group_tables(model, arc, group)
                lines += ["      timing () {", f"        related_pin : \"{arc.pin}\";"]
                if group.side is not None:
                    lines += [f"        when : \"{group.when}\";", f"        sdf_cond : \"{sdf_cond(group.side)}\";"]
                lines += [f"        timing_sense : {group.sense};", f"        timing_type : {arc.kind};"]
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


def arc_table(library, cell, output, pin, kind, where, timing_type="combinational", when="", sense=None):
    """(slews, loads, rows) of one table of the timing group with the given when ("" for none), type and,
    where given, sense. Exactly one group must match."""
    group = cell_group(library, cell, where)
    pins = group.find("pin", output)
    if not pins:
        raise LibertyError(f"{where}: {cell} has no pin {output}")
    found = [timing for timing in pins[0].find("timing")
             if timing.attributes.get("related_pin") == pin and timing.attributes.get("when", "") == when
             and timing.attributes.get("timing_type", "combinational") == timing_type
             and (sense is None or timing.attributes.get("timing_sense") == sense)]
    label = f"{timing_type} {kind} from {pin} to {output}" + (f" when {when}" if when else "") + (
        f" ({sense})" if sense else "")
    if len(found) > 1:
        raise LibertyError(f"{where}: {cell} has {len(found)} timing groups of the {label}; a sense must pick one")
    tables = found[0].find(kind) if found else []
    if not tables:
        raise LibertyError(f"{where}: {cell} has no {label}")
    return table(tables[0], library, f"{where}: {cell} {pin} to {output} {kind}")
