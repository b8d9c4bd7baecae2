#!/usr/bin/env bash
# F4 (the DITAP specification, §7 and §8: the lowest clock rate that still holds data at
# 125 C) of each regenerated datasheet (build/doc/<cell>.md) against an independent
# simulation: char/check/sheet/indep_sheet.tcl f4 (its own decks and measures, no code of
# the characteriser) on the extracted netlist, per row of the page's F4 table (a process at
# 125 C and a CLK transition): a clock of 50 % duty at the page's lowest clock rate must
# hold every capture, with the stimulus of the case "c-f4-hold-50pct"
# (tests/fixtures/cases/c-f4-hold-50pct.md) at its output load and at the least load index
# of the Liberty tables, and one at that rate / 1.25 must not; the corner at 125 C must have
# a row at its Liberty CLK max_transition, and such a row must give that max_transition.
# Planted copies of the first cell's page (expect_fail, each failure naming its figure): the
# ff rate 0.83 x the page's (a longer period than the flop holds: it does not hold) and 1.3
# x it (a rate / 1.25 that still holds); the ff rate given as "< 0.5" (a bound the flop
# does not hold at); the ss row at the CLK max_transition with another slew, and without
# that row; a garbled rate; the F4 table removed; no page; no netlist.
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
R="lowest clock rate (kHz)"
x=$(pget "$P" "$T4" ff "$R")
case $x in ''|*'<'*) bad "ff lowest clock rate of $P is '$x': the planted cases need a rate found by the search"; finish 35_sheet_f4;; esac
up=$(awk -v x="$x" 'BEGIN { printf "%.1f", x * 1.3 }'); dn=$(awk -v x="$x" 'BEGIN { printf "%.1f", x * 0.83 }')
pset "$P" "$TEST_DIR/dn.md" "$T4" ff "$R" "$dn" && expect_fail dn "FAIL F4 ff, CLK transition [0-9.]+ ns, load [0-9.]+ pF: a 50 % clock at [0-9.]+ kHz does not hold \(the page's lowest clock rate\)" ind dn "$TEST_DIR/dn.md" "$c" ff
pset "$P" "$TEST_DIR/up.md" "$T4" ff "$R" "$up" && expect_fail up "FAIL F4 ff, CLK transition [0-9.]+ ns: a 50 % clock at [0-9.]+ kHz, 1\.25 x the page's longest period, still holds at every load" ind up "$TEST_DIR/up.md" "$c" ff
pset "$P" "$TEST_DIR/bound.md" "$T4" ff "$R" "< 0.5" && expect_fail bound "FAIL F4 ff, CLK transition [0-9.]+ ns, load [0-9.]+ pF: a 50 % clock at 0\.5 kHz does not hold \(the page's bound\)" ind bound "$TEST_DIR/bound.md" "$c" ff
# the ss row at the CLK max_transition: another slew, and the row left out
grep -q '^| ss | .* (CLK max_transition) |' "$P" || bad "$P has no ss row at the CLK max_transition"
awk -F'|' 'BEGIN { OFS = "|" } /^\| ss \| .* \(CLK max_transition\) \|/ { $4 = " 1.0000 (CLK max_transition) " } { print }' "$P" > "$TEST_DIR/maxslew.md"
expect_fail maxslew "FAIL F4 ss: the row at the CLK max_transition gives 1\.0000 ns, the Liberty's CLK max_transition is" ind maxslew "$TEST_DIR/maxslew.md" "$c" ss
grep -v '^| ss | .* (CLK max_transition) |' "$P" > "$TEST_DIR/nomax.md"
expect_fail nomax "FAIL F4 ss: the corner at 125 C has no row at its CLK max_transition" ind nomax "$TEST_DIR/nomax.md" "$c" ss
pset "$P" "$TEST_DIR/garbled.md" "$T4" ff "$R" "31o7.2" && expect_fail garbled "FAIL page: F4 ff lowest clock rate is '31o7\.2', not a rate" ind garbled "$TEST_DIR/garbled.md" "$c" ff
awk '/^\| process at/ { skip = 1 } skip && !/^\|/ { skip = 0 } !skip { print }' "$P" > "$TEST_DIR/notable.md"
expect_fail notable "FAIL page .*notable\.md: no table after '\*\*F4,'" ind notable "$TEST_DIR/notable.md" "$c" ff
expect_fail nopage "FAIL cannot read .*/nopage\.md" ind nopage "$TEST_DIR/nopage.md" "$c" ff
expect_fail nonet "FAIL cannot read .*/none\.spice" ind nonet "$P" "$c" ff "$TEST_DIR/none.spice"
finish 35_sheet_f4
