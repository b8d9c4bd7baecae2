#!/usr/bin/env python3
"""Test input maker for C11 (signoff/xor_kit.py): copies one kit cell, flattened, from the
kit's GDS into a new GDS under build/ at test time (never committed), as a top cell of a
given name. Options: --move DX,DY moves it by (DX, DY) um; --add L/D adds one 0.01 um square
on layer L/D, 0.5 um beyond the upper-right corner of the cell's bounding box (it touches no
other shape and leaves the lower-left corner where it was); --dbu X writes it with database
unit X um instead of the kit's.
Usage: $PYTHON_EXE kit_copy.py <kit.gds> <kit-cell> <out.gds> <new-name> [--move DX,DY] [--add L/D] [--dbu X]
"""
import argparse
import klayout.db as db


def main():
    p = argparse.ArgumentParser()
    p.add_argument("kit")
    p.add_argument("cell")
    p.add_argument("out")
    p.add_argument("name")
    p.add_argument("--move")
    p.add_argument("--add")
    p.add_argument("--dbu", type=float)
    a = p.parse_args()
    src = db.Layout()
    src.read(a.kit)
    if not src.has_cell(a.cell):
        raise SystemExit("no cell %s in %s" % (a.cell, a.kit))
    dst = db.Layout()
    dst.dbu = a.dbu if a.dbu else src.dbu
    top = dst.create_cell(a.name)
    top.copy_tree(src.cell(a.cell))
    top.flatten(True)
    if a.move:
        dx, dy = (float(v) for v in a.move.split(","))
        top.transform(db.DTrans(dx, dy))
    if a.add:
        ln, dt = (int(v) for v in a.add.split("/"))
        b = top.dbbox()
        x, y = b.right + 0.5, b.top + 0.5
        top.shapes(dst.layer(ln, dt)).insert(db.DBox(x, y, x + 0.01, y + 0.01))
    dst.write(a.out)


if __name__ == "__main__":
    main()
