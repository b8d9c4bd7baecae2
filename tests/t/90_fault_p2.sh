#!/usr/bin/env bash
# Fault P2 of the DITAP specification, §11, on dfnt_tspc_1: node N4 cut in the layout, caught
# by LVS and by the simulation of the extracted netlist against the Verilog model.
# Cases, each in its own copy of the tree (build/tests/90_fault_p2/<case>/):
#   clean   the undamaged copy: `make lvs` must PASS, and the C4 bench (signoff/cosim/c4.sh,
#           the cell's Verilog model and the library's Verilog view views/verilog/ditap.v) on
#           its extracted netlist with parasitics (`make pex`) must pass;
#   fault   tests/patches/faults/p2_n4_cut.patch applied: `make lvs` must FAIL, its verdict
#           matching /netlists don't match/, the LVS cross-reference must name net N4 as
#           unmatched (tests/cases/faults/lvsdb_report.py); and the C4 bench on the damaged
#           cell's extracted netlist must fail: a "C4 FAIL" line counting failed samples, and a
#           line per wrong bit (corner, bench, sample, time, the expected bit and the netlist's).
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/90_fault_p2}
mkdir -p "$TEST_DIR"
. "$TOP/tests/cases/faults/harness.sh"
C=dfnt_tspc_1
check_case clean -                                        PASS ""  LVS $C make --no-print-directory lvs CELL=$C
check_case fault "$TOP/tests/patches/faults/p2_n4_cut.patch" FAIL "netlists don't match" LVS $C make --no-print-directory lvs CELL=$C
lvs_names fault build/$C/lvs/$C.lvsdb '^LVSDB net N4/[^ ]+: mismatch'

# the simulation, on the extracted netlist of each copy
sim() {  # LABEL WANT(pass|fail)
  local label=$1 want=$2 dir=$TEST_DIR/$1 out=$TEST_DIR/$1.c4.out rc
  if ! run_in "$dir" "$TEST_DIR/$label.pex.out" make --no-print-directory pex CELL=$C; then
    bad "$label: make pex failed: $(tail -n 2 "$TEST_DIR/$label.pex.out" | tr '\n' ' ')"; return
  fi
  (cd "$dir" && bash signoff/cosim/c4.sh -view view=views/verilog/ditap.v $C build/$C/$C.pex.spice cells/$C/$C.v "$TEST_DIR/$label.c4" cells/$C/$C.cdl) > "$out" 2>&1
  rc=$?
  if [ "$want" = pass ]; then
    if [ $rc -eq 0 ] && grep -q '^C4 PASS' "$out" && ! grep -q '^C4 FAIL' "$out"; then ok "$label: simulation passes: $(grep '^C4 PASS' "$out" | head -n 1)"
    else bad "$label: the undamaged cell's simulation does not pass (exit $rc)"; sed 's/^/    /' "$out" | tail -n 15; fi
  else
    if [ $rc -ne 0 ] && ! grep -q '^C4 PASS' "$out" && grep -E '^C4 FAIL' "$out" | grep -qE '[1-9][0-9]* failed samples' \
       && grep -qE '^ +(tt|ss) (model|view): sample [0-9]+ at [0-9.]+ ns, .*expected [01] .*got [01]' "$out"; then
      ok "$label: simulation fails: $(grep '^C4 FAIL' "$out" | head -n 1); first wrong bit: $(grep -E '^ +(tt|ss) (model|view): sample' "$out" | head -n 1 | sed 's/^ *//')"
    else bad "$label: the simulation of the damaged cell does not fail naming wrong bits (exit $rc)"; sed 's/^/    /' "$out" | tail -n 15; fi
  fi
}
sim clean pass
sim fault fail
finish 90_fault_p2
