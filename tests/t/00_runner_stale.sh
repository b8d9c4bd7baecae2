#!/usr/bin/env bash
# Outputs older than their sources, on small trees made under TEST_DIR:
# 1. The test runner (a copy of tests/run.sh): a test declares the build outputs it reads in
#    its header, "# reads: FILE ..."; before the test starts, each must be a file target that
#    make knows and `make -q` finds up to date. With a Makefile rule out.txt: src.txt, a test
#    reading out.txt: src.txt newer than out.txt fails the test, named with out.txt and
#    "older than its sources", and the test is not run; out.txt up to date passes; out.txt
#    missing fails; a reads line naming a file that no make rule writes fails; the same
#    stale output fails the run also when UNMET.md lists the test as failing; a reads line
#    below the header fails; a Makefile that make cannot read fails the test. A phony order-only prerequisite (an input check) does not make
#    the output stale, a phony normal prerequisite does. "<cell>" stands for each cell of
#    `make list-cells`: one stale cell's output fails the test naming that cell's file only.
#    A rule written with the absolute path of the output is found from the relative name.
# 2. `make build-all` (a copy of tests/tests.mk with four planted areas): every area runs in
#    order when all pass; when one fails, or is not defined, the later areas are not run, and
#    the message names the failed area and the ones not run. Through the runner: the cell
#    build fails after its source changed, so build-all fails and the output of the next area
#    is older than its sources: the test reading it fails on that, not on the old output.
# reads-line convention: see tests/run.sh, step 2.
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/00_runner_stale}
mkdir -p "$TEST_DIR"
. "$TOP/tests/cases/faults/harness.sh"
T=$TEST_DIR/tree
OLD='2026-01-01 00:00:00'; NEW='2026-01-01 00:00:10'; NEWER='2026-01-01 00:00:20'

# mk_tree: a tree with a copy of run.sh, UNMET.md, a Makefile (on stdin) and a test
# t_reads.sh whose header holds the reads line $1 (none if empty)
mk_tree() {
  rm -rf "$T"; mkdir -p "$T/tests/t"
  cp "$TOP/tests/run.sh" "$T/tests/run.sh"
  printf '# UNMET\n\n## §10 Sign-off checks\n- C1 x: planted row\n\n## Failing test cases\n' > "$T/UNMET.md"
  cat > "$T/Makefile"
  { echo '#!/usr/bin/env bash'; echo '# planted test: prints what it reads'
    [ -n "$1" ] && echo "# reads: $1"
    echo 'set -u'; echo 'echo "output of t_reads"; exit 0'; } > "$T/tests/t/t_reads.sh"
}
run() {   # run ARGS... -> out, rc
  out=$(cd "$T" && TESTS_PRINT_UNMET=0 TEST_TIMEOUT=60 TEST_JOBS=2 bash tests/run.sh "$@" 2>&1); rc=$?
  echo "$out" > "$TEST_DIR/case-$case.out"
}
expect() {   # expect RC LAST_LINE PATTERN... (each PATTERN must match a line of the output)
  local want=$1 last=$2 p; shift 2
  [ "$rc" = "$want" ] || bad "case $case: exit $rc, expected $want"
  [ "$(echo "$out" | tail -n 1)" = "$last" ] || bad "case $case: last line '$(echo "$out" | tail -n 1)', expected '$last'"
  for p in "$@"; do echo "$out" | grep -qE -- "$p" || bad "case $case: no line matching '$p'"; done
  [ "$fails" = "$f0" ] && ok "case $case: exit $rc, '$last'"
}
not_run() {   # the planted test must not have run
  grep -q 'output of t_reads' "$T/build/tests/t_reads.out" 2>/dev/null && bad "case $case: t_reads ran on a stale output"
}
rule_out='build-all:
	@echo building
out.txt: src.txt
	cp src.txt out.txt
.PHONY: other.txt
other.txt:
	@echo "other.txt is a phony target here"
'
mk_files() {   # mk_files SRC_TIME OUT_TIME
  echo source > "$T/src.txt"; echo output > "$T/out.txt"
  touch -d "$1" "$T/src.txt"; touch -d "$2" "$T/out.txt"
}

# ---- 1. the runner --------------------------------------------------------------------------
case=stale; f0=$fails
mk_tree "out.txt" <<< "$rule_out"; mk_files "$NEW" "$OLD"; run
expect 1 "1 passed, 1 failed" '^FAIL t_reads 0s \(not run' '^    \| STALE: out.txt is older than its sources' 'Not run, reading build outputs.*t_reads'
not_run

case=up-to-date; f0=$fails
mk_tree "out.txt" <<< "$rule_out"; mk_files "$OLD" "$NEW"; run
expect 0 "2 passed, 0 failed" '^PASS t_reads [0-9]+s$'
grep -q '^== reads 1 build output(s), each up to date: out.txt' "$T/build/tests/t_reads.out" || bad "case $case: the test's output does not say what it read"
grep -q 'output of t_reads' "$T/build/tests/t_reads.out" || bad "case $case: t_reads did not run"

