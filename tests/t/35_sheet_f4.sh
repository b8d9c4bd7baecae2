#!/usr/bin/env bash
# F4 (the DITAP specification, §7 and §8: the lowest clock rate that still holds data at
# 125 C) of each regenerated datasheet (build/doc/<cell>.md) against an independent
# simulation: char/check/sheet/indep_sheet.tcl f4 (its own decks and measures, no code of
# the characteriser) on the extracted netlist, per row of the page's F4 table (a process at
# 125 C and a CLK transition): a clock of 50 % duty at the page's lowest clock rate must
# hold every capture, with the stimulus of the case "c-f4-hold-50pct"
# (tests/fixtures/cases/c-f4-hold-50pct.md) at its output load and at the least load index
# of the Liberty tables, and one at the page's rate at and below which data is lost must
# not, at the least load; the corner at 125 C must have a row at its Liberty CLK
# max_transition, and such a row must give that max_transition.
# Then indep_sheet.tcl f4case runs, for every cell, the rows of tests/cases/sheet/f4_rows.txt
# (the case "c-f4-below-rate", tests/fixtures/cases/c-f4-below-rate.md, and rows around the
# rates) with that case's stimulus, and what the datasheet's and README.md's F4 tables say
# of each row must agree with the run; the README's F4 rows must be the datasheet's.
# Planted copies of the first cell's page (expect_fail, each failure naming its figure): the
# ff rate 0.83 x the page's (a longer period than the flop holds: it does not hold); the ff
# rate that loses data at 0.98 x the lowest clock rate (above the rate found: it still
# holds) and at the lowest clock rate itself; the ff rate given as "< 0.5" (a bound the
# flop does not hold at); the ss row at the CLK max_transition with another slew, and
# without that row; garbled rates; the F4 table removed; no page; no netlist.
# Planted for f4case, on dfpt_tspc_1 (each a copy under TEST_DIR): the README's claim
# before this check, that below the lowest clock rate the flops lose data (the tt row's
# rate that loses data set to its lowest clock rate, in the page and the README), on a row
# at 1050.0 kHz at tt, between the rate found and the lowest clock rate, which holds (the
# case's row at 1004.0 kHz, the rate found, lies within 0.02 VDD of VDD/2 and is no planted
# case); the ss row at the CLK max_transition holding from 700.0 kHz
# and losing data at 650.0 kHz, on the case's row at 713.0 kHz, which loses data; a README
# figure one printed unit off the datasheet's; a README without its F4 table, with a garbled
# rate, and none; an unparsed row.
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
L="loses data at and below (kHz)"
lo=$(awk -v x="$x" 'BEGIN { printf "%.1f", x * 0.98 }'); dn=$(awk -v x="$x" 'BEGIN { printf "%.1f", x * 0.83 }')
pset "$P" "$TEST_DIR/dn.md" "$T4" ff "$R" "$dn" && expect_fail dn "FAIL F4 ff, CLK transition [0-9.]+ ns, load [0-9.]+ pF: a 50 % clock at [0-9.]+ kHz does not hold \(the page's lowest clock rate\)" ind dn "$TEST_DIR/dn.md" "$c" ff
pset "$P" "$TEST_DIR/lost.md" "$T4" ff "$L" "$lo" && expect_fail lost "FAIL F4 ff, CLK transition [0-9.]+ ns, load [0-9.]+ pF: a 50 % clock at [0-9.]+ kHz, the page's rate at and below which data is lost, still holds" ind lost "$TEST_DIR/lost.md" "$c" ff
pset "$P" "$TEST_DIR/lostrate.md" "$T4" ff "$L" "$x" && expect_fail lostrate "FAIL F4 ff, CLK transition [0-9.]+ ns: the page loses data at and below $(re_quote "$x") kHz, not below its lowest clock rate" ind lostrate "$TEST_DIR/lostrate.md" "$c" ff
pset "$P" "$TEST_DIR/bound0.md" "$T4" ff "$R" "< 0.5" && pset "$TEST_DIR/bound0.md" "$TEST_DIR/bound.md" "$T4" ff "$L" "-" && expect_fail bound "FAIL F4 ff, CLK transition [0-9.]+ ns, load [0-9.]+ pF: a 50 % clock at 0\.5 kHz does not hold \(the page's bound\)" ind bound "$TEST_DIR/bound.md" "$c" ff
# the ss row at the CLK max_transition: another slew, and the row left out
grep -q '^| ss | .* (CLK max_transition) |' "$P" || bad "$P has no ss row at the CLK max_transition"
awk -F'|' 'BEGIN { OFS = "|" } /^\| ss \| .* \(CLK max_transition\) \|/ { $4 = " 1.0000 (CLK max_transition) " } { print }' "$P" > "$TEST_DIR/maxslew.md"
expect_fail maxslew "FAIL F4 ss: the row at the CLK max_transition gives 1\.0000 ns, the Liberty's CLK max_transition is" ind maxslew "$TEST_DIR/maxslew.md" "$c" ss
grep -v '^| ss | .* (CLK max_transition) |' "$P" > "$TEST_DIR/nomax.md"
expect_fail nomax "FAIL F4 ss: the corner at 125 C has no row at its CLK max_transition" ind nomax "$TEST_DIR/nomax.md" "$c" ss
pset "$P" "$TEST_DIR/garbled.md" "$T4" ff "$R" "31o7.2" && expect_fail garbled "FAIL page: F4 ff lowest clock rate is '31o7\.2', not a rate" ind garbled "$TEST_DIR/garbled.md" "$c" ff
pset "$P" "$TEST_DIR/garbledl.md" "$T4" ff "$L" "49o1.2" && expect_fail garbledl "FAIL page: F4 ff loses data at and below '49o1\.2', not a rate" ind garbledl "$TEST_DIR/garbledl.md" "$c" ff
awk '/^\| process at/ { skip = 1 } skip && !/^\|/ { skip = 0 } !skip { print }' "$P" > "$TEST_DIR/notable.md"
expect_fail notable "FAIL page .*notable\.md: no table after '\*\*F4,'" ind notable "$TEST_DIR/notable.md" "$c" ff
expect_fail nopage "FAIL cannot read .*/nopage\.md" ind nopage "$TEST_DIR/nopage.md" "$c" ff
expect_fail nonet "FAIL cannot read .*/none\.spice" ind nonet "$P" "$c" ff "$TEST_DIR/none.spice"

