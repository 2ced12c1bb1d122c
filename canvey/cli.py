"""The `canvey` command: canvey tables, size, predict and predict-check [options]."""

from __future__ import annotations

import argparse
import shlex
import sys
from pathlib import Path

from . import tables


def _floats(text: str) -> tuple[float, ...]:
    try:
        return tuple(float(x) for x in text.split(",") if x.strip())
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text}") from None


def _names(text: str) -> tuple[str, ...]:
    return tuple(x.strip() for x in text.split(",") if x.strip())


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="canvey", description="gm/ID sizing of the OFCC cell ofcc on IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)
    cmd = commands.add_parser("tables", help="build the gm/ID tables (architecture, section 3)")
    cmd.add_argument("-j", "--jobs", type=int, default=None, help="ngspice runs at once (default: one a core)")
    cmd.add_argument("--out", type=Path, default=tables.OUT, help="folder of the tables (default build/tables)")
    cmd.add_argument("--types", type=_names, default=tables.TYPES)
    cmd.add_argument("--corners", type=_names, default=tables.CORNERS)
    cmd.add_argument("--temps", type=_floats, default=tables.TEMPS, help="C, comma-separated")
    cmd.add_argument("--lengths", type=_floats, default=tables.LENGTHS_UM, help="L in um, comma-separated")
    cmd.add_argument("--vsb", type=_floats, default=tables.VSB, help="V, comma-separated")
    cmd.add_argument("--deck", type=Path, default=tables.DECK, help="the sweep deck (default benches/sweep.sp)")
    cmd.add_argument("--kit", default=tables.KIT)
    cmd.add_argument("--plot", type=Path, default=None, metavar="DIR",
                     help="write the gm/ID charts of the tables in --out to DIR; builds nothing")
    check = commands.add_parser("predict-check",
                                help="canvey.predict against ngspice on the schematic netlist (architecture, section 3)")
    check.add_argument("-j", "--jobs", type=int, default=3, help="ngspice runs at once (default and most: 3)")
    check.add_argument("--corners", type=_names, default=("tt", "ff", "ss"))
    check.add_argument("--netlist", type=Path, default=None, help="default build/netlist/ofcc.spice")
    check.add_argument("--out", type=Path, default=None, help="folder of the runs (default build/predict-check)")
    size = commands.add_parser("size", help="design/targets.toml and the tables to design/ofcc.param")
    size.add_argument("--targets", type=Path, default=None, help="default design/targets.toml")
    size.add_argument("--out", type=Path, default=None, help="default design/ofcc.param")
    size.add_argument("--tables", type=Path, default=tables.OUT, help="folder of the tables (default build/tables)")
    size.add_argument("--bias", action="store_true",
                      help="size the bias too: the rppd's length for the unit current, and predict Iref, its move "
                           "over the supply and the start-up current at every corner and temperature")
    size.add_argument("--ia", action="store_true",
                      help="size the amplifier's resistors too: R1 from its mismatch share, R2 from the budget of "
                           "the R2-proportional terms, R3 and RF3")
    pred = commands.add_parser("predict", help="the predictions of cell ofcc from design/ofcc.param and the tables")
    pred.add_argument("--corner", default="tt", help="tt, ff_rlo, ff_rhi, ss_rlo, ss_rhi (default tt)")
    pred.add_argument("--temp", type=float, default=27.0)
    pred.add_argument("--vdd", type=float, default=None, help="V (default 1.2, with --ia 1.08)")
    pred.add_argument("--all", action="store_true",
                      help="the figures and idd by branch at all 45 points; with --ia, the amplifier's terms at "
                           "each corner and temperature")
    pred.add_argument("--ia", action="store_true",
                      help="the terms of the instrumentation amplifier's common-mode error, its CMRR nominal and "
                           "at 3 sigma, and the fault half_w_input")
    pred.add_argument("--tables", type=Path, default=tables.OUT, help="folder of the tables (default build/tables)")
    runs = commands.add_parser("ia-runs", help="the ia bench's mismatch samples of a sign-off run: each "
                                               "sample's terms, the worst and its cause")
    runs.add_argument("--runs", type=Path, default=None, help="default build/signoff/ofcc/spec/ia")
    runs.add_argument("--plot", type=Path, default=None, metavar="PNG", help="write the CMRR histogram")
    runs.add_argument("--title", default="ia bench, 40 samples, tt, 1.08 V", help="the histogram's title")
    args = parser.parse_args(argv)
    if args.command == "ia-runs":
        return _ia_runs(args)
    if args.command == "predict-check":
        return _predict_check(args)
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
        ia_runs.report(runs)
        if args.plot is not None:
            ia_runs.plot(runs, args.plot, args.title)
            print(f"ia-runs: wrote {args.plot}")
        return 0
    except ia_runs.RunsError as error:
        print(f"canvey ia-runs: {error}", file=sys.stderr)
        return 1


def _predict_check(args) -> int:
    from . import predict_check  # imported here: it imports canvey.predict when it runs

    options = {"corners": args.corners, "jobs": args.jobs}
    if args.netlist is not None:
        options["netlist"] = args.netlist
    if args.out is not None:
        options["out"] = args.out
    try:
        return predict_check.check(**options)
    except predict_check.PredictCheckError as error:
        print(f"canvey predict-check: {error}", file=sys.stderr)
        return 1


def _size(args, command) -> int:
    from . import sizing

    options = {"folder": args.tables, "command": command, "bias": args.bias, "amplifier": args.ia}
    if args.targets is not None:
        options["targets"] = args.targets
    if args.out is not None:
        options["out"] = args.out
    try:
        sizing.run(**options)
        return 0
    except (sizing.SizingError, tables.TableError) as error:
        print(f"canvey size: {error}", file=sys.stderr)
        return 1
    except Exception as error:  # a prediction or parameter error: named, and nothing written
        print(f"canvey size: {type(error).__name__}: {error}", file=sys.stderr)
        return 1


def _predict(args) -> int:
    from . import ia, params, predict

    try:
        if args.ia and args.all:
            ia.report_all(args.vdd or ia.VDD, args.tables)
        elif args.ia:
            ia.report(args.corner, args.temp, args.vdd or ia.VDD, args.tables)
        elif args.all:
            predict.report_all(args.tables)
        else:
            predict.report(args.corner, args.temp, args.vdd or 1.2, args.tables)
        return 0
    except (predict.PredictError, tables.TableError, ia.IaError, params.ParamError) as error:
        print(f"canvey predict: {error}", file=sys.stderr)
        return 1
