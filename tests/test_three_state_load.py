"""Load index of the three-state outputs, and one slice timed by OpenSTA against ngspice."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from swidri import block, runner
from swidri.liberty import characterise, check, compare, syntax
from swidri.liberty.characterise import CellModel, Grid
from swidri.liberty.syntax import LibertyError
from swidri.verilog import specify_delays
from swidri import spice

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "lib" / "typ_1p20V_25C" / "swidri_typ_1p20V_25C.lib"
EXTRACTED = ROOT / "build" / "extracted"
RUNS = runner.RUNS / "three_state_load"

GRID = Grid([0.01, 0.1], [0.001, 0.01], 0.1, 0.01, 1.0)
SLICE = {"pins": {"A": "input", "EN": "input", "Z": "output"}, "function": {"Z": "A"}, "three_state": {"Z": "!EN"},
         "class": "block"}
INVERTER = {"pins": {"A": "input", "Y": "output"}, "function": {"Y": "!A"}, "class": "row"}
Z_FF = {"rise": 6.0, "fall": 7.0}

# OpenSTA against ngspice, at tt
CELLS = ("swd_slicecc_1", "swd_slicesg_1")
SLEW_NS = 0.05
# The lightest load of the slices' grid, where the pin's own capacitance weighs most, and a
# middle one
LOADS_FF = {"light": 8.0, "heavy": 40.0}
LIMIT_SHARE, LIMIT_FLOOR_S = 0.05, 2e-12


# Models to write

def tables_by_load(names, rise_ps, fall_ps):
    """Rows that grow with the load, so that a table read at the wrong index gives a wrong value."""
    return {name: [[((rise_ps if "rise" in name else fall_ps) + 10 * column) * 1e-12 for column in range(2)]
                   for _ in range(2)] for name in names}


def slice_model():
    arcs = syntax.cell_arcs("swd_slicecc_1", SLICE)
    tables = {}
    for arc in arcs:
        names = syntax.DISABLE_TABLES if arc.kind == "three_state_disable" else syntax.TABLES
        tables[(arc.output, arc.pin, arc.kind)] = tables_by_load(names, 30, 40)
    caps = {"A": {"rise": 3e-15, "fall": 3e-15}, "EN": {"rise": 8e-15, "fall": 8e-15},
            "Z": {edge: ff * 1e-15 for edge, ff in Z_FF.items()}}
    leakage = [({"A": a, "EN": e}, 1e-10) for a in (0, 1) for e in (0, 1)]
    return CellModel("swd_slicecc_1", 23.6, GRID, SLICE["pins"], SLICE["function"], arcs, tables, caps, leakage,
                     SLICE["three_state"])


def inverter_model():
    arc = syntax.cell_arcs("swd_inv_1", INVERTER)[0]
    return CellModel("swd_inv_1", 5.44, GRID, INVERTER["pins"], INVERTER["function"], [arc],
                     {("Y", "A", "combinational"): tables_by_load(syntax.TABLES, 30, 40)},
                     {"A": {"rise": 3e-15, "fall": 3e-15}}, [({"A": 0}, 4e-11), ({"A": 1}, 6e-11)])


def write(tmp_path, models):
    condition = spice.corner("tt")
    return syntax.write_library(syntax.library_path(tmp_path, condition), condition, models)


def pin_tables(library, cell, pin):
    """Every timing and power table group on an output pin."""
    group = syntax.cell_group(library, cell, "test").find("pin", pin)[0]
    return [table for parent in group.find("timing") + group.find("internal_power") for table in parent.groups]


# The index

def test_index_is_the_external_load_plus_the_pin_capacitance(tmp_path):
    path = write(tmp_path, [slice_model()])
    library = syntax.read_liberty(path)
    tables = pin_tables(library, "swd_slicecc_1", "Z")
    assert len(tables) == 3 * 4 + 2 * 2
    for table in tables:
        slews, loads, _ = syntax.table(table, library, f"Z {table.kind}")
        own_pf = Z_FF["rise" if "rise" in table.kind else "fall"] * 1e-3
        assert slews == GRID.slews
        assert loads == [pytest.approx(load + own_pf, rel=1e-12) for load in GRID.loads], table.kind
        assert syntax.own_load(library, "swd_slicecc_1", "Z", table.kind, path) == pytest.approx(own_pf)
    z = syntax.cell_group(library, "swd_slicecc_1", path).find("pin", "Z")[0]
    assert float(z.attributes["min_capacitance"]) == pytest.approx(0.001 + 0.0065)
    assert float(z.attributes["max_capacitance"]) == pytest.approx(0.01 + 0.0065)


def test_output_without_capacitance_keeps_its_grid(tmp_path):
    path = write(tmp_path, [inverter_model()])
    library = syntax.read_liberty(path)
    for table in pin_tables(library, "swd_inv_1", "Y"):
        assert "index_2" not in table.complex
        assert syntax.table(table, library, "Y")[1] == GRID.loads
        assert syntax.own_load(library, "swd_inv_1", "Y", table.kind, path) == 0.0
    y = syntax.cell_group(library, "swd_inv_1", path).find("pin", "Y")[0]
    assert (y.attributes["min_capacitance"], y.attributes["max_capacitance"]) == ("0.001", "0.01")


def test_readers_take_the_pin_capacitance_off(tmp_path):
    path = write(tmp_path, [slice_model()])
    # each external load of the grid reads its own column back
    for column, load in enumerate(GRID.loads):
        timing = compare.compare([("swd_slicecc_1", "swd_slicecc_1", "A")], path, path, 0.1, load)[0]
        assert timing["cell_rise"] == pytest.approx((30 + 10 * column) * 1e-3)
        assert timing["cell_fall"] == pytest.approx((40 + 10 * column) * 1e-3)
    grid = tmp_path / "grid.yaml"
    grid.write_text("slews_ns: [0.01, 0.1]\nbase_loads_pf: [0.001, 0.01]\n"
                    "nominal: {slew_ns: 0.1, base_load_pf: 0.01}\ncells: {swd_slicecc_1: {drive: 1}}\n")
    delays, point = specify_delays("swd_slicecc_1", SLICE, path, grid)
    assert delays[("A", "Z", "")] == (pytest.approx(0.04), pytest.approx(0.05))
    assert point == (0.1, 0.01)


def test_missing_offstate_result_fails(tmp_path):
    (tmp_path / "swd_slicecc_1.lef").write_text("MACRO swd_slicecc_1\n  SIZE 2.4 BY 9.83 ;\nEND swd_slicecc_1\n")
    arcs = syntax.cell_arcs("swd_slicecc_1", SLICE)
    results = {("leakage", "swd_slicecc_1"): [[1e-10]] * 4}
    for arc in arcs:
        for side, state in arc.states:
            if arc.kind == "three_state_disable":
                rows = [[10e-12, 10e-12, 1e-15]] * len(GRID.slews)
            else:
                runs = len(characterise.arc_runs(arc, state))
                rows = [[10e-12] * runs + [10e-12] * runs + [-1e-15] * runs + [-1e-15] * runs] * 4
            results[arc.key("swd_slicecc_1", side)] = rows
    with pytest.raises(LibertyError, match="no off-state result"):
        characterise.build_model("swd_slicecc_1", SLICE, GRID, results, 1.2, tmp_path)


def test_disable_index_without_the_pin_capacitance_fails_our_check(tmp_path):
    path = write(tmp_path, [slice_model()])
    text = path.read_text()
    path.write_text(re.sub(r"index_2 \(\"[^\"]*\"\);", "index_2 (\"0.001, 0.01\");", text))
    expected = check.expected_outputs(["swd_slicecc_1"], {"swd_slicecc_1": SLICE})[0]
    times = {(level, index): {"delay": 30e-12, "turn_off": 30e-12} for level in (0, 1) for index in (0, 1)}
    with pytest.raises(check.CheckError, match="no external load of the grid"):
        check.compare_disable(syntax.read_liberty(path), expected, "tt",
                              {("swd_slicecc_1", "Z", "EN"): times}, GRID, path)


# One slice in OpenSTA and in ngspice

STA_SCRIPT = """\
read_liberty {library}
read_verilog slices.v
link_design slices
set_input_transition {slew} [get_ports a]
set_case_analysis 1 [get_ports en]
{loads}
{reports}
"""

DECK = """\
* Three-state load: {cell} A to Z on {loads}, at {corner}
{models}
.temp {temp}
.include {netlist}

