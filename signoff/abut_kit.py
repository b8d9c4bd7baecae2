# Abutment array of one cell in the kit's own arrangement (check C2 of the DITAP
# specification, section 10; section 3: a cell abuts kit cells on both sides and flipped in
# the row above), written in KLayout Python.
#
# What it reproduces: the arrangement of the kit's standard-cell abutment script
# (ihp-sg13g2 libs.qa/stdcells/check_abutment.py), for one cell under test. For every kit
# cell of sg13g2_stdcell whose height from its prBoundary (189/4) is 3.78 um (within
# 0.001 um, as the kit script filters), taken in the kit GDS's own cell order, with H =
# 3.78 um, y = 0, 1, 2 ... counting the placed kit cells, w_cell and w_kit the prBoundary
# widths:
#   row 2y:    kit cell at (-w_kit, 2yH); the cell at (0, 2yH); kit cell at (w_cell, 2yH)
#   row 2y+1:  kit cell rotated 180 deg at (0, (2y+2)H); the cell mirrored about the x axis
#              at (0, (2y+2)H); kit cell rotated 180 deg at (w_cell + w_kit, (2y+2)H)
# Row 2y+1 shares the VDD rail of row 2y and its VSS rail with row 2y+2 of the next kit
# cell, so the cell also stacks on itself in one column, and kit cells of different widths
# meet above and below one another left and right of it. As the kit script pairs every
# cell with itself too, one more row pair, after the kit cells, has the cell as its own
# neighbour on both sides.
# What it does not reproduce: the kit script's loop over every cell of a library as cell
# under test (here one DITAP cell; DITAP cells are not paired with one another), its 150 um
# columns of test areas and its output file in the kit's drc/special folder; it reads the
# GDS with KLayout Python (the kit script uses a Python GDS package that the project does
# not install). The kit script takes a width and height as the upper right corner of the
# first prBoundary shape; this takes the box of all prBoundary shapes and skips a kit cell
# whose box does not start at the origin (in this kit every box does). The kit script
# stops on a cell without prBoundary; this skips it and names it. The kit script pairs a
# cell with itself where it comes in the library order; here that row pair comes last.
# It writes the array; the kit DRC of it (signoff/drc.sh) is the check.
#
# Fails with a line "ABUTKIT FAIL ..." and a non-zero exit when the kit GDS is missing or
# unreadable, no kit cell is placed, the cell's GDS or top cell is missing, the cell has no
# prBoundary (189/4, the box that also gives the LEF SIZE), its prBoundary does not start at
# the origin or is not 3.78 um high, or its width is not a whole number of 0.48 um sites.
# The kit cells are read at run time; the array GDS is a build product, never committed.
# Usage: $PYTHON_EXE abut_kit.py <kit dir> <cell gds> <cell> <out gds>
import os
import sys

import klayout.db as db

ROW_H = 3.78     # um, the kit script's UNIT_Y
SITE_W = 0.48    # um, the kit script's UNIT_X (the kit LEF's CoreSite width)
H_TOL = 1e-3     # um, the kit script's height tolerance
KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def die(msg):
    print("ABUTKIT FAIL %s" % msg)
    sys.stdout.flush()
    sys.exit(1)


def boundary(layout, cell):
    """Box of the prBoundary (189/4) shapes of cell, or None."""
    li = layout.find_layer(189, 4)
    if li is None:
        return None
    r = db.Region(cell.begin_shapes_rec(li))
    if r.is_empty():
        return None
    return r.bbox()


