import os
import re
from pathlib import Path
from typing import NamedTuple

import pytest
import yaml

from swidri import runner
from swidri.liberty import characterise, syntax
from swidri import spice

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "lib" / "typ_1p20V_25C" / "swidri_typ_1p20V_25C.lib"
EXTRACTED = ROOT / "build" / "extracted"
PARAMS = ROOT / "benches" / "params" / "sg13g2_tt.yaml"
GRID = ROOT / "benches" / "liberty" / "grid.yaml"
POINT_DECK = ROOT / "benches" / "liberty" / "point.sp"
RUNS = runner.RUNS / "liberty_hand"

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# RC estimate of swd_inv_1, at the smallest slew of the grid
RC_LOAD_PF = 0.04
# About 9 % low, as I_d sags 13 to 18 % by Vds = VDD/2 and the ramp and device Miller charge are left out
RC_BAND = (0.8, 1.25)

# Single points against point.sp
POINT_SHARE, POINT_FLOOR_S = 0.05, 2e-12
POINT_QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SWAPS = {"cell_rise": "cell_fall", "cell_fall": "cell_rise", "rise_transition": "fall_transition",
         "fall_transition": "rise_transition"}
INVERTERS = ("swd_inv_1", "swd_inv_2", "swd_inv_4", "swd_inv_8")
MUXES = ("swd_mux2tg_1", "swd_mux2aoi_1")

IDSAT_DECK = """\
* Drain current of one NMOS and one PMOS at |Vgs| = |Vds| = VDD
{models}
.temp {temp}
vdrain_n dn 0 {vdd}
xn dn dn 0 0 sg13_lv_nmos w={wn} l={ln}
vsource_p sp 0 {vdd}
xp 0 0 sp sp sg13_lv_pmos w={wp} l={lp}
.control
op
let nmos_current = -i(vdrain_n)
let pmos_current = -i(vsource_p)
print nmos_current
print pmos_current
.endc
.end
"""


# Inputs
def need(path, remedy):
    path = Path(path)
    if not path.is_file():
        pytest.fail(f"{path} is missing; {remedy}", pytrace=False)
    return path


def library():
    return syntax.read_liberty(need(LIBRARY, "characterise it with make lib"))


def netlist(cell):
    return need(EXTRACTED / f"{cell}.spice", f"extract it with signoff extract signoff/swidri.toml {cell}")


