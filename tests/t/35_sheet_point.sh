#!/usr/bin/env bash
# The datasheet's figures read from the Liberty files, against those files (the DITAP
# specification, §5 and §12): char/check/sheet/sheetcheck.tcl point on each regenerated
# page (build/doc/<cell>.md, `make sheet-build`) with build/lib and the cell's LEF: the §12
# point (delays, transitions, setup and hold: bilinear in the tables), leakage, pin
# capacitance and max_transition, area (LEF SIZE and Liberty). A figure must equal the
# Liberty's as printed (within half a unit of its last digit).
# Planted copies of the first cell's page, each failure naming its figure (expect_fail):
#   a delay one printed unit past the limit above and below (tt CLK->output rise), and the
#   nearest printed values inside it pass; one corner only (ss hold D fall); rise and fall
#   delays swapped (unequal); a leakage, a pin capacitance, a max_transition and the area
#   off; a garbled number; the timing table removed; the page's §12 point not the
#   specification's; no page; no Liberty file of a corner; no LEF.
# reads: build/doc/<cell>.md build/lib/ditap_typ_1p20V_25C.lib build/lib/ditap_slow_1p08V_125C.lib build/lib/ditap_fast_1p32V_m40C.lib build/<cell>/<cell>.lef
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/35_sheet_point}
mkdir -p "$TEST_DIR"; cd "$TOP" || exit 1
. "$TOP/tests/cases/sheet/lib.sh"
[ -f "$SPEC" ] || { bad "no specification $SPEC"; finish 35_sheet_point; }
cells=$(sheet_cells)
[ -n "$cells" ] || { bad "no cell with a datasheet"; finish 35_sheet_point; }
chk() { tclsh "$SHEETCHECK" point -page "$1" -cell "$2" -libdir "${3:-build/lib}" -lef "${4:-build/$2/$2.lef}" -spec "$SPEC"; }
for c in $cells; do expect pass "real_$c" chk "build/doc/$c.md" "$c"; done

c=$(echo "$cells" | head -n 1)
P=build/doc/$c.md
T="| corner | CLK->"
o=$(awk -F'|' '/^\| corner \| CLK->/ { split($3, a, "->"); sub(/ rise.*/, "", a[2]); print a[2]; exit }' "$P")
[ -n "$o" ] || { bad "no output pin read from the timing table of $P"; finish 35_sheet_point; }
# the Liberty value behind a page figure, as the check reads it (its ok line)
libv() { sed -nE "s/^  ok $(re_quote "$1"): page [^,]*, Liberty ([^ ]*)$/\1/p" "$TEST_DIR/real_$c.out" | head -n 1; }
R="tt CLK->$o rise (ps)"
v=$(libv "$R")
[ -n "$v" ] || { bad "no Liberty value of '$R' in the real run"; finish 35_sheet_point; }
# printed values: the nearest ones inside the limit (half a unit of 0.1 ps) and one unit past it
read -r in_lo in_hi out_lo out_hi < <(awk -v v="$v" 'BEGIN {
  lo = int((v - 0.05) * 10 + 1) / 10; hi = int((v + 0.05) * 10) / 10
  printf "%.1f %.1f %.1f %.1f\n", lo, hi, lo - 0.1, hi + 0.1 }')
for x in "in_lo $in_lo pass" "in_hi $in_hi pass" "out_lo $out_lo fail" "out_hi $out_hi fail"; do
  set -- $x
  pset "$P" "$TEST_DIR/$1.md" "$T" tt "CLK->$o rise (ps)" "$2" || { bad "$1: cannot plant"; continue; }
  if [ "$3" = pass ]; then expect pass "$1" chk "$TEST_DIR/$1.md" "$c"
  else expect_fail "$1" "FAIL $(re_quote "$R"): page $(re_quote "$2")," chk "$TEST_DIR/$1.md" "$c"; fi
done
# one corner only
x=$(pget "$P" "$T" ss "hold D fall (ps)")
y=$(awk -v x="$x" 'BEGIN { printf "%.1f", x + 0.2 }')
pset "$P" "$TEST_DIR/ss_hold.md" "$T" ss "hold D fall (ps)" "$y" && expect_fail ss_hold "FAIL ss hold D fall \(ps\): page $(re_quote "$y")," chk "$TEST_DIR/ss_hold.md" "$c"
# rise and fall swapped
r=$(pget "$P" "$T" ff "CLK->$o rise (ps)"); f=$(pget "$P" "$T" ff "CLK->$o fall (ps)")
[ "$r" != "$f" ] || bad "ff rise and fall delays are equal: the swap case needs unequal values"
pset "$P" "$TEST_DIR/swap1.md" "$T" ff "CLK->$o rise (ps)" "$f" && pset "$TEST_DIR/swap1.md" "$TEST_DIR/swap.md" "$T" ff "CLK->$o fall (ps)" "$r" && \
  expect_fail swap "FAIL ff CLK->$o rise \(ps\): page $(re_quote "$f")," chk "$TEST_DIR/swap.md" "$c"
