#!/usr/bin/env bash
# The committed datasheets (views/doc, written by `make lib`) against the regenerated ones
# (build/doc, `make sheet-build`), as checks C7 and C8 of the DITAP specification, §10, do
# for the LEF and the Liberty files: char/check/sheet/doccmp.tcl. The same files; text equal
# but for the dates of the runs; numbers within 1 %, or half a unit of the last digit, or
# 0.5 ps in a (ps) column (SVG: 0.5), whichever is larger.
# Planted copies of views/doc, each failure naming its figure (expect_fail): a (ps) figure
# above 50 ps 1.01 % off fails and 0.99 % passes, above and below; a (ps) figure below 50 ps
# 0.6 ps off fails, 0.4 ps passes; a leakage 1.01 % off fails; an SVG coordinate 1.01 % off
# fails, 0.99 % passes; a changed word fails; a changed date passes; a committed page
# missing, an extra committed file, a cut page (fewer lines): each fails.
# reads: build/doc/<cell>.md build/doc/<cell>_clkq.svg
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/35_sheet_views}
mkdir -p "$TEST_DIR"; cd "$TOP" || exit 1
. "$TOP/tests/cases/sheet/lib.sh"
CMP="tclsh $TOP/char/check/sheet/doccmp.tcl"
cells=$(sheet_cells)
[ -n "$cells" ] || { bad "no cell with a datasheet"; finish 35_sheet_views; }
for c in $cells; do for f in views/doc/$c.md views/doc/${c}_clkq.svg build/doc/$c.md build/doc/${c}_clkq.svg; do [ -f "$f" ] || bad "missing $f"; done; done
[ "$fails" -eq 0 ] || finish 35_sheet_views
expect pass real $CMP views/doc build/doc

