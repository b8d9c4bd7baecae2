# Shell helpers (test code, not product code): what a planted failing case must show to
# count as caught. A planted case fails for its own planted reason, not for a failure
# elsewhere: the checker exits non-zero, its verdict says FAIL, and one of its failure
# lines names the planted figure. Sourced by tests/cases/char/lib.sh,
# tests/cases/faults/harness.sh, tests/cases/block/lib.sh and the cell tests
# (tests/t/10_cell_*.sh). Needs TEST_DIR; counts bad cases in `fails`.
#
# failure_lines FILE
#   The lines of a checker's output that report a failure: a line that says FAIL, "out of
#   tolerance" or "out of limit", and an indented detail line of the checker's message (a
#   line that begins with blank space and is not an "ok" line: the Liberty and Verilog
#   checks print the figure that failed on such lines, next to their FAIL verdict).
# names_failure FILE REGEX
#   Prints the first failure line of FILE that matches REGEX (an extended regular
#   expression); exit 1 when none does, or when REGEX is empty.
# expect_fail LABEL REGEX CMD...
#   Runs CMD, its output to TEST_DIR/LABEL.out. The case is ok only when CMD exits
#   non-zero, its verdict line says FAIL, and a failure line matches REGEX (the planted
#   figure's name or key); otherwise it is a bad case, and the message says which of the
#   three was missing. The verdict line is the last line of the output that VERDICT_RE
#   matches; VERDICT_RE is set by the helper that sources this file (default: a line that
#   begins with a check's name and PASS or FAIL, as "C8 FAIL", "LVS PASS" or
#   "SPEC VALUES: FAIL").
# re_quote TEXT
#   TEXT with every character that is special in an extended regular expression escaped,
#   so that a figure's key can be given as REGEX.
# fail_case KEY MESSAGE
#   A failure of the test named by a stable KEY (a figure's name, cell, corner, table index
#   or case label; no measured number): prints "FAIL case `KEY`: MESSAGE" and counts it in
#   `fails`. A test listed in UNMET.md as failing is a listed miss only when each failure
#   it prints is such a line and its row names each KEY (tests/run.sh, step 3); an unkeyed
#   failure ("FAIL: ...", from bad) is one that no row can cover. case_line KEY MESSAGE
#   prints the line without counting it.
# case_bad LABEL MESSAGE
#   The failure of the case LABEL of a test: keyed "CASE_KEY case LABEL" (fail_case) when
#   the test sets CASE_KEY (the cell and corner the case is on, as "dfnt_tspc_1 tt"), else
#   "FAIL: LABEL: MESSAGE". expect_fail reports a planted case that was not caught with it.

VERDICT_RE_DEFAULT='^[A-Z][A-Za-z0-9_ ]*:? (PASS|FAIL)([ :]|$)'

failure_lines() {
  awk '/FAIL|out of tolerance|out of limit/ { print; next }
       /^[ \t]+[^ \t]/ && !/^[ \t]+ok([ \t:]|$)/ { print }' "$1" 2>/dev/null
}

names_failure() {
  [ -n "$2" ] || return 1
  failure_lines "$1" | grep -E -m 1 -- "$2"
}

re_quote() {
  printf '%s\n' "$1" | sed 's/[][\.*^$()+?{}|]/\\&/g'
}

expect_fail() {
  local label=$1 re=$2; shift 2
  local log=$TEST_DIR/$label.out rc v hit why=""
  if [ -z "$re" ]; then
    echo "FAIL: $label: bad case: expect_fail needs a REGEX that names the planted figure"
    fails=$((fails + 1)); return 1
  fi
  "$@" > "$log" 2>&1; rc=$?
  v=$(grep -E -- "${VERDICT_RE:-$VERDICT_RE_DEFAULT}" "$log" | tail -n 1)
  hit=$(names_failure "$log" "$re")
  [ $rc -ne 0 ] || why="it exited 0"
  if [ -z "$v" ]; then why="${why:+$why; }no verdict line"
  elif ! printf '%s\n' "$v" | grep -qE ' FAIL([ :]|$)'; then why="${why:+$why; }its verdict is not FAIL"; fi
  [ -n "$hit" ] || why="${why:+$why; }no failure line matches /$re/"
  if [ -z "$why" ]; then
    echo "ok: $label: fails: $hit"
    return 0
  fi
  case_bad "$label" "bad case, not the planted failure: $why (exit $rc; verdict: ${v:-none}; last line: $(tail -n 1 "$log"))"
  return 1
}

case_line() { echo "FAIL case \`$1\`: $2"; }
fail_case() { case_line "$1" "$2"; fails=$((fails + 1)); }

case_bad() {
  if [ -n "${CASE_KEY:-}" ]; then fail_case "$CASE_KEY case $1" "$1: $2"
  else echo "FAIL: $1: $2"; fails=$((fails + 1)); fi
}
