from __future__ import annotations

import argparse
import shlex
import sys
import tomllib
from pathlib import Path

from . import tables

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "ofcc.limits.toml"


class SpecificationError(Exception):
    """The specification's corners, supplies or temperatures cannot be read."""


def _floats(text: str) -> tuple[float, ...]:
    try:
        return tuple(float(x) for x in text.split(",") if x.strip())
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text}") from None


def _names(text: str) -> tuple[str, ...]:
    return tuple(x.strip() for x in text.split(",") if x.strip())


def specification(path: Path = LIMITS) -> dict:
    """The corners by name and every supply and temperature that the corners and rows name."""
    try:
        raw = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SpecificationError(f"the specification {path} cannot be read: {error}") from None
    corners = raw.get("corner", [])
    rows = raw.get("spec", [])
    if not isinstance(corners, list) or not isinstance(rows, list):
        raise SpecificationError(f"{path}: [[corner]] and [[spec]] must be arrays of tables")
    points = {"vdd": set(), "temp": set()}

    def take(key, value, where):
        for number in value if isinstance(value, list) else [value]:
            if isinstance(number, bool) or not isinstance(number, (int, float)):
                raise SpecificationError(f"{path}: {where} {key} = {number!r} is not a number")
            points[key].add(float(number))

    names = []
    for corner in corners:
        if not isinstance(corner, dict) or not isinstance(corner.get("name"), str):
            raise SpecificationError(f"{path}: a [[corner]] without a name")
        names.append(corner["name"])
        for key in points:
            if key in corner:
                take(key, corner[key], f"corner {corner['name']}")
    for row in rows:
        at = row.get("at", {}) if isinstance(row, dict) else None
        if not isinstance(at, dict):
            raise SpecificationError(f"{path}: a [[spec]] row whose 'at' is not a table")
        for key in points:
            if key in at:
                take(key, at[key], f"row {row.get('name')}")
    for what, found in (("corner", names), ("supply", points["vdd"]), ("temperature", points["temp"])):
        if not found:
            raise SpecificationError(f"{path} names no {what}")
    return {"corners": tuple(names), "vdd": tuple(sorted(points["vdd"])), "temp": tuple(sorted(points["temp"]))}


def refusals(corner: str, temp: float, vdd: float | None, spec: dict) -> list[str]:
    """Every option of `canvey predict` outside the specification, each with its allowed values.
    A supply anywhere in the specification's range is taken; a temperature must also be one
    of the tables' own, since the predictions do not interpolate in temperature."""
    where = LIMITS.relative_to(LIMITS.parent.parent)
    found = []
    if corner not in spec["corners"]:
        found.append(f"--corner {corner} is not a corner of the specification; its corners are "
                     f"{', '.join(spec['corners'])} ({where})")
    low, high = spec["temp"][0], spec["temp"][-1]
    if not low <= temp <= high:
        found.append(f"--temp {temp:.10g} C is outside the specification's temperatures, {low:g} to {high:g} C "
                     f"({where})")
    elif temp not in tables.TEMPS:
        found.append(f"--temp {temp:.10g} C has no table: the tables hold "
                     f"{', '.join(f'{t:g}' for t in tables.TEMPS)} C, and the predictions do not interpolate "
                     f"in temperature")
    low, high = spec["vdd"][0], spec["vdd"][-1]
    if vdd is not None and not low <= vdd <= high:
        found.append(f"--vdd {vdd:.10g} V is outside the specification's supplies, {low:g} to {high:g} V "
                     f"(its points {', '.join(f'{v:g}' for v in spec['vdd'])} V, {where})")
    return found


