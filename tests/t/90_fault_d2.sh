#!/usr/bin/env bash
# Fault D2 of the DITAP specification, §11, on dfpt_tspc_1: the only contact of a node (the D gate line) removed, caught by LVS.
# Cases, each in its own copy of the tree (build/tests/90_fault_d2/<case>/):
#   clean   the undamaged copy: `make lvs` must PASS;
#   fault   tests/patches/faults/d2_d_gate_contact_removed.patch applied: `make lvs` must FAIL, its verdict
#           matching /netlists don't match/ (a crash or a missing file is not the fault being caught),
#           and the LVS cross-reference must name pin D as lost in the layout (tests/cases/faults/lvsdb_report.py).
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/90_fault_d2}
mkdir -p "$TEST_DIR"
. "$TOP/tests/cases/faults/harness.sh"
C=dfpt_tspc_1
check_case clean -                                        PASS ""  LVS $C make --no-print-directory lvs CELL=$C
check_case fault "$TOP/tests/patches/faults/d2_d_gate_contact_removed.patch" FAIL "netlists don't match" LVS $C make --no-print-directory lvs CELL=$C
lvs_names fault build/$C/lvs/$C.lvsdb '^LVSDB pin D/\(none\): '
finish 90_fault_d2
