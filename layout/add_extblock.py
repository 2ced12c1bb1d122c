"""Add EXTBlock (111/0) over every rppd body in a GDS written by Magic.

Magic's IHP generator draws rppd with SalBlock (28/0) over the body but
without EXTBlock; the kit's KLayout deck expects it there.  In each cell, the
SalBlock shapes that touch PolyRes (128/0) are copied to EXTBlock.

    $PYTHON_EXE layout/add_extblock.py build/gds/ofcc.gds [--expect N]

Rewrites the file in place and prints the number of bodies covered.  Exit 1
if the file can't be read, a PolyRes shape has no SalBlock over it, or
--expect N is given and the count differs.
"""
import sys

import klayout.db as db

SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main(argv):
    args = list(argv[1:])
    expect = None
    if "--expect" in args:
        i = args.index("--expect")
        expect = int(args[i + 1])
        del args[i:i + 2]
    if len(args) != 1:
        print("usage: add_extblock.py GDS [--expect N]", file=sys.stderr)
        return 1
    path = args[0]
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        print(f"add_extblock: cannot read {path}: {err}", file=sys.stderr)
        return 1
    if layout.top_cell() is None:
        print(f"add_extblock: {path} has no top cell", file=sys.stderr)
        return 1
    sal = layout.layer(*SALBLOCK)
    res = layout.layer(*POLYRES)
    ext = layout.layer(*EXTBLOCK)
    for cell in layout.each_cell():
        polyres = db.Region(cell.shapes(res))
        if polyres.is_empty():
            continue
        salblock = db.Region(cell.shapes(sal))
        uncovered = polyres - salblock
        if not uncovered.is_empty():
            print(f"add_extblock: cell {cell.name}: PolyRes without SalBlock", file=sys.stderr)
            return 1
        block = salblock.interacting(polyres)
        cell.shapes(ext).clear()
        cell.shapes(ext).insert(block)
    # placed bodies: count SalBlock-over-PolyRes in the flattened view
    flat_res = db.Region(layout.top_cell().begin_shapes_rec(res)).merged()
    bodies = flat_res.count()
    layout.write(path)
    print(f"add_extblock: {bodies} rppd bodies covered with EXTBlock 111/0 in {path}")
    if expect is not None and bodies != expect:
        print(f"add_extblock: expected {expect} rppd bodies, found {bodies}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
