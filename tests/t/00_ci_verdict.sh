#!/usr/bin/env bash
# .ci/run's verdict, on small trees made under TEST_DIR with a copy of .ci/run and a
# Makefile whose `test` target prints a chosen count line and exits with a chosen status.
# .ci/run must: print UNMET.md and the wall time, add the C12 row (a CI run within 60
# minutes, the DITAP specification, §10), end with "N passed, N failed", and exit non-zero
# when make test fails, prints no count line, or the run takes longer than 60 minutes.
# The C12 limit (3600 s in .ci/run) is planted with a `date` on PATH whose first `date +%s`
# is the real time and whose later ones are that time plus N s, so that the wall time .ci/run
# measures is exactly N: 3599 s (just inside) and 3600 s (at the limit) must pass, 3601 s
# (just past) must fail, each naming C12 and the seconds. It runs with an empty HOME and
# with HOME unset. With magic off PATH it stops before make test.
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/00_ci_verdict}
mkdir -p "$TEST_DIR"
. "$TOP/tests/cases/faults/harness.sh"

T=$TEST_DIR/tree
mk_tree() {   # mk_tree COUNT_LINE EXIT
  rm -rf "$T"; mkdir -p "$T/.ci"
  cp "$TOP/.ci/run" "$T/.ci/run"
  printf '# UNMET\n\n## Failing test cases\n' > "$T/UNMET.md"
  printf 'test:\n\t@echo "PASS planted 0s"; %s exit %s\n' "${1:+echo \"$1\";}" "$2" > "$T/Makefile"
}
run() { out=$(cd "$T" && "$@" bash .ci/run 2>&1 < /dev/null); rc=$?; echo "$out" > "$TEST_DIR/case-$case.out"; }
expect() {   # expect RC LAST_LINE PATTERN...
  local want=$1 last=$2 p; shift 2
  [ "$rc" = "$want" ] || bad "case $case: exit $rc, expected $want"
  [ "$(echo "$out" | tail -n 1)" = "$last" ] || bad "case $case: last line '$(echo "$out" | tail -n 1)', expected '$last'"
  for p in '^# UNMET' '^CI wall time: [0-9]+ s' "$@"; do echo "$out" | grep -qE -- "$p" || bad "case $case: no line matching '$p'"; done
  [ "$fails" = "$f0" ] && ok "case $case: exit $rc, '$last'"
}
emptyhome=$(mktemp -d "$TEST_DIR/home.XXXXXX")

case=green; f0=$fails; mk_tree "3 passed, 0 failed" 0; run env HOME="$emptyhome"
expect 0 "4 passed, 0 failed" '^PASS C12'
[ -z "$(ls -A "$emptyhome")" ] || echo "note: .ci/run left files in the empty HOME: $(ls -A "$emptyhome" | tr '\n' ' ')"

case=home-unset; f0=$fails; mk_tree "3 passed, 0 failed" 0; run env -u HOME
expect 0 "4 passed, 0 failed" '^PASS C12'

case=tests-fail; f0=$fails; mk_tree "3 passed, 1 failed" 1; run env HOME="$emptyhome"
expect 1 "4 passed, 1 failed" '^PASS C12' 'make test exit status: [1-9]'

case=no-count-line; f0=$fails; mk_tree "" 0; run env HOME="$emptyhome"
expect 1 "1 passed, 1 failed" "printed no 'N passed, N failed' line"

# fake_date N: a `date` first on PATH: the first `date +%s` prints the real time and keeps
# it; every later one prints that time + N
fake=$TEST_DIR/fakedate; real_date=$(command -v date)
fake_date() {
  rm -rf "$fake"; mkdir -p "$fake"
  cat > "$fake/date" <<EOS
#!/usr/bin/env bash
if [ "\${1:-}" = "+%s" ]; then
  if [ -f "$fake/t0" ]; then echo \$(( \$(cat "$fake/t0") + $1 )); exit 0; fi
  "$real_date" +%s | tee "$fake/t0"; exit 0
fi
exec "$real_date" "\$@"
EOS
  chmod +x "$fake/date"
}
case=inside-60-minutes; f0=$fails; mk_tree "3 passed, 0 failed" 0; fake_date 3599
run env HOME="$emptyhome" PATH="$fake:$PATH"
expect 0 "4 passed, 0 failed" '^PASS C12 CI run within 60 minutes .*: 3599 s$' '^CI wall time: 3599 s'

case=at-60-minutes; f0=$fails; mk_tree "3 passed, 0 failed" 0; fake_date 3600
run env HOME="$emptyhome" PATH="$fake:$PATH"
expect 0 "4 passed, 0 failed" '^PASS C12 CI run within 60 minutes .*: 3600 s$' '^CI wall time: 3600 s'

case=over-60-minutes; f0=$fails; mk_tree "3 passed, 0 failed" 0; fake_date 3601
run env HOME="$emptyhome" PATH="$fake:$PATH"
expect 1 "3 passed, 1 failed" '^FAIL C12 CI run within 60 minutes .*: 3601 s$' '^CI wall time: 3601 s' 'make test exit status: 1 \(CI fails\)'

case=tool-missing; f0=$fails; mk_tree "3 passed, 0 failed" 0; nomagic=$(path_without magic)
run env HOME="$emptyhome" PATH="$nomagic"
expect 1 "0 passed, 1 failed" '^ERROR: missing tool: magic'
echo "$out" | grep -q '^PASS planted' && bad "case $case: make test ran although a tool is missing"
finish 00_ci_verdict