def build_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="canvey", description="gm/ID sizing, predictions and checks of the OFCC cell ofcc on IHP SG13G2. "
                                   "canvey size, predict and predict-check read and check all 18 tables first.")
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")

    def command(name, summary, details):
        return commands.add_parser(name, help=summary, description=f"{summary[0].upper()}{summary[1:]}. {details}")

    build = command("tables", "build the gm/ID tables with ngspice, or draw their charts",
                    "benches/sweep.sp sweeps one sg13_lv_nmos and one sg13_lv_pmos, one ngspice run a type, corner "
                    "and temperature, and each run writes one table to --out. The tables are moved there only "
                    "once every run has passed. With --plot the tables in --out are drawn and nothing is built. "
                    "doc/tables.md (\"gm/ID tables\", section What a table holds) describes a table.")
    build.add_argument("-j", "--jobs", type=int, default=None, help="ngspice runs at once (default: one a core)")
    build.add_argument("--out", type=Path, default=tables.OUT, help="folder of the tables (default build/tables)")
    build.add_argument("--types", type=_names, default=tables.TYPES,
                       help="device types, comma-separated (default nmos,pmos)")
    build.add_argument("--corners", type=_names, default=tables.CORNERS,
                       help="MOS corners of cornerMOSlv.lib, comma-separated (default tt,ff,ss)")
    build.add_argument("--temps", type=_floats, default=tables.TEMPS,
                       help="temperatures in C, comma-separated (default -40,27,125)")
    build.add_argument("--lengths", type=_floats, default=tables.LENGTHS_UM,
                       help="channel lengths L in um, comma-separated (default 0.13,0.25,0.5,1,2,4,5)")
    build.add_argument("--vsb", type=_floats, default=tables.VSB,
                       help="source-to-bulk voltages in V, comma-separated (default 0,0.2,0.4,0.6)")
    build.add_argument("--deck", type=Path, default=tables.DECK, help="the sweep deck (default benches/sweep.sp)")
    build.add_argument("--kit", default=tables.KIT,
                       help="the kit under PDK_ROOT to sweep; only ihp-sg13g2 has these devices (default ihp-sg13g2)")
    build.add_argument("--plot", type=Path, default=None, metavar="DIR",
                       help="write the gm/ID charts (gmid_nmos.png, gmid_pmos.png) of the tables in --out to DIR; "
                            "builds nothing")

    size = command("size", "size the OFCC from design/targets.toml and write design/ofcc.param",
                   "Each W comes from the tables by the gm/ID method. A sizing that leaves a cascode or a tail "
                   "out of saturation at 1.08 V, whose predicted beta, alpha, gamma, Zt0 or idd misses its "
                   "limit at any of the 45 points, or whose idd at tt, 27 C, 1.2 V is over the 65 uA budget, is "
                   "refused, and the file is left as it was.")
    size.add_argument("--targets", type=Path, default=None, help="the designer's targets (default design/targets.toml)")
    size.add_argument("--out", type=Path, default=None,
                      help="the parameter file to write (default design/ofcc.param); what is not sized is carried "
                           "over from it")
    size.add_argument("--tables", type=Path, default=tables.OUT, help="folder of the tables (default build/tables)")
    size.add_argument("--bias", action="store_true",
                      help="size the bias too: the rppd's length for the unit current, then Iref, its move over "
                           "the supply and the start-up current at every corner and temperature, refused past "
                           "2.5 %% and 1 %% of Iref; without it the rppd's length is carried over")
    size.add_argument("--ia", action="store_true",
                      help="size the amplifier's resistors too: R1 from its mismatch share, R2 from the budget of "
                           "the R2-proportional terms, R3 and RF3; without it they are carried over")

    predict = command("predict", "print the predicted operating point and figures of cell ofcc",
                      "The predictions come from design/ofcc.param and the tables: each device's operating "
                      "point, T, beta, alpha, gamma, Zt0, 1 - beta, 1 - alpha and idd by branch. A corner, supply or "
                      "temperature outside the specification (signoff/ofcc.limits.toml) is refused before any "
                      "work. doc/cmrr.md (\"The instrumentation amplifier and its CMRR\", section The equation) "
                      "describes the terms of --ia.")
    predict.add_argument("--corner", default="tt",
                         help="a corner of the specification: tt, ff_rlo, ff_rhi, ss_rlo or ss_rhi (default tt; "
                              "not used with --all)")
    predict.add_argument("--temp", type=float, default=27.0,
                         help="temperature in C, one of the tables' -40, 27 and 125 (default 27; not used with --all)")
    predict.add_argument("--vdd", type=float, default=None,
                         help="supply in V, anywhere in the specification's range, 1.08 to 1.32 (default 1.2, with "
                              "--ia 1.08; not used with --all alone)")
    predict.add_argument("--all", action="store_true",
                         help="the figures and idd by branch at all 45 points of the specification; with --ia, the "
                              "amplifier's terms and CMRR at each corner and temperature at --vdd")
    predict.add_argument("--ia", action="store_true",
                         help="instead, the terms of the instrumentation amplifier's common-mode error, its CMRR "
                              "nominal and at 3 sigma, and the fault half_w_input")
    predict.add_argument("--tables", type=Path, default=tables.OUT, help="folder of the tables (default build/tables)")

    check = command("predict-check", "hold canvey's predictions against ngspice on the schematic netlist",
                    "benches/predict_op.sp, predict_zt.sp and predict_t.sp run at each corner (27 C, 1.2 V, res "
                    "typ), and the predictions are printed beside them, a table a corner. The check fails where "
                    "an ID, a gm, beta, alpha, gamma, Zt0 or T at 1 kHz is more than 20 % off. 1 - beta and 1 - "
                    "alpha are held to 5e-4 absolute, and a miss is listed without failing. doc/sizing.md (\"Sizing "
                    "and predictions\", section Predicted against ngspice) gives the last run's figures.")
    check.add_argument("-j", "--jobs", type=int, default=3, help="ngspice runs at once (default and most: 3)")
    check.add_argument("--corners", type=_names, default=("tt", "ff", "ss"),
                       help="MOS corners, comma-separated (default tt,ff,ss)")
    check.add_argument("--netlist", type=Path, default=None,
                       help="the schematic netlist (default build/netlist/ofcc.spice, from make netlist)")
    check.add_argument("--out", type=Path, default=None,
                       help="folder of the runs, one a corner and deck (default build/predict-check)")

    runs = command("ia-runs", "print the ia bench's mismatch samples of a sign-off run",
                   "Each sample's CMRR, Ad and measured terms, then the worst sample and its largest term; "
                   "each sample's offsets and W-stage currents and gains beside its CMRR, the samples whose W stage "
                   "has left its idle point, and a line of t_rest against ios_ua.")
    runs.add_argument("--runs", type=Path, default=None,
                      help="folder of signoff's sample runs (default build/signoff/ofcc/spec/ia)")
    runs.add_argument("--idle", type=Path, default=None,
                      help="folder of bench ia's nominal run, whose W stages give the idle point (default "
                           "build/ia-idle/spec/ia, from signoff sim ... ia --samples 0 --corner tt --at vdd=1.08)")
    runs.add_argument("--plot", type=Path, default=None, metavar="PNG", help="also draw the CMRR histogram to PNG")
    runs.add_argument("--title", default="ia bench, 40 samples, tt, 1.08 V",
                      help="the histogram's title (default 'ia bench, 40 samples, tt, 1.08 V')")

    nodeset = command("nodeset", "write the bias bench's .nodeset lines from the predicted operating point",
                      "The voltage of every inner net of cell ofcc at a corner, temperature and supply, from "
                      "design/ofcc.param and the tables, with IBM held at 0.6 V as in the bias bench, named as "
                      "--netlist names them (the schematic's subcircuits, or an extraction's flat names, where "
                      "nets the extraction does not name are left out). A corner, supply or temperature outside "
                      "the specification is refused before any work.")
    nodeset.add_argument("--corner", required=True,
                         help="a corner of the specification: tt, ff_rlo, ff_rhi, ss_rlo or ss_rhi")
    nodeset.add_argument("--temp", type=float, required=True, help="temperature in C, one of -40, 27 and 125")
    nodeset.add_argument("--vdd", type=float, required=True, help="supply in V, 1.08 to 1.32")
    nodeset.add_argument("--netlist", type=Path, required=True,
                         help="the cell's netlist that the deck includes (signoff's $SIGNOFF_NETLIST)")
    nodeset.add_argument("--out", type=Path, required=True, help="the file of .nodeset lines to write")
    nodeset.add_argument("--instance", default="xdut", help="the cell's instance in the deck (default xdut)")
    nodeset.add_argument("--tables", type=Path, default=tables.OUT, help="folder of the tables (default build/tables)")

    margins = command("margins", "print each binding row's worst value, where, and its margin",
                      "From the values of a sign-off run (spec/values.csv) and the specification "
                      "(signoff/ofcc.limits.toml): the point of least margin of each binding row, the margin as a "
                      "share of the band (max - min, or the one limit's size). Each row's points are counted against "
                      "the specification's grid (corners times supplies and temperatures, times the samples of a "
                      "mismatch row). Exits 1 where a row is missed, a point measured nothing or a point of the "
                      "grid is absent.")
    margins.add_argument("--values", type=Path, default=None, help="the run's values (default spec/values.csv)")
    margins.add_argument("--limits", type=Path, action="append", default=None,
                         help="a file of [[spec]] rows, given once for each (default signoff/ofcc.limits.toml and "
                              "signoff/ofcc.toml)")
    return parser


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    args = build_parser().parse_args(argv)
    if args.command == "ia-runs":
        return _ia_runs(args)
    if args.command == "predict-check":
        return _predict_check(args)
    if args.command == "margins":
        return _margins(args)
    if args.command == "nodeset":
        return _nodeset(args)
    command = "canvey " + " ".join(shlex.quote(a) for a in argv)
    if args.command == "size":
        return _size(args, command)
    if args.command == "predict":
        return _predict(args)
    try:
        if args.plot is not None:
            for path in tables.plot(args.out, args.plot):
                print(f"tables: wrote {path}")
            return 0
        summary = tables.build(args.out, args.types, args.corners, args.temps, args.jobs, args.lengths,
                               args.vsb, deck=args.deck, kit=args.kit, command=command)
        print(summary)
        return 0
    except tables.TableError as error:
        print(f"canvey tables: {error}", file=sys.stderr)
        return 1


