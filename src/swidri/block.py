"""The routed block's worst path through our cells, timed by OpenSTA and simulated again in ngspice."""

import itertools
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import runner
from .kit import ROOT, KitError, load_catalogue
from .spice import EXTRACTED, SpiceError, corner, instance, model_lines, ramp_s, read_extracted
from .liberty.syntax import LibertyError, cell_arcs, state_name

BLOCK = ROOT / "build" / "block"
DESIGN = "swd_serialiser"
RUNS = runner.RUNS / "block"
OURS = "swd_"
PENDING_KEY = "block-check:path"

# The limit stated in doc/block.md
DELAY_SHARE = 0.10
SIDE_STATES_MAX = 16
T0 = 0.1e-9
SETTLE_S = 2e-9
STEP_S = 1e-12
STA_TIMEOUT_S = 300


class BlockError(Exception):
    pass


STA_SCRIPT = """\
{read_liberty}
read_verilog {netlist}
link_design {design}
read_spef {spef}
read_sdc {sdc}
report_worst_slack -max -digits 5
set ours [get_cells -filter "ref_name =~ {prefix}*" *]
if {{[llength $ours] == 0}} {{
  puts "no cell of ours in the block"
  exit 1
}}
set outputs [get_pins -of_objects $ours -filter "direction == output"]
report_checks -path_delay max -through $outputs -fields {{slew cap input_pins}} -digits 5
foreach net [get_nets -of_objects $outputs] {{
  report_net -digits 5 [get_full_name $net]
}}
"""


# OpenSTA

