#!/usr/bin/env bash
# UNMET.md, the list of misses, is complete (tests/cases/unmet/complete.tcl): every cell of
# the DITAP specification's §4 table that is not built, every §5 view of a cell that is not
# present, and every item of §6, §7, §8 (figures), §10 (checks) and §11 (faults) on each
# cell of its scope (tests/cases/unmet/scope.txt) that is not claimed met
# (tests/cases/unmet/met.txt, each claim naming the tests that establish it) has a row in
# UNMET.md naming it. The specification is read beside the repository (../shared/spec) or
# from $DITAP_SPEC.
# 1. The real tree passes.
# 2. Planted, each on a copy of the tree under this test's folder, each must fail naming the
#    missing item and nothing else: a removed row for an unbuilt cell (§4 and §5 of
#    dfdet_tspc_1), for an unmet figure (F4), for checks not run on the unbuilt cells (the
#    "§10 cells other than" row), for C13, for a fault not built (P1); a claim taken out
#    (C1 on the built cells, no row for it); claims naming a test that does not exist, a test
#    that does not mention the id, an unbuilt cell, a test listed as failing (on both
#    built cells, which the claims name alike); the
#    datasheet row of the built cell removed (fails), and removed with a datasheet and
#    plot present (passes), and with a datasheet without a plot (fails); the cell taken out
#    of the LEF, the ss Liberty, the Verilog specify block and the CDL view, each without a
#    row; a built cell that the §4 table does not have.
# 3. Inputs missing or garbled: the specification missing, without §4 table rows, without
#    §2 corners, with §11's heading garbled, with a new id C14 that has no scope row;
#    UNMET.md, the claims or the scope table missing; a garbled claims line; a scope that
#    leaves out a cell the specification's row names.
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
cd "$TOP" || exit 1
TEST_DIR=${TEST_DIR:-$TOP/build/tests/00_unmet_complete}
mkdir -p "$TEST_DIR"
D=$TEST_DIR
SPEC=${DITAP_SPEC:-$TOP/../shared/spec/ditap-specification.md}
CHECK=$TOP/tests/cases/unmet/complete.tcl
. tests/cases/faults/harness.sh

# run NAME TREE [SPEC]: the check on TREE; output to $D/NAME.out; sets rc
run() { tclsh -encoding utf-8 "$CHECK" "${3:-$SPEC}" "$2" > "$D/$1.out" 2>&1; rc=$?; }

# 1. the real tree
run real "$TOP"
grep -E '^UNMET COMPLETE(:| PASS| FAIL| MISS| ERROR)' "$D/real.out"
if [ $rc -eq 0 ] && grep -qx 'UNMET COMPLETE PASS' "$D/real.out"; then ok "the real UNMET.md is complete"
else bad "the real UNMET.md is not complete (exit $rc); $D/real.out"; fi

# the base copy that every case starts from
base=$D/base
tree_copy "$base" || { echo "FAIL: cannot copy the tree"; exit 1; }
cp "$SPEC" "$D/spec.md" 2>/dev/null || { echo "FAIL: cannot read the specification $SPEC"; exit 1; }
run base "$base"
[ $rc -eq 0 ] && ok "the undamaged copy passes" || bad "the undamaged copy fails (exit $rc): $(tail -n 3 "$D/base.out" | tr '\n' ' ')"

