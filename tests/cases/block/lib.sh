# Shell helper of the block tests (tests/t/50_block_*.sh). Source it after setting D (the
# test's folder) and defining bad().
# judge KIND NAME WANT RC [REGEX ...]: the verdict of one case whose parser wrote
# $D/NAME.out and exited RC. WANT pass needs RC 0 and the line "KIND VERDICT: PASS"; WANT fail
# needs RC non-zero and "KIND VERDICT: FAIL"; every REGEX must match a line of the output.
# A planted case (WANT fail) must fail for its own reason: it needs at least one REGEX, and
# one REGEX at least must match a failure line (a line that says FAIL, "out of tolerance"
# or "out of limit", or an indented detail line: failure_lines of
# tests/cases/expect_fail.sh), the line that names the planted figure.
. "$TOP/tests/cases/expect_fail.sh"
judge() {
  local kind=$1 name=$2 want=$3 rc=$4 ok=1 re named=0; shift 4
  if [ "$want" = pass ]; then [ "$rc" -eq 0 ] && grep -q "^$kind VERDICT: PASS\$" "$D/$name.out" || ok=0
  else [ "$rc" -ne 0 ] && grep -q "^$kind VERDICT: FAIL\$" "$D/$name.out" || ok=0; fi
  for re in "$@"; do
    grep -Eq "$re" "$D/$name.out" || { ok=0; echo "    missing line: $re"; }
    names_failure "$D/$name.out" "$re" > /dev/null && named=1
  done
  if [ "$want" != pass ] && [ $named = 0 ]; then
    ok=0
    if [ $# -eq 0 ]; then echo "    bad case: no REGEX names the planted figure"
    else echo "    no failure line matches any of: $*"; fi
  fi
  if [ $ok = 1 ]; then echo "ok   $name: $want"; else bad "$name: expected $want"; sed 's/^/    | /' "$D/$name.out"; fi
}
