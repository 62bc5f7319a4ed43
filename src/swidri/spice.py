"""What every ngspice deck of ours needs: a corner, the kit's model lines, a subcircuit's ports, an
instance line and the straight ramp."""

import math
import re
import tomllib
from pathlib import Path

from .kit import ROOT
from .liberty.syntax import SLEW_HIGH_PCT, SLEW_LOW_PCT

LIMITS = ROOT / "signoff" / "swidri.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"
MODELS = "libs.tech/ngspice/models"

# The kit's diode models have tt, ss and ff sections only, so the skewed corners are not offered
PROCESS_WORDS = {"tt": "typ", "ss": "slow", "ff": "fast"}

# Port names as signoff extract and our CDL write them
PORT = re.compile(r"[A-Za-z_][A-Za-z0-9_\[\]<>.:$#!/-]*")


class SpiceError(Exception):
    pass


# Corners
def corner(name="tt", limits=LIMITS):
    """Process, supply, temperature and the other model sections of a locked corner, with the kit's
    Liberty name of the same conditions (typ_1p20V_25C)."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read {limits}: {error}") from None
    entries = [entry for entry in data.get("corner", []) if entry.get("name") == name]
    if not entries:
        raise SpiceError(f"{limits} has no corner {name}")
    entry = entries[0]
    try:
        condition = {"name": name, "process": str(entry["process"]), "vdd": float(entry["vdd"]),
                     "temp": float(entry["temp"])}
    except (KeyError, TypeError, ValueError) as error:
        raise SpiceError(f"{limits}: corner {name} is incomplete: {error}") from None
    # resistors, capacitors and bipolars are typical unless the corner says
    condition.update({key: str(entry.get(key, "typ")) for key in ("res", "cap", "hbt")})
    if condition["process"] not in PROCESS_WORDS:
        raise SpiceError(f"corner {name}: unknown process {condition['process']!r}")
    volts = f"{condition['vdd']:.2f}".replace(".", "p")
    temp = f"{condition['temp']:g}".replace("-", "m")
    condition["library"] = f"{PROCESS_WORDS[condition['process']]}_{volts}V_{temp}C"
    return condition


def model_lines(condition, kit_root):
    """The .lib lines of every model section of the kit at a corner."""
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
            raise SpiceError(f"{path} is missing")
        if not re.search(rf"^\.lib\s+{re.escape(section)}\s*$", path.read_text(), re.M | re.I):
            raise SpiceError(f"{path} has no section {section}")
        lines.append(f".lib {path} {section}")
    return "\n".join(lines)


# Netlists
def read_subckt(netlist, cell):
    """(ports, text) of the subcircuit cell in any netlist, CDL or extracted."""
    path = Path(netlist)
    try:
        text = path.read_text()
    except OSError:
        raise SpiceError(f"{path} is missing") from None

    # a card may go on over + lines
    cards = re.sub(r"\n\+", " ", text).splitlines()
    found = [card.split() for card in cards
             if card[:7].lower() == ".subckt" and len(card.split()) > 1 and card.split()[1] == cell]
    if not found:
        raise SpiceError(f"{path} has no subcircuit {cell}")
    if len(found) > 1:
        raise SpiceError(f"{path} defines {cell} {len(found)} times")
    ports = found[0][2:]
    if not ports:
        raise SpiceError(f"{path}: the .subckt line of {cell} names no port")
    bad = [port for port in ports if not PORT.fullmatch(port)]
    if bad:
        raise SpiceError(f"{path}: the .subckt line of {cell} holds {' '.join(bad)}, which are not port names")
    if len(set(ports)) != len(ports):
        raise SpiceError(f"{path}: the .subckt line of {cell} names a port twice")
    return ports, text


def read_extracted(cell, folder=EXTRACTED):
    """(ports, text) of a cell as signoff extract writes it, folder/cell.spice."""
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise SpiceError(f"{path} is missing; run signoff extract for {cell}")
    return read_subckt(path, cell)


def instance(name, cell, ports, nets):
    """One instance line, its nets given by port name; every port needs a net and every net a port."""
    missing = [port for port in ports if port not in nets]
    extra = [port for port in nets if port not in ports]
    if missing or extra:
        raise SpiceError(f"{cell} has ports {' '.join(ports)}"
                         + (f"; no net is given for {' '.join(missing)}" if missing else "")
                         + (f"; it has no port {' '.join(extra)}" if extra else ""))
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


# Waveforms
def numbers(fields, line, where):
    """The fields of a printed line as finite numbers."""
    values = []
    for text in fields:
        try:
            value = float(text)
        except ValueError:
            raise SpiceError(f"{where}: cannot read {text!r} in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SpiceError(f"{where}: {text!r} is not finite in {line.strip()!r}")
        values.append(value)
    return values


def read_waveforms(text, names, where):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames: {name: [values]}."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise SpiceError(f"{where}: the waveform file is empty")
    header = [name.lower() for name in lines[0]]
    if header != ["time"] + [name.lower() for name in names]:
        raise SpiceError(f"{where}: the waveform file has columns {' '.join(lines[0])}, not time {' '.join(names)}")
    columns = [[] for _ in header]
    for fields in lines[1:]:
        if len(fields) != len(header):
            raise SpiceError(f"{where}: garbled waveform line {' '.join(fields)!r}")
        for column, value in zip(columns, numbers(fields, " ".join(fields), where)):
            column.append(value)
    time = columns[0]
    if len(time) < 3 or any(b <= a for a, b in zip(time, time[1:])):
        raise SpiceError(f"{where}: the waveform's time does not rise over at least three points")
    return dict(zip(header, columns))


# Sources
def ramp_s(slew_ns):
    """Rail-to-rail time of a straight ramp whose 20 to 80 % time is the slew, in seconds."""
    return slew_ns * 1e-9 / ((SLEW_HIGH_PCT - SLEW_LOW_PCT) / 100)