# mk NAME: a fresh copy of the base tree at $D/NAME, printed
mk() { rm -rf "${D:?}/$1"; cp -a "$base" "$D/$1"; echo "$D/$1"; }
# changed FILE ORIG: FILE differs from ORIG (the planting sed matched)
changed() { if cmp -s "$1" "$2"; then bad "case $case: the copy of $(basename "$2") is unchanged (sed matched nothing)"; return 1; fi; }
# refuse WANT_RE [SPEC]: the check on $t must fail; at least one MISS or ERROR line, and
# every one of them, matches WANT_RE (so that it fails for the planted reason only)
refuse() {
  local want=$1 lines other
  run "$case" "$t" "${2:-}"
  lines=$(grep -E '^UNMET COMPLETE (MISS|ERROR): ' "$D/$case.out")
  other=$(echo "$lines" | grep -vE -- "$want")
  if [ $rc -eq 0 ]; then bad "case $case: passed; expected a failure matching /$want/"
  elif ! grep -qE '^UNMET COMPLETE (FAIL|ERROR)' "$D/$case.out"; then bad "case $case: exit $rc without a FAIL or ERROR line: $(tail -n 2 "$D/$case.out" | tr '\n' ' ')"
  elif [ -z "$lines" ] || ! echo "$lines" | grep -qE -- "$want"; then bad "case $case: no line matching /$want/: $(tail -n 3 "$D/$case.out" | tr '\n' ' ')"
  elif [ -n "$other" ]; then bad "case $case: failed for other reasons too: $(echo "$other" | head -n 3 | tr '\n' ' ')"
  else ok "case $case: $(echo "$lines" | head -n 1) ($(echo "$lines" | wc -l) line(s))"; fi
}
accept() {
  run "$case" "$t" "${1:-}"
  if [ $rc -eq 0 ] && grep -qx 'UNMET COMPLETE PASS' "$D/$case.out"; then ok "case $case: passes"
  else bad "case $case: expected a pass, exit $rc: $(grep -E 'MISS|ERROR' "$D/$case.out" | head -n 3 | tr '\n' ' ')"; fi
}
# drop_row FILE ERE: delete the UNMET.md row matching ERE and its continuation lines
drop_row() {
  awk -v re="$2" 'skip && /^  [^ ]/ { next } { skip = 0 } $0 ~ re { skip = 1; next } { print }' "$1" > "$1.new" && mv "$1.new" "$1"
}
U=UNMET.md; M=tests/cases/unmet/met.txt; S=tests/cases/unmet/scope.txt

# ---- 2. rows and claims taken out ------------------------------------------------------------
case=row_unbuilt_cell_s4; t=$(mk $case); drop_row "$t/$U" '^- §4 dfdet_tspc_1: not built'; drop_row "$t/$U" '^- §4 dfdet_tspc_1 and dfdet_tspc_2 sizing'
changed "$t/$U" "$base/$U" && refuse '^UNMET COMPLETE MISS: §4 dfdet_tspc_1: not built'
case=row_unbuilt_cell_s5; t=$(mk $case); drop_row "$t/$U" '^- §5 dfdet_tspc_1: '
changed "$t/$U" "$base/$U" && refuse '^UNMET COMPLETE MISS: §5 dfdet_tspc_1: no view'
case=row_figure_F4; t=$(mk $case); drop_row "$t/$U" '^- F4 '
changed "$t/$U" "$base/$U" && refuse '^UNMET COMPLETE MISS: F4 (dfdet_tspc_1|dfdet_tspc_2): '
grep -q 'MISS: F4 dfdet_tspc_1:' "$D/$case.out" || bad "case $case: F4 of dfdet_tspc_1 not named"
case=row_checks_other_cells; t=$(mk $case); drop_row "$t/$U" '^- §10 cells other than dfpt_tspc_1 and dfnt_tspc_1:'
changed "$t/$U" "$base/$U" && refuse '^UNMET COMPLETE MISS: C(1|2|3|4|5|7|8|9|10|11) [a-z0-9_]+: '
grep -q 'MISS: C3 pfd_tspc_1:' "$D/$case.out" || bad "case $case: C3 of pfd_tspc_1 not named"
grep -qE 'MISS: C[0-9]* (dfpt_tspc_1|dfnt_tspc_1)' "$D/$case.out" && bad "case $case: a check of a built cell (claimed met) named"
case=row_check_C13; t=$(mk $case); drop_row "$t/$U" '^- C13 '
changed "$t/$U" "$base/$U" && refuse '^UNMET COMPLETE MISS: C13: '
case=row_fault_P1; t=$(mk $case); drop_row "$t/$U" '^- P1 '
changed "$t/$U" "$base/$U" && refuse '^UNMET COMPLETE MISS: P1 (dfdet_tspc_1|dfdet_tspc_2): '
case=claim_C1_taken_out; t=$(mk $case); sed -i '/^C1 /d' "$t/$M"
changed "$t/$M" "$base/$M" && refuse '^UNMET COMPLETE MISS: C1 (dfpt_tspc_1|dfnt_tspc_1): not claimed met'

