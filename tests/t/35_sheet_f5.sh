#!/usr/bin/env bash
# F5 (the DITAP specification, §7 and §8: the clock slew limit, data changing in either
# clock phase) of each regenerated datasheet (build/doc/<cell>.md) against an independent
# simulation: char/check/sheet/indep_sheet.tcl f5 (its own data sequence, decks and
# measures) on the extracted netlist at each corner: every value must be captured at a CLK
# slew of 0.97 x the page's limit and not at 1.03 x it (the independent sequence's own
# limit lay within 1 % of the characterisation's at tt, ss and ff, 2026-12-17). The gate
# on the Liberty CLK max_transition is tests/t/35_sheet_limit.sh.
# Planted copies of the first cell's page at ff, each failure naming its figure
# (expect_fail): the limit 1.06 x the page's (the run at 0.97 x it does not capture) and
# 0.94 x it (the run at 1.03 x it still captures); "> 20" (the run at 20 ns does not
# capture); a garbled value; no page.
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

c=$(echo "$cells" | head -n 1)
P=build/doc/$c.md
T5="| corner | clock slew limit"
x=$(pget "$P" "$T5" ff "clock slew limit (ns)")
case $x in ''|*'>'*) bad "ff clock slew limit of $P is '$x': the planted cases need a limit found by the search"; finish 35_sheet_f5;; esac
up=$(awk -v x="$x" 'BEGIN { printf "%.3f", x * 1.06 }'); dn=$(awk -v x="$x" 'BEGIN { printf "%.3f", x * 0.94 }')
pset "$P" "$TEST_DIR/up.md" "$T5" ff "clock slew limit (ns)" "$up" && expect_fail up "FAIL F5 ff: does not capture every value at a CLK slew of [0-9.]+ ns, 0\.97 x the page's limit" ind up "$TEST_DIR/up.md" "$c" ff
pset "$P" "$TEST_DIR/dn.md" "$T5" ff "clock slew limit (ns)" "$dn" && expect_fail dn "FAIL F5 ff: still captures every value at a CLK slew of [0-9.]+ ns, 1\.03 x the page's limit" ind dn "$TEST_DIR/dn.md" "$c" ff
pset "$P" "$TEST_DIR/bound.md" "$T5" ff "clock slew limit (ns)" "> 20" && expect_fail bound "FAIL F5 ff: does not capture every value at a CLK slew of 20 ns, the page's bound" ind bound "$TEST_DIR/bound.md" "$c" ff
pset "$P" "$TEST_DIR/garbled.md" "$T5" tt "clock slew limit (ns)" "2.4b7" && expect_fail garbled "FAIL page: F5 clock slew limit, tt is '2\.4b7', not a number" ind garbled "$TEST_DIR/garbled.md" "$c" tt
expect_fail nopage "FAIL cannot read .*/nopage\.md" ind nopage "$TEST_DIR/nopage.md" "$c" ff
finish 35_sheet_f5
