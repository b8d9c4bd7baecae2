#!/usr/bin/env bash
# DITAP test runner, called by `make test` (tests/tests.mk).
#
#   bash tests/run.sh [--no-build] [NAME ...]
#   bash tests/run.sh --list-unmet-tests [FILE]   (the failing tests that UNMET.md lists)
#   bash tests/run.sh --list-unmet-cases [FILE]   (their failing cases: "NAME<tab>KEY" lines)
#   bash tests/run.sh --judge-listed NAME OUTPUT [FILE]
#       the listing rule of step 3 on the output OUTPUT of a failing run of test NAME,
#       against the row of NAME in FILE (default UNMET.md): exit 0 when it is a listed
#       miss, 1 when it fails the run; the lines it prints name the cases and keys
#
# 1. Build stage: `make build-all` (every area's build target, tests/tests.mk); its output
#    goes to build/tests/build-all.out. It counts as one row of the verdict.
# 2. Every tests/t/*.sh (or the NAMEs given), in sorted order, up to TEST_JOBS at a time
#    (default: 4, or fewer cores). Each test runs from the repository top with
#    TOP, TEST_NAME and TEST_DIR=build/tests/<name>/ (made empty first; a test writes only
#    there) and its output goes to build/tests/<name>.out. A test that runs longer than
#    TEST_TIMEOUT seconds (default 1200) is stopped and counts as failed.
#    Before a test starts, the build outputs it reads are checked: a test declares them in
#    its header comment, one or more lines "# reads: build/... build/..." (paths from the
#    repository top; "<cell>" stands for each cell of `make list-cells`; a test without such
#    a line reads no build output). Each must be a file target of an explicit make rule
#    (make's database, `make -pq`) and up to date: `make -q FILE` exits 0, with the phony
#    targets that are only order-only prerequisites (the input checks, check-kit ...) taken
#    as made (-o). An output older than its sources, missing, or that no make rule writes
#    fails the test, which is not run; such a failure fails the run even if UNMET.md lists
#    the test (its verdict would be on old outputs).
# 3. One line per test: PASS|FAIL name seconds; the tail of the output of each failure.
#    A test listed in UNMET.md, section "## Failing test cases", has a row
#    "- test `NAME`: reason" whose continuation lines "  case `KEY`" name the failing cases
#    it covers, each by a stable key (a figure's name, cell, corner, table index, case
#    label; no measured number). A test prints each failure it finds on one line that
#    begins with "FAIL" (bad, and fail_case of tests/cases/expect_fail.sh); a keyed
#    failure is "FAIL case `KEY`: message". A listed test that fails is a listed miss (it
#    counts as failed but does not fail the run) only when all of these hold:
#      - it ended by itself (a time-out is never a listed miss);
#      - it printed at least one FAIL line, each of them keyed, each key one that its row
#        names;
#      - its last line is "NAME: N failure(s)" with N the number of its FAIL lines (a test
#        that stopped before its end, or counted a failure it did not print, is not
#        covered).
#    Else it fails the run, and the runner names the test and each key not in the row,
#    each unkeyed FAIL line, or what else was missing. A key of the row that did not fail
#    is reported ("listed, did not fail") so that the row can shrink; it is no failure.
#    A listed test that passes is reported so that its row can be removed.
# 4. UNMET.md is printed (TESTS_PRINT_UNMET=0 leaves that to the caller, as .ci/run does),
#    and the last line is "N passed, N failed".
# Exit status: 1 on an unlisted failure, a listed test failing beyond its row, a
# stale-output failure, a failed build stage, or when no test ran; else 0.
# --no-build leaves the build stage out; such a run is no CI verdict and says so.
set -u
TOP=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$TOP" || exit 1

OUT=build/tests
UNMET=UNMET.md
TIMEOUT=${TEST_TIMEOUT:-1200}
ncores=$(nproc 2>/dev/null || echo 1)
JOBS=${TEST_JOBS:-$(( ncores < 4 ? ncores : 4 ))}
[ "$JOBS" -ge 1 ] 2>/dev/null || JOBS=1
TAIL=${TEST_TAIL:-25}

