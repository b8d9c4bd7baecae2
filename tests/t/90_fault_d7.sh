#!/usr/bin/env bash
# Fault D7 of the DITAP specification, §11, on dfpt_tspc_1: one device's W just past the LVS
# setup's tolerance, caught by LVS alone. The kit's KLayout LVS deck compares MOS W and L
# within 1e-6 of their mean (the patches' headers say how that was read and measured).
# Cases, each in its own copy of the tree (build/tests/90_fault_d7/<case>/):
#   clean       the undamaged copy: LVS must match;
#   over-plus   M3 W in the CDL source a little more than 1e-6 of W too wide (each patch's
#               header gives its figure): LVS must fail (netlists don't match);
#   over-minus  the same, too narrow: LVS must fail;
#   inside-plus, inside-minus  about 0.5e-6 off, inside the tolerance: LVS must still match.
# A failing case counts only when the LVS cross-reference names device M3 with the patch's W
# against the layout's (tests/cases/faults/lvsdb_report.py).
# The patches are written by tests/cases/faults/regen.py from the current CDL.
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/90_fault_d7}
mkdir -p "$TEST_DIR"
. "$TOP/tests/cases/faults/harness.sh"
P=$TOP/tests/patches/faults
C=dfpt_tspc_1
REASON="netlists don't match"
check_case clean        -                               PASS ""        LVS $C make --no-print-directory lvs CELL=$C
check_case over-plus    "$P/d7_m3_w_over_plus.patch"    FAIL "$REASON" LVS $C make --no-print-directory lvs CELL=$C
check_case over-minus   "$P/d7_m3_w_over_minus.patch"   FAIL "$REASON" LVS $C make --no-print-directory lvs CELL=$C
for v in over-plus over-minus; do   # the W that the patch writes for M3
  w=$(sed -n 's/^+M3 .* W=\([0-9.]*\)u.*/\1/p' "$P/d7_m3_w_${v/-/_}.patch")
  [ -n "$w" ] || { bad "$v: no W of M3 in the patch"; continue; }
  lvs_names "$v" build/$C/lvs/$C.lvsdb "^LVSDB device M3 \(layout [^)]*\): [a-z ]+: W layout [0-9.]+, schematic ${w//./\\.}\$"
done
check_case inside-plus  "$P/d7_m3_w_inside_plus.patch"  PASS ""        LVS $C make --no-print-directory lvs CELL=$C
check_case inside-minus "$P/d7_m3_w_inside_minus.patch" PASS ""        LVS $C make --no-print-directory lvs CELL=$C
finish 90_fault_d7
