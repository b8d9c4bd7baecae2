#!/usr/bin/env bash
# Check C9 (the DITAP specification, §10): the specify delays of the Verilog view are the
# typical Liberty file's, to the printed precision (char/check/vcheck.sh; table point from
# §12). Committed views (views/verilog/ditap.v against views/lib) and regenerated ones
# (build/verilog/ditap.v against build/lib) must pass; a missing Verilog file and a
# missing specification fail. For every characterised cell (cells/<cell>/char.tcl), on
# the specify lines of its clock edge (posedge CLK for a cell that captures at the rising
# edge and the Liberty's rising_edge, setup_rising, hold_rising; negedge CLK and
# falling_edge, setup_falling, hold_falling for the falling edge), planted copies must
# fail: one delay 1 ps high and 1 ps low (rise, fall, a setup, a hold), the rise delay
# written with four decimals, the cell's specify block removed, one of its $setuphold
# lines removed, its path line removed, its path line on the other clock edge, a Liberty
# table changed under an unchanged view, a garbled Liberty number. Each planted failure
# must name its figure (and cell) on a failure line of the check (expect_fail,
# tests/cases/char/lib.sh).
# The limit is the printed precision (three decimals, as vcheck.sh states it): the whole
# cell_rise table shifted so that its value at the §12 point (bilinear, computed here)
# lies 0.4 ps above, and 0.4 ps below, the printed rise delay still passes; 0.6 ps above
# and below (the printed value then rounds to a delay 1 ps away) fails.
# reads: build/verilog/ditap.v build/lib/ditap_typ_1p20V_25C.lib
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

expect_fail no_verilog 'C9 FAIL none\.v: no Verilog file' "$VC" "$TEST_DIR/none.v" "$L" "$SPEC"
expect_fail no_spec 'C9 FAIL ditap\.v: no specification' "$VC" "$V" "$L" "$TEST_DIR/none.md"
CELLS=$(char_cells) || { bad "no characterised cell"; finish 30_char_c9; }
SL=$(awk -F'|' '/^## §12/ {s = 1; next} /^## / {s = 0} s && $2 ~ /^ *input transition *$/ {gsub(/ /, "", $3); print $3}' "$SPEC")
LD=$(awk -F'|' '/^## §12/ {s = 1; next} /^## / {s = 0} s && $2 ~ /^ *output load *$/ {gsub(/ /, "", $3); print $3}' "$SPEC")
one_ps() { awk -v x="$1" 'BEGIN { printf "%.3f", x + 0.001 }'; }
ps() { awk -v x="$1" -v d="$2" 'BEGIN { printf "%.3f", x + d / 1000 }'; }
q() { re_quote "$1"; }
# lines of module $c of the view
modlines() { awk -v m="$c" '/^[ \t]*module / { x = $2; sub(/[ (;].*/, "", x); inm = (x == m) } inm { print } /^[ \t]*endmodule/ { inm = 0 }' "$V"; }
BASE=$TEST_DIR

