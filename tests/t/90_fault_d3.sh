#!/usr/bin/env bash
# Fault D3 of the DITAP specification, §11, on dfpt_tspc_1: the two inputs D and CLK swapped in the layout source, caught by LVS.
# Cases, each in its own copy of the tree (build/tests/90_fault_d3/<case>/):
#   clean   the undamaged copy: `make lvs` must PASS;
#   fault   tests/patches/faults/d3_pins_d_clk_swapped.patch applied: `make lvs` must FAIL, its verdict
#           matching /netlists don't match/ (a crash or a missing file is not the fault being caught),
#           and the LVS cross-reference must pair the schematic's D with the layout's CLK and CLK with D
#           (tests/cases/faults/lvsdb_report.py).
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/90_fault_d3}
mkdir -p "$TEST_DIR"
. "$TOP/tests/cases/faults/harness.sh"
C=dfpt_tspc_1
check_case clean -                                        PASS ""  LVS $C make --no-print-directory lvs CELL=$C
check_case fault "$TOP/tests/patches/faults/d3_pins_d_clk_swapped.patch" FAIL "netlists don't match" LVS $C make --no-print-directory lvs CELL=$C
lvs_names fault build/$C/lvs/$C.lvsdb '^LVSDB pin D/CLK: .*names differ$' '^LVSDB pin CLK/D: .*names differ$'
finish 90_fault_d3
