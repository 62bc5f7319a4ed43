"""The study's benches on a driver: A0, A1 and S each through two swd_inv_1 on a bench supply of their own,
the driver on its own supply, and 300 fF or a holding source on Z."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import driver as drivers
from . import analytic, params, prbs, runner, spice
from .kit import ROOT

BENCHES = ROOT / "benches" / "study"
EXTRACTED = ROOT / "build" / "extracted"
# A drawn driver's LEF: the one built beside its extracted netlist first, then the committed one
LEF_FOLDERS = (ROOT / "build" / "lef", ROOT / "lef")
RUNS = runner.RUNS / "study"
BENCH_INVERTER = "swd_inv_1"
LOAD = 300e-15
SETTLE_SHARE = 0.10
INPUTS = ("a0", "a1", "s")
SOURCE_EDGE_S = 20e-12

# Delay bench: eleven settling windows, eight of them measured (DR16, DR20)
DELAY_DECK = "delay.sp"
FIRST_EDGE_S = 1e-9
WINDOW_S = 2.5e-9
SETTLED_BEFORE_S = 20e-12
# (input, level at the mux, what the window measures): A0 and then A1 selected, each with the other
# input at 0 and at 1, both edges; the unmeasured edges set up the next state
SCHEDULE = (
    ("a0", 1, "A0, A1 at 0"), ("a0", 0, "A0, A1 at 0"),
    ("a1", 1, None),
    ("a0", 1, "A0, A1 at 1"), ("a0", 0, "A0, A1 at 1"),
    ("s", 1, None),
    ("a1", 0, "A1, A0 at 0"), ("a1", 1, "A1, A0 at 0"),
    ("a0", 1, None),
    ("a1", 0, "A1, A0 at 1"), ("a1", 1, "A1, A0 at 1"),
)
FLIP = {"rise": "fall", "fall": "rise"}
DELAY_OF = {"fall": "tphl", "rise": "tplh"}
SLEW_OF = {"fall": "tf", "rise": "tr"}


class DelayError(Exception):
    pass


# Areas
def bench_area(driver, lef_folders=LEF_FOLDERS):
    """The area the study ranks on, in um2: a drawn driver's placement boundary from its LEF SIZE, and
    the kit baseline's sum of its cells' SIZE."""
    try:
        if driver.kit:
            return drivers.driver_area(driver)
        for folder in lef_folders:
            if (Path(folder) / f"{driver.name}.lef").is_file():
                return drivers.driver_area(driver, folder)
    except drivers.DriverError as error:
        raise DelayError(f"{driver.name}: {error}") from None
    raise DelayError(f"{driver.name} has no LEF in {' or '.join(str(folder) for folder in lef_folders)}; "
                     f"swidri driver writes one with --gds and --lef")


# Levels at the mux
def select_level(entry, selected):
    """The S level at the mux that selects A0 or A1, from the level the record gives at the bench input."""
    at_bench = entry["select_at_bench"][selected]
    return at_bench if drivers.cell_sense(BENCH_INVERTER, "A", {}) > 0 else 1 - at_bench


def output_level(entry, levels):
    """Z's level at the mux levels {"a0", "a1", "s"}."""
    selected = levels["a0"] if levels["s"] == select_level(entry, "A0") else levels["a1"]
    return selected if entry["own_sense"] == "non-inverting" else 1 - selected


def held(name, level):
    return f"vsrc_{name} src_{name} 0 {'{vdd}' if level else '0'}"


def pwl(name, points):
    """A source at src_NAME through (time, level) points, level 1 at {vdd}."""
    pairs = " ".join(f"{time:.6g} {'{vdd}' if level else '0'}" for time, level in points)
    return f"vsrc_{name} src_{name} 0 pwl({pairs})"


