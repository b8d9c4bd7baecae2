#!/usr/bin/env bash
# The helpers that judge planted failing cases (tests/cases/expect_fail.sh, used by
# tests/cases/char/lib.sh, tests/cases/block/lib.sh and the cell tests), on a toy checker
# made under TEST_DIR that prints a chosen output and exits with a chosen status.
# expect_fail LABEL REGEX CMD... must accept only a case whose CMD exits non-zero, whose
# verdict line (the last one) says FAIL and one of whose failure lines matches REGEX; each
# way it must refuse is planted once: exit 0, a PASS verdict, no verdict line, a FAIL for
# another figure, the figure named only on an "ok" line or on a line that is no failure
# line, an earlier FAIL verdict followed by a PASS, an empty REGEX. And `expect fail` of
# the char helpers is refused (a planted case is written expect_fail); `expect pass` is
# kept; judge (block tests) refuses a fail case without a REGEX, and one whose REGEXes
# match no failure line.
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/00_expect_fail}
mkdir -p "$TEST_DIR"; cd "$TOP" || exit 1
. "$TOP/tests/cases/char/lib.sh"
D=$TEST_DIR
. "$TOP/tests/cases/block/lib.sh"

# toy NAME RC LINE...: a checker that prints the LINEs and exits RC
toy() {
  local f=$TEST_DIR/$1.sh rc=$2; shift 2
  { echo '#!/usr/bin/env bash'; printf 'printf "%%s\\n"'; printf " '%s'" "$@"; echo; echo "exit $rc"; } > "$f"
  chmod +x "$f"; echo "$f"
}
own=0
accepted() {   # accepted CMD...: the helper call must count no bad case
  local f0=$fails; "$@" > "$TEST_DIR/last.out" 2>&1
  if [ "$fails" = "$f0" ]; then echo "ok: accepted as it must be: ${*:1:3} :: $(head -n 1 "$TEST_DIR/last.out")"
  else echo "FAIL: refused: $* :: $(cat "$TEST_DIR/last.out")"; own=$((own + 1)); fi
  fails=$f0
}
refused() {    # refused WHY CMD...: the helper call must count a bad case, saying WHY
  local f0=$fails why=$1; shift; "$@" > "$TEST_DIR/last.out" 2>&1
  if [ "$fails" != "$f0" ] && grep -qF -- "$why" "$TEST_DIR/last.out"; then
    echo "ok: refused as it must be: ${*:1:3} :: $(grep -F -- "$why" "$TEST_DIR/last.out" | head -n 1)"
  elif [ "$fails" != "$f0" ]; then echo "FAIL: refused without saying '$why': $* :: $(cat "$TEST_DIR/last.out")"; own=$((own + 1))
  else echo "FAIL: accepted: $* :: $(cat "$TEST_DIR/last.out")"; own=$((own + 1)); fi
  fails=$f0
}

K='library(x)/cell(c)/pin(Q_N)/timing#1/cell_rise(t)/values[2][2]'
KRE=$(re_quote "$K")
good=$(toy good 1 "  out of tolerance: $K committed 0.1 regenerated 0.2" "C8 FAIL x.lib: 1 difference(s)" "C8 FAIL library: 1 of 3 corner file(s) differ")
accepted expect_fail good "$KRE" "$good"
accepted expect_fail good_key_on_verdict 'C8 FAIL x\.lib' "$good"
detail=$(toy detail 1 "C9 FAIL ditap.v:" "  dfpt_tspc_1 CLK->Q_N rise: Verilog 0.153, Liberty 0.152")
accepted expect_fail detail_line 'CLK->Q_N rise: Verilog 0\.153' "$detail"
refused "it exited 0" expect_fail exit0 "$KRE" "$(toy exit0 0 "  out of tolerance: $K committed 0.1" "C8 FAIL library: 1 of 3")"
refused "its verdict is not FAIL" expect_fail pass_verdict "$KRE" "$(toy pass_verdict 1 "  out of tolerance: $K committed 0.1" "C8 PASS library: 3 corner files")"
refused "no verdict line" expect_fail no_verdict "$KRE" "$(toy no_verdict 1 "  out of tolerance: $K committed 0.1")"
refused "no failure line matches" expect_fail other_figure "$KRE" \
  "$(toy other_figure 1 "  out of tolerance: ${K/\[2\]\[2\]/[1][1]} committed 0.1" "C8 FAIL library: 1 of 3")"
refused "no failure line matches" expect_fail ok_line_only 'cell_rise\[2\]\[2\]' \
  "$(toy ok_line_only 1 "  ok   cell_rise[2][2]: Liberty 0.2, simulation 0.2" "  FAIL cell_fall[1][1]: Liberty 0.1" "C10 FAIL c: 1 of 8 comparisons out of limit")"
refused "no failure line matches" expect_fail plain_line_only "$KRE" \
  "$(toy plain_line_only 1 "planting $K" "C8 FAIL library: 1 of 3")"
refused "its verdict is not FAIL" expect_fail fail_then_pass "$KRE" \
  "$(toy fail_then_pass 1 "  out of tolerance: $K committed 0.1" "C8 FAIL x.lib: 1" "C8 PASS library: 3 corner files")"
refused "needs a REGEX" expect_fail empty_regex "" "$good"

# the char helpers: `expect fail` is no case; `expect pass` is kept
refused "expect_fail LABEL REGEX CMD" expect fail old_form "$good"
accepted expect pass pass_case "$(toy pass_case 0 "C8 PASS library: 3 corner files")"
refused "expected to pass" expect pass pass_case_exit1 "$(toy pass_case_exit1 1 "C8 FAIL library: 1 of 3")"

# judge (block tests)
printf 'FAIL ss: setup worst slack -0.001 < 0\nworst setup_wns -0.001 (corner ss)\nSTA VERDICT: FAIL\n' > "$D/j.out"
accepted judge STA j fail 1 '^FAIL ss: setup worst slack -0\.001 < 0$'
refused "no REGEX names the planted figure" judge STA j fail 1
refused "no failure line matches" judge STA j fail 1 '^worst setup_wns -0\.001 \(corner ss\)$'
refused "expected fail" judge STA j fail 0 '^FAIL ss: setup worst slack -0\.001 < 0$'

fails=$own
finish 00_expect_fail
