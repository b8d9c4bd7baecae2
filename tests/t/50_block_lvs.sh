#!/usr/bin/env bash
# C6 (the DITAP specification, §10), kit LVS of the spine block: the verdict of
# block/lvs_verdict.tcl on the log of `make block-build` (openroad write_cdl with the kit
# CDL and the DITAP CDL sources as masters, concatenated, then the kit's run_lvs.py
# --run_mode=deep; build/block/lvs.log) must be PASS. It must fail on the mismatch log
# tests/cases/block/lvs_mismatch.txt, and on copies of the real log with one term of the
# verdict changed each: a "Netlists don't match" line added, the match line taken out, the
# summary's Errors set to 1, Status set to FAIL, top-level port mismatches ignored, flat
# mode, another top cell, a crash trace appended; and on a missing or empty log.
# Then the kit LVS itself, run on the routed GDS against a copy of the block CDL with the
# planted fault tests/patches/block/lvs_swap_tspc_d.py (the D nets of two dfpt_tspc_1
# samplers swapped), must give a mismatch.
# reads: build/block/lvs.rc build/block/flow/results/ihp-sg13g2/ditap_spine/base/6_final.gds
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
cd "$TOP" || exit 1
D=${TEST_DIR:-$TOP/build/tests/50_block_lvs}
mkdir -p "$D"
V="tclsh $TOP/block/lvs_verdict.tcl"
LOG=build/block/lvs.log
CDL=build/block/lvs/ditap_spine.cdl
GDS=build/block/flow/results/ihp-sg13g2/ditap_spine/base/6_final.gds
KT=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech
fails=0
bad() { echo "FAIL: $*"; fails=$((fails + 1)); }
. "$TOP/tests/cases/block/lib.sh"

# expect NAME pass|fail LOG [REGEX ...]
expect() {
  local name=$1 want=$2 log=$3; shift 3
  $V "$log" ditap_spine > "$D/$name.out" 2>&1
  judge LVS "$name" "$want" $? "$@"
}

# ---- the real run -------------------------------------------------------------------------
expect real pass "$LOG"
grep -E 'Netlists match|Netlists don|\| (Status|Outcome|Errors|Warnings) ' "$LOG" 2>/dev/null | cut -c1-120

# ---- planted logs -------------------------------------------------------------------------
expect mismatch_case fail tests/cases/block/lvs_mismatch.txt "^FAIL the log says the netlists don't match$"
expect missing fail "$D/none.log" '^FAIL cannot read LVS log'
: > "$D/empty.log"
expect empty fail "$D/empty.log" '^FAIL LVS log .* is empty'
if [ -s "$LOG" ]; then
  # one term each
  sed "s/^\(.*Memory Usage ([0-9]*K) : \)INFO : Congratulations! Netlists match\.$/&\n\1ERROR : Netlists don't match/" "$LOG" > "$D/dont_match.log"
  expect dont_match fail "$D/dont_match.log" "^FAIL the log says the netlists don't match$"
  grep -v 'Congratulations! Netlists match\.' "$LOG" > "$D/no_match_line.log"
  expect no_match_line fail "$D/no_match_line.log" "^FAIL 'Congratulations! Netlists match.' found 0 times"
  sed 's/^\(.*| Errors  *| \)0 /\11 /' "$LOG" > "$D/errors1.log"
  expect errors1 fail "$D/errors1.log" "^FAIL summary Errors is '1', expected '0'$"
  sed 's/^\(.*| Status  *| \)PASS/\1FAIL/' "$LOG" > "$D/status_fail.log"
  expect status_fail fail "$D/status_fail.log" "^FAIL summary Status is 'FAIL'"
  sed 's/Selected IGNORE_TOP_PORTS_MISMATCH option: *$/Selected IGNORE_TOP_PORTS_MISMATCH option: true/' "$LOG" > "$D/ignore_ports.log"
  expect ignore_ports fail "$D/ignore_ports.log" '^FAIL top-level port mismatches ignored \(true\)$'
  sed 's/: deep  mode is enabled\.$/: flat  mode is enabled./' "$LOG" > "$D/flat.log"
  expect flat fail "$D/flat.log" "^FAIL no 'deep mode is enabled.' line"
  sed 's/ on cell ditap_spine$/ on cell other/' "$LOG" > "$D/other_cell.log"
  expect other_cell fail "$D/other_cell.log" "^FAIL LVS ran on cell 'other'"
  { cat "$LOG"; printf 'Traceback (most recent call last):\n  File "run_lvs.py", line 1\nKeyError: x\n'; } > "$D/crash.log"
  expect crash fail "$D/crash.log" "^FAIL line [0-9]+ unparsed: 'Traceback"
  head -n 100 "$LOG" > "$D/cut.log"
  expect cut fail "$D/cut.log" "^FAIL summary row 'Status' missing"
else
  bad "no LVS log at $LOG (make block-build)"
fi

# ---- the kit LVS on a damaged copy of the block CDL -------------------------------------
if [ -s "$CDL" ] && [ -s "$GDS" ]; then
  if python3 tests/patches/block/lvs_swap_tspc_d.py "$CDL" "$D/swap.cdl" > "$D/swap_patch.out" 2>&1; then
    cat "$D/swap_patch.out"
    timeout 900 python3 "$KT/lvs/run_lvs.py" --layout="$GDS" --netlist="$D/swap.cdl" --topcell=ditap_spine \
      --run_dir="$D/lvs_swap" --run_mode=deep > "$D/lvs_swap.log" 2>&1 < /dev/null
    expect swap_tspc_d fail "$D/lvs_swap.log" "^FAIL the log says the netlists don't match$"
  else
    bad "the planted fault lvs_swap_tspc_d.py did not apply"; cat "$D/swap_patch.out"
  fi
else
  bad "no block CDL or GDS ($CDL, $GDS; make block-build)"
fi

echo "$fails failure(s)"
[ "$fails" -eq 0 ]
