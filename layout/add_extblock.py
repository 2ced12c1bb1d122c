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
    salblock_layer = layout.layer(*SALBLOCK)
    polyres_layer = layout.layer(*POLYRES)
    extblock_layer = layout.layer(*EXTBLOCK)

    # magic's rppd has SalBlock over its body but no EXTBlock, which the kit's
    # klayout deck expects, so the SalBlock that touches PolyRes is copied
    for cell in layout.each_cell():
        polyres = db.Region(cell.shapes(polyres_layer))
        if polyres.is_empty():
            continue
        salblock = db.Region(cell.shapes(salblock_layer))
        uncovered = polyres - salblock
        if not uncovered.is_empty():
            print(f"add_extblock: cell {cell.name}: PolyRes without SalBlock", file=sys.stderr)
            return 1
        block = salblock.interacting(polyres)
        cell.shapes(extblock_layer).clear()
        cell.shapes(extblock_layer).insert(block)

    # placed bodies
    flat_polyres = db.Region(layout.top_cell().begin_shapes_rec(polyres_layer)).merged()
    bodies = flat_polyres.count()
    layout.write(path)
    print(f"add_extblock: {bodies} rppd bodies covered with EXTBlock 111/0 in {path}")
    if expect is not None and bodies != expect:
        print(f"add_extblock: expected {expect} rppd bodies, found {bodies}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