case=missing; f0=$fails
mk_tree "out.txt" <<< "$rule_out"; mk_files "$OLD" "$NEW"; rm -f "$T/out.txt"; run
expect 1 "1 passed, 1 failed" '^    \| STALE: out.txt does not exist'
not_run

case=unknown-to-make; f0=$fails
mk_tree "out.txt notes.txt" <<< "$rule_out"; mk_files "$OLD" "$NEW"; echo notes > "$T/notes.txt"; run
expect 1 "1 passed, 1 failed" '^    \| STALE: notes.txt: no make rule writes it'
echo "$out" | grep -q 'STALE: out.txt' && bad "case $case: the up-to-date out.txt was named"
not_run

case=phony-target-named; f0=$fails
mk_tree "other.txt" <<< "$rule_out"; mk_files "$OLD" "$NEW"; echo x > "$T/other.txt"; run
expect 1 "1 passed, 1 failed" '^    \| STALE: other.txt: no make rule writes it'

case=listed-and-stale; f0=$fails
mk_tree "out.txt" <<< "$rule_out"; mk_files "$NEW" "$OLD"
printf -- '- test `t_reads`: planted listed miss\n' >> "$T/UNMET.md"; run
expect 1 "1 passed, 1 failed" '^FAIL t_reads 0s \(not run' 'STALE: out.txt is older than its sources'

case=reads-below-header; f0=$fails
mk_tree "" <<< "$rule_out"; mk_files "$OLD" "$NEW"; echo '# reads: out.txt' >> "$T/tests/t/t_reads.sh"; run
expect 1 "1 passed, 1 failed" 'STALE CHECK: .*reads line below the header comment'

case=makefile-unreadable; f0=$fails
mk_tree "out.txt" <<< "$rule_out"; mk_files "$OLD" "$NEW"; echo 'include no-such-file.mk' >> "$T/Makefile"; run --no-build
expect 1 "0 passed, 1 failed" 'STALE: out.txt: cannot be judged: make -pq could not read the Makefile: .*no-such-file.mk'
not_run

case=no-reads-line; f0=$fails
mk_tree "" <<< "$rule_out"; mk_files "$NEW" "$OLD"; run
expect 0 "2 passed, 0 failed" '^PASS t_reads [0-9]+s$'

guard_rules='build-all:
	@echo building
.PHONY: check-input FORCE
check-input:
	@test -f src.txt
out.txt: src.txt | check-input
	cp src.txt out.txt
forced.txt: src.txt FORCE
	cp src.txt forced.txt
'
case=order-only-guard; f0=$fails
mk_tree "out.txt" <<< "$guard_rules"; mk_files "$OLD" "$NEW"; run
expect 0 "2 passed, 0 failed" '^PASS t_reads [0-9]+s$'

case=phony-normal-prerequisite; f0=$fails
mk_tree "forced.txt" <<< "$guard_rules"; mk_files "$OLD" "$NEW"; cp "$T/out.txt" "$T/forced.txt"; touch -d "$NEW" "$T/forced.txt"; run
expect 1 "1 passed, 1 failed" 'STALE: forced.txt is older than its sources'

cell_rules='build-all:
	@echo building
list-cells:
	@echo ca cb
$(CURDIR)/build/ca.txt: ca.src
	mkdir -p build && cp ca.src $@
$(CURDIR)/build/cb.txt: cb.src
	mkdir -p build && cp cb.src $@
'
mk_cells() {   # mk_cells CB_OUT_TIME
  mkdir -p "$T/build"; echo a > "$T/ca.src"; echo b > "$T/cb.src"; cp "$T/ca.src" "$T/build/ca.txt"; cp "$T/cb.src" "$T/build/cb.txt"
  touch -d "$OLD" "$T/ca.src" "$T/cb.src"; touch -d "$NEW" "$T/build/ca.txt"; touch -d "$1" "$T/build/cb.txt"
}
case=cells-up-to-date; f0=$fails
mk_tree "build/<cell>.txt" <<< "$cell_rules"; mk_cells "$NEW"; run
expect 0 "2 passed, 0 failed" '^PASS t_reads'
grep -q '^== reads 2 build output(s), each up to date: build/ca.txt build/cb.txt' "$T/build/tests/t_reads.out" || bad "case $case: the two cells' outputs not read"

case=one-cell-stale; f0=$fails
mk_tree "build/<cell>.txt" <<< "$cell_rules"; mk_cells "$NEW"; touch -d "$NEWER" "$T/cb.src"; run
expect 1 "1 passed, 1 failed" 'STALE: build/cb.txt is older than its sources'
echo "$out" | grep -q 'STALE: build/ca.txt' && bad "case $case: the up-to-date build/ca.txt was named"

