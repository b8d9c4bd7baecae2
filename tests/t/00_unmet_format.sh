#!/usr/bin/env bash
# UNMET.md, the list of misses, parses by the format written at its top:
#  - after the first "## " heading each line is a heading, a blank line, a row "- ID ...: reason"
#    or a two-space continuation of a row;
#  - ID is a "§N" section of the DITAP specification, an id of its machine-read tables of
#    figures (§8), checks (§10) and faults (§11), or "test `NAME`" with tests/t/NAME.sh present;
#    the ids are read from the specification itself, beside the repository (../shared/spec);
#  - test rows stand only in "## Failing test cases", and tests/run.sh reads the same list;
#  - each test row names the failing cases it covers, at least one, on continuation lines
#    "  case `KEY`" (a key without backquotes, named once in the row; a continuation line
#    that begins with the word "case" is such a line), and tests/run.sh reads the same keys
#    (--list-unmet-cases), on the real file and on a copy with two planted test rows.
# Then seventeen garbled copies of UNMET.md, each broken in one way, must each be refused
# for that reason, and so must a missing UNMET.md and a missing specification.
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
cd "$TOP" || exit 1
D=${TEST_DIR:-$TOP/build/tests/00_unmet_format}
mkdir -p "$D"
SPEC=${DITAP_SPEC:-$TOP/../shared/spec/ditap-specification.md}   # beside the repository; .ci/run sets DITAP_SPEC
fails=0
bad() { echo "FAIL: $*"; fails=$((fails + 1)); }

