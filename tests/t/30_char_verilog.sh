#!/usr/bin/env bash
# The Verilog view (views/verilog/ditap.v, and the regenerated build/verilog/ditap.v), for
# every characterised cell (cells/<cell>/char.tcl): Icarus Verilog (-g2012, with specify
# delays) compiles it with a test bench (tests/cases/char/tb_flop.v) and the model behaves
# as the cell: Q_N is the complement of D captured at the clock edge of the cell's
# characterisation data (rise or fall), nothing changes on the other edge or on D alone,
# and the CLK->Q_N delays are the values of the specify path line on that edge (posedge
# or negedge CLK). The module's ports are the CDL .SUBCKT ports without the supplies, in
# order. For each cell a planted view with Q_N not inverted, and one that captures on the
# other edge, fail.
# reads: build/verilog/ditap.v
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/30_char_verilog}
mkdir -p "$TEST_DIR"; cd "$TOP" || exit 1
. "$TOP/tests/cases/char/lib.sh"
command -v iverilog > /dev/null || { bad "iverilog not found"; finish 30_char_verilog; }
CELLS=$(char_cells) || { bad "no characterised cell"; finish 30_char_verilog; }

# run VIEW CELL LABEL: simulate the bench on CELL of VIEW; prints the check lines
run() {
  local v=$1 c=$2 label=$3 rf act e
  e=$(cell_edge "$c") || { echo "no edge of $c"; return 1; }
  act=$([ "$e" = rise ] && echo 1 || echo 0)
  local ve=$([ "$e" = rise ] && echo posedge || echo negedge)
  # the path line of module CELL
  rf=$(awk -v m="$c" -v ve="$ve" '
    /^[ \t]*module / { x = $2; sub(/[ (;].*/, "", x); inm = (x == m) }
    inm && index($0, "(" ve " CLK => (Q_N : D)) = (") { s = $0; sub(/.*= \(/, "", s); sub(/\);.*/, "", s); gsub(/,/, " ", s); print s; exit }' "$v")
  set -- $rf
  [ -n "${1:-}" ] && [ -n "${2:-}" ] || { echo "no specify path line ($ve CLK) in module $c"; return 1; }
  local r=$1 f=$2
  iverilog -g2012 -gspecify -DCELL=$c -DACT=$act -o "$TEST_DIR/$label.vvp" "$v" tests/cases/char/tb_flop.v > "$TEST_DIR/$label.iv" 2>&1 || { echo "iverilog failed: $(grep -v 'Timing checks' "$TEST_DIR/$label.iv" | head -n 2)"; return 1; }
  vvp -n "$TEST_DIR/$label.vvp" +rise=$r +fall=$f > "$TEST_DIR/$label.log" 2>&1 || { echo "vvp failed"; return 1; }
  grep -q '^TB PASS' "$TEST_DIR/$label.log" || { grep '^TB' "$TEST_DIR/$label.log" | head -n 5; return 1; }
  grep '^TB PASS' "$TEST_DIR/$label.log"
}
for c in $CELLS; do
  # ports
  cdl=$(awk -v c="$c" 'toupper($1) == ".SUBCKT" && $2 == c { for (i = 3; i <= NF; i++) if ($i != "VDD" && $i != "VSS") printf "%s ", $i }' "cells/$c/$c.cdl")
  [ -n "$cdl" ] || bad "$c: no .SUBCKT $c in cells/$c/$c.cdl"
  for v in "cells/$c/$c.v" views/verilog/ditap.v build/verilog/ditap.v; do
    [ -f "$v" ] || { bad "missing $v"; continue; }
    m=$(sed -nE "s/^\s*module $c \(([^)]*)\);.*/\1/p" "$v" | tr -d ' ' | tr ',' ' ')
    [ -n "$m" ] && [ "$m " = "$cdl" ] && ok "$v: $c ports $m" || bad "$v: module $c ports '$m', CDL '$cdl'"
  done
  for v in views/verilog/ditap.v build/verilog/ditap.v; do
    [ -f "$v" ] || continue
    lbl=$(echo "${v}_$c" | tr '/' '_')
    if out=$(run "$v" "$c" "$lbl"); then ok "$v $c: $out"; else bad "$v $c: $out"; fi
  done
  # planted, in the module of the cell: Q_N not inverted; capture on the other edge (the
  # edge entries of its state table exchanged: (01) <-> (10), (0x) <-> (1x), (x1) <-> (x0))
  awk -v m="$c" '
    /^[ \t]*module / { x = $2; sub(/[ (;].*/, "", x); inm = (x == m) }
    inm && /not \(Q_N, int_fwire_IQ\);/ { sub(/not \(Q_N, int_fwire_IQ\);/, "buf (Q_N, int_fwire_IQ);") }
    /^[ \t]*endmodule/ { inm = 0 }
    { print }' views/verilog/ditap.v > "$TEST_DIR/noninv_$c.v"
  # the primitive of the module (the name of its u_ff instance)
  prim=$(awk -v m="$c" '/^[ \t]*module / { x = $2; sub(/[ (;].*/, "", x); inm = (x == m) } inm && / u_ff / { print $1; exit }' views/verilog/ditap.v)
  [ -n "$prim" ] || bad "$c: no u_ff instance in views/verilog/ditap.v"
  awk -v p="$prim" '
    /^primitive / { x = $2; sub(/[ (;].*/, "", x); inp = (x == p) }
    inp && /^\t\t\?/ { n = split("(01) (10) (0x) (1x) (x1) (x0)", A, " "); for (i = 1; i <= n; i += 2) { if (index($0, A[i])) { sub(/\([01x][01x]\)/, A[i + 1]); break } else if (index($0, A[i + 1])) { sub(/\([01x][01x]\)/, A[i]); break } } }
    /^endprimitive/ { inp = 0 }
    { print }' views/verilog/ditap.v > "$TEST_DIR/otheredge_$c.v"
  for p in noninv otheredge; do
    cmp -s "$TEST_DIR/${p}_$c.v" views/verilog/ditap.v && { bad "${p}_$c: the planted copy equals the view"; continue; }
    if out=$(run "$TEST_DIR/${p}_$c.v" "$c" "${p}_$c"); then bad "${p}_$c: the planted model passed: $out"; else ok "${p}_$c: fails: $(echo "$out" | head -n 1)"; fi
  done
done
finish 30_char_verilog
