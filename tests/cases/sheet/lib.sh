# Shell helpers of the datasheet tests (tests/t/35_sheet_*.sh). Test code, not product code:
# planted copies of pages, Liberty and results files are made under TEST_DIR only.
# Source after setting TOP and TEST_DIR.
#   expect pass LABEL CMD...          a case that must pass (exit 0, verdict PASS)
#   expect_fail LABEL REGEX CMD...    a planted case (tests/cases/expect_fail.sh): ok only
#                                     when CMD exits non-zero, its verdict line says FAIL
#                                     and a failure line matches REGEX (the planted figure)
#   sheet_cells                       the cells with a datasheet (characterisation data of
#                                     the kind flop), as char/sheet/sheet.mk finds them
#   pget PAGE HEADER ROW COLUMN       a cell of a page's table: the table whose header line
#                                     starts with HEADER, the row whose first cell is ROW,
#                                     the column whose header is COLUMN
#   pset PAGE OUT HEADER ROW COLUMN VALUE   a copy of PAGE with that cell set to VALUE
# and, from tests/cases/char/lib.sh, plant, libval and tabkey for planted Liberty copies.
# (bad, ok, finish and expect_fail come from there too)
. "$TOP/tests/cases/char/lib.sh"
VERDICT_RE='^(F4|F4CASE|F5|F5CASE|F6|POINT|LIMIT|DOC|UNIT|PAGE) (PASS|FAIL)'
SPEC=${SPEC:-${DITAP_SPEC:-$TOP/../shared/spec/ditap-specification.md}}
SHEETCHECK="$TOP/char/check/sheet/sheetcheck.tcl"
INDEP="$TOP/char/check/sheet/indep_sheet.tcl"

expect() {
  local want=$1 label=$2; shift 2
  if [ "$want" != pass ]; then bad "$label: a planted case is written expect_fail LABEL REGEX CMD..."; return 1; fi
  local log="$TEST_DIR/$label.out" rc last
  "$@" > "$log" 2>&1; rc=$?
  last=$(grep -E "$VERDICT_RE" "$log" | tail -n 1)
  [ -n "$last" ] || last=$(tail -n 1 "$log")
  if [ $rc -eq 0 ] && printf '%s\n' "$last" | grep -qE ' PASS'; then ok "$label: passes: $last"; else bad "$label: expected to pass, exit $rc: $last"; fi
}

sheet_cells() {
  local c
  for c in $(make -s -C "$TOP" list-cells); do
    [ -f "$TOP/cells/$c/char.tcl" ] && grep -qE '^[[:space:]]*kind[[:space:]]+flop[[:space:]]*$' "$TOP/cells/$c/char.tcl" && echo "$c"
  done
}

pget() { tclsh "$TOP/tests/cases/sheet/pagecell.tcl" get "$@"; }
pset() { tclsh "$TOP/tests/cases/sheet/pagecell.tcl" set "$@"; }