# the planted cases of cell $c (edge words from edge_words), in TEST_DIR/<cell>/
cell_cases() {
  # numbers of the path line and of the two $setuphold lines on the cell's edge; each of
  # these lines is unique in the view (the other cells' lines differ in edge or numbers)
  P="($VE CLK => (Q_N : D)) = ("
  path=$(modlines | grep -F "$P")
  [ "$(printf '%s\n' "$path" | grep -c .)" = 1 ] || { bad "$c: not one path line ($VE CLK) in module $c of $V"; return; }
  [ "$(grep -cxF "$path" "$V")" = 1 ] || { bad "$c: its path line is not unique in $V"; return; }
  r=$(echo "$path" | sed -E 's/.*= \(([-0-9.]+), ([-0-9.]+)\);.*/\1/'); f=$(echo "$path" | sed -E 's/.*= \(([-0-9.]+), ([-0-9.]+)\);.*/\2/')
  sup=$(modlines | grep -F "\$setuphold ($VE CLK, posedge D,")
  sdn=$(modlines | grep -F "\$setuphold ($VE CLK, negedge D,")
  [ "$(printf '%s\n' "$sup" | grep -c .)" = 1 ] && [ "$(printf '%s\n' "$sdn" | grep -c .)" = 1 ] || { bad "$c: not one \$setuphold line each ($VE CLK, posedge and negedge D) in module $c"; return; }
  [ "$(grep -cxF "$sup" "$V")" = 1 ] && [ "$(grep -cxF "$sdn" "$V")" = 1 ] || { bad "$c: its \$setuphold lines are not unique in $V"; return; }
  read -r s1 h1 < <(echo "$sup" | sed -E 's/.*posedge D, ([-0-9.]+), ([-0-9.]+),.*/\1 \2/')
  read -r s2 h2 < <(echo "$sdn" | sed -E 's/.*negedge D, ([-0-9.]+), ([-0-9.]+),.*/\1 \2/')
  # repl NAME OLDLINE NEWLINE: the view with that one line replaced
  repl() { awk -v o="$2" -v n="$3" '$0 == o { $0 = n; k++ } { print } END { exit k != 1 }' "$V" > "$TEST_DIR/$1.v" || bad "$1: line not replaced"; }
  pre=${path%%= (*}
  repl rise "$path" "${pre}= ($(one_ps "$r"), $f);"
  repl fall "$path" "${pre}= ($r, $(one_ps "$f"));"
  repl rise_low "$path" "${pre}= ($(ps "$r" -1), $f);"
  repl fall_low "$path" "${pre}= ($r, $(ps "$f" -1));"
  repl rise_4_decimals "$path" "${pre}= (${r}0, $f);"
  repl path_edge "$path" "${pre/$VE CLK/$XVE CLK}= ($r, $f);"
  repl setup_rise "$sup" "${sup/posedge D, $s1, /posedge D, $(one_ps "$s1"), }"
  repl setup_rise_low "$sup" "${sup/posedge D, $s1, /posedge D, $(ps "$s1" -1), }"
  repl hold_fall "$sdn" "${sdn/negedge D, $s2, $h2, /negedge D, $s2, $(one_ps "$h2"), }"
  repl hold_fall_low "$sdn" "${sdn/negedge D, $s2, $h2, /negedge D, $s2, $(ps "$h2" -1), }"
  awk -v m="$c" '/^[ \t]*module / { x = $2; sub(/[ (;].*/, "", x); inm = (x == m) } inm && /^[ \t]*specify[ \t]*$/ { sk = 1 } !sk { print } sk && /^[ \t]*endspecify[ \t]*$/ { sk = 0 }' "$V" > "$TEST_DIR/nospecify.v"
  grep -vxF "$sdn" "$V" > "$TEST_DIR/no_setuphold.v"
  grep -vxF "$path" "$V" > "$TEST_DIR/no_path.v"
  # the failure line that names each planted figure (cell, Verilog value, then the Liberty's)
  declare -A why=(
    [rise]="$c $VE CLK->Q_N rise: Verilog $(q "$(one_ps "$r")"), Liberty $(q "$r")\$"
    [rise_low]="$c $VE CLK->Q_N rise: Verilog $(q "$(ps "$r" -1)"), Liberty $(q "$r")\$"
    [rise_4_decimals]="$c $VE CLK->Q_N rise: Verilog $(q "${r}0"), Liberty $(q "$r")\$"
    [fall]="$c $VE CLK->Q_N fall: Verilog $(q "$(one_ps "$f")"), Liberty $(q "$f")\$"
    [fall_low]="$c $VE CLK->Q_N fall: Verilog $(q "$(ps "$f" -1)"), Liberty $(q "$f")\$"
    [setup_rise]="$c setup posedge D: Verilog $(q "$(one_ps "$s1")"), Liberty $(q "$s1")\$"
    [setup_rise_low]="$c setup posedge D: Verilog $(q "$(ps "$s1" -1)"), Liberty $(q "$s1")\$"
    [hold_fall]="$c hold negedge D: Verilog $(q "$(one_ps "$h2")"), Liberty $(q "$h2")\$"
    [hold_fall_low]="$c hold negedge D: Verilog $(q "$(ps "$h2" -1)"), Liberty $(q "$h2")\$"
    [nospecify]="$c: 0 specify path lines for $VE CLK->Q_N"
    [no_setuphold]="$c: 0 \\\$setuphold lines for $VE CLK, negedge D"
    [no_path]="$c: 0 specify path lines for $VE CLK->Q_N"
    [path_edge]="0 timing groups $XARC CLK->Q_N in $c"
  )
  for k in rise rise_low rise_4_decimals fall fall_low setup_rise setup_rise_low hold_fall hold_fall_low nospecify no_setuphold no_path path_edge; do
    cmp -s "$TEST_DIR/$k.v" "$V" && bad "$c $k: the planted copy equals the view"
    expect_fail "$k" "${why[$k]}" "$VC" "$TEST_DIR/$k.v" "$L" "$SPEC"
  done
  # table keys, whatever the template: cell_rise [2][2] of the CLK->Q_N arc, the setup
  # rise_constraint [2][2] of D
  KR=$(tabkey "$L" $c Q_N $ARC cell_rise 2 2) || { bad "no cell_rise [2][2] of the $ARC arc of Q_N of $c in $L"; return; }
  KS=$(tabkey "$L" $c D setup_$CE rise_constraint 2 2) || { bad "no setup_$CE rise_constraint [2][2] of D of $c in $L"; return; }
  # Liberty changed under the view: cell_rise [2][2] 5 % higher
  plant "$L" "$TEST_DIR/lib_changed.lib" "$KR" mul 1.05 && \
    expect_fail lib_changed "$c $VE CLK->Q_N rise: Verilog $(q "$r"), Liberty [-0-9.]+\$" "$VC" "$V" "$TEST_DIR/lib_changed.lib" "$SPEC"
  plant "$L" "$TEST_DIR/lib_garbled.lib" "$KS" set "0.1.2" && \
    expect_fail lib_garbled "not a number in the Liberty file: .*$(q "$KS") = 0\.1\.2" "$VC" "$V" "$TEST_DIR/lib_garbled.lib" "$SPEC"

  # The limit: the printed precision. The cell_rise value at the §12 point (input
  # transition, output load), bilinear in the table (computed here, not by vcheck.sh), and
  # the whole table shifted so that it lies 0.4 ps (inside) or 0.6 ps (past) from the
  # printed delay.
  TB=${KR%/values*}
  e=$(awk -f "$FLAT" "$L" | awk -F'\t' -v t="/$TB/" -v x="$SL" -v y="$LD" '
    { k = $2; p = index(k, t); if (!p) next; k = substr(k, p + length(t)) }
    k ~ /^index_1\[/ { split(k, a, /[][]/); X[a[2] + 0] = $3; if (a[2] + 0 > nx) nx = a[2] + 0 }
    k ~ /^index_2\[/ { split(k, a, /[][]/); Y[a[2] + 0] = $3; if (a[2] + 0 > ny) ny = a[2] + 0 }
    k ~ /^values\[/ { split(k, a, /[][]/); Z[a[2] + 0, a[4] + 0] = $3 }
    END {
      for (i = 1; i < nx; i++) if (X[i] <= x && x <= X[i + 1]) break
      for (j = 1; j < ny; j++) if (Y[j] <= y && y <= Y[j + 1]) break
      if (i >= nx || j >= ny) { print "outside the table" > "/dev/stderr"; exit 1 }
      u = (x - X[i]) / (X[i + 1] - X[i]); w = (y - Y[j]) / (Y[j + 1] - Y[j])
      printf "%.9f\n", (1 - u) * (1 - w) * Z[i, j] + (1 - u) * w * Z[i, j + 1] + u * (1 - w) * Z[i + 1, j] + u * w * Z[i + 1, j + 1]
    }') || { bad "$c: cell_rise at ($SL ns, $LD pF) not computed from $TB"; return; }
  [[ "$e" =~ ^[0-9.]+$ ]] || { bad "$c: cell_rise at ($SL ns, $LD pF): '$e'"; return; }
  awk -v e="$e" -v r="$r" 'BEGIN { d = e - r; exit !(d < 0.0005 && d > -0.0005) }' || bad "$c: the printed rise delay $r is not the table's $e to three decimals"
  # NAME, ps from the printed delay, the case, the printed delay it rounds to (ps from it)
  for x in "prec_in_up 0.4 pass 0" "prec_in_dn -0.4 pass 0" "prec_past_up 0.6 fail 1" "prec_past_dn -0.6 fail -1"; do
    set -- $x
    d=$(awk -v e="$e" -v r="$r" -v p="$2" 'BEGIN { printf "%.9f", r + p / 1000 - e }')
    tabshift "$L" "$TEST_DIR/$1.lib" "$TB" "$d" || { bad "$c $1: cannot shift $TB"; continue; }
    if [ "$3" = pass ]; then expect pass "$1" "$VC" "$V" "$TEST_DIR/$1.lib" "$SPEC"
    else expect_fail "$1" "$c $VE CLK->Q_N rise: Verilog $(q "$r"), Liberty $(q "$(ps "$r" "$4")")\$" "$VC" "$V" "$TEST_DIR/$1.lib" "$SPEC"; fi
  done
}
for c in $CELLS; do
  TEST_DIR=$BASE/$c; mkdir -p "$TEST_DIR"
  edge_words "$c" || { bad "$c: no clock edge in cells/$c/char.tcl"; continue; }
  echo "== $c (captures at the $CE CLK edge: $VE, $ARC)"
  cell_cases
done
TEST_DIR=$BASE
finish 30_char_c9
