#!/usr/bin/env bash
# Check C10 (the DITAP specification, §10): the CLK->Q_N arc of dfpt_tspc_1 re-simulated by
# char/check/indep.sh (its own decks and measures, no code of the characteriser) on the
# extracted netlist at tt, against the committed typical Liberty table: cell_rise,
# cell_fall, rise_transition and fall_transition at two table points, within 5 % of the
# table value or 2 ps, whichever is larger (char/check/indep_cmp.sh ... c10).
# Planted Liberty copies (table value T against the simulated S): |T-S| = 5.1 % of T fails
# and 4.9 % passes, above and below; where 2 ps is the larger limit (cell_fall at the first
# point), 2.1 ps fails and 1.9 ps passes, above and below; a transition 5.1 % off fails;
# a missing table, a garbled number and a missing simulation result fail.
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/30_char_c10}
mkdir -p "$TEST_DIR"; cd "$TOP" || exit 1
. "$TOP/tests/cases/char/lib.sh"
indep_run 30_char_c10 arcs
CMP() { bash char/check/indep_cmp.sh "$1" "$2" $CELL c10; }
expect pass real CMP "$SIM" "$L"

simv() { awk -v k="$1" '$1 == k { print $2 }' "$SIM"; }
KR='pin(Q_N)/timing#1/cell_rise(ditap_delay_3x3)/values[2][2]'
KF='pin(Q_N)/timing#1/cell_fall(ditap_delay_3x3)/values[1][1]'
KT='pin(Q_N)/timing#1/fall_transition(ditap_delay_3x3)/values[2][2]'
s22=$(simv arc22.cell_rise); s11=$(simv arc11.cell_fall); t22=$(simv arc22.fall_transition)
# T with |T-S| = p * T: T = S/(1-p) above, S/(1+p) below
for c in "rel_up_5.1 0.051 1 fail" "rel_up_4.9 0.049 1 pass" "rel_dn_5.1 0.051 -1 fail" "rel_dn_4.9 0.049 -1 pass"; do
  set -- $c
  T=$(awk -v s="$s22" -v p="$2" -v d="$3" 'BEGIN { printf "%.9g", s / (1 - d * p) }')
  plant "$L" "$TEST_DIR/$1.lib" "$KR" set "$T" && expect "$4" "$1" CMP "$SIM" "$TEST_DIR/$1.lib"
done
# where 2 ps rules: 5 % of the table value below 2 ps
awk -v s="$s11" 'BEGIN { exit !(s * 1.05 < 0.038) }' || bad "cell_fall at the first point is $s11 ns: 5 % of it is not below 2 ps"
for c in "abs_up_2.1 0.0021 fail" "abs_up_1.9 0.0019 pass" "abs_dn_2.1 -0.0021 fail" "abs_dn_1.9 -0.0019 pass"; do
  set -- $c
  T=$(awk -v s="$s11" -v a="$2" 'BEGIN { printf "%.9g", s + a }')
  plant "$L" "$TEST_DIR/$1.lib" "$KF" set "$T" && expect "$3" "$1" CMP "$SIM" "$TEST_DIR/$1.lib"
done
T=$(awk -v s="$t22" 'BEGIN { printf "%.9g", s / (1 - 0.051) }')
plant "$L" "$TEST_DIR/tran_5.1.lib" "$KT" set "$T" && expect fail tran_5.1 CMP "$SIM" "$TEST_DIR/tran_5.1.lib"
awk '/^ *cell_fall \(/ { skip = 1 } skip { if ($0 ~ /^ *\}$/) { skip = 0 }; next } { print }' "$L" > "$TEST_DIR/no_table.lib"
expect fail no_table CMP "$SIM" "$TEST_DIR/no_table.lib"
plant "$L" "$TEST_DIR/garbled.lib" "$KR" set "0.2q" && expect fail garbled CMP "$SIM" "$TEST_DIR/garbled.lib"
grep -v '^arc22.cell_rise ' "$SIM" > "$TEST_DIR/sim_missing.txt"
expect fail sim_missing CMP "$TEST_DIR/sim_missing.txt" "$L"
finish 30_char_c10
