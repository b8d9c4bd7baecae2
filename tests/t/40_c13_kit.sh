#!/usr/bin/env bash
# C13 (the DITAP specification, §10 C13): the characteriser run on the kit's sg13g2_dfrbp_1
# against the kit's published Liberty files at tt and ss. Judges the results of
# `make e-c13` in build/e/c13 (it never simulates): a missing or garbled result fails.
#  - the recorded comparison of each corner (build/e/c13/<corner>.txt) has its verdict line
#    and exit status, and char/check/c13/compare.tcl run again on the same Liberty file
#    with the points of the run (build/e/c13/points.txt) gives the same verdict; both
#    corners must pass (char/check/c13/verdict.sh);
#  - planted cases, on copies of the project's Liberty file of the corner
#    (build/e/c13/lib/c13_<corner>.lib), or of the kit's, each with figures set relative to
#    the kit's value at that point; each failing case must name its planted figure
#    (expect_fail), each passing case must not name it (and must pass outright when the
#    unchanged file passes). Points are taken by their place in our tables (which hold the
#    points of the run, the CI subset or every point) and named by the kit's place:
#      a delay and a transition 10.1 % above and below the kit's value fail, 9.9 % pass;
#      a setup, a hold, a min_pulse_width, a pin capacitance, an output-arc event (our two
#      tables of the event set to equal shares of the planted sum) and a CLK-pin internal
#      power, a leakage state and cell_leakage_power at x1.51 and /1.51 fail, x1.49 and
#      /1.49 pass; the floors: a setup value 20.5 ps off a kit value under 40 ps fails,
#      19.5 ps passes, and a CLK-pin energy 1.05 fJ off the kit's 0 fails, 0.95 fJ passes;
#      setup rise and fall constraints swapped; setup and hold swapped; the output energy
#      written with the load's 0.5*C*VDD^2 in it (the kit's own convention); one corner
#      out while the other passes; a table, an attribute and a state missing; a state the
#      kit has not; a garbled number; a truncated file; no file; the wrong corner;
#    the points: an index value of ours that is not a kit index value fails; the run's
#      comparison says how many kit points it did not characterise (none for every point,
#      the rest of the kit's points for a subset) and compares only ours; our file
#      compared under the other points setting fails; a verdict over comparisons of other
#      points than points.txt fails (stale);
#    the output power event basis: one of our tables of an event x2 and x0.5 fails; our two
#      tables of an event 10.1 % apart fail, 9.9 % pass (equal shares); the kit's two
#      tables of an event 10.1 % apart fail the precondition, 9.9 % pass;
#    the D pin: the kit's states with CLK low are listed as not compared, named by no
#      figure, and a kit copy with such a state x100 gives the same D-pin result.
# The kit's values are read from the kit's Liberty files under $PDK_ROOT (nothing of the
# kit is committed). The output-arc internal power is planted on the comparer's basis:
# the kit's value less 0.5*C*VDD^2 (C the point's load index).
# Failures are keyed (tests/cases/expect_fail.sh): each figure out of limit in the real
# comparison of a corner on a line "FAIL case `sg13g2_dfrbp_1 <corner>: <figure>`" (the
# comparer's name of the figure and its place in the kit's table), a planted case that does
# not behave as required "FAIL case `sg13g2_dfrbp_1 case <label>`", so that the row of this
# test in UNMET.md names each failing case it covers (tests/run.sh, step 3); a problem of
# the real comparison or a stale result is unkeyed.
# reads: build/e/c13/tt.txt build/e/c13/ss.txt build/e/c13/lib/c13_tt.lib build/e/c13/lib/c13_ss.lib build/e/c13/points.txt
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
cd "$TOP" || exit 1
TEST_DIR=${TEST_DIR:-$TOP/build/tests/40_c13_kit}
mkdir -p "$TEST_DIR"
D=$TEST_DIR
. tests/cases/char/lib.sh
VERDICT_RE='^C13 (PASS|FAIL)'
NAME=40_c13_kit
R=${C13_RESULTS:-build/e/c13}
CELL=sg13g2_dfrbp_1
CFG=char/check/c13/$CELL.tcl
CMP=char/check/c13/compare.tcl
VER=char/check/c13/verdict.sh
KITLIBS=${PDK_ROOT:-}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
CORNERS="tt ss"
# the CI subset (C13_POINTS_CI of char/check/c13/c13.mk), for the case of the other setting
CI_POINTS=$(sed -n 's/^C13_POINTS_CI *:= *//p' char/check/c13/c13.mk)

kitlib() { echo "$KITLIBS/$(awk -v k="$1" '$1 == k { print $2 }' char/corners.txt).lib"; }
vdd_of() { awk -v k="$1" '$1 == k { print $4 }' char/corners.txt; }
cmp_run() { tclsh $CMP -cfg $CFG -points "$PTS" "$1" "$(kitlib "$2")" $CELL "$2"; }   # OURS CORNER
cmp_kit() { tclsh $CMP -cfg $CFG -points "$PTS" "$1" "$3" $CELL "$2"; }              # OURS CORNER KIT

for f in $CMP $VER $CFG char/corners.txt; do [ -f "$f" ] || bad "missing $f"; done
[ -n "$CI_POINTS" ] || bad "no C13_POINTS_CI in char/check/c13/c13.mk"
[ "$fails" -eq 0 ] || finish $NAME

# ---- the recorded results --------------------------------------------------------------------
[ -s "$R/points.txt" ] || { bad "missing $R/points.txt (make e-c13)"; finish $NAME; }
PTS=$(tr -s ' \t\n' '   ' < "$R/points.txt" | sed 's/^ //; s/ $//')
echo "points of the run in $R: $PTS"
declare -A BASE
for k in $CORNERS; do
  for f in "$R/$k.txt" "$R/$k.rc" "$R/lib/c13_$k.lib" "$(kitlib "$k")"; do
    [ -f "$f" ] || bad "missing $f (make e-c13)"
  done
