"""Command line: swidri layout | lef | verilog | lib | liberty-check | block-check | compare | size | params |
efforts | sizing-cases | stack-check | driver | driver-delay."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

from . import block, cases, efforts, pending
from . import driver as drivers
from . import params as parameters
from . import sizing, spice, sweep
from . import study
from .kit import ROOT, KitError, load_template
from .layout import LayoutError, check_stacks, draw
from .lef import LefError, write_lef
from .liberty.characterise import characterise, characterised_cells
from .liberty.check import CheckError, check as check_liberty
from .liberty.compare import check_between, compare as compare_libraries
from .liberty.syntax import LibertyError, library_path
from .runner import RunError
from .verilog import VerilogError, write_verilog

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}
MAXIMUM_LOAD = 1e-9


def capacitance(text):
    """A capacitance such as 300f, 300fF, 0.3p or 3e-13, in farads."""
    # SPICE reads 300F as 300 fF, so a bare F is refused rather than taken as farads
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*(?:([afpnu])F?)?\s*", text)
    if not match:
        raise argparse.ArgumentTypeError(f"not a capacitance: {text!r}")
    value = float(match[1]) * SCALE[match[2] or ""]
    if not 0 < value <= MAXIMUM_LOAD:
        raise argparse.ArgumentTypeError(f"a load must lie above 0 and up to 1 nF: {text!r}")
    return value


def whole(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a whole number: {text!r}") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"at least one stage is needed, got {value}")
    return value


def print_chain(chain, reference=None):
    print(f"F = {chain.path_effort:.4g}, rho = {chain.rho:.4g}, N_opt = {chain.n_opt:.3g}, "
          f"N = {chain.stages}, f = {chain.stage_effort:.4g}")
    print()
    heading = f"{'stage':<7}{'Wn um':>9}{'Wp um':>9}"
    if reference:
        heading += f"    Table I, {reference[0]} (Wn; Wp)"
    print(heading)
    for i, (wn, wp) in enumerate(zip(chain.wn, chain.wp)):
        line = f"{i + 1:<7}{wn * 1e6:>9.3g}{wp * 1e6:>9.3g}"
        if reference and i < len(reference[1]):
            line += f"    {reference[1][i][0]:g}; {reference[1][i][1]:g}"
        print(line)


def print_figures(chain, analytic=None):
    rows = [
        ("delay (5)", "ps", chain.delay * 1e12, "delay_ps"),
        ("rise or fall time (6)", "ps", chain.edge_time * 1e12, "edge_ps"),
        ("data rate (8)", "Gb/s", chain.data_rate * 1e-9, "data_rate_gbps"),
        ("power (9)", "mW", chain.power * 1e3, "power_mw"),
        ("lower power bound (11)", "mW", chain.power_low * 1e3, None),
        ("upper power bound (10)", "mW", chain.power_up * 1e3, None),
        ("energy per bit", "pJ", chain.energy_per_bit * 1e12, None),
    ]
    print()
    print(f"{'figure':<26}{'unit':<6}{'engine':>9}" + ("    paper, analytic" if analytic else ""))
    for name, unit, value, key in rows:
        line = f"{name:<26}{unit:<6}{value:>9.4g}"
        if analytic and key in analytic:
            line += f"    {analytic[key]:g}"
        print(line)


def size(args):
    if args.paper:
        if args.simulate:
            raise sizing.SizingError("--simulate runs SG13G2 chains only, not the paper's 0.18 um one")
        chain = sizing.size_chain(sizing.PAPER, sizing.PAPER_LOAD, *sizing.PAPER_FIRST_STAGE, stages=args.stages)
        if args.json:
            print(json.dumps(chain.as_json()))
            return
        print("Sizing paper, Section III: 0.18 um inputs, 300 fF, first stage Wn/Wp 1.7/4.3 um")
        print_chain(chain, sizing.PAPER_TABLE_I.get(chain.stages))
        print_figures(chain, sizing.PAPER_ANALYTIC.get(chain.stages))
        if chain.stages in sizing.PAPER_ANALYTIC:
            print("\nThe paper's figures use Table I's rounded widths; the engine's use its exact widths.")
        if chain.stages not in sizing.PAPER_TABLE_I:
            print(f"\nTable I has no chain of {chain.stages} stages (it has 3 and 4).")
        return

    data = parameters.load(args.params)
    unit = parameters.unit_inverter()
    process = parameters.process(data, unit)
    chain = sizing.size_chain(process, args.load, unit["wn"] * 1e-6, unit["wp"] * 1e-6, stages=args.stages)
    if args.json:
        print(json.dumps(chain.as_json()))
        return
    print(f"{process.name}, {process.vdd:g} V, from {shown(args.params)}: tau {data['tau_ps']:g} ps, "
          f"p_inv {data['p_inv']:g}, C_g {data['c_g_ff_per_um']:g} fF/um, C_p {data['c_p_ff_per_um']:g} fF/um, "
          f"J_D,n {data['j_dn_ma_per_um']:g} mA/um")
    print(f"Inverter chain from swd_inv_1 (Wn/Wp {unit['wn']:g}/{unit['wp']:g} um, beta {process.beta:.3g}) "
          f"to {args.load * 1e15:g} fF")
    print_chain(chain)
    print("\nStage sizes in swd_inv_1 units: " + ", ".join(f"{w / chain.wn[0]:.3g}" for w in chain.wn))
    print_figures(chain)
    if args.simulate:
        counts, measured = parameters.simulate_chain(chain, unit, args.load)
        c_unit = process.c_gate * (unit["wn"] + unit["wp"]) * 1e-6
        # the deck's driver at 1/f of stage 1 gives stage 1 an input edge of effort f
        built = sizing.built_chain_delay(process.tau, process.p_inv, [n * c_unit for n in counts], args.load,
                                         data["slope"], chain.stage_effort)
        mean = (measured["after_fall"] + measured["after_rise"]) / 2
        print(f"\nBuilt of extracted swd_inv_1, nearest whole count a stage: "
              f"{', '.join(str(n) for n in counts)}; engine delay as built {built * 1e12:.4g} ps")
        print(f"ngspice, stage 1 input to the load: {measured['after_fall'] * 1e12:.4g} ps after its falling edge, "
              f"{measured['after_rise'] * 1e12:.4g} ps after its rising edge, mean {mean * 1e12:.4g} ps "
              f"({mean / built:.3f} of the engine's delay as built)")


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def print_sets(engine, sets):
    """Each engine value beside the extracted and the device figure, the set it comes from marked *."""
    print(f"{'parameter':<18}{'engine':>9}{'extracted':>11}{'devices':>9}")
    for key in parameters.KEYS:
        cells = []
        for set_name in ("extracted", "devices"):
            value = sets[set_name].get(key)
            mark = "*" if parameters.ENGINE_FROM[key] == set_name else " "
            cells.append("-" if value is None else f"{value:.4g}{mark}")
        print(f"{key:<18}{engine[key]:>9.4g}{cells[0]:>11}{cells[1]:>9}")
    key = "c_in_unit_ff"
    print(f"{key:<18}{'':>9}{sets['extracted'][key]:>10.4g} {sets['devices'][key]:>8.4g}")


def print_verdicts(rows):
    for row in rows:
        verdict = "pass" if row["passed"] else "MISS"
        if "limit" in row:
            print(f"{verdict:<5}{row['name']:<20} ratio {row['ratio']:.4f} (limit +-{row['limit']:.0%}): {row['how']}")
        else:
            print(f"{verdict:<5}{row['name']:<20} ratio {row['ratio']:.4f} ({row['low']:g} to {row['high']:g}): "
                  f"{row['how']}")


def show_params(args):
    if args.measure:
        engine, sets, checks, ratios = parameters.measure(args.measure)
        rows = checks + ratios
        print(f"wrote {args.measure}" if all(r["passed"] for r in rows) else f"did not write {args.measure}")
        print_sets(engine, sets)
        print()
        print_verdicts(rows)
        missed = [r["name"] for r in rows if not r["passed"]]
        if missed:
            raise parameters.ParamsError(f"second measures disagree: {', '.join(missed)}")
        return
    data = parameters.load(args.file)
    if args.json:
        print(json.dumps({key: data[key] for key in parameters.KEYS}))
        return
    print_sets(data, data)
    print()
    print_verdicts(data["checks"] + data["ratios"])


def show_efforts(args):
    if args.measure:
        results = efforts.measure(args.measure, parameters_file=args.params, parallel=args.jobs)
        passed = all(result["passed"] for pins in results.values() for result in pins.values())
        print(f"wrote {args.measure}" if passed else f"did not write {args.measure}")
    else:
        results = efforts.load(args.file, parameters.load(args.params))["cells"]
    print(f"{'cell':<16}{'pin':<5}{'g':>7}{'p':>7}{'C_in fF':>9}{'g by hand':>11}{'ratio':>8}")
    for cell, pins in results.items():
        for pin, result in pins.items():
            verdict = "" if result["passed"] else f"  MISS (limit +-{efforts.G_LIMIT:.0%})"
            print(f"{cell:<16}{pin:<5}{result['g']:>7.3g}{result['p']:>7.3g}{result['c_in_ff']:>9.3g}"
                  f"{result['g_hand']:>11.3g}{result['ratio']:>8.3f}{verdict}")
    missed = [f"{cell} {pin}" for cell, pins in results.items() for pin, result in pins.items() if not result["passed"]]
    if missed:
        raise efforts.EffortsError(f"g disagrees with its hand figure: {', '.join(missed)}")


def show_comparison(args):
    pairs = []
    for text in args.pairs:
        match = re.fullmatch(r"(\w+)=(\w+):(\w+)", text)
        if not match:
            raise LibertyError(f"not OURS=KIT:PIN: {text!r}")
        pairs.append(match.groups())
    rows = compare_libraries(pairs, args.ours, args.kit, args.slew, args.load)
    print(f"At {args.slew:g} ns input slew and {args.load:g} pF load, from {shown(args.ours)} and {Path(args.kit).name}:")
    print()
    print("| cell | area (um2) | pin | C_in (fF) | cell_rise (ps) | cell_fall (ps) | rise_transition (ps) "
          "| fall_transition (ps) | leakage (pW) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['cell']} | {row['area']:.2f} | {row['pin']} | {row['capacitance'] * 1e3:.2f} "
              f"| {row['cell_rise'] * 1e3:.1f} | {row['cell_fall'] * 1e3:.1f} | {row['rise_transition'] * 1e3:.1f} "
              f"| {row['fall_transition'] * 1e3:.1f} | {row['leakage']:.0f} |")


def between(cells, args):
    missed = 0
    for name in args.corner:
        path = library_path(args.out, spice.corner(name))
        rows = check_between(cells, name, path, parallel=args.jobs)
        worst = max(rows, key=lambda row: abs(row[1] - row[2]) / abs(row[2]))
        misses = [row for row in rows if not row[3]]
        missed += len(misses)
        print(f"{name}: {len(rows)} points between the grid points of {shown(path)}, {len(misses)} outside 5 % or 2 ps; "
              f"largest relative error {abs(worst[1] - worst[2]) / abs(worst[2]):.1%} ({worst[0]})")
        for where, table_s, simulated_s, _ in misses:
            print(f"  MISS {where}: table {table_s * 1e12:.2f} ps, ngspice {simulated_s * 1e12:.2f} ps")
    return 1 if missed else 0


def make_driver(args):
    if args.size:
        if not args.pair or args.name or args.slice or args.taper:
            raise drivers.DriverError("--size takes --pair and --load only")
        target = None if args.fastest else drivers.delay_target()
        sized = drivers.size(args.pair, args.size, args.load, cases.engine(), args.liberty, target)
        built = sized.driver()
        print(f"{built.name}: {', '.join(f'{count} x {cell}' for cell, count in sized.tapers) or 'no tapers'}, "
              f"{sized.count} x {built.slices[0]} for {sized.exact_slices:.3g}; engine delay as built "
              f"{sized.predicted * 1e12:.1f} ps into {args.load * 1e15:g} fF"
              + ("" if target is None else f", the least area of cells within {target * 1e12:g} ps"))
        print(json.dumps({built.name: {"pair": built.pair,
                                       "tapers": [f"{count} x {cell}" for cell, count in sized.tapers],
                                       "slices": list(built.slices)}}))
        return 0
    built = described_drivers([args.name] if args.name else [], args)[0]
    written = drivers.write_views(built, args.gds, args.cdl, args.verilog, args.lef, args.record, args.layout)
    if not written:
        print(json.dumps(drivers.record(built), indent=1))
    for path in written:
        print(f"wrote {path}")
    return 0


def described_drivers(names, args):
    """Drivers by name from cells/drivers.yaml, or the one driver that --pair, --taper and --slice give."""
    if args.pair:
        if names:
            raise drivers.DriverError("give a driver's name or --pair with its slices, not both")
        return [drivers.make(args.pair, args.taper, args.slice)]
    if args.slice or args.taper:
        raise drivers.DriverError("--taper and --slice describe a driver given by --pair")
    if not names:
        raise drivers.DriverError("name a driver of cells/drivers.yaml, or give --pair and --slice")
    known = drivers.read_drivers()
    unknown = [name for name in names if name not in known]
    if unknown:
        raise drivers.DriverError(f"{', '.join(unknown)} not in {drivers.DRIVERS}")
    return [known[name] for name in names]


def driver_bench(args):
    """The delay bench as signoff's command: it reads the netlist and model header that signoff gives."""
    names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise study.DelayError(f"{', '.join(missing)} not set; signoff runs this command in a bench")
    figures = study.signoff_delay(args.name, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                  Path(os.environ["SIGNOFF_DIR"]) / "runs")
    for key in ("tphl", "tplh", "tpd_max"):
        print(f"{key} = {figures[key]:.2f}")
    return 0


