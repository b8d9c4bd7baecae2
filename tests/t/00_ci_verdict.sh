#!/usr/bin/env bash
# .ci/run's verdict, on small trees made under TEST_DIR with a copy of .ci/run and a
# Makefile whose `test` target prints a chosen count line and exits with a chosen status.
# .ci/run must: print UNMET.md and the wall time, add the C12 row (a CI run within 60
# minutes, the DITAP specification, §10), end with "N passed, N failed", and exit non-zero
# when make test fails, prints no count line, or the run takes longer than 60 minutes.
# The C12 limit (3600 s in .ci/run) is planted with a `date` on PATH whose first `date +%s`
# is the real time and whose later ones are that time plus N s, so that the wall time .ci/run
# measures is exactly N: 3599 s (just inside) and 3600 s (at the limit) must pass, 3601 s
# (just past) must fail, each naming C12 and the seconds; with a row of UNMET.md listing
# C12, 3601 s is a listed miss (counted, exit 0, also not hiding a failing make test) and
# 3600 s passes with a note that the row does not hold. It runs with an empty HOME and
# with HOME unset. With magic off PATH it stops before make test.
# C12 is judged on 2 cores: .ci/run runs make test on the first two CPUs of its affinity
# list. With a `taskset` on PATH that prints a chosen list and records the CPUs it is given,
# the lists 0-7, 3,5-6,9 and 2 must give 0,1, 3,5 and 2, named in the C12 row; a garbled list
# (0-x) and a reversed range (7-3) must stop CI before make test, as must taskset off PATH;
# with the real taskset, make test must see at most 2 CPUs (nproc).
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

# UNMET.md listing C12: past the limit a listed miss (counted, exit 0); within it a note
# that the row does not hold
mk_row() { printf '# UNMET\n\n## §10 Sign-off checks\n- C12 on a machine with 2 cores: not met: 3700 s (a planted row)\n\n## Failing test cases\n' > "$T/UNMET.md"; }
case=over-60-listed; f0=$fails; mk_tree "3 passed, 0 failed" 0; mk_row; fake_date 3601
run env HOME="$emptyhome" PATH="$fake:$PATH"
expect 0 "3 passed, 1 failed" '^FAIL C12 CI run within 60 minutes .*: 3601 s$' '^C12 is a listed miss \(UNMET\.md: - C12 on a machine with 2 cores'
echo "$out" | grep -q 'CI fails' && bad "case $case: a listed C12 failed CI"
case=within-60-listed; f0=$fails; mk_tree "3 passed, 0 failed" 0; mk_row; fake_date 3600
run env HOME="$emptyhome" PATH="$fake:$PATH"
expect 0 "4 passed, 0 failed" '^PASS C12 CI run within 60 minutes .*: 3600 s$' '^NOTE: C12 is met in this run, and UNMET\.md lists it as a miss'
case=over-60-listed-tests-fail; f0=$fails; mk_tree "3 passed, 1 failed" 1; mk_row; fake_date 3601
run env HOME="$emptyhome" PATH="$fake:$PATH"
expect 1 "3 passed, 2 failed" '^FAIL C12 CI run within 60 minutes .*: 3601 s$' 'make test exit status: [1-9] \(CI fails\)'

case=tool-missing; f0=$fails; mk_tree "3 passed, 0 failed" 0; nomagic=$(path_without magic)
run env HOME="$emptyhome" PATH="$nomagic"
expect 1 "0 passed, 1 failed" '^ERROR: missing tool: magic'
echo "$out" | grep -q '^PASS planted' && bad "case $case: make test ran although a tool is missing"

# fake_taskset LIST: `taskset -pc PID` prints "pid PID's current affinity list: LIST";
# `taskset -c CPUS CMD..` writes CPUS to $faket/pinned and runs CMD
faket=$TEST_DIR/faketaskset
fake_taskset() {
  rm -rf "$faket"; mkdir -p "$faket"
  cat > "$faket/taskset" <<EOS
#!/usr/bin/env bash
case "\${1:-}" in
  -pc) echo "pid \$2's current affinity list: $1" ;;
  -c) echo "\$2" > "$faket/pinned"; shift 2; exec "\$@" ;;
  *) echo "fake taskset: unexpected arguments \$*" >&2; exit 1 ;;
esac
EOS
  chmod +x "$faket/taskset"
}
pinned_is() { [ "$(cat "$faket/pinned" 2>/dev/null)" = "$1" ] || bad "case $case: make test ran on CPUs '$(cat "$faket/pinned" 2>/dev/null)', expected '$1'"; }
for x in "0-7 0,1 2 8" "3,5-6,9 3,5 2 4" "2 2 1 1"; do
  set -- $x
  case=pin-$1; f0=$fails; mk_tree "3 passed, 0 failed" 0; fake_taskset "$1"
  run env HOME="$emptyhome" PATH="$faket:$PATH"
  expect 0 "4 passed, 0 failed" "^== the tests run on CPU\(s\) $2: $3 of the $4 this run may use" "^PASS C12 CI run within 60 minutes on $3 core\(s\) "
  pinned_is "$2"
done
for l in 0-x 7-3; do
  case=garbled-$l; f0=$fails; mk_tree "3 passed, 0 failed" 0; fake_taskset "$l"
  run env HOME="$emptyhome" PATH="$faket:$PATH"
  expect 1 "0 passed, 1 failed" "^ERROR: cannot read the CPUs this run may use: taskset -pc printed 'pid [0-9]+'s current affinity list: $l'"
  echo "$out" | grep -q '^PASS planted' && bad "case $case: make test ran although the CPU list is garbled"
done
case=taskset-missing; f0=$fails; mk_tree "3 passed, 0 failed" 0; notaskset=$(path_without taskset)
run env HOME="$emptyhome" PATH="$notaskset"
expect 1 "0 passed, 1 failed" '^ERROR: missing tool: taskset'
echo "$out" | grep -q '^PASS planted' && bad "case $case: make test ran although taskset is missing"
# the real taskset: make test sees at most 2 CPUs
case=real-taskset; f0=$fails; mk_tree "3 passed, 0 failed" 0
printf 'test:\n\t@echo "make test sees $$(nproc) CPUs"; echo "PASS planted 0s"; echo "3 passed, 0 failed"\n' > "$T/Makefile"
run env HOME="$emptyhome"
want=$(nproc); [ "$want" -gt 2 ] && want=2
expect 0 "4 passed, 0 failed" "^make test sees $want CPUs\$"
finish 00_ci_verdict
