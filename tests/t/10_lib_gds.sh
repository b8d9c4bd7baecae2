#!/usr/bin/env bash
# The library GDS (build/views/ditap.gds, written by signoff/gds_lib.py, `make gds-lib`) holds
# exactly the cells of `make list-cells`, each a top-level cell without subcells, no other
# cell, and each the same as the cell's own GDS (build/<cell>/<cell>.gds), layer by layer:
# the same number of shapes of each kind, an empty XOR, the same texts
# (signoff/gds_lib_check.py).
# Cases: the real library PASS. Planted copies of the library (KLayout Python, under this
# test's folder), each FAIL naming what differs: one cell deleted ("cell missing"); one
# Metal1 (8/0) shape of one cell removed (the count of that layer); one Metal1 shape moved
# 0.005 um, the count unchanged (the XOR); one label's text changed (the texts); the kit's
# sg13g2_inv_1 added as another top-level cell ("no DITAP cell"). The library file missing
# and a cell's GDS missing: FAIL (expect_fail, tests/cases/expect_fail.sh).
# reads: build/views/ditap.gds build/<cell>/<cell>.gds
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}; cd "$TOP"
TEST_DIR=${TEST_DIR:-$TOP/build/tests/10_lib_gds}; mkdir -p "$TEST_DIR"
. tests/cases/cell/lib.sh
. tests/cases/expect_fail.sh
lib=build/views/ditap.gds
files=()
for c in $(cells); do files+=("build/$c/$c.gds"); done
[ ${#files[@]} -gt 0 ] || { echo "FAIL: make list-cells gave no cell"; exit 1; }
chk() { $PY signoff/gds_lib_check.py "$@"; }
expect library PASS chk "$lib" "${files[@]}"
c=$(cells | awk '{print $1}')
# planted copies; prints "<removed box> <moved box> <changed text>" of cell $c
read -r removed moved text < <($PY - "$lib" "$c" "$TEST_DIR" "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds" <<'PY'
import sys
import klayout.db as db
lib, cell, out, kit = sys.argv[1:]
def load():
    ly = db.Layout(); ly.read(lib); return ly
opt = db.SaveLayoutOptions(); opt.format = "GDS2"
ly = load(); ly.delete_cell(ly.cell(cell).cell_index()); ly.write(out + "/cell_missing.gds", opt)
ly = load(); m1 = ly.find_layer(8, 0); sh = list(ly.cell(cell).shapes(m1).each())
if len(sh) < 2:
    sys.exit("fewer than two Metal1 shapes")
b = sh[0].bbox().to_dtype(ly.dbu); ly.cell(cell).shapes(m1).erase(sh[0]); ly.write(out + "/shape_removed.gds", opt)
ly = load(); s = list(ly.cell(cell).shapes(m1).each())[0]
mv = s.bbox().to_dtype(ly.dbu); s.transform(db.Trans(0, 5)); ly.write(out + "/shape_moved.gds", opt)
ly = load(); t = ly.find_layer(8, 25); txt = [s for s in ly.cell(cell).shapes(t).each() if s.is_text()]
if not txt:
    sys.exit("no label on 8/25")
old = txt[0].text_string; txt[0].text_string = old + "X"; ly.write(out + "/text_changed.gds", opt)
ly = load(); k = db.Layout(); k.read(kit)
ly.create_cell("sg13g2_inv_1").copy_tree(k.cell("sg13g2_inv_1")); ly.write(out + "/kit_cell.gds", opt)
f = lambda x: "%g,%g,%g,%g" % (x.left, x.bottom, x.right, x.top)
print(f(b), f(mv), old)
PY
)
[ -n "${text:-}" ] || { echo "FAIL: could not plant the library copies"; exit 1; }
expect_fail cell_missing "^  $c: cell missing from the library" chk "$TEST_DIR/cell_missing.gds" "${files[@]}"
expect_fail shape_removed "^  $c: layer 8/0: [0-9]+ (box|polygon) shape\(s\) in the library, [0-9]+ in the cell's GDS" chk "$TEST_DIR/shape_removed.gds" "${files[@]}"
expect_fail shape_moved "^  $c: layer 8/0: XOR not empty" chk "$TEST_DIR/shape_moved.gds" "${files[@]}"
expect_fail text_changed "^  $c: layer 8/25: texts differ, first: \('${text}X?'" chk "$TEST_DIR/text_changed.gds" "${files[@]}"
expect_fail kit_cell "^  sg13g2_inv_1: a cell of the library that is no DITAP cell" chk "$TEST_DIR/kit_cell.gds" "${files[@]}"
expect_fail library_missing "GDSLIB FAIL .*: cannot read .*none\.gds" chk "$TEST_DIR/none.gds" "${files[@]}"
expect_fail cell_gds_missing "GDSLIB FAIL .*: cannot read .*/none/$c\.gds" chk "$lib" "$TEST_DIR/none/$c.gds" "${files[@]:1}"
echo "planted: removed Metal1 box $removed, moved Metal1 box $moved, text $text"
finish
