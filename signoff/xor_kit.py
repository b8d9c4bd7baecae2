#!/usr/bin/env python3
"""C11 (the DITAP specification, §10 C11): KLayout XOR of Activ (1/0), GatPoly (5/0) and
Metal1 (8/0) of one cell against every cell of the kit's sg13g2_stdcell GDS.

A kit cell is equal to ours when all three layers XOR empty, compared three ways: both at
the origin as drawn; both moved so that the lower-left of the cell's bounding box (all
layers) is at the origin; both moved so that the lower-left of the bounding box of the three
compared layers is at the origin. Verdict: 'C11 PASS' when no kit cell is equal in any of
the three ways; 'C11 FAIL: ...' when one is, or when a GDS is missing, unreadable, has no
such cell, or has nothing on the three layers. Exit 0 on PASS, 1 on FAIL.

Run with $PYTHON_EXE (it has the klayout module):
    $PYTHON_EXE signoff/xor_kit.py <cell.gds> <top-cell> [<kit.gds>]
"""
import os
import sys

LAYERS = [("Activ", 1, 0), ("GatPoly", 5, 0), ("Metal1", 8, 0)]


def fail(msg):
    print("C11 FAIL: " + msg)
    sys.exit(1)


def load(path):
    import klayout.db as db
    if not os.path.isfile(path):
        raise RuntimeError("GDS '%s' not found" % path)
    ly = db.Layout()
    ly.read(path)
    return ly


def regions(ly, cell, to_dbu):
    """Flat, merged regions of the three layers, in units of to_dbu."""
    import klayout.db as db
    mag = ly.dbu / to_dbu
    out = []
    for _, ln, dt in LAYERS:
        li = ly.find_layer(ln, dt)
        r = db.Region()
        if li is not None:
            r = db.Region(cell.begin_shapes_rec(li))
            if abs(mag - 1.0) > 1e-12:
                r = r.transformed(db.ICplxTrans(mag))
        r.merge()
        out.append(r)
    return out


def cell_bbox(ly, cell, to_dbu):
    import klayout.db as db
    return cell.bbox().transformed(db.ICplxTrans(ly.dbu / to_dbu))


def layers_bbox(regs):
    import klayout.db as db
    b = db.Box()
    for r in regs:
        b = b + r.bbox()
    return b


def moved(regs, box):
    import klayout.db as db
    if box.empty():
        return regs
    t = db.Trans(-box.left, -box.bottom)
    return [r.transformed(t) for r in regs]


def equal(a, b):
    return all((x ^ y).is_empty() for x, y in zip(a, b))


def main(argv):
    if len(argv) not in (3, 4):
        fail("usage: xor_kit.py <cell.gds> <top-cell> [<kit.gds>]")
    gds, top = argv[1], argv[2]
    if len(argv) == 4:
        kit = argv[3]
    else:
        root = os.environ.get("PDK_ROOT", "")
        if not root:
            fail("PDK_ROOT is not set")
        kit = os.path.join(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
    try:
        import klayout.db  # noqa: F401
    except ImportError as e:
        fail("klayout module not found (%s): run with $PYTHON_EXE" % e)
    try:
        ours = load(gds)
    except Exception as e:  # a missing or unreadable GDS is a failure
        fail("cell GDS not read: %s" % str(e).splitlines()[0] if str(e) else "cell GDS not read")
    try:
        kly = load(kit)
    except Exception as e:
        fail("kit GDS not read: %s" % str(e).splitlines()[0] if str(e) else "kit GDS not read")
    if not ours.has_cell(top):
        fail("no cell '%s' in %s" % (top, gds))
    ocell = ours.cell(top)
    dbu = kly.dbu
    oregs = regions(ours, ocell, dbu)
    if all(r.is_empty() for r in oregs):
        fail("cell '%s' has no shape on %s" % (top, ", ".join("%s %d/%d" % l for l in LAYERS)))
    o_cb = moved(oregs, cell_bbox(ours, ocell, dbu))
    o_lb = moved(oregs, layers_bbox(oregs))
    kcells = list(kly.each_cell())
    if not kcells:
        fail("kit GDS %s holds no cell" % kit)
    hits = []
    for kc in kcells:
        kregs = regions(kly, kc, dbu)
        ways = []
        if equal(oregs, kregs):
            ways.append("at the origin")
        if equal(o_cb, moved(kregs, cell_bbox(kly, kc, dbu))):
            ways.append("cell boxes aligned")
        if equal(o_lb, moved(kregs, layers_bbox(kregs))):
            ways.append("layer boxes aligned")
        if ways:
            hits.append((kc.name, ways))
    print("C11 %s: %d kit cells compared on %s, at the origin, with cell bounding boxes aligned "
          "and with the compared layers' bounding boxes aligned"
          % (top, len(kcells), ", ".join("%s %d/%d" % l for l in LAYERS)))
    for name, ways in hits:
        print("C11 %s: equal to kit cell %s (%s)" % (top, name, ", ".join(ways)))
    if hits:
        fail("%s equal to kit cell%s %s" % (top, "s" if len(hits) > 1 else "",
                                            " ".join(n for n, _ in hits)))
    print("C11 PASS: %s equal to no kit cell" % top)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
