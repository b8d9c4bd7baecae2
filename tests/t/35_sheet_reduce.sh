#!/usr/bin/env bash
# The datasheet's worst-of reductions (char/sheet/reduce.tcl, used by the datasheet runs and
# the page writer) on unequal inputs in both orders: the unit script
# tests/cases/sheet/reduce_unit.tcl, run as a file under the harness tests/cases/unit.tcl
# and judged by unit_run (tests/cases/unit.sh: exit 0, verdict UNIT PASS with its 18 planned
# cases run, no failed case, no unparsed line): F4 of a process the lesser period of its
# rows (the search at the §12 input transition and, at the corner at 125 C, at the CLK
# max_transition), the lowest clock rate its inverse, F4 over the processes the least
# period; F5 over the corners the least limit; F6 the greatest ripple. Then each planted
# patch of tests/patches/sheet/ (min and max swapped in one reduction; at least 4, one per
# reduction), applied to a copy of reduce.tcl (unit_plant), must make the unit script exit
# non-zero with the verdict UNIT FAIL and a failed case of that reduction (unit_fail).
# reads nothing from build/.
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/35_sheet_reduce}
mkdir -p "$TEST_DIR"; cd "$TOP" || exit 1
. "$TOP/tests/cases/sheet/lib.sh"
U=tests/cases/sheet/reduce_unit.tcl
unit_run real "$U"
# the reduction each patch damages: f4_process, f4_overall, f5_overall, f6_overall
reduction_case() {
  case $1 in
    f4_process_*) echo 'FAIL f4_process ' ;;
    f4_overall_*) echo 'FAIL f4_overall ' ;;
    f5_overall_*) echo 'FAIL f5_overall ' ;;
    f6_overall_*) echo 'FAIL f6_overall ' ;;
    *) return 1 ;;
  esac
}
unit_planted tests/patches/sheet char/sheet/reduce.tcl "$U" 4 reduction_case
finish 35_sheet_reduce
