#!/usr/bin/env bash
# DITAP: compare a Liberty file with the independent simulation of char/check/indep.sh.
#
#   char/check/indep_cmp.sh SIM.txt LIBERTY CELL c10       check C10 (the DITAP
#       specification, §10): the CLK->Q_N arc (cell_rise, cell_fall, rise_transition,
#       fall_transition) at four points of the 7 x 7 table, [1][1], [2][2], [4][5] and
#       [7][7] (CLK slew, load), each simulated value the worst of four data histories (of
#       those whose captures were all right: a history that captures wrong is a FAIL where
#       the point's CLK slew is within the CLK max_transition, and is left out above it),
#       within 5 % of the table value or 2 ps, whichever is larger.
#   char/check/indep_cmp.sh SIM.txt LIBERTY CELL entries   every Liberty entry type against
#       the independent simulation:
#       delay, transition   as C10;
#       setup, hold         at [3][2] of the 4 x 4 tables (D slew, CLK slew), and at [1][1]
#                           where the simulation holds it (indep.sh part cons2): the capture
#                           with the D change a margin (10 % of the value, at least 4 ps)
#                           on the safe side of the Liberty value passes, the one a margin
#                           on the other side fails (pass: the output crosses VDD/2 within
#                           1.10 x the reference delay and does not cross back before the
#                           end of the watched phase); negative values are judged alike;
#       min_pulse_width     at [1] and [2] (CLK slew), HIGH (rise_constraint) and LOW
#                           (fall_constraint) pulses: a pulse a margin (as above) wider
#                           than the Liberty value captures 0 and 1 right, one a margin
#                           narrower (at least the triangular pulse) loses one of them;
#                           a value within 0.1 % of the triangular pulse (slew/0.6) needs
#                           that pulse to capture both; a value below it fails;
#       pin capacitance     rise/fall_capacitance (the greatest state), the ranges (least,
#                           greatest) and capacitance (the greater), within 5 %;
#       internal power      Q_N arc at the four C10 points (the worst history); CLK pin
#                           per state (D, Q_N) at the edge (the capturing edge's table 0
#                           where the edge moves Q_N); D pin per Q_N state for a D change
#                           in the phase after the capturing edge (CLK high for a
#                           rising-edge capture, low for a falling-edge one), at [2] and
#                           [5] of the passive tables (a D event of the high phase:
#                           the greater of two data histories); within 10 %
#                           or 0.2 fJ, whichever is larger; energies less the Liberty's
#                           cell_leakage_power x window (what a timing tool adds as leakage;
#                           the simulated leakage is compared on its own); every
#                           internal_power group of an input pin names a state of the pin
#                           (a group without "when" is a FAIL: OpenSTA 3.1.0 adds it to the
#                           state groups, the energy counted twice);
#       leakage             each state and cell_leakage_power (the mean), within 20 %; a
#                           state's value by the rule of the Liberty header on the
#                           independent doubling windows up to 81.92 us (the first window
#                           within 5 % of the next with Q_N still right, else the least
#                           mean while Q_N is right); a state whose Q_N is wrong at the end
#                           of the first window fails; the states that do not settle are
#                           listed ("info"), beside those of the characteriser's results
#                           file RESULTS (key leak_unsettled) when it is given;
#       CLK max_transition  not above the greatest slew index of the delay table; captures
#                           right at the value with D changing in either phase; when below
#                           that index, 10 % above the value fails (the slew limit);
#       D max_transition    the greatest D slew index of the constraint and power tables
#                           (within 0.1 %); captures right at the value, D changing in
#                           either phase of a 10 ns clock;
#       (setup, hold and pulse: a reference capture that fails is a FAIL of the figure)
#       sense and edge      the capturing CLK edge is the one the edge probe of indep.sh
#                           found (sim.txt "edge rise|fall"); for rise (fall): Q_N
#                           function IQN with next_state D and clocked_on CLK (!CLK); the
#                           arc timing_type rising_edge (falling_edge), timing_sense
#                           non_unate; constraints setup_rising and hold_rising
#                           (setup_falling, hold_falling); related_pin CLK; CLK a clock.
#       Pin events, leakage states and pulse widths are named by the CLK pin's own edges
#       and levels (a CLK high pulse is the rise_constraint of min_pulse_width).
#       Every table point is checked against the Liberty index (the simulated slew, load).
#   char/check/indep_cmp.sh SIM.txt LIBERTY CELL entries RESULTS   as entries, with the
#       characteriser's results file (build/char/pex/<corner>/<cell>.res) for the list of
#       unsettled leakage states; a RESULTS file without that key is a FAIL.
# Prints one line per comparison and "C10|ENTRIES PASS|FAIL CELL: ..."; exit 0 only on PASS.
# A figure missing on either side is a FAIL.
set -u
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
[ $# -eq 4 ] || [ $# -eq 5 ] || { echo "usage: indep_cmp.sh SIM.txt LIBERTY CELL c10|entries [RESULTS]"; exit 2; }
sim=$1; lib=$2; cell=$3; mode=$4; res=${5:-}
tag=$( [ "$mode" = c10 ] && echo C10 || echo ENTRIES )
[ "$mode" = c10 ] || [ "$mode" = entries ] || { echo "usage: mode c10 or entries"; exit 2; }
[ -r "$sim" ] || { echo "$tag FAIL $cell: no simulation results $sim"; exit 1; }
[ -r "$lib" ] || { echo "$tag FAIL $cell: no Liberty file $lib"; exit 1; }
flat=$(mktemp); trap 'rm -f "$flat"' EXIT
awk -f "$here/libflat.awk" "$lib" > "$flat" 2>&1 || { echo "$tag FAIL $cell: Liberty file unreadable: $(head -n 1 "$flat")"; exit 1; }
# the unsettled leakage states of the results file: "leak_unsettled {{CLK c D d Q_N q} ...}"
# as words "cdq"
resun=""
if [ -n "$res" ]; then
  [ -r "$res" ] || { echo "$tag FAIL $cell: no results file $res"; exit 1; }
  resun=$(awk '$1 == "leak_unsettled" { n++; s = $0; sub(/^leak_unsettled[ \t]*/, "", s)
      if (s !~ /^\{/ || s !~ /\}[ \t]*$/) { bad = 1; exit }
      s = substr(s, 2); sub(/\}[ \t]*$/, "", s); out = ""
      while (match(s, /\{[^{}]*\}/)) {
        m = split(substr(s, RSTART + 1, RLENGTH - 2), a, /[ \t]+/); delete V
        for (i = 1; i + 1 <= m; i += 2) V[a[i]] = a[i + 1]
        if (!(("CLK" in V) && ("D" in V) && ("Q_N" in V)) || m != 6) { bad = 1; exit }
        out = out (out == "" ? "" : " ") V["CLK"] V["D"] V["Q_N"]; s = substr(s, RSTART + RLENGTH)
      }
      if (s !~ /^[ \t]*$/) { bad = 1; exit } }
    END { if (bad || n != 1) exit 1; print out }' "$res") ||
    { echo "$tag FAIL $cell: results file $res: no readable leak_unsettled line"; exit 1; }
fi
awk -F'\t' -v cell="$cell" -v mode="$mode" -v tag="$tag" -v res="$res" -v resun="$resun" -f "$here/indep_cmp.awk" "$flat" <(tr ' ' '\t' < "$sim")
