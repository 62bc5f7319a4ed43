"""Functional Verilog models written from the cell catalogue."""

from pathlib import Path

from .kit import load_catalogue
from .liberty.characterise import GRID, characterised_cells, load_grid
from .liberty.syntax import (LibertyError, arc_table, cell_arcs, function_tokens, own_load, read_liberty,
                             table_entry, timing_groups)

OPERATORS = set("!&|^()")


class VerilogError(Exception):
    pass


def _tokens(text):
    try:
        return function_tokens(text)
    except LibertyError as error:
        raise VerilogError(str(error)) from None


def _check_syntax(text, tokens):
    want_operand = True
    depth = 0
    for token in tokens:
        if want_operand and token == "(":
            depth += 1
        elif want_operand and token == "!":
            continue
        elif want_operand and token not in OPERATORS:
            want_operand = False
        elif not want_operand and token in ("&", "|", "^"):
            want_operand = True
        elif not want_operand and token == ")" and depth:
            depth -= 1
        else:
            raise VerilogError(f"cannot read {text!r} at {token!r}")
    if want_operand or depth:
        raise VerilogError(f"cannot read {text!r}: it ends early")


def _single_operand(tokens):
    """True when the tokens are one name or one parenthesised group."""
    if len(tokens) == 1:
        return tokens[0] not in OPERATORS
    depth = 0
    for index, token in enumerate(tokens):
        depth += {"(": 1, ")": -1}.get(token, 0)
        if depth == 0:
            return index == len(tokens) - 1
    return False


def to_verilog(function, inputs):
    """Liberty-style boolean (! & | ^ and parentheses) as a Verilog expression."""
    text = function.strip()
    if not text:
        raise VerilogError("empty function")
    tokens = _tokens(text)
    _check_syntax(text, tokens)
    out = []
    for token in tokens:
        if token not in OPERATORS and token not in inputs:
            raise VerilogError(f"{text!r} uses {token}, which is not an input")
        out.append({"!": "~"}.get(token, token))
    return " ".join(out).replace("~ ", "~").replace("( ", "(").replace(" )", ")")


def enable(three_state, inputs):
    """The negated three_state condition in Verilog, true while the output drives."""
    if not isinstance(three_state, str):
        raise VerilogError(f"three_state {three_state!r} is not an expression")
    condition = to_verilog(three_state, inputs)
    tokens = _tokens(three_state.strip())
    if tokens[0] == "!" and _single_operand(tokens[1:]):
        return to_verilog(" ".join(tokens[1:]), inputs)
    if _single_operand(tokens):
        return f"~{condition}"
    return f"~({condition})"


def specify_delays(cell, entry, path, grid_path=GRID):
    """Delays in ns at the grid's nominal slew and external load, for each path of the Liberty.

    Paths are keyed (pin, output, condition), the condition "" or a Verilog expression. A combinational
    path gives (rise, fall). An arc that the Liberty writes as one group per side state gives one
    conditional path per state, and its groups without when, which hold the same tables by sense, give
    none. A pin that switches a three-state output gives Verilog's six (0-1, 1-0, 0-z, z-1, 1-z, z-0):
    enable cell_rise and cell_fall for z-1 and z-0, and for 0-1 and 1-0 as well, disable cell_rise
    for 0-z and disable cell_fall for 1-z."""
    library = read_liberty(path)
    grid = load_grid(cell, grid_path)
    inputs = [p for p, d in entry["pins"].items() if d == "input"]
    found = {}
    for arc in cell_arcs(cell, entry):
        groups = timing_groups(arc)
        for group in groups:
            if len(groups) > 1 and group.side is None:
                continue
            condition = to_verilog(group.when, inputs) if group.when else ""
            for kind in ("cell_rise", "cell_fall"):
                table_ = arc_table(library, cell, arc.output, arc.pin, kind, path, arc.kind, group.when, group.sense)
                index = grid.nominal_load + own_load(library, cell, arc.output, kind, path)
                where = f"{path}: {cell} {group.label} {kind}"
                found[(arc.pin, arc.output, condition, arc.kind, kind)] = table_entry(
                    *table_, grid.nominal_slew, index, where)
    delays = {}
    for pin, output, condition, kind, _ in found:
        if kind == "combinational":
            delays[(pin, output, condition)] = tuple(found[(pin, output, condition, kind, name)]
                                                     for name in ("cell_rise", "cell_fall"))
        else:
            enable = [found.get((pin, output, condition, "three_state_enable", name))
                      for name in ("cell_rise", "cell_fall")]
            disable = [found.get((pin, output, condition, "three_state_disable", name))
                       for name in ("cell_rise", "cell_fall")]
            if None in enable + disable:
                raise LibertyError(f"{path}: {cell} {pin} to {output} needs both an enable and a disable arc")
            delays[(pin, output, condition)] = (enable[0], enable[1], disable[0], enable[0], disable[1], enable[1])
    return delays, (grid.nominal_slew, grid.nominal_load)


