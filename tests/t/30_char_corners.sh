#!/usr/bin/env bash
# The characterisation's corner table (char/corners.txt) against the DITAP specification,
# §2 (corner, kit Liberty, MOS section, VDD, T), and the table point of the Verilog view
# and the benches' values (char/kinds/flop.tcl: the input transition and output load of the
# constraint and datasheet benches, and the phase after a judged edge, half the ref_clk
# period) against §12. A missing specification, a missing row or an unparsed value fails;
# planted copies (a VDD, a MOS section, a missing row, a load, a slew or the phase changed;
# no specification) must fail, each naming what it changed.
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/30_char_corners}
mkdir -p "$TEST_DIR"; cd "$TOP" || exit 1
. "$TOP/tests/cases/char/lib.sh"
# compare CORNERS VERILOG_TCL CHAR_TCL SPEC: prints ok/FAIL lines; exit 0 when all agree
compare() {
  local corners=$1 vtcl=$2 ctcl=$3 spec=$4 nbad=0
  [ -r "$spec" ] || { echo "FAIL no specification $spec"; return 1; }
  [ -r "$corners" ] || { echo "FAIL no corner table $corners"; return 1; }
  local spec_rows char_rows n=0
  spec_rows=$(awk -F'|' '/^## §2/ {s = 1; next} /^## / {s = 0} s && NF > 6 && $2 !~ /corner|---/ { for (i = 2; i <= 6; i++) { x = $i; gsub(/ /, "", x); printf "%s%s", x, (i < 6 ? " " : "\n") } }' "$spec")
  char_rows=$(awk '!/^#/ && NF == 5 { printf "%s %s %s %s %s\n", $1, $2, $3, $4, $5 }' "$corners")
  [ -n "$spec_rows" ] || { echo "FAIL no corner rows read from the specification §2"; return 1; }
  while read -r c k s v t; do
    [ -n "$c" ] || continue; n=$((n + 1))
    row=$(echo "$char_rows" | awk -v c="$c" '$1 == c')
    [ -n "$row" ] || { echo "FAIL corner $c of §2 is not in $corners"; nbad=$((nbad + 1)); continue; }
    set -- $row
    if [ "$2" = "$k" ] && [ "$3" = "$s" ] && awk -v a="$4" -v b="$v" -v x="$5" -v y="$t" 'BEGIN { exit !(a == b && x == y) }'; then
      echo "ok corner $c: $k $s $v V $t C"
    else echo "FAIL corner $c: $corners has '$row', §2 has '$c $k $s $v $t'"; nbad=$((nbad + 1)); fi
  done <<< "$spec_rows"
  [ "$n" -eq "$(echo "$char_rows" | grep -c .)" ] || { echo "FAIL $corners has $(echo "$char_rows" | grep -c .) rows, §2 has $n"; nbad=$((nbad + 1)); }
  get12() { awk -F'|' -v n="$1" '/^## §12/ {s = 1; next} /^## / {s = 0} s { x = $2; gsub(/^ +| +$/, "", x); if (x == n) { y = $3; gsub(/ /, "", y); print y } }' "$spec"; }
  local tr_ ld rp vs vl cs cl ph
  tr_=$(get12 "input transition"); ld=$(get12 "output load"); rp=$(get12 "ref_clk period")
  [[ "$tr_" =~ ^[0-9.]+$ ]] && [[ "$ld" =~ ^[0-9.]+$ ]] && [[ "$rp" =~ ^[0-9.]+$ ]] || { echo "FAIL input transition '$tr_' / output load '$ld' / ref_clk period '$rp' not read from §12"; return 1; }
  rp=$(awk -v p="$rp" 'BEGIN { print p / 2 }')
  vs=$(sed -nE 's/^set NOM_SLEW ([0-9.]+).*/\1/p' "$vtcl"); vl=$(sed -nE 's/^set NOM_LOAD ([0-9.]+).*/\1/p' "$vtcl")
  cs=$(sed -nE 's/^ *variable NOM_SLEW ([0-9.]+).*/\1/p' "$ctcl"); cl=$(sed -nE 's/^ *variable NOM_LOAD ([0-9.]+).*/\1/p' "$ctcl")
  ph=$(sed -nE 's/^ *variable PHASE ([0-9.]+).*/\1/p' "$ctcl")
  for p in "verilog.tcl:NOM_SLEW:$vs:$tr_" "verilog.tcl:NOM_LOAD:$vl:$ld" "flop.tcl:NOM_SLEW:$cs:$tr_" "flop.tcl:NOM_LOAD:$cl:$ld" "flop.tcl:PHASE (half the ref_clk period):$ph:$rp"; do
    IFS=: read -r f nm x y <<< "$p"
    if [ -n "$x" ] && awk -v a="$x" -v b="$y" 'BEGIN { exit !(a == b) }'; then echo "ok $f $nm = $x (§12: $y)"; else echo "FAIL $f $nm = '$x', §12 has '$y'"; nbad=$((nbad + 1)); fi
  done
  [ $nbad -eq 0 ]
}
if out=$(compare char/corners.txt char/verilog.tcl char/kinds/flop.tcl "$SPEC"); then ok "the project's values agree with §2 and §12"; else bad "the project's values differ:"; fi
echo "$out"
# planted copies
P=$TEST_DIR
sed -E 's/^(ss .* mos_ss) 1.08 /\1 1.10 /' char/corners.txt > "$P/vdd.txt"
grep -v '^ff ' char/corners.txt > "$P/norow.txt"
sed -E 's/^(tt .*) mos_tt /\1 mos_ff /' char/corners.txt > "$P/section.txt"
sed -E 's/^set NOM_LOAD 0.010/set NOM_LOAD 0.020/' char/verilog.tcl > "$P/verilog.tcl"
sed -E 's/^( *variable NOM_LOAD) 0.010/\1 0.005/' char/kinds/flop.tcl > "$P/load_flop.tcl"
sed -E 's/^( *variable NOM_SLEW) 0.100/\1 0.120/' char/kinds/flop.tcl > "$P/slew_flop.tcl"
sed -E 's/^( *variable PHASE) 5.0/\1 4.0/' char/kinds/flop.tcl > "$P/phase_flop.tcl"
for f in load_flop slew_flop phase_flop; do cmp -s "$P/$f.tcl" char/kinds/flop.tcl && bad "planted $f: nothing changed"; done
F=char/kinds/flop.tcl
# name, inputs, the figure its FAIL line must name
for c in "vdd|$P/vdd.txt char/verilog.tcl $F $SPEC|corner ss" "norow|$P/norow.txt char/verilog.tcl $F $SPEC|corner ff" \
         "section|$P/section.txt char/verilog.tcl $F $SPEC|corner tt" "vload|char/corners.txt $P/verilog.tcl $F $SPEC|verilog.tcl NOM_LOAD" \
         "cload|char/corners.txt char/verilog.tcl $P/load_flop.tcl $SPEC|flop.tcl NOM_LOAD" "cslew|char/corners.txt char/verilog.tcl $P/slew_flop.tcl $SPEC|flop.tcl NOM_SLEW" \
         "phase|char/corners.txt char/verilog.tcl $P/phase_flop.tcl $SPEC|flop.tcl PHASE" "nospec|char/corners.txt char/verilog.tcl $F $P/none.md|no specification"; do
  IFS='|' read -r name args why <<< "$c"
  set -- $args
  if compare "$1" "$2" "$3" "$4" > "$P/$name.out" 2>&1; then bad "planted $name passed"
  elif grep FAIL "$P/$name.out" | grep -qF -- "$why"; then ok "planted $name fails: $(grep FAIL "$P/$name.out" | grep -F -- "$why" | head -n 1)"
  else bad "planted $name fails, but not naming '$why': $(grep FAIL "$P/$name.out" | head -n 1)"; fi
done
finish 30_char_corners
