#!/usr/bin/env bash
# The test runner's verdict (tests/run.sh), on small trees made under TEST_DIR with a copy
# of run.sh, a Makefile whose build-all passes or fails, and tests that pass, fail, hang,
# or are listed in UNMET.md as failing. Each case states the exit status and the lines
# the runner must print; every case of the verdict is planted once:
#   listed failure only -> exit 0;  unlisted failure -> exit 1;  build stage failure -> 1;
#   no test -> 1;  time-out -> counted failed, exit 1;  listed test that passes -> reported.
# The listing rule (step 3 of run.sh's header): a listed test that fails is a listed miss
# only when each failure it prints is keyed ("FAIL case `KEY`: ...") with a key that its
# row names ("  case `KEY`" lines), and its last line counts its FAIL lines. Planted on the
# failing cases of the row of 30_char_entries (8 comparisons of dfnt_tspc_1 at tt; rows 3 to
# 5 of the case c-listed-miss, tests/fixtures/cases/c-listed-miss.md, are among them):
#   failing on exactly the listed keys -> exit 0 (listed miss);  one key more (9 of 169)
#   -> exit 1, naming the test and the key;  a key of another cell (dfpt_tspc_1) -> 1;
#   a key that only another test's row names -> 1;  an unkeyed failure beside the keyed
#   ones -> 1;  the row removed -> 1 (unlisted);  a listed key that no longer fails ->
#   exit 0, the key reported;  a failure with no FAIL line -> 1;  keyed lines but no count
#   line (stopped before its end) -> 1;  a count larger than its FAIL lines -> 1;  a listed
#   test that times out -> 1;  and `run.sh --judge-listed` on the same outputs gives the
#   same verdicts (exit 0, 1) and refuses a test that UNMET.md does not list.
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
# list DIR NAME KEY...: the row of test NAME in UNMET.md, naming the failing cases KEY...
list() {
  local d=$1 n=$2 k; shift 2
  printf -- '- test `%s`: planted listed miss\n' "$n" >> "$d/UNMET.md"
  for k in "$@"; do printf '  case `%s`\n' "$k" >> "$d/UNMET.md"; done
}
# keyed DIR NAME ITEM...: a failing test NAME printing one line per ITEM, then its count
# line "NAME: N failure(s)" (N its FAIL lines), exit 1. ITEM: a KEY (the line "FAIL case
# `KEY`: planted failure"), -unkeyed (an unkeyed "FAIL: ..." line), -nocount (no count
# line: the test stopped before its end), -count=N (the count line says N)
keyed() {
  local d=$1 n=$2 k nf=0 cnt=yes; shift 2
  {
    printf 'echo "output of %s"\n' "$n"
    for k in "$@"; do
      case $k in
        -unkeyed) printf 'echo "FAIL: an unkeyed failure of %s"\n' "$n"; nf=$((nf + 1)) ;;
        -nocount) cnt=no ;;
        -count=*) cnt=${k#-count=} ;;
        *) printf 'echo %q\n' "FAIL case \`$k\`: planted failure"; nf=$((nf + 1)) ;;
      esac
    done
    [ "$cnt" = yes ] && cnt=$nf
    [ "$cnt" = no ] || printf 'echo "%s: %s failure(s)"\n' "$n" "$cnt"
    echo 'exit 1'
  } > "$d/tests/t/$n.sh"
}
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

# the failing cases of the row of 30_char_entries in UNMET.md (dfnt_tspc_1 at tt)
K8=('dfnt_tspc_1 tt: fall_transition[7][7]' 'dfnt_tspc_1 tt: leakage when "!CLK&!D&Q_N"'
    'dfnt_tspc_1 tt: leakage when "!CLK&D&Q_N"' 'dfnt_tspc_1 tt: leakage when "CLK&!D&Q_N"'
    'dfnt_tspc_1 tt: leakage when "CLK&D&!Q_N"' 'dfnt_tspc_1 tt: cell_leakage_power'
    'dfnt_tspc_1 tt: CLK rise_power[2] when "D&Q_N"' 'dfnt_tspc_1 tt: CLK fall_power[2] when "!D&Q_N"')
