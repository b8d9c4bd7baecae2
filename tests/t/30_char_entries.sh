#!/usr/bin/env bash
# Each Liberty entry type (delay, transition, setup, hold, min_pulse_width, pin
# capacitance, internal power, leakage, CLK and D max_transition, function, sense and edge)
# of every characterised cell (cells/<cell>/char.tcl) against the independent simulation of
# char/check/indep.sh (its own decks and measures, no code of the characteriser; the clock
# edge at which the cell captures found by its own edge probe), compared by
# char/check/indep_cmp.sh ... entries, at one corner of the DITAP specification, §2: tt
# here; 30_char_entries_ss.sh and 30_char_entries_ff.sh run this file at ss and ff
# (ENTRIES_CORNER). The committed Liberty file of the corner (views/lib, or INDEP_LIBDIR)
# must pass. For each cell, planted copies must fail, each naming its figure on a failure
# line (expect_fail, tests/cases/char/lib.sh); entries named by the clock edge are those of
# the cell's edge (for a cell that captures at the falling CLK edge: falling_edge,
# setup_falling, hold_falling, clocked_on "!CLK"; "the other edge" below is then rising):
#   each entry type set to twice and half the independent value; rise and fall exchanged
#   (delay, transition, setup, hold, internal power: the D pin's for a D change in the
#   phase after the capturing edge, when "Q_N"); two CLK "when" states exchanged; the
#   least for the greatest (a capacitance set to its range's least, a range written greatest
#   first); the least and greatest leakage states exchanged; a swapped sense (Q_N function
#   IQ, the arc on the other edge, the arc positive_unate, next_state !D, clocked_on of the
#   other edge, setup and hold on the other edge, a hold value of the other sign); a
#   negative setup value (simulated and judged: it fails, the cell's setup is positive
#   there); min_pulse_width doubled, halved and below the triangular pulse; the CLK
#   max_transition above the slew at which capture fails, above the greatest slew index, and
#   halved (then 10 % above it still captures); the D max_transition doubled (not the
#   greatest index) and four times (capture fails, D ramps longer than a phase); a missing
#   leakage state, a garbled number, a missing simulation result; an internal_power group
#   without "when" on CLK and on D (a copy of the pin's first group); the D group of
#   "!Q_N" left out; a results file of the characteriser without its list of unsettled
#   leakage states.
# The leakage states that do not settle (the rule of the Liberty header) are printed beside
# those of the characteriser's results file (build/char/pex/<corner>/<cell>.res).
# Setup (rise, [3][2]) and min_pulse_width (HIGH, [1]) planted just inside the bracket's
# margin of the bisection value pass, just past it fail, on both sides.
# A legal negative hold value must pass: the hold of D falling (else of D rising) found by
# the independent bisection (char/check/indep_bisect.sh), which must be negative, is
# planted and must be simulated and judged "ok"; 0.1 ns more negative fails. The negative
# setup and the hold of the other sign are planted on D falling (else rising) where the
# setup is positive (the hold negative).
# Planted values are made from the independent values (the simulated figure as the real
# comparison prints it; for setup, hold and min_pulse_width the bisection's value), so
# that each case fails for its own figure whether or not the committed value agrees.
# Setup, hold, min_pulse_width and max_transition cases are simulated again with the
# planted value (the check brackets the Liberty value; of setup, hold and pulse widths only
# the planted figure's simulations, the other figures, unchanged in the copy, keep those of
# the first simulation); the rest reuse the simulation.
# Failures are keyed (tests/cases/char/lib.sh expect_keyed; tests/cases/expect_fail.sh):
# each comparison of the committed file out of limit on a line "FAIL case `<cell> <corner>:
# <figure>`" (the checker's name of the comparison), a planted case that is not caught
# "FAIL case `<cell> <corner> case <label>`", so that the row of this test in UNMET.md
# names each failing case it covers (tests/run.sh, step 3).
# The listing rule on the real checker (row 2 of the case c-listed-miss,
# tests/fixtures/cases/c-listed-miss.md): a copy of the committed Liberty file with the D pin
# internal rise_power and fall_power exchanged in every cell (a swapped sense that the
# total energy check cannot see) is compared with each cell's simulation (no new
# simulation), and its keyed failures, judged by `tests/run.sh --judge-listed` against
# this test's row in UNMET.md, must be refused, naming a D pin energy of each cell.
# reads: build/<cell>/<cell>.pex.spice build/char/pex/tt/<cell>.res build/char/pex/ss/<cell>.res build/char/pex/ff/<cell>.res
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
CORNER=${ENTRIES_CORNER:-tt}
NAME=30_char_entries$( [ "$CORNER" = tt ] || echo "_$CORNER" )
TEST_DIR=${TEST_DIR:-$TOP/build/tests/$NAME}
mkdir -p "$TEST_DIR"; cd "$TOP" || exit 1
. "$TOP/tests/cases/char/lib.sh"
LIBDIR=${INDEP_LIBDIR:-views/lib}
# the corner's Liberty file: the kit Liberty of §2 with sg13g2_stdcell_ read as ditap_
kl=$(awk -F'|' -v c="$CORNER" '/^## §2/ {s = 1; next} /^## / {s = 0} s && NF > 6 { x = $2; gsub(/ /, "", x); if (x == c) { y = $3; gsub(/ /, "", y); print y } }' "$SPEC")
[ -n "$kl" ] || { bad "corner $CORNER not in the specification §2 ($SPEC)"; finish $NAME; }
L=$LIBDIR/${kl/sg13g2_stdcell_/ditap_}.lib
for f in "$L" "$SPEC"; do [ -f "$f" ] || bad "missing $f"; done
CELLS=$(char_cells) || bad "no characterised cell"
[ "$fails" -eq 0 ] || finish $NAME
BASE=$TEST_DIR

