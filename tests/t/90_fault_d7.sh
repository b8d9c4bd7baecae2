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
# The patches are written by tests/patches/faults/regen.py from the current CDL.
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
check_case inside-plus  "$P/d7_m3_w_inside_plus.patch"  PASS ""        LVS $C make --no-print-directory lvs CELL=$C
check_case inside-minus "$P/d7_m3_w_inside_minus.patch" PASS ""        LVS $C make --no-print-directory lvs CELL=$C
finish 90_fault_d7
