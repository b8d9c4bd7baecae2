#!/usr/bin/env bash
# The test runner's verdict (tests/run.sh), on small trees made under TEST_DIR with a copy
# of run.sh, a Makefile whose build-all passes or fails, and tests that pass, fail, hang,
# or are listed in UNMET.md as failing. Each case states the exit status and the lines
# the runner must print; every case of the verdict is planted once:
#   listed failure only -> exit 0;  unlisted failure -> exit 1;  build stage failure -> 1;
#   no test -> 1;  time-out -> counted failed, exit 1;  listed test that passes -> reported.
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/00_runner_verdict}
mkdir -p "$TEST_DIR"
. "$TOP/tests/cases/faults/harness.sh"

mk_tree() {   # mk_tree DIR BUILD_RC TEST_SPEC... ; TEST_SPEC = name:pass|fail|hang
  local d=$1 brc=$2; shift 2
  rm -rf "$d"; mkdir -p "$d/tests/t"
  cp "$TOP/tests/run.sh" "$d/tests/run.sh"
  printf 'build-all:\n\t@echo building; exit %s\n' "$brc" > "$d/Makefile"
  printf '# UNMET\n\n## §10 Sign-off checks\n- C1 x: planted row\n\n## Failing test cases\n' > "$d/UNMET.md"
  local s n k
  for s in "$@"; do
    n=${s%%:*}; k=${s#*:}
    case $k in
      pass) printf 'echo "output of %s"; [ -d "$TEST_DIR" ] && [ "${TEST_DIR##*/}" = %s ] || exit 3\nexit 0\n' "$n" "$n" ;;
      fail) printf 'echo "output of %s"; echo "last words of %s"; exit 1\n' "$n" "$n" ;;
      hang) printf 'sleep 30\n' ;;
    esac > "$d/tests/t/$n.sh"
  done
}
list() { printf -- '- test `%s`: planted listed miss\n' "$2" >> "$1/UNMET.md"; }
run() {   # run DIR ARGS... -> sets out, rc
  out=$(cd "$1" && shift && TESTS_PRINT_UNMET=1 TEST_TAIL=25 TEST_TIMEOUT=${TT:-60} TEST_JOBS=2 bash tests/run.sh "$@" 2>&1); rc=$?
  echo "$out" > "$TEST_DIR/case-$case.out"
}
expect() {   # expect RC LAST_LINE PATTERN...
  local want=$1 last=$2 p; shift 2
  [ "$rc" = "$want" ] || bad "case $case: exit $rc, expected $want"
  [ "$(echo "$out" | tail -n 1)" = "$last" ] || bad "case $case: last line '$(echo "$out" | tail -n 1)', expected '$last'"
  [ "$(echo "$out" | grep -cE '^[0-9]+ passed, [0-9]+ failed$')" = 1 ] || bad "case $case: not exactly one 'N passed, N failed' line"
  for p in "$@"; do echo "$out" | grep -qE -- "$p" || bad "case $case: no line matching '$p'"; done
  echo "$out" | grep -q '^# UNMET' || bad "case $case: UNMET.md not printed"
  [ "$fails" = "$f0" ] && ok "case $case: exit $rc, '$last'"
}
T=$TEST_DIR/tree

case=listed-only; f0=$fails
mk_tree "$T" 0 a_ok:pass b_bad:fail; list "$T" b_bad; run "$T"
expect 0 "2 passed, 1 failed" '^PASS build-all' '^PASS a_ok [0-9]+s$' '^FAIL b_bad [0-9]+s .*listed miss' '^    \| last words of b_bad'

case=unlisted; f0=$fails
mk_tree "$T" 0 a_ok:pass b_bad:fail c_bad:fail; list "$T" b_bad; run "$T"
expect 1 "2 passed, 2 failed" '^FAIL c_bad [0-9]+s \(exit 1\)$' 'Unlisted failures.*c_bad' '^    \| last words of c_bad'

case=build-fails; f0=$fails
mk_tree "$T" 1 a_ok:pass; run "$T"
expect 1 "1 passed, 1 failed" '^FAIL build-all' '^PASS a_ok'

case=no-test; f0=$fails
mk_tree "$T" 0; run "$T"
expect 1 "1 passed, 0 failed" '^ERROR: no test ran'

case=no-test-filtered; f0=$fails
mk_tree "$T" 0 a_ok:pass; run "$T" --no-build zz_absent
expect 1 "0 passed, 1 failed" 'no such test'

case=time-out; f0=$fails
mk_tree "$T" 0 a_ok:pass h_hang:hang; TT=2 run "$T"
expect 1 "2 passed, 1 failed" '^FAIL h_hang [0-9]+s \(time-out after 2s\)'

case=listed-but-passes; f0=$fails
mk_tree "$T" 0 a_ok:pass; list "$T" a_ok; run "$T"
expect 0 "2 passed, 0 failed" '^PASS a_ok [0-9]+s \(listed in UNMET.md as failing: remove its row\)'

case=listed-time-out; f0=$fails
mk_tree "$T" 0 h_hang:hang; list "$T" h_hang; TT=2 run "$T"
expect 0 "1 passed, 1 failed" '^FAIL h_hang .*time-out.*listed miss'

case=parallel-many; f0=$fails
specs=(); for i in 01 02 03 04 05 06 07 08 09; do specs+=("t$i:pass"); done
mk_tree "$T" 0 "${specs[@]}" t10:fail; run "$T"
expect 1 "10 passed, 1 failed" '^PASS t09' '^FAIL t10'
for i in 01 02 03 04 05 06 07 08 09 10; do
  grep -q "output of t$i" "$T/build/tests/t$i.out" 2>/dev/null || bad "case $case: build/tests/t$i.out lacks the test's output"
done
finish 00_runner_verdict
