#!/usr/bin/env bash
# Check C9 (the DITAP specification, §10): the specify delays of the Verilog view are the
# typical Liberty file's, to the printed precision (char/check/vcheck.sh; table point from
# §12). Committed views (views/verilog/ditap.v against views/lib) and regenerated ones
# (build/verilog/ditap.v against build/lib) must pass. Planted copies must fail: one delay
# 1 ps high and 1 ps low (rise, fall, a setup, a hold), the rise delay written with four
# decimals, the specify block removed, one $setuphold line removed, the path line removed,
# a Liberty table changed under an unchanged view, a garbled Liberty number, a missing
# Verilog file, a missing specification. Each planted failure must name its figure on a
# failure line of the check (expect_fail, tests/cases/char/lib.sh).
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

# numbers of the path line and of the two $setuphold lines
path=$(grep -E '^\s*\(posedge CLK => \(Q_N : D\)\) = \(' "$V")
[ -n "$path" ] || bad "no path line in $V"
r=$(echo "$path" | sed -E 's/.*= \(([-0-9.]+), ([-0-9.]+)\);.*/\1/'); f=$(echo "$path" | sed -E 's/.*= \(([-0-9.]+), ([-0-9.]+)\);.*/\2/')
one_ps() { awk -v x="$1" 'BEGIN { printf "%.3f", x + 0.001 }'; }
ps() { awk -v x="$1" -v d="$2" 'BEGIN { printf "%.3f", x + d / 1000 }'; }
sed -E "s/(\(posedge CLK => \(Q_N : D\)\) = \()$r, /\1$(one_ps "$r"), /" "$V" > "$TEST_DIR/rise.v"
sed -E "s/(\(posedge CLK => \(Q_N : D\)\) = \($r, )$f\)/\1$(one_ps "$f"))/" "$V" > "$TEST_DIR/fall.v"
sed -E "s/(\(posedge CLK => \(Q_N : D\)\) = \()$r, /\1$(ps "$r" -1), /" "$V" > "$TEST_DIR/rise_low.v"
sed -E "s/(\(posedge CLK => \(Q_N : D\)\) = \($r, )$f\)/\1$(ps "$f" -1))/" "$V" > "$TEST_DIR/fall_low.v"
sed -E "s/(\(posedge CLK => \(Q_N : D\)\) = \()$r, /\1${r}0, /" "$V" > "$TEST_DIR/rise_4_decimals.v"
sup=$(grep -E '\$setuphold \(posedge CLK, posedge D,' "$V" | sed -E 's/.*posedge D, ([-0-9.]+), ([-0-9.]+),.*/\1 \2/')
sdn=$(grep -E '\$setuphold \(posedge CLK, negedge D,' "$V" | sed -E 's/.*negedge D, ([-0-9.]+), ([-0-9.]+),.*/\1 \2/')
set -- $sup; s1=$1; h1=$2; set -- $sdn; s2=$1; h2=$2
sed -E "s/(posedge D, )$s1, /\1$(one_ps "$s1"), /" "$V" > "$TEST_DIR/setup_rise.v"
sed -E "s/(negedge D, $s2, )$h2, /\1$(one_ps "$h2"), /" "$V" > "$TEST_DIR/hold_fall.v"
sed -E "s/(posedge D, )$s1, /\1$(ps "$s1" -1), /" "$V" > "$TEST_DIR/setup_rise_low.v"
sed -E "s/(negedge D, $s2, )$h2, /\1$(ps "$h2" -1), /" "$V" > "$TEST_DIR/hold_fall_low.v"
sed '/^\s*specify$/,/^\s*endspecify$/d' "$V" > "$TEST_DIR/nospecify.v"
grep -v 'negedge D,' "$V" > "$TEST_DIR/no_setuphold.v"
grep -v '(posedge CLK => (Q_N : D))' "$V" > "$TEST_DIR/no_path.v"
# the failure line that names each planted figure (Verilog value, then the Liberty's)
q() { re_quote "$1"; }
declare -A why=(
  [rise]="CLK->Q_N rise: Verilog $(q "$(one_ps "$r")"), Liberty $(q "$r")\$"
  [rise_low]="CLK->Q_N rise: Verilog $(q "$(ps "$r" -1)"), Liberty $(q "$r")\$"
  [rise_4_decimals]="CLK->Q_N rise: Verilog $(q "${r}0"), Liberty $(q "$r")\$"
  [fall]="CLK->Q_N fall: Verilog $(q "$(one_ps "$f")"), Liberty $(q "$f")\$"
  [fall_low]="CLK->Q_N fall: Verilog $(q "$(ps "$f" -1)"), Liberty $(q "$f")\$"
  [setup_rise]="setup posedge D: Verilog $(q "$(one_ps "$s1")"), Liberty $(q "$s1")\$"
  [setup_rise_low]="setup posedge D: Verilog $(q "$(ps "$s1" -1)"), Liberty $(q "$s1")\$"
  [hold_fall]="hold negedge D: Verilog $(q "$(one_ps "$h2")"), Liberty $(q "$h2")\$"
  [hold_fall_low]="hold negedge D: Verilog $(q "$(ps "$h2" -1)"), Liberty $(q "$h2")\$"
  [nospecify]='0 specify path lines for CLK->Q_N'
  [no_setuphold]='0 \$setuphold lines for negedge D'
  [no_path]='0 specify path lines for CLK->Q_N'
)
for c in rise rise_low rise_4_decimals fall fall_low setup_rise setup_rise_low hold_fall hold_fall_low nospecify no_setuphold no_path; do
  cmp -s "$TEST_DIR/$c.v" "$V" && bad "$c: the planted copy equals the view"
  expect_fail "$c" "${why[$c]}" "$VC" "$TEST_DIR/$c.v" "$L" "$SPEC"
