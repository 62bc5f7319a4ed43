"""Python driver for the Ruby layout macros, run as `klayout -zz -r`."""

import json
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from .kit import ROOT, TEMPLATE, KitError, load_template, load_yaml

CELLS = ROOT / "layout" / "cells.yaml"
DRAW = ROOT / "layout" / "draw.rb"
PITCH_DECK = ROOT / "layout" / "pitch_deck.rb"
TIMEOUT_S = 600


class LayoutError(Exception):
    pass


def cell_params(cell, cells_file=CELLS):
    try:
        table = load_yaml(cells_file)
    except KitError as error:
        raise LayoutError(str(error)) from None
    if cell not in table:
        raise LayoutError(f"{cell} is not in {cells_file}")
    params = dict(table[cell])
    if "family" not in params:
        raise LayoutError(f"{cell} in {cells_file} names no family")
    params["cell"] = cell
    return params


def draw_many(jobs, template=TEMPLATE, klayout=None):
    """Draw [(params, out), ...] in one KLayout run; a job (params, out, template) uses its own template.
    Returns {cell: reason} for the cells that failed."""
    klayout = klayout or shutil.which("klayout")
    if not klayout:
        raise LayoutError("klayout is not on PATH")
    try:
        load_template(template)
    except KitError as error:
        raise LayoutError(str(error)) from None

    # Each cell is written to a partial file first, so a failed run leaves no stale GDS behind
    entries = []
    refused = {}
    for job in jobs:
        params, out, *own = job
        out = Path(out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.unlink(missing_ok=True)
        partial = out.with_name(out.stem + ".partial.gds")
        partial.unlink(missing_ok=True)
        entry = {"params": params, "out": str(partial.resolve()), "final": out}
        if own:
            try:
                load_template(own[0])
            except KitError as error:
                refused[params["cell"]] = str(error)
                continue
            entry["template"] = str(Path(own[0]).resolve())
        entries.append(entry)

    with tempfile.TemporaryDirectory() as scratch:
        jobs_file = Path(scratch) / "jobs.json"
        keys = ("params", "out", "template")
        jobs_file.write_text(json.dumps([{k: e[k] for k in keys if k in e} for e in entries]))
        command = [klayout, "-zz", "-rd", f"template={Path(template).resolve()}",
                   "-rd", f"jobs={jobs_file}", "-r", str(DRAW)]
        try:
            run = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S, env=os.environ.copy())
        except subprocess.TimeoutExpired:
            raise LayoutError(f"klayout did not finish within {TIMEOUT_S} s") from None

    results = {}
    for line in run.stdout.splitlines():
        word, _, rest = line.partition(" ")
        if word == "drawn":
            results[rest.strip()] = None
        elif word == "failed":
            cell, _, reason = rest.partition(": ")
            results[cell] = reason
    failures = dict(refused)
    for entry in entries:
        cell = entry["params"]["cell"]
        partial = Path(entry["out"])
        if cell not in results:
            message = (run.stderr + run.stdout).strip().splitlines()
            failures[cell] = message[-1] if message else f"klayout exited {run.returncode} without a word on {cell}"
        elif results[cell] is not None:
            failures[cell] = results[cell]
        elif not partial.is_file():
            failures[cell] = "klayout reported it drawn but wrote no file"
        else:
            partial.replace(entry["final"])
            continue
        partial.unlink(missing_ok=True)
        entry["final"].unlink(missing_ok=True)
    return failures


def draw(cell, out, template=TEMPLATE, cells_file=CELLS):
    """Draw one cell into a GDS file; a failure raises with the macro's reason."""
    failures = draw_many([(cell_params(cell, cells_file), out)], template)
    if failures:
        raise LayoutError(f"{cell}: {failures[cell]}")
    return Path(out)


def check_stacks(gds_folder, stacks, template=TEMPLATE, klayout=None):
    """Run the pitch deck on the named stacks. Returns (passed, lines); a stack the deck says nothing
    about, or a run that ends without a word, fails."""
    klayout = klayout or shutil.which("klayout")
    if not klayout:
        raise LayoutError("klayout is not on PATH")
    if not stacks:
        raise LayoutError("no stack to check")
    command = [klayout, "-zz", "-rd", f"template={Path(template).resolve()}", "-rd", f"gds={Path(gds_folder).resolve()}",
               "-rd", f"stacks={','.join(stacks)}", "-r", str(PITCH_DECK)]
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S, env=os.environ.copy())
    except subprocess.TimeoutExpired:
        raise LayoutError(f"klayout did not finish within {TIMEOUT_S} s") from None
    lines = [line for line in (run.stdout + run.stderr).splitlines() if line.strip()]
    verdicts = {}
    for line in lines:
        word, _, rest = line.partition(" ")
        if word in ("clean", "failed"):
            verdicts[rest.partition(":")[0]] = word
    silent = [stack for stack in stacks if stack not in verdicts]
    if silent:
        lines.append(f"no verdict on {', '.join(silent)} (klayout exited {run.returncode})")
    passed = run.returncode == 0 and not silent and all(verdicts[stack] == "clean" for stack in stacks)
    return passed, lines

