#!/usr/bin/env bash
# Fault D8 of the DITAP specification, §11, on dfpt_tspc_1: two ports (CLK and D) swapped in
# the .SUBCKT line of the CDL source, caught by LVS alone: the LVS in context, whose parent
# netlist instantiates the cell by position. The kit's KLayout LVS of the cell alone
# matches pins by name; its verdict on the damaged copy is printed here, not judged.
# Cases: clean (LVS in context must match), swapped (LVS in context must fail, and its LVS
# cross-reference must pair the parent's D pin with the layout's CLK and CLK with D:
# tests/cases/faults/lvsdb_report.py).
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/90_fault_d8}
mkdir -p "$TEST_DIR"
. "$TOP/tests/cases/faults/harness.sh"
P=$TOP/tests/patches/faults
C=dfpt_tspc_1
CTX=ctx_$C
check_case clean   -                                   PASS ""                    LVS $CTX make --no-print-directory lvsctx CELL=$C
check_case swapped "$P/d8_subckt_clk_d_swapped.patch"  FAIL "netlists don't match" LVS $CTX make --no-print-directory lvsctx CELL=$C
lvs_names swapped build/$C/ctx/lvs/$CTX.lvsdb '^LVSDB pin [^ /]*_D/[^ /]*_CLK: .*names differ$' '^LVSDB pin [^ /]*_CLK/[^ /]*_D: .*names differ$'
# Recorded, not judged: the cell-level LVS of the damaged copy (pins matched by name).
if [ -d "$TEST_DIR/swapped" ]; then
  run_in "$TEST_DIR/swapped" "$TEST_DIR/swapped-cell-lvs.out" make --no-print-directory lvs CELL=$C
  echo "note: cell-level LVS of the swapped copy (not judged): $(verdict_line "$TEST_DIR/swapped-cell-lvs.out" LVS $C)"
fi
finish 90_fault_d8