c=$(echo "$cells" | head -n 1)
R=build/doc/$c.md
T="| corner | CLK->"
o=$(awk -F'|' '/^\| corner \| CLK->/ { split($3, a, "->"); sub(/ rise.*/, "", a[2]); print a[2]; exit }' "$R")
case_dir() { rm -rf "$TEST_DIR/$1"; mkdir -p "$TEST_DIR/$1"; cp build/doc/* "$TEST_DIR/$1/"; echo "$TEST_DIR/$1"; }
# set a table figure of the copy from the regenerated value: VALUE = f(regenerated)
plantf() {   # NAME HEADER ROW COLUMN AWK-EXPRESSION-OF-v FORMAT
  local d; d=$(case_dir "$1"); local v; v=$(pget "$R" "$2" "$3" "$4") || { bad "$1: no figure"; return 1; }
  local n; n=$(awk -v v="$v" "BEGIN { printf \"$6\", $5 }")
  pset "$R" "$d/$c.md" "$2" "$3" "$4" "$n" || { bad "$1: cannot plant"; return 1; }
  echo "$n"
}
col="CLK->$o rise (ps)"
v=$(pget "$R" "$T" ss "$col")
awk -v v="$v" 'BEGIN { exit !(v > 50) }' || bad "ss $col is $v ps, not above 50 ps: the 1 % cases need another figure"
for x in "up_1.01 v*1.0101 fail" "up_0.99 v*1.0099 pass" "dn_1.01 v*0.9899 fail" "dn_0.99 v*0.9901 pass"; do
  set -- $x
  n=$(plantf "$1" "$T" ss "$col" "$2" "%.2f") || continue
  if [ "$3" = pass ]; then expect pass "$1" $CMP "$TEST_DIR/$1" build/doc
  else expect_fail "$1" "FAIL $c\.md: line [0-9]+: figure committed $(re_quote "$n"), regenerated $(re_quote "$v")" $CMP "$TEST_DIR/$1" build/doc; fi
done
# a hold time at ff within 50 ps: of D fall or of D rise, whichever the cell has (the two
# flops hold their D edges in opposite senses)
col=""
for k in "hold D fall (ps)" "hold D rise (ps)"; do
  v=$(pget "$R" "$T" ff "$k")
  if awk -v v="$v" 'BEGIN { exit !(v < 50 && v > -50) }'; then col=$k; break; fi
done
[ -n "$col" ] || bad "ff hold D fall and hold D rise of $c are not within 50 ps: the 0.5 ps cases need another figure"
for x in "ps_0.6 v+0.6 fail" "ps_0.4 v+0.4 pass"; do
  set -- $x
  n=$(plantf "$1" "$T" ff "$col" "$2" "%.1f") || continue
  if [ "$3" = pass ]; then expect pass "$1" $CMP "$TEST_DIR/$1" build/doc
  else expect_fail "$1" "FAIL $c\.md: line [0-9]+: figure committed $(re_quote "$n"), regenerated $(re_quote "$v")" $CMP "$TEST_DIR/$1" build/doc; fi
done
v=$(pget "$R" "| corner | per clock edge" ss "leakage (pW)")
n=$(plantf leak "| corner | per clock edge" ss "leakage (pW)" "v*1.0101+0.05" "%.1f") && \
  expect_fail leak "FAIL $c\.md: line [0-9]+: figure committed $(re_quote "$n"), regenerated $(re_quote "$v")" $CMP "$TEST_DIR/leak" build/doc
# an SVG coordinate: the first polyline's first x
S=build/doc/${c}_clkq.svg
px=$(sed -nE 's/.*<polyline points="([0-9.]+),.*/\1/p' "$S" | head -n 1)
[ -n "$px" ] || bad "no polyline in $S"
for x in "svg_1.01 1.0101 fail" "svg_0.99 1.0099 pass"; do
  set -- $x
  # printed with one decimal: rounded away from v for the failing case, towards v for the other
  d=$(case_dir "$1"); n=$(awk -v v="$px" -v f="$2" -v w="$3" 'BEGIN { x = v * f * 10; printf "%.1f", (w == "fail" ? int(x + 0.999) : int(x)) / 10 }')
  awk -v a="$px" -v b="$n" 'BEGIN { exit !(a * 0.01 > 0.5) }' || bad "$1: the coordinate $px is too small for a 1 % case"
  sed -E "0,/<polyline points=\"$(re_quote "$px"),/s//<polyline points=\"$n,/" "$S" > "$d/${c}_clkq.svg"
  cmp -s "$S" "$d/${c}_clkq.svg" && { bad "$1: nothing planted"; continue; }
  if [ "$3" = pass ]; then expect pass "$1" $CMP "$d" build/doc
  else expect_fail "$1" "FAIL ${c}_clkq\.svg: line [0-9]+: figure committed $(re_quote "$n"), regenerated $(re_quote "$px")" $CMP "$d" build/doc; fi
done
d=$(case_dir word); sed -i '0,/the higher of its rows/s//the lower of its rows/' "$d/$c.md"
expect_fail word "FAIL $c\.md: line [0-9]+: text differs: .*lower of its rows" $CMP "$d" build/doc
d=$(case_dir date); sed -i -E 's/[0-9]{4}-[0-9]{2}-[0-9]{2}/1999-01-01/g' "$d/$c.md"
cmp -s "$d/$c.md" "$R" && bad "date: nothing planted"
expect pass date $CMP "$d" build/doc
d=$(case_dir missing); rm -f "$d/$c.md"
expect_fail missing "FAIL $c\.md: regenerated, not committed" $CMP "$d" build/doc
d=$(case_dir extra); cp "$d/$c.md" "$d/extra.md"
expect_fail extra "FAIL extra\.md: committed, not regenerated" $CMP "$d" build/doc
d=$(case_dir cut); head -n 20 "$R" > "$d/$c.md"
expect_fail cut "FAIL $c\.md: 20 lines committed, [0-9]+ regenerated" $CMP "$d" build/doc
finish 35_sheet_views