def run_sta(libraries, block=BLOCK, design=DESIGN, runs=RUNS):
    """What OpenSTA prints for the block: worst slack, the worst path through our cells, their nets."""
    sta = shutil.which("sta")
    if not sta:
        raise BlockError("OpenSTA (sta) is not on PATH")
    block = Path(block)
    files = {kind: block / f"6_final.{kind}" for kind in ("v", "spef", "sdc")}
    for path in [*files.values(), *map(Path, libraries)]:
        if not path.is_file():
            raise BlockError(f"{path} is missing; run make block")
    folder = Path(runs)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "path.tcl"
    script.write_text(STA_SCRIPT.format(
        read_liberty="\n".join(f"read_liberty {Path(path).resolve()}" for path in libraries),
        netlist=files["v"].resolve(), spef=files["spef"].resolve(), sdc=files["sdc"].resolve(), design=design,
        prefix=OURS))
    try:
        run = subprocess.run([sta, "-no_init", "-exit", script.name], cwd=folder, capture_output=True, text=True,
                             timeout=STA_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BlockError(f"OpenSTA did not finish within {STA_TIMEOUT_S} s") from None
    text = run.stdout + run.stderr
    (folder / "path.out").write_text(text)
    if run.returncode != 0 or re.search(r"^(Error|\[ERROR)", text, re.M):
        raise BlockError(f"OpenSTA failed (exit {run.returncode}): {runner.last_lines(text)}")
    return text


@dataclass
class Point:
    pin: str
    cell: str
    edge: str
    slew_ns: float
    time_ns: float
    cap_pf: float = None

    @property
    def instance(self):
        return self.pin.rpartition("/")[0]

    @property
    def port(self):
        return self.pin.rpartition("/")[2]


@dataclass
class TimedPath:
    worst_slack_ns: float
    slack_ns: float
    startpoint: str
    endpoint: str
    points: list


NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
PIN_LINE = re.compile(rf"^\s*((?:{NUMBER}\s+)+)([\^v])\s+(\S+)\s+\((\S+)\)\s*$")


def parse_path(text):
    """The worst slack and the first path that report_checks printed, up to its data arrival time."""
    worst = re.search(rf"^worst slack max ({NUMBER})\s*$", text, re.M)
    start = re.search(r"^Startpoint: (\S+)", text, re.M)
    end = re.search(r"^Endpoint: (\S+)", text, re.M)
    slack = re.search(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)\s*$", text, re.M)
    # the path's own arrival line, not the negated one of the slack sum
    arrival = re.search(r"^\s*(\d\S*)\s+data arrival time\s*$", text, re.M)
    if not (worst and start and end and slack and arrival) or not start.start() < arrival.start() < slack.start():
        raise BlockError("OpenSTA printed no worst slack or no whole path")
    points = []
    for line in text[start.start():arrival.start()].splitlines():
        match = PIN_LINE.match(line)
        if not match:
            continue
        numbers = [float(word) for word in match[1].split()]
        if len(numbers) == 4:
            cap, slew, _, time = numbers
        elif len(numbers) == 3:
            cap, (slew, _, time) = None, numbers
        else:
            raise BlockError(f"cannot read the path line {line.strip()!r}")
        points.append(Point(match[3], match[4], "rise" if match[2] == "^" else "fall", slew, time, cap))
    if not points:
        raise BlockError("the path has no pins")
    if abs(points[-1].time_ns - float(arrival[1])) > 1e-4:
        raise BlockError(f"the path's last pin arrives at {points[-1].time_ns} ns, "
                         f"its data arrival time is {arrival[1]} ns")
    return TimedPath(float(worst[1]), float(slack[1]), start[1], end[1], points)


@dataclass
class Net:
    wire_pf: float
    drivers: list
    # load pin: its capacitance in pF, the mean of its rise and fall values
    loads: dict


PIN_ROW = re.compile(rf"^\s*(\S+)\s+\w+\s+\((\S+)\)(?:\s+({NUMBER})(?:-({NUMBER}))?)?\s*$")


def parse_nets(text):
    """{net name: Net} from the report_net sections."""
    nets = {}
    for section in re.split(r"^Net ", text, flags=re.M)[1:]:
        name = section.split(None, 1)[0]
        wire = re.search(rf"^\s*Wire capacitance: ({NUMBER})(?:-({NUMBER}))?\s*$", section, re.M)
        drivers_at, loads_at = section.find("Driver pins"), section.find("Load pins")
        if not wire or drivers_at < 0 or loads_at < drivers_at:
            raise BlockError(f"report_net of {name} has no wire capacitance, driver pins or load pins")
        drivers = [row[0] for row in _pin_rows(section[drivers_at:loads_at], name)]
        loads = {}
        for pin, low, high in _pin_rows(section[loads_at:], name):
            if low is None:
                raise BlockError(f"report_net of {name}: load {pin} has no capacitance")
            loads[pin] = (low + high) / 2
        nets[name] = Net(_mean(wire[1], wire[2]), drivers, loads)
    return nets


def _mean(low, high):
    """A value that report_net prints as one number or as a rise-fall range such as 0.0052-0.0061."""
    return (float(low) + float(high if high else low)) / 2


def _pin_rows(block, name):
    rows = []
    for line in block.splitlines()[1:]:
        if not line.strip():
            break
        match = PIN_ROW.match(line)
        if not match:
            raise BlockError(f"report_net of {name}: cannot read {line.strip()!r}")
        low = float(match[3]) if match[3] else None
        rows.append((match[1], low, float(match[4]) if match[4] else low))
    return rows


# The run of our cells

@dataclass
class Stage:
    instance: str
    cell: str
    pin: str
    output: str
    in_edge: str
    out_edge: str
    # capacitance on the output net besides the next stage's input, in pF
    lumped_pf: float = 0.0
    # OpenSTA's delay from the input pin to the output pin
    delay_ns: float = 0.0


@dataclass
class Segment:
    stages: list
    input_slew_ns: float
    delay_ns: float


def segment(path, nets):
    """The one run of our cells on the path, input pin to output pin, with its net loads."""
    points = path.points
    runs = []
    for index in range(len(points) - 1):
        into, out = points[index], points[index + 1]
        if not (into.cell.startswith(OURS) and into.instance and into.instance == out.instance
                and into.cap_pf is None and out.cap_pf is not None):
            continue
        # a stage whose input follows the last stage's output continues that run
        if runs and runs[-1][-1] + 2 == index:
            runs[-1].append(index)
        else:
            runs.append([index])
    if len(runs) != 1:
        raise BlockError(f"the path from {path.startpoint} to {path.endpoint} holds {len(runs)} runs of our cells; "
                         f"the check compares exactly one")
    run = runs[0]
    stages = []
    for position, index in enumerate(run):
        into, out = points[index], points[index + 1]
        driven = [name for name, net in nets.items() if out.pin in net.drivers]
        if len(driven) != 1:
            raise BlockError(f"report_net gives {len(driven)} nets driven by {out.pin}")
        net = nets[driven[0]]
        following = points[run[position + 1]].pin if position + 1 < len(run) else None
        if following is not None and following not in net.loads:
            raise BlockError(f"{following} is not a load of {driven[0]}")
        lumped = net.wire_pf + sum(cap for pin, cap in net.loads.items() if pin != following)
        stages.append(Stage(into.instance, into.cell, into.port, out.port, into.edge, out.edge, lumped,
                            out.time_ns - into.time_ns))
    first, last = points[run[0]], points[run[-1] + 1]
    return Segment(stages, first.slew_ns, last.time_ns - first.time_ns)


# Side states

def side_states(stage, catalogue):
    """The side states in which the stage's input edge gives its output edge, as in the Liberty's arcs."""
    if stage.cell not in catalogue:
        raise BlockError(f"{stage.cell} is not in the cell catalogue")
    try:
        arcs = cell_arcs(stage.cell, catalogue[stage.cell])
    except LibertyError as error:
        raise BlockError(str(error)) from None
    arc = next((a for a in arcs if a.kind == "combinational" and a.pin == stage.pin and a.output == stage.output), None)
    if arc is None:
        raise BlockError(f"{stage.cell} has no arc from {stage.pin} to {stage.output}")
    follows = stage.in_edge == stage.out_edge
    sides = [side for side, positive in arc.states if positive == follows]
    if not sides:
        raise BlockError(f"{stage.instance} ({stage.cell}): no side state turns a {stage.in_edge} of {stage.pin} "
                         f"into a {stage.out_edge} of {stage.output}")
    return sides


def state_combinations(stages, catalogue):
    per_stage = [side_states(stage, catalogue) for stage in stages]
    combinations = list(itertools.product(*per_stage))
    if len(combinations) > SIDE_STATES_MAX:
        raise BlockError(f"the run has {len(combinations)} side-state combinations, more than {SIDE_STATES_MAX}")
    return combinations


# ngspice

PATH_DECK = """\
* Block path of {design}: {title}, {side}, at {corner}
{models}
.temp {temp}
{includes}

vvdd vdd 0 {vdd}
vvss vss 0 0
vin n0 0 pwl(0 {start} {t0} {start} {t1} {end})
{stages}

.options reltol=1e-4 abstol=1e-14
.tran {step} {stop}
.meas tran delay trig v(n0) val={mid} {in_edge}=1 targ v(n{last}) val={mid} {out_edge}=1
{stage_measures}
.end
"""


def path_deck(segment, combination, condition, kit_root, extracted, design=DESIGN):
    vdd = condition["vdd"]
    includes, lines = {}, []
    for index, (stage, side) in enumerate(zip(segment.stages, combination), 1):
        netlist = Path(extracted) / f"{stage.cell}.spice"
        nodes = {stage.pin: f"n{index - 1}", stage.output: f"n{index}", "VDD": "vdd", "VSS": "vss"}
        nodes.update({pin: f"side{index}_{pin}" for pin in side})
        try:
            ports, _ = read_extracted(stage.cell, extracted)
            line = instance(f"x{index}", stage.cell, ports, nodes)
        except SpiceError as error:
            raise BlockError(f"{stage.instance}: {error}") from None
        includes[stage.cell] = f".include {netlist.resolve()}"
        lines.append(f"* {stage.instance}: {stage.pin} {stage.in_edge} to {stage.output} {stage.out_edge}")
        lines.append(line)
        lines += [f"vside{index}_{pin} side{index}_{pin} 0 {vdd if level else 0:g}" for pin, level in side.items()]
        lines.append(f"c{index} n{index} 0 {stage.lumped_pf * 1e-12:.6g}")
    first, last = segment.stages[0], segment.stages[-1]
    start, end = (0, vdd) if first.in_edge == "rise" else (vdd, 0)
    ramp = ramp_s(segment.input_slew_ns)
    return PATH_DECK.format(
        design=design, title=f"{first.instance}/{first.pin} to {last.instance}/{last.output}",
        side=_side_name(segment, combination),
        corner=condition["name"], models=model_lines(condition, kit_root), temp=f"{condition['temp']:g}",
        includes="\n".join(includes.values()), vdd=f"{vdd:g}", start=f"{start:g}", end=f"{end:g}", t0=f"{T0:g}",
        t1=f"{T0 + ramp:.6g}", stages="\n".join(lines), step=f"{STEP_S:g}", stop=f"{T0 + ramp + SETTLE_S:.6g}",
        mid=f"{vdd / 2:g}", in_edge=first.in_edge, out_edge=last.out_edge, last=len(segment.stages),
        stage_measures="\n".join(
            f".meas tran stage{index} trig v(n{index - 1}) val={vdd / 2:g} {stage.in_edge}=1 "
            f"targ v(n{index}) val={vdd / 2:g} {stage.out_edge}=1" for index, stage in enumerate(segment.stages, 1)))


def simulate(segment, catalogue, condition, extracted=EXTRACTED, runs=RUNS, parallel=None):
    """[(side-state name, delay in ns, [stage delays in ns])] of every combination in which the run makes
    OpenSTA's edges."""
    kit_root = runner.kit()[1]
    combinations = state_combinations(segment.stages, catalogue)
    decks = [path_deck(segment, combination, condition, kit_root, extracted) for combination in combinations]

    def job(index, deck):
        def run():
            folder = runner.prepare(f"state{index}", {"path.sp": deck}, runs=runs)
            names = ["delay"] + [f"stage{number}" for number in range(1, len(segment.stages) + 1)]
            values = runner.measurements(runner.run_deck(folder, "path.sp"), names)
            return values["delay"] * 1e9, [values[name] * 1e9 for name in names[1:]]
        return run

    results = runner.run_all([(index, job(index, deck)) for index, deck in enumerate(decks)], parallel=parallel)
    return [(_side_name(segment, combination), *results[index]) for index, combination in enumerate(combinations)]


def _side_name(segment, combination):
    return "; ".join(f"{stage.instance} {state_name(side)}"
                     for stage, side in zip(segment.stages, combination) if side) or "no side input"


# Judge

def slowest(delays):
    """The simulated combination with the largest delay; the Liberty keeps the slowest side state too."""
    if not delays:
        raise BlockError("nothing was simulated")
    return max(delays, key=lambda item: item[1])


def holds(sta_ns, ngspice_ns, share=DELAY_SHARE):
    if ngspice_ns <= 0:
        raise BlockError(f"ngspice gives a delay of {ngspice_ns * 1e3:.1f} ps")
    return abs(sta_ns - ngspice_ns) <= share * ngspice_ns


def check(libraries, block=BLOCK, extracted=EXTRACTED, runs=RUNS, parallel=None, out=sys.stdout):
    """OpenSTA's delay of the run of our cells on the worst path through them, against ngspice. True when it holds."""
    text = run_sta(libraries, block, runs=runs)
    path = parse_path(text)
    part = segment(path, parse_nets(text))
    try:
        catalogue = load_catalogue()
        condition = corner("tt")
    except (KitError, SpiceError) as error:
        raise BlockError(str(error)) from None
    side, ngspice_ns, stage_ns = slowest(simulate(part, catalogue, condition, extracted, runs, parallel))
    passed = holds(part.delay_ns, ngspice_ns)

    print(f"block-check: worst setup slack {path.worst_slack_ns:.3f} ns at tt; the worst path through our cells runs "
          f"from {path.startpoint} to {path.endpoint} with {path.slack_ns:.3f} ns", file=out)
    for stage, simulated in zip(part.stages, stage_ns):
        print(f"  {stage.instance} ({stage.cell}) {stage.pin} {stage.in_edge} to {stage.output} {stage.out_edge}, "
              f"{stage.lumped_pf * 1e3:.2f} fF besides the next stage: OpenSTA {stage.delay_ns * 1e3:.1f} ps, "
              f"ngspice {simulated * 1e3:.1f} ps", file=out)
    share = abs(part.delay_ns - ngspice_ns) / ngspice_ns
    print(f"{'ok  ' if passed else 'FAIL'} from {part.input_slew_ns * 1e3:.1f} ps input slew: OpenSTA "
          f"{part.delay_ns * 1e3:.1f} ps, ngspice {ngspice_ns * 1e3:.1f} ps ({side}), {share:.1%} apart, "
          f"limit {DELAY_SHARE:.0%}", file=out)
    return passed