# Bench netlist
def bench_text(entry, driver_text, inverter_ports, sources, enabled=True, output=None, load=LOAD):
    """bench.inc: the bench inverters on vbench, the sources at their inputs, the driver on vdd and Z's
    load (or the output lines given).

    Each input passes two bench inverters, a shaping one and the one that drives the mux, so a source's
    level is the level at the mux and the edge at a0_in, a1_in and s_in is a real inverter's."""
    bench_rails = {"VDD": "vbench", "VSS": "0"}
    level = entry["enable_active"] if enabled else 1 - entry["enable_active"]
    enables = {pin: pin.lower() for pin in entry["enable_pins"]}
    nets = dict(VDD="vdd", VSS="0", A0="a0", A1="a1", S="s", Z="z", **enables)

    include = f".include {BENCH_INVERTER}.spice"
    lines = [f"* Written by swidri.study for one run: {entry['name']}, {entry['bench_sense']} from the bench",
             *([] if include in driver_text else [include]),
             driver_text.rstrip(),
             f".param cload={load:.6g}",
             "",
             "* Supplies, each metered apart",
             "vbench vbench 0 {vdd}",
             "vdd vdd 0 {vdd}",
             "",
             "* Bench inverters"]
    for name in INPUTS:
        lines.append(spice.instance(f"Xshape_{name}", BENCH_INVERTER, inverter_ports,
                                    dict(bench_rails, A=f"src_{name}", Y=f"{name}_in")))
        lines.append(spice.instance(f"Xbench_{name}", BENCH_INVERTER, inverter_ports,
                                    dict(bench_rails, A=f"{name}_in", Y=name)))
    lines += ["", "* Sources, at their level at the mux", *sources, "",
              "* Slices " + ("enabled" if enabled else "disabled"),
              *[f"v{net} {net} 0 {'{vdd}' if level else '0'}" for net in enables.values()],
              "",
              spice.instance("Xdriver", entry["name"], entry["ports"], nets),
              "",
              *(output if output is not None else ["cl z 0 {cload}"]),
              ""]
    return "\n".join(lines)


@dataclass
class Bench:
    driver: object
    entry: dict
    driver_text: str
    inverter_ports: list
    files: dict       # netlists the bench includes


def prepare(driver, extracted=EXTRACTED, lef_folders=LEF_FOLDERS, netlist=None, drawn=True):
    """A driver's record and netlists, from build/extracted or from the netlist signoff gives. A driver
    not drawn (a sweep point) is its cells joined by ideal wires, with the area its row would have."""
    try:
        inverter_ports, inverter_text = spice.read_extracted(BENCH_INVERTER, extracted)
        if netlist is None:
            driver_text, included = drivers.netlist(driver, extracted, drawn)
        else:
            ports, text = spice.read_subckt(netlist, driver.name)
            if ports != driver.ports:
                raise DelayError(f"{netlist} gives {driver.name} the ports {' '.join(ports)}")
            driver_text, included = f".include {driver.name}.spice\n", {f"{driver.name}.spice": text}
    except (spice.SpiceError, drivers.DriverError) as error:
        raise DelayError(f"{driver.name}: {error}") from None
    # A sweep point's tapers may be swd_inv_1 themselves, from the same extracted netlist
    if included.get(f"{BENCH_INVERTER}.spice", inverter_text) != inverter_text:
        raise DelayError(f"{driver.name}: its netlist brings a {BENCH_INVERTER}.spice of its own")
    try:
        area = bench_area(driver, lef_folders) if drawn else drivers.members_area(driver)
    except drivers.DriverError as error:
        raise DelayError(f"{driver.name}: {error}") from None
    entry = drivers.record(driver, area=area)
    entry["ports"] = driver.ports
    return Bench(driver, entry, driver_text, inverter_ports, {f"{BENCH_INVERTER}.spice": inverter_text, **included})


# Delay deck
def delay_plan(entry):
    """Every window of the delay run: its edge time, the input and the edge at its bench input, Z's edge
    and level at its end, and what it measures."""
    levels = {"a0": 0, "a1": 0, "s": select_level(entry, "A0")}
    plan = [{"index": 0, "start": 0.0, "end": FIRST_EDGE_S, "z": output_level(entry, levels), "label": None,
             "levels": dict(levels)}]
    for index, (name, level, label) in enumerate(SCHEDULE, 1):
        if name == "s":
            level = select_level(entry, "A1")
        before_z = output_level(entry, levels)
        rising = level > levels[name]
        levels = dict(levels, **{name: level})
        after_z = output_level(entry, levels)
        start = FIRST_EDGE_S + (index - 1) * WINDOW_S
        window = {"index": index, "start": start, "end": start + WINDOW_S, "z": after_z, "label": label,
                  "input": name, "level": level, "source_edge": "rise" if rising else "fall"}
        if label is not None:
            if after_z == before_z:
                raise DelayError(f"{entry['name']}: the edge of window {index} ({label}) does not move Z")
            # the bench input sees the mux edge through one bench inverter
            window["input_edge"] = FLIP[window["source_edge"]]
            window["z_edge"] = "rise" if after_z else "fall"
        plan.append(window)
    return plan


