#!/usr/bin/env bash
# The Verilog view (views/verilog/ditap.v, and the regenerated build/verilog/ditap.v):
# Icarus Verilog (-g2012, with specify delays) compiles it with a test bench and the model
# behaves as the cell: Q_N is the complement of D captured at the rising CLK edge, nothing
# changes on the falling edge or on D alone, and the CLK->Q_N delays are the specify
# values. The module's ports are the CDL .SUBCKT ports without the supplies, in order.
# A planted view with Q_N not inverted, and one that captures on the falling edge, fail.
# reads: build/verilog/ditap.v
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/30_char_verilog}
mkdir -p "$TEST_DIR"; cd "$TOP" || exit 1
. "$TOP/tests/cases/char/lib.sh"
command -v iverilog > /dev/null || { bad "iverilog not found"; finish 30_char_verilog; }

# ports
cdl=$(awk 'toupper($1) == ".SUBCKT" && $2 == "dfpt_tspc_1" { for (i = 3; i <= NF; i++) if ($i != "VDD" && $i != "VSS") printf "%s ", $i }' cells/dfpt_tspc_1/dfpt_tspc_1.cdl)
for v in cells/dfpt_tspc_1/dfpt_tspc_1.v views/verilog/ditap.v build/verilog/ditap.v; do
  [ -f "$v" ] || { bad "missing $v"; continue; }
  m=$(sed -nE 's/^\s*module dfpt_tspc_1 \(([^)]*)\);.*/\1/p' "$v" | tr -d ' ' | tr ',' ' ')
  [ "$m " = "$cdl" ] && ok "$v: ports $m" || bad "$v: module ports '$m', CDL '$cdl'"
done

# run VIEW LABEL: simulate the bench; prints the check lines
run() {
  local v=$1 label=$2 rf
  rf=$(sed -nE 's/^\s*\(posedge CLK => \(Q_N : D\)\) = \(([-0-9.]+), ([-0-9.]+)\);.*/\1 \2/p' "$v" | head -n 1)
  set -- $rf
  [ -n "${1:-}" ] || { echo "no specify path line"; return 1; }
  local r=$1 f=$2
  iverilog -g2012 -gspecify -o "$TEST_DIR/$label.vvp" "$v" tests/cases/char/tb_dfpt.v > "$TEST_DIR/$label.iv" 2>&1 || { echo "iverilog failed: $(grep -v 'Timing checks' "$TEST_DIR/$label.iv" | head -n 2)"; return 1; }
  vvp -n "$TEST_DIR/$label.vvp" +rise=$r +fall=$f > "$TEST_DIR/$label.log" 2>&1 || { echo "vvp failed"; return 1; }
  grep -q '^TB PASS' "$TEST_DIR/$label.log" || { grep '^TB' "$TEST_DIR/$label.log" | head -n 5; return 1; }
  grep '^TB PASS' "$TEST_DIR/$label.log"
}
for v in views/verilog/ditap.v build/verilog/ditap.v; do
  [ -f "$v" ] || continue
  lbl=$(echo "$v" | tr '/' '_')
  if out=$(run "$v" "$lbl"); then ok "$v: $out"; else bad "$v: $out"; fi
done
# planted: Q_N not inverted; capture on the falling edge
sed 's/not (Q_N, int_fwire_IQ);/buf (Q_N, int_fwire_IQ);/' views/verilog/ditap.v > "$TEST_DIR/noninv.v"
sed -E 's/^(\s*\?\s+)\(01\)(\s+[01]\s+:\s+\?\s+:\s+[01];)/\1(10)\2/; s/^(\s*\?\s+)\(10\)(\s+\?\s+:\s+\?\s+:\s+-;)/\1(01)\2/' views/verilog/ditap.v > "$TEST_DIR/negedge.v"
for p in noninv negedge; do
  cmp -s "$TEST_DIR/$p.v" views/verilog/ditap.v && { bad "$p: the planted copy equals the view"; continue; }
  if out=$(run "$TEST_DIR/$p.v" "$p"); then bad "$p: the planted model passed: $out"; else ok "$p: fails: $(echo "$out" | head -n 1)"; fi
done
finish 30_char_verilog