# ---- claims that do not stand ----------------------------------------------------------------
case=claim_test_missing; t=$(mk $case); sed -i 's/^\(C2 .*\)10_cell_c2_abut /\110_no_such_test /' "$t/$M"
changed "$t/$M" "$base/$M" && refuse "claim C2 (dfpt_tspc_1|dfnt_tspc_1) .*test '10_no_such_test' does not exist|^UNMET COMPLETE MISS: C2 (dfpt_tspc_1|dfnt_tspc_1): not claimed"
grep -q "test '10_no_such_test' does not exist" "$D/$case.out" || bad "case $case: the missing test not named"
case=claim_test_without_id; t=$(mk $case); sed -i 's/^\(C2 .*\)10_cell_c2_abut 10_cell_c2_kitabut$/\110_cell_c1_drc/' "$t/$M"
changed "$t/$M" "$base/$M" && refuse "test '10_cell_c1_drc' does not mention C2|^UNMET COMPLETE MISS: C2 (dfpt_tspc_1|dfnt_tspc_1): not claimed"
grep -q "does not mention C2" "$D/$case.out" || bad "case $case: the test without C2 not named"
case=claim_unbuilt_cell; t=$(mk $case); echo "C1   dfdet_tspc_1  10_cell_c1_drc" >> "$t/$M"
refuse 'claim C1 dfdet_tspc_1 .*dfdet_tspc_1 is not built'
case=claim_out_of_scope; t=$(mk $case); echo "P2   dfpt_tspc_1  90_fault_d2" >> "$t/$M"
refuse 'claim P2 dfpt_tspc_1 .*not in the scope of P2'
case=claim_test_listed_failing; t=$(mk $case); sed -i '/^## Failing test cases/a - test `10_cell_c1_drc`: planted listed failure' "$t/$U"
changed "$t/$U" "$base/$U" && refuse "test '10_cell_c1_drc' is listed in UNMET.md as a failing test case|^UNMET COMPLETE MISS: C1 (dfpt_tspc_1|dfnt_tspc_1): not claimed"

# ---- views of the built cell -----------------------------------------------------------------
c=dfpt_tspc_1
if [ -e "$base/views/doc/$c.md" ]; then
  echo "note: views/doc/$c.md exists; the datasheet cases are made from a copy without it"
  rm -f "$base/views/doc/$c.md"
