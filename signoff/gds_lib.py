# The library GDS: every cell's GDS (build/<cell>/<cell>.gds, with the template's pSD band)
# merged into one file, one top-level cell per DITAP cell and no other cell (KLayout Python).
#   gds_lib.py <out.gds> <cell.gds>...
# The cell of each file is named by the file (<cell>.gds holds the top cell <cell>). A file
# that cannot be read, that holds another top cell or more than one, a cell with subcells,
# a database unit other than the first file's, or a cell named twice: error, nothing written.
# Written without time stamps, so the same cells give the same bytes.
import os
import sys

import klayout.db as db


def die(m):
    print("gds_lib: ERROR: %s" % m, file=sys.stderr)
    sys.exit(1)


def main(out, files):
    lib = db.Layout()
    dbu = None
    for f in files:
        name = os.path.basename(f)
        if not name.endswith(".gds"):
            die("%s: not a .gds file" % f)
        name = name[:-4]
        src = db.Layout()
        try:
            src.read(f)
        except RuntimeError as e:
            die("%s: %s" % (f, e))
        tops = [c.name for c in src.top_cells()]
        if tops != [name]:
            die("%s: top cell(s) %s, expected one cell %s" % (f, " ".join(tops) or "none", name))
        c = src.cell(name)
        if c.child_cells() != 0:
            die("%s: cell %s has %d subcell(s), expected a flat cell" % (f, name, c.child_cells()))
        if dbu is None:
            dbu = src.dbu
            lib.dbu = dbu
        elif abs(src.dbu - dbu) > 1e-12:
            die("%s: database unit %g, the first file's is %g" % (f, src.dbu, dbu))
        if lib.has_cell(name):
            die("cell %s given twice" % name)
        lib.create_cell(name).copy_tree(c)
    if dbu is None:
        die("no cell GDS given")
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    lib.write(out, opt)
    print("gds_lib: %s: %d cells: %s" % (out, len(files), " ".join(c.name for c in lib.top_cells())))


if __name__ == "__main__":
    if len(sys.argv) < 3:
        die("usage: gds_lib.py <out.gds> <cell.gds>...")
    main(sys.argv[1], sys.argv[2:])
