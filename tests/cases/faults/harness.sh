# Shell functions for tests that work on a copy of the repository tree: the planted faults
# (tests/t/90_fault_*.sh) and the bad-input tests (tests/t/00_badinput_*.sh).
# Source it from a test:  . "$TOP/tests/cases/faults/harness.sh"
# Needs TOP (the repository top) and TEST_DIR (the test's own folder, build/tests/<name>/).
# Nothing here writes outside TEST_DIR.

fails=${fails:-0}
bad() { echo "FAIL: $*"; fails=$((fails + 1)); }
ok()  { echo "ok: $*"; }
# failure_lines, names_failure, expect_fail, re_quote: what a planted failing case must show
. "$TOP/tests/cases/expect_fail.sh"

# tree_copy DEST: copy the repository's work tree (tracked files and untracked ones that
# .gitignore does not hide, as they are now on disk; never build/ or .git) to DEST.
tree_copy() {
  local dest=$1 list
  rm -rf "$dest"; mkdir -p "$dest" || return 1
  list=$(mktemp "$TEST_DIR/files.XXXXXX")
  if [ "$(git -C "$TOP" rev-parse --show-toplevel 2>/dev/null)" = "$(cd "$TOP" && pwd -P)" ]; then
    (cd "$TOP" && git ls-files -co --exclude-standard -z | \
      while IFS= read -r -d '' f; do [ -e "$f" ] && printf '%s\0' "$f"; done) > "$list"
  else
    (cd "$TOP" && find . \( -path ./build -o -path ./.git \) -prune -o -type f -print0) > "$list"
  fi
  if [ ! -s "$list" ]; then echo "tree_copy: no files listed under $TOP" >&2; return 1; fi
  (cd "$TOP" && tar --null -T "$list" -cf -) | tar -C "$dest" -xf - || return 1
  rm -f "$list"
  [ -f "$dest/Makefile" ] || { echo "tree_copy: $dest has no Makefile" >&2; return 1; }
}

# tree_hash DIR: one hash over every path and file content under DIR ("absent" if no DIR).
tree_hash() {
  [ -d "$1" ] || { echo absent; return 0; }
  (cd "$1" && { find . -print0 | LC_ALL=C sort -z | tr '\0' '\n';
                find . -type f -print0 | LC_ALL=C sort -z | xargs -0 -r sha256sum; } | sha256sum) | cut -d' ' -f1
}

# fault_apply DIR PATCH: apply a planted-fault patch to the copy DIR, exactly (no fuzz, no
# offset guessing beyond what patch does by line), and require that it changed the copy.
fault_apply() {
  local dir=$1 p=$2 before
  [ -f "$p" ] || { echo "fault_apply: no patch $p" >&2; return 1; }
  head -n 3 "$p" | grep -qi 'deliberate test bug' || { echo "fault_apply: $p does not say in its first lines that it is a deliberate test bug" >&2; return 1; }
  before=$(tree_hash "$dir")
  patch -p1 -d "$dir" --forward --batch --fuzz=0 --no-backup-if-mismatch -r - < "$p" || { echo "fault_apply: $p does not apply to the current tree" >&2; return 1; }
  [ "$(tree_hash "$dir")" != "$before" ] || { echo "fault_apply: $p changed nothing" >&2; return 1; }
}

# run_in DIR LOG CMD...: run CMD in DIR, all output to LOG; returns CMD's exit status.
run_in() {
  local dir=$1 log=$2; shift 2
  (cd "$dir" && "$@") > "$log" 2>&1 < /dev/null
}

# path_without TOOL...: print a PATH made of one folder of links to every program on the
# current PATH except the TOOLs (the first of each name, as PATH would find it).
path_without() {
  local bin=$TEST_DIR/path-without-${1}; local d f n skip t
  rm -rf "$bin"; mkdir -p "$bin"
  local IFS=:
  for d in $PATH; do
    [ -d "$d" ] || continue
    for f in "$d"/*; do
      n=${f##*/}; skip=0
      for t in "$@"; do [ "$n" = "$t" ] && skip=1; done
      [ $skip = 1 ] && continue
      [ -x "$f" ] && [ ! -d "$f" ] && [ ! -e "$bin/$n" ] && ln -s "$f" "$bin/$n"
    done
  done
  echo "$bin"
}

