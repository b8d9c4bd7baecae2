#!/usr/bin/env bash
# Bad input: an unknown cell name. In a copy of the tree, `make <target> CELL=nosuchcell` for
# each per-cell target must exit non-zero with an ERROR line that names the cell, and must
# write nothing: the copy (views/ included) hashes the same before and after.
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/00_badinput_cell}
mkdir -p "$TEST_DIR"
. "$TOP/tests/cases/faults/harness.sh"

C=$TEST_DIR/tree
tree_copy "$C" || { echo "FAIL: cannot copy the tree"; exit 1; }
before=$(tree_hash "$C")
views_before=$(tree_hash "$C/views")
for tgt in gds lef lvsnet pex drc lvs; do
  log=$TEST_DIR/$tgt.out
  run_in "$C" "$log" make --no-print-directory "$tgt" CELL=nosuchcell; rc=$?
  if [ $rc -eq 0 ]; then
    bad "make $tgt CELL=nosuchcell exited 0"
  elif grep -E 'ERROR' "$log" | grep -q "nosuchcell"; then
    ok "make $tgt CELL=nosuchcell exited $rc: $(grep -E 'ERROR' "$log" | grep nosuchcell | head -n 1)"
  else
    bad "make $tgt CELL=nosuchcell exited $rc without an ERROR line naming the cell: $(tail -n 2 "$log" | tr '\n' ' ')"
  fi
  [ "$(tree_hash "$C/views")" = "$views_before" ] || bad "make $tgt CELL=nosuchcell changed views/"
  [ "$(tree_hash "$C")" = "$before" ] || bad "make $tgt CELL=nosuchcell wrote into the tree: $(cd "$C" && find . -newer Makefile -type f | head -n 5 | tr '\n' ' ')"
done
finish 00_badinput_cell