# ---- f4case: the rows of tests/cases/sheet/f4_rows.txt against the datasheet and the README
# run4c LABEL PAGE CELL ROWS [README]
run4c() { tclsh "$INDEP" f4case -page "$2" -net "build/$3/$3.pex.spice" -cell "$3" -libdir build/lib -spec "$SPEC" -out "$TEST_DIR/sim_$1" -corners "tt ss ff" -jobs "${INDEP_JOBS:-2}" -rows "$4" -readme "${5:-README.md}"; }
for c in $cells; do t0=$(date +%s); expect pass "rows_$c" run4c "rows_$c" "build/doc/$c.md" "$c" tests/cases/sheet/f4_rows.txt; echo "wall time of rows_$c: $(( $(date +%s) - t0 )) s"; done
if [ ! -f build/doc/dfpt_tspc_1.md ]; then bad "no datasheet of dfpt_tspc_1: the planted f4case cases need it"; finish 35_sheet_f4; fi
P=build/doc/dfpt_tspc_1.md
TR="| cell | process at"
row() { printf '# deliberate test row\n%s\n' "$2" > "$TEST_DIR/$1.txt"; }
row tt "dfpt_tspc_1 tt 0.1 1050.0 0.001"
row ssmax "dfpt_tspc_1 ss 2.5074 713.0 0.001"
row cheap "dfpt_tspc_1 ff 0.1 6001.5 0.010"
# the README's former claim: below the lowest clock rate the flops lose data
rt=$(pget "$P" "$T4" tt "$R")
pset "$P" "$TEST_DIR/tlost.md" "$T4" tt "$L" "$rt" && pset README.md "$TEST_DIR/README.tlost.md" "$TR" dfpt_tspc_1 "$L" "$rt" && \
  expect_fail tlost "FAIL F4 tt at 125 C, CLK transition 0\.1000 ns, a 50 % clock at 1050\.0 kHz, load 0\.001 pF holds .*; the datasheet says it loses data: its row tt at 0\.1000 ns loses data at and below $(re_quote "$rt") kHz" \
  run4c tlost "$TEST_DIR/tlost.md" dfpt_tspc_1 "$TEST_DIR/tt.txt" "$TEST_DIR/README.tlost.md"