# The listed-miss case (the runner's listing rule, tests/run.sh): a copy of the committed
# Liberty file with the D pin internal rise_power and fall_power tables exchanged in every
# cell, compared for each cell with the cell's simulation below; its keyed failures, as
# this test would print them for the committed file, judged by `tests/run.sh
# --judge-listed` against the row of this test in UNMET.md must be refused, naming a D
# pin energy of each cell (each row names only the cases that fail now).
DSWAP=$BASE/listed_dswap.lib
rm -f "$BASE/listed_dswap.test.out"
awk '
  /^  cell \(/ { c = $0; sub(/^  cell \( *"?/, "", c); sub(/"? *\).*$/, "", c); p = "" }
  /^ *pin *\(/ { p = $0; sub(/^ *pin *\( *"?/, "", p); sub(/"? *\).*$/, "", p) }
  p == "D" && /^ *rise_power *\(/ { sub(/rise_power/, "fall_power"); n[c]++; print; next }
  p == "D" && /^ *fall_power *\(/ { sub(/fall_power/, "rise_power"); n[c]++; print; next }
  { print }
  END { for (x in n) print x, n[x] > "/dev/stderr" }' "$L" > "$DSWAP" 2> "$BASE/listed_dswap.counts"
for c in $CELLS; do
  k=$(awk -v c="$c" '$1 == c { print $2 }' "$BASE/listed_dswap.counts")
  if [ -z "$k" ] || [ $(( k % 2 )) -ne 0 ]; then
    bad "listed_dswap: the D pin rise_power and fall_power of $c not exchanged in pairs (${k:-0} tables) in the copy of $L"; rm -f "$DSWAP"
  fi
done

# every case of one cell $CELL, in TEST_DIR/<cell>/
cell_entries() {
NET=build/$CELL/$CELL.pex.spice
[ -f "$NET" ] || { bad "missing $NET"; return; }
t0=$(date +%s)
if ! bash char/check/indep.sh "$NET" $CELL "$CORNER" "$L" "$SPEC" "$TEST_DIR/sim" all > "$TEST_DIR/sim.out" 2>&1; then
  bad "$CELL: independent simulation failed: $(tail -n 2 "$TEST_DIR/sim.out" | tr '\n' ' ')"; return
fi
SIM=$TEST_DIR/sim/sim.txt
# the characteriser's results file of the corner: its list of unsettled leakage states is
# set beside the independent one (reported, not judged)
RES=build/char/pex/$CORNER/$CELL.res
[ -f "$RES" ] || bad "missing $RES (the unsettled leakage states of the characteriser)"
CMP() { bash char/check/indep_cmp.sh "$1" "$2" $CELL entries ${RES_:-$RES}; }
expect_keyed "$CELL $CORNER" real CMP "$SIM" "$L"
# the listed-miss case: the same simulation against the copy with the D pin internal
# rise_power and fall_power exchanged (made once for every cell, below), its failures keyed
# as those of the committed file would be, judged after the last cell
if [ -f "$DSWAP" ]; then
  CMP "$SIM" "$DSWAP" > "$TEST_DIR/listed_dswap.out" 2>&1; rc_=$?
  if [ $rc_ -ne 0 ]; then keyed_failures "$CELL $CORNER" real "$TEST_DIR/listed_dswap.out" $rc_ >> "$BASE/listed_dswap.test.out"
  else case_bad listed_dswap "the copy with the D pin rise_power and fall_power exchanged passes the comparison"; fi
fi
grep -E '^  info leakage unsettled' "$TEST_DIR/real.out" | sed 's/^  info /unsettled leakage states of '"$CELL"' at '"$CORNER"': /'
if ! bash char/check/indep_bisect.sh "$NET" $CELL "$CORNER" "$L" "$SPEC" "$TEST_DIR/bisect" > "$TEST_DIR/bisect.out" 2>&1; then
  bad "independent bisection failed: $(tail -n 2 "$TEST_DIR/bisect.out" | tr '\n' ' ')"
fi
echo "independent values at $CORNER (bisection, beside the Liberty values):"; sed 's/^/  /' "$TEST_DIR/bisect.out"

C="cell($CELL)"
# key of a table value: PIN TYPE TABLE I J (tabkey); of an internal_power value: PIN WHEN
# TABLE X (values[1][X] of the group of PIN whose "when" is WHEN; "" = without when)
tk() { tabkey "$L" $CELL "$@"; }
# get VAR CMD...: VAR set to the output of CMD; a failure or an empty output is a FAIL
# naming what was looked for
get() { local v; printf -v "$1" '%s' ""; v=$("${@:2}") && [ -n "$v" ] || { bad "$1 not found: ${*:2}"; return 1; }; printf -v "$1" '%s' "$v"; }
ipkey() {
  awk -f "$FLAT" "$L" | awk -F'\t' -v p="$1" -v w="$2" -v t="$3" -v x="$4" -v c="cell($CELL)/" '
    { k = $2; sub(/^library\([^)]*\)\//, "", k); K[NR] = k; V[k] = $3 }
    END {
      for (i = 1; i <= NR; i++) if (index(K[i], c) == 1 && K[i] ~ ("/pin\\(" p "\\)/internal_power#[0-9]+/(rise|fall)_power\\(")) {
        g = K[i]; sub(/\/(rise|fall)_power\(.*$/, "", g)
        if ((((g "/when") in V) ? V[g "/when"] : "") == w && !(g in G)) { G[g] = 1; n++; hit = g }
      }
      if (n != 1) { print "ipkey: " n + 0 " internal_power groups of " p " with when \"" w "\"" > "/dev/stderr"; exit 1 }
      for (i = 1; i <= NR; i++) if (index(K[i], hit "/" t "(") == 1 && K[i] ~ ("/values\\[1\\]\\[" x "\\]$")) { print K[i]; exit }
      exit 1
    }'
}
get DL45 tk Q_N $ARC cell_rise 4 5; get DF45 tk Q_N $ARC cell_fall 4 5
get TR45 tk Q_N $ARC rise_transition 4 5; get TF45 tk Q_N $ARC fall_transition 4 5; get TF77 tk Q_N $ARC fall_transition 7 7
get SR tk D setup_$CE rise_constraint 3 2; get SF tk D setup_$CE fall_constraint 3 2
get HR tk D hold_$CE rise_constraint 3 2; get HF tk D hold_$CE fall_constraint 3 2
get MH1 tk CLK min_pulse_width rise_constraint 1 1; get ML1 tk CLK min_pulse_width fall_constraint 1 1
get MH2 tk CLK min_pulse_width rise_constraint 1 2
# the Q_N rise_power value of greatest magnitude at the compared points (small energies
# are within the 0.2 fJ limit when doubled); its fall_power at the same point
read -r PP PR < <(awk -f "$FLAT" "$L" | awk -F'\t' -v c="/cell($CELL)/" '
  index($2, c) && $2 ~ /\/pin\(Q_N\)\/internal_power#[0-9]+\/rise_power\([^)]*\)\/values\[(1\]\[1|2\]\[2|4\]\[5|7\]\[7)\]$/ {
    v = $3 < 0 ? -$3 : $3; if (v > m) { m = v; k = $2 } }
  END { sub(/^library\([^)]*\)\//, "", k); p = k; sub(/^.*\/values/, "", p); print p, k }')
PF=${PR/rise_power/fall_power}
[ -n "$PR" ] || bad "no rise_power of Q_N at the compared points in $L"
PPR=$(re_quote "$PP")
get CKF_A ipkey CLK '!D&Q_N' fall_power 2; get CKF_B ipkey CLK 'D&!Q_N' fall_power 2
get DRC ipkey D 'Q_N' rise_power 2; get DFC ipkey D 'Q_N' fall_power 2
# (a figure not found is a FAIL above; the cases that need it fail as "cannot make the copy")
RE() { re_quote "$1"; }

# comparator-only cases: NAME REGEX then a plant command on a copy TEST_DIR/NAME.lib
lib_case() {
  local name=$1 re=$2; shift 2
  if "$@"; then expect_fail "$name" "$re" CMP "$SIM" "$TEST_DIR/$name.lib"; else case_bad "$name" "cannot make the copy"; fi
}
# the simulated value S of the figure NAME, as the real comparison printed it (planted
# values are made from S, so that a case fails for its own figure whether or not the
# committed value agrees with the simulation)
sv() { awk -v n="$1" 'index($0, "  ok   " n ": Liberty ") == 1 || index($0, "  FAIL " n ": Liberty ") == 1 { sub(/.*, simulation /, ""); sub(/ .*/, ""); print; exit }' "$TEST_DIR/real.out"; }
x() { awk -v v="$1" -v f="$2" 'BEGIN { printf "%.6f", v * f }'; }
# two simulated values apart by more than the limit (R relative, M absolute) of either
apart_q() { [ -n "$1" ] && [ -n "$2" ] || return 0; awk -v a="$1" -v b="$2" -v r="$3" -v m="$4" 'BEGIN { d = a - b; if (d < 0) d = -d; x = a < 0 ? -a : a; y = b < 0 ? -b : b; t = r * (x > y ? x : y); if (t < m) t = m; exit !(d > 1.2 * t) }'; }
apart() { apart_q "$@" || bad "$5: the simulated $1 and $2 are too close for an exchange case"; }
# a simulated value large enough for its doubled and halved copies to leave the limit M
big() { [ -n "$1" ] || return 0; awk -v a="$1" -v m="$2" 'BEGIN { exit !((a < 0 ? -a : a) > 2.5 * m) }' || bad "$3: the simulated $1 is too small for the doubled and halved cases"; }
w1=$(libval "$L" "$C/leakage_power#1/when")
get sDL sv 'cell_rise[4][5]'; get sDF sv 'cell_fall[4][5]'; get sTR sv 'rise_transition[4][5]'; get sTF sv 'fall_transition[4][5]'
get sT77 sv 'fall_transition[7][7]'; get sDC sv 'D rise_capacitance'; get sCC sv 'CLK fall_capacitance'
get sPR sv "Q_N rise_power$PP"; get sPF sv "Q_N fall_power$PP"; get sCKA sv 'CLK fall_power[2] when "!D&Q_N"'; get sCKB sv 'CLK fall_power[2] when "D&!Q_N"'
get sDRC sv 'D rise_power[2] when "Q_N"'; get sDFC sv 'D fall_power[2] when "Q_N"'
get sCL sv cell_leakage_power; get sW1 sv "leakage when \"$w1\""
# the D pin energy of greatest simulated magnitude at [5] (direction and Q_N state) for the
# doubled and halved cases (small energies are within the 0.2 fJ limit when doubled)
read -r DDIR DW sDR5 < <(grep -E '^  (ok  |FAIL) D (rise|fall)_power\[5\] when "!?Q_N": Liberty' "$TEST_DIR/real.out" |
  sed -E 's/^  (ok  |FAIL) D (rise|fall)_power\[5\] when "([^"]*)": Liberty [^,]*, simulation ([^ ]*) .*/\2 \3 \4/' |
  awk '{ a = $3 < 0 ? -$3 : $3; if (a > m) { m = a; l = $0 } } END { print l }')
[ -n "${sDR5:-}" ] || bad "no D power at [5] in $TEST_DIR/real.out"
get DR5 ipkey D "${DW:-}" "${DDIR:-}_power" 5
big "$sPR" 0.0002 "Q_N rise_power$PP"; big "$sCKA" 0.0002 CLK fall_power; big "${sDR5:-}" 0.0002 "D ${DDIR:-}_power"
for f in 2 0.5; do
  lib_case delay_x$f     "FAIL cell_rise\[4\]\[5\]: Liberty"          plant "$L" "$TEST_DIR/delay_x$f.lib" "$DL45" set "$(x "$sDL" $f)"
  lib_case tran_x$f      "FAIL fall_transition\[7\]\[7\]: Liberty"    plant "$L" "$TEST_DIR/tran_x$f.lib" "$TF77" set "$(x "$sT77" $f)"
  lib_case dcap_x$f      "FAIL D rise_capacitance: Liberty"           plant "$L" "$TEST_DIR/dcap_x$f.lib" "$C/pin(D)/rise_capacitance" set "$(x "$sDC" $f)"
  lib_case clkcap_x$f    "FAIL CLK fall_capacitance: Liberty"         plant "$L" "$TEST_DIR/clkcap_x$f.lib" "$C/pin(CLK)/fall_capacitance" set "$(x "$sCC" $f)"
  lib_case power_x$f     "FAIL Q_N rise_power$PPR: Liberty"           plant "$L" "$TEST_DIR/power_x$f.lib" "$PR" set "$(x "$sPR" $f)"
  lib_case clkpower_x$f  "FAIL CLK fall_power\[2\] when \"!D&Q_N\": Liberty" plant "$L" "$TEST_DIR/clkpower_x$f.lib" "$CKF_A" set "$(x "$sCKA" $f)"
  lib_case dpower_x$f    "FAIL D ${DDIR:-}_power\[5\] when \"$(RE "${DW:-}")\": Liberty"  plant "$L" "$TEST_DIR/dpower_x$f.lib" "$DR5" set "$(x "$sDR5" $f)"
  lib_case cell_leak_x$f "FAIL cell_leakage_power: Liberty"           plant "$L" "$TEST_DIR/cell_leak_x$f.lib" "$C/cell_leakage_power" set "$(x "$sCL" $f)"
  lib_case leak_x$f      "FAIL leakage when \"$(RE "$w1")\": Liberty" plant "$L" "$TEST_DIR/leak_x$f.lib" "$C/leakage_power#1/value" set "$(x "$sW1" $f)"
done
# rise and fall exchanged: each figure set to the other's simulated value
xchg() {   # NAME REGEX KEY1 S1 KEY2 S2
  plant "$L" "$TEST_DIR/$1.lib.x" "$3" set "$6" && plant "$TEST_DIR/$1.lib.x" "$TEST_DIR/$1.lib" "$5" set "$4"
  local rc=$?; rm -f "$TEST_DIR/$1.lib.x"; return $rc
}
apart "$sDL" "$sDF" 0.05 0.002 swap_delay; apart "$sTR" "$sTF" 0.05 0.002 swap_tran; apart "$sPR" "$sPF" 0.10 0.0002 swap_power
apart "$sCKA" "$sCKB" 0.10 0.0002 swap_clkpower; apart "$sDRC" "$sDFC" 0.10 0.0002 swap_dpower
lib_case swap_delay    "FAIL cell_(rise|fall)\[4\]\[5\]: Liberty"        xchg swap_delay x "$DL45" "$sDL" "$DF45" "$sDF"
lib_case swap_tran     "FAIL (rise|fall)_transition\[4\]\[5\]: Liberty"  xchg swap_tran x "$TR45" "$sTR" "$TF45" "$sTF"
lib_case swap_power    "FAIL Q_N (rise|fall)_power$PPR: Liberty"    xchg swap_power x "$PR" "$sPR" "$PF" "$sPF"
lib_case swap_clkpower "FAIL CLK fall_power\[2\] when \"(!D&Q_N|D&!Q_N)\": Liberty" xchg swap_clkpower x "$CKF_A" "$sCKA" "$CKF_B" "$sCKB"
lib_case swap_dpower   "FAIL D (rise|fall)_power\[2\] when \"Q_N\": Liberty" xchg swap_dpower x "$DRC" "$sDRC" "$DFC" "$sDFC"
# leakage: the states of least and greatest simulated leakage exchanged
read -r wmin smin wmax smax < <(grep -E '^  (ok  |FAIL) leakage when "[^"]*": Liberty' "$TEST_DIR/real.out" | sed 's/^  [okFAIL]*  *leakage when "\([^"]*\)": Liberty [^,]*, simulation \([^ ]*\) .*/\1 \2/' |
  awk 'NR == 1 || $2 < a { a = $2; wa = $1 } NR == 1 || $2 > b { b = $2; wb = $1 } END { print wa, a, wb, b }')
lkey() { awk -f "$FLAT" "$L" | awk -F'\t' -v w="$1" -v c="/cell($CELL)/" 'index($2, c) && $2 ~ /leakage_power#[0-9]+\/when$/ && $3 == w { k = $2; sub(/^library\([^)]*\)\//, "", k); sub(/\/when$/, "/value", k); print k }'; }
apart "$smin" "$smax" 0.2 0 swap_leak
lib_case swap_leak "FAIL leakage when \"$(RE "$wmin")\": Liberty" xchg swap_leak x "$(lkey "$wmin")" "$smin" "$(lkey "$wmax")" "$smax"
# the least for the greatest (simulated least and greatest states)
get sDl sv 'D rise_capacitance_range least'; get sCl sv 'CLK fall_capacitance_range least'; get sCg sv 'CLK fall_capacitance_range greatest'
get sDg sv 'D rise_capacitance_range greatest'
apart "$sDl" "$sDg" 0.05 0 dcap_min; apart "$sCl" "$sCg" 0.05 0 clkcap_range
lib_case dcap_min "FAIL D rise_capacitance: Liberty" plant "$L" "$TEST_DIR/dcap_min.lib" "$C/pin(D)/rise_capacitance" set "$sDl"
lib_case clkcap_range "FAIL CLK fall_capacitance_range least: Liberty" xchg clkcap_range x "$C/pin(CLK)/fall_capacitance_range[1]" "$sCl" "$C/pin(CLK)/fall_capacitance_range[2]" "$sCg"
lib_case dcap_range "FAIL D rise_capacitance_range least: Liberty" xchg dcap_range x "$C/pin(D)/rise_capacitance_range[1]" "$sDl" "$C/pin(D)/rise_capacitance_range[2]" "$sDg"
# sense and edge, in the group of the cell (each substitution must change the copy)
sense_case() {
  local name=$1 re=$2 from=$3 to=$4
  if ! cellsed "$L" "$TEST_DIR/$name.lib" $CELL "$from" "$to"; then case_bad "$name" "'$from' not found in cell $CELL of $L"; return; fi
  expect_fail "$name" "$re" CMP "$SIM" "$TEST_DIR/$name.lib"
}
CKON=$([ $CE = rising ] && echo CLK || echo "!CLK"); XCKON=$([ $CE = rising ] && echo "!CLK" || echo CLK)
sense_case sense_function "FAIL Q_N function: function \"IQ\""        'function : "IQN";' 'function : "IQ";'
sense_case sense_edge     "FAIL Q_N timing_type: timing_type $XARC" "timing_type : $ARC;" "timing_type : $XARC;"
sense_case sense_unate    "FAIL Q_N timing_sense: timing_sense positive_unate" 'timing_sense : non_unate;' 'timing_sense : positive_unate;'
sense_case sense_ff       "FAIL ff: .*next_state !D"                  'next_state : "D";' 'next_state : "!D";'
sense_case sense_clocked  "FAIL ff: .*clocked_on $(RE "$XCKON") "     "clocked_on : \"$CKON\";" "clocked_on : \"$XCKON\";"
sense_case sense_setup    "FAIL D setup timing_type: timing_type setup_$XCE" "timing_type : setup_$CE;" "timing_type : setup_$XCE;"
sense_case sense_hold     "FAIL D hold timing_type: timing_type hold_$XCE"   "timing_type : hold_$CE;" "timing_type : hold_$XCE;"
# a missing entry, a garbled number, a missing simulation result
awk -v c="$CELL" '/^  cell \(/ { inc = ($0 ~ ("^  cell \\(" c "\\)")) } inc && /^ *leakage_power \(\) \{/ && !done { skip = 1; done = 1 } skip { if ($0 ~ /^ *\}$/) { skip = 0 }; next } { print }' "$L" > "$TEST_DIR/no_leak_state.lib"
expect_fail no_leak_state "missing:.*leakage_power:when=\"$(RE "$w1")\"" CMP "$SIM" "$TEST_DIR/no_leak_state.lib"
lib_case garbled "not-a-number:$(RE "$C/pin(D)/rise_capacitance")" plant "$L" "$TEST_DIR/garbled.lib" "$C/pin(D)/rise_capacitance" set "2.5e-3e"
grep -v '^pinsc.c_ckf.01 ' "$SIM" > "$TEST_DIR/sim_missing.txt"
expect_fail sim_missing "missing:.*sim:pinsc.c_ckf.01" CMP "$TEST_DIR/sim_missing.txt" "$L"
# input-pin internal_power groups: a group without "when" (a copy of the pin's first group
# with its "when" line left out, after it) on CLK and on D; a missing D state group
ipgroups() {   # MODE PIN [WHEN]: nowhen (the copy added) or drop (the group of WHEN left out)
  awk -v mode="$1" -v pin="$2" -v w="${3:-}" -v c="$CELL" '
    /^  cell \(/ { inc = ($0 ~ ("^  cell \\(" c "\\)")) }
    /^ *pin *\(/ { p = $0; sub(/^ *pin *\( *"?/, "", p); sub(/"? *\).*$/, "", p); if (!inc) p = "" }
    !inb && /^ *internal_power *\( *\) *\{/ && p == pin { inb = 1; depth = 0; nb = 0 }
    inb {
      blk[++nb] = $0; depth += gsub(/\{/, "{"); depth -= gsub(/\}/, "}")
      if (depth > 0) next
      inb = 0; hasw = 0
      for (i = 1; i <= nb; i++) if (blk[i] ~ /^ *when *:/) { x = blk[i]; sub(/^ *when *: *"/, "", x); sub(/" *; *$/, "", x); hasw = (x == w) }
      if (!(mode == "drop" && hasw)) for (i = 1; i <= nb; i++) print blk[i]
      if (mode == "nowhen" && !done) { done = 1; for (i = 1; i <= nb; i++) if (blk[i] !~ /^ *when *:/) print blk[i] }
      if (mode == "drop" && hasw) done = 1
      next
    }
    { print }
    END { exit !done }' "$L"
}
for p_ in CLK D; do
  if ipgroups nowhen $p_ > "$TEST_DIR/nowhen_$p_.lib"; then
    expect_fail nowhen_$p_ "FAIL $p_ internal_power without when: " CMP "$SIM" "$TEST_DIR/nowhen_$p_.lib"
  else case_bad nowhen_$p_ "no internal_power group of pin $p_ in $L"; fi
done
if ipgroups drop D '!Q_N' > "$TEST_DIR/no_dgroup.lib"; then
  expect_fail no_dgroup 'missing:.*internal_power:D/when="!Q_N"\(0 groups\)' CMP "$SIM" "$TEST_DIR/no_dgroup.lib"
else case_bad no_dgroup "no internal_power group of pin D with when \"!Q_N\" in $L"; fi
# a results file without its list of unsettled leakage states
if [ -f "$RES" ]; then
  grep -v '^leak_unsettled ' "$RES" > "$TEST_DIR/no_unsettled.res"
  RES_=$TEST_DIR/no_unsettled.res expect_fail no_unsettled "results file .*no_unsettled.res: no readable leak_unsettled line" CMP "$SIM" "$L"
fi

# cases simulated again with the planted value: NAME PARTS REGEX then a plant command
# (REGEX "pass:OKRE": the planted value is right, see pass_case); the results of PARTS
# replace those of the first simulation
declare -A PREFIX=([cons]='^(setup|hold)_|^con\.' [cons2]='^c2_' [mpw]='^mpw' [slew]='^slew\.' [dslew]='^dslew\.')
# the results of PARTS (parts, or part:figure items: only the planted figure is simulated
# again, char/check/indep.sh) as a regular expression on the keys of sim.txt
pfx() {
  local x p f r=""
  for x in $(echo "$1" | tr ',' ' '); do
    p=${x%%:*}; f=${x#*:}
    if [ "$p" = "$x" ]; then r="$r|${PREFIX[$p]}"
    else case $p in cons) r="$r|^${f}[._]";; cons2) r="$r|^c2_${f}[._]";; mpw) r="$r|^mpw${f%%.*}\.${f#*.}";; esac; fi
  done
  echo "${r#|}"
}
sim_case() {
  local name=$1 parts=$2 re=$3; shift 3
  "$@" || { case_bad "$name" "cannot make the copy"; return; }
  if ! bash char/check/indep.sh "$NET" $CELL "$CORNER" "$TEST_DIR/$name.lib" "$SPEC" "$TEST_DIR/sim_$name" "$parts" > "$TEST_DIR/sim_$name.out" 2>&1; then
    case_bad "$name" "simulation failed: $(tail -n 1 "$TEST_DIR/sim_$name.out")"; return
  fi
  local kre; kre=$(pfx "$parts")
  grep -vE "$kre" "$SIM" > "$TEST_DIR/sim_$name.txt"
  grep -E "$kre" "$TEST_DIR/sim_$name/sim.txt" >> "$TEST_DIR/sim_$name.txt"
  case $re in
    pass:*) pass_case "$name" "${re#pass:}" CMP "$TEST_DIR/sim_$name.txt" "$TEST_DIR/$name.lib";;
    *) expect_fail "$name" "$re" CMP "$TEST_DIR/sim_$name.txt" "$TEST_DIR/$name.lib";;
  esac
}
# pass_case LABEL OKRE CMD...: a planted value that is right: ok when the line of the
# figure (OKRE) says ok and the planted copy adds no failure to those of the real case
# (none when the real case passes)
pass_case() {
  local label=$1 okre=$2 log=$TEST_DIR/$1.out rc new; shift 2
  "$@" > "$log" 2>&1; rc=$?
  new=$(grep -E '^  FAIL|missing:' "$log" | grep -vxF -f <(grep -E '^  FAIL|missing:' "$TEST_DIR/real.out"))
  if ! grep -qE "^  ok   $okre" "$log"; then case_bad "$label" "no ok line matches /$okre/: $(grep -E "${okre%%:*}" "$log" | head -n 1)"
  elif [ -n "$new" ]; then case_bad "$label" "failures beyond those of the real case: $(echo "$new" | head -n 2 | tr '\n' ' ')"
  elif [ $rc -ne 0 ] && grep -qE '^ENTRIES PASS' "$TEST_DIR/real.out"; then case_bad "$label" "exit $rc where the real case passes"
  else ok "$label: judged: $(grep -E "^  ok   $okre" "$log" | head -n 1 | cut -c1-160)"; fi
}
# planted constraint values are made from the bisection's values v (indep_bisect.sh)
bv() { awk -v n="$1" '$1 == n && $2 == "independent" { print $3 }' "$TEST_DIR/bisect.out"; }
get vSR bv setup_rise; get vSF bv setup_fall; get vHR bv hold_rise; get vHF bv hold_fall; get vM1 bv mpw1.high; get vL1 bv mpw1.low
cx() { plant "$L" "$TEST_DIR/$1.lib.x" "$2" set "$3" && plant "$TEST_DIR/$1.lib.x" "$TEST_DIR/$1.lib" "$4" set "$5"; local rc=$?; rm -f "$TEST_DIR/$1.lib.x"; return $rc; }
sim_case setup_x2   cons:setup_rise "FAIL setup rise_constraint\[3\]\[2\]: Liberty" plant "$L" "$TEST_DIR/setup_x2.lib" "$SR" set "$(x "$vSR" 2)"
sim_case setup_x0.5 cons:setup_rise "FAIL setup rise_constraint\[3\]\[2\]: Liberty" plant "$L" "$TEST_DIR/setup_x0.5.lib" "$SR" set "$(x "$vSR" 0.5)"
sim_case hold_x2    cons:hold_rise "FAIL hold rise_constraint\[3\]\[2\]: Liberty"  plant "$L" "$TEST_DIR/hold_x2.lib" "$HR" set "$(x "$vHR" 2)"
sim_case hold_x0.5  cons:hold_rise "FAIL hold rise_constraint\[3\]\[2\]: Liberty"  plant "$L" "$TEST_DIR/hold_x0.5.lib" "$HR" set "$(x "$vHR" 0.5)"
# rise and fall exchanged: at [3][2] (the bisection's values) where the two are apart by
# more than the check's margin; else at [1][1] (part cons2: the Liberty's two values
# exchanged; they must be apart there)
swap_con() {   # KIND (setup|hold) VRISE VFALL KRISE KFALL
  local kind=$1 vr=$2 vf=$3 kr=$4 kf=$5 k1r k1f l1r l1f
  if apart_q "$vr" "$vf" 0.1 0.004; then
    sim_case swap_$kind cons:${kind}_rise,cons:${kind}_fall "FAIL $kind (rise|fall)_constraint\[3\]\[2\]: Liberty" cx swap_$kind "$kr" "$vf" "$kf" "$vr"
    return
  fi
  echo "swap_$kind: the values at [3][2] ($vr, $vf ns) are within the check's margin: exchanged at [1][1]"
  get k1r tk D ${kind}_$CE rise_constraint 1 1 && get k1f tk D ${kind}_$CE fall_constraint 1 1 || return
  l1r=$(libval "$L" "$k1r"); l1f=$(libval "$L" "$k1f")
  apart "$l1r" "$l1f" 0.1 0.004 "swap_$kind at [1][1]"
  sim_case swap_$kind cons2:${kind}_rise,cons2:${kind}_fall "FAIL $kind (rise|fall)_constraint\[1\]\[1\]: Liberty" cx swap_$kind "$k1r" "$l1f" "$k1f" "$l1r"
}
swap_con setup "$vSR" "$vSF" "$SR" "$SF"
swap_con hold "$vHR" "$vHF" "$HR" "$HF"
# the D direction of the negative-setup case (a positive setup: D falling, else rising) and
# of the negative-hold cases (a negative hold: D falling, else rising)
if awk -v v="$vSF" 'BEGIN { exit !(v > 0.02) }'; then dS=fall; kS=$SF; vS=$vSF
elif awk -v v="$vSR" 'BEGIN { exit !(v > 0.02) }'; then dS=rise; kS=$SR; vS=$vSR
else dS=""; bad "$CELL: the independent setups at $CORNER are $vSF (D falling) and $vSR (D rising) ns: the negative setup case needs a positive value"; fi
if awk -v v="$vHF" 'BEGIN { exit !(v != "" && v + 0 < 0) }'; then dH=fall; kH=$HF; vH=$vHF
elif awk -v v="$vHR" 'BEGIN { exit !(v != "" && v + 0 < 0) }'; then dH=rise; kH=$HR; vH=$vHR
else dH=""; bad "$CELL: the independent holds at $CORNER are '$vHF' (D falling) and '$vHR' (D rising), none negative: the legal negative case needs another figure"; fi
[ -n "$dH" ] && sim_case hold_sign  cons:hold_$dH "FAIL hold ${dH}_constraint\[3\]\[2\]: Liberty"  plant "$L" "$TEST_DIR/hold_sign.lib" "$kH" set "$(x "$vH" -1)"
# a negative setup value: simulated and judged (the setup of D $dS is positive here)
[ -n "$dS" ] && sim_case setup_neg cons:setup_$dS "FAIL setup ${dS}_constraint\[3\]\[2\]: Liberty -" plant "$L" "$TEST_DIR/setup_neg.lib" "$kS" set "$(x "$vS" -1)"
# a legal negative hold value (the bisection's, negative for D $dH) passes, judged "ok";
# 0.1 ns more negative fails
if [ -n "$dH" ]; then
  sim_case hold_neg_legal cons:hold_$dH "pass:hold ${dH}_constraint\[3\]\[2\]: Liberty -" plant "$L" "$TEST_DIR/hold_neg_legal.lib" "$kH" set "$vH"
  sim_case hold_neg_opt cons:hold_$dH "FAIL hold ${dH}_constraint\[3\]\[2\]: Liberty -" plant "$L" "$TEST_DIR/hold_neg_opt.lib" "$kH" set "$(awk -v v="$vH" 'BEGIN { printf "%.6g", v - 0.1 }')"
fi
# just inside and just past the margin m (10 % of the value, at least 4 ps), from the
# bisection's value v: a value v' with v' - v = k m(v') passes for |k| = 0.7 and fails for
# |k| = 1.3 (the check simulates v' - m and v' + m)
near() { awk -v v="$1" -v k="$2" 'BEGIN { w = v / (1 - 0.1 * k); if ((w < 0 ? -w : w) * 0.1 < 0.004) w = v + k * 0.004; printf "%.6g", w }'; }
for k in 0.7 -0.7; do
  sim_case setup_in_$k cons:setup_rise "pass:setup rise_constraint\[3\]\[2\]: Liberty" plant "$L" "$TEST_DIR/setup_in_$k.lib" "$SR" set "$(near "$vSR" $k)"
  sim_case mpw_in_$k mpw:1.high "pass:min_pulse_width rise_constraint\[1\] \(high pulse" plant "$L" "$TEST_DIR/mpw_in_$k.lib" "$MH1" set "$(near "$vM1" $k)"
done
for k in 1.3 -1.3; do
  sim_case setup_out_$k cons:setup_rise "FAIL setup rise_constraint\[3\]\[2\]: Liberty" plant "$L" "$TEST_DIR/setup_out_$k.lib" "$SR" set "$(near "$vSR" $k)"
  sim_case mpw_out_$k mpw:1.high "FAIL min_pulse_width rise_constraint\[1\]" plant "$L" "$TEST_DIR/mpw_out_$k.lib" "$MH1" set "$(near "$vM1" $k)"
done
# min_pulse_width
sim_case mpw_high_x2  mpw:1.high "FAIL min_pulse_width rise_constraint\[1\]" plant "$L" "$TEST_DIR/mpw_high_x2.lib" "$MH1" set "$(x "$vM1" 2)"
sim_case mpw_low_x0.5 mpw:1.low "FAIL min_pulse_width fall_constraint\[1\]" plant "$L" "$TEST_DIR/mpw_low_x0.5.lib" "$ML1" set "$(x "$vL1" 0.5)"
tri2=$(awk '$1 == "mpw2.slew" { printf "%.6f", $2 / 0.6 / 2 }' "$SIM")   # half the triangular pulse at [2]
sim_case mpw_tri      mpw:2.high "FAIL min_pulse_width rise_constraint\[2\].*narrower than the triangular pulse" plant "$L" "$TEST_DIR/mpw_tri.lib" "$MH2" set "$tri2"
# max_transition
CK="$C/pin(CLK)/max_transition"; DK="$C/pin(D)/max_transition"
sim_case clkslew_x4   slew "FAIL CLK max_transition capture: .* fail"  plant "$L" "$TEST_DIR/clkslew_x4.lib" "$CK" mul 4
sim_case clkslew_cap  slew "FAIL CLK max_transition cap: Liberty"      plant "$L" "$TEST_DIR/clkslew_cap.lib" "$CK" set "$(awk -v v="$(awk '$1 == "slew.smax" { print $2 }' "$SIM")" 'BEGIN { printf "%.6g", 1.2 * v }')"
sim_case clkslew_x0.5 slew "FAIL CLK max_transition limit: Liberty"    plant "$L" "$TEST_DIR/clkslew_x0.5.lib" "$CK" mul 0.5
sim_case dslew_x2     dslew "FAIL D max_transition index: Liberty"     plant "$L" "$TEST_DIR/dslew_x2.lib" "$DK" mul 2
sim_case dslew_x4     dslew "FAIL D max_transition capture: .* fail"   plant "$L" "$TEST_DIR/dslew_x4.lib" "$DK" mul 4
echo "wall time of $CELL at $CORNER: $(( $(date +%s) - t0 )) s"
}
for CELL in $CELLS; do
  TEST_DIR=$BASE/$CELL; mkdir -p "$TEST_DIR"
  CASE_KEY="$CELL $CORNER"   # the key of a failing case of this cell (case_bad, expect_fail)
  edge_words $CELL || { bad "$CELL: no clock edge in cells/$CELL/char.tcl"; continue; }
  echo "== $CELL (captures at the $CE CLK edge) at $CORNER"
  cell_entries
done
TEST_DIR=$BASE; CASE_KEY=""
# the listed-miss case, judged by the runner's own rule against the real UNMET.md
if [ -f "$DSWAP" ]; then
  J=$BASE/listed_dswap.test.out
  touch "$J"; echo "$NAME: $(grep -c '^FAIL' "$J") failure(s)" >> "$J"
  bash "$TOP/tests/run.sh" --judge-listed "$NAME" "$J" "$TOP/UNMET.md" > "$BASE/listed_dswap.judge.out" 2>&1; rc_=$?
  miss=""
  for c in $CELLS; do
    grep -qE "^  not in its row: FAIL case \`$c $CORNER: D (rise|fall)_power" "$BASE/listed_dswap.judge.out" || miss="$miss $c"
  done
  if [ $rc_ -eq 1 ] && grep -q "^JUDGE REFUSED $NAME: " "$BASE/listed_dswap.judge.out" && [ -z "$miss" ]; then
    ok "listed_dswap: the D pin rise_power and fall_power exchanged in every cell: refused by the listing rule of tests/run.sh against the row of $NAME, naming $(grep -c '^  not in its row: ' "$BASE/listed_dswap.judge.out") failing case(s) not in the row:"
    grep -E '^  not in its row: ' "$BASE/listed_dswap.judge.out" | sed -E 's/^  not in its row: FAIL case (`[^`]*`).*/    \1/'
  else
    bad "listed_dswap: the D pin rise_power and fall_power exchanged in every cell: the listing rule (tests/run.sh --judge-listed, exit $rc_) did not refuse it naming a D pin energy of each cell (not named:${miss:- none}): $(head -n 3 "$BASE/listed_dswap.judge.out" | tr '\n' ' ')"
  fi
fi
finish $NAME
