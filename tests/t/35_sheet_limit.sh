#!/usr/bin/env bash
# The clock slew limit gate (the DITAP specification, §7: the Liberty CLK max_transition is
# never above the clock slew limit, F5) and the page's F5 and F6 figures against the
# characterisation results they come from: char/check/sheet/sheetcheck.tcl limit on each
# regenerated page (build/doc/<cell>.md) with build/lib and build/char/pex.
# Planted copies (under this test's folder), each failure naming its figure (expect_fail):
#   the Liberty CLK max_transition 0.1 % above the limit at one corner only (ff, page made
#   to agree) fails, 0.1 % below passes; the page's limit 0.002 ns off; the page's
#   max_transition off; the page's ripple off; a results file whose search captured at its
#   greatest slew while the page gives a number; a results file without slew_limit, with a
#   garbled one, none at all; no F5 table on the page.
# reads: build/doc/<cell>.md build/lib/ditap_typ_1p20V_25C.lib build/lib/ditap_slow_1p08V_125C.lib build/lib/ditap_fast_1p32V_m40C.lib build/char/pex/tt/<cell>.res build/char/pex/ss/<cell>.res build/char/pex/ff/<cell>.res
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/35_sheet_limit}
mkdir -p "$TEST_DIR"; cd "$TOP" || exit 1
. "$TOP/tests/cases/sheet/lib.sh"
[ -f "$SPEC" ] || { bad "no specification $SPEC"; finish 35_sheet_limit; }
cells=$(sheet_cells)
[ -n "$cells" ] || { bad "no cell with a datasheet"; finish 35_sheet_limit; }
chk() { tclsh "$SHEETCHECK" limit -page "$1" -cell "$2" -libdir "${3:-build/lib}" -resdir "${4:-build/char/pex}" -spec "$SPEC"; }
for c in $cells; do expect pass "real_$c" chk "build/doc/$c.md" "$c"; done

c=$(echo "$cells" | head -n 1)
P=build/doc/$c.md
T5="| corner | clock slew limit"
T6="| corner | ripple / VDD"
FF=ditap_fast_1p32V_m40C.lib
lim=$(awk '$1 == "slew_limit" { print $2 }' build/char/pex/ff/$c.res)
limd=$(awk '$1 == "slew_limited" { print $2 }' build/char/pex/ff/$c.res)
[ -n "$lim" ] && [ "$limd" = 1 ] || { bad "the ff results file of $c has no slew limit found by the search (slew_limited 1): the gate cases need one"; finish 35_sheet_limit; }
K="cell($c)/pin(CLK)/max_transition"
# max_transition just above / below the limit at ff (the page made to agree)
for x in "above 1.001 fail" "below 0.999 pass"; do
  set -- $x
  d=$TEST_DIR/lib_$1; mkdir -p "$d"; cp build/lib/*.lib "$d/"
  m=$(awk -v l="$lim" -v f="$2" 'BEGIN { printf "%.6f", l * f }')
  plant "build/lib/$FF" "$d/$FF" "$K" set "$m" || { bad "$1: cannot plant $K"; continue; }
  pset "$P" "$TEST_DIR/$1.md" "$T5" ff "Liberty CLK max_transition (ns)" "$(awk -v m="$m" 'BEGIN { printf "%.4f", m }')" || { bad "$1: cannot plant the page"; continue; }
  if [ "$3" = pass ]; then expect pass "$1" chk "$TEST_DIR/$1.md" "$c" "$d"
  else expect_fail "$1" "FAIL ff CLK max_transition $(re_quote "$(awk -v m="$m" 'BEGIN { print m + 0 }')") ns is above the clock slew limit" chk "$TEST_DIR/$1.md" "$c" "$d"; fi
done
# page figures off
v=$(pget "$P" "$T5" tt "clock slew limit (ns)"); y=$(awk -v v="$v" 'BEGIN { printf "%.3f", v + 0.002 }')
pset "$P" "$TEST_DIR/f5.md" "$T5" tt "clock slew limit (ns)" "$y" && expect_fail f5 "FAIL tt F5 clock slew limit \(ns\): page $(re_quote "$y")," chk "$TEST_DIR/f5.md" "$c"
v=$(pget "$P" "$T5" ss "Liberty CLK max_transition (ns)"); y=$(awk -v v="$v" 'BEGIN { printf "%.4f", v - 0.0002 }')
pset "$P" "$TEST_DIR/mt.md" "$T5" ss "Liberty CLK max_transition (ns)" "$y" && expect_fail mt "FAIL ss Liberty CLK max_transition \(ns\): page $(re_quote "$y")," chk "$TEST_DIR/mt.md" "$c"
v=$(pget "$P" "$T6" ff "ripple / VDD (%)"); y=$(awk -v v="$v" 'BEGIN { printf "%.2f", v + 0.02 }')
pset "$P" "$TEST_DIR/f6.md" "$T6" ff "ripple / VDD (%)" "$y" && expect_fail f6 "FAIL ff F6 ripple / VDD \(%\): page $(re_quote "$y")," chk "$TEST_DIR/f6.md" "$c"
# results files
resdir() { rm -rf "$TEST_DIR/$1"; mkdir -p "$TEST_DIR/$1"; cp -r build/char/pex/tt build/char/pex/ss build/char/pex/ff "$TEST_DIR/$1/" 2> /dev/null; for k in tt ss ff; do find "$TEST_DIR/$1/$k" -mindepth 1 -type d -exec rm -rf {} +; done; echo "$TEST_DIR/$1"; }
d=$(resdir res_unlimited); sed -i 's/^slew_limited 1$/slew_limited 0/' "$d/ss/$c.res"
expect_fail res_unlimited "FAIL ss F5: the search captured at its greatest slew .* the page has '[0-9.]+' \(not '> " chk "$P" "$c" build/lib "$d"
d=$(resdir res_nokey); sed -i '/^slew_limit /d' "$d/tt/$c.res"
expect_fail res_nokey "FAIL .*/tt/$c\.res: no slew_limit" chk "$P" "$c" build/lib "$d"
d=$(resdir res_garbled); sed -i 's/^slew_limit .*/slew_limit 2.4x7/' "$d/ff/$c.res"
expect_fail res_garbled "FAIL .*/ff/$c\.res: slew_limit is '2\.4x7', not a number" chk "$P" "$c" build/lib "$d"
d=$(resdir res_missing); rm -f "$d/ss/$c.res"
expect_fail res_missing "FAIL cannot read .*/ss/$c\.res" chk "$P" "$c" build/lib "$d"
awk '/^\| corner \| clock slew limit/ { skip = 1 } skip && !/^\|/ { skip = 0 } !skip { print }' "$P" > "$TEST_DIR/notable.md"
expect_fail notable "FAIL page: no line '\| corner \| clock slew limit\*'" chk "$TEST_DIR/notable.md" "$c"
finish 35_sheet_limit