def study_figures(args):
    """Every figure of the drivers at each corner, the ss search starting from the tt bracket."""
    names = args.names or list(drivers.read_drivers())
    chosen = described_drivers(names, args)
    engine = cases.engine()
    results = study.figures_at_corners(chosen, args.corner, engine, parallel=args.jobs)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(results, indent=1, default=str) + "\n")
    for corner_name in args.corner:
        rows = [row for row in results["rows"] if row["corner"] == corner_name]
        print(study.figures_table(rows))
        print()
    print(f"wrote {out}")
    missed = [f"{row['name']} at {row['corner']}: rate {row['rate_status']} the range" for row in results["rows"]
              if row["rate_status"] != "found"]
    for line in missed:
        print(f"MISS {line}")
    return 0


def run_sweep(args):
    pairs = args.pair_list or list(drivers.PAIRS)
    target = drivers.delay_target() * 1e12

    def progress(done, total, spec, row, error):
        shown = f"{row['max_ps']:.1f} ps, {row['area_um2']:.1f} um2" if row else f"failed: {error}"
        print(f"sweep [{done}/{total}] {spec['name']}: {shown}", flush=True)

    rows = sweep.run(pairs, args.out, target, args.jobs, args.scheduler, progress)
    for (pair, family), summary in sorted(sweep.families(rows, target).items()):
        first = summary["first_meet"]
        state = ("never meets the target" if summary["never"] else
                 f"first meets at {first['name']} ({first['max_ps']:.1f} ps, {first['area_um2']:.1f} um2)"
                 + (", at its first point: unfinished" if summary["unfinished"] else ""))
        print(f"{pair:<7}{family:<5}{len(summary['points']):>3} points, {state}")
    print(f"wrote {args.out}")
    return 0


