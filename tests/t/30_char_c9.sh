#!/usr/bin/env bash
# Check C9 (the DITAP specification, §10): the specify delays of the Verilog view are the
# typical Liberty file's, to the printed precision (char/check/vcheck.sh; table point from
# §12). Committed views (views/verilog/ditap.v against views/lib) and regenerated ones
# (build/verilog/ditap.v against build/lib) must pass. Planted copies must fail: one delay
# 1 ps off (rise, fall, a setup, a hold), the specify block removed, one $setuphold line
# removed, the path line removed, a Liberty table changed under an unchanged view, a
# garbled Liberty number, a missing Verilog file, a missing specification.
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/30_char_c9}
mkdir -p "$TEST_DIR"; cd "$TOP" || exit 1
. "$TOP/tests/cases/char/lib.sh"
VC="$TOP/char/check/vcheck.sh"
TT=ditap_typ_1p20V_25C.lib
V=views/verilog/ditap.v; L=views/lib/$TT
for f in "$V" "$L" build/verilog/ditap.v "build/lib/$TT" "$SPEC"; do [ -f "$f" ] || bad "missing $f"; done
[ "$fails" -eq 0 ] || finish 30_char_c9

expect pass committed "$VC" "$V" "$L" "$SPEC"
expect pass regenerated "$VC" build/verilog/ditap.v "build/lib/$TT" "$SPEC"

# numbers of the path line and of the two $setuphold lines
path=$(grep -E '^\s*\(posedge CLK => \(Q_N : D\)\) = \(' "$V")
[ -n "$path" ] || bad "no path line in $V"
r=$(echo "$path" | sed -E 's/.*= \(([-0-9.]+), ([-0-9.]+)\);.*/\1/'); f=$(echo "$path" | sed -E 's/.*= \(([-0-9.]+), ([-0-9.]+)\);.*/\2/')
one_ps() { awk -v x="$1" 'BEGIN { printf "%.3f", x + 0.001 }'; }
sed -E "s/(\(posedge CLK => \(Q_N : D\)\) = \()$r, /\1$(one_ps "$r"), /" "$V" > "$TEST_DIR/rise.v"
sed -E "s/(\(posedge CLK => \(Q_N : D\)\) = \($r, )$f\)/\1$(one_ps "$f"))/" "$V" > "$TEST_DIR/fall.v"
sup=$(grep -E '\$setuphold \(posedge CLK, posedge D,' "$V" | sed -E 's/.*posedge D, ([-0-9.]+), ([-0-9.]+),.*/\1 \2/')
sdn=$(grep -E '\$setuphold \(posedge CLK, negedge D,' "$V" | sed -E 's/.*negedge D, ([-0-9.]+), ([-0-9.]+),.*/\1 \2/')
set -- $sup; s1=$1; h1=$2; set -- $sdn; s2=$1; h2=$2
sed -E "s/(posedge D, )$s1, /\1$(one_ps "$s1"), /" "$V" > "$TEST_DIR/setup_rise.v"
sed -E "s/(negedge D, $s2, )$h2, /\1$(one_ps "$h2"), /" "$V" > "$TEST_DIR/hold_fall.v"
sed '/^\s*specify$/,/^\s*endspecify$/d' "$V" > "$TEST_DIR/nospecify.v"
grep -v 'negedge D,' "$V" > "$TEST_DIR/no_setuphold.v"
grep -v '(posedge CLK => (Q_N : D))' "$V" > "$TEST_DIR/no_path.v"
for c in rise fall setup_rise hold_fall nospecify no_setuphold no_path; do
  cmp -s "$TEST_DIR/$c.v" "$V" && bad "$c: the planted copy equals the view"
  expect fail "$c" "$VC" "$TEST_DIR/$c.v" "$L" "$SPEC"
done
# Liberty changed under the view: cell_rise [2][2] 5 % higher
plant "$L" "$TEST_DIR/lib_changed.lib" 'pin(Q_N)/timing#1/cell_rise(ditap_delay_3x3)/values[2][2]' mul 1.05 && \
  expect fail lib_changed "$VC" "$V" "$TEST_DIR/lib_changed.lib" "$SPEC"
plant "$L" "$TEST_DIR/lib_garbled.lib" 'pin(D)/timing#2/rise_constraint(ditap_constraint_3x3)/values[2][2]' set "0.1.2" && \
  expect fail lib_garbled "$VC" "$V" "$TEST_DIR/lib_garbled.lib" "$SPEC"
expect fail no_verilog "$VC" "$TEST_DIR/none.v" "$L" "$SPEC"
expect fail no_spec "$VC" "$V" "$L" "$TEST_DIR/none.md"
finish 30_char_c9