def delay_sources(plan):
    lines = []
    for name in INPUTS:
        level = plan[0]["levels"][name]
        points = [(0.0, level)]
        for window in plan[1:]:
            if window["input"] == name:
                points += [(window["start"], level), (window["start"] + SOURCE_EDGE_S, window["level"])]
                level = window["level"]
        lines.append(pwl(name, points))
    return lines


def delay_run(plan):
    """run.inc: the transient and its measures."""
    stop = plan[-1]["end"]
    lines = [f".tran 2p {stop:.6g} 0 4p", ""]
    for window in plan:
        lines.append(f".meas tran settled{window['index']} find v(z) at={window['end'] - SETTLED_BEFORE_S:.6g}")
        if window["label"] is None:
            continue
        index, start, edge = window["index"], window["start"], window["z_edge"]
        low, high = ("0.2", "0.8") if edge == "rise" else ("0.8", "0.2")
        lines += [f".meas tran in{index} when v({window['input']}_in)='vdd/2' {window['input_edge']}=1 td={start:.6g}",
                  f".meas tran z{index} when v(z)='vdd/2' {edge}=1 td={start:.6g}",
                  f".meas tran slew{index} trig v(z) val='{low}*vdd' {edge}=1 td={start:.6g} "
                  f"targ v(z) val='{high}*vdd' {edge}=1 td={start:.6g}"]
    return "\n".join(lines) + "\n"


def delay_measures(plan):
    names = [f"settled{window['index']}" for window in plan]
    for window in plan:
        if window["label"] is not None:
            names += [f"in{window['index']}", f"z{window['index']}", f"slew{window['index']}"]
    return names


def delay_files(bench, setup, load=LOAD):
    plan = delay_plan(bench.entry)
    files = {"setup.inc": setup, DELAY_DECK: (BENCHES / DELAY_DECK).read_text(),
             "bench.inc": bench_text(bench.entry, bench.driver_text, bench.inverter_ports, delay_sources(plan),
                                     load=load),
             "run.inc": delay_run(plan), **bench.files}
    return plan, files


def edges(measured, plan, vdd):
    """{"tphl", "tplh", "tr", "tf"} as the worst of the measured edges, and every edge's row.

    Z must sit at the level the plan gives at the end of every window, and each measured crossing must
    come after its own input edge and inside its window."""
    missing = [name for name in delay_measures(plan) if name not in measured]
    if missing:
        raise DelayError(f"no {', '.join(missing)} in the run")
    for window in plan:
        rail = vdd if window["z"] else 0.0
        value = measured[f"settled{window['index']}"]
        if abs(value - rail) > SETTLE_SHARE * vdd:
            raise DelayError(f"Z is {value:.3g} V at the end of window {window['index']}, not at {rail:g} V, "
                             f"so Z moves the wrong way or does not settle")
    rows = []
    for window in plan:
        if window["label"] is None:
            continue
        index = window["index"]
        start, crossing = measured[f"in{index}"], measured[f"z{index}"]
        if not window["start"] <= start < window["end"]:
            raise DelayError(f"the input edge of window {index} ({window['label']}) is at {start * 1e12:.1f} ps, "
                             f"outside its window")
        if not start < crossing < window["end"]:
            raise DelayError(f"Z {window['z_edge']}s at {crossing * 1e12:.1f} ps in window {index} "
                             f"({window['label']}), not after its input edge at {start * 1e12:.1f} ps and "
                             f"inside the window")
        rows.append({"window": index, "label": window["label"], "edge": window["z_edge"],
                     "delay": crossing - start, "slew": measured[f"slew{index}"]})
    figures = {}
    for edge in ("fall", "rise"):
        chosen = [row for row in rows if row["edge"] == edge]
        if not chosen:
            raise DelayError(f"no measured edge makes Z {edge}")
        figures[DELAY_OF[edge]] = max(row["delay"] for row in chosen)
        figures[SLEW_OF[edge]] = max(row["slew"] for row in chosen)
    return figures, rows