done
[ "$fails" -eq 0 ] || finish $NAME
for k in $CORNERS; do
  v=$(grep -E "^C13 (PASS|FAIL) $k:" "$R/$k.txt" | tail -n 1)
  rc=$(tr -d ' \n' < "$R/$k.rc")
  [ -n "$v" ] || { bad "$R/$k.txt: no verdict line (garbled result)"; continue; }
  case "$rc" in 0|1) ;; *) bad "$R/$k.rc: exit status '$rc' (garbled result)"; continue ;; esac
  cmp_run "$R/lib/c13_$k.lib" "$k" > "$D/real_$k.out" 2>&1; rc2=$?
  v2=$(grep -E "^C13 (PASS|FAIL) $k:" "$D/real_$k.out" | tail -n 1)
  [ "$v2" = "$v" ] && [ "$rc2" = "$rc" ] || bad "$k: recorded result differs from a new comparison of $R/lib/c13_$k.lib (stale; make e-c13): recorded '${v:0:200}', now '${v2:0:200}'"
  grep -E "^C13 $k [a-z_]+:" "$D/real_$k.out" | sed 's/^/    /'
  BASE[$k]=$rc2
done
# c13_keys CORNER: each figure out of limit in the real comparison of CORNER on a keyed line
# "FAIL case `sg13g2_dfrbp_1 CORNER: FIGURE`" (the comparer's name of the figure, with its
# place in the kit's table; not the point's index values or the measured values), so that
# the row of this test in UNMET.md can name it; a problem of the comparison, or counts that
# differ from its verdict line, is an unkeyed failure (no row can cover it)
c13_keys() {
  local k=$1 f=$D/real_$1.out v l name n=0 np=0 vn vp
  v=$(grep -E "^C13 (PASS|FAIL) $k: " "$f" | tail -n 1)
  while IFS= read -r l; do
    name=$(printf '%s\n' "${l#  out of limit: }" | sed -E 's/ ours [^ ]+ (kit|against ours) [^ ]+ \(.*$//; s/ \([a-z_0-9]+ [-+.0-9e]+(, [a-z_0-9]+ [-+.0-9e]+)*\)$//')
    fail_case "$CELL $k: $name" "real comparison: ${l#  out of limit: }"; n=$((n + 1))
  done < <(grep '^  out of limit: ' "$f")
  while IFS= read -r l; do bad "real comparison at $k: ${l#  }"; np=$((np + 1)); done < <(grep '^  problem: ' "$f")
  vp=$(printf '%s\n' "$v" | sed -nE 's/^C13 FAIL [a-z]+: ([0-9]+) problem\(s\), ([0-9]+) figure\(s\) out of limit.*/\1/p')
  vn=$(printf '%s\n' "$v" | sed -nE 's/^C13 FAIL [a-z]+: ([0-9]+) problem\(s\), ([0-9]+) figure\(s\) out of limit.*/\2/p')
  if [[ "$v" == "C13 PASS "* ]] && [ $n -eq 0 ] && [ $np -eq 0 ]; then return 0; fi
  [ "$vn" = "$n" ] && [ "$vp" = "$np" ] || bad "real comparison at $k: its verdict counts ${vp:-?} problem(s) and ${vn:-?} figure(s) out of limit, its output names $np and $n: ${v:0:200}"
}
bash $VER "$R" "$CORNERS" > "$D/verdict.out" 2>&1
if [ $? -eq 0 ]; then ok "real comparison: $(head -n 1 "$D/verdict.out")"
else
  echo "real comparison: $(head -n 1 "$D/verdict.out")"
  for k in $CORNERS; do c13_keys $k; done
  # a corner that failed for another reason than its comparison (no result, stale points)
  other=$(sed -n '2,$p' "$D/verdict.out" | grep -vE "^  C13 FAIL ($(echo $CORNERS | tr ' ' '|')): ")
  [ -z "$other" ] || bad "real comparison: $(echo "$other" | tr '\n' ' ' | cut -c1-1000)"
fi
CASE_KEY=$CELL   # a planted case that is not caught: keyed "sg13g2_dfrbp_1 case LABEL"