# Test names listed as failing in UNMET.md (section "## Failing test cases"); $1: the file.
unmet_tests() {
  [ -f "$1" ] || return 0
  awk '
    /^## / { sec = ($0 ~ /^## Failing test cases[[:space:]]*$/) ; next }
    sec && /^- test `[^`]+`:/ { s = $0; sub(/^- test `/, "", s); sub(/`.*/, "", s); print s }
  ' "$1"
}
# The failing cases of each listed test: "NAME<tab>KEY", one per continuation line
# "  case `KEY`" of the test's row; $1: the file.
unmet_cases() {
  [ -f "$1" ] || return 0
  awk '
    /^## / { sec = ($0 ~ /^## Failing test cases[[:space:]]*$/); cur = ""; next }
    !sec { next }
    /^- test `[^`]+`:/ { cur = $0; sub(/^- test `/, "", cur); sub(/`.*/, "", cur); next }
    /^- / || /^[[:space:]]*$/ { cur = ""; next }
    cur != "" && /^  case `[^`]+`[[:space:]]*$/ { k = $0; sub(/^  case `/, "", k); sub(/`[[:space:]]*$/, "", k); print cur "\t" k }
  ' "$1"
}

# judge_listed NAME OUTPUT FILE: the listing rule (step 3 of the header) on the output of
# a failing run of the listed test NAME against its row in FILE. Prints one line per
# finding; returns 0 for a listed miss, 1 when the failure is not covered by the row.
judge_listed() {
  local name=$1 out=$2 file=$3
  if [ ! -f "$out" ]; then echo "no output: $out does not exist"; return 1; fi
  awk -F'\t' -v name="$name" '
    FILENAME == ARGV[1] { if ($1 == name && !($2 in ROW)) { ROW[$2] = 1; row[++nrow] = $2 }; next }
    /^FAIL/ {
      nf++
      if (match($0, /^FAIL case `[^`]+`(:|$)/)) {
        k = substr($0, 12); k = substr(k, 1, index(k, "`") - 1)
        if (!(k in SEEN)) { SEEN[k] = 1; seen[++nseen] = k }
        if (!(k in ROW) && !(k in NOTED)) { NOTED[k] = 1; notrow[++nnot] = $0 }
      } else unk[++nunk] = $0
    }
    /[^[:space:]]/ { last = $0 }
    END {
      bad = 0
      if (nrow == 0) { print "no case: UNMET.md names no failing case (\"  case `KEY`\" line) of test " name; bad = 1 }
      if (nf == 0) { print "no FAIL line: the test failed and printed no failure, so no row can cover it"; bad = 1 }
      for (i = 1; i <= nnot; i++) { x = notrow[i]; if (length(x) > 400) x = substr(x, 1, 400) "..."; print "not in its row: " x; bad = 1 }
      for (i = 1; i <= nunk; i++) { x = unk[i]; if (length(x) > 400) x = substr(x, 1, 400) "..."; print "unkeyed failure: " x; bad = 1 }
      want = name ": " nf " failure(s)"
      if (last != want) { printf "count: the last line is \"%s\", not \"%s\" (the test stopped before its end, or counted failures it did not print)\n", last, want; bad = 1 }
      n = 0
      for (i = 1; i <= nseen; i++) if (seen[i] in ROW) n++
      if (!bad) printf "covered: its %d FAIL line(s) are %d case(s), each named by its row\n", nf, n
      for (i = 1; i <= nrow; i++) if (!(row[i] in SEEN)) print "listed, did not fail: case `" row[i] "` (the row can shrink)"
      exit bad
    }' <(unmet_cases "$file") "$out"
}

build=1
names=()
case "${1:-}" in
  --list-unmet-tests) unmet_tests "${2:-$UNMET}"; exit 0 ;;
  --list-unmet-cases) unmet_cases "${2:-$UNMET}"; exit 0 ;;
  --judge-listed)
    [ $# -ge 3 ] && [ $# -le 4 ] || { echo "usage: bash tests/run.sh --judge-listed NAME OUTPUT [FILE]" >&2; exit 2; }
    jf=${4:-$UNMET}
    if ! unmet_tests "$jf" | grep -qxF -- "$2"; then
      echo "JUDGE REFUSED $2: not listed in $jf (\"- test \`$2\`: ...\" in \"## Failing test cases\")"; exit 1
    fi
    if j=$(judge_listed "$2" "$3" "$jf"); then echo "JUDGE LISTED MISS $2: every failure in $3 is a case its row in $jf names"; rc=0
    else echo "JUDGE REFUSED $2: $3 holds failures its row in $jf does not name"; rc=1; fi
    echo "$j" | sed 's/^/  /'
    exit $rc ;;
esac
for a in "$@"; do
  case "$a" in
    --no-build) build=0 ;;
    -h|--help) awk 'NR == 1 { next } /^#/ { print; next } { exit }' "$0"; exit 0 ;;
    -*) echo "ERROR: run.sh: unknown option '$a'" >&2; exit 2 ;;
    *) names+=("${a%.sh}") ;;
  esac
