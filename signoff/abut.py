# Abutment array of one cell beside kit cells, placed the way a P&R tool places cells
# (check C2 of the DITAP specification, section 10), written with KLayout, not Magic.
#   row  0 (orientation N):      kit | cell | cell mirrored (FN) | kit
#   row +1 (FS, shares VDD):      kit | cell | kit | cell
#   row -1 (FS, shares VSS):      kit | cell | cell (FN) | kit
#   a column of the cell stacked in rows -1, 0, +1 at the right end (cell on cell).
# The kit cells are read from the kit's sg13g2_stdcell GDS at run time; the array GDS is a
# build product and is never committed.
# Usage: $PYTHON_EXE abut.py <kit dir> <cell gds> <cell> <out gds>
import sys

import klayout.db as db

NEIGHBOURS = [
    ("sg13g2_dfrbp_1", "sg13g2_inv_1"),
    ("sg13g2_nand2_1", "sg13g2_buf_1"),
    ("sg13g2_xor2_1", "sg13g2_a21oi_1"),
]


def die(msg):
    sys.stderr.write("abut: ERROR: %s\n" % msg)
    sys.exit(1)


def main():
    if len(sys.argv) != 5:
        die("usage: abut.py <kit dir> <cell gds> <cell> <out gds>")
    kit, cgds, name, out = sys.argv[1:5]
    ly = db.Layout()
    ly.read(kit + "/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
    dbu = ly.dbu
    # Keep only the kit cells that are used (and their children).
    used = set(n for pair in NEIGHBOURS for n in pair)
    for n in used:
        if ly.cell(n) is None:
            die("kit cell %s missing" % n)
    other = db.Layout()
    other.read(cgds)
    src = other.cell(name)
    if src is None:
        die("no cell %s in %s" % (name, cgds))
    if abs(other.dbu - dbu) > 1e-12:
        die("database units differ")
    if ly.cell(name) is not None:
        die("cell name %s clashes with a kit cell" % name)
    dut = ly.create_cell(name)
    dut.copy_tree(src)
    top = ly.create_cell("abut_" + name)
    prb = ly.layer(189, 4)

    def width(c):
        b = db.Region(c.begin_shapes_rec(prb)).bbox()
        if b.empty():
            die("cell %s has no prBoundary" % c.name)
        return b.width()

    H = int(round(3.78 / dbu))

    def put(c, x, row, mirror_x=False):
        """Place cell c with its boundary lower-left at x in row `row` (P&R orientations)."""
        w = width(c)
        flip_row = row % 2 != 0  # rows -1 and +1 are FS
        y0 = row * H
        if not flip_row and not mirror_x:
            t = db.Trans(db.Trans.R0, x, y0)
        elif not flip_row and mirror_x:
            t = db.Trans(db.Trans.M90, x + w, y0)
        elif flip_row and not mirror_x:
            t = db.Trans(db.Trans.M0, x, y0 + H)
        else:
            t = db.Trans(db.Trans.R180, x + w, y0 + H)
        top.insert(db.CellInstArray(c.cell_index(), t))
        return x + w

    xend = 0
    for row, (left, right) in zip((0, 1, -1), NEIGHBOURS):
        x = put(ly.cell(left), 0, row)
        x = put(dut, x, row)
        if row == 1:
            x = put(ly.cell(right), x, row)
            x = put(dut, x, row)
            x = put(ly.cell(left), x, row)
        else:
            x = put(dut, x, row, mirror_x=True)
            x = put(ly.cell(right), x, row)
        xend = max(xend, x)
    # the cell stacked on itself, ten sites right of the rows
    xs = xend + int(round(10 * 0.48 / dbu))
    for row in (-1, 0, 1):
        put(dut, xs, row)
    # Drop kit cells that are not used.
    keep = set([top.cell_index()])
    for ci in top.each_child_cell():
        keep.add(ci)
        keep |= set(ly.cell(ci).called_cells())
    for c in list(ly.each_cell()):
        if c.cell_index() not in keep and c.cell_index() != top.cell_index():
            if ly.is_valid_cell_index(c.cell_index()) and c.cell_index() not in keep:
                ly.delete_cell(c.cell_index())
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    ly.write(out, opt)


if __name__ == "__main__":
    main()
