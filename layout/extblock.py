# ----------------------------------------------------------------------------
# extblock.py: adds EXTBlock over rppd resistors in Magic's GDS
# ----------------------------------------------------------------------------
#
# $PYTHON_EXE layout/extblock.py [--optional] IN.gds OUT.gds
#
# Magic writes rppd without EXTBlock (111/0), and without it the kit's decks
# see no resistor. Each resistor (its PolyRes body and GatPoly heads) is
# grown by 0.18 um, as the kit's Magic output rule would draw it, in the
# cell that holds it. With --optional a layout with no rppd is written as it
# is; without it, one is an error.

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def main(source, target, optional=False):
    layout = db.Layout()
    layout.read(source)
    poly = layout.find_layer(*POLY)
    polyres = layout.find_layer(*POLYRES)
    if (poly is None or polyres is None) and optional:
        layout.write(target)
        print(f"extblock.py: {source} holds no rppd, written unchanged")
        return
    if poly is None or polyres is None:
        sys.exit(f"extblock.py: {source} holds no rppd (no layer {POLY} or {POLYRES})")
    extblock = layout.layer(*EXTBLOCK)
    grow = int(round(GROW_UM / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        resistor = (db.Region(cell.shapes(poly)) + bodies).merged().interacting(bodies)
        cell.shapes(extblock).insert(resistor.sized(grow))
        count += 1
    if count == 0 and not optional:
        sys.exit(f"extblock.py: no cell of {source} holds an rppd")
    layout.write(target)
    print(f"extblock.py: EXTBlock added in {count} resistor cells")


if __name__ == "__main__":
    args = sys.argv[1:]
    optional = args[:1] == ["--optional"]
    if optional:
        args = args[1:]
    if len(args) != 2:
        sys.exit("usage: extblock.py [--optional] IN.gds OUT.gds")
    main(*args, optional=optional)
