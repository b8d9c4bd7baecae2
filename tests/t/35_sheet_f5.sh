#!/usr/bin/env bash
# F5 (the DITAP specification, §7 and §8: the clock slew limit, data changing in either
# clock phase) of each regenerated datasheet (build/doc/<cell>.md) against an independent
# simulation: char/check/sheet/indep_sheet.tcl f5 (its own data sequence, decks and
# measures) on the extracted netlist at each corner: every value must be captured at a CLK
# slew of 0.97 x the page's limit, with every phase flat 2 ns and, at a corner below 125 C,
# with every phase as long as the page's long phase, which must be half the period of the
# lowest clock rate (F4) of that process; at 1.03 x the limit (1.05 x where there is a long
# phase: the header of indep_sheet.tcl says why) one of the runs must fail.
# The gate on the Liberty CLK max_transition is tests/t/35_sheet_limit.sh.
# Then the rows of tests/cases/sheet/f5_case.txt (indep_sheet.tcl f5case: the case
# "c-f5-clkslew-tt", tests/fixtures/cases/c-f5-clkslew-tt.md, and other periods up to the
# longest the datasheet allows) must capture every bit, for every cell.
# Planted copies of the first cell's page at ff, each failure naming its figure
# (expect_fail): the limit 1.10 x the page's (the run at 0.97 x it does not capture) and
# 0.94 x it (the run at 1.05 x it still captures); "> 20" (the run at 20 ns does not
# capture); the ff long phase given as "-" and as half its value; an ss long phase given; a
# garbled value; no page. And a rows file with the case's row at the earlier CLK
# max_transition of dfpt_tspc_1 at tt (2.3436 ns, 20 ns period, D at 0.45), above the limit
# (8 of 40 bits wrong, measured 2026-12-18): it must fail. Last, each row of
# tests/cases/sheet/f5_hot.txt (the tt and ff MOS sections at 125 C, no corner of the
# specification, at CLK slews far below their corners' CLK max_transition) must lose data,
# as README.md states.
# reads: build/doc/<cell>.md build/<cell>/<cell>.pex.spice build/lib/ditap_typ_1p20V_25C.lib build/lib/ditap_slow_1p08V_125C.lib build/lib/ditap_fast_1p32V_m40C.lib
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/35_sheet_f5}
mkdir -p "$TEST_DIR"; cd "$TOP" || exit 1
. "$TOP/tests/cases/sheet/lib.sh"
[ -f "$SPEC" ] || { bad "no specification $SPEC"; finish 35_sheet_f5; }
cells=$(sheet_cells)
[ -n "$cells" ] || { bad "no cell with a datasheet"; finish 35_sheet_f5; }
ind() { tclsh "$INDEP" f5 -page "$2" -net "build/$3/$3.pex.spice" -cell "$3" -libdir build/lib -spec "$SPEC" -out "$TEST_DIR/sim_$1" -corners "${4:-tt ss ff}" -jobs "${INDEP_JOBS:-2}"; }
for c in $cells; do t0=$(date +%s); expect pass "real_$c" ind "real_$c" "build/doc/$c.md" "$c"; echo "wall time of real_$c: $(( $(date +%s) - t0 )) s"; done

ind5c() { tclsh "$INDEP" f5case -page "$2" -net "build/$3/$3.pex.spice" -cell "$3" -libdir build/lib -spec "$SPEC" -out "$TEST_DIR/sim_$1" -corners "tt ss ff" -jobs "${INDEP_JOBS:-2}" -rows "$4"; }
for c in $cells; do t0=$(date +%s); expect pass "case_$c" ind5c "case_$c" "build/doc/$c.md" "$c" tests/cases/sheet/f5_case.txt; echo "wall time of case_$c: $(( $(date +%s) - t0 )) s"; done