def specify_lines(delays, point=None):
    """A specify block in ns for each (pin, output, condition) path: (rise, fall), or Verilog's six for an
    enable pin; a path with a condition is state-dependent."""
    lines = ["  specify"]
    if point:
        lines.append(f"    // cell_rise and cell_fall at {point[0]:g} ns input slew and {point[1]:g} pF load")
    if any(len(values) == 6 for values in delays.values()):
        lines.append("    // enable pins: (0-1, 1-0, 0-z, z-1, 1-z, z-0) from the enable and disable arcs")
    for (pin, output, condition), values in delays.items():
        prefix = f"if ({condition}) " if condition else ""
        lines.append(f"    {prefix}({pin} => {output}) = ({', '.join(f'{value:.3f}' for value in values)});")
    lines.append("  endspecify")
    return lines


def module(cell, entry, delays=None, source="cells/library.yaml", point=None):
    pins = entry["pins"]
    inputs = [p for p, d in pins.items() if d == "input"]
    outputs = [p for p, d in pins.items() if d == "output"]
    passes = [p for p, d in pins.items() if d == "inout"]
    function = entry.get("function") or {}
    three_state = entry.get("three_state") or {}
    if not isinstance(three_state, dict):
        raise VerilogError(f"{cell}: three_state must map output pins to conditions")
    for pin in three_state:
        if pins.get(pin) != "output":
            raise VerilogError(f"{cell}: three_state given for {pin}, which is not an output")

    lines = [
        f"// Generated by swidri.verilog from {source}; do not edit.",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {cell} ({', '.join(list(pins))});",
    ]
    lines += [f"  input {p};" for p in inputs]
    lines += [f"  output {p};" for p in outputs]
    lines += [f"  inout {p};" for p in passes]
    for p in outputs:
        if p not in function:
            raise VerilogError(f"{cell}: output {p} has no function")
        value = to_verilog(function[p], inputs)
        if p in three_state:
            try:
                drive = enable(three_state[p], inputs)
            except VerilogError as error:
                raise VerilogError(f"{cell}: three_state of {p}: {error}") from None
            value = f"{drive} ? {value} : 1'bz"
        lines.append(f"  assign {p} = {value};")
    if delays:
        lines += specify_lines(delays, point)
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write_verilog(cell, out, catalogue=None, liberty=None):
    """A characterised cell takes its specify delays from the Liberty; the abutted pairs have none."""
    catalogue = catalogue if catalogue is not None else load_catalogue()
    if cell not in catalogue:
        raise VerilogError(f"{cell} is not in the cell catalogue")
    delays, point, source = None, None, "cells/library.yaml"
    if cell in characterised_cells():
        if not liberty:
            raise VerilogError(f"{cell} is characterised, so its specify delays need a Liberty (--liberty)")
        try:
            delays, point = specify_delays(cell, catalogue[cell], liberty)
        except LibertyError as error:
            raise VerilogError(str(error)) from None
        source += f" and {Path(liberty).name}"
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(module(cell, catalogue[cell], delays, source, point))
    return out
