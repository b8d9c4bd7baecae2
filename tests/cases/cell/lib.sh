# Shell helpers of the cell sign-off tests (tests/t/10_cell_*.sh). Source from a test.
# Needs TOP and TEST_DIR. expect NAME WANT CMD...: run CMD, output to $TEST_DIR/NAME.out;
# WANT is PASS (exit 0 and a "PASS" verdict line) or FAIL (non-zero exit and a "FAIL"
# verdict line: a crash without a verdict line is not the failure being tested).
fails=0
PY=${PYTHON_EXE:-python3}
expect() {
  local name=$1 want=$2; shift 2
  local out=$TEST_DIR/$name.out rc
  "$@" > "$out" 2>&1; rc=$?
  if [ "$want" = PASS ]; then
    if [ $rc -eq 0 ] && grep -q ' PASS ' "$out"; then echo "ok: $name passes"; return 0; fi
  else
    if [ $rc -ne 0 ] && grep -q ' FAIL ' "$out"; then echo "ok: $name fails: $(grep -m1 ' FAIL ' "$out")"; return 0; fi
  fi
  echo "FAIL: $name: expected $want, exit $rc:"; tail -5 "$out"; fails=$((fails + 1)); return 1
}
cells() { make -s -C "$TOP" list-cells; }
finish() { if [ $fails -eq 0 ]; then echo "all cases as expected"; exit 0; fi; echo "$fails case(s) not as expected"; exit 1; }
# expect_bg NAME WANT CMD...: `expect` in the background; collect waits and counts.
expect_bg() { ( expect "$@" > "$TEST_DIR/$1.res" 2>&1 ) & }
collect() {
  wait
  local r
  for r in "$@"; do
    if [ -f "$TEST_DIR/$r.res" ]; then cat "$TEST_DIR/$r.res"; else echo "FAIL: $r: no result"; fi
    grep -q '^ok:' "$TEST_DIR/$r.res" 2>/dev/null || fails=$((fails + 1))
  done
}
