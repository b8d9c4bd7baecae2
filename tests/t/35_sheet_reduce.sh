#!/usr/bin/env bash
# The datasheet's worst-of reductions (char/sheet/reduce.tcl, used by the datasheet runs and
# the page writer) on unequal inputs in both orders (tests/cases/sheet/reduce_unit.tcl): F4
# per clock phase the lesser of the captured values' longest phases, the worse phase the
# lesser of the two, the lowest clock rate 1 / (2 x that phase), F4 over the processes the
# least; F5 over the corners the least limit; F6 the greatest ripple. Then each planted
# patch of tests/patches/sheet/ (min and max swapped in one reduction), applied to a copy of
# reduce.tcl, must make the unit cases fail, naming a case of that reduction.
# reads nothing from build/.
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/35_sheet_reduce}
mkdir -p "$TEST_DIR"; cd "$TOP" || exit 1
. "$TOP/tests/cases/sheet/lib.sh"
U=tests/cases/sheet/reduce_unit.tcl
expect pass real tclsh "$U"
n=0
for p in tests/patches/sheet/*.patch; do
  [ -f "$p" ] || continue
  n=$((n + 1)); name=$(basename "$p" .patch)
  head -n 2 "$p" | grep -q '^Deliberate test bug' || bad "$p does not say in its first line that it is a deliberate test bug"
  d=$TEST_DIR/$name; rm -rf "$d"; mkdir -p "$d/char/sheet"; cp char/sheet/reduce.tcl "$d/char/sheet/"
  if ! patch -p1 -d "$d" --forward --batch --fuzz=0 --no-backup-if-mismatch -r - < "$p" > "$d/patch.out" 2>&1; then
    bad "$name: the patch does not apply to char/sheet/reduce.tcl: $(tail -n 1 "$d/patch.out")"; continue
  fi
  cmp -s "$d/char/sheet/reduce.tcl" char/sheet/reduce.tcl && { bad "$name: the patch changed nothing"; continue; }
  # the reduction the patch damages: f4_reduce (per phase, worst phase), f4_overall, f5_overall, f6_overall
  case $name in
    f4_phase_*) re='FAIL f4_reduce (active|inactive) ' ;;
    f4_worst_*) re='FAIL f4_reduce worst ' ;;
    f4_overall_*) re='FAIL f4_overall ' ;;
    f5_overall_*) re='FAIL f5_overall ' ;;
    f6_overall_*) re='FAIL f6_overall ' ;;
    *) bad "$name: no reduction known for this patch"; continue ;;
  esac
  expect_fail "$name" "$re" tclsh "$U" "$d/char/sheet/reduce.tcl"
done
[ "$n" -ge 5 ] || bad "only $n planted patches in tests/patches/sheet (one per reduction: 5)"
finish 35_sheet_reduce
