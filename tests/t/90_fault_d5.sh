#!/usr/bin/env bash
# Fault D5 of the DITAP specification, §11, on dfpt_tspc_1: a LEF pin moved off its shape,
# caught by the LEF check. The patch moves the rectangle of pin D in the committed LEF
# (views/lef/ditap.lef) 0.005 um up, one grid step off the pin's Metal1 shape.
# Cases, each in its own copy of the tree (build/tests/90_fault_d5/<case>/):
#   clean-pins     signoff/lef_check.py pins, committed LEF against the cell's GDS: PASS;
#   fault-pins     the same on the damaged copy: FAIL, "pin D RECT ... is off its shape";
#   clean-compare  signoff/lef_check.py compare, committed LEF against the LEF regenerated
#                  by `make lef-lib` (check C7): PASS;
#   fault-compare  the same on the damaged copy: FAIL, "differ at line N: 'RECT <the moved
#                  rectangle, as the patch writes it> ;'".
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/90_fault_d5}
mkdir -p "$TEST_DIR"
. "$TOP/tests/cases/faults/harness.sh"
P=$TOP/tests/patches/faults/d5_lef_pin_d_moved.patch
C=dfpt_tspc_1
PY=${PYTHON_EXE:-python3}
pins="make --no-print-directory gds CELL=$C && $PY signoff/lef_check.py pins views/lef/ditap.lef build/$C/$C.gds"
cmp="make --no-print-directory lef-lib && $PY signoff/lef_check.py compare views/lef/ditap.lef build/views/ditap.lef"
check_case clean-pins    -    PASS ""              LEF pins    bash -c "$pins"
moved=$(sed -n 's/^+ *RECT \(.*\) ;$/\1/p' "$P" | sed 's/\./\\./g')
[ -n "$moved" ] || bad "no moved RECT in $P"
check_case fault-pins    "$P" FAIL "pin D RECT [-0-9. ]+ is off its shape" LEF pins    bash -c "$pins"
check_case clean-compare -    PASS ""              LEF compare bash -c "$cmp"
check_case fault-compare "$P" FAIL "differ at line [0-9]+: 'RECT $moved ;'" LEF compare bash -c "$cmp"
finish 90_fault_d5