def _ia_runs(args) -> int:
    from . import ia_runs

    try:
        runs = ia_runs.read(args.runs or ia_runs.RUNS)
        idle = ia_runs.read_idle(args.idle or ia_runs.IDLE)
        ia_runs.report(runs, idle=idle)
        if args.plot is not None:
            ia_runs.plot(runs, args.plot, args.title)
            print(f"ia-runs: wrote {args.plot}")
        return 0
    except ia_runs.RunsError as error:
        print(f"canvey ia-runs: {error}", file=sys.stderr)
        return 1


def _predict_check(args) -> int:
    # imported here: predict_check imports canvey.predict when it runs
    from . import predict_check

    options = {"corners": args.corners, "jobs": args.jobs}
    if args.netlist is not None:
        options["netlist"] = args.netlist
    if args.out is not None:
        options["out"] = args.out
    try:
        tables.check_tables(tables.OUT, say=print)
        return predict_check.check(**options)
    except tables.TableError as error:
        print(f"canvey predict-check: {error}", file=sys.stderr)
        return 1
    except predict_check.PredictCheckError as error:
        print(f"canvey predict-check: {error}", file=sys.stderr)
        return 1


def _margins(args) -> int:
    from . import margins

    options = {key: value for key, value in (("values", args.values), ("limits", args.limits)) if value is not None}
    try:
        return margins.report(**options)
    except margins.MarginsError as error:
        print(f"canvey margins: {error}", file=sys.stderr)
        return 1


