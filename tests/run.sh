#!/usr/bin/env bash
# DITAP test runner, called by `make test` (tests/tests.mk).
#
#   bash tests/run.sh [--no-build] [NAME ...]
#   bash tests/run.sh --list-unmet-tests [FILE]   (the failing tests that UNMET.md lists)
#
# 1. Build stage: `make build-all` (every area's build target, tests/tests.mk); its output
#    goes to build/tests/build-all.out. It counts as one row of the verdict.
# 2. Every tests/t/*.sh (or the NAMEs given), in sorted order, up to TEST_JOBS at a time
#    (default: 4, or fewer cores). Each test runs from the repository top with
#    TOP, TEST_NAME and TEST_DIR=build/tests/<name>/ (made empty first; a test writes only
#    there) and its output goes to build/tests/<name>.out. A test that runs longer than
#    TEST_TIMEOUT seconds (default 1200) is stopped and counts as failed.
# 3. One line per test: PASS|FAIL name seconds; the tail of the output of each failure.
#    A failing test listed in UNMET.md, section "## Failing test cases", as a row
#    "- test `NAME`: reason" is a listed miss: it counts as failed but does not fail the run.
#    A listed test that passes is reported so that its row can be removed.
# 4. UNMET.md is printed (TESTS_PRINT_UNMET=0 leaves that to the caller, as .ci/run does),
#    and the last line is "N passed, N failed".
# Exit status: 1 on an unlisted failure, a failed build stage, or when no test ran; else 0.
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

build=1
names=()
for a in "$@"; do
  case "$a" in
    --no-build) build=0 ;;
    --list-unmet-tests) shift; unmet_tests "${1:-$UNMET}"; exit 0 ;;
    -h|--help) sed -n '2,22p' "$0"; exit 0 ;;
    -*) echo "ERROR: run.sh: unknown option '$a'" >&2; exit 2 ;;
    *) names+=("${a%.sh}") ;;
  esac
done

mkdir -p "$OUT"
passed=0; failed=0; hard=0
hard_names=(); listed_pass=(); listed_fail=()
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
  rm -rf "${OUT:?}/$name" "$OUT/$name.out" "$OUT/$name.status"
  mkdir -p "$OUT/$name"
  (
    t0=$(date +%s)
    TOP=$TOP TEST_NAME=$name TEST_DIR=$TOP/$OUT/$name \
      timeout -k 30 "$TIMEOUT" bash "tests/t/$name.sh" > "$OUT/$name.out" 2>&1 < /dev/null
    rc=$?
    echo "$rc $(( $(date +%s) - t0 ))" > "$OUT/$name.status"
  ) &
  pid_name[$!]=$name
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
  [ "$rc" = 124 ] || [ "$rc" = 137 ] && why=" (time-out after ${TIMEOUT}s)"
  [ -z "$why" ] && why=" (exit $rc)"
  if [ -n "${listed[$name]:-}" ]; then
    echo "FAIL $name ${dt}s${why} (listed miss in UNMET.md)"
    listed_fail+=("$name")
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
  start_test "$name"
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
