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
# The Tcl unit scripts' harness (tests/cases/unit.tcl) and its judges (tests/cases/unit.sh),
# on toy unit scripts made under TEST_DIR: unit_run accepts one whose planned cases all run
# and pass (a bracketed name in braces), and refuses, each for its own reason named in its
# message: a case name in double quotes whose brackets run as a command and stop the script
# on the error (the error quoted), a skipped case (2 cases run of 3 planned), a failed case
# (quoted), an early exit 0 (no verdict line), a stray line (unparsed line), a verdict
# printed by the script that counts more cases than its case lines, a case before the plan,
# and a number comparison on no number; the harness refuses to run from standard input.
# unit_fail accepts a failed case named by its REGEX and refuses a REGEX of a case that
# passed and a script stopped by an error.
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

# the unit scripts' harness (tests/cases/unit.tcl) and its judge unit_run (tests/cases/unit.sh):
# utoy NAME BODY: a unit script under TEST_DIR that sources the harness, then BODY
utoy() {
  printf 'source {%s}\n%s\n' "$TOP/tests/cases/unit.tcl" "$2" > "$TEST_DIR/$1.tcl"; echo "$TEST_DIR/$1.tcl"
}
accepted unit_run u_good "$(utoy u_good '::unit::plan 3
::unit::equal {a [1, 2]} 1 1.0
::unit::same b x x
::unit::near c 1.0 [expr {1.0 + 1e-13}] 1e-12
::unit::done')"
# the case of the issue: a name in double quotes whose brackets run as a command
refused 'invalid command name "0.7-1/1024,"' unit_run u_name_runs_command "$(utoy u_name_runs_command '::unit::plan 3
::unit::equal "bisect hi" 1 1
::unit::equal "bisect lo: greatest passing in [0.7-1/1024, 0.7]" 1 1
::unit::equal "bisect error" 1 1
::unit::done')"
refused "2 cases run of 3 planned" unit_run u_skipped_case "$(utoy u_skipped_case '::unit::plan 3
::unit::equal a 1 1
if {0} { ::unit::equal b 1 1 }
::unit::equal c 1 1
::unit::done')"
refused "1 failed case(s), the first: 'FAIL b: got '2', want '1''" unit_run u_failing_case "$(utoy u_failing_case '::unit::plan 3
::unit::equal a 1 1
::unit::equal b 2 1
::unit::equal c 1 1
::unit::done')"
refused "no verdict line (exit 0)" unit_run u_early_exit0 "$(utoy u_early_exit0 '::unit::plan 3
::unit::equal a 1 1
exit 0
::unit::equal b 1 1
::unit::equal c 1 1
::unit::done')"
refused "1 unparsed line(s), the first: 'note: a stray line'" unit_run u_stray_line "$(utoy u_stray_line '::unit::plan 2
::unit::equal a 1 1
puts "note: a stray line"
::unit::equal b 1 1
::unit::done')"
refused "2 case lines, the verdict counts 3" unit_run u_forged_verdict "$(utoy u_forged_verdict '::unit::plan 2
::unit::equal a 1 1
::unit::equal b 1 1
puts "UNIT PASS: 3 cases run of 3 planned, 0 failed"
exit 0')"
refused "before the plan" unit_run u_no_plan "$(utoy u_no_plan '::unit::equal a 1 1
::unit::done')"
refused "not a number" unit_run u_near_nan "$(utoy u_near_nan '::unit::plan 1
::unit::near a {} 1.0 1e-12
::unit::done')"
# the harness refuses a unit script read from standard input (where tclsh goes on after an error)
out=$(tclsh < "$TEST_DIR/u_good.tcl" 2>&1); rc=$?
if [ $rc -ne 0 ] && printf '%s\n' "$out" | grep -q 'not from standard input'; then
  echo "ok: refused as it must be: tclsh < u_good.tcl :: exit $rc: $(printf '%s\n' "$out" | head -n 1)"
else echo "FAIL: tclsh < u_good.tcl: exit $rc: $(printf '%s\n' "$out" | tail -n 1)"; own=$((own + 1)); fi
# unit_fail: a planted case counts only as a failed case named by REGEX, under a UNIT FAIL verdict
accepted unit_fail u_fail_named 'FAIL b: ' "$TEST_DIR/u_failing_case.tcl"
refused "no failure line matches" unit_fail u_fail_other 'FAIL c: ' "$TEST_DIR/u_failing_case.tcl"
refused "no verdict line" unit_fail u_fail_error 'bisect lo' "$TEST_DIR/u_name_runs_command.tcl"

fails=$own
finish 00_expect_fail