def _refused(name: str, args) -> bool:
    """Print why a corner, temperature or supply outside the specification is refused."""
    try:
        refused = refusals(args.corner, args.temp, args.vdd, specification())
    except SpecificationError as error:
        refused = [str(error)]
    for line in refused:
        print(f"canvey {name}: {line}", file=sys.stderr)
    return bool(refused)


def _nodeset(args) -> int:
    if _refused("nodeset", args):
        return 1

    from . import nodeset, params, predict

    try:
        tables.check_tables(args.tables, say=print)
        text = nodeset.write(args.corner, args.temp, args.vdd, args.netlist, args.tables, args.instance)
        args.out.write_text(text)
    except (nodeset.NodesetError, predict.PredictError, tables.TableError, params.ParamError, OSError) as error:
        print(f"canvey nodeset: {error}", file=sys.stderr)
        return 1
    print(f"nodeset: wrote {args.out}, {text.count('v(')} nets")
    return 0


def _size(args, command) -> int:
    from . import sizing

    options = {"folder": args.tables, "command": command, "bias": args.bias, "amplifier": args.ia}
    if args.targets is not None:
        options["targets"] = args.targets
    if args.out is not None:
        options["out"] = args.out
    try:
        tables.check_tables(args.tables, say=print)
        sizing.run(**options)
        return 0
    except (sizing.SizingError, tables.TableError) as error:
        print(f"canvey size: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        # a prediction or parameter error: named, and nothing written
        print(f"canvey size: {type(error).__name__}: {error}", file=sys.stderr)
        return 1


def _predict(args) -> int:
    if _refused("predict", args):
        return 1

    from . import cell, ia, params, predict

    try:
        tables.check_tables(args.tables, say=print)
        if args.ia and args.all:
            cell.report_ia_all(args.vdd or ia.VDD, args.tables)
        elif args.ia:
            cell.report_ia(args.corner, args.temp, args.vdd or ia.VDD, args.tables)
        elif args.all:
            cell.report_all(args.tables)
        else:
            cell.report(args.corner, args.temp, args.vdd or 1.2, args.tables)
        return 0
    except (predict.PredictError, tables.TableError, ia.IaError, params.ParamError) as error:
        print(f"canvey predict: {error}", file=sys.stderr)
        return 1
