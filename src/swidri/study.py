"""Delay of the study's drivers on the study bench: A0, A1 and S each through a swd_inv_1, 300 fF on Z."""

import re
from pathlib import Path

from . import driver as drivers
from . import params, runner, spice
from .kit import ROOT

BENCHES = ROOT / "benches" / "study"
EXTRACTED = ROOT / "build" / "extracted"
# A drawn driver's LEF: the one built beside its extracted netlist first, then the committed one
LEF_FOLDERS = (ROOT / "build" / "lef", ROOT / "lef")
RUNS = runner.RUNS / "study"
DECK = "delay.sp"
BENCH_INVERTER = "swd_inv_1"
LOAD = 300e-15
SIDE_AT_MUX = 1
SETTLE_SHARE = 0.10

# a0_in falls first and rises second
INPUT_EDGES = ("fall", "rise")
FLIP = {"rise": "fall", "fall": "rise"}
DELAY_OF = {"fall": "tphl", "rise": "tplh"}
MEASURES = [*(f"in_{edge}" for edge in INPUT_EDGES), "z_fall", "z_rise", "z_before", "z_between", "z_after"]


class DelayError(Exception):
    pass


# Bench netlist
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


def level(value):
    return "{vdd}" if value else "0"


def bench_text(entry, driver_text, inverter_ports, driver_ports, load=LOAD):
    """bench.inc of benches/study/delay.sp: the bench inverters, the driver and the fixed inputs."""
    rails = {"VDD": "vdd", "VSS": "0"}
    a1_at_bench = SIDE_AT_MUX if drivers.cell_sense(BENCH_INVERTER, "A", {}) > 0 else 1 - SIDE_AT_MUX
    enables = {pin: pin.lower() for pin in entry["enable_pins"]}
    nets = dict(rails, A0="a0", A1="a1", S="s", Z="z", **enables)

    def inverter(name, into, out):
        return spice.instance(name, BENCH_INVERTER, inverter_ports, dict(rails, A=into, Y=out))

    lines = [f"* Written by swidri.study for one run: {entry['name']}, {entry['bench_sense']} from the bench",
             f".include {BENCH_INVERTER}.spice",
             driver_text.rstrip(),
             f".param cload={load:.6g}",
             "",
             "* Bench inverters",
             inverter("Xshape", "src", "a0_in"),
             inverter("Xbench_a0", "a0_in", "a0"),
             inverter("Xbench_a1", "a1_in", "a1"),
             inverter("Xbench_s", "s_in", "s"),
             "",
             "* A0 selected, A1 held at the mux",
             f"vs s_in 0 {level(entry['select_at_bench']['A0'])}",
             f"va1 a1_in 0 {level(a1_at_bench)}",
             "",
             "* Slices enabled",
             *[f"v{net} {net} 0 {level(entry['enable_active'])}" for net in enables.values()],
             "",
             spice.instance("Xdriver", entry["name"], driver_ports, nets),
             ""]
    return "\n".join(lines)


def bench_files(driver, condition, unit, extracted=EXTRACTED, load=LOAD, lef_folders=LEF_FOLDERS):
    """(record, {file name: text}) of one driver's run."""
    try:
        inverter_ports, inverter_text = spice.read_extracted(BENCH_INVERTER, extracted)
        driver_text, included = drivers.netlist(driver, extracted)
    except (spice.SpiceError, drivers.DriverError) as error:
        raise DelayError(f"{driver.name}: {error}") from None
    entry = drivers.record(driver, area=bench_area(driver, lef_folders))
    if f"{BENCH_INVERTER}.spice" in included:
        raise DelayError(f"{driver.name}: its netlist brings a {BENCH_INVERTER}.spice of its own")
    files = {"setup.inc": params.setup_text(condition, unit),
             "bench.inc": bench_text(entry, driver_text, inverter_ports, driver.ports, load),
             f"{BENCH_INVERTER}.spice": inverter_text,
             DECK: (BENCHES / DECK).read_text(),
             **included}
    return entry, files