K9='dfnt_tspc_1 tt: CLK fall_power[5] when "!D&Q_N"'
KP='dfpt_tspc_1 tt: D rise_power[2] when "Q_N"'
q() { re_quote "$1"; }
# every case of the listing rule ends within seconds
timed() { local t0; t0=$(date +%s); "$@"; [ $(( $(date +%s) - t0 )) -le 20 ] || bad "case $case: took more than 20 s"; }

case=listed-only; f0=$fails
mk_tree "$T" 0 a_ok:pass; keyed "$T" b_bad "${K8[@]}"; list "$T" b_bad "${K8[@]}"; timed run "$T"
expect 0 "2 passed, 1 failed" '^PASS build-all' '^PASS a_ok [0-9]+s$' '^FAIL b_bad [0-9]+s \(exit 1\) \(listed miss in UNMET.md' \
  '^  b_bad: covered: its 8 FAIL line\(s\) are 8 case\(s\), each named by its row$' "^    \\| $(q "FAIL case \`${K8[7]}\`")" '^Listed misses .*: b_bad$'

case=listed-one-more; f0=$fails
mk_tree "$T" 0 a_ok:pass; keyed "$T" b_bad "${K8[@]}" "$K9"; list "$T" b_bad "${K8[@]}"; timed run "$T"
expect 1 "2 passed, 1 failed" '^FAIL b_bad [0-9]+s \(exit 1\) \(listed in UNMET.md, failing beyond its row: this fails the run\)' \
  "^  b_bad: not in its row: $(q "FAIL case \`$K9\`")" 'failing beyond their rows \(these fail the run\): b_bad$'
[ "$(echo "$out" | grep -c '^  b_bad: not in its row: ')" = 1 ] || bad "case $case: not exactly one key named as not in the row"

case=listed-other-cell; f0=$fails
mk_tree "$T" 0 a_ok:pass; keyed "$T" b_bad "${K8[@]}" "$KP"; list "$T" b_bad "${K8[@]}"; timed run "$T"
expect 1 "2 passed, 1 failed" '^FAIL b_bad .*failing beyond its row' "^  b_bad: not in its row: $(q "FAIL case \`$KP\`")"

case=listed-other-row; f0=$fails
mk_tree "$T" 0; keyed "$T" b_bad "${K8[@]}"; list "$T" b_bad "${K8[@]}"
keyed "$T" c_bad "$K9" "${K8[1]}"; list "$T" c_bad "${K8[0]}" "$K9"; timed run "$T"
expect 1 "1 passed, 2 failed" '^FAIL b_bad .*listed miss' '^FAIL c_bad .*failing beyond its row' "^  c_bad: not in its row: $(q "FAIL case \`${K8[1]}\`")" \
  "^  c_bad: listed, did not fail: $(q "case \`${K8[0]}\`")"

case=listed-unkeyed; f0=$fails
mk_tree "$T" 0; keyed "$T" b_bad "${K8[@]}" -unkeyed; list "$T" b_bad "${K8[@]}"; timed run "$T"
expect 1 "1 passed, 1 failed" '^FAIL b_bad .*failing beyond its row' '^  b_bad: unkeyed failure: FAIL: an unkeyed failure of b_bad$'

case=row-removed; f0=$fails
mk_tree "$T" 0; keyed "$T" b_bad "${K8[@]}"; timed run "$T"
expect 1 "1 passed, 1 failed" '^FAIL b_bad [0-9]+s \(exit 1\)$' 'Unlisted failures .*: b_bad$'

case=listed-key-passes; f0=$fails
mk_tree "$T" 0; keyed "$T" b_bad "${K8[@]:1}"; list "$T" b_bad "${K8[@]}"; timed run "$T"
expect 0 "1 passed, 1 failed" '^FAIL b_bad .*listed miss' '^  b_bad: covered: its 7 FAIL line' "^  b_bad: listed, did not fail: $(q "case \`${K8[0]}\`") \(the row can shrink\)$"

case=listed-no-fail-line; f0=$fails
mk_tree "$T" 0 b_bad:fail; list "$T" b_bad "${K8[@]}"; timed run "$T"
expect 1 "1 passed, 1 failed" '^FAIL b_bad .*failing beyond its row' '^  b_bad: no FAIL line: ' '^    \| last words of b_bad'

case=listed-no-count-line; f0=$fails
mk_tree "$T" 0; keyed "$T" b_bad "${K8[@]}" -nocount; list "$T" b_bad "${K8[@]}"; timed run "$T"
expect 1 "1 passed, 1 failed" '^FAIL b_bad .*failing beyond its row' "^  b_bad: count: the last line is \"$(q "FAIL case \`${K8[7]}\`")"

case=listed-count-more; f0=$fails
mk_tree "$T" 0; keyed "$T" b_bad "${K8[@]}" -count=9; list "$T" b_bad "${K8[@]}"; timed run "$T"
expect 1 "1 passed, 1 failed" '^  b_bad: count: the last line is "b_bad: 9 failure\(s\)", not "b_bad: 8 failure\(s\)"'

# --judge-listed: the same rule on the outputs of a run, and on a test that is not listed
case=judge-listed; f0=$fails
mk_tree "$T" 0; keyed "$T" b_bad "${K8[@]}"; list "$T" b_bad "${K8[@]}"; run "$T" --no-build
(cd "$T" && bash tests/run.sh --judge-listed b_bad build/tests/b_bad.out) > "$TEST_DIR/judge-ok.out" 2>&1; r1=$?
keyed "$T" b_bad "${K8[@]}" "$KP"; run "$T" --no-build
(cd "$T" && bash tests/run.sh --judge-listed b_bad "$T/build/tests/b_bad.out" "$T/UNMET.md") > "$TEST_DIR/judge-refused.out" 2>&1; r2=$?
(cd "$T" && bash tests/run.sh --judge-listed z_unlisted build/tests/b_bad.out) > "$TEST_DIR/judge-unlisted.out" 2>&1; r3=$?
if [ $r1 = 0 ] && grep -q '^JUDGE LISTED MISS b_bad: ' "$TEST_DIR/judge-ok.out" \
   && [ $r2 = 1 ] && grep -q '^JUDGE REFUSED b_bad: ' "$TEST_DIR/judge-refused.out" && grep -qF "  not in its row: FAIL case \`$KP\`" "$TEST_DIR/judge-refused.out" \
   && [ $r3 = 1 ] && grep -q '^JUDGE REFUSED z_unlisted: not listed' "$TEST_DIR/judge-unlisted.out"; then
  ok "case $case: the listed keys: exit 0; one key of dfpt_tspc_1 more: exit 1, naming it; a test not listed: exit 1"
else
  bad "case $case: exits $r1 $r2 $r3 (expected 0 1 1): $(head -n 2 "$TEST_DIR/judge-ok.out" "$TEST_DIR/judge-refused.out" "$TEST_DIR/judge-unlisted.out" | tr '\n' ' ')"
fi

case=unlisted; f0=$fails
mk_tree "$T" 0 a_ok:pass c_bad:fail; keyed "$T" b_bad "${K8[@]}"; list "$T" b_bad "${K8[@]}"; run "$T"
expect 1 "2 passed, 2 failed" '^FAIL b_bad .*listed miss' '^FAIL c_bad [0-9]+s \(exit 1\)$' 'Unlisted failures.*c_bad' '^    \| last words of c_bad'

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
mk_tree "$T" 0 a_ok:pass; list "$T" a_ok "${K8[@]}"; run "$T"
expect 0 "2 passed, 0 failed" '^PASS a_ok [0-9]+s \(listed in UNMET.md as failing: remove its row\)'

case=listed-time-out; f0=$fails
mk_tree "$T" 0 h_hang:hang; list "$T" h_hang "${K8[@]}"; TT=2 run "$T"
expect 1 "1 passed, 1 failed" '^FAIL h_hang .*time-out.*a time-out is no listed miss: this fails the run' 'failing beyond their rows .*: h_hang$'

case=parallel-many; f0=$fails
specs=(); for i in 01 02 03 04 05 06 07 08 09; do specs+=("t$i:pass"); done
mk_tree "$T" 0 "${specs[@]}" t10:fail; run "$T"
expect 1 "10 passed, 1 failed" '^PASS t09' '^FAIL t10'
for i in 01 02 03 04 05 06 07 08 09 10; do
  grep -q "output of t$i" "$T/build/tests/t$i.out" 2>/dev/null || bad "case $case: build/tests/t$i.out lacks the test's output"
done
finish 00_runner_verdict