def run_rank(args):
    """Draw each pair's boundary, rank on the drawn drivers and write the drawn rows."""
    target = drivers.delay_target() * 1e12
    rows = sweep.read_rows(args.rows)
    if not rows:
        raise sweep.SweepError(f"{args.rows} holds no sweep point; run swidri sweep first")
    pairs = sorted({row["pair"] for row in rows.values()})
    # points drawn by an earlier run are read back, not drawn again
    drawn, chosen = sweep.read_rows(args.drawn), {}
    for pair in pairs:
        if pair == "kit":
            # the kit baseline is a netlist of kit cells and is never drawn
            meeting = sweep.rank([row for row in rows.values() if row["pair"] == "kit"], target)["pairs"]
            chosen["kit"] = meeting.get("kit")
            continue
        _, chosen[pair] = sweep.boundary(rows, pair, target, drawn)
    out = Path(args.drawn)
    out.unlink(missing_ok=True)
    for row in drawn.values():
        sweep.write_row(out, row, "# Generated by swidri rank: sweep points drawn, extracted and run on the delay bench")
    ranked = sweep.rank([row for row in chosen.values() if row], target)
    print(f"{'pair':<8}{'ranking point':<34}{'area um2':>10}{'max ps':>9}")
    for pair in pairs:
        row = chosen.get(pair)
        print(f"{pair:<8}{(row['name'] if row else 'none meets ' + format(target, 'g') + ' ps'):<34}"
              + (f"{row['area_um2']:>10.2f}{row['max_ps']:>9.1f}" if row else ""))
    winner = ranked["winner"]
    print(f"least area within {target:g} ps: {winner['name'] if winner else 'none'}"
          + (f" ({winner['pair']}, {winner['area_um2']:.2f} um2)" if winner else ""))
    if ranked["tied_with_winner"]:
        print(f"tied in area with it: {', '.join(ranked['tied_with_winner'])}")
    return 0


