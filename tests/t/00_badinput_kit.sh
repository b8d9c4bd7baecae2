#!/usr/bin/env bash
# Bad input: a kit other than ihp-sg13g2 (the made-up name nokit), and a PDK_ROOT that holds
# no ihp-sg13g2. In a copy of the tree, each build target must exit non-zero with an ERROR
# line that names the bad input, and must write nothing (the copy hashes the same).
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/00_badinput_kit}
mkdir -p "$TEST_DIR"
. "$TOP/tests/cases/faults/harness.sh"

C=$TEST_DIR/tree
tree_copy "$C" || { echo "FAIL: cannot copy the tree"; exit 1; }
empty_root=$TEST_DIR/empty-pdk-root; mkdir -p "$empty_root"
before=$(tree_hash "$C")
for tgt in gds lef lvsnet pex drc lvs lib build-all; do
  # kit name
  log=$TEST_DIR/$tgt-nokit.out
  run_in "$C" "$log" make --no-print-directory "$tgt" KIT=nokit; rc=$?
  if [ $rc -eq 0 ]; then bad "make $tgt KIT=nokit exited 0"
  elif grep 'ERROR' "$log" | grep -q "nokit"; then ok "make $tgt KIT=nokit exited $rc: $(grep ERROR "$log" | grep nokit | head -n 1)"
  else bad "make $tgt KIT=nokit exited $rc without an ERROR line naming nokit: $(tail -n 2 "$log" | tr '\n' ' ')"; fi
  [ "$(tree_hash "$C")" = "$before" ] || { bad "make $tgt KIT=nokit wrote into the tree"; before=$(tree_hash "$C"); }
  # kit root without the kit
  log=$TEST_DIR/$tgt-noroot.out
  run_in "$C" "$log" env PDK_ROOT="$empty_root" make --no-print-directory "$tgt"; rc=$?
  if [ $rc -eq 0 ]; then bad "make $tgt with PDK_ROOT holding no kit exited 0"
  elif grep 'ERROR' "$log" | grep -q "ihp-sg13g2"; then ok "make $tgt with PDK_ROOT holding no kit exited $rc: $(grep ERROR "$log" | head -n 1)"
  else bad "make $tgt with PDK_ROOT holding no kit exited $rc without an ERROR line naming the kit: $(tail -n 2 "$log" | tr '\n' ' ')"; fi
  [ "$(tree_hash "$C")" = "$before" ] || { bad "make $tgt with PDK_ROOT holding no kit wrote into the tree"; before=$(tree_hash "$C"); }
done
finish 00_badinput_kit