def measure(files, folders, deck, names):
    """The printed values of one run; a Z that never crosses is named as such."""
    try:
        return runner.measurements(folders.run(files, deck), names)
    except runner.RunError as error:
        failed = re.search(r"\b(z\d+|slew\d+)\b", str(error))
        if failed:
            raise DelayError(f"Z does not reach its levels ({failed[1]}): {error}") from None
        raise DelayError(str(error)) from None


def driver_delay(driver, corner_name="tt", extracted=EXTRACTED, runs=RUNS, folders=None, load=LOAD, drawn=True):
    """The delay figures of one driver, the worst over the eight edges; drawn=False runs its cells."""
    condition = spice.corner(corner_name)
    bench = prepare(driver, extracted, drawn=drawn)
    plan, files = delay_files(bench, params.setup_text(condition, params.unit_inverter()), load)
    folders = folders or runner.WorkerFolders(runs, 1)
    try:
        return edges(measure(files, folders, DELAY_DECK, delay_measures(plan)), plan, condition["vdd"])[0]
    except DelayError as error:
        raise DelayError(f"{driver.name}: {error}") from None


def run_drivers(chosen, corner_name="tt", extracted=EXTRACTED, runs=RUNS, parallel=None, load=LOAD):
    """Rows of every driver in chosen, run side by side: the description, area and delay figures."""
    condition = spice.corner(corner_name)
    setup = params.setup_text(condition, params.unit_inverter())
    benches = {}
    for driver in chosen:
        bench = prepare(driver, extracted)
        plan, files = delay_files(bench, setup, load)
        benches[driver.name] = (bench, plan, files)
    parallel = parallel or runner.workers()
    folders = runner.WorkerFolders(runs, min(parallel, len(benches)) or 1)

    def job(plan, files):
        return lambda: edges(measure(files, folders, DELAY_DECK, delay_measures(plan)), plan, condition["vdd"])

    try:
        measured = runner.run_all([(name, job(plan, files)) for name, (_, plan, files) in benches.items()], parallel)
    except runner.RunError as error:
        raise DelayError(str(error)) from None
    rows = []
    for name, (bench, _, _) in benches.items():
        figures, _ = measured[name]
        driver = bench.driver
        rows.append({"name": name, "pair": driver.pair, "tapers": driver.tapers, "slices": driver.slices,
                     "bench_sense": bench.entry["bench_sense"], "area": bench.entry["area_um2"],
                     "corner": corner_name, "load": load, **figures,
                     "max": max(figures["tphl"], figures["tplh"])})
    return rows


# The signoff bench
def signoff_delay(name, header, netlist, folder):
    """tPHL, tPLH and the larger of the two, in ps, of a driver of cells/drivers.yaml on the netlist and
    the model header that signoff gives."""
    driver = drivers.find(name)
    bench = prepare(driver, netlist=netlist)
    try:
        setup = Path(header).read_text()
    except OSError:
        raise DelayError(f"{header} is missing") from None
    plan, files = delay_files(bench, setup)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", setup, re.M | re.I)
    if not vdd:
        raise DelayError(f"{header} sets no vdd")
    folders = runner.WorkerFolders(folder, 1)
    figures, _ = edges(measure(files, folders, DELAY_DECK, delay_measures(plan)), plan, float(vdd[1]))
    return {"tphl": figures["tphl"] * 1e12, "tplh": figures["tplh"] * 1e12,
            "tpd_max": max(figures["tphl"], figures["tplh"]) * 1e12}


# Table
def runs_of(cells):
    counts = {}
    for cell in cells:
        counts[cell] = counts.get(cell, 0) + 1
    return ", ".join(f"{count} x {cell}" for cell, count in counts.items())