c=$(echo "$cells" | head -n 1)
P=build/doc/$c.md
T5="| corner | clock slew limit"
x=$(pget "$P" "$T5" ff "clock slew limit (ns)")
case $x in ''|*'>'*) bad "ff clock slew limit of $P is '$x': the planted cases need a limit found by the search"; finish 35_sheet_f5;; esac
up=$(awk -v x="$x" 'BEGIN { printf "%.3f", x * 1.10 }'); dn=$(awk -v x="$x" 'BEGIN { printf "%.3f", x * 0.94 }')
pset "$P" "$TEST_DIR/up.md" "$T5" ff "clock slew limit (ns)" "$up" && expect_fail up "FAIL F5 ff: does not capture every value at a CLK slew of [0-9.]+ ns, 0\.97 x the page's limit" ind up "$TEST_DIR/up.md" "$c" ff
pset "$P" "$TEST_DIR/dn.md" "$T5" ff "clock slew limit (ns)" "$dn" && expect_fail dn "FAIL F5 ff: still captures every value at a CLK slew of [0-9.]+ ns, 1\.05 x the page's limit" ind dn "$TEST_DIR/dn.md" "$c" ff
pset "$P" "$TEST_DIR/bound.md" "$T5" ff "clock slew limit (ns)" "> 20" && expect_fail bound "FAIL F5 ff: does not capture every value at a CLK slew of 20 ns, the page's bound" ind bound "$TEST_DIR/bound.md" "$c" ff
lp=$(pget "$P" "$T5" ff "long phase searched (ns)")
pset "$P" "$TEST_DIR/nolong.md" "$T5" ff "long phase searched (ns)" "-" && expect_fail nolong "FAIL F5 ff: the long phase searched is '-'" ind nolong "$TEST_DIR/nolong.md" "$c" ff
half=$(awk -v x="$lp" 'BEGIN { printf "%.1f", x / 2 }')
pset "$P" "$TEST_DIR/halflong.md" "$T5" ff "long phase searched (ns)" "$half" && expect_fail halflong "FAIL F5 ff: the long phase searched is $half ns, half the period of the lowest clock rate" ind halflong "$TEST_DIR/halflong.md" "$c" ff
pset "$P" "$TEST_DIR/sslong.md" "$T5" ss "long phase searched (ns)" "500.0" && expect_fail sslong "FAIL F5 ss: a long phase '500\.0' at a corner at 125 C or above" ind sslong "$TEST_DIR/sslong.md" "$c" ss
pset "$P" "$TEST_DIR/garbled.md" "$T5" tt "clock slew limit (ns)" "2.4b7" && expect_fail garbled "FAIL page: F5 clock slew limit, tt is '2\.4b7', not a number" ind garbled "$TEST_DIR/garbled.md" "$c" tt
expect_fail nopage "FAIL cannot read .*/nopage\.md" ind nopage "$TEST_DIR/nopage.md" "$c" ff
# the case's row at the earlier CLK max_transition of dfpt_tspc_1 (above the limit): must fail
printf '# deliberate test row: above the clock slew limit\ndfpt_tspc_1 tt 2.3436 20 0.45 0.001\n' > "$TEST_DIR/above.txt"
expect_fail above "FAIL tt, CLK slew 2\.3436 ns, period 20 ns, D at 0\.45 of the period, load 0\.001 pF: [0-9]+ of 40 bits wrong" ind5c above build/doc/dfpt_tspc_1.md dfpt_tspc_1 "$TEST_DIR/above.txt"
# the rows of tests/cases/sheet/f5_hot.txt (tt and ff MOS sections at 125 C, no corner of
# the specification): each, run alone, must lose data, as README.md states
n=0
while read -r rc corner rest; do
  case $rc in ''|'#'*) continue;; esac
  n=$((n + 1))
  printf '%s %s %s\n' "$rc" "$corner" "$rest" > "$TEST_DIR/hot$n.txt"
  expect_fail "hot$n" "FAIL ${corner%@*} MOS section and VDD at ${corner#*@} C, CLK slew .*: [0-9]+ of 40 bits wrong" ind5c "hot$n" "build/doc/$rc.md" "$rc" "$TEST_DIR/hot$n.txt"
done < tests/cases/sheet/f5_hot.txt
[ "$n" -ge 4 ] || bad "tests/cases/sheet/f5_hot.txt has $n rows, 4 expected"
finish 35_sheet_f5