grep -q "FAIL .*the README says it loses data" "$TEST_DIR/tlost.out" || bad "tlost: the README's planted rate is not named"
# the ss row at the CLK max_transition holding from 700.0 kHz (and losing data at 650.0 kHz)
set_ssmax() { awk -F'|' -v a="$2" -v b="$3" 'BEGIN { OFS = "|" } /\| ss \| .* \(CLK max_transition\) \|/ { $(NF - a) = " 700.0 "; $(NF - b) = " 650.0 " } { print }' "$1"; }
set_ssmax "$P" 3 2 > "$TEST_DIR/ssmax.md"
awk '/^\| dfpt_tspc_1 \| ss \| .* \(CLK max_transition\) \|/ { n = split($0, f, "|"); f[n - 2] = " 700.0 "; f[n - 1] = " 650.0 "; s = f[1]; for (i = 2; i <= n; i++) s = s "|" f[i]; print s; next } { print }' README.md > "$TEST_DIR/README.ssmax.md"
grep -q '| 700.0 | 650.0 |' "$TEST_DIR/README.ssmax.md" && grep -q '| 700.0 | 650.0 |' "$TEST_DIR/ssmax.md" || bad "ssmax: the planted rates are not in the copies"
expect_fail ssmax "FAIL F4 ss at 125 C, CLK transition 2\.5074 ns, a 50 % clock at 713\.0 kHz, load 0\.001 pF loses data .*; the datasheet says it holds: its row ss at 2\.5074 ns \(CLK max_transition\) holds from 700\.0 kHz" \
  run4c ssmax "$TEST_DIR/ssmax.md" dfpt_tspc_1 "$TEST_DIR/ssmax.txt" "$TEST_DIR/README.ssmax.md"
grep -q "FAIL .*the README says it holds" "$TEST_DIR/ssmax.out" || bad "ssmax: the README's planted rate is not named"
# a README figure one printed unit off the datasheet's
ru=$(awk -v x="$rt" 'BEGIN { printf "%.1f", x + 0.1 }')
pset README.md "$TEST_DIR/README.unit.md" "$TR" dfpt_tspc_1 "$R" "$ru" && expect_fail readme_unit "FAIL F4 of dfpt_tspc_1, tt at 0\.1000 ns, lowest clock rate: README '$(re_quote "$ru")', datasheet '$(re_quote "$rt")'" run4c readme_unit "$P" dfpt_tspc_1 "$TEST_DIR/cheap.txt" "$TEST_DIR/README.unit.md"
pset README.md "$TEST_DIR/README.garbled.md" "$TR" dfpt_tspc_1 "$L" "9o2.1" && expect_fail readme_garbled "FAIL .*README\.garbled\.md: F4 tt loses data at and below '9o2\.1', not a rate" run4c readme_garbled "$P" dfpt_tspc_1 "$TEST_DIR/cheap.txt" "$TEST_DIR/README.garbled.md"
grep -v '^| dfpt_tspc_1 |\|^| dfnt_tspc_1 |\|^| cell |\|^|---|---|---|---|---|$' README.md > "$TEST_DIR/README.notable.md"
expect_fail readme_notable "FAIL .*README\.notable\.md: no table '\| cell \| \.\.\.' under '## Limits of the dynamic flops'" run4c readme_notable "$P" dfpt_tspc_1 "$TEST_DIR/cheap.txt" "$TEST_DIR/README.notable.md"
expect_fail readme_none "FAIL cannot read .*/README\.none\.md" run4c readme_none "$P" dfpt_tspc_1 "$TEST_DIR/cheap.txt" "$TEST_DIR/README.none.md"
# an unparsed row
row unparsed "dfpt_tspc_1 tt 0.1 1004.0"
expect_fail unparsed "FAIL .*unparsed\.txt: unparsed row 'dfpt_tspc_1 tt 0\.1 1004\.0'" run4c unparsed "$P" dfpt_tspc_1 "$TEST_DIR/unparsed.txt"
finish 35_sheet_f4