vvdd vdd 0 {vdd}
vvss vss 0 0
ven en 0 {vdd}
vup up 0 pulse(0 {vdd} {start} {ramp} {ramp} 1 2)
vdown down 0 pulse({vdd} 0 {start} {ramp} {ramp} 1 2)

* one copy for each edge and load, so that every edge starts from its own operating point
{copies}

.options reltol=1e-4 abstol=1e-13
.tran 0.5p {stop}
{measures}
.end
"""


def need(path, remedy):
    path = Path(path)
    if not path.is_file():
        pytest.fail(f"{path} is missing; {remedy}", pytrace=False)
    return path


def run_sta(library, folder):
    """What OpenSTA prints for every instance and edge of slices.v, run as block.py runs it."""
    sta = shutil.which("sta")
    if not sta:
        pytest.fail("OpenSTA (sta) is not on PATH", pytrace=False)
    instances = [f"  {cell} {cell}_{name} (.A(a), .EN(en), .Z({cell}_{name}));" for cell in CELLS
                 for name in LOADS_FF]
    ports = [f"{cell}_{name}" for cell in CELLS for name in LOADS_FF]
    (folder / "slices.v").write_text(
        f"module slices (a, en, {', '.join(ports)});\n  input a, en;\n  output {', '.join(ports)};\n"
        + "\n".join(instances) + "\nendmodule\n")
    loads = [f"set_load {LOADS_FF[port.rpartition('_')[2]] * 1e-3:g} [get_ports {port}]" for port in ports]
    reports = [f"puts \"== {port} {edge}\"\nreport_checks -unconstrained -{edge}_from [get_ports a] "
               f"-to [get_ports {port}] -fields {{cap}} -digits 5" for port in ports for edge in ("rise", "fall")]
    (folder / "slices.tcl").write_text(STA_SCRIPT.format(library=Path(library).resolve(), slew=SLEW_NS,
                                                         loads="\n".join(loads), reports="\n".join(reports)))
    try:
        run = subprocess.run([sta, "-no_init", "-exit", "slices.tcl"], cwd=folder, capture_output=True, text=True,
                             timeout=block.STA_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"OpenSTA did not finish within {block.STA_TIMEOUT_S} s", pytrace=False)
    text = run.stdout + run.stderr
    (folder / "slices.out").write_text(text)
    if run.returncode != 0 or re.search(r"^(Error|\[ERROR|Warning|\[WARNING)", text, re.M):
        pytest.fail(f"OpenSTA failed or warned (exit {run.returncode}): {runner.last_lines(text)}", pytrace=False)
    return text


def sta_timing(text):
    """{(cell, load name, edge): (total load in pF, delay in s)} from the reports of run_sta."""
    found = {}
    for section in re.split(r"^== ", text, flags=re.M)[1:]:
        port, edge = section.split(None, 2)[:2]
        cell, _, name = port.rpartition("_")
        pin = re.search(rf"^\s*({block.NUMBER})\s+({block.NUMBER})\s+{block.NUMBER}\s+[\^v]\s+{port}/Z\s", section,
                        re.M)
        arrival = re.search(rf"^\s*({block.NUMBER})\s+data arrival time\s*$", section, re.M)
        if not pin or not arrival:
            pytest.fail(f"OpenSTA printed no path from a to {port} ({edge})", pytrace=False)
        found[(cell, name, edge)] = (float(pin[1]), float(arrival[1]) * 1e-9)
    missing = [(cell, name, edge) for cell in CELLS for name in LOADS_FF for edge in ("rise", "fall")
               if (cell, name, edge) not in found]
    if missing:
        pytest.fail(f"OpenSTA printed no path for {missing}", pytrace=False)
    return found


def slice_deck(cell, netlist, condition):
    vdd = condition["vdd"]
    ports = spice.read_subckt(netlist, cell)[0]
    ramp = spice.ramp_s(SLEW_NS)
    copies, measures = [], []
    for name, load_ff in LOADS_FF.items():
        for edge, source in (("rise", "up"), ("fall", "down")):
            nets = {"A": source, "EN": "en", "Z": f"z_{name}_{edge}", "VDD": "vdd", "VSS": "vss"}
            if sorted(ports) != sorted(nets):
                pytest.fail(f"{netlist}: {cell} has ports {' '.join(ports)}", pytrace=False)
            copies += [f"x{name}_{edge} {' '.join(nets[port] for port in ports)} {cell}",
                       f"c{name}_{edge} z_{name}_{edge} 0 {load_ff:g}f"]
            measures.append(f".meas tran {name}_{edge} trig v({source}) val={vdd / 2:g} {edge}=1 "
                            f"targ v(z_{name}_{edge}) val={vdd / 2:g} {edge}=1")
    start = 0.1e-9
    return DECK.format(cell=cell, loads=" and ".join(f"{ff:g} fF" for ff in LOADS_FF.values()),
                       corner=condition["name"], models=spice.model_lines(condition, runner.kit()[1]),
                       temp=f"{condition['temp']:g}", netlist=netlist.name, vdd=f"{vdd:g}", start=f"{start:g}",
                       ramp=f"{ramp:.6g}", copies="\n".join(copies), stop=f"{start + ramp + 1.5e-9:.6g}",
                       measures="\n".join(measures))


def ngspice_timing():
    """{(cell, load name, edge): delay in s} of the extracted slices, one run each."""
    condition = spice.corner("tt")
    names = [f"{name}_{edge}" for name in LOADS_FF for edge in ("rise", "fall")]

    def job(cell):
        netlist = need(EXTRACTED / f"{cell}.spice", f"extract it with signoff extract signoff/swidri.toml {cell}")

        def run():
            folder = runner.prepare(cell, {netlist.name: netlist.read_text(),
                                           "load.sp": slice_deck(cell, netlist, condition)}, runs=RUNS)
            return runner.measurements(runner.run_deck(folder, "load.sp"), names)
        return run

    results = runner.run_all([(cell, job(cell)) for cell in CELLS], parallel=len(CELLS))
    return {(cell, *key.split("_")): value for cell in CELLS for key, value in results[cell].items()}


def test_sta_agrees_with_ngspice_on_a_stated_load():
    library = need(LIBRARY, "characterise it with make lib")
    RUNS.mkdir(parents=True, exist_ok=True)
    sta = sta_timing(run_sta(library, RUNS))
    simulated = ngspice_timing()

    missed = []
    print(f"\nA to Z at {SLEW_NS:g} ns input slew, tt, {library}")
    print("| cell | external load (fF) | edge | STA's load (fF) | OpenSTA (ps) | ngspice (ps) | difference |")
    print("|---|---|---|---|---|---|---|")
    for key in [(cell, name, edge) for cell in CELLS for name in LOADS_FF for edge in ("rise", "fall")]:
        cell, name, edge = key
        total_pf, sta_s = sta[key]
        spice_s = simulated[key]
        share = sta_s / spice_s - 1
        print(f"| {cell} | {LOADS_FF[name]:g} | {edge} | {total_pf * 1e3:.2f} | {sta_s * 1e12:.1f} "
              f"| {spice_s * 1e12:.1f} | {share:+.1%} |")
        if abs(sta_s - spice_s) > max(LIMIT_SHARE * spice_s, LIMIT_FLOOR_S):
            missed.append(f"{cell} {edge} on {LOADS_FF[name]:g} fF: OpenSTA {sta_s * 1e12:.1f} ps, "
                          f"ngspice {spice_s * 1e12:.1f} ps ({share:+.1%})")
    assert not missed, "beyond 5 % or 2 ps: " + "; ".join(missed)
