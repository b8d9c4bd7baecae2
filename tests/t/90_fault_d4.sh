#!/usr/bin/env bash
# Fault D4 of the DITAP specification, §11, on dfpt_tspc_1: the inner node N2 cut in the layout, caught by LVS.
# Cases, each in its own copy of the tree (build/tests/90_fault_d4/<case>/):
#   clean   the undamaged copy: `make lvs` must PASS;
#   fault   tests/patches/faults/d4_n2_cut.patch applied: `make lvs` must FAIL, its verdict
#           matching /netlists don't match/ (a crash or a missing file is not the fault being caught),
#           and the LVS cross-reference must name net N2 as unmatched (tests/cases/faults/lvsdb_report.py).
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/90_fault_d4}
mkdir -p "$TEST_DIR"
. "$TOP/tests/cases/faults/harness.sh"
C=dfpt_tspc_1
check_case clean -                                        PASS ""  LVS $C make --no-print-directory lvs CELL=$C
check_case fault "$TOP/tests/patches/faults/d4_n2_cut.patch" FAIL "netlists don't match" LVS $C make --no-print-directory lvs CELL=$C
lvs_names fault build/$C/lvs/$C.lvsdb '^LVSDB net N2/[^ ]+: mismatch'
finish 90_fault_d4
