#!/usr/bin/env bash
# The characteriser tells where a long run stands: char/char.tcl prints, per cell and
# corner, the number of ngspice runs it plans (at most) and, every 50 runs and at the end,
# how many are done. A partial run (-benches) of dfpt_tspc_1 at tt and ff (the point of the
# DITAP specification, §12, and the D pin bench at 0.100 ns) must print the planned and the
# done line of each corner with the right counts (1 + 1 runs each) and write no results
# file; bad arguments (-jobs 0, an unknown corner, a missing netlist) must stop it with an
# ERROR line naming the bad value.
# reads: build/dfpt_tspc_1/dfpt_tspc_1.pex.spice
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/30_char_progress}
mkdir -p "$TEST_DIR"; cd "$TOP" || exit 1
. "$TOP/tests/cases/char/lib.sh"
NET=build/dfpt_tspc_1/dfpt_tspc_1.pex.spice
[ -f "$NET" ] || { bad "missing $NET"; finish 30_char_progress; }
K=$PDK_ROOT/ihp-sg13g2
run() { tclsh char/char.tcl -cell dfpt_tspc_1 -netlist "$NET" -kitdir "$K" -rundir "$TEST_DIR/run" "$@"; }
run -corners "tt ff" -jobs 2 -benches "point {pins 0.100}" > "$TEST_DIR/partial.out" 2>&1 || bad "partial run failed: $(tail -n 2 "$TEST_DIR/partial.out" | tr '\n' ' ')"
for k in tt ff; do
  grep -qx "char.tcl: dfpt_tspc_1 $k: at most 2 ngspice runs planned" "$TEST_DIR/partial.out" && ok "$k: planned line" || bad "$k: no line 'char.tcl: dfpt_tspc_1 $k: at most 2 ngspice runs planned'"
  grep -qx "char.tcl: dfpt_tspc_1 $k: 2 ngspice runs done (at most 2)" "$TEST_DIR/partial.out" && ok "$k: done line" || bad "$k: no line 'char.tcl: dfpt_tspc_1 $k: 2 ngspice runs done (at most 2)'"
  [ -e "$TEST_DIR/run/$k/dfpt_tspc_1.res" ] && bad "$k: a partial run wrote a results file"
done
grep -q "^char.tcl: partial run in" "$TEST_DIR/partial.out" && ok "partial run says so" || bad "no 'partial run' line"
for c in "jobs|-jobs 0 -corners tt|-jobs 0" "corner|-corners nosuch|nosuch"; do
  IFS='|' read -r name args want <<< "$c"
  if run $args -benches point > "$TEST_DIR/$name.out" 2>&1; then bad "$name: exit 0"
  elif grep ERROR "$TEST_DIR/$name.out" | grep -q -- "$want"; then ok "$name: $(grep ERROR "$TEST_DIR/$name.out" | head -n 1)"
  else bad "$name: no ERROR line naming '$want': $(tail -n 1 "$TEST_DIR/$name.out")"; fi
done
if tclsh char/char.tcl -cell dfpt_tspc_1 -netlist "$TEST_DIR/none.spice" -kitdir "$K" -rundir "$TEST_DIR/run" -benches point > "$TEST_DIR/nonet.out" 2>&1; then bad "missing netlist: exit 0"
elif grep ERROR "$TEST_DIR/nonet.out" | grep -q none.spice; then ok "missing netlist: $(grep ERROR "$TEST_DIR/nonet.out" | head -n 1)"
else bad "missing netlist: no ERROR naming it"; fi
finish 30_char_progress