fi
grep -q "^- §5 $c datasheet:" "$base/$U" || sed -i "/^## §5 /a - §5 $c datasheet: planted row of the base copy (views/doc/$c.md taken out)" "$base/$U"
case=datasheet_row_removed; t=$(mk $case); drop_row "$t/$U" "^- §5 $c datasheet:"
changed "$t/$U" "$base/$U" && refuse "^UNMET COMPLETE MISS: §5 $c datasheet: not present"
case=datasheet_present; t=$(mk $case); drop_row "$t/$U" "^- §5 $c datasheet:"; mkdir -p "$t/views/doc"
printf '# %s\n\n![clk-to-Q against load](%s_delay.svg)\n' $c $c > "$t/views/doc/$c.md"
printf '<svg xmlns="http://www.w3.org/2000/svg"/>\n' > "$t/views/doc/${c}_delay.svg"
accept
case=datasheet_without_plot; t=$(mk $case); drop_row "$t/$U" "^- §5 $c datasheet:"; mkdir -p "$t/views/doc"
printf '# %s\n\n![clk-to-Q against load](%s_delay.svg)\n' $c $c > "$t/views/doc/$c.md"
refuse "^UNMET COMPLETE MISS: §5 $c datasheet: not present"
case=lef_macro_removed; t=$(mk $case); sed -i "s/^MACRO $c\$/MACRO other_cell/" "$t/views/lef/ditap.lef"
changed "$t/views/lef/ditap.lef" "$base/views/lef/ditap.lef" && refuse "^UNMET COMPLETE MISS: §5 $c LEF: not present"
case=liberty_ss_cell_removed; t=$(mk $case); sed -i "s/cell ($c)/cell (other_cell)/" "$t/views/lib/ditap_slow_1p08V_125C.lib"
changed "$t/views/lib/ditap_slow_1p08V_125C.lib" "$base/views/lib/ditap_slow_1p08V_125C.lib" && refuse "^UNMET COMPLETE MISS: §5 $c Liberty ss: not present"
case=verilog_specify_removed; t=$(mk $case); sed -i '/^[[:space:]]*specify[[:space:]]*$/,/^[[:space:]]*endspecify/d' "$t/views/verilog/ditap.v"
changed "$t/views/verilog/ditap.v" "$base/views/verilog/ditap.v" && refuse "^UNMET COMPLETE MISS: §5 $c Verilog: not present"
case=cdl_subckt_removed; t=$(mk $case); sed -i "s/^\.SUBCKT $c /.SUBCKT other_cell /" "$t/views/cdl/ditap.cdl"
changed "$t/views/cdl/ditap.cdl" "$base/views/cdl/ditap.cdl" && refuse "^UNMET COMPLETE MISS: §5 $c CDL: not present"
case=cell_not_in_spec; t=$(mk $case); mkdir -p "$t/cells/zz_extra_1"; : > "$t/cells/zz_extra_1/zz_extra_1.cdl"; : > "$t/cells/zz_extra_1/zz_extra_1.tcl"
refuse '^UNMET COMPLETE MISS: cells/zz_extra_1: a built cell that is not in the §4 table'

# ---- 3. inputs missing or garbled ------------------------------------------------------------
t=$base
case=spec_missing; refuse 'cannot read the DITAP specification' "$D/no-such-spec.md"
case=spec_no_cells; sed '/^## §4 /,/^## §5 /{/^| [0-9]/d}' "$D/spec.md" > "$D/spec_no_cells.md"
changed "$D/spec_no_cells.md" "$D/spec.md" && refuse 'no cell read from the §4 table' "$D/spec_no_cells.md"
case=spec_no_corners; sed '/^## §2 /,/^## §3 /{/^| [a-z][a-z] |/d}' "$D/spec.md" > "$D/spec_no_corners.md"
changed "$D/spec_no_corners.md" "$D/spec.md" && refuse 'no corner read from the §2 table' "$D/spec_no_corners.md"
case=spec_s11_garbled; sed 's/^## §11 /## Section 11 /' "$D/spec.md" > "$D/spec_s11.md"
changed "$D/spec_s11.md" "$D/spec.md" && refuse "has no section '## §11 '" "$D/spec_s11.md"
case=spec_new_id_C14; sed '/^| C13 |/a | C14 | a check planted here | met |' "$D/spec.md" > "$D/spec_c14.md"
changed "$D/spec_c14.md" "$D/spec.md" && refuse 'C14 of the specification has no scope row' "$D/spec_c14.md"
case=unmet_missing; t=$(mk $case); rm -f "$t/$U"; refuse "cannot read UNMET.md"
case=claims_missing; t=$(mk $case); rm -f "$t/$M"; refuse "cannot read the table of claims"
case=claims_garbled; t=$(mk $case); echo "C1dfpt_tspc_1" >> "$t/$M"; refuse "claims line [0-9]+: not 'ID CELL TEST"
case=scope_missing; t=$(mk $case); rm -f "$t/$S"; refuse "cannot read the scope table"
case=scope_leaves_out; t=$(mk $case); sed -i 's/^scope F1 .*/scope F1  | dfnt_tspc_1/' "$t/$S"
changed "$t/$S" "$base/$S" && refuse 'scope of F1 leaves out dfdet_tspc_1'
case=scope_no_row; t=$(mk $case); sed -i '/^scope F7 /d' "$t/$S"
changed "$t/$S" "$base/$S" && refuse 'F7 of the specification has no scope row'
finish 00_unmet_complete