def table(rows):
    width = max([len("driver"), *(len(row["name"]) for row in rows)]) + 2
    lines = [f"{'driver':<{width}}{'tapers':<16}{'slices':<20}{'bench sense':<15}{'area um2':>10}"
             f"{'tPHL ps':>9}{'tPLH ps':>9}{'max ps':>9}{'tf ps':>8}{'tr ps':>8}"]
    for row in rows:
        tapers = ", ".join(f"{stage.count} x {stage.cell}" for stage in row["tapers"]) or "none"
        lines.append(f"{row['name']:<{width}}{tapers:<16}{runs_of(row['slices']):<20}"
                     f"{row['bench_sense']:<15}{row['area']:>10.2f}{row['tphl'] * 1e12:>9.1f}"
                     f"{row['tplh'] * 1e12:>9.1f}{row['max'] * 1e12:>9.1f}{row['tf'] * 1e12:>8.1f}"
                     f"{row['tr'] * 1e12:>8.1f}")
    if rows:
        lines.append("")
        lines.append(f"{rows[0]['corner']}, {rows[0]['load'] * 1e15:g} fF on Z, every slice enabled. tPHL and tPLH "
                     f"are the worst of A0 and A1 selected with the other input at 0 and at 1, from the input of "
                     f"the bench {BENCH_INVERTER}; tf and tr are the worst 80 to 20 % and 20 to 80 % times of Z. "
                     f"The area is the placement boundary (LEF SIZE), and for the kit baseline the sum of its "
                     f"cells' SIZE.")
    return "\n".join(lines)


# PRBS7 bench (DR17, DR21, DR22, DR25)
PRBS_DECK = "prbs.sp"
PATTERN_START_S = 1e-9
LATENCY_BITS = 16
WAVES = ["v(z)", "i(vdd)", "i(vbench)"]


def prbs_sources(entry, bits, period):
    """Sources at the mux levels of the half-rate streams, the pattern starting at PATTERN_START_S.

    A data input changes a quarter period after S leaves it, so it has settled three quarters of a
    period before S selects it again, whatever the bench inverters' delays."""
    points = prbs.sources(bits, period, SOURCE_EDGE_S, select_a0=select_level(entry, "A0"), skew=period / 4)
    lines = []
    for name, key in (("a0", "A0"), ("a1", "A1"), ("s", "S")):
        shifted = [(0.0, points[key][0][1])] + [(time + PATTERN_START_S, level) for time, level in points[key]
                                                if time > 0]
        lines.append(pwl(name, shifted))
    return lines


def prbs_run_text(stop, step):
    return "\n".join([".control", "set wr_singlescale", "set wr_vecnames",
                      f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                      f"wrdata prbs.txt {' '.join(WAVES)}", ".endc", ""])


def prbs_files(bench, setup, bits, period, stop, load=LOAD):
    step = min(4e-12, period / 100)
    return {"setup.inc": setup, PRBS_DECK: (BENCHES / PRBS_DECK).read_text(),
            "bench.inc": bench_text(bench.entry, bench.driver_text, bench.inverter_ports,
                                    prbs_sources(bench.entry, bits, period), load=load),
            "run.inc": prbs_run_text(stop, step), **bench.files}


def prbs_waves(files, folders, where):
    try:
        _, written = folders.run(files, PRBS_DECK, outputs=["prbs.txt"])
        waves = spice.read_waveforms(written["prbs.txt"], WAVES, where)
    except (runner.RunError, spice.SpiceError) as error:
        raise DelayError(f"{where}: {error}") from None
    time = np.asarray(waves["time"]) - PATTERN_START_S
    return time, {name: np.asarray(waves[name]) for name in WAVES}


def inverting(entry):
    """Z against the mux levels: the driver's own sense from A0."""
    return entry["own_sense"] == "inverting"


