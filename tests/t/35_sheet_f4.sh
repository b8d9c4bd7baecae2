#!/usr/bin/env bash
# F4 (the DITAP specification, §7 and §8: the lowest clock rate that still holds data at
# 125 C) of each regenerated datasheet (build/doc/<cell>.md) against an independent
# simulation: char/check/sheet/indep_sheet.tcl f4 (its own decks and measures, no code of
# the datasheet runs) on the extracted netlist, per process (tt, ss, ff at 125 C) and clock
# phase: the flop must hold after the page's longest phase (both captured values) and must
# not hold after 1.25 x it.
# Planted copies of the first cell's page at ff (the shortest phases, the fastest runs),
# each failure naming its figure (expect_fail): the CLK high phase 1.06 x the page's (above
# the independent deck's own limit, 1.02 to 1.04 x the page's there: it does not hold) and
# 0.78 x it (the run at 1.25 x it, below that limit, still holds); the CLK low phase given as "> 1000.000" (held
# at the greatest phase searched: the run at 1 ms does not hold); a garbled value; the F4
# table removed; no page; no netlist.
# reads: build/doc/<cell>.md build/<cell>/<cell>.pex.spice build/lib/ditap_typ_1p20V_25C.lib build/lib/ditap_slow_1p08V_125C.lib build/lib/ditap_fast_1p32V_m40C.lib
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/35_sheet_f4}
mkdir -p "$TEST_DIR"; cd "$TOP" || exit 1
. "$TOP/tests/cases/sheet/lib.sh"
[ -f "$SPEC" ] || { bad "no specification $SPEC"; finish 35_sheet_f4; }
cells=$(sheet_cells)
[ -n "$cells" ] || { bad "no cell with a datasheet"; finish 35_sheet_f4; }
# run CASE PAGE CELL [CORNERS] [NETLIST]
ind() { tclsh "$INDEP" f4 -page "$2" -net "${5:-build/$3/$3.pex.spice}" -cell "$3" -libdir build/lib -spec "$SPEC" -out "$TEST_DIR/sim_$1" -corners "${4:-tt ss ff}" -jobs "${INDEP_JOBS:-2}"; }
for c in $cells; do t0=$(date +%s); expect pass "real_$c" ind "real_$c" "build/doc/$c.md" "$c"; echo "wall time of real_$c: $(( $(date +%s) - t0 )) s"; done

c=$(echo "$cells" | head -n 1)
P=build/doc/$c.md
T4="| process at"
H=$(awk -F'|' '/^\| process at/ { for (i = 2; i < NF; i++) if ($i ~ /CLK high/) { gsub(/^ +| +$/, "", $i); print $i }; exit }' "$P")
L=$(awk -F'|' '/^\| process at/ { for (i = 2; i < NF; i++) if ($i ~ /CLK low/) { gsub(/^ +| +$/, "", $i); print $i }; exit }' "$P")
[ -n "$H" ] && [ -n "$L" ] || { bad "no CLK high / CLK low columns in the F4 table of $P"; finish 35_sheet_f4; }
x=$(pget "$P" "$T4" ff "$H")
case $x in ''|*'>'*) bad "ff CLK high of $P is '$x': the planted cases need a phase found by the search"; finish 35_sheet_f4;; esac
up=$(awk -v x="$x" 'BEGIN { printf "%.3f", x * 1.06 }'); dn=$(awk -v x="$x" 'BEGIN { printf "%.3f", x * 0.78 }')
pset "$P" "$TEST_DIR/up.md" "$T4" ff "$H" "$up" && expect_fail up "FAIL F4 ff CLK high: does not hold after a phase of [0-9.]+ us, the page's longest T" ind up "$TEST_DIR/up.md" "$c" ff
pset "$P" "$TEST_DIR/dn.md" "$T4" ff "$H" "$dn" && expect_fail dn "FAIL F4 ff CLK high: still holds after a phase of [0-9.]+ us, 1\.25 x the page's longest T" ind dn "$TEST_DIR/dn.md" "$c" ff
pset "$P" "$TEST_DIR/bound.md" "$T4" ff "$L" "> 1000.000" && expect_fail bound "FAIL F4 ff CLK low: does not hold after a phase of 1000 us, the page.s bound" ind bound "$TEST_DIR/bound.md" "$c" ff
pset "$P" "$TEST_DIR/garbled.md" "$T4" ss "$H" "5.8o3" && expect_fail garbled "FAIL page: F4 longest T, ss, CLK high is '5\.8o3', not a number" ind garbled "$TEST_DIR/garbled.md" "$c" ss
awk '/^\| process at/ { skip = 1 } skip && !/^\|/ { skip = 0 } !skip { print }' "$P" > "$TEST_DIR/notable.md"
expect_fail notable "FAIL page .*notable\.md: no table after '\*\*F4,'" ind notable "$TEST_DIR/notable.md" "$c" ff
expect_fail nopage "FAIL cannot read .*/nopage\.md" ind nopage "$TEST_DIR/nopage.md" "$c" ff
expect_fail nonet "FAIL cannot read .*/none\.spice" ind nonet "$P" "$c" ff "$TEST_DIR/none.spice"
finish 35_sheet_f4