# finish NAME: the test's verdict from the count of failures.
finish() {
  if [ "$fails" -gt 0 ]; then echo "$1: $fails failure(s)"; exit 1; fi
  echo "$1: all checks passed"; exit 0
}

# verdict_line LOG KIND TOP: the last verdict line "KIND PASS|FAIL TOP: message" that a
# sign-off step (signoff/*_verdict.py, through make) printed into LOG; empty if none.
verdict_line() {
  grep -E "^$2 (PASS|FAIL) $3: " "$1" 2>/dev/null | tail -n 1
}

# lvs_names LABEL LVSDB REGEX...: after a planted LVS fault failed in the copy of case LABEL,
#   the LVS cross-reference LVSDB (a path in that copy) must name the planted fault: every
#   REGEX must match a line of tests/cases/faults/lvsdb_report.py's report on it (written
#   to TEST_DIR/LABEL.lvsdb.txt), e.g. the device and its W, or the net that was cut.
lvs_names() {
  local label=$1 db=$TEST_DIR/$1/$2 rep=$TEST_DIR/$1.lvsdb.txt re miss=""; shift 2
  [ $# -gt 0 ] || { bad "$label: bad case: no REGEX names the planted fault in the LVS report"; return; }
  if ! "${PYTHON_EXE:-python3}" "$TOP/tests/cases/faults/lvsdb_report.py" "$db" > "$rep" 2>&1; then
    bad "$label: the LVS cross-reference $db cannot be read: $(tail -n 1 "$rep")"; return
  fi
  for re in "$@"; do grep -qE -- "$re" "$rep" || miss="$miss /$re/"; done
  if [ -z "$miss" ]; then ok "$label: the LVS report names the planted fault: $(grep -E -- "$1" "$rep" | head -n 1)"
  else bad "$label: the LVS report does not name the planted fault (no line matches$miss): $(tr '\n' ' ' < "$rep" | cut -c1-300)"; fi
}

# check_case LABEL PATCH|- WANT REASON_RE KIND TOP CMD...
#   Copies the tree to TEST_DIR/LABEL, applies PATCH (or nothing for "-"), runs CMD there
#   (a make target, or a sign-off script), and reads the verdict line of KIND for TOP.
#   WANT=PASS: CMD exits 0 and the verdict is PASS.
#   WANT=FAIL: CMD exits non-zero and the verdict is FAIL with a message matching
#   REASON_RE (so that a crash or a missing file is not taken for the planted fault); a
#   FAIL case without a REASON_RE is a bad case. The verdict line is a failure line in the
#   sense of tests/cases/expect_fail.sh, and REASON_RE must match that line itself.
check_case() {
  local label=$1 p=$2 want=$3 re=$4 kind=$5 top=$6; shift 6
  local dir=$TEST_DIR/$label log=$TEST_DIR/$label.out rc v
  if [ "$want" = FAIL ] && [ -z "$re" ]; then bad "$label: bad case: a FAIL case needs a REASON_RE that names the planted fault"; return; fi
  if ! tree_copy "$dir"; then bad "$label: cannot copy the tree"; return; fi
  if [ "$p" != - ] && ! fault_apply "$dir" "$p" > "$TEST_DIR/$label.patch.out" 2>&1; then
    bad "$label: $(tail -n 1 "$TEST_DIR/$label.patch.out")"; return
  fi
  run_in "$dir" "$log" "$@"; rc=$?
  v=$(verdict_line "$log" "$kind" "$top")
  if [ -z "$v" ]; then
    bad "$label: '$*' exited $rc and printed no '$kind PASS|FAIL $top:' verdict: $(tail -n 3 "$log" | tr '\n' ' ')"
  elif [ "$want" = PASS ]; then
    if [ $rc -eq 0 ] && [[ "$v" == "$kind PASS "* ]]; then ok "$label: '$*' exit 0: $v"
    else bad "$label: expected PASS, '$*' exited $rc: $v"; fi
  else
    if [ $rc -ne 0 ] && [[ "$v" == "$kind FAIL "* ]] && echo "$v" | grep -qE -- "$re"; then ok "$label: '$*' exit $rc: $v"
    else bad "$label: expected FAIL matching /$re/, '$*' exited $rc: $v"; fi
  fi
}