def supply_energy(time, current, vdd, start, stop):
    """Energy that a supply of vdd gives from start to stop, current as ngspice gives it (negative out)."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise DelayError(f"fewer than three points between {start * 1e12:.1f} and {stop * 1e12:.1f} ps")
    span = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(span, time, current)
    return -vdd * float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(span)))


@dataclass
class RateRun:
    rate: float
    passed: bool
    failing: tuple
    energy_per_bit: float       # J, driver supply over the 127 bits
    bench_energy_per_bit: float


def latency_run(bench, setup, vdd, rate, folders, load=LOAD):
    """L from the first 16 bits at rate (a quarter of the rate of (8))."""
    bits = prbs.prbs7()[:LATENCY_BITS]
    period = 1 / rate
    stop = PATTERN_START_S + (LATENCY_BITS + 1) * period
    files = prbs_files(bench, setup, bits, period, stop, load)
    time, waves = prbs_waves(files, folders, f"{bench.entry['name']} latency at {rate / 1e9:.3g} Gb/s")
    try:
        return prbs.latency(time, waves["v(z)"], bits, period, vdd, inverting(bench.entry))
    except prbs.PrbsError as error:
        raise DelayError(f"{bench.entry['name']}: latency: {error}") from None


def rate_run(bench, setup, vdd, rate, latency, folders, load=LOAD):
    """One run of the 127 bits at rate, judged in the windows shifted by latency."""
    bits = prbs.prbs7()
    period = 1 / rate
    stop = PATTERN_START_S + len(bits) * period + latency + period / 2
    files = prbs_files(bench, setup, bits, period, stop, load)
    where = f"{bench.entry['name']} PRBS7 at {rate / 1e9:.4g} Gb/s"
    time, waves = prbs_waves(files, folders, where)
    try:
        verdict = prbs.judge(time, waves["v(z)"], bits, period, latency, vdd, inverting(bench.entry))
    except prbs.PrbsError as error:
        raise DelayError(f"{where}: {error}") from None
    start, end = latency, len(bits) * period + latency
    return RateRun(rate, verdict.passed, verdict.failing,
                   supply_energy(time, waves["i(vdd)"], vdd, start, end) / len(bits),
                   supply_energy(time, waves["i(vbench)"], vdd, start, end) / len(bits))


# Off-state benches (DR27)
OFF_DECK = "off.sp"
OFF_MEASURES = ["idd_z0", "iz_z0", "idd_z1", "iz_z1", "idd_float"]
CAP_RAMP_S = 100e-12
CAP_START_S = 0.5e-9
CAP_SETTLE_S = 2e-9
CAP_MEASURES = ["q_rise", "q_fall"]
CAP_DECK = "offcap.sp"


def off_files(bench, setup, vdd, floating=False):
    """Every slice disabled, A0 and A1 low with A0 selected: operating points with Z held at 0 and at
    vdd, or with Z floating.

    A floating Z keeps a 1 Pohm path to ground, which only gives the operating point a solution; it is
    the state in which the Liberty's leakage is characterised."""
    levels = {"a0": 0, "a1": 0, "s": select_level(bench.entry, "A0")}
    sources = [held(name, level) for name, level in levels.items()]
    if floating:
        output = ["rz z 0 1e15"]
        run = [".control", "op", "let idd_float = -i(vdd)", 'echo "idd_float = $&idd_float"', ".endc", ""]
    else:
        output = ["vz z 0 0"]
        run = [".control",
               "op", "let idd_z0 = -i(vdd)", "let iz_z0 = -i(vz)",
               'echo "idd_z0 = $&idd_z0"', 'echo "iz_z0 = $&iz_z0"', "destroy all",
               f"alter vz dc = {vdd:g}",
               "op", "let idd_z1 = -i(vdd)", "let iz_z1 = -i(vz)",
               'echo "idd_z1 = $&idd_z1"', 'echo "iz_z1 = $&iz_z1"',
               ".endc", ""]
    return {"setup.inc": setup, OFF_DECK: (BENCHES / OFF_DECK).read_text(),
            "bench.inc": bench_text(bench.entry, bench.driver_text, bench.inverter_ports, sources, enabled=False,
                                    output=output),
            "run.inc": "\n".join(run), **bench.files}