done
# table keys, whatever the template: cell_rise [2][2] of the CLK->Q_N arc, the setup
# rise_constraint [2][2] of D
KR=$(tabkey "$L" dfpt_tspc_1 Q_N rising_edge cell_rise 2 2) || bad "no cell_rise [2][2] of the rising_edge arc of Q_N in $L"
KS=$(tabkey "$L" dfpt_tspc_1 D setup_rising rise_constraint 2 2) || bad "no setup rise_constraint [2][2] of D in $L"
[ "$fails" -eq 0 ] || finish 30_char_c9
# Liberty changed under the view: cell_rise [2][2] 5 % higher
plant "$L" "$TEST_DIR/lib_changed.lib" "$KR" mul 1.05 && \
  expect_fail lib_changed "CLK->Q_N rise: Verilog $(q "$r"), Liberty [-0-9.]+\$" "$VC" "$V" "$TEST_DIR/lib_changed.lib" "$SPEC"
plant "$L" "$TEST_DIR/lib_garbled.lib" "$KS" set "0.1.2" && \
  expect_fail lib_garbled "not a number in the Liberty file: .*$(q "$KS") = 0\.1\.2" "$VC" "$V" "$TEST_DIR/lib_garbled.lib" "$SPEC"
expect_fail no_verilog 'C9 FAIL none\.v: no Verilog file' "$VC" "$TEST_DIR/none.v" "$L" "$SPEC"
expect_fail no_spec 'C9 FAIL ditap\.v: no specification' "$VC" "$V" "$L" "$TEST_DIR/none.md"

# The limit: the printed precision. The cell_rise value at the §12 point (input transition,
# output load), bilinear in the table (computed here, not by vcheck.sh), and the whole
# table shifted so that it lies 0.4 ps (inside) or 0.6 ps (past) from the printed delay.
SL=$(awk -F'|' '/^## §12/ {s = 1; next} /^## / {s = 0} s && $2 ~ /^ *input transition *$/ {gsub(/ /, "", $3); print $3}' "$SPEC")
LD=$(awk -F'|' '/^## §12/ {s = 1; next} /^## / {s = 0} s && $2 ~ /^ *output load *$/ {gsub(/ /, "", $3); print $3}' "$SPEC")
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
  }') || bad "cell_rise at ($SL ns, $LD pF) not computed from $TB"
[[ "$e" =~ ^[0-9.]+$ ]] || bad "cell_rise at ($SL ns, $LD pF): '$e'"
[ "$fails" -eq 0 ] || finish 30_char_c9
awk -v e="$e" -v r="$r" 'BEGIN { d = e - r; exit !(d < 0.0005 && d > -0.0005) }' || bad "the printed rise delay $r is not the table's $e to three decimals"
# NAME, ps from the printed delay, the case, the printed delay it rounds to (ps from it)
for c in "prec_in_up 0.4 pass 0" "prec_in_dn -0.4 pass 0" "prec_past_up 0.6 fail 1" "prec_past_dn -0.6 fail -1"; do
  set -- $c
  d=$(awk -v e="$e" -v r="$r" -v p="$2" 'BEGIN { printf "%.9f", r + p / 1000 - e }')
  tabshift "$L" "$TEST_DIR/$1.lib" "$TB" "$d" || { bad "$1: cannot shift $TB"; continue; }
  if [ "$3" = pass ]; then expect pass "$1" "$VC" "$V" "$TEST_DIR/$1.lib" "$SPEC"
  else expect_fail "$1" "CLK->Q_N rise: Verilog $(q "$r"), Liberty $(q "$(ps "$r" "$4")")\$" "$VC" "$V" "$TEST_DIR/$1.lib" "$SPEC"; fi
done
finish 30_char_c9