# ---- 2. build-all stops at the first failing area ---------------------------------------------
# areas: cells-build makes cells.txt from cells.src (fails when the file fail-cells exists),
# char-build makes lib.txt from cells.txt; sheet-build, block-build and e-build note that
# they ran (the areas of BUILD_AREAS in tests/tests.mk, in its order)
mk_build() {   # mk_build [AREA_LEFT_OUT]
  rm -rf "$T"; mkdir -p "$T/tests/t"
  cp "$TOP/tests/run.sh" "$TOP/tests/tests.mk" "$T/tests/"
  printf '# UNMET\n\n## Failing test cases\n' > "$T/UNMET.md"
  {
    printf 'SHELL := /bin/bash\n.PHONY: check-kit\ncheck-kit:\n\t@true\n'
    printf 'cells.txt: cells.src\n\t@echo cells-build > ran.cells-build; if [ -f fail-cells ]; then echo "planted cell build failure"; exit 1; fi; cp cells.src cells.txt\n'
    printf 'lib.txt: cells.txt\n\t@echo char-build > ran.char-build; cp cells.txt lib.txt\n'
    local a
    for a in cells-build char-build sheet-build block-build e-build; do
      [ "$a" = "${1:-}" ] && continue
      printf '.PHONY: %s\n' "$a"
      case $a in
        cells-build) printf 'cells-build: cells.txt\n\t@true\n' ;;
        char-build)  printf 'char-build: lib.txt\n\t@if [ -f fail-char ]; then echo "planted char-build failure"; exit 1; fi\n' ;;
        *)           printf '%s:\n\t@echo %s > ran.%s\n' "$a" "$a" "$a" ;;
      esac
    done
    printf 'include tests/tests.mk\n'
  } > "$T/Makefile"
  echo cells > "$T/cells.src"
  { echo '#!/usr/bin/env bash'; echo '# planted test: reads the output of char-build'; echo '# reads: lib.txt'
    echo 'echo "output of t_reads"; cat lib.txt'; } > "$T/tests/t/t_reads.sh"
}
build_all() { out=$(cd "$T" && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make --no-print-directory build-all 2>&1); rc=$?; echo "$out" > "$TEST_DIR/case-$case.out"; }
ran_areas() { (cd "$T" && for a in cells-build char-build sheet-build block-build e-build; do [ -f "ran.$a" ] && printf '%s ' "$a"; done); }
expect_build() {   # expect_build RC "AREAS THAT RAN " PATTERN...
  local want=$1 areas=$2 p; shift 2
  [ "$rc" = "$want" ] || bad "case $case: build-all exit $rc, expected $want"
  [ "$(ran_areas)" = "$areas" ] || bad "case $case: areas run '$(ran_areas)', expected '$areas'"
  for p in "$@"; do echo "$out" | grep -qE -- "$p" || bad "case $case: no line matching '$p'"; done
  [ "$fails" = "$f0" ] && ok "case $case: build-all exit $rc, areas run: ${areas:-none}"
}

case=build-all-passes; f0=$fails
mk_build; build_all
expect_build 0 "cells-build char-build sheet-build block-build e-build " '^== build-all: every area built'

case=build-all-first-fails; f0=$fails
mk_build; touch "$T/fail-cells"; build_all
expect_build 2 "cells-build " "ERROR: build-all: make cells-build failed; build-all stops; not run: char-build sheet-build block-build e-build"

case=build-all-second-fails; f0=$fails
mk_build; touch "$T/fail-char"; build_all
expect_build 2 "cells-build char-build " "ERROR: build-all: make char-build failed; build-all stops; not run: sheet-build block-build e-build"

case=build-all-area-undefined; f0=$fails
mk_build block-build; build_all
expect_build 2 "cells-build char-build sheet-build " "ERROR: build-all: make target 'block-build' is not defined by any .mk file yet; build-all stops; not run: e-build"

case=build-all-last-fails; f0=$fails
mk_build; sed -i 's/^\(\t@echo e-build > ran.e-build\)$/\1; exit 1/' "$T/Makefile"; build_all
expect_build 2 "cells-build char-build sheet-build block-build e-build " "ERROR: build-all: make e-build failed; build-all stops; not run: \(none\)"

# through the runner: a good build, then the cell source changed and its build failing
case=runner-cell-build-fails; f0=$fails
mk_build; build_all
[ "$rc" = 0 ] || bad "case $case: the first build-all failed: $out"
touch -d "$NEW" "$T/cells.txt"; touch -d "$NEWER" "$T/lib.txt"
echo "cells changed" > "$T/cells.src"; touch -d "2026-01-01 00:00:30" "$T/cells.src"
touch "$T/fail-cells"; rm -f "$T"/ran.*
run
expect 1 "0 passed, 2 failed" '^FAIL build-all' 'make cells-build failed; build-all stops; not run: char-build sheet-build block-build e-build' \
  '^FAIL t_reads 0s \(not run' 'STALE: lib.txt is older than its sources'
[ "$(ran_areas)" = "cells-build " ] || bad "case $case: areas run '$(ran_areas)', expected 'cells-build '"
not_run
finish 00_runner_stale
