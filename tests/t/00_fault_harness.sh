#!/usr/bin/env bash
# The planted-fault harness (tests/cases/faults/harness.sh) on a toy tree made under
# TEST_DIR: a Makefile whose `check` target prints the verdict line that a file `mode`
# selects, and patches that change `mode`. Every way the harness must refuse is planted:
# a wrong verdict, a FAIL for another reason than the fault's (a crash, a missing file),
# no verdict line, an exit status that disagrees with the verdict, a FAIL case with no
# reason that names the fault, a patch that does not say it is a deliberate test bug, a
# patch that does not apply, and one that changes nothing.
# Then the fault patches of tests/patches/faults/ must be the ones that their generator,
# tests/cases/faults/regen.py, writes from the current sources (run here with --out into
# this test's folder): a patch not made again after a change of the files it touches fails.
set -u
REAL_TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$REAL_TOP/build/tests/00_fault_harness}
mkdir -p "$TEST_DIR"
. "$REAL_TOP/tests/cases/faults/harness.sh"
own_fails=0
expect_ok()  { local f0=$fails; "$@" > "$TEST_DIR/last.out" 2>&1; if [ "$fails" = "$f0" ]; then echo "ok: accepted as it must be: $*"; else echo "FAIL: refused: $* :: $(cat "$TEST_DIR/last.out")"; own_fails=$((own_fails + 1)); fi; fails=$f0; }
expect_bad() {   # expect_bad REASON CMD...: CMD must be refused, with REASON in its message
  local f0=$fails why=$1; shift; "$@" > "$TEST_DIR/last.out" 2>&1
  if [ "$fails" != "$f0" ] && grep '^FAIL' "$TEST_DIR/last.out" | grep -qF -- "$why"; then
    echo "ok: refused as it must be: $* :: $(grep '^FAIL' "$TEST_DIR/last.out" | head -n 1)"
  elif [ "$fails" != "$f0" ]; then
    echo "FAIL: refused for another reason than '$why': $* :: $(grep '^FAIL' "$TEST_DIR/last.out" | head -n 1)"; own_fails=$((own_fails + 1))
  else echo "FAIL: accepted: $*"; own_fails=$((own_fails + 1)); fi
  fails=$f0
}

TOY=$TEST_DIR/toy; rm -rf "$TOY"; mkdir -p "$TOY"
cat > "$TOY/Makefile" <<'MK'
check:
	@m=$$(cat mode); case $$m in \
	  pass)      echo "LVS PASS toy: netlists match"; exit 0 ;; \
	  mismatch)  echo "LVS FAIL toy: netlists don't match"; exit 1 ;; \
	  crash)     echo "LVS FAIL toy: no file toy.gds"; exit 1 ;; \
	  silent)    exit 1 ;; \
	  liar)      echo "LVS FAIL toy: netlists don't match"; exit 0 ;; \
	  otherpass) echo "LVS PASS other: netlists match"; exit 0 ;; \
	esac
MK
echo pass > "$TOY/mode"
mkpatch() {   # mkpatch NAME NEWMODE HEADER
  { [ -n "$3" ] && echo "$3"; printf -- '--- a/mode\n+++ b/mode\n@@ -1 +1 @@\n-pass\n+%s\n' "$2"; } > "$TEST_DIR/$1.patch"
}
H="Deliberate test bug for the harness test (toy tree only)."
for m in mismatch crash silent liar otherpass; do mkpatch "$m" "$m" "$H"; done
mkpatch noheader mismatch ""
printf '%s\n--- a/mode\n+++ b/mode\n@@ -1 +1 @@\n-nosuchline\n+mismatch\n' "$H" > "$TEST_DIR/noapply.patch"
printf '%s\n--- a/mode\n+++ b/mode\n@@ -1 +1 @@\n-pass\n+pass\n' "$H" > "$TEST_DIR/noop.patch"

