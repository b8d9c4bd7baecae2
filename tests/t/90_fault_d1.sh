#!/usr/bin/env bash
# Fault D1 of the DITAP specification, §11, on dfpt_tspc_1: a Metal1 space cut one grid step below the kit's rule M1.b, caught by the kit DRC.
# Cases, each in its own copy of the tree (build/tests/90_fault_d1/<case>/):
#   clean   the undamaged copy: `make drc` must PASS;
#   fault   tests/patches/faults/d1_m1_space_clk_n1.patch applied: `make drc` must FAIL, its verdict
#           matching /M1\.b:/ (a crash or a missing file is not the fault being caught).
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/90_fault_d1}
mkdir -p "$TEST_DIR"
. "$TOP/tests/cases/faults/harness.sh"
C=dfpt_tspc_1
check_case clean -                                        PASS ""  DRC $C make --no-print-directory drc CELL=$C
check_case fault "$TOP/tests/patches/faults/d1_m1_space_clk_n1.patch" FAIL "M1\.b:" DRC $C make --no-print-directory drc CELL=$C
finish 90_fault_d1