def offcap_files(bench, setup, vdd):
    """Every slice disabled, Z ramped from 0 to vdd and back by a source whose charge is measured."""
    levels = {"a0": 0, "a1": 0, "s": select_level(bench.entry, "A0")}
    sources = [held(name, level) for name, level in levels.items()]
    rise, fall = CAP_START_S, CAP_START_S + CAP_RAMP_S + CAP_SETTLE_S
    end = fall + CAP_RAMP_S + CAP_SETTLE_S
    output = [f"vz z 0 pwl(0 0 {rise:.6g} 0 {rise + CAP_RAMP_S:.6g} {{vdd}} {fall:.6g} {{vdd}} "
              f"{fall + CAP_RAMP_S:.6g} 0)"]
    run = [f".tran 1p {end:.6g} 0 2p",
           f".meas tran q_rise integ i(vz) from={rise:.6g} to={fall:.6g}",
           f".meas tran q_fall integ i(vz) from={fall:.6g} to={end:.6g}", ""]
    return {"setup.inc": setup, CAP_DECK: (BENCHES / CAP_DECK).read_text(),
            "bench.inc": bench_text(bench.entry, bench.driver_text, bench.inverter_ports, sources, enabled=False,
                                    output=output),
            "run.inc": "\n".join(run), **bench.files}


def off_state(bench, setup, vdd, folders):
    """Leakage currents in A and the off-state capacitance of Z in F."""
    try:
        held_text = folders.run(off_files(bench, setup, vdd), OFF_DECK)
        floating_text = folders.run(off_files(bench, setup, vdd, floating=True), OFF_DECK)
        cap_text = folders.run(offcap_files(bench, setup, vdd), CAP_DECK)
        figures = runner.measurements(held_text, OFF_MEASURES[:4])
        figures.update(runner.measurements(floating_text, ["idd_float"]))
        charges = runner.measurements(cap_text, CAP_MEASURES)
    except runner.RunError as error:
        raise DelayError(f"{bench.entry['name']}: {error}") from None
    # the source gives Z its charge on the rising ramp and takes it back on the falling one
    figures["c_off_rise"] = -charges["q_rise"] / vdd
    figures["c_off_fall"] = charges["q_fall"] / vdd
    figures["c_off"] = (figures["c_off_rise"] + figures["c_off_fall"]) / 2
    return figures


# Every figure of a driver at a corner
SEARCH_TOLERANCE = 0.02
SEARCH_STEPS = 12
RATE_CHECK = 1.1


def rate_range(predicted_rate):
    """Half and twice the rate of (8)."""
    return predicted_rate / 2, predicted_rate * 2


def driver_figures(driver, corner_name, predicted_rate, bracket=None, extracted=EXTRACTED, runs=RUNS, load=LOAD,
                   folders=None):
    """Area, delays, rate, energy per bit, leakage and off-state capacitance of one driver at one corner.

    The rate search runs from half to twice predicted_rate, or from bracket (another corner's), and
    the energy per bit is that of its last passing run (DR25)."""
    condition = spice.corner(corner_name)
    vdd = condition["vdd"]
    setup = params.setup_text(condition, params.unit_inverter())
    bench = prepare(driver, extracted)
    folders = folders or runner.WorkerFolders(Path(runs) / f"{driver.name}_{corner_name}", 1)
    where = f"{driver.name} at {corner_name}"

    plan, files = delay_files(bench, setup, load)
    try:
        delays, rows = edges(measure(files, folders, DELAY_DECK, delay_measures(plan)), plan, vdd)
    except DelayError as error:
        raise DelayError(f"{where}: {error}") from None
    off = off_state(bench, setup, vdd, folders)

    # Latency at a quarter of the predicted rate, then the search in its windows
    latency = latency_run(bench, setup, vdd, predicted_rate / 4, folders, load)
    low, high = rate_range(predicted_rate)
    try:
        found = prbs.search(lambda rate: rate_run(bench, setup, vdd, rate, latency.mean, folders, load), low, high,
                            SEARCH_TOLERANCE, SEARCH_STEPS, bracket)
    except prbs.PrbsError as error:
        raise DelayError(f"{where}: rate search: {error}") from None

    # A second run at 1.1 times the rate found must fail a bit, or the search stopped short
    above = rate_run(bench, setup, vdd, found.rate * RATE_CHECK, latency.mean, folders, load) if found.rate else None
    return {"name": driver.name, "pair": driver.pair, "corner": corner_name, "vdd": vdd, "load": load,
            "area": bench.entry["area_um2"], **delays, "max": max(delays["tphl"], delays["tplh"]), "edges": rows,
            "latency": latency.mean, "latency_rising": latency.rising, "latency_falling": latency.falling,
            "rate_status": found.status, "rate": found.rate, "bracket": found.bracket,
            "rate_steps": [(step.rate, step.passed) for step in found.steps],
            "range": (low, high),
            "check_rate": above.rate if above else None, "check_failing": list(above.failing) if above else None,
            "energy_per_bit": found.record.energy_per_bit if found.record else None,
            "energy_rate": found.record.rate if found.record else None,
            "bench_energy_per_bit": found.record.bench_energy_per_bit if found.record else None,
            **off}


