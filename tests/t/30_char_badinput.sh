#!/usr/bin/env bash
# Bad input to the characterisation targets: in a copy of the tree, `make char-build`,
# `make lib-views` and `make char` with CELL=nosuchcell, with KIT=nokit, and with
# NETLIST=nosuch must each exit non-zero with an ERROR line naming the bad value, and leave
# views/ (and the whole copy) unchanged.
# Then the independent simulation of the Liberty entries, char/check/indep.sh, part slew,
# which reads the long phase of the clock slew limit from the cell's datasheet
# (INDEP_PAGE): with no datasheet, with a garbled long phase, and with no row of the corner
# in the F5 table, it must exit non-zero naming the datasheet, before any deck is run.
# reads: build/<cell>/<cell>.pex.spice
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/30_char_badinput}
mkdir -p "$TEST_DIR"; cd "$TOP" || exit 1
. "$TOP/tests/cases/faults/harness.sh"

C=$TEST_DIR/tree
tree_copy "$C" || { echo "FAIL: cannot copy the tree"; exit 1; }
before=$(tree_hash "$C")
views_before=$(tree_hash "$C/views")
for tgt in char-build lib-views char; do
  for arg in CELL=nosuchcell KIT=nokit NETLIST=nosuch; do
    val=${arg#*=}
    log=$TEST_DIR/$tgt.${arg%%=*}.out
    run_in "$C" "$log" make --no-print-directory "$tgt" "$arg"; rc=$?
    if [ $rc -eq 0 ]; then
      bad "make $tgt $arg exited 0"
    elif grep -E 'ERROR' "$log" | grep -q -- "$val"; then
      ok "make $tgt $arg exited $rc: $(grep -E 'ERROR' "$log" | grep -- "$val" | head -n 1)"
    else
      bad "make $tgt $arg exited $rc without an ERROR line naming '$val': $(tail -n 2 "$log" | tr '\n' ' ')"
    fi
    [ "$(tree_hash "$C/views")" = "$views_before" ] || bad "make $tgt $arg changed views/"
    [ "$(tree_hash "$C")" = "$before" ] || bad "make $tgt $arg wrote into the tree"
  done
done
# indep.sh part slew: the long phase of the datasheet
SPEC=${DITAP_SPEC:-$TOP/../shared/spec/ditap-specification.md}
cell=$(ls "$TOP"/cells/*/char.tcl | head -n 1 | xargs dirname | xargs basename)
pg=views/doc/$cell.md
awk -F'|' 'BEGIN { OFS = "|" } /^\| corner \| clock slew limit/ { t = 1; print; next } t && /^\| tt \|/ { $4 = " 26x.5 " } !/^\|/ { t = 0 } { print }' "$pg" > "$TEST_DIR/garbled.md"
grep -v '^| tt | [0-9.]* | ' "$pg" > "$TEST_DIR/norow.md"
for x in "nopage $TEST_DIR/none.md no datasheet" "garbled $TEST_DIR/garbled.md no long phase searched at tt" "norow $TEST_DIR/norow.md no long phase searched at tt"; do
  set -- $x; label=$1; page=$2; shift 2; want="$*"
  log=$TEST_DIR/indep_$label.out
  INDEP_PAGE=$page bash char/check/indep.sh "build/$cell/$cell.pex.spice" "$cell" tt views/lib/ditap_typ_1p20V_25C.lib "$SPEC" "$TEST_DIR/indep_$label" slew > "$log" 2>&1; rc=$?
  if [ $rc -eq 0 ]; then bad "indep.sh slew with datasheet $label exited 0"
  elif ! grep -q -- "$want" "$log"; then bad "indep.sh slew with datasheet $label exited $rc without naming '$want': $(tail -n 1 "$log")"
  elif ls "$TEST_DIR/indep_$label"/slew_*/check.out > /dev/null 2>&1; then bad "indep.sh slew with datasheet $label ran a slew deck"
  else ok "indep.sh slew with datasheet $label refused: $(tail -n 1 "$log")"; fi
done
finish 30_char_badinput