def value(text):
    """A SPICE number such as 0.64u or 1.3e-16."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip())
    if not match:
        raise ValueError(f"cannot read {text!r}")
    return float(match[1]) * SI.get(match[2], 1.0)


class Device(NamedTuple):
    drain: str
    gate: str
    source: str
    model: str
    width: float
    length: float


def devices(path):
    found = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or len(fields) < 6:
            continue
        sizes = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        found.append(Device(fields[1], fields[2], fields[3], fields[5], value(sizes["w"]), value(sizes["l"])))
    return found


def capacitors(path):
    found = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("C") and len(fields) >= 4:
            found.append((fields[1], fields[2], value(fields[3])))
    return found


def table_point(lib, cell, pin, kind, slew_ns, load_pf):
    table = syntax.arc_table(lib, cell, "Y", pin, kind, LIBRARY)
    return syntax.table_entry(*table, slew_ns, load_pf, f"{LIBRARY}: {cell} {kind}") * 1e-9


def run(name, files, deck, names):
    folder = runner.prepare(name, files, RUNS)
    return runner.measurements(runner.run_deck(folder, deck), names)


# RC estimate
def device_currents(condition, nmos, pmos):
    deck = IDSAT_DECK.format(models=spice.model_lines(condition, runner.kit()[1]), temp=f"{condition['temp']:g}",
                             vdd=f"{condition['vdd']:g}", wn=nmos.width, ln=nmos.length, wp=pmos.width,
                             lp=pmos.length)
    return run("idsat", {"idsat.sp": deck}, "idsat.sp", ["nmos_current", "pmos_current"])


def test_inverter_against_rc_estimate():
    lib = library()
    path = netlist("swd_inv_1")
    params = yaml.safe_load(PARAMS.read_text())
    condition = spice.corner("tt")
    vdd = condition["vdd"]
    assert params["vdd_v"] == vdd
    slew_ns = min(yaml.safe_load(GRID.read_text())["slews_ns"])

    # Output node
    on_output = [d for d in devices(path) if "Y" in (d.drain, d.source)]
    nmos = [d for d in on_output if d.model == params["unit"]["nmos"]]
    pmos = [d for d in on_output if d.model == params["unit"]["pmos"]]
    assert len(nmos) == 1 and len(pmos) == 1, f"{path}: expected one NMOS and one PMOS on Y"
    nmos, pmos = nmos[0], pmos[0]
    wiring = 0.0
    for first, second, farads in capacitors(path):
        if "Y" in (first, second):
            wiring += 2 * farads if {first, second} == {"A", "Y"} else farads
    junctions = params["c_p_ff_per_um"] * 1e-15 * (nmos.width + pmos.width) * 1e6
    capacitance = RC_LOAD_PF * 1e-12 + wiring + junctions

    # Effective resistances
    currents = device_currents(condition, nmos, pmos)
    recorded = params["j_dn_ma_per_um"] * 1e-3 * nmos.width * 1e6
    assert currents["nmos_current"] == pytest.approx(recorded, rel=0.02), "idsat.sp disagrees with J_D,n"
    r_fall = 0.75 * vdd / recorded
    r_rise = 0.75 * vdd / currents["pmos_current"]
    estimate = {"cell_fall": 0.69 * r_fall * capacitance, "cell_rise": 0.69 * r_rise * capacitance}
    table = {kind: table_point(lib, "swd_inv_1", "A", kind, slew_ns, RC_LOAD_PF) for kind in estimate}

    print(f"\nswd_inv_1 at {slew_ns} ns, {RC_LOAD_PF} pF: C {capacitance * 1e15:.2f} fF "
          f"(wiring {wiring * 1e15:.3f}, junctions {junctions * 1e15:.3f}), "
          f"I_n {recorded * 1e6:.1f} uA (ngspice {currents['nmos_current'] * 1e6:.1f}), "
          f"I_p {currents['pmos_current'] * 1e6:.1f} uA, R_n {r_fall:.0f} ohm, R_p {r_rise:.0f} ohm")
    other = {"cell_fall": "cell_rise", "cell_rise": "cell_fall"}
    for kind in estimate:
        print(f"  {kind}: estimate {estimate[kind] * 1e12:.1f} ps, table {table[kind] * 1e12:.1f} ps, "
              f"ratio {estimate[kind] / table[kind]:.3f}, "
              f"against the table's {other[kind]} {estimate[kind] / table[other[kind]]:.3f}")

    low, high = RC_BAND
    for kind in estimate:
        ratio = estimate[kind] / table[kind]
        assert low <= ratio <= high, (f"swd_inv_1 {kind}: 0.69 RC gives {estimate[kind] * 1e12:.1f} ps, the table "
                                      f"{table[kind] * 1e12:.1f} ps (ratio {ratio:.3f}, band {low} to {high})")


# One table point of each cell
def point_deck(cell, pin, side, path, condition, slew_ns, load_pf):
    order = spice.read_subckt(path, cell)[0]
    copies = {}
    for copy in ("up", "down"):
        nets = {pin: copy, "Y": f"{copy}_y", "VDD": "vdd", "VSS": "vss"}
        nets.update({name: "hi" if level else "lo" for name, level in side.items()})
        if sorted(order) != sorted(nets):
            pytest.fail(f"{path}: {cell} has ports {' '.join(order)}, expected {' '.join(sorted(nets))}",
                        pytrace=False)
        copies[f"ports_{copy}"] = " ".join(nets[port] for port in order)
    fields = {"cell": cell, "pin": pin, "corner": condition["name"],
              "models": spice.model_lines(condition, runner.kit()[1]), "netlist": path.name,
              "temp": f"{condition['temp']:g}", "vdd": f"{condition['vdd']:g}", "slew": f"{slew_ns:g}n",
              "load": f"{load_pf:g}p", **copies}
    text = POINT_DECK.read_text()
    for key, replacement in fields.items():
        text = text.replace("{{" + key + "}}", replacement)
    assert "{{" not in text, f"{POINT_DECK} holds a field that the test does not fill"
    return text


def sides(cell):
    # The arc has no when, so its table holds the slower of the two A1 levels, and in the AOI mux
    # the slower level is not the same for both edges.
    if cell in MUXES:
        return [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]
    return [{}]


@pytest.mark.parametrize("cell", INVERTERS + MUXES)
def test_point_against_hand_deck(cell):
    lib = library()
    path = netlist(cell)
    condition = spice.corner("tt")
    grid = yaml.safe_load(GRID.read_text())
    slew_ns = grid["nominal"]["slew_ns"]
    load_pf = grid["nominal"]["base_load_pf"] * grid["cells"][cell]["drive"]
    pin = "A0" if cell in MUXES else "A"

    deck = {}
    for side in sides(cell):
        text = point_deck(cell, pin, side, path, condition, slew_ns, load_pf)
        name = "_".join([cell] + [f"{key.lower()}{level}" for key, level in side.items()])
        measured = run(name, {path.name: path.read_text(), "point.sp": text}, "point.sp",
                       list(POINT_QUANTITIES) + ["input_slew"])
        assert measured["input_slew"] == pytest.approx(slew_ns * 1e-9, rel=0.01)
        print(f"\n{cell} {pin} ({' '.join(f'{k}={v}' for k, v in side.items()) or 'no side input'}): "
              + ", ".join(f"{q} {measured[q] * 1e12:.2f} ps" for q in POINT_QUANTITIES))
        for quantity in POINT_QUANTITIES:
            deck[quantity] = max(deck.get(quantity, 0.0), measured[quantity])

    missed = []
    table = {quantity: table_point(lib, cell, pin, quantity, slew_ns, load_pf) for quantity in POINT_QUANTITIES}
    for quantity in POINT_QUANTITIES:
        line = (f"{quantity} table {table[quantity] * 1e12:.2f} ps, deck {deck[quantity] * 1e12:.2f} ps, "
                f"ratio {table[quantity] / deck[quantity]:.4f}")
        print(f"  {cell} at {slew_ns} ns, {load_pf:g} pF: {line}")
        if abs(table[quantity] - deck[quantity]) > max(POINT_SHARE * deck[quantity], POINT_FLOOR_S):
            missed.append(line)
    assert not missed, f"{cell} {pin} to Y disagrees with point.sp: " + "; ".join(missed)

    # The rise and fall of these cells differ by less than about 5 %, so the check above can miss
    # swapped tables. Each table value must also lie nearer its own edge than the other.
    for quantity, other in SWAPS.items():
        own, crossed = abs(table[quantity] - deck[quantity]), abs(table[quantity] - deck[other])
        assert own < crossed, (f"{cell} {quantity} {table[quantity] * 1e12:.2f} ps lies nearer the deck's {other} "
                               f"({deck[other] * 1e12:.2f} ps) than its own ({deck[quantity] * 1e12:.2f} ps)")


# Off-state capacitance of the slices against a hand sum
SLICES = ("swd_slicecc_1", "swd_slicesg_1")
# The sum counts each drain on Z as a whole one, as in the inverter on which C_p was measured, but
# the slices share every Z drain column between two devices, so the sum is expected some 20 % high.
# A halved or doubled Liberty value lies far outside the band.
OFFSTATE_BAND = (0.7, 1.1)


@pytest.mark.parametrize("cell", SLICES)
def test_offstate_capacitance_against_hand_sum(cell):
    lib = library()
    path = netlist(cell)
    params = yaml.safe_load(PARAMS.read_text())
    final = [d for d in devices(path) if "Z" in (d.drain, d.source)]
    widths = sum(d.width for d in final)
    junctions = params["c_p_ff_per_um"] * 1e-15 * widths * 1e6
    # every other net is held while the check drives Z, so each capacitor on Z counts once
    wiring = sum(farads for first, second, farads in capacitors(path) if "Z" in (first, second))
    estimate = junctions + wiring
    pin = syntax.cell_group(lib, cell, LIBRARY).find("pin", "Z")[0]
    given = float(pin.attributes["capacitance"]) * 1e-12
    ratio = given / estimate
    print(f"\n{cell} Z: {len(final)} devices, {widths * 1e6:.2f} um on Z, C_p sum {junctions * 1e15:.2f} fF, "
          f"wiring {wiring * 1e15:.2f} fF, hand sum {estimate * 1e15:.2f} fF; "
          f"Liberty {given * 1e15:.2f} fF, ratio {ratio:.3f}")
    low, high = OFFSTATE_BAND
    assert low <= ratio <= high, (f"{cell} Z: Liberty gives {given * 1e15:.2f} fF against a hand sum of "
                                  f"{estimate * 1e15:.2f} fF (ratio {ratio:.3f}, band {low} to {high})")


def test_inverter_energy_beside_the_kit():
    # Each edge of swd_inv_1 at 0.0966 ns and 23.4 fF against the kit's sg13g2_inv_1 at tt: both
    # positive, and each within a factor of 2 of the kit's (1.7 and 1.8 fJ)
    kit_path = Path(os.environ["FLOW_HOME"]) / "platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    ours_path = ROOT / "lib" / "typ_1p20V_25C" / "swidri_typ_1p20V_25C.lib"
    energies = {}
    for name, path, cell in (("kit", kit_path, "sg13g2_inv_1"), ("ours", ours_path, "swd_inv_1")):
        library = syntax.read_liberty(path)
        group = syntax.cell_group(library, cell, path)
        power = group.find("pin", "Y")[0].find("internal_power")[0]
        for kind in ("rise_power", "fall_power"):
            slews, loads, rows = syntax.table(power.find(kind)[0], library, path)
            energies[(name, kind)] = syntax.interpolate(slews, loads, rows, 0.0966, 0.0234)
    for kind in ("rise_power", "fall_power"):
        assert energies[("ours", kind)] > 0
        assert 0.5 < energies[("ours", kind)] / energies[("kit", kind)] < 2.0, energies


# Passive energy of a disabled slice against a hand sum
# With EN low, A turns only the ab inverter, which drives the gates of the four stack pairs. Over a
# cycle of A the supply charges every capacitance of ab once, so rise plus fall is C_ab VDD^2 with the
# short-circuit charge on top. C_g holds the Miller charge of an inverter whose drain swings, which
# the stack devices do not have, so the sum is expected to run high.
PASSIVE_CELL = "swd_slicecc_1"
PASSIVE_BAND = (0.5, 2.0)


def passive_energy(lib, cell, pin, condition, slew_ns):
    group = syntax.cell_group(lib, cell, LIBRARY).find("pin", pin)[0]
    found = [g for g in group.find("internal_power") if g.attributes.get("when") == condition]
    assert len(found) == 1, f"{LIBRARY}: {cell} {pin} has no internal_power when {condition!r}"
    template = lib.find("power_lut_template", found[0].find("rise_power")[0].args[0])[0]
    slews = syntax.numbers(template.complex["index_1"][0], LIBRARY)
    index = next(k for k, x in enumerate(slews) if x == pytest.approx(slew_ns))
    return {edge: syntax.numbers(found[0].find(f"{edge}_power")[0].complex["values"][0], LIBRARY)[index] * 1e-12
            for edge in ("rise", "fall")}


def test_passive_energy_against_hand_sum():
    lib = library()
    path = netlist(PASSIVE_CELL)
    params = yaml.safe_load(PARAMS.read_text())
    vdd = spice.corner("tt")["vdd"]
    slew_ns = yaml.safe_load(GRID.read_text())["nominal"]["slew_ns"]

    found = devices(path)
    gates = sum(d.width for d in found if d.gate == "ab")
    drains = sum(d.width for d in found if "ab" in (d.drain, d.source))
    wiring = 0.0
    for first, second, farads in capacitors(path):
        if "ab" in (first, second):
            # A swings against ab
            wiring += 2 * farads if {first, second} == {"A", "ab"} else farads
    capacitance = (params["c_g_ff_per_um"] * gates * 1e6 + params["c_p_ff_per_um"] * drains * 1e6) * 1e-15 + wiring
    estimate = capacitance * vdd ** 2

    energy = passive_energy(lib, PASSIVE_CELL, "A", "!EN", slew_ns)
    table = energy["rise"] + energy["fall"]
    ratio = table / estimate
    print(f"\n{PASSIVE_CELL} A with EN low at {slew_ns} ns: gates {gates * 1e6:.2f} um, drains {drains * 1e6:.2f} um, "
          f"wiring {wiring * 1e15:.2f} fF, C_ab {capacitance * 1e15:.2f} fF, C V^2 {estimate * 1e15:.2f} fJ; "
          f"table rise {energy['rise'] * 1e15:.2f} + fall {energy['fall'] * 1e15:.2f} = {table * 1e15:.2f} fJ, "
          f"ratio {ratio:.3f}")
    low, high = PASSIVE_BAND
    assert low <= ratio <= high, (f"{PASSIVE_CELL} A: the table's {table * 1e15:.2f} fJ a cycle against "
                                  f"{estimate * 1e15:.2f} fJ by hand (ratio {ratio:.3f}, band {low} to {high})")


# The hand-over measure on the kit's own three-state buffer
# sg13g2_ebufn_2 from the kit's SPICE, run through our disable deck at the drive of its name, against
# the kit's disable tables at one of their slews. The two differ in netlist and in definition, so the
# figures are printed for doc/characterisation.md and only what any definition must give is asserted:
# 0 to Z goes through the TE_B inverter to the NMOS stack while TE_B turns the PMOS stack off itself,
# so 0 to Z is the slower edge in both.
EBUFN = {"pins": {"A": "input", "TE_B": "input", "Z": "output"}, "function": {"Z": "A"},
         "three_state": {"Z": "TE_B"}}
EBUFN_SLEW_NS = 0.0966
EBUFN_DRIVE = 2.0


def test_ebufn_disable_beside_the_kit(tmp_path):
    kit_spice = runner.kit()[1] / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    kit_lib = runner.kit()[1] / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    (tmp_path / "sg13g2_ebufn_2.spice").write_text(need(kit_spice, "the kit is not installed").read_text())
    grid = characterise.Grid([EBUFN_SLEW_NS], [0.01], EBUFN_SLEW_NS, 0.01, EBUFN_DRIVE)
    condition = spice.corner("tt")
    jobs, _ = characterise.cell_jobs("sg13g2_ebufn_2", EBUFN, condition, runner.kit()[1], tmp_path, grid,
                                     leakage=False)
    results = characterise.run_jobs([job for job in jobs if job.key[0] == "three_state_disable"], RUNS)
    arc = next(a for a in syntax.cell_arcs("sg13g2_ebufn_2", EBUFN) if a.kind == "three_state_disable")
    ours = {kind: rows[0][0] for kind, rows in characterise.disable_tables(arc, grid, results, "sg13g2_ebufn_2").items()}

    library = syntax.read_liberty(need(kit_lib, "the kit is not installed"))
    theirs = {}
    for kind in ("cell_rise", "cell_fall"):
        slews, loads, rows = syntax.arc_table(library, "sg13g2_ebufn_2", "Z", "TE_B", kind, kit_lib,
                                              "three_state_disable")
        theirs[kind] = syntax.table_entry(slews, loads, rows, EBUFN_SLEW_NS, loads[0], kit_lib) * 1e-9
    figures = "; ".join(f"{name}: ours {ours[kind] * 1e12:.1f} ps, kit {theirs[kind] * 1e12:.1f} ps, "
                        f"ratio {ours[kind] / theirs[kind]:.2f}"
                        for name, kind in (("0 to Z", "cell_rise"), ("1 to Z", "cell_fall")))
    print(f"\nsg13g2_ebufn_2 TE_B disable at {EBUFN_SLEW_NS} ns, tt, "
          f"{characterise.pull_ohm(EBUFN_DRIVE) / 1e3:g} kohm pull: {figures}")
    assert ours["cell_rise"] > ours["cell_fall"] > 0, figures
    assert theirs["cell_rise"] > theirs["cell_fall"] > 0, figures
