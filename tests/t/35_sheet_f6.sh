#!/usr/bin/env bash
# F6 (the DITAP specification, §7 and §8: the output ripple as a fraction of VDD at the §12
# output load) of each regenerated datasheet (build/doc/<cell>.md) against an independent
# simulation: char/check/sheet/indep_sheet.tcl f6 (its own data sequences, decks and
# measure) on the extracted netlist at each corner, within 5 % of the page's value (or 0.2 %
# of VDD): the ripple with D moving at most once a cycle (F6 of the characterisation) and
# with D pulsing to the other value and back within held cycles (the datasheet run).
# Planted copies of the first cell's page at ff, with the page's value P set from the
# simulated S of the real run (|S - P| = p x P): p = 5.5 % above and below fails, p = 4.5 %
# above and below passes, in each column; twice the value fails; half the value with D
# pulses fails; a garbled value; no page.
# reads: build/doc/<cell>.md build/<cell>/<cell>.pex.spice build/lib/ditap_typ_1p20V_25C.lib build/lib/ditap_slow_1p08V_125C.lib build/lib/ditap_fast_1p32V_m40C.lib
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/35_sheet_f6}
mkdir -p "$TEST_DIR"; cd "$TOP" || exit 1
. "$TOP/tests/cases/sheet/lib.sh"
[ -f "$SPEC" ] || { bad "no specification $SPEC"; finish 35_sheet_f6; }
cells=$(sheet_cells)
[ -n "$cells" ] || { bad "no cell with a datasheet"; finish 35_sheet_f6; }
ind() { tclsh "$INDEP" f6 -page "$2" -net "build/$3/$3.pex.spice" -cell "$3" -libdir build/lib -spec "$SPEC" -out "$TEST_DIR/sim_$1" -corners "${4:-tt ss ff}" -jobs "${INDEP_JOBS:-2}"; }
for c in $cells; do t0=$(date +%s); expect pass "real_$c" ind "real_$c" "build/doc/$c.md" "$c"; echo "wall time of real_$c: $(( $(date +%s) - t0 )) s"; done

c=$(echo "$cells" | head -n 1)
P=build/doc/$c.md
T6="| corner | ripple / VDD"
for col in once pulses; do
  if [ $col = once ]; then C="ripple / VDD (%)"; W="F6 ff"; else C="with D pulses in held cycles (%)"; W="F6 ff with D pulses"; fi
  S=$(sed -nE "s/^  ok $W: ripple \/ VDD ([0-9.]+) % simulated.*/\1/p" "$TEST_DIR/real_$c.out")
  [ -n "$S" ] || { bad "no simulated ripple ($W) in the real run"; continue; }
  # P with |S - P| = p P: P = S / (1 - p) (P above S) or S / (1 + p) (P below S)
  for x in "up_5.5 0.055 1 fail" "up_4.5 0.045 1 pass" "dn_5.5 0.055 -1 fail" "dn_4.5 0.045 -1 pass"; do
    set -- $x
    v=$(awk -v s="$S" -v p="$2" -v d="$3" 'BEGIN { printf "%.2f", s / (1 - d * p) }')
    pset "$P" "$TEST_DIR/${col}_$1.md" "$T6" ff "$C" "$v" || { bad "${col}_$1: cannot plant"; continue; }
    if [ "$4" = pass ]; then expect pass "${col}_$1" ind "${col}_$1" "$TEST_DIR/${col}_$1.md" "$c" ff
    else expect_fail "${col}_$1" "FAIL $W: ripple / VDD $(re_quote "$S") % simulated, page $(re_quote "$v") %" ind "${col}_$1" "$TEST_DIR/${col}_$1.md" "$c" ff; fi
  done
  if [ $col = once ]; then v=$(awk -v s="$S" 'BEGIN { printf "%.2f", 2 * s }'); else v=$(awk -v s="$S" 'BEGIN { printf "%.2f", s / 2 }'); fi
  pset "$P" "$TEST_DIR/${col}_factor2.md" "$T6" ff "$C" "$v" && expect_fail "${col}_factor2" "FAIL $W: ripple / VDD $(re_quote "$S") % simulated, page $(re_quote "$v") %" ind "${col}_factor2" "$TEST_DIR/${col}_factor2.md" "$c" ff
done
pset "$P" "$TEST_DIR/garbled.md" "$T6" ss "ripple / VDD (%)" "4..76" && expect_fail garbled "FAIL page: F6 ripple, ss is '4\.\.76', not a number" ind garbled "$TEST_DIR/garbled.md" "$c" ss
expect_fail nopage "FAIL cannot read .*/nopage\.md" ind nopage "$TEST_DIR/nopage.md" "$c" ff
finish 35_sheet_f6
