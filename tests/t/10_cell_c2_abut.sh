#!/usr/bin/env bash
# Check C2 of the DITAP specification, section 10: the kit's KLayout DRC of an abutment
# array (signoff/abut.py: each cell between kit cells, mirrored, and in flipped rows sharing
# VDD and VSS, placed with KLayout as a P&R tool places cells): 0 errors.
# Cases, per cell: the array of build/<cell>/<cell>.gds must PASS; the array of Magic's own
# GDS (build/<cell>/<cell>.magic.gds, before the template's pSD band) must FAIL with pSD.b,
# the abutment fault the band exists for; the array written by a copy of signoff/abut.py
# with the planted fault tests/patches/cell/c2_abut_shift.patch (each placement of the cell
# in the rows moved 0.005 um right: a gap on one side, an overlap on the other) must FAIL
# naming a space rule broken at the joint (Act.b or M1.b: on 2026-12-17 it gave Act.b,
# CntB.a1 and M1.b for dfpt_tspc_1). A planted case counts only when the verdict names its
# rule (expect_fail, tests/cases/expect_fail.sh).
# reads: build/<cell>/<cell>.gds build/<cell>/<cell>.magic.gds
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}; cd "$TOP"
TEST_DIR=${TEST_DIR:-$TOP/build/tests/10_cell_c2_abut}; mkdir -p "$TEST_DIR"
. tests/cases/cell/lib.sh
. tests/cases/expect_fail.sh
expect_fail_bg() { ( expect_fail "$@" > "$TEST_DIR/$1.res" 2>&1 ) & }
KIT=$PDK_ROOT/ihp-sg13g2
# the planted placement fault, in a copy of signoff/abut.py
P=tests/patches/cell/c2_abut_shift.patch
S=$TEST_DIR/shifted; rm -rf "$S"; mkdir -p "$S/signoff"; cp signoff/abut.py "$S/signoff/"
head -n 3 "$P" | grep -qi 'deliberate test bug' || { echo "FAIL: $P does not say in its first lines that it is a deliberate test bug"; exit 1; }
patch -p1 -d "$S" --forward --batch --fuzz=0 --no-backup-if-mismatch -r - < "$P" > "$TEST_DIR/shift.patch.out" 2>&1 \
  || { echo "FAIL: $P does not apply exactly to signoff/abut.py: $(tail -n 1 "$TEST_DIR/shift.patch.out")"; exit 1; }
cmp -s signoff/abut.py "$S/signoff/abut.py" && { echo "FAIL: $P changed nothing"; exit 1; }
for c in $(cells); do
  d=$TEST_DIR/$c; mkdir -p "$d"
  $PY signoff/abut.py "$KIT" "build/$c/$c.gds" "$c" "$d/abut_$c.gds" || { echo "FAIL: abut.py"; exit 1; }
  mkdir -p "$d/band" && $PY signoff/abut.py "$KIT" "build/$c/$c.magic.gds" "$c" "$d/band/abut_$c.gds" || { echo "FAIL: abut.py"; exit 1; }
  mkdir -p "$d/shift" && $PY "$S/signoff/abut.py" "$KIT" "build/$c/$c.gds" "$c" "$d/shift/abut_$c.gds" || { echo "FAIL: the shifted copy of abut.py"; exit 1; }
  expect_bg "${c}_array" PASS signoff/drc.sh "$d/abut_$c.gds" "abut_$c" "$d/run"
  expect_fail_bg "${c}_no_psd_band" 'DRC FAIL .*[(, ]pSD\.b:[0-9]+' signoff/drc.sh "$d/band/abut_$c.gds" "abut_$c" "$d/run_band"
  expect_fail_bg "${c}_shift_0.005" 'DRC FAIL .*[(, ](Act\.b|M1\.b):[0-9]+' signoff/drc.sh "$d/shift/abut_$c.gds" "abut_$c" "$d/run_shift"
  collect "${c}_array" "${c}_no_psd_band" "${c}_shift_0.005"
done
finish
