#!/usr/bin/env bash
# Check C10 (the DITAP specification, §10): the CLK->Q_N arc of every characterised cell
# (cells/<cell>/char.tcl) re-simulated by char/check/indep.sh (its own decks and measures,
# no code of the characteriser; the capturing clock edge found by its own edge probe) on
# the extracted netlist at each corner of §2 (tt, ss, ff), against the committed Liberty
# file of the corner (views/lib, or INDEP_LIBDIR): cell_rise, cell_fall, rise_transition and
# fall_transition at four points of the 7 x 7 table ([1][1], [2][2], [4][5], [7][7]), each
# simulated value the worst of four data histories, within 5 % of the table value or 2 ps,
# whichever is larger (char/check/indep_cmp.sh ... c10).
# Planted Liberty copies of each cell (table value T against the simulated S, read from the
# real comparison), each failure naming its figure (expect_fail, tests/cases/char/lib.sh):
#   at tt: |T-S| = 5.1 % of T fails and 4.9 % passes, above and below (cell_rise[4][5]);
#   where 2 ps is the larger limit (cell_fall[1][1], or the first of cell_rise,
#   fall_transition, rise_transition at [1][1] whose value is below 38 ps where the cell's
#   fall is slower), 2.1 ps fails and 1.9 ps passes, above and below; a transition 5.1 % off at the large slew and load (fall_transition
#   [7][7]) fails; a missing table, a garbled number and a missing simulation result fail;
#   the simulation refuses a delay table of 6 x 7, a corner not in §2, and a netlist
#   whose D and CLK nets are exchanged inside the cell (its edge probe finds no capturing
#   clock edge);
#   at ss and ff: cell_rise[2][2] 5.1 % above fails and 4.9 % passes.
# Failures are keyed (tests/cases/char/lib.sh expect_keyed; tests/cases/expect_fail.sh):
# each comparison out of limit on a line "FAIL case `<cell> <corner>: <figure>`" for the
# committed file and "FAIL case `<cell> <corner> case <label>: <figure>`" for a planted
# copy that must pass, a planted case that is not caught "FAIL case `<cell> <corner> case
# <label>`", so that the row of this test in UNMET.md names each failing case it covers
# (tests/run.sh, step 3).
# reads: build/<cell>/<cell>.pex.spice
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/30_char_c10}
mkdir -p "$TEST_DIR"; cd "$TOP" || exit 1
. "$TOP/tests/cases/char/lib.sh"
LIBDIR=${INDEP_LIBDIR:-views/lib}
CMP() { bash char/check/indep_cmp.sh "$1" "$2" $CELL c10; }
[ -f "$SPEC" ] || bad "missing $SPEC"
CELLS=$(char_cells) || bad "no characterised cell"
[ "$fails" -eq 0 ] || finish 30_char_c10
BASE=$TEST_DIR
# simulated value S of FIGURE (as "cell_rise[4][5]") from the real comparison of corner C
simv() { sed -n "s/^  [okFAIL]*  *$(re_quote "$2"): Liberty [^,]*, simulation \([^ ]*\) .*/\1/p" "$TEST_DIR/real_$1.out" | head -n 1; }
# T with |T-S| = p * T: T = S/(1-p) above, S/(1+p) below
relT() { awk -v s="$1" -v p="$2" -v d="$3" 'BEGIN { printf "%.9g", s / (1 - d * p) }'; }
# a planted value as the check prints it (libflat.awk reads numbers with awk: 6 digits)
shown() { re_quote "$(awk -v t="$1" 'BEGIN { print t + 0 }')"; }

