"""Our Liberty beside the kit's, and its timing tables against ngspice between the grid points."""

import sys

from .. import runner
from ..kit import load_catalogue
from ..spice import corner
from .characterise import (BETWEEN_SETTLE_RUN, EXTRACTED, RUNS, Grid, arc_tables, cell_jobs, disable_tables, load_grid,
                           run_jobs)
from .syntax import (DISABLE_TABLES, TIMING_TABLES, LibertyError, arc_table, cell_arcs, cell_group, interpolate,
                     own_load, read_liberty, timing_groups)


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


# Between grid points

BETWEEN_SHARE = 0.05
BETWEEN_FLOOR_S = 2e-12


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
        jobs += cell_jobs(cell, catalogue[cell], condition, kit_root, extracted, grids[cell], leakage=False,
                          settle_run=BETWEEN_SETTLE_RUN)[0]
    print(f"lib: {len(jobs)} ngspice runs between the grid points at {corner_name}", file=out, flush=True)
    results = run_jobs(jobs, runs, parallel, out)
    rows = []
    for cell in cells:
        grid = grids[cell]
        for arc in cell_arcs(cell, catalogue[cell]):
            for group in timing_groups(arc):
                if arc.kind == "three_state_disable":
                    simulated, names = disable_tables(group.arc, grid, results, cell), DISABLE_TABLES
                else:
                    # the runs stop short of settling, so only delay and slew are read
                    simulated = arc_tables(group.arc, grid, results, cell, condition["vdd"], lambda state: 0.0,
                                           settle=False)
                    names = TIMING_TABLES
                for name in names:
                    slews, loads, values = arc_table(library, cell, arc.output, arc.pin, name, library_path, arc.kind,
                                                     group.when, group.sense)
                    # ngspice ran on the external load, the midpoint of the index less the pin's own capacitance
                    own = own_load(library, cell, arc.output, name, library_path)
                    for i, slew in enumerate(grid.slews):
                        for j, load in enumerate(grid.loads):
                            table_s = interpolate(slews, loads, values, slew, load + own) * 1e-9
                            measured = simulated[name][i][j]
                            rows.append((f"{cell} {group.label} ({group.sense}) {name} at {slew:.4g} ns, "
                                         f"{load + own:.4g} pF", table_s, measured, between_holds(table_s, measured)))
    return rows
