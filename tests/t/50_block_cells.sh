#!/usr/bin/env bash
# The routed spine block holds the DITAP cells (the DITAP specification, §9: the block uses
# every cell built so far, together with kit cells). Read from the routed netlist of
# `make block-build` (6_final.v): every cell under cells/ has an instance; the four samplers
# u_tspc0..3 are dfpt_tspc_1, the four half-period flops u_ntspc0..3 are dfnt_tspc_1, and the
# delay line u_dly0..3 is still the four kit delay cells of block/ditap_spine.v (kept through
# the flow). Copies of the netlist with the samplers taken out, with the falling-edge flops
# taken out, and with one delay cell taken out, must fail.
# Printed, not judged: the orientation of each DITAP instance and the cells it abuts in its
# row (read from 6_final.odb with openroad).
# reads: build/block/flow/results/ihp-sg13g2/ditap_spine/base/6_final.v build/block/flow/results/ihp-sg13g2/ditap_spine/base/6_final.odb
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
cd "$TOP" || exit 1
D=${TEST_DIR:-$TOP/build/tests/50_block_cells}
mkdir -p "$D"
R=build/block/flow/results/ihp-sg13g2/ditap_spine/base
CELLS=$(for f in cells/*/*.tcl; do basename "$(dirname "$f")"; done | sort -u | tr '\n' ' ')
fails=0
bad() { echo "FAIL: $*"; fails=$((fails + 1)); }

# check NETLIST: exit 0 when every expectation holds; prints one line per expectation
check() {
  local v=$1 rc=0 c n i
  [ -s "$v" ] || { echo "no routed netlist $v"; return 1; }
  for c in $CELLS; do
    n=$(grep -Ec "^ *$c +[A-Za-z_\\][^ ]* *\(" "$v")
    if [ "$n" -ge 1 ]; then echo "cell $c: $n instances"; else echo "cell $c: no instance"; rc=1; fi
  done
  for i in 0 1 2 3; do
    grep -Eq "^ *dfpt_tspc_1 +u_tspc$i *\(" "$v" && echo "u_tspc$i dfpt_tspc_1" || { echo "u_tspc$i: not a dfpt_tspc_1 instance"; rc=1; }
    grep -Eq "^ *dfnt_tspc_1 +u_ntspc$i *\(" "$v" && echo "u_ntspc$i dfnt_tspc_1" || { echo "u_ntspc$i: not a dfnt_tspc_1 instance"; rc=1; }
    grep -Eq "^ *sg13g2_dlygate4sd1_1 +u_dly$i *\(" "$v" && echo "u_dly$i sg13g2_dlygate4sd1_1" || { echo "u_dly$i: not a sg13g2_dlygate4sd1_1 instance"; rc=1; }
  done
  return $rc
}

if check "$R/6_final.v" > "$D/real.out"; then echo "ok   real: the routed block holds the cells"; else bad "real: the routed block lacks cells"; fi
cat "$D/real.out"

if [ -s "$R/6_final.v" ]; then
  grep -Ev '^ *dfpt_tspc_1 ' "$R/6_final.v" > "$D/no_tspc.v"
  if check "$D/no_tspc.v" > "$D/no_tspc.out"; then bad "no_tspc: a netlist without dfpt_tspc_1 passes"
  elif grep -q '^cell dfpt_tspc_1: no instance$' "$D/no_tspc.out"; then echo "ok   no_tspc: fails"
  else bad "no_tspc: fails without naming dfpt_tspc_1"; cat "$D/no_tspc.out"; fi
  grep -Ev '^ *dfnt_tspc_1 ' "$R/6_final.v" > "$D/no_ntspc.v"
  if check "$D/no_ntspc.v" > "$D/no_ntspc.out"; then bad "no_ntspc: a netlist without dfnt_tspc_1 passes"
  elif grep -q '^cell dfnt_tspc_1: no instance$' "$D/no_ntspc.out" && grep -q '^u_ntspc0: not a dfnt_tspc_1 instance$' "$D/no_ntspc.out"; then echo "ok   no_ntspc: fails"
  else bad "no_ntspc: fails without naming dfnt_tspc_1"; cat "$D/no_ntspc.out"; fi
  sed -E 's/^( *)sg13g2_dlygate4sd1_1 +u_dly2 *\(/\1sg13g2_buf_1 u_dly2 (/' "$R/6_final.v" > "$D/no_dly2.v"
  if check "$D/no_dly2.v" > "$D/no_dly2.out"; then bad "no_dly2: a netlist with u_dly2 resized passes"
  elif grep -q '^u_dly2: not a sg13g2_dlygate4sd1_1 instance$' "$D/no_dly2.out"; then echo "ok   no_dly2: fails"
  else bad "no_dly2: fails without naming u_dly2"; cat "$D/no_dly2.out"; fi
fi

# neighbours in the rows (printed only)
if [ -s "$R/6_final.odb" ]; then
  cat > "$D/rows.tcl" <<'TCL'
read_db $::env(ODB)
set insts [[ord::get_db_block] getInsts]
foreach i $insts {
  set m [[$i getMaster] getName]
  if {[string match sg13g2_* $m]} continue
  set b [$i getBBox]; set l -; set r -
  foreach j $insts {
    set c [$j getBBox]
    if {$j eq $i || [$c yMin] != [$b yMin]} continue
    if {[$c xMax] == [$b xMin]} { set l [[$j getMaster] getName] }
    if {[$c xMin] == [$b xMax]} { set r [[$j getMaster] getName] }
  }
  puts "row neighbours: [$i getName] ($m, [$i getOrient]) left $l right $r"
}
TCL
  ODB=$R/6_final.odb timeout 120 openroad -no_init -no_splash -exit "$D/rows.tcl" 2>&1 | grep '^row neighbours'
fi

echo "$fails failure(s)"
[ "$fails" -eq 0 ]
