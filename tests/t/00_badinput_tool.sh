#!/usr/bin/env bash
# Bad input: a missing tool. With magic taken off PATH (a folder of links to every other
# program on PATH), .ci/run's tool check and `make gds` must each fail with a message that
# names magic, and make must write no GDS. The same two commands with the full PATH must
# pass, so that the failure is the missing tool's and nothing else's.
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/00_badinput_tool}
mkdir -p "$TEST_DIR"
. "$TOP/tests/cases/faults/harness.sh"

nomagic=$(path_without magic)
if PATH=$nomagic command -v magic > /dev/null 2>&1; then echo "FAIL: magic is still on the stripped PATH"; exit 1; fi
[ -e "$nomagic/make" ] && [ -e "$nomagic/klayout" ] || { echo "FAIL: the stripped PATH lacks make or klayout"; exit 1; }

# 1. .ci/run's tool check
log=$TEST_DIR/ci-check-nomagic.out
PATH=$nomagic bash "$TOP/.ci/run" --check-tools > "$log" 2>&1 < /dev/null; rc=$?
if [ $rc -eq 0 ]; then bad ".ci/run --check-tools passed with magic missing"
elif grep -i 'missing' "$log" | grep -qw magic; then ok ".ci/run --check-tools exited $rc: $(grep -i missing "$log" | grep -w magic | head -n 1)"
else bad ".ci/run --check-tools exited $rc without naming magic as missing: $(tail -n 3 "$log" | tr '\n' ' ')"; fi
log=$TEST_DIR/ci-check-full.out
bash "$TOP/.ci/run" --check-tools > "$log" 2>&1 < /dev/null; rc=$?
[ $rc -eq 0 ] && ok ".ci/run --check-tools passes with the full PATH" \
  || bad ".ci/run --check-tools fails with the full PATH (exit $rc): $(grep ERROR "$log" | head -n 3 | tr '\n' ' ')"

# 2. make gds in a copy of the tree
C=$TEST_DIR/tree
tree_copy "$C" || { echo "FAIL: cannot copy the tree"; exit 1; }
cell=dfpt_tspc_1
log=$TEST_DIR/gds-nomagic.out
run_in "$C" "$log" env PATH="$nomagic" make --no-print-directory gds CELL=$cell; rc=$?
if [ $rc -eq 0 ]; then bad "make gds passed with magic missing"
elif grep -iE 'not found|missing|no such' "$log" | grep -qw magic; then ok "make gds exited $rc: $(grep -iE 'not found|missing|no such' "$log" | grep -w magic | head -n 1)"
else bad "make gds exited $rc without naming magic as missing: $(tail -n 3 "$log" | tr '\n' ' ')"; fi
[ -e "$C/build/$cell/$cell.gds" ] && bad "make gds without magic left build/$cell/$cell.gds"
log=$TEST_DIR/gds-full.out
run_in "$C" "$log" make --no-print-directory gds CELL=$cell; rc=$?
if [ $rc -eq 0 ] && [ -s "$C/build/$cell/$cell.gds" ]; then ok "make gds with the full PATH wrote build/$cell/$cell.gds"
else bad "make gds with the full PATH failed (exit $rc) or wrote no GDS: $(tail -n 3 "$log" | tr '\n' ' ')"; fi
finish 00_badinput_tool