# leakage, pin capacitance, max_transition, area
x=$(pget "$P" "| corner | per clock edge" tt "leakage (pW)"); y=$(awk -v x="$x" 'BEGIN { printf "%.1f", x + 0.1 }')
pset "$P" "$TEST_DIR/leak.md" "| corner | per clock edge" tt "leakage (pW)" "$y" && expect_fail leak "FAIL tt leakage \(pW\): page $(re_quote "$y")," chk "$TEST_DIR/leak.md" "$c"
col=$(awk -F'|' '/^\| pin \| direction/ { for (i = 2; i < NF; i++) if ($i ~ /capacitance at/) { gsub(/^ +| +$/, "", $i); print $i } ; exit }' "$P")
x=$(pget "$P" "| pin | direction" D "$col"); y=$(awk -v x="$x" 'BEGIN { printf "%.2f", x + 0.01 }')
pset "$P" "$TEST_DIR/pincap.md" "| pin | direction" D "$col" "$y" && expect_fail pincap "FAIL pin D capacitance at [a-z]+ \(fF\): page $(re_quote "$y")," chk "$TEST_DIR/pincap.md" "$c"
col=$(awk -F'|' '/^\| pin \| direction/ { for (i = 2; i < NF; i++) if ($i ~ /max_transition/) { gsub(/^ +| +$/, "", $i); print $i } ; exit }' "$P")
x=$(pget "$P" "| pin | direction" CLK "$col"); y=$(echo "$x" | awk -F' / ' '{ $NF = sprintf("%.4g", $NF * 1.002); print }' OFS=' / ')
pset "$P" "$TEST_DIR/maxtr.md" "| pin | direction" CLK "$col" "$y" && expect_fail maxtr "FAIL pin CLK max_transition at [a-z]+: page" chk "$TEST_DIR/maxtr.md" "$c"
sed -E 's/^(\*\*Area\.\*\* [0-9.]+ x [0-9.]+ um = )([0-9.]+)/\1999.0000/' "$P" > "$TEST_DIR/area.md"
cmp -s "$P" "$TEST_DIR/area.md" && bad "area: nothing planted"
expect_fail area "FAIL area \(um2\): page 999\.0000," chk "$TEST_DIR/area.md" "$c"
# garbled, removed table, wrong §12 point, missing inputs
pset "$P" "$TEST_DIR/garbled.md" "$T" tt "setup D rise (ps)" "17x.6" && expect_fail garbled "FAIL tt setup D rise \(ps\): the page has '17x\.6'" chk "$TEST_DIR/garbled.md" "$c"
awk '/^\| corner \| CLK->/ { skip = 1 } skip && !/^\|/ { skip = 0 } !skip { print }' "$P" > "$TEST_DIR/notable.md"
expect_fail notable "FAIL page: no line '\| corner \| CLK->\*'" chk "$TEST_DIR/notable.md" "$c"
sed 's/^## At the §12 point: input transition 0\.100 ns/## At the §12 point: input transition 0.200 ns/' "$P" > "$TEST_DIR/point.md"
cmp -s "$P" "$TEST_DIR/point.md" && bad "point: nothing planted"
expect_fail point "FAIL §12 point: the page names 0\.200 ns" chk "$TEST_DIR/point.md" "$c"
expect_fail nopage "FAIL cannot read .*/nopage\.md" chk "$TEST_DIR/nopage.md" "$c"
mkdir -p "$TEST_DIR/lib1"; cp build/lib/*.lib "$TEST_DIR/lib1/"; rm -f "$TEST_DIR/lib1/ditap_slow_1p08V_125C.lib"
expect_fail nolib "FAIL no Liberty file .*ditap_slow_1p08V_125C\.lib" chk "$P" "$c" "$TEST_DIR/lib1"
expect_fail nolef "FAIL cannot read .*/none\.lef" chk "$P" "$c" build/lib "$TEST_DIR/none.lef"
finish 35_sheet_point