# ---- procedures ---------------------------------------------------------------------------------
# fkey FILE GROUP COND SUB: the key (from "cell(" on) of the figure SUB of the one group GROUP
# (cell(C)/pin(P)/timing, cell(C)/pin(P)/internal_power, cell(C)/leakage_power) whose
# string attributes meet COND ("attr=value;..."; a "when" compared as a set of literals,
# the literal RESET_B (tied high) left out; "attr=" means the attribute is absent). SUB is
# a table name and value ("cell_rise/values[3][4]", whatever the template) or an
# attribute ("value").
fkey() {
  awk -f "$FLAT" "$1" | awk -F'\t' -v G="$2" -v C="$3" -v S="$4" '
    function norm(w,   n, a, b, m, i, j, t, out) {
      gsub(/[()&*]/, " ", w); n = split(w, a, " "); m = 0
      for (i = 1; i <= n; i++) if (a[i] != "RESET_B") b[++m] = a[i]
      for (i = 1; i <= m; i++) for (j = i + 1; j <= m; j++) if (b[j] < b[i]) { t = b[i]; b[i] = b[j]; b[j] = t }
      out = ""; for (i = 1; i <= m; i++) out = out (i > 1 ? "&" : "") b[i]
      return out
    }
    { k = $2; sub(/^library\([^)]*\)\//, "", k); K[NR] = k; V[NR] = $3
      if (index(k, G "#") == 1) { g = k; sub(/^[^#]*#[0-9]+/, "&\t", g); split(g, gg, "\t"); grp = gg[1]; rest = substr(gg[2], 2)
        if (rest !~ /\//) A[grp, rest] = $3; GR[grp] = 1 } }
    END {
      nc = split(C, cs, ";"); n = 0
      for (gp in GR) {
        okg = 1
        for (i = 1; i <= nc; i++) {
          if (cs[i] == "") continue
          split(cs[i], kv, "="); a = kv[1]; want = substr(cs[i], length(a) + 2)
          have = ((gp, a) in A) ? A[gp, a] : ""
          if (a == "when") { have = norm(have); want = norm(want) }
          if (have != want) okg = 0
        }
        if (okg) { n++; sel = gp }
      }
      if (n != 1) { printf "fkey: %d groups %s with %s\n", n, G, C > "/dev/stderr"; exit 1 }
      hits = 0
      for (r = 1; r <= NR; r++) {
        k = K[r]
        if (index(k, sel "/") != 1) continue
        t = substr(k, length(sel) + 2)
        if (index(S, "/") == 0) { if (t == S) { hits++; key = k }; continue }
        # a table figure: TABLE(template)/tail against TABLE/tail
        i = index(t, "/"); if (i == 0) continue
        head = substr(t, 1, i - 1); tail = substr(t, i + 1); sub(/\(.*$/, "", head)
        if (head "/" tail == S) { hits++; key = k }
      }
      if (hits != 1) { printf "fkey: %d figures %s in %s\n", hits, S, sel > "/dev/stderr"; exit 1 }
      print key
    }'
}
# kval FILE KEY: the value of the figure KEY (a key from fkey)
kval() { libval "$1" "$2"; }
# kit * f, kit / f, kit + d
mulv() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.9g", a * b }'; }
divv() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.9g", a / b }'; }
addv() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.9g", a + b }'; }

# ok_case LABEL FIGURE_RE CORNER FILE: a case just inside its limit: the comparer must not
# name the figure; it must pass outright when the unchanged file of that corner passes
ok_case() {
  local label=$1 re=$2 k=$3 f=$4 rc hit
  cmp_run "$f" "$k" > "$D/$label.out" 2>&1; rc=$?
  local v; v=$(grep -E "$VERDICT_RE" "$D/$label.out" | tail -n 1)
  [ -n "$v" ] || { case_bad "$label" "no verdict line: $(tail -n 1 "$D/$label.out")"; return; }
  hit=$(names_failure "$D/$label.out" "$re")
  if [ -n "$hit" ]; then case_bad "$label" "just inside the limit but named: $hit"; return; fi
  if [ "${BASE[$k]}" = 0 ] && [ $rc -ne 0 ]; then case_bad "$label" "expected to pass, exit $rc: ${v:0:300}"; return; fi
  ok "$label: passes (figure not named${BASE[$k]:+, exit $rc})"
}
# fac_cases NAME FIGURE_RE KEY KITVALUE HI LO: at tt, the figure KEY of ours set to
# kit * HI and kit / HI must fail naming the figure with that ratio; kit * LO and kit / LO
# must pass (the figure not named)
TT=$R/lib/c13_tt.lib
fac_cases() {
  local name=$1 re=$2 key=$3 kv=$4 hi=$5 lo=$6 f
  for f in "mul $hi up" "div $hi down"; do
    set -- $f
    plant "$TT" "$D/$name.$3.lib" "$key" set "$([ $1 = mul ] && mulv "$kv" "$2" || divv "$kv" "$2")" || { bad "$name: not planted"; continue; }
    # the failure names the figure with the planted ratio
    expect_fail "${name}_${3}_out" "$re $(re_quote "$(awk -v m=$1 -v h="$2" 'BEGIN { printf "%.4g", m == "mul" ? h : 1 / h }')")( |;|$)" cmp_run "$D/$name.$3.lib" tt
  done
  for f in "mul $lo up_in" "div $lo down_in"; do
    set -- $f
    plant "$TT" "$D/$name.$3.lib" "$key" set "$([ $1 = mul ] && mulv "$kv" "$2" || divv "$kv" "$2")" || { bad "$name: not planted"; continue; }
    ok_case "${name}_${3}" "$re" tt "$D/$name.$3.lib"
  done
}

# kp KEY I: the kit template's place of our place I on an axis of KEY (slews loads cslews
# mslews pslews), by the points of the run
kp() { tclsh <<< "set p {$PTS}; if {\$p eq {all} || ![dict exists \$p $1]} { puts $2 } else { puts [lindex [dict get \$p $1] [expr {$2 - 1}]] }"; }
# nvals FILE KEYPREFIX: the number of values of the table KEYPREFIX (a key from fkey
# without its /values[i][j]); nrow FILE KEYPREFIX: its greatest row
nvals() { awk -f "$FLAT" "$1" | awk -F'\t' -v p="$2/values[" 'index($2, p) { n++ } END { print n + 0 }'; }
nrow()  { awk -f "$FLAT" "$1" | awk -F'\t' -v p="$2/values[" 'index($2, p) { s = substr($2, index($2, p) + length(p)); sub(/\].*/, "", s); if (s + 0 > m) m = s + 0 } END { print m + 0 }'; }
# h CORNER LOAD: 0.5*C*VDD^2 (pJ for pF)
hload() { awk -v c="$2" -v v="$(vdd_of "$1")" 'BEGIN { printf "%.9g", 0.5 * c * v * v }'; }

# the units must be the kit's, so that a value of the kit can be planted as it stands
KT=$(kitlib tt)
units_ok=1
for u in time_unit capacitive_load_unit leakage_power_unit voltage_unit; do
  a=$(awk -f "$FLAT" "$TT" | awk -F'\t' -v u="$u" '$2 ~ "^library\\([^)]*\\)/" u "$" { print $3 }')
  b=$(awk -f "$FLAT" "$KT" | awk -F'\t' -v u="$u" '$2 ~ "^library\\([^)]*\\)/" u "$" { print $3 }')
  [ -n "$a" ] && [ "$a" = "$b" ] || { bad "$u of $TT is '$a', the kit's '$b': the planted cases assume the kit's units"; units_ok=0; }
done
[ "$units_ok" = 1 ] || finish $NAME

# ---- 10 % figures ------------------------------------------------------------------------------
# (our place i j; the kit's place by the points of the run)
P=cell\($CELL\)
for spec in "Q cell_rise 2 2" "Q_N fall_transition 3 1"; do
  set -- $spec
  ki=$(kp slews $3); kj=$(kp loads $4)
  ko=$(fkey "$TT" "$P/pin($1)/timing" "related_pin=CLK;timing_type=rising_edge" "$2/values[$3][$4]") || { bad "no $1 $2 in ours"; continue; }
  kk=$(fkey "$KT" "$P/pin($1)/timing" "related_pin=CLK;timing_type=rising_edge" "$2/values[$ki][$kj]") || { bad "no $1 $2 in the kit's file"; continue; }
  kv=$(kval "$KT" "$kk"); re=$(re_quote "$1 $2[$ki][$kj] ratio")
  for f in "1.101 up_out" "0.899 down_out"; do
    set -- $f
    plant "$TT" "$D/rel.lib" "$ko" set "$(mulv "$kv" $1)" && expect_fail "${spec// /_}_$2" "$re $(re_quote "$1")( |;|$)" cmp_run "$D/rel.lib" tt
  done
  for f in "1.099 up_in" "0.901 down_in"; do
    set -- $f
    plant "$TT" "$D/rel.lib" "$ko" set "$(mulv "$kv" $1)" && ok_case "${spec// /_}_$2" "$re" tt "$D/rel.lib"
  done
done

# ---- factor 1.5 figures ------------------------------------------------------------------------
# setup, hold (our last row, first column), min_pulse_width (our second place): points
# where |kit| >= 40 ps
NC=$(nrow "$TT" "$(fkey "$TT" "$P/pin(D)/timing" "related_pin=CLK;timing_type=setup_rising" "rise_constraint/values[1][1]" | sed 's#/values\[1\]\[1\]$##')")
[ "$NC" -ge 2 ] || bad "our setup table has $NC rows"
for spec in "D setup_rising rise_constraint $NC 1" "D hold_rising fall_constraint $NC 1" "CLK min_pulse_width rise_constraint 1 2"; do
  set -- $spec
  if [ "$2" = min_pulse_width ]; then ki=1; kj=$(kp mslews $5); tag="[$kj]"; else ki=$(kp cslews $4); kj=$(kp cslews $5); tag="[$ki][$kj]"; fi
  ko=$(fkey "$TT" "$P/pin($1)/timing" "related_pin=CLK;timing_type=$2" "$3/values[$4][$5]") || { bad "no $1 $2 $3 in ours"; continue; }
  kk=$(fkey "$KT" "$P/pin($1)/timing" "related_pin=CLK;timing_type=$2" "$3/values[$ki][$kj]") || { bad "no $1 $2 $3 in the kit's file"; continue; }
  kv=$(kval "$KT" "$kk")
  awk -v v="$kv" 'BEGIN { exit !(v >= 0.040 || v <= -0.040) }' || bad "$1 $2 $3$tag of the kit is $kv, under the floor: not a factor case"
  fac_cases "$1_$2_$3" "$(re_quote "$1 $2 $3$tag ratio")" "$ko" "$kv" 1.51 1.49
done
# pin capacitance
kv=$(libval "$KT" "$P/pin(CLK)/rise_capacitance")
fac_cases CLK_rise_capacitance "$(re_quote "CLK rise_capacitance ratio")" "$P/pin(CLK)/rise_capacitance" "$kv" 1.51 1.49
kv=$(libval "$KT" "$P/pin(D)/fall_capacitance_range[2]")
fac_cases D_fall_capacitance_range "$(re_quote "D fall_capacitance_range[2] ratio")" "$P/pin(D)/fall_capacitance_range[2]" "$kv" 1.51 1.49
# internal power of an output arc, on the comparer's basis: the event Q rise (Q_N falls);
# our two tables of the event, each set to half of kit x f (equal shares), against the
# kit's Q rise_power less 0.5*C*VDD^2 at our place [2][2]
ki=$(kp slews 2); kj=$(kp loads 2)
koq=$(fkey "$TT" "$P/pin(Q)/internal_power" "related_pin=CLK;when=" "rise_power/values[2][2]") || bad "no Q rise_power in ours"
kon=$(fkey "$TT" "$P/pin(Q_N)/internal_power" "related_pin=CLK;when=" "fall_power/values[2][2]") || bad "no Q_N fall_power in ours"
kkq=$(fkey "$KT" "$P/pin(Q)/internal_power" "related_pin=CLK;when=" "rise_power/values[$ki][$kj]") || bad "no Q rise_power in the kit's file"
kkn=$(fkey "$KT" "$P/pin(Q_N)/internal_power" "related_pin=CLK;when=" "fall_power/values[$ki][$kj]") || bad "no Q_N fall_power in the kit's file"
KQ=${kkq%/values*}    # the kit's Q rise_power table (its load index)
HQ=$(hload tt "$(libval "$KT" "$KQ/index_2[$kj]")")
kvq=$(awk -v e="$(kval "$KT" "$kkq")" -v h="$HQ" 'BEGIN { printf "%.9g", e - h }')
kvn=$(awk -v e="$(kval "$KT" "$kkn")" -v h="$HQ" 'BEGIN { printf "%.9g", e - h }')
re=$(re_quote "Q internal_power(CLK) rise_power[$ki][$kj] ratio")
for f in "1.51 up_out" "0.662251656 down_out" "1.49 up_in" "0.67114094 down_in"; do
  set -- $f
  half=$(awk -v k="$kvq" -v f="$1" 'BEGIN { printf "%.9g", k * f / 2 }')
  plant "$TT" "$D/ev1.lib" "$koq" set "$half" && plant "$D/ev1.lib" "$D/ev.lib" "$kon" set "$half" || { bad "Q_rise_power $2: not planted"; continue; }
  case $2 in
    *_out) expect_fail "Q_rise_power_event_$2" "$re $(re_quote "$(awk -v f="$1" 'BEGIN { printf "%.4g", f }')")( |;|$)" cmp_run "$D/ev.lib" tt ;;
    *) ok_case "Q_rise_power_event_$2" "$re" tt "$D/ev.lib" ;;
  esac
done
# internal power of the CLK pin in a state (one kit state for the state), our place [2]
kj=$(kp pslews 2)
ko=$(fkey "$TT" "$P/pin(CLK)/internal_power" "when=D&Q&!Q_N" "fall_power/values[1][2]") || bad "no CLK fall_power D&Q&!Q_N in ours"
kk=$(fkey "$KT" "$P/pin(CLK)/internal_power" "when=D&Q&!Q_N" "fall_power/values[1][$kj]") || bad "no CLK fall_power D&Q&!Q_N in the kit's file"
fac_cases CLK_fall_power "CLK internal_power when [^ ]+ $(re_quote "(kit $(libval "$KT" "${kk%/fall_power*}/when")) fall_power[$kj] ratio")" "$ko" "$(kval "$KT" "$kk")" 1.51 1.49
# leakage of a state, and cell_leakage_power
ko=$(fkey "$TT" "$P/leakage_power" "when=!CLK&D&Q&!Q_N" "value") || bad "no leakage !CLK&D&Q&!Q_N in ours"
kk=$(fkey "$KT" "$P/leakage_power" "when=!CLK&D&Q&!Q_N" "value") || bad "no leakage !CLK&D&Q&!Q_N in the kit's file"
fac_cases leakage_state "leakage_power when [^ ]+ $(re_quote "(kit $(libval "$KT" "${kk%/value}/when")) ratio")" "$ko" "$(kval "$KT" "$kk")" 1.51 1.49
fac_cases cell_leakage "$(re_quote "cell_leakage_power ratio")" "$P/cell_leakage_power" "$(libval "$KT" "$P/cell_leakage_power")" 1.51 1.49

# ---- floors ------------------------------------------------------------------------------------
# setup rise constraint: the first of our places whose kit value is under the 40 ps floor
# (0.00157 ns at the kit's [1][3], -0.0369 ns at [1][4] at tt)
fi_=""; fj_=""
for i in $(seq 1 "$NC"); do for j in $(seq 1 "$NC"); do
  [ -z "$fi_" ] || continue
  kk=$(fkey "$KT" "$P/pin(D)/timing" "related_pin=CLK;timing_type=setup_rising" "rise_constraint/values[$(kp cslews $i)][$(kp cslews $j)]")
  awk -v v="$(kval "$KT" "$kk")" 'BEGIN { exit !(v < 0.040 && v > -0.040) }' && { fi_=$i; fj_=$j; }
done; done
if [ -z "$fi_" ]; then bad "no kit setup rise constraint under the 40 ps floor at the points of the run: floor case not planted"
else
  ki=$(kp cslews $fi_); kj=$(kp cslews $fj_)
  ko=$(fkey "$TT" "$P/pin(D)/timing" "related_pin=CLK;timing_type=setup_rising" "rise_constraint/values[$fi_][$fj_]")
  kk=$(fkey "$KT" "$P/pin(D)/timing" "related_pin=CLK;timing_type=setup_rising" "rise_constraint/values[$ki][$kj]")
  kv=$(kval "$KT" "$kk"); echo "floor case: setup rise constraint, kit [$ki][$kj] = $kv ns"
  re=$(re_quote "D setup_rising rise_constraint[$ki][$kj] ")
  for d in 0.0205 -0.0205; do
    plant "$TT" "$D/floor_setup.lib" "$ko" set "$(addv "$kv" $d)" && expect_fail "floor_setup_${d}_out" "$re" cmp_run "$D/floor_setup.lib" tt
  done
  for d in 0.0195 -0.0195; do
    plant "$TT" "$D/floor_setup.lib" "$ko" set "$(addv "$kv" $d)" && ok_case "floor_setup_${d}_in" "$re" tt "$D/floor_setup.lib"
  done
fi
# CLK rise energy where the edge changes the output: the kit's scalar 0 (our place [2])
kj=$(kp pslews 2)
ko=$(fkey "$TT" "$P/pin(CLK)/internal_power" "when=D&!Q&Q_N" "rise_power/values[1][2]")
kk=$(fkey "$KT" "$P/pin(CLK)/internal_power" "when=D&!Q&Q_N" "rise_power/values[1][1]")
[ "$(kval "$KT" "$kk")" = 0 ] || bad "the kit's CLK rise_power in state D&!Q&Q_N is not 0"
re="CLK internal_power when [^ ]+ $(re_quote "(kit $(libval "$KT" "${kk%/rise_power*}/when")) rise_power[$kj] ")"
for d in 0.00105 -0.00105; do
  plant "$TT" "$D/floor_power.lib" "$ko" set "$d" && expect_fail "floor_power_${d}_out" "$re" cmp_run "$D/floor_power.lib" tt
done
for d in 0.00095 -0.00095; do
  plant "$TT" "$D/floor_power.lib" "$ko" set "$d" && ok_case "floor_power_${d}_in" "$re" tt "$D/floor_power.lib"
done

# ---- swaps and conventions ---------------------------------------------------------------------
# setup rise and fall constraints swapped (every value)
cp "$TT" "$D/swap_rf.lib"
for i in $(seq 1 "$NC"); do for j in $(seq 1 "$NC"); do
  a=$(fkey "$TT" "$P/pin(D)/timing" "related_pin=CLK;timing_type=setup_rising" "rise_constraint/values[$i][$j]")
  b=$(fkey "$TT" "$P/pin(D)/timing" "related_pin=CLK;timing_type=setup_rising" "fall_constraint/values[$i][$j]")
  swap "$D/swap_rf.lib" "$D/swap_rf.tmp" "$a" "$b" && mv "$D/swap_rf.tmp" "$D/swap_rf.lib" || bad "swap [$i][$j] failed"
done; done
expect_fail setup_rise_fall_swapped "D setup_rising (rise|fall)_constraint\[[1-4]\]\[[1-4]\] (ratio|no ratio)" cmp_run "$D/swap_rf.lib" tt
# setup and hold swapped (the timing types exchanged)
sed 's/timing_type : setup_rising/timing_type : TMP_SETUP/; s/timing_type : hold_rising/timing_type : setup_rising/; s/timing_type : TMP_SETUP/timing_type : hold_rising/' "$TT" > "$D/swap_sh.lib"
cmp -s "$TT" "$D/swap_sh.lib" && bad "setup/hold swap changed nothing"
expect_fail setup_hold_swapped "D (setup|hold)_rising (rise|fall)_constraint\[[1-4]\]\[[1-4]\] (ratio|no ratio)" cmp_run "$D/swap_sh.lib" tt
# the output energy with the load's 0.5*C*VDD^2 in it (the kit's convention), Q rise_power,
# every point of ours (the load: our table's own index_2)
koq0=$(fkey "$TT" "$P/pin(Q)/internal_power" "related_pin=CLK;when=" "rise_power/values[1][1]"); OQ=${koq0%/values*}
NS=$(nrow "$TT" "$OQ"); NL=$(( $(nvals "$TT" "$OQ") / NS ))
cp "$TT" "$D/conv.lib"
for j in $(seq 1 "$NL"); do
  h=$(hload tt "$(libval "$TT" "$OQ/index_2[$j]")")
  for i in $(seq 1 "$NS"); do
    plant "$D/conv.lib" "$D/conv.tmp" "$OQ/values[$i][$j]" add "$h" && mv "$D/conv.tmp" "$D/conv.lib" || bad "conv [$i][$j] not planted"
  done
done
expect_fail power_with_load "$(re_quote "Q internal_power(CLK) rise_power[")[1-7]\]\[[2-7]\] ratio" cmp_run "$D/conv.lib" tt

# ---- one corner out, the other as it is --------------------------------------------------------
mkdir -p "$D/corner"
ki=$(kp slews 2); kj=$(kp loads 2)
ko=$(fkey "$TT" "$P/pin(Q)/timing" "related_pin=CLK;timing_type=rising_edge" "cell_rise/values[2][2]")
plant "$TT" "$D/corner/c13_tt.lib" "$ko" mul 1.2 || bad "corner case not planted"
cmp_run "$D/corner/c13_tt.lib" tt > "$D/corner/tt.txt" 2>&1; echo $? > "$D/corner/tt.rc"
cp "$R/ss.txt" "$R/ss.rc" "$R/points.txt" "$D/corner/"
expect_fail one_corner_out "C13 FAIL tt: .*$(re_quote "Q cell_rise[$ki][$kj]") ratio" bash $VER "$D/corner" "$CORNERS"
if [ "${BASE[ss]:-1}" = 0 ]; then
  grep -q '(passed: ss)' "$D/one_corner_out.out" && ok "one_corner_out: ss passes beside it" || bad "one_corner_out: ss not reported as passed"
fi

# ---- the points --------------------------------------------------------------------------------
# an index value of ours that is no kit index value: our Q cell_rise index_1[2] 5 % off
ko=$(fkey "$TT" "$P/pin(Q)/timing" "related_pin=CLK;timing_type=rising_edge" "cell_rise/values[1][1]"); OT=${ko%/values*}
x=$(libval "$TT" "$OT/index_1[2]"); y=$(mulv "$x" 1.05)
plant "$TT" "$D/not_kit_index.lib" "$OT/index_1[2]" set "$y" || bad "index not planted"
expect_fail index_not_kit "$(re_quote "Q cell_rise: index_1 value $y of ours is not an index value of the kit's table")" cmp_run "$D/not_kit_index.lib" tt
# the run's comparison says how many kit points it compared and did not characterise: of
# the delay tables (Q and Q_N, cell_rise and cell_fall), ours' values are compared and the
# rest of the kit's 4 x 7 x 7 are "not characterised (subset)"
nours=0
for pq in "Q cell_rise" "Q cell_fall" "Q_N cell_rise" "Q_N cell_fall"; do
  set -- $pq
  k1=$(fkey "$TT" "$P/pin($1)/timing" "related_pin=CLK;timing_type=rising_edge" "$2/values[1][1]")
  nours=$(( nours + $(nvals "$TT" "${k1%/values*}") ))
done
nkit=$(( 4 * $(awk -f "$FLAT" "$KT" | awk -F'\t' '$2 ~ /\/lu_table_template\(TIMING_DELAY_7x7ds1\)\/index_1\[/ { n1++ } $2 ~ /\/lu_table_template\(TIMING_DELAY_7x7ds1\)\/index_2\[/ { n2++ } END { print n1 * n2 }') ))
line=$(grep -E '^C13 tt delay: ' "$D/real_tt.out")
n=$(echo "$line" | sed -n 's/^C13 tt delay: \([0-9]*\) points .*/\1/p'); ns=$(echo "$line" | sed -n 's/.*, \([0-9]*\) kit points not characterised (subset),.*/\1/p')
want_ns=$(( nkit - nours ))
if [ "$PTS" = all ]; then [ "$want_ns" = 0 ] || bad "points all, but ours has $nours delay values of the kit's $nkit"; fi
if [ "$n" = "$nours" ] && [ "$ns" = "$want_ns" ]; then ok "points: the delay compares ours' $nours points and counts $ns of the kit's $nkit as not characterised (subset)"
else bad "points: the delay line says $n compared and ${ns:-?} not characterised; ours has $nours of the kit's $nkit: '${line:0:200}'"; fi
grep -qE "^C13 tt points: $([ "$PTS" = all ] && echo 'all \(every kit index point\)' || echo 'subset ')" "$D/real_tt.out" && ok "points: the comparison names the points run" || bad "points: no points line naming the setting in $D/real_tt.out"
if [ "$PTS" != all ]; then
  [ "$ns" -gt 0 ] 2>/dev/null && ok "points: a subset run leaves $ns kit delay points not characterised" || bad "points: a subset run with no kit point left out"
fi
# our file compared under the other points setting (all against a subset file, the CI
# subset against a file of every point) fails, naming a table whose index is not the one
# the points select
[ "$PTS" = all ] && other=$CI_POINTS || other=all
expect_fail points_other_setting "$(re_quote "Q cell_rise: index_1 of ours is (")" tclsh $CMP -cfg $CFG -points "$other" "$TT" "$KT" $CELL tt
# a verdict over comparisons of other points than points.txt names: stale
mkdir -p "$D/stale"; cp "$R/tt.txt" "$R/tt.rc" "$R/ss.txt" "$R/ss.rc" "$D/stale/"; echo "$other" > "$D/stale/points.txt"
expect_fail points_stale "$(re_quote "tt: the comparison in $D/stale/tt.txt is of points '$PTS'")" bash $VER "$D/stale" "$CORNERS"

# a verdict without the points setting fails; a garbled setting and a position past the
# kit's template fail in the comparer
mkdir -p "$D/nopoints"; cp "$R/tt.txt" "$R/tt.rc" "$R/ss.txt" "$R/ss.rc" "$D/nopoints/"
expect_fail points_missing "$(re_quote "no points setting in $D/nopoints/points.txt")" bash $VER "$D/nopoints" "$CORNERS"
expect_fail points_garbled "$(re_quote "-points slews: position 'x' is not a whole number")" tclsh $CMP -cfg $CFG -points "slews {1 x}" "$TT" "$KT" $CELL tt
expect_fail points_past_template "$(re_quote "-points slews: position 8 of 7")" tclsh $CMP -cfg $CFG -points "slews {1 8}" "$TT" "$KT" $CELL tt

# ---- output internal power: the event basis ----------------------------------------------------
ki=$(kp slews 2); kj=$(kp loads 2)
qv=$(kval "$TT" "$koq"); nv=$(kval "$TT" "$kon")
SHARE="$(re_quote "Q internal_power(CLK) rise_power[$ki][$kj] / Q_N internal_power(CLK) fall_power[$ki][$kj] ratio")"
# one of our tables of an event x2 and x0.5 (the sum alone would move by 1.5 and 0.75)
for f in 2 0.5; do
  plant "$TT" "$D/share.lib" "$koq" mul $f || { bad "Q x$f not planted"; continue; }
  r=$(awk -v q="$qv" -v n="$nv" -v f=$f 'BEGIN { printf "%.4g", q * f / n }')
  expect_fail "our_Q_x$f" "$SHARE $(re_quote "$r")( |;|$)" cmp_run "$D/share.lib" tt
done
# our two tables of the event 10.1 % apart fail, 9.9 % pass (Q set against our Q_N)
for f in "1.101 up_out" "0.908264 down_out" "1.099 up_in" "0.90992 down_in"; do
  set -- $f
  plant "$TT" "$D/share.lib" "$koq" set "$(mulv "$nv" $1)" || { bad "share $2 not planted"; continue; }
  case $2 in
    *_out) expect_fail "our_shares_$2" "$SHARE $(re_quote "$(awk -v f=$1 'BEGIN { printf "%.4g", f }')")( |;|$)" cmp_run "$D/share.lib" tt ;;
    *) ok_case "our_shares_$2" "$SHARE" tt "$D/share.lib" ;;
  esac
done
# the kit's two tables of the event 10.1 % apart fail the precondition, 9.9 % pass (a copy
# of the kit's file: its Q rise_power set against its Q_N fall_power, less 0.5*C*VDD^2)
KRE="$(re_quote "kit file: Q internal_power(CLK) rise_power[$ki][$kj] and Q_N internal_power(CLK) fall_power[$ki][$kj]") .* disagree: .* ratio"
for f in "1.101 up_out" "0.908264 down_out" "1.099 up_in" "0.90992 down_in"; do
  set -- $f
  plant "$KT" "$D/kit_agree.lib" "$kkq" set "$(awk -v n="$kvn" -v f=$1 -v h="$HQ" 'BEGIN { printf "%.9g", n * f + h }')" || { bad "kit agreement $2 not planted"; continue; }
  case $2 in
    *_out) expect_fail "kit_event_tables_$2" "$KRE 1\.101" cmp_kit "$TT" tt "$D/kit_agree.lib" ;;
    *) cmp_kit "$TT" tt "$D/kit_agree.lib" > "$D/kit_event_tables_$2.out" 2>&1
       hit=$(grep -E "kit file: .* disagree" "$D/kit_event_tables_$2.out" | head -n 1)
       if [ -n "$hit" ]; then bad "kit_event_tables_$2: within 10 % but named: $hit"
       else grep -qE "^C13 (PASS|FAIL) tt:" "$D/kit_event_tables_$2.out" && ok "kit_event_tables_$2: passes the precondition" || bad "kit_event_tables_$2: no verdict line"; fi ;;
  esac
done

# ---- the D pin's kit states with CLK low: listed, not compared ----------------------------------
for t in rise_power fall_power; do
  grep -qE "^  not compared: $(re_quote "D internal_power when (!CLK * RESET_B) $t"): .*active clock phase only" "$D/real_tt.out" \
    && ok "D (!CLK * RESET_B) $t: listed as not compared" || bad "D (!CLK * RESET_B) $t: not listed as not compared in $D/real_tt.out"
done
hit=$(failure_lines "$D/real_tt.out" | grep -F "(kit (!CLK * RESET_B))" | head -n 1)
[ -z "$hit" ] && ok "no figure compared with the kit's D state (!CLK * RESET_B)" || bad "a figure compared with the kit's D state (!CLK * RESET_B): $hit"
grep -qE '^C13 tt power_data: [1-9][0-9]* points' "$D/real_tt.out" && ok "the kit's D state CLK is compared" || bad "no D pin point compared"
# a kit copy with that state's rise_power x100 gives the same D-pin result and verdict
kk=$(fkey "$KT" "$P/pin(D)/internal_power" "when=!CLK" "rise_power/values[1][1]") || bad "no kit D state !CLK"
plant "$KT" "$D/kit_notclk.lib" "$kk" mul 100 || bad "kit !CLK state not planted"
cmp_kit "$TT" tt "$D/kit_notclk.lib" > "$D/kit_notclk.out" 2>&1
a=$(grep -E '^C13 tt power_data:|^C13 (PASS|FAIL) tt:' "$D/real_tt.out"); b=$(grep -E '^C13 tt power_data:|^C13 (PASS|FAIL) tt:' "$D/kit_notclk.out")
if [ -n "$a" ] && [ "$a" = "$b" ] && grep -qF "not compared: D internal_power when (!CLK * RESET_B) rise_power" "$D/kit_notclk.out"; then
  ok "kit D state (!CLK * RESET_B) x100: listed, not compared (same D-pin result and verdict)"
else bad "kit D state (!CLK * RESET_B) x100 changed the result: '${b:0:300}'"; fi

# ---- missing, extra, garbled, wrong input ------------------------------------------------------
# a table missing: Q_N cell_fall
awk 'BEGIN { d = 0 }
  /^[ \t]*pin[ \t]*\([ \t"]*Q_N[ \t"]*\)/ { inq = 1 }
  /^[ \t]*pin[ \t]*\(/ && !/Q_N/ { inq = 0 }
  inq && !done && /^[ \t]*cell_fall[ \t]*\(/ { skip = 1 }
  skip { n = gsub(/\{/, "{"); m = gsub(/\}/, "}"); d += n - m; if (d == 0 && m > 0) { skip = 0; done = 1 }; next }
  { print }' "$TT" > "$D/miss_table.lib"
cmp -s "$TT" "$D/miss_table.lib" && bad "missing table: nothing removed"
expect_fail missing_table "missing in ours: Q_N cell_fall" cmp_run "$D/miss_table.lib" tt
# an attribute missing: D rise_capacitance
l=$(awk -f "$FLAT" "$TT" | awk -F'\t' -v k="$P/pin(D)/rise_capacitance" 'index($2, k) && substr($2, length($2) - length(k) + 1) == k { print $4 }')
[ -n "$l" ] && sed "${l}d" "$TT" > "$D/miss_attr.lib" || bad "D rise_capacitance not found"
expect_fail missing_attribute "missing in ours: D rise_capacitance" cmp_run "$D/miss_attr.lib" tt
# a state missing: the leakage state !CLK&D&Q&!Q_N
k=$(fkey "$TT" "$P/leakage_power" "when=!CLK&D&Q&!Q_N" "value")
l=$(awk -f "$FLAT" "$TT" | awk -F'\t' -v k="$k" 'substr($2, length($2) - length(k) + 1) == k { print $4 }')
awk -v L="$l" '{ a[NR] = $0 } END { s = L; while (a[s] !~ /leakage_power/) s--; e = L; while (a[e] !~ /^[ \t]*\}/) e++
  for (i = 1; i <= NR; i++) if (i < s || i > e) print a[i] }' "$TT" > "$D/miss_state.lib"
expect_fail missing_state "$(re_quote "missing in ours: leakage_power when !CLK&D&RESET_B&Q&!Q_N")" cmp_run "$D/miss_state.lib" tt
# a state the kit has not: a copy of a CLK-pin state written D&Q&Q_N
k=$(fkey "$TT" "$P/pin(CLK)/internal_power" "when=D&Q&!Q_N" "rise_power/values[1][1]")
l=$(awk -f "$FLAT" "$TT" | awk -F'\t' -v g="${k%/rise_power*}/when" 'substr($2, length($2) - length(g) + 1) == g { print $4 }')
awk -v L="$l" '{ a[NR] = $0 } END { s = L; while (a[s] !~ /internal_power/) s--; d = 0
  for (e = s; e <= NR; e++) { d += gsub(/\{/, "{", a[e]) - gsub(/\}/, "}", a[e]); if (d == 0) break }
  for (i = 1; i <= NR; i++) { print a[i]; if (i == e) for (j = s; j <= e; j++) { t = a[j]; if (j == L) sub(/"[^"]*"/, "\"D\\&Q\\&Q_N\"", t); print t } } }' "$TT" > "$D/extra_state.lib"
grep -q '"D&Q&Q_N"' "$D/extra_state.lib" || bad "extra state not written"
expect_fail extra_state "ours has, the kit's file lacks: CLK internal_power when D&Q&Q_N" cmp_run "$D/extra_state.lib" tt
# a garbled number: Q cell_rise [2][2]
ko=$(fkey "$TT" "$P/pin(Q)/timing" "related_pin=CLK;timing_type=rising_edge" "cell_rise/values[2][2]")
plant "$TT" "$D/garbled.lib" "$ko" set "0.2x31" || bad "garbled not planted"
expect_fail garbled_number "not a number in ours file: .*pin\(Q\)/timing#[0-9]+/cell_rise\([^)]*\)/values\[2\]\[2\] '0\.2x31'" cmp_run "$D/garbled.lib" tt
# a truncated file, no file, the wrong corner
n=$(wc -l < "$TT"); head -n $((n / 2)) "$TT" > "$D/half.lib"
expect_fail truncated_file "ours file .*unreadable" cmp_run "$D/half.lib" tt
expect_fail no_file "ours file .* not found" cmp_run "$D/absent.lib" tt
expect_fail wrong_corner "ours file: nom_voltage" cmp_run "$TT" ss

# the real comparison again, last, so that the tail of the output shows it
echo "real comparison of $R: $(head -n 1 "$D/verdict.out")"
for k in $CORNERS; do
  grep -E "^C13 $k [a-z_]+: .*: FAIL|^  problem: " "$D/real_$k.out" | sed 's/; worst /\n      worst /' | cut -c1-400
done
finish $NAME
