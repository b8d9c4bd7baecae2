#!/usr/bin/env bash
# The characteriser tells where a long run stands: char/char.tcl prints, per cell and
# corner, the number of ngspice runs it plans (at most) and, every 50 runs and at the end,
# how many are done. For every characterised cell (cells/<cell>/char.tcl), a partial run
# (-benches) at tt and ff (the point of the DITAP specification, §12, and the D pin bench
# at 0.100 ns) must print the planned and the done line of each corner with the right
# counts (1 + 1 runs each) and write no results file; bad arguments (-jobs 0, an unknown
# corner, a missing netlist) must stop it with an ERROR line naming the bad value.
# reads: build/<cell>/<cell>.pex.spice
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/30_char_progress}
mkdir -p "$TEST_DIR"; cd "$TOP" || exit 1
. "$TOP/tests/cases/char/lib.sh"
CELLS=$(char_cells) || { bad "no characterised cell"; finish 30_char_progress; }
K=$PDK_ROOT/ihp-sg13g2
for c in $CELLS; do
  NET=build/$c/$c.pex.spice
  [ -f "$NET" ] || { bad "missing $NET"; continue; }
  run() { tclsh char/char.tcl -cell $c -netlist "$NET" -kitdir "$K" -rundir "$TEST_DIR/run_$c" "$@"; }
  out=$TEST_DIR/partial_$c.out
  run -corners "tt ff" -jobs 2 -benches "point {pins 0.100}" > "$out" 2>&1 || bad "$c: partial run failed: $(tail -n 2 "$out" | tr '\n' ' ')"
  for k in tt ff; do
    grep -qx "char.tcl: $c $k: at most 2 ngspice runs planned" "$out" && ok "$c $k: planned line" || bad "$c $k: no line 'char.tcl: $c $k: at most 2 ngspice runs planned'"
    grep -qx "char.tcl: $c $k: 2 ngspice runs done (at most 2)" "$out" && ok "$c $k: done line" || bad "$c $k: no line 'char.tcl: $c $k: 2 ngspice runs done (at most 2)'"
    [ -e "$TEST_DIR/run_$c/$k/$c.res" ] && bad "$c $k: a partial run wrote a results file"
  done
  grep -q "^char.tcl: partial run in" "$out" && ok "$c: partial run says so" || bad "$c: no 'partial run' line"
  for x in "jobs|-jobs 0 -corners tt|-jobs 0" "corner|-corners nosuch|nosuch"; do
    IFS='|' read -r name args want <<< "$x"
    if run $args -benches point > "$TEST_DIR/${name}_$c.out" 2>&1; then bad "$c $name: exit 0"
    elif grep ERROR "$TEST_DIR/${name}_$c.out" | grep -q -- "$want"; then ok "$c $name: $(grep ERROR "$TEST_DIR/${name}_$c.out" | head -n 1)"
    else bad "$c $name: no ERROR line naming '$want': $(tail -n 1 "$TEST_DIR/${name}_$c.out")"; fi
  done
  if tclsh char/char.tcl -cell $c -netlist "$TEST_DIR/none.spice" -kitdir "$K" -rundir "$TEST_DIR/run_$c" -benches point > "$TEST_DIR/nonet_$c.out" 2>&1; then bad "$c: missing netlist: exit 0"
  elif grep ERROR "$TEST_DIR/nonet_$c.out" | grep -q none.spice; then ok "$c: missing netlist: $(grep ERROR "$TEST_DIR/nonet_$c.out" | head -n 1)"
  else bad "$c: missing netlist: no ERROR naming it"; fi
done
finish 30_char_progress
