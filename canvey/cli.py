"""The `canvey` command: canvey tables [options]."""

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
    args = parser.parse_args(argv)
    command = "canvey " + " ".join(shlex.quote(a) for a in argv)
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
