#!/usr/bin/env bash
# Check C2 of the DITAP specification, section 10: the kit's KLayout DRC of an abutment
# array (signoff/abut.py: each cell between kit cells, mirrored, and in flipped rows sharing
# VDD and VSS, placed with KLayout as a P&R tool places cells): 0 errors.
# Cases, per cell: the array of build/<cell>/<cell>.gds must PASS; the array of Magic's own
# GDS (build/<cell>/<cell>.magic.gds, before the template's pSD band) must FAIL with pSD.b,
# the abutment fault the band exists for; the array with each placement of the cell moved
# 0.005 um right (a gap on one side, an overlap on the other) must FAIL.
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}; cd "$TOP"
TEST_DIR=${TEST_DIR:-$TOP/build/tests/10_cell_c2_abut}; mkdir -p "$TEST_DIR"
. tests/cases/cell/lib.sh
KIT=$PDK_ROOT/ihp-sg13g2
for c in $(cells); do
  d=$TEST_DIR/$c; mkdir -p "$d"
  $PY signoff/abut.py "$KIT" "build/$c/$c.gds" "$c" "$d/abut_$c.gds" || { echo "FAIL: abut.py"; exit 1; }
  mkdir -p "$d/band" && $PY signoff/abut.py "$KIT" "build/$c/$c.magic.gds" "$c" "$d/band/abut_$c.gds" || { echo "FAIL: abut.py"; exit 1; }
  mkdir -p "$d/shift" && $PY signoff/abut.py "$KIT" "build/$c/$c.gds" "$c" "$d/shift/abut_$c.gds" 0.005 || { echo "FAIL: abut.py"; exit 1; }
  expect_bg "${c}_array" PASS signoff/drc.sh "$d/abut_$c.gds" "abut_$c" "$d/run"
  expect_bg "${c}_no_psd_band" FAIL signoff/drc.sh "$d/band/abut_$c.gds" "abut_$c" "$d/run_band"
  expect_bg "${c}_shift_0.005" FAIL signoff/drc.sh "$d/shift/abut_$c.gds" "abut_$c" "$d/run_shift"
  collect "${c}_array" "${c}_no_psd_band" "${c}_shift_0.005"
  grep -q 'pSD.b' "$TEST_DIR/${c}_no_psd_band.out" || { echo "FAIL: ${c}_no_psd_band did not fail on pSD.b"; fails=$((fails+1)); }
done
finish
