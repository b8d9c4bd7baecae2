#!/usr/bin/env bash
# Each Liberty entry type of dfpt_tspc_1 at tt (delay, transition, setup, hold, pin
# capacitance, internal power, leakage, CLK max_transition, function and edge) against the
# independent simulation of char/check/indep.sh (its own decks and measures, no code of the
# characteriser), compared by char/check/indep_cmp.sh ... entries. The committed typical
# Liberty file must pass. Planted copies must fail: each entry type doubled and halved; rise
# and fall exchanged (delay, transition, setup, hold, internal power); a swapped sense (Q_N
# function IQ, the arc on the falling edge, a hold value of the other sign); the least for
# the greatest (a capacitance set to its range's least, a range written greatest first);
# two leakage states exchanged. Setup and hold cases are simulated again with the planted
# value (the check brackets the Liberty value).
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/30_char_entries}
mkdir -p "$TEST_DIR"; cd "$TOP" || exit 1
. "$TOP/tests/cases/char/lib.sh"
indep_run 30_char_entries all
CMP() { bash char/check/indep_cmp.sh "$1" "$2" $CELL entries; }
expect pass real CMP "$SIM" "$L"

Q='pin(Q_N)/timing#1'
D='cell(dfpt_tspc_1)/pin(D)'
C='cell(dfpt_tspc_1)/pin(CLK)'
v22='(ditap_delay_3x3)/values[2][2]'
c22='(ditap_constraint_3x3)/values[2][2]'
p22='(ditap_power_3x3)/values[2][2]'
# key of a table value under the internal_power group of PIN whose "when" is W
ipkey() {
  awk -f "$FLAT" "$L" | awk -F'\t' -v p="$1" -v w="$2" -v t="$3" '
    $2 ~ ("/pin\\(" p "\\)/internal_power#[0-9]+/when$") && $3 == w { g = $2; sub(/\/when$/, "", g) }
    { k[NR] = $2 } END { for (i in k) if (g != "" && index(k[i], g "/" t "(") && k[i] ~ /values\[1\]\[2\]$/) { s = k[i]; sub(/^library\([^)]*\)\//, "", s); print s } }'
}
# comparator-only cases: NAME WANT then a plant command on a copy
lib_case() {
  local name=$1; shift
  if "$@"; then expect fail "$name" CMP "$SIM" "$TEST_DIR/$name.lib"; else bad "$name: cannot make the copy"; fi
}
for f in 2 0.5; do
  lib_case delay_x$f       plant "$L" "$TEST_DIR/delay_x$f.lib" "$Q/cell_rise$v22" mul $f
  lib_case tran_x$f        plant "$L" "$TEST_DIR/tran_x$f.lib" "$Q/fall_transition$v22" mul $f
  lib_case dcap_x$f        plant "$L" "$TEST_DIR/dcap_x$f.lib" "$D/rise_capacitance" mul $f
  lib_case clkcap_x$f      plant "$L" "$TEST_DIR/clkcap_x$f.lib" "$C/fall_capacitance" mul $f
  lib_case power_x$f       plant "$L" "$TEST_DIR/power_x$f.lib" "pin(Q_N)/internal_power#1/rise_power$p22" mul $f
  k=$(ipkey CLK '!D&Q_N' fall_power); lib_case clkpower_x$f plant "$L" "$TEST_DIR/clkpower_x$f.lib" "$k" mul $f
  k=$(ipkey D '!CLK' rise_power); lib_case dpower_x$f plant "$L" "$TEST_DIR/dpower_x$f.lib" "$k" mul $f
  lib_case leak_x$f        plant "$L" "$TEST_DIR/leak_x$f.lib" "cell(dfpt_tspc_1)/leakage_power#1/value" mul $f
  lib_case cell_leak_x$f   plant "$L" "$TEST_DIR/cell_leak_x$f.lib" "cell(dfpt_tspc_1)/cell_leakage_power" mul $f
done
lib_case swap_delay   swap "$L" "$TEST_DIR/swap_delay.lib" "$Q/cell_rise$v22" "$Q/cell_fall$v22"
lib_case swap_tran    swap "$L" "$TEST_DIR/swap_tran.lib" "$Q/rise_transition$v22" "$Q/fall_transition$v22"
lib_case swap_power   swap "$L" "$TEST_DIR/swap_power.lib" "pin(Q_N)/internal_power#1/rise_power$p22" "pin(Q_N)/internal_power#1/fall_power$p22"
lib_case swap_clkpower swap "$L" "$TEST_DIR/swap_clkpower.lib" "$(ipkey CLK '!D&Q_N' fall_power)" "$(ipkey CLK 'D&Q_N' fall_power)"
lib_case swap_dpower  swap "$L" "$TEST_DIR/swap_dpower.lib" "$(ipkey D CLK rise_power)" "$(ipkey D CLK fall_power)"
# leakage: the least and the greatest state exchanged
lmin=$(awk -f "$FLAT" "$L" | awk -F'\t' '$2 ~ /leakage_power#[0-9]+\/value$/ { if (m == "" || $3 < m) { m = $3; k = $2 } } END { sub(/^library\([^)]*\)\//, "", k); print k }')
lmax=$(awk -f "$FLAT" "$L" | awk -F'\t' '$2 ~ /leakage_power#[0-9]+\/value$/ { if (m == "" || $3 > m) { m = $3; k = $2 } } END { sub(/^library\([^)]*\)\//, "", k); print k }')
lib_case swap_leak swap "$L" "$TEST_DIR/swap_leak.lib" "$lmin" "$lmax"
# the least for the greatest
lib_case dcap_min plant "$L" "$TEST_DIR/dcap_min.lib" "$D/rise_capacitance" set "$(libval "$L" "$D/rise_capacitance_range[1]")"
lib_case clkcap_range swap "$L" "$TEST_DIR/clkcap_range.lib" "$C/fall_capacitance_range[1]" "$C/fall_capacitance_range[2]"
lib_case dcap_range swap "$L" "$TEST_DIR/dcap_range.lib" "$D/rise_capacitance_range[1]" "$D/rise_capacitance_range[2]"
# sense and edge
sed 's/function : "IQN";/function : "IQ";/' "$L" > "$TEST_DIR/sense_function.lib"; expect fail sense_function CMP "$SIM" "$TEST_DIR/sense_function.lib"
sed 's/timing_type : rising_edge;/timing_type : falling_edge;/' "$L" > "$TEST_DIR/sense_edge.lib"; expect fail sense_edge CMP "$SIM" "$TEST_DIR/sense_edge.lib"
sed 's/next_state : "D";/next_state : "!D";/' "$L" > "$TEST_DIR/sense_ff.lib"; expect fail sense_ff CMP "$SIM" "$TEST_DIR/sense_ff.lib"

# setup and hold: planted values are simulated again (constraint decks only), the rest of
# the simulation results are reused
con_case() {
  local name=$1; shift
  "$@" || { bad "$name: cannot make the copy"; return; }
  if ! bash char/check/indep.sh "$NET" $CELL tt "$TEST_DIR/$name.lib" "$SPEC" "$TEST_DIR/sim_$name" constraints > "$TEST_DIR/sim_$name.out" 2>&1; then
    bad "$name: simulation failed: $(tail -n 1 "$TEST_DIR/sim_$name.out")"; return
  fi
  { grep -vE '^(setup|hold)_' "$SIM"; grep -E '^(setup|hold)_' "$TEST_DIR/sim_$name/sim.txt"; } > "$TEST_DIR/sim_$name.txt"
  expect fail "$name" CMP "$TEST_DIR/sim_$name.txt" "$TEST_DIR/$name.lib"
}
con_case setup_x2    plant "$L" "$TEST_DIR/setup_x2.lib" "$D/timing#2/rise_constraint$c22" mul 2
con_case setup_x0.5  plant "$L" "$TEST_DIR/setup_x0.5.lib" "$D/timing#2/rise_constraint$c22" mul 0.5
con_case hold_x2     plant "$L" "$TEST_DIR/hold_x2.lib" "$D/timing#1/rise_constraint$c22" mul 2
con_case hold_x0.5   plant "$L" "$TEST_DIR/hold_x0.5.lib" "$D/timing#1/rise_constraint$c22" mul 0.5
con_case swap_setup  swap "$L" "$TEST_DIR/swap_setup.lib" "$D/timing#2/rise_constraint$c22" "$D/timing#2/fall_constraint$c22"
con_case swap_hold   swap "$L" "$TEST_DIR/swap_hold.lib" "$D/timing#1/rise_constraint$c22" "$D/timing#1/fall_constraint$c22"
con_case hold_sign   plant "$L" "$TEST_DIR/hold_sign.lib" "$D/timing#1/fall_constraint$c22" mul -1
# a missing entry and a garbled number
awk '/^ *leakage_power \(\) \{/ && !done { skip = 1; done = 1 } skip { if ($0 ~ /^ *\}$/) { skip = 0 }; next } { print }' "$L" > "$TEST_DIR/no_leak_state.lib"
expect fail no_leak_state CMP "$SIM" "$TEST_DIR/no_leak_state.lib"
lib_case garbled plant "$L" "$TEST_DIR/garbled.lib" "$D/rise_capacitance" set "2.5e-3e"
finish 30_char_entries
