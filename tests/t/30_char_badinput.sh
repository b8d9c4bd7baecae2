#!/usr/bin/env bash
# Bad input to the characterisation targets: in a copy of the tree, `make char-build`,
# `make lib-views` and `make char` with CELL=nosuchcell, with KIT=nokit, and with
# NETLIST=nosuch must each exit non-zero with an ERROR line naming the bad value, and leave
# views/ (and the whole copy) unchanged.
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
finish 30_char_badinput