def study_plot(args):
    rows = sweep.read_rows(args.rows)
    if not rows:
        raise sweep.SweepError(f"{args.rows} holds no sweep point")
    path = sweep.plot(rows, sweep.read_rows(args.drawn), args.out, drivers.delay_target() * 1e12)
    print(f"wrote {path}")
    return 0


def sweep_check(args):
    rows = sweep.read_rows(args.rows)
    passed, lines = sweep.check(rows, args.names or None)
    print("\n".join(lines))
    return 0 if passed else 1


def driver_delay(args):
    names = args.names or ([] if args.pair else list(drivers.read_drivers()))
    chosen = described_drivers(names, args)
    rows = study.run_drivers(chosen, corner_name=args.corner, parallel=args.jobs, load=args.load)
    print(study.table(rows))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="swidri")
    commands = parser.add_subparsers(dest="command", required=True)
    layout = commands.add_parser("layout", help="draw a cell into GDS")
    layout.add_argument("cell")
    layout.add_argument("--out", required=True)
    lef = commands.add_parser("lef", help="write a cell's LEF from its GDS")
    lef.add_argument("cell")
    lef.add_argument("--gds", required=True)
    lef.add_argument("--out", required=True)
    verilog = commands.add_parser("verilog", help="write a cell's Verilog model")
    verilog.add_argument("cell")
    verilog.add_argument("--out", required=True)
    verilog.add_argument("--liberty", help="Liberty whose tables give the specify delays")

    lib = commands.add_parser("lib", help="characterise the cells into one Liberty per corner")
    lib.add_argument("cells", nargs="*", help="default: every cell of benches/liberty/grid.yaml")
    lib.add_argument("--corner", action="append", required=True, help="a locked corner, such as tt or ss")
    lib.add_argument("--out", required=True, help="folder that gets CORNER/swidri_CORNER.lib")
    lib.add_argument("--jobs", type=whole, help="workers (default: one per core)")
    lib.add_argument("--between", action="store_true",
                     help="simulate the centre of every grid cell against the tables already written")

    check_parser = commands.add_parser(
        "liberty-check", help="measure the three-state outputs' off-state capacitance and disable arcs again")
    check_parser.add_argument("cells", nargs="*", help="default: every cell of benches/liberty/grid.yaml")
    check_parser.add_argument("--corner", action="append", required=True, help="a locked corner, such as tt or ss")
    check_parser.add_argument("--out", required=True, help="folder that holds CORNER/swidri_CORNER.lib")
    check_parser.add_argument("--jobs", type=whole, help="workers (default: one per core)")

    block_parser = commands.add_parser(
        "block-check", help="the routed block's worst path through our cells, OpenSTA against ngspice")
    block_parser.add_argument("--liberty", action="append", required=True, help="a tt Liberty the block was timed with")
    block_parser.add_argument("--block", default=str(block.BLOCK), help="folder of the final netlist, SPEF and SDC")
    block_parser.add_argument("--jobs", type=whole, help="workers (default: one per core)")

    compare_parser = commands.add_parser("compare", help="our cells beside the kit's at one slew and load")
    compare_parser.add_argument("pairs", nargs="+", metavar="OURS=KIT:PIN")
    compare_parser.add_argument("--ours", required=True, help="our Liberty")
    compare_parser.add_argument("--kit", required=True, help="the kit's Liberty of the same corner")
    compare_parser.add_argument("--slew", type=float, required=True, help="input slew in ns")
    compare_parser.add_argument("--load", type=float, required=True, help="external load in pF")

    size_parser = commands.add_parser("size", help="size an inverter chain by the sizing paper's equations")
    source = size_parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--paper", action="store_true", help="the paper's 0.18 um inputs")
    source.add_argument("--load", type=capacitance, help="an IHP SG13G2 chain from swd_inv_1 to this load")
    size_parser.add_argument("--stages", type=whole, help="fix N instead of the next whole number above N_opt")
    size_parser.add_argument("--json", action="store_true")
    size_parser.add_argument("--simulate", action="store_true", help="also run the SG13G2 chain in ngspice")
    size_parser.add_argument("--params", default=str(parameters.DATA), help="data file of SG13G2 parameters")

    params_parser = commands.add_parser("params", help="the SG13G2 parameters of the sizing engine")
    params_parser.add_argument("--json", action="store_true")
    params_parser.add_argument("--file", default=str(parameters.DATA), help="data file to read")
    params_parser.add_argument("--measure", metavar="OUT", help="run the benches and write a new data file")

    efforts_parser = commands.add_parser("efforts", help="g and p of the muxes' and slices' path inputs")
    efforts_parser.add_argument("--file", default=str(efforts.DATA), help="data file to read")
    efforts_parser.add_argument("--measure", metavar="OUT", help="run the decks and write a new data file")
    efforts_parser.add_argument("--params", default=str(parameters.DATA), help="data file of SG13G2 parameters")
    efforts_parser.add_argument("--jobs", type=whole, help="workers (default: one per core)")

    cases_parser = commands.add_parser("sizing-cases", help="the 20 sizing cases, built of extracted cells and simulated")
    cases_parser.add_argument("--cases", default=str(cases.CASES), help="file of sizing cases")
    cases_parser.add_argument("--params", default=str(parameters.DATA), help="data file of SG13G2 parameters")
    cases_parser.add_argument("--efforts", default=str(efforts.DATA), help="data file of cell efforts")
    cases_parser.add_argument("--jobs", type=whole, help="workers (default: one per core)")

    stacks_parser = commands.add_parser("stack-check", help="the pitch deck on the stacks of template/slice.yaml")
    stacks_parser.add_argument("stacks", nargs="*", help="default: every stack of the template")
    stacks_parser.add_argument("--gds", default="build/gds", help="folder of the stacks' GDS")

    driver_parser = commands.add_parser("driver", help="a segmented driver's layout and views, or the engine's driver of a pair")
    driver_parser.add_argument("name", nargs="?", help="a driver of cells/drivers.yaml")
    driver_parser.add_argument("--pair", help="with --slice: a driver not in the file, such as tg_sg")
    driver_parser.add_argument("--taper", action="append", default=[], metavar="STAGE",
                               help="a taper stage such as '3 x swd_inv_2', in order")
    driver_parser.add_argument("--slice", action="append", default=[], metavar="CELL", help="a slice, in order")
    driver_parser.add_argument("--size", type=whole, metavar="K",
                               help="with --pair: the engine's driver of slices of size K into --load")
    driver_parser.add_argument("--load", type=capacitance, default=300e-15)
    driver_parser.add_argument("--fastest", action="store_true",
                               help="with --size: the fastest driver, not the least area within the locked target")
    driver_parser.add_argument("--liberty", default="lib/typ_1p20V_25C/swidri_typ_1p20V_25C.lib",
                               help="tt Liberty that gives the slices' input capacitance to the engine")
    for view in ("gds", "cdl", "verilog", "lef", "record"):
        driver_parser.add_argument(f"--{view}", metavar="OUT")
    driver_parser.add_argument("--layout", metavar="GDS", help="a drawn GDS that --lef reads instead of drawing one")

    sweep_parser = commands.add_parser("sweep", help="the study's sweep of slice counts and sizes, tt into 300 fF")
    sweep_parser.add_argument("--pair", dest="pair_list", action="append", choices=list(drivers.PAIRS),
                              help="a pair to sweep (default: all four and the kit)")
    sweep_parser.add_argument("--out", default=str(sweep.ROWS), help="CSV of finished points, resumed where it stands")
    sweep_parser.add_argument("--jobs", type=whole, help="points side by side (default: one per core)")
    sweep_parser.add_argument("--scheduler", metavar="ADDRESS", help="a Dask distributed scheduler instead of the local pool")

    rank_parser = commands.add_parser("rank", help="draw each pair's boundary and rank on the drawn drivers")
    rank_parser.add_argument("--rows", default=str(sweep.ROWS))
    rank_parser.add_argument("--drawn", default=str(sweep.DRAWN_ROWS))

    check_sweep_parser = commands.add_parser("sweep-check", help="committed sweep points simulated again within 2 %")
    check_sweep_parser.add_argument("names", nargs="*", metavar="NAME", help="default: one point a pair")
    check_sweep_parser.add_argument("--rows", default=str(sweep.ROWS))

    plot_parser = commands.add_parser("study-plot", help="the plot of area against delay of the sweep")
    plot_parser.add_argument("--rows", default=str(sweep.ROWS))
    plot_parser.add_argument("--drawn", default=str(sweep.DRAWN_ROWS))
    plot_parser.add_argument("--out", default=str(sweep.PLOT))

    figures_parser = commands.add_parser("study-figures", help="every figure of the study's drivers at each corner")
    figures_parser.add_argument("names", nargs="*", metavar="NAME", help="default: every driver of cells/drivers.yaml")
    figures_parser.add_argument("--corner", action="append", default=None, help="locked corners (default tt and ss)")
    figures_parser.add_argument("--jobs", type=whole, help="drivers run side by side (default: one per core)")
    figures_parser.add_argument("--out", default="build/study/figures.json")

    bench_parser = commands.add_parser("driver-bench", help="signoff's driver bench: the delay of one driver in ps")
    bench_parser.add_argument("name", help="a driver of cells/drivers.yaml, whose netlist signoff gives")

    delay_parser = commands.add_parser("driver-delay", help="drivers' delays and areas on the study bench")
    delay_parser.add_argument("names", nargs="*", metavar="NAME", help="default: every driver of cells/drivers.yaml")
    delay_parser.add_argument("--pair", help="with --slice: a driver given by its stages, such as tg_sg")
    delay_parser.add_argument("--taper", action="append", default=[], metavar="STAGE",
                              help="a taper stage such as '3 x swd_inv_2', in order")
    delay_parser.add_argument("--slice", action="append", default=[], metavar="CELL", help="a slice, in order")
    delay_parser.add_argument("--corner", default="tt", help="a corner of the locked limits (default tt)")
    delay_parser.add_argument("--load", type=capacitance, default=study.LOAD, help="capacitance on Z (default 300f)")
    delay_parser.add_argument("--jobs", type=whole, help="workers (default: one per core)")
    args = parser.parse_args(argv)

    try:
        if args.command == "layout":
            draw(args.cell, args.out)
        elif args.command == "lef":
            write_lef(args.cell, args.gds, args.out)
        elif args.command == "verilog":
            write_verilog(args.cell, args.out, liberty=args.liberty)
        elif args.command == "lib":
            cells = args.cells or characterised_cells()
            if args.between:
                return between(cells, args)
            for path in characterise(cells, args.corner, args.out, parallel=args.jobs):
                print(f"wrote {shown(path)}")
        elif args.command == "liberty-check":
            if not check_liberty(args.corner, args.out, args.cells or None, parallel=args.jobs):
                print("swidri liberty-check: the Liberty differs from ngspice beyond the tolerance", file=sys.stderr)
                return 1
        elif args.command == "block-check":
            passed = block.check(args.liberty, args.block, parallel=args.jobs)
            status, line = pending.verdict(block.PENDING_KEY, passed)
            if line:
                print(f"block-check: {line}")
            if status:
                print("swidri block-check: OpenSTA and ngspice differ beyond the limit on the block's path"
                      if not passed else "swidri block-check: the pending list is out of date", file=sys.stderr)
            return status
        elif args.command == "compare":
            show_comparison(args)
        elif args.command == "size":
            size(args)
        elif args.command == "params":
            show_params(args)
        elif args.command == "efforts":
            show_efforts(args)
        elif args.command == "stack-check":
            stacks = args.stacks or list(load_template()["stacks"])
            passed, lines = check_stacks(args.gds, stacks)
            print("\n".join(lines))
            return 0 if passed else 1
        elif args.command == "driver":
            return make_driver(args)
        elif args.command == "driver-delay":
            return driver_delay(args)
        elif args.command == "driver-bench":
            return driver_bench(args)
        elif args.command == "sweep":
            return run_sweep(args)
        elif args.command == "rank":
            return run_rank(args)
        elif args.command == "study-plot":
            return study_plot(args)
        elif args.command == "sweep-check":
            return sweep_check(args)
        elif args.command == "study-figures":
            args.pair, args.taper, args.slice = None, [], []
            args.corner = args.corner or ["tt", "ss"]
            return study_figures(args)
        elif args.command == "sizing-cases":
            rows, passed, within = cases.run(args.cases, args.params, args.efforts, parallel=args.jobs)
            print(cases.table(rows, within))
            status, line = pending.verdict(cases.PENDING_KEY, passed)
            if line:
                print(f"sizing-cases: {line}")
            if status:
                print(f"swidri sizing-cases: fewer than {cases.NEEDED} cases within {cases.WITHIN:.0%}" if not passed
                      else "swidri sizing-cases: the pending list is out of date", file=sys.stderr)
            return status
    except (sweep.SweepError, spice.SpiceError, drivers.DriverError, study.DelayError, cases.CaseError, efforts.EffortsError, KitError, LayoutError, LefError, VerilogError, sizing.SizingError, parameters.ParamsError,
            RunError, LibertyError, CheckError, block.BlockError,
            pending.PendingError) as error:
        print(f"swidri {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