def figures_at_corners(chosen, corner_names, engine, parallel=None, extracted=EXTRACTED, runs=RUNS, load=LOAD):
    """driver_figures of every driver at each corner in turn, the drivers side by side. A later corner's
    search starts from the first corner's bracket where that lies inside its own range. Each row holds
    the analytic (5), (8) and (9) beside the figures."""
    parallel = parallel or runner.workers()
    rows, brackets = [], {}
    for corner_name in corner_names:
        condition = spice.corner(corner_name)
        predicted = {}
        for driver in chosen:
            try:
                predicted[driver.name] = analytic.predictions(driver, engine, condition, load)
            except analytic.AnalyticError as error:
                raise DelayError(str(error)) from None

        def job(driver):
            prediction = predicted[driver.name]
            low, high = rate_range(prediction.data_rate)
            bracket = brackets.get(driver.name)
            if bracket and not low <= bracket[0] < bracket[1] <= high:
                bracket = None
            return lambda: driver_figures(driver, corner_name, prediction.data_rate, bracket, extracted, runs, load)

        try:
            found = runner.run_all([(driver.name, job(driver)) for driver in chosen], parallel)
        except runner.RunError as error:
            raise DelayError(str(error)) from None
        for driver in chosen:
            row, prediction = found[driver.name], predicted[driver.name]
            if row["bracket"]:
                brackets[driver.name] = row["bracket"]
            row.update({"predicted_delay": prediction.delay, "predicted_rate": prediction.data_rate,
                        "predicted_energy": prediction.energy_per_bit, "prediction_caveat": prediction.caveat})
            rows.append(row)
    return {"corners": list(corner_names), "load": load, "rows": rows}


def ratio(measured, predicted):
    return f"{measured / predicted:.2f}" if measured and predicted else "-"


def figures_table(rows):
    """A Markdown table of one corner's figures with the analytic ones beside."""
    header = ("| driver | area (um2) | tPHL (ps) | tPLH (ps) | tf (ps) | tr (ps) | rate (Gb/s) | energy (fJ/bit) "
              "| leakage VDD, Z at 0 / 1 (nA) | leakage Z, at 0 / 1 (nA) | C off (fF) | (5) (ps) | ratio "
              "| (8) (Gb/s) | ratio | (9) (fJ/bit) | ratio |")
    lines = [header, "|" + "---|" * (header.count("|") - 1)]
    for row in rows:
        if row["rate_status"] == "found":
            rate = f"{row['rate'] / 1e9:.2f}"
        else:
            low, high = row["range"]
            rate = f"below {low / 1e9:.2f}" if row["rate_status"] == "below" else f"above {high / 1e9:.2f}"
        energy = f"{row['energy_per_bit'] * 1e15:.1f}" if row["energy_per_bit"] is not None else "-"
        measured_rate = row["rate"] if row["rate_status"] == "found" else None
        lines.append(
            f"| `{row['name']}` | {row['area']:.2f} | {row['tphl'] * 1e12:.1f} | {row['tplh'] * 1e12:.1f} "
            f"| {row['tf'] * 1e12:.1f} | {row['tr'] * 1e12:.1f} | {rate} | {energy} "
            f"| {row['idd_z0'] * 1e9:.2f} / {row['idd_z1'] * 1e9:.2f} | {row['iz_z0'] * 1e9:.2f} / {row['iz_z1'] * 1e9:.2f} "
            f"| {row['c_off'] * 1e15:.1f} | {row['predicted_delay'] * 1e12:.0f} | {ratio(row['max'], row['predicted_delay'])} "
            f"| {row['predicted_rate'] / 1e9:.2f} | {ratio(measured_rate, row['predicted_rate'])} "
            f"| {row['predicted_energy'] * 1e15:.1f} | {ratio(row['energy_per_bit'], row['predicted_energy'])} |")
    return "\n".join(lines)