def main():
    if len(sys.argv) != 5:
        die("usage: abut_kit.py <kit dir> <cell gds> <cell> <out gds>")
    kit, cgds, name, out = sys.argv[1:5]
    kgds = os.path.join(kit, KIT_GDS)
    if not os.path.isfile(kgds):
        die("kit GDS missing: %s" % kgds)
    ly = db.Layout()
    try:
        ly.read(kgds)
    except Exception as e:  # KLayout raises RuntimeError on a garbled file
        die("kit GDS unreadable: %s: %s" % (kgds, str(e).splitlines()[0] if str(e) else e))
    dbu = ly.dbu
    H = int(round(ROW_H / dbu))
    site = int(round(SITE_W / dbu))
    # the kit cells, in the kit GDS's own order (cell index order: the order read)
    kit_cells = sorted(ly.each_cell(), key=lambda c: c.cell_index())
    if not kit_cells:
        die("kit GDS %s holds no cell" % kgds)

    if not os.path.isfile(cgds):
        die("cell GDS missing: %s" % cgds)
    other = db.Layout()
    try:
        other.read(cgds)
    except Exception as e:
        die("cell GDS unreadable: %s: %s" % (cgds, str(e).splitlines()[0] if str(e) else e))
    src = other.cell(name)
    if src is None:
        die("no cell %s in %s" % (name, cgds))
    if abs(other.dbu - dbu) > 1e-12:
        die("database units differ: cell %g, kit %g" % (other.dbu, dbu))
    b = boundary(other, src)
    if b is None:
        die("cell %s has no prBoundary (189/4): no width to abut by" % name)
    if b.left != 0 or b.bottom != 0:
        die("cell %s prBoundary does not start at the origin: %s um"
            % (name, b.to_dtype(dbu)))
    if b.height() != H:
        die("cell %s prBoundary is %.3f um high, not %.2f um" % (name, b.height() * dbu, ROW_H))
    w_cell = b.width()
    if w_cell <= 0 or w_cell % site != 0:
        die("cell %s width %.3f um is not a whole number of %.2f um sites"
            % (name, w_cell * dbu, SITE_W))
    if ly.cell(name) is not None:
        die("cell name %s clashes with a kit cell" % name)
    dut = ly.create_cell(name)
    dut.copy_tree(src)
    top_name = "abutkit_" + name
    if ly.cell(top_name) is not None:
        die("top cell name %s clashes with a kit cell" % top_name)
    top = ly.create_cell(top_name)

    def pair(y, nxt, w_nxt):
        """One row pair of the kit script: rows 2y and 2y+1, nxt on both sides of the cell."""
        y0 = 2 * y * H
        y2 = (2 * y + 2) * H
        for ci, t in (
            (nxt, db.Trans(db.Trans.R0, -w_nxt, y0)),
            (dut, db.Trans(db.Trans.R0, 0, y0)),
            (nxt, db.Trans(db.Trans.R0, w_cell, y0)),
            (nxt, db.Trans(db.Trans.R180, 0, y2)),
            (dut, db.Trans(db.Trans.M0, 0, y2)),
            (nxt, db.Trans(db.Trans.R180, w_cell + w_nxt, y2)),
        ):
            top.insert(db.CellInstArray(ci.cell_index(), t))

    placed, skipped = [], []
    y = 0
    for c in kit_cells:
        kb = boundary(ly, c)
        if kb is None:
            skipped.append((c.name, "no prBoundary (189/4)"))
            continue
        if kb.left != 0 or kb.bottom != 0:
            skipped.append((c.name, "prBoundary does not start at the origin (%s um)"
                            % kb.to_dtype(dbu)))
            continue
        h = kb.height() * dbu
        if abs(h - ROW_H) > H_TOL:
            skipped.append((c.name, "%.3f um high, not %.2f um" % (h, ROW_H)))
            continue
        pair(y, c, kb.width())
        placed.append(c.name)
        y += 1
    for n, why in skipped:
        print("abut_kit: skipped %s: %s" % (n, why))
    print("abut_kit: placed %d kit cells of %d in %s; skipped %d%s"
          % (len(placed), len(kit_cells), kgds, len(skipped),
             " (listed above)" if skipped else ""))
    if not placed:
        die("no kit cell placed: no cell of %s is %.2f um high with a prBoundary"
            % (kgds, ROW_H))
    # the cell as its own neighbour, as the kit script pairs each cell with itself
    pair(y, dut, w_cell)
    print("abut_kit: plus one row pair with %s as its own neighbour; %d row pairs, top cell %s"
          % (name, y + 1, top_name))
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    tmp = out + ".tmp"
    try:
        ly.write(tmp, opt)
        os.replace(tmp, out)
    except Exception as e:
        die("cannot write %s: %s" % (out, e))
    print("abut_kit: wrote %s" % out)


if __name__ == "__main__":
    main()
