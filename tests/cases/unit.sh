# Shell helpers (test code): running the Tcl unit scripts of the tests, which use the harness
# tests/cases/unit.tcl, and judging their output. Sourced by tests/cases/char/lib.sh (so
# also by tests/cases/sheet/lib.sh); needs TOP, TEST_DIR, bad and ok, and expect_fail
# (tests/cases/expect_fail.sh) for unit_fail.
#
# unit_run LABEL SCRIPT [ARG...]
#   A unit script that must pass. Runs `tclsh SCRIPT ARG...` as a file (output to
#   TEST_DIR/LABEL.out). ok only when all of these hold: it exits 0; its last line is its one
#   verdict line, "UNIT PASS: R cases run of P planned, 0 failed", with R = P; every other
#   line is a case line ("  ok NAME: ..." or "  FAIL NAME: ..."), R of them, none FAIL.
#   Otherwise bad, and the message names each of these that was missing: no verdict line
#   (the script stopped on an error or exited early), the exit status, an unparsed line
#   (the first one is quoted: an error message, or a stray line), a failed case (the first
#   one is quoted), a count that differs from the plan, case lines that differ from the
#   verdict's counts.
# unit_fail LABEL REGEX SCRIPT [ARG...]
#   A planted case: expect_fail on `tclsh SCRIPT ARG...` with the unit verdict line: ok only
#   when it exits non-zero, its verdict says UNIT FAIL and a failure line (a "  FAIL" case
#   line) matches REGEX, the case that the planted bug must make fail.
# unit_plant NAME PATCH FILE
#   Copies FILE (a path from the repository top) to TEST_DIR/NAME/FILE and applies PATCH, a
#   planted bug whose first line begins "Deliberate test bug", to that copy only, exactly
#   (no fuzz). Returns non-zero (and counts a bad case, naming why) when the first line
#   does not say so, the patch does not apply, or it changed nothing.
# unit_planted DIR FILE SCRIPT MIN RE_OF
#   Every planted bug DIR/*.patch (at least MIN of them), applied to a copy of FILE by
#   unit_plant, must make `tclsh SCRIPT COPY` fail (unit_fail) naming the case whose REGEX
#   the function RE_OF prints for the patch's name (RE_OF returns non-zero for a name it
#   does not know: a bad case).

UNIT_VERDICT_RE='^UNIT (PASS|FAIL): '

unit_run() {
  local label=$1; shift
  local log=$TEST_DIR/$label.out rc why
  tclsh "$@" > "$log" 2>&1 < /dev/null; rc=$?
  why=$(awk -v rc="$rc" '
    /^  ok / { nok++; next }
    /^  FAIL / { nfail++; if (ff == "") { ff = $0; sub(/^  /, "", ff) }; next }
    /^UNIT (PASS|FAIL): [0-9]+ cases run of [0-9]+ planned, [0-9]+ failed$/ {
      nv++; v = $0; vl = NR; split($0, w, " "); R = w[3] + 0; P = w[7] + 0; F = w[9] + 0; next }
    { nun++; if (fu == "") fu = $0 }
    function add(s) { why = (why == "") ? s : why "; " s }
    END {
      if (nv == 0) add("no verdict line (exit " rc ")")
      else if (nv > 1) add(nv " verdict lines")
      else if (vl != NR) add("lines after the verdict line")
      if (rc != 0 && nv > 0) add("exit " rc)
      if (nun > 0) add(nun " unparsed line(s), the first: \047" fu "\047")
      if (nfail > 0) add(nfail " failed case(s), the first: \047" ff "\047")
      if (nv == 1) {
        if (R != P) add(R " cases run of " P " planned")
        if (v !~ /^UNIT PASS:/ && R == P && nfail == 0) add("verdict: " v)
        if (nok + nfail != R) add((nok + nfail) " case lines, the verdict counts " R)
        if (nfail != F) add(nfail " FAIL case lines, the verdict counts " F)
      }
      print why
    }' "$log")
  if [ -z "$why" ]; then ok "$label: $(tail -n 1 "$log")"; return 0; fi
  bad "$label: tclsh $*: $why"
  return 1
}

unit_fail() {
  local label=$1 re=$2; shift 2
  local VERDICT_RE=$UNIT_VERDICT_RE
  expect_fail "$label" "$re" tclsh "$@"
}

unit_plant() {
  local name=$1 p=$2 f=$3 d=$TEST_DIR/$1
  head -n 1 "$p" | grep -q '^Deliberate test bug' \
    || { bad "$name: $p does not say in its first line that it is a deliberate test bug"; return 1; }
  rm -rf "$d"; mkdir -p "$d/$(dirname "$f")"
  cp "$TOP/$f" "$d/$f" || { bad "$name: cannot copy $f"; return 1; }
  if ! patch -p1 -d "$d" --forward --batch --fuzz=0 --no-backup-if-mismatch -r - < "$p" > "$d/patch.out" 2>&1; then
    bad "$name: the patch does not apply to $f: $(tail -n 1 "$d/patch.out")"; return 1
  fi
  cmp -s "$d/$f" "$TOP/$f" && { bad "$name: the patch changed nothing in $f"; return 1; }
  return 0
}

unit_planted() {
  local dir=$1 f=$2 script=$3 min=$4 reof=$5 p name re n=0
  for p in "$dir"/*.patch; do
    [ -f "$p" ] || continue
    n=$((n + 1)); name=$(basename "$p" .patch)
    re=$("$reof" "$name") || { bad "$name: no case known for this patch"; continue; }
    unit_plant "$name" "$p" "$f" || continue
    unit_fail "$name" "$re" "$script" "$TEST_DIR/$name/$f"
  done
  [ "$n" -ge "$min" ] || bad "only $n planted patches in $dir (at least $min)"
}