done

mkdir -p "$OUT"
passed=0; failed=0; hard=0
hard_names=(); listed_pass=(); listed_fail=(); stale_names=(); beyond_names=()
declare -A listed=()
while IFS= read -r n; do [ -n "$n" ] && listed["$n"]=1; done < <(unmet_tests "$UNMET")

show_tail() {
  tail -n "$TAIL" "$1" 2>/dev/null | sed 's/^/    | /'
}

# ---- 1. build stage --------------------------------------------------------------------
if [ "$build" = 1 ]; then
  echo "== build stage: make build-all (output in $OUT/build-all.out)"
  t0=$(date +%s)
  make --no-print-directory build-all > "$OUT/build-all.out" 2>&1 < /dev/null
  rc=$?
  dt=$(( $(date +%s) - t0 ))
  if [ $rc -eq 0 ]; then
    echo "PASS build-all ${dt}s"; passed=$((passed + 1))
  else
    echo "FAIL build-all ${dt}s (exit $rc; a failed build stage fails the run)"
    show_tail "$OUT/build-all.out"
    failed=$((failed + 1)); hard=1; hard_names+=(build-all)
  fi
else
  echo "== build stage not run (--no-build): this run is no CI verdict"
fi

# ---- outputs a test reads ------------------------------------------------------------------
# make without the caller's flags (run.sh may run under `make test`)
make_q() { env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make --no-print-directory "$@"; }
declare -A mk_known=() mk_guard=() fresh=()
mk_db_read=0; mk_db_err=""; mk_cells=""; mk_cells_read=0
# make's database, read once: the explicit file targets, and the phony targets that stand
# only as order-only prerequisites (-o lets `make -q` take them as made).
read_make_db() {
  if [ "$mk_db_read" = 1 ]; then [ -z "$mk_db_err" ]; return; fi
  mk_db_read=1
  local db kind name
  declare -A phony=() oonly=()
  if ! db=$(make_q -pq --eval='.ditap-runner-db: ;' .ditap-runner-db 2>/dev/null); then
    mk_db_err="make -pq could not read the Makefile: $(make_q -pq --eval='.ditap-runner-db: ;' .ditap-runner-db 2>&1 > /dev/null | head -n 1)"
    return 1
  fi
  while read -r kind name; do
    case $kind in K) mk_known[$name]=1 ;; P) phony[$name]=1 ;; O) oonly[$name]=1 ;; esac
  done < <(echo "$db" | awk '
    function emit() { if (name != "") { if (ph) print "P", name; else if (!nt) print "K", name }; name = ""; nt = 0; ph = 0 }
    /^# Files$/ { f = 1; next }
    /^# files hash-table stats:/ { emit(); f = 0 }
    !f { next }
    /^# Not a target:$/ { emit(); nt = 1; next }
    /^$/ { emit(); next }
    name == "" && /^[^#\t]/ && index($0, ":") {
      name = $0; sub(/:.*/, "", name); rest = $0; sub(/^[^:]*::?/, "", rest)
      if ((i = index(rest, "|")) > 0) { n = split(substr(rest, i + 1), oo, " "); for (k = 1; k <= n; k++) print "O", oo[k] }
      next
    }
    name != "" && /^#  Phony target/ { ph = 1 }
    END { emit() }')
  for name in "${!oonly[@]}"; do [ -n "${phony[$name]:-}" ] && mk_guard[$name]=1; done
  [ ${#mk_known[@]} -gt 0 ] || { mk_db_err="make's database holds no file target"; return 1; }
  return 0
}
# the cells, for "<cell>" in a reads line
read_cells() {
  [ "$mk_cells_read" = 1 ] && return 0
  mk_cells_read=1
  mk_cells=$(make_q -s list-cells 2>/dev/null) || mk_cells=""
}
# freshness FILE: sets fmsg to "" when FILE is up to date, else to why not (cached per run)
fmsg=""
freshness() {
  local f=$1 tgt="" rc out g
  local -a oflags=()
  if [ -n "${fresh[$f]+x}" ]; then fmsg=${fresh[$f]}; return; fi
  if ! read_make_db; then fmsg="$f: cannot be judged: $mk_db_err"
  else
    if [ -n "${mk_known[$f]:-}" ]; then tgt=$f; elif [ -n "${mk_known[$TOP/$f]:-}" ]; then tgt=$TOP/$f; fi
    if [ -z "$tgt" ]; then
      fmsg="$f: no make rule writes it (make knows no file target of that name), so it cannot be shown to be newer than its sources"
    else
      for g in "${!mk_guard[@]}"; do oflags+=(-o "$g"); done
      out=$(make_q -q "${oflags[@]}" "$tgt" 2>&1); rc=$?
      if [ $rc -eq 0 ]; then fmsg=""
      elif [ $rc -eq 1 ] && [ -e "$f" ]; then fmsg="$f is older than its sources (make -q $f: exit 1)"
      elif [ $rc -eq 1 ]; then fmsg="$f does not exist (make -q $f: exit 1)"
      else fmsg="$f: make -q exited $rc: $(echo "$out" | head -n 1)"; fi
    fi
  fi
  fresh[$f]=$fmsg
}
# check_reads NAME: every build output that tests/t/NAME.sh declares is up to date; prints
# one line per one that is not (or per malformed reads line) and returns 1, else returns 0.
# Runs in this shell (not in $(...)) so that the database and the answers are kept.
check_reads() {
  local t=tests/t/$1.sh kind rest e f c bad=0 n=0
  local -a files=()
  while read -r kind rest; do
    if [ "$kind" = X ]; then echo "STALE CHECK: $t: $rest"; bad=1; continue; fi
    for e in $rest; do
      case $e in
        /*|*..*) echo "STALE CHECK: $t reads '$e', which is not a path under the repository top"; bad=1; continue ;;
      esac
      if [[ "$e" == *"<cell>"* ]]; then
        read_cells
        if [ -z "$mk_cells" ]; then echo "STALE CHECK: $t reads '$e', and make list-cells gave no cell"; bad=1; continue; fi
        for c in $mk_cells; do files+=("${e//<cell>/$c}"); done
      else files+=("$e"); fi
    done
  done < <(awk '
    NR == 1 && /^#!/ { next }
    !body && /^#/ {
      if ($0 ~ /^# *reads:/) { r = $0; sub(/^# *reads:[ \t]*/, "", r)
        if (r ~ /^[ \t]*$/) print "X empty reads line (line " NR ")"; else print "E", r }
      next }
    { body = 1 }
    body && /^# *reads:/ { print "X reads line below the header comment (line " NR "); it must stand in the header" }' "$t")
  for f in "${files[@]}"; do
    n=$((n + 1)); freshness "$f"
    [ -n "$fmsg" ] && { echo "STALE: $fmsg"; bad=1; }
  done
  [ "$bad" = 0 ] && [ "$n" -gt 0 ] && echo "== reads $n build output(s), each up to date: ${files[*]}"
  return $bad
}