cat > "$D/unmet_check.tcl" <<'TCL'
# tclsh unmet_check.tcl SPEC UNMET TESTS_DIR -> exit 0 and "LISTED name" lines, or exit 1
lassign $argv spec unmet tdir
proc fail {msg} { puts "UNMET FORMAT ERROR: $msg"; exit 1 }
if {![file readable $spec]} { fail "cannot read the DITAP specification at '$spec'" }
if {![file readable $unmet]} { fail "cannot read '$unmet'" }
set fh [open $spec]; set stext [read $fh]; close $fh
set sections {}; set ids {}; set table ""
foreach line [split $stext \n] {
  if {[regexp {^## §([0-9]+) } $line -> n]} { lappend sections $n; set table $n; continue }
  if {$table in {8 10 11} && [regexp {^\| *([FCPD][0-9]+) *\|} $line -> id]} { lappend ids $id }
}
foreach need {F1 F11 C1 C12 P1 P5 D1 D8} {
  if {$need ni $ids} { fail "id $need not found in the specification's tables: cannot check ids" }
}
if {[llength $sections] < 14} { fail "the specification has [llength $sections] '## §N' sections, expected 14" }
set fh [open $unmet]; set text [read $fh]; close $fh
set in 0; set sec ""; set lineno 0; set nrows 0; set tests {}; set prev 0; set have_failing 0
set curtest ""; set rowline 0; set cases {}
# the end of a row: a test row names at least one failing case
proc endrow {} {
  global curtest rowline keys
  if {$curtest ne "" && ![llength $keys]} { fail "line $rowline: test '$curtest' names no failing case (a continuation line \"  case `KEY`\")" }
  set curtest ""; set keys {}
}
set keys {}
foreach line [split $text \n] {
  incr lineno
  if {[regexp {^## (.*)$} $line -> h]} {
    endrow
    set in 1; set sec [string trim $h]; set prev 0
    if {$sec eq "Failing test cases"} { set have_failing 1 }
    continue
  }
  if {!$in} continue
  if {[string trim $line] eq ""} { endrow; set prev 0; continue }
  if {[regexp {^  \S} $line]} {
    if {!$prev} { fail "line $lineno: continuation line with no row above: $line" }
    if {[regexp {^  case\M} $line]} {
      if {$curtest eq ""} { fail "line $lineno: case line outside a test row: $line" }
      if {![regexp {^  case `([^`]+)`[ \t]*$} $line -> key] || [string trim $key] ne $key} {
        fail "line $lineno: malformed case line (\"  case `KEY`\", a key without backquotes or outer blanks, nothing after it): $line"
      }
      if {$key in $keys} { fail "line $lineno: case `$key` listed twice in the row of test '$curtest'" }
      lappend keys $key; lappend cases [list $curtest $key]
    }
    continue
  }
  endrow
  if {![regexp {^- (.*)$} $line -> body]} { fail "line $lineno: not a heading, row or continuation: $line" }
  if {[regexp {^test `([A-Za-z0-9_.-]+)`(.*)$} $body -> tname rest]} {
    if {$sec ne "Failing test cases"} { fail "line $lineno: test row outside '## Failing test cases'" }
    if {![file exists [file join $tdir $tname.sh]]} { fail "line $lineno: test '$tname' does not exist (tests/t/$tname.sh)" }
    if {$tname in $tests} { fail "line $lineno: test '$tname' listed twice" }
    lappend tests $tname
    set curtest $tname; set rowline $lineno
  } elseif {[regexp {^§([0-9]+)(.*)$} $body -> n rest]} {
    if {$n ni $sections} { fail "line $lineno: §$n is not a section of the specification" }
  } elseif {[regexp {^([FCPD][0-9]+)(.*)$} $body -> id rest]} {
    if {$id ni $ids} { fail "line $lineno: $id is not an id of the specification's tables" }
  } else {
    fail "line $lineno: row names no spec id or test: $line"
  }
  if {$sec eq "Failing test cases" && ![regexp {^test `} $body]} { fail "line $lineno: only test rows stand in '## Failing test cases'" }
  if {![regexp {^([ ][^:]*)?:[ ]+\S} $rest]} { fail "line $lineno: no ': reason' after the id and subject: $line" }
  incr nrows; set prev 1
}
endrow
if {!$in} { fail "no '## ' section" }
if {!$have_failing} { fail "no '## Failing test cases' section" }
if {$nrows == 0 && [string length [string trim $text]] == 0} { fail "empty file" }
puts "UNMET.md parsed: $nrows rows, [llength $tests] failing tests listed, naming [llength $cases] failing cases"
foreach t $tests { puts "LISTED $t" }
foreach c $cases { puts "CASE [lindex $c 0]\t[lindex $c 1]" }
exit 0
TCL

check() { tclsh "$D/unmet_check.tcl" "$1" "$2" "$TOP/tests/t"; }

# 1. The real file passes, and the runner reads the same list of failing tests and the
#    same failing cases of each.
if out=$(check "$SPEC" UNMET.md); then
  echo "$out" | grep -vE '^(LISTED|CASE) '
  parser=$(echo "$out" | sed -n 's/^LISTED //p' | sort)
  runner=$(bash tests/run.sh --list-unmet-tests | sort)
  if [ "$parser" != "$runner" ]; then
    bad "tests/run.sh reads other failing tests than the format check: run.sh [$runner] check [$parser]"
  else
    echo "ok: tests/run.sh lists the same failing tests: [${runner//$'\n'/ }]"
  fi
  parser=$(echo "$out" | sed -n 's/^CASE //p' | LC_ALL=C sort)
  runner=$(bash tests/run.sh --list-unmet-cases | LC_ALL=C sort)
  if [ "$parser" != "$runner" ]; then
    bad "tests/run.sh reads other failing cases than the format check: run.sh [${runner//$'\n'/; }] check [${parser//$'\n'/; }]"
  elif [ -z "$runner" ]; then
    bad "no failing case read from UNMET.md"
  else
    echo "ok: tests/run.sh reads the same $(echo "$runner" | wc -l) failing cases:"
    echo "$runner" | sed 's/^/    /'
  fi
else
  bad "UNMET.md does not parse: $out"
fi

# 1b. The runner on a copy that lists two tests (one with a continuation line).
two=$(ls tests/t/*.sh | head -n 2 | xargs -n1 basename | sed 's/\.sh$//')
if [ "$(echo "$two" | wc -l)" -eq 2 ]; then
  t1=$(echo "$two" | sed -n 1p); t2=$(echo "$two" | sed -n 2p)
  # the real test rows (and their continuation lines) out first, then the two planted rows
  awk '/^- test `/ { skip = 1; next } skip && /^  [^ ]/ { next } { skip = 0; print }' UNMET.md | \
    sed "/^## Failing test cases/a - test \`$t1\`: first listed case\\n  continued on a second line\\n  case \`cell_a tt: leakage when \"!CLK&D\"\`\\n  case \`cell_a tt case x_4.9: cell_rise[4][5]\`\\n- test \`$t2\`: second listed case\\n  case \`cell_b ss: D rise_power[2] when \"Q_N\"\`" > "$D/two.md"
  want_cases=$(printf '%s\t%s\n' "$t1" 'cell_a tt: leakage when "!CLK&D"' "$t1" 'cell_a tt case x_4.9: cell_rise[4][5]' "$t2" 'cell_b ss: D rise_power[2] when "Q_N"' | LC_ALL=C sort)
  if out=$(check "$SPEC" "$D/two.md"); then
    parser=$(echo "$out" | sed -n 's/^LISTED //p' | sort)
    runner=$(bash tests/run.sh --list-unmet-tests "$D/two.md" | sort)
    pcases=$(echo "$out" | sed -n 's/^CASE //p' | LC_ALL=C sort)
    rcases=$(bash tests/run.sh --list-unmet-cases "$D/two.md" | LC_ALL=C sort)
    if [ "$parser" = "$(printf '%s\n' "$t1" "$t2" | sort)" ] && [ "$parser" = "$runner" ]; then
      echo "ok: a copy listing $t1 and $t2 is read alike by the check and tests/run.sh"
    else bad "a copy listing $t1 and $t2: check [$parser] run.sh [$runner]"; fi
    if [ "$pcases" = "$want_cases" ] && [ "$rcases" = "$want_cases" ]; then
      echo "ok: the copy's three failing cases are read alike by the check and tests/run.sh"
    else bad "the copy's failing cases: expected [${want_cases//$'\n'/; }], check [${pcases//$'\n'/; }], run.sh [${rcases//$'\n'/; }]"; fi
  else bad "a copy listing two existing tests does not parse: $out"; fi
else
  bad "fewer than two tests in tests/t to build the two-row case"
fi

# 2. Garbled copies: each must be refused.
refuse() {   # name, file, the reason the refusal must give
  local out
  if out=$(check "$SPEC" "$2"); then bad "garbled case '$1' was accepted"
  elif ! echo "$out" | grep -qF -- "$3"; then bad "garbled case '$1' refused for another reason than '$3': $out"
  else echo "ok: garbled case '$1' refused: ${out#UNMET FORMAT ERROR: }"; fi
}
g=$D/garbled; mkdir -p "$g"
base=$g/base.md
cp UNMET.md "$base"
grep -q '^## Failing test cases' "$base" || { bad "UNMET.md has no '## Failing test cases' heading to garble"; }
# a failing-test row to build cases on: the first existing test
some_test=$(ls tests/t/*.sh | head -n 1 | xargs -n1 basename | sed 's/\.sh$//')
with_row() { sed "/^## Failing test cases/a $1" "$base"; }
printf '%s\n' "- something without an id: reason" > "$base.noid"; cat "$base" "$base.noid" > "$g/noid.md"
with_row '- C14 dfpt_tspc_1: a check id that the specification does not have' > "$g/c14.md"
with_row '- F12 dfpt_tspc_1: a figure id that the specification does not have' > "$g/f12.md"
sed '0,/^## §/{s/^## §\([0-9]*\).*/&\n- §15 nowhere: a section that the specification does not have/}' "$base" > "$g/s15.md"
sed '0,/^## §/{s/^## §.*/&\n- C1 dfpt_tspc_1:/}' "$base" > "$g/noreason.md"
with_row '- test `99_no_such_test`: a test that does not exist' > "$g/notest.md"
sed "0,/^## §/{s/^## §.*/&\n- test \`$some_test\`: a test row outside its section/}" "$base" > "$g/testoutside.md"
sed '0,/^## §/{s/^## §.*/&\nstray prose after the first heading/}' "$base" > "$g/prose.md"
awk '/^## Failing test cases/ { next } /^- test `/ { skip = 1; next } skip && /^  [^ ]/ { next } { skip = 0; print }' "$base" > "$g/nofailing.md"
: > "$g/empty.md"
with_row "- C1 dfpt_tspc_1: a check row among the failing tests" > "$g/checkinfailing.md"
# the failing cases of a test row ("  case `KEY`" continuation lines)
with_row "- test \`$some_test\`: a listed test that names no failing case" > "$g/nocase.md"
sed '0,/^## §/{s/^## §.*/&\n- C1 dfpt_tspc_1: a check row\n  case `dfpt_tspc_1 tt: cell_rise[4][5]`/}' "$base" > "$g/caseoutside.md"
with_row "- test \`$some_test\`: a key twice\n  case \`dfpt_tspc_1 tt: cell_rise[4][5]\`\n  case \`dfpt_tspc_1 tt: cell_rise[4][5]\`" > "$g/casetwice.md"
with_row "- test \`$some_test\`: a key not closed\n  case \`dfpt_tspc_1 tt: cell_rise[4][5]" > "$g/caseopen.md"
with_row "- test \`$some_test\`: text after a key\n  case \`dfpt_tspc_1 tt: cell_rise[4][5]\` (8.1 ps)" > "$g/casetext.md"
with_row "- test \`$some_test\`: an empty key\n  case \`\`" > "$g/caseempty.md"
while IFS='|' read -r c why; do
  if cmp -s "$g/$c.md" UNMET.md; then bad "garbled case '$c' is not garbled (sed matched nothing)"; continue; fi
  refuse "$c" "$g/$c.md" "$why"
done <<'CASES'
noid|names no spec id or test
c14|C14 is not an id
f12|F12 is not an id
s15|§15 is not a section
noreason|no ': reason'
notest|does not exist
testoutside|test row outside
prose|not a heading, row or continuation
nofailing|no '## Failing test cases' section
empty|no '## ' section
checkinfailing|only test rows stand
nocase|names no failing case
caseoutside|case line outside a test row
casetwice|listed twice in the row
caseopen|malformed case line
casetext|malformed case line
caseempty|malformed case line
CASES
refuse missing-file "$g/no-such-UNMET.md" "cannot read '"
if out=$(check "$g/no-such-spec.md" UNMET.md); then bad "a missing specification was accepted"
elif ! echo "$out" | grep -qF "cannot read the DITAP specification"; then bad "a missing specification refused for another reason: $out"
else echo "ok: missing specification refused: ${out#UNMET FORMAT ERROR: }"; fi

if [ "$fails" -gt 0 ]; then echo "00_unmet_format: $fails failure(s)"; exit 1; fi
echo "00_unmet_format: UNMET.md parses; every garbled case refused"