TOP=$TOY   # the harness copies $TOP
expect_ok  check_case c-pass     -                          PASS ""                     LVS toy make check
expect_bad "expected FAIL" check_case c-pass-f   -                          FAIL "netlists don't match" LVS toy make check
expect_ok  check_case c-mism     "$TEST_DIR/mismatch.patch" FAIL "netlists don't match" LVS toy make check
expect_bad "expected PASS" check_case c-mism-p   "$TEST_DIR/mismatch.patch" PASS ""                     LVS toy make check
expect_bad "expected FAIL matching" check_case c-mism-re  "$TEST_DIR/mismatch.patch" FAIL 'M1\.b:'               LVS toy make check
expect_bad "expected FAIL matching" check_case c-crash    "$TEST_DIR/crash.patch"    FAIL "netlists don't match" LVS toy make check
expect_bad "needs a REASON_RE" check_case c-noreason "$TEST_DIR/mismatch.patch" FAIL ""                     LVS toy make check
expect_bad "printed no" check_case c-silent   "$TEST_DIR/silent.patch"   FAIL "netlists don't match" LVS toy make check
expect_bad "exited 0" check_case c-liar     "$TEST_DIR/liar.patch"     FAIL "netlists don't match" LVS toy make check
expect_bad "printed no" check_case c-other    "$TEST_DIR/otherpass.patch" PASS ""                    LVS toy make check
expect_bad "deliberate test bug" check_case c-noheader "$TEST_DIR/noheader.patch" FAIL "netlists don't match" LVS toy make check
expect_bad "does not apply" check_case c-noapply  "$TEST_DIR/noapply.patch"  FAIL "netlists don't match" LVS toy make check
expect_bad "changed nothing" check_case c-noop     "$TEST_DIR/noop.patch"     PASS ""                     LVS toy make check
TOP=$REAL_TOP

# Every planted-bug patch of the repository says in its first lines that it is one.
npatch=0
for p in "$REAL_TOP"/tests/patches/*/*.patch; do
  [ -f "$p" ] || continue; npatch=$((npatch + 1))
  if head -n 3 "$p" | grep -qi 'deliberate test bug'; then echo "ok: ${p#$REAL_TOP/} says it is a deliberate test bug"
  else echo "FAIL: ${p#$REAL_TOP/} does not say in its first lines that it is a deliberate test bug"; own_fails=$((own_fails + 1)); fi
done
[ "$npatch" -gt 0 ] || { echo "FAIL: no patch found under tests/patches/"; own_fails=$((own_fails + 1)); }

# The fault patches are the generator's output for the current sources.
RG=$TEST_DIR/regen; rm -rf "$RG"; mkdir -p "$RG"
if python3 "$REAL_TOP/tests/cases/faults/regen.py" --out "$RG" > "$TEST_DIR/regen.out" 2>&1; then
  for p in "$RG"/*.patch "$REAL_TOP"/tests/patches/faults/*.patch; do
    [ -f "$p" ] || continue; b=$(basename "$p")
    if [ ! -f "$RG/$b" ]; then echo "FAIL: tests/patches/faults/$b is not written by tests/cases/faults/regen.py"; own_fails=$((own_fails + 1))
    elif [ ! -f "$REAL_TOP/tests/patches/faults/$b" ]; then echo "FAIL: regen.py writes $b, which tests/patches/faults/ lacks"; own_fails=$((own_fails + 1))
    elif [ "$p" = "$RG/$b" ]; then
      if cmp -s "$RG/$b" "$REAL_TOP/tests/patches/faults/$b"; then echo "ok: tests/patches/faults/$b is the one regen.py writes from the current sources"
      else echo "FAIL: tests/patches/faults/$b differs from the one regen.py writes from the current sources (run python3 tests/cases/faults/regen.py): $(diff "$REAL_TOP/tests/patches/faults/$b" "$RG/$b" | grep '^[<>]' | head -n 2 | tr '\n' ' ')"; own_fails=$((own_fails + 1)); fi
    fi
  done
else
  echo "FAIL: tests/cases/faults/regen.py failed: $(tail -n 1 "$TEST_DIR/regen.out")"; own_fails=$((own_fails + 1))
fi
fails=$own_fails
finish 00_fault_harness
