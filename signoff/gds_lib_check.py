# The library GDS (build/views/ditap.gds, signoff/gds_lib.py) against the cells' own GDS.
#   gds_lib_check.py <lib.gds> <cell.gds>...
# PASS when the library holds exactly the cells named by the files (<cell>.gds holds <cell>),
# each a top-level cell without subcells, no other cell (no kit cell), the same database
# unit, and each cell is the same as in its own file, layer by layer (every layer/datatype
# of either file): the same number of shapes of each kind (boxes, polygons, paths, texts),
# an empty XOR of the merged shapes, and the same texts (string and place). A missing or
# unreadable file is a FAIL. Prints one line per difference (naming the cell, the layer and
# the figure), then one verdict line "GDSLIB PASS|FAIL <lib.gds>: ..."; exit 0 on PASS.
import os
import sys

import klayout.db as db


class Bad(Exception):
    pass


def read(path):
    ly = db.Layout()
    try:
        ly.read(path)
    except RuntimeError as e:
        raise Bad("cannot read %s: %s" % (path, e))
    return ly


def counts(ly, cell, li):
    n = {"box": 0, "polygon": 0, "path": 0, "text": 0, "other": 0}
    texts = []
    for s in cell.shapes(li).each():
        if s.is_box():
            n["box"] += 1
        elif s.is_polygon() or s.is_simple_polygon():
            n["polygon"] += 1
        elif s.is_path():
            n["path"] += 1
        elif s.is_text():
            n["text"] += 1
            t = s.text
            texts.append((t.string, t.trans.disp.x, t.trans.disp.y))
        else:
            n["other"] += 1
    return n, sorted(texts)


def layers(ly):
    return {(ly.get_info(i).layer, ly.get_info(i).datatype): i for i in ly.layer_indexes()}


def compare_cell(name, lib, lc, src, sc, fails):
    ll, sl = layers(lib), layers(src)
    for key in sorted(set(ll) | set(sl)):
        tag = "%s: layer %d/%d" % (name, key[0], key[1])
        ln, lt = counts(lib, lc, ll[key]) if key in ll else ({}, [])
        sn, st = counts(src, sc, sl[key]) if key in sl else ({}, [])
        for kind in ("box", "polygon", "path", "text", "other"):
            a, b = ln.get(kind, 0), sn.get(kind, 0)
            if a != b:
                fails.append("%s: %d %s shape(s) in the library, %d in the cell's GDS" % (tag, a, kind, b))
        if lt != st:
            miss = [t for t in st if t not in lt] + [t for t in lt if t not in st]
            fails.append("%s: texts differ, first: %s" % (tag, miss[0] if miss else "order"))
        ra = db.Region(lc.shapes(ll[key])) if key in ll else db.Region()
        rb = db.Region(sc.shapes(sl[key])) if key in sl else db.Region()
        x = ra ^ rb
        if not x.is_empty():
            b = x.bbox()
            fails.append("%s: XOR not empty: %d polygon(s), area %.6f um2, within %s"
                         % (tag, x.count(), x.area() * lib.dbu ** 2, b.to_dtype(lib.dbu)))


def check(libpath, files):
    fails = []
    if not files:
        raise Bad("no cell GDS given")
    lib = read(libpath)
    names = []
    for f in files:
        b = os.path.basename(f)
        if not b.endswith(".gds"):
            raise Bad("%s: not a .gds file" % f)
        names.append(b[:-4])
    have = sorted(c.name for c in lib.each_cell())
    tops = sorted(c.name for c in lib.top_cells())
    for n in names:
        if n not in have:
            fails.append("%s: cell missing from the library" % n)
        elif n not in tops:
            fails.append("%s: not a top-level cell of the library" % n)
    for n in have:
        if n not in names:
            fails.append("%s: a cell of the library that is no DITAP cell" % n)
    for f, n in zip(files, names):
        if n not in have:
            continue
        src = read(f)
        sc = src.cell(n)
        if sc is None:
            raise Bad("%s has no cell %s" % (f, n))
        lc = lib.cell(n)
        if abs(src.dbu - lib.dbu) > 1e-12:
            fails.append("%s: database unit %g in the library, %g in %s" % (n, lib.dbu, src.dbu, f))
            continue
        if lc.child_cells() or sc.child_cells():
            fails.append("%s: has subcells (library %d, own GDS %d), expected a flat cell"
                         % (n, lc.child_cells(), sc.child_cells()))
            continue
        compare_cell(n, lib, lc, src, sc, fails)
    return fails, names


if __name__ == "__main__":
    if len(sys.argv) < 3:
        print("GDSLIB FAIL usage: gds_lib_check.py <lib.gds> <cell.gds>...")
        sys.exit(2)
    try:
        fails, names = check(sys.argv[1], sys.argv[2:])
    except Bad as e:
        print("GDSLIB FAIL %s: %s" % (sys.argv[1], e))
        sys.exit(1)
    for f in fails:
        print("  " + f)
    if fails:
        print("GDSLIB FAIL %s: %d difference(s); first: %s" % (sys.argv[1], len(fails), fails[0]))
        sys.exit(1)
    print("GDSLIB PASS %s: holds exactly %s, each the same, layer by layer, as its own GDS"
          % (sys.argv[1], " ".join(names)))