for CELL in $CELLS; do
NET=build/$CELL/$CELL.pex.spice
[ -f "$NET" ] || { bad "missing $NET"; continue; }
edge_words $CELL || { bad "$CELL: no clock edge in cells/$CELL/char.tcl"; continue; }
TEST_DIR=$BASE/$CELL; mkdir -p "$TEST_DIR"
echo "== $CELL (captures at the $CE CLK edge)"
for c in tt ss ff; do
  t0=$(date +%s)
  CASE_KEY="$CELL $c"   # the key of a failing case (expect pass, expect_fail, case_bad)
  kl=$(awk -F'|' -v c="$c" '/^## §2/ {s = 1; next} /^## / {s = 0} s && NF > 6 { x = $2; gsub(/ /, "", x); if (x == c) { y = $3; gsub(/ /, "", y); print y } }' "$SPEC")
  [ -n "$kl" ] || { bad "corner $c not in the specification §2"; continue; }
  L=$LIBDIR/${kl/sg13g2_stdcell_/ditap_}.lib
  [ -f "$L" ] || { bad "missing $L"; continue; }
  if ! bash char/check/indep.sh "$NET" $CELL $c "$L" "$SPEC" "$TEST_DIR/sim_$c" arcs > "$TEST_DIR/sim_$c.out" 2>&1; then
    bad "independent simulation at $c failed: $(tail -n 2 "$TEST_DIR/sim_$c.out" | tr '\n' ' ')"; continue
  fi
  SIM=$TEST_DIR/sim_$c/sim.txt
  expect_keyed "$CELL $c" real_$c CMP "$SIM" "$L"
  [ -s "$TEST_DIR/real_$c.out" ] || continue
  if [ $c = tt ]; then
    KR=$(tabkey "$L" $CELL Q_N $ARC cell_rise 4 5)
    KT=$(tabkey "$L" $CELL Q_N $ARC fall_transition 7 7)
    # the figure at [1][1] where 2 ps is the larger limit (5 % of it below 2 ps)
    F11=""; for t in cell_fall cell_rise fall_transition rise_transition; do
      s11=$(simv tt "$t[1][1]")
      if [ -n "$s11" ] && awk -v s="$s11" 'BEGIN { exit !(s * 1.05 < 0.038) }'; then F11=$t; break; fi
    done
    [ -n "$F11" ] || { bad "no figure at [1][1] whose 5 % is below 2 ps"; continue; }
    KF=$(tabkey "$L" $CELL Q_N $ARC $F11 1 1)
    [ -n "$KR" ] && [ -n "$KF" ] && [ -n "$KT" ] || { bad "table keys not found in $L"; continue; }
    s45=$(simv tt 'cell_rise[4][5]'); t77=$(simv tt 'fall_transition[7][7]')
    [ -n "$s45" ] && [ -n "$s11" ] && [ -n "$t77" ] || { bad "simulated figures not read from real_tt.out"; continue; }
    for x in "rel_up_5.1 0.051 1 fail" "rel_up_4.9 0.049 1 pass" "rel_dn_5.1 0.051 -1 fail" "rel_dn_4.9 0.049 -1 pass"; do
      set -- $x; T=$(relT "$s45" "$2" "$3")
      plant "$L" "$TEST_DIR/$1.lib" "$KR" set "$T" || { case_bad "$1" "cannot make the copy"; continue; }
      if [ "$4" = pass ]; then expect pass "$1" CMP "$SIM" "$TEST_DIR/$1.lib"
      else expect_fail "$1" "FAIL cell_rise\[4\]\[5\]: Liberty $(shown "$T")," CMP "$SIM" "$TEST_DIR/$1.lib"; fi
    done
    # where 2 ps rules: 5 % of the table value below 2 ps
    for x in "abs_up_2.1 0.0021 fail" "abs_up_1.9 0.0019 pass" "abs_dn_2.1 -0.0021 fail" "abs_dn_1.9 -0.0019 pass"; do
      set -- $x; T=$(awk -v s="$s11" -v a="$2" 'BEGIN { printf "%.9g", s + a }')
      plant "$L" "$TEST_DIR/$1.lib" "$KF" set "$T" || { case_bad "$1" "cannot make the copy"; continue; }
      if [ "$3" = pass ]; then expect pass "$1" CMP "$SIM" "$TEST_DIR/$1.lib"
      else expect_fail "$1" "FAIL $F11\[1\]\[1\]: Liberty $(shown "$T"),.*limit 0.002\)" CMP "$SIM" "$TEST_DIR/$1.lib"; fi
    done
    T=$(relT "$t77" 0.051 1)
    plant "$L" "$TEST_DIR/tran_5.1.lib" "$KT" set "$T" && expect_fail tran_5.1 "FAIL fall_transition\[7\]\[7\]: Liberty $(shown "$T")," CMP "$SIM" "$TEST_DIR/tran_5.1.lib"
    awk '/^ *cell_fall \(/ { skip = 1 } skip { if ($0 ~ /^ *\}$/) { skip = 0 }; next } { print }' "$L" > "$TEST_DIR/no_table.lib"
    expect_fail no_table "missing:.* table:.*/cell_fall" CMP "$SIM" "$TEST_DIR/no_table.lib"
    plant "$L" "$TEST_DIR/garbled.lib" "$KR" set "0.2q" && expect_fail garbled "missing:.* not-a-number:$(re_quote "$KR")" CMP "$SIM" "$TEST_DIR/garbled.lib"
    grep -v '^arc3.cell_rise.bd ' "$SIM" > "$TEST_DIR/sim_missing.txt"
    expect_fail sim_missing "missing:.* sim:arc3.cell_rise.bd" CMP "$TEST_DIR/sim_missing.txt" "$L"
    # the simulation itself refuses a delay table of another size and an unknown corner
    awk '/^ *cell_rise \(/ { t = 1 } t && /index_1/ { sub(/, [0-9.]+"\);/, "\");"); t = 0 } { print }' "$L" > "$TEST_DIR/table_6x7.lib"
    nogo() {
      local name=$1 re=$2; shift 2
      if bash char/check/indep.sh "$@" > "$TEST_DIR/$name.out" 2>&1; then case_bad "$name" "the simulation ran"
      elif grep -qE "$re" "$TEST_DIR/$name.out"; then ok "$name: refused: $(grep -E "$re" "$TEST_DIR/$name.out" | head -n 1)"
      else case_bad "$name" "refused without naming /$re/: $(tail -n 1 "$TEST_DIR/$name.out")"; fi
    }
    nogo table_6x7 "is 6 x 7, not 7 x 7" "$NET" $CELL tt "$TEST_DIR/table_6x7.lib" "$SPEC" "$TEST_DIR/sim_table_6x7" arcs
    nogo corner_xx "corner xx not read from the specification" "$NET" $CELL xx "$L" "$SPEC" "$TEST_DIR/sim_corner_xx" arcs
    # a netlist whose D and CLK nets are exchanged inside the cell (its port line kept):
    # the edge probe finds no clock edge at which it captures D
    awk 'tolower($1) == ".subckt" { print; next } { for (i = 2; i <= NF; i++) { if ($i == "CLK") $i = "D"; else if ($i == "D") $i = "CLK" } print }' "$NET" > "$TEST_DIR/swapped.spice"
    if cmp -s "$NET" "$TEST_DIR/swapped.spice"; then case_bad swapped "no CLK or D net in $NET"
    else nogo edge_neither "edge probe: Q_N captured D at neither CLK edge" "$TEST_DIR/swapped.spice" $CELL tt "$L" "$SPEC" "$TEST_DIR/sim_swapped" arcs; fi
  else
    K=$(tabkey "$L" $CELL Q_N $ARC cell_rise 2 2); s=$(simv $c 'cell_rise[2][2]')
    [ -n "$K" ] && [ -n "$s" ] || { bad "cell_rise[2][2] not found at $c"; continue; }
    T=$(relT "$s" 0.051 1); plant "$L" "$TEST_DIR/${c}_up_5.1.lib" "$K" set "$T" && expect_fail ${c}_up_5.1 "FAIL cell_rise\[2\]\[2\]: Liberty $(shown "$T")," CMP "$SIM" "$TEST_DIR/${c}_up_5.1.lib"
    T=$(relT "$s" 0.049 1); plant "$L" "$TEST_DIR/${c}_up_4.9.lib" "$K" set "$T" && expect pass ${c}_up_4.9 CMP "$SIM" "$TEST_DIR/${c}_up_4.9.lib"
  fi
  echo "wall time of $CELL at $c: $(( $(date +%s) - t0 )) s"
done
done
TEST_DIR=$BASE; CASE_KEY=""
finish 30_char_c10