# ---- 2. tests ----------------------------------------------------------------------------
tests=()
if [ ${#names[@]} -eq 0 ]; then
  while IFS= read -r f; do tests+=("$(basename "$f" .sh)"); done < <(ls tests/t/*.sh 2>/dev/null | LC_ALL=C sort)
else
  for n in "${names[@]}"; do
    if [ -f "tests/t/$n.sh" ]; then tests+=("$n")
    else echo "FAIL $n 0s (no such test: tests/t/$n.sh)"; failed=$((failed + 1)); hard=1; hard_names+=("$n"); fi
  done
fi
echo "== ${#tests[@]} tests, $JOBS at a time, time-out ${TIMEOUT}s each"

declare -A pid_name=()
ran=0

start_test() {
  local name=$1
  mkdir -p "$OUT/$name"
  mv "$OUT/$name.reads" "$OUT/$name.out"
  (
    t0=$(date +%s)
    TOP=$TOP TEST_NAME=$name TEST_DIR=$TOP/$OUT/$name \
      timeout -k 30 "$TIMEOUT" bash "tests/t/$name.sh" >> "$OUT/$name.out" 2>&1 < /dev/null
    rc=$?
    echo "$rc $(( $(date +%s) - t0 ))" > "$OUT/$name.status"
  ) &
  pid_name[$!]=$name
}

# report_stale NAME: the test was not run: a build output it reads is not up to date
report_stale() {
  local name=$1
  mv "$OUT/$name.reads" "$OUT/$name.out"
  failed=$((failed + 1)); hard=1; stale_names+=("$name")
  echo "FAIL $name 0s (not run: a build output it reads is not up to date; this fails the run, listed in UNMET.md or not)"
  show_tail "$OUT/$name.out"
}

report_test() {
  local name=$1 rc=124 dt=0 why=""
  read -r rc dt < "$OUT/$name.status" 2>/dev/null || { rc=255; why=" (no status written)"; }
  ran=$((ran + 1))
  if [ "$rc" = 0 ]; then
    passed=$((passed + 1))
    if [ -n "${listed[$name]:-}" ]; then
      echo "PASS $name ${dt}s (listed in UNMET.md as failing: remove its row)"
      listed_pass+=("$name")
    else
      echo "PASS $name ${dt}s"
    fi
    return
  fi
  failed=$((failed + 1))
  local tmo=0 j
  [ "$rc" = 124 ] || [ "$rc" = 137 ] && { why=" (time-out after ${TIMEOUT}s)"; tmo=1; }
  [ -z "$why" ] && why=" (exit $rc)"
  if [ -n "${listed[$name]:-}" ] && [ "$tmo" = 1 ]; then
    echo "FAIL $name ${dt}s${why} (listed in UNMET.md, but a time-out is no listed miss: this fails the run)"
    hard=1; beyond_names+=("$name")
  elif [ -n "${listed[$name]:-}" ]; then
    if j=$(judge_listed "$name" "$OUT/$name.out" "$UNMET"); then
      echo "FAIL $name ${dt}s${why} (listed miss in UNMET.md: each failure is a case its row names)"
      listed_fail+=("$name")
    else
      echo "FAIL $name ${dt}s${why} (listed in UNMET.md, failing beyond its row: this fails the run)"
      hard=1; beyond_names+=("$name")
    fi
    echo "$j" | sed "s/^/  $name: /"
  else
    echo "FAIL $name ${dt}s${why}"
    hard=1; hard_names+=("$name")
  fi
  show_tail "$OUT/$name.out"
}

for name in "${tests[@]}"; do
  while [ ${#pid_name[@]} -ge "$JOBS" ]; do
    done_pid=""
    wait -n -p done_pid
    [ -n "$done_pid" ] && [ -n "${pid_name[$done_pid]:-}" ] || continue
    report_test "${pid_name[$done_pid]}"; unset "pid_name[$done_pid]"
  done
  rm -rf "${OUT:?}/$name" "$OUT/$name.out" "$OUT/$name.status"
  if check_reads "$name" > "$OUT/$name.reads" 2>&1; then start_test "$name"; else report_stale "$name"; fi
done
while [ ${#pid_name[@]} -gt 0 ]; do
  done_pid=""
  wait -n -p done_pid
  [ -n "$done_pid" ] && [ -n "${pid_name[$done_pid]:-}" ] || continue
  report_test "${pid_name[$done_pid]}"; unset "pid_name[$done_pid]"
done

# ---- 3. verdict ---------------------------------------------------------------------------
for n in "${!listed[@]}"; do
  [ -f "tests/t/$n.sh" ] || echo "NOTE: UNMET.md lists test '$n', which does not exist (test 00_unmet_format fails on it)"
done
[ ${#listed_fail[@]} -gt 0 ] && echo "Listed misses (failed, listed in UNMET.md): ${listed_fail[*]}"
[ ${#listed_pass[@]} -gt 0 ] && echo "Listed in UNMET.md but passed (remove their rows): ${listed_pass[*]}"
[ ${#hard_names[@]} -gt 0 ] && echo "Unlisted failures (these fail the run): ${hard_names[*]}"
[ ${#beyond_names[@]} -gt 0 ] && echo "Listed in UNMET.md, failing beyond their rows (these fail the run): ${beyond_names[*]}"
[ ${#stale_names[@]} -gt 0 ] && echo "Not run, reading build outputs that are not up to date (these fail the run): ${stale_names[*]}"
if [ "$ran" -eq 0 ]; then
  echo "ERROR: no test ran"
  hard=1
fi

if [ "${TESTS_PRINT_UNMET:-1}" != 0 ]; then
  echo
  echo "==================== UNMET.md (the list of misses) ===================="
  if [ -f "$UNMET" ]; then cat "$UNMET"; else echo "ERROR: UNMET.md is missing"; hard=1; fi
  echo "======================================================================="
fi

echo "$passed passed, $failed failed"
[ "$hard" -eq 0 ]