# Edges
def edges(measured, sense, vdd):
    """{"tphl": s, "tplh": s} from the crossings, each input edge paired with the Z edge its sense gives.

    Z must start, sit between the edges and end at the rails that the sense gives, and cross VDD/2
    after its own input edge and before the next one."""
    missing = [key for key in MEASURES if key not in measured]
    if missing:
        raise DelayError(f"no {', '.join(missing)} in the run")
    if sense not in drivers.SENSE.values():
        raise DelayError(f"bench sense {sense!r} is neither inverting nor non-inverting")
    output = {edge: edge if sense == "non-inverting" else FLIP[edge] for edge in INPUT_EDGES}

    # Rails before, between and after the edges
    starts_high = output[INPUT_EDGES[0]] == "fall"
    for key, high in (("z_before", starts_high), ("z_between", not starts_high), ("z_after", starts_high)):
        rail = vdd if high else 0.0
        if abs(measured[key] - rail) > SETTLE_SHARE * vdd:
            raise DelayError(f"Z is {measured[key]:.3g} V at {key}, not at {rail:g} V, so Z moves the "
                             f"wrong way for a {sense} driver or does not settle")

    # Each Z edge after its own input edge
    delays = {}
    ends = [measured[f"in_{edge}"] for edge in INPUT_EDGES[1:]] + [float("inf")]
    for edge, end in zip(INPUT_EDGES, ends):
        start, crossing = measured[f"in_{edge}"], measured[f"z_{output[edge]}"]
        if not start < crossing < end:
            raise DelayError(f"Z {output[edge]}s at {crossing * 1e12:.1f} ps, not after the input "
                             f"{edge} at {start * 1e12:.1f} ps and before the next edge, so Z moves the wrong "
                             f"way for a {sense} driver")
        delays[DELAY_OF[output[edge]]] = crossing - start
    return delays


# Runs
def measure(files, folders):
    """The crossings and levels of one run; a Z that never crosses VDD/2 is named as such."""
    try:
        return runner.measurements(folders.run(files, DECK), MEASURES)
    except runner.RunError as error:
        failed = re.search(r"\b(z_(?:rise|fall))\b", str(error))
        if failed:
            raise DelayError(f"Z does not cross VDD/2 ({failed[1]}): {error}") from None
        raise DelayError(str(error)) from None


def driver_delay(driver, corner_name="tt", extracted=EXTRACTED, runs=RUNS, folders=None, load=LOAD):
    """{"tphl": s, "tplh": s} of one driver, by its bench sense."""
    condition = spice.corner(corner_name)
    entry, files = bench_files(driver, condition, params.unit_inverter(), extracted, load)
    folders = folders or runner.WorkerFolders(runs, 1)
    try:
        return edges(measure(files, folders), entry["bench_sense"], condition["vdd"])
    except DelayError as error:
        raise DelayError(f"{driver.name}: {error}") from None


def run_drivers(chosen, corner_name="tt", extracted=EXTRACTED, runs=RUNS, parallel=None, load=LOAD):
    """Rows of every driver in chosen, run side by side: the description, bench sense and both delays."""
    condition = spice.corner(corner_name)
    unit = params.unit_inverter()
    benches = {driver.name: (driver, *bench_files(driver, condition, unit, extracted, load)) for driver in chosen}
    parallel = parallel or runner.workers()
    folders = runner.WorkerFolders(runs, min(parallel, len(benches)) or 1)

    def job(entry, files):
        return lambda: edges(measure(files, folders), entry["bench_sense"], condition["vdd"])

    try:
        measured = runner.run_all([(name, job(entry, files)) for name, (_, entry, files) in benches.items()], parallel)
    except runner.RunError as error:
        raise DelayError(str(error)) from None
    rows = []
    for name, (driver, entry, _) in benches.items():
        delays = measured[name]
        rows.append({"name": name, "pair": driver.pair, "tapers": driver.tapers, "slices": driver.slices,
                     "bench_sense": entry["bench_sense"], "area": entry["area_um2"], "corner": corner_name,
                     "load": load, **delays,
                     "max": max(delays.values())})
    return rows


# Table
def runs_of(cells):
    counts = {}
    for cell in cells:
        counts[cell] = counts.get(cell, 0) + 1
    return ", ".join(f"{count} x {cell}" for cell, count in counts.items())


def table(rows):
    width = max([len("driver"), *(len(row["name"]) for row in rows)]) + 2
    lines = [f"{'driver':<{width}}{'tapers':<16}{'slices':<20}{'bench sense':<15}{'area um2':>10}"
             f"{'tPHL ps':>9}{'tPLH ps':>9}{'max ps':>9}"]
    for row in rows:
        tapers = ", ".join(f"{stage.count} x {stage.cell}" for stage in row["tapers"]) or "none"
        lines.append(f"{row['name']:<{width}}{tapers:<16}{runs_of(row['slices']):<20}"
                     f"{row['bench_sense']:<15}{row['area']:>10.2f}{row['tphl'] * 1e12:>9.1f}"
                     f"{row['tplh'] * 1e12:>9.1f}{row['max'] * 1e12:>9.1f}")
    if rows:
        lines.append("")
        lines.append(f"{rows[0]['corner']}, {rows[0]['load'] * 1e15:g} fF on Z, A0 selected with A1 high at the mux "
                     f"and every slice enabled, each input through a {BENCH_INVERTER}. The area is the "
                     f"placement boundary (LEF SIZE), and for the kit baseline the sum of its cells' SIZE.")
    return "\n".join(lines)
