#!/usr/bin/env bash
# The clock slew limit gate (the DITAP specification, §7: the Liberty CLK max_transition is
# never above the clock slew limit, F5) and the page's F5 and F6 figures against the
# characterisation results they come from: char/check/sheet/sheetcheck.tcl limit on each
# regenerated page (build/doc/<cell>.md) with build/lib and build/char/pex.
# Planted copies (under this test's folder), each failure naming its figure (expect_fail):
#   the Liberty CLK max_transition 0.1 % above the limit at one corner only (ff, page made
#   to agree) fails, 0.1 % below passes; the page's limit 0.002 ns off; the page's
#   max_transition off; the page's ripple off; a results file whose search captured at its
#   greatest slew while the page gives a number; the page's long phase searched one printed
#   unit above and below the results file's at tt, "-" at tt, and given at ss where the
#   results file has none; the page's F4 lowest clock rate at tt one printed unit above and
#   below, garbled at ff; the page's F4 rate that loses data at tt one printed unit above
#   and below, garbled and "-" at ff; a results file without the failing period of the F4
#   search; the ss F4 row at the CLK max_transition with another slew than the
#   Liberty's, without its mark, left out; a results file without f4; a results file without
#   slew_limit, with a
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
# the long phase of the limit search and the F4 rows, against the results files and the Liberty
T4="| process at"
# off_by_unit TAG TABLE ROW COLUMN FIGURE: copies of the page with that cell one printed unit
# (0.1) above and below; each must fail naming "ROW FIGURE COLUMN"
off_by_unit() {
  local tag=$1 tab=$2 row=$3 col=$4 fig=$5 v x y
  v=$(pget "$P" "$tab" "$row" "$col")
  for x in "up 0.1" "dn -0.1"; do
    set -- $x; y=$(awk -v v="$v" -v d="$2" 'BEGIN { printf "%.1f", v + d }')
    pset "$P" "$TEST_DIR/${tag}_$1.md" "$tab" "$row" "$col" "$y" && expect_fail "${tag}_$1" "FAIL $row $fig $(re_quote "$col"): page $(re_quote "$y")," chk "$TEST_DIR/${tag}_$1.md" "$c"
  done
}
off_by_unit long "$T5" tt "long phase searched (ns)" F5
pset "$P" "$TEST_DIR/long_none.md" "$T5" tt "long phase searched (ns)" "-" && expect_fail long_none "FAIL tt F5 long phase searched \(ns\): the page has '-', not a number" chk "$TEST_DIR/long_none.md" "$c"
pset "$P" "$TEST_DIR/long_ss.md" "$T5" ss "long phase searched (ns)" "500.0" && expect_fail long_ss "FAIL ss F5 long phase searched: page '500\.0', the results file has none" chk "$TEST_DIR/long_ss.md" "$c"
off_by_unit f4 "$T4" tt "lowest clock rate (kHz)" "F4 nom"
pset "$P" "$TEST_DIR/f4_garbled.md" "$T4" ff "lowest clock rate (kHz)" "60o1.5" && expect_fail f4_garbled "FAIL ff F4 nom lowest clock rate \(kHz\): the page has '60o1\.5', not a number" chk "$TEST_DIR/f4_garbled.md" "$c"
L="loses data at and below (kHz)"
off_by_unit f4l "$T4" tt "$L" "F4 nom"
pset "$P" "$TEST_DIR/f4l_garbled.md" "$T4" ff "$L" "49o1.2" && expect_fail f4l_garbled "FAIL ff F4 nom loses data at and below \(kHz\): the page has '49o1\.2', not a number" chk "$TEST_DIR/f4l_garbled.md" "$c"
pset "$P" "$TEST_DIR/f4l_none.md" "$T4" ff "$L" "-" && expect_fail f4l_none "FAIL ff F4 nom loses data at and below \(kHz\): the page has '-', not a number" chk "$TEST_DIR/f4l_none.md" "$c"
awk -F'|' 'BEGIN { OFS = "|" } /^\| ss \| .* \(CLK max_transition\) \|/ { $4 = " 2.5000 (CLK max_transition) " } { print }' "$P" > "$TEST_DIR/f4_maxslew.md"
expect_fail f4_maxslew "FAIL ss F4 CLK transition of the row at the CLK max_transition \(ns\), against the Liberty: page 2\.5000," chk "$TEST_DIR/f4_maxslew.md" "$c"
sed 's/ (CLK max_transition) |/ |/' "$P" > "$TEST_DIR/f4_nomark.md"
expect_fail f4_nomark "FAIL ss F4: the second row's CLK transition '[0-9.]+' is not marked \(CLK max_transition\)" chk "$TEST_DIR/f4_nomark.md" "$c"
grep -v '^| ss | .* (CLK max_transition) |' "$P" > "$TEST_DIR/f4_norow.md"
expect_fail f4_norow "FAIL ss F4: 1 rows on the page, the results file has 2" chk "$TEST_DIR/f4_norow.md" "$c"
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
d=$(resdir res_nof4); sed -i '/^f4 /d' "$d/ss/$c.res"
expect_fail res_nof4 "FAIL ss: the results file has no slew_long_phase or no f4" chk "$P" "$c" build/lib "$d"
d=$(resdir res_nofail); sed -i 's/ fail_period [0-9.e+-]*/ fail_period {}/' "$d/ss/$c.res"
expect_fail res_nofail "FAIL ss F4 nom: the results file has f4_guard '[0-9.]+' and fail_period ''" chk "$P" "$c" build/lib "$d"
awk '/^\| corner \| clock slew limit/ { skip = 1 } skip && !/^\|/ { skip = 0 } !skip { print }' "$P" > "$TEST_DIR/notable.md"
expect_fail notable "FAIL page: no line '\| corner \| clock slew limit\*'" chk "$TEST_DIR/notable.md" "$c"
finish 35_sheet_limit
