#!/usr/bin/env bash
# DITAP independent simulation of a flop's Liberty entries (checks C10 and the entry-type
# checks of the DITAP specification, §10). Written apart from the characteriser
# (char/char.tcl and char/lib/): its own decks (CLK from a PULSE source, D from PWL, other
# event times and state orders), its own measures (ngspice .meas), no shared code. Only the
# definitions are shared, as stated in the Liberty header of char/liberty.tcl: delay 50 %
# to 50 %, transition 20-80 %, input slews as 20-80 % times, setup/hold by a 10 % CLK->Q_N
# push-out over D 1 ns from the edge, with the value held 1.2 ns after the edge; internal
# energy = supply energy of the event less C_load*VDD^2 for a rising Q_N; pin capacitance =
# charge from the pin's source over its ramp / VDD; leakage = supply power over 0.80-0.95 us
# of a 1 us hold.
#
#   char/check/indep.sh NETLIST CELL CORNER LIBERTY SPEC OUTDIR [arcs|all|constraints]
# The corner's MOS section, VDD and T are read from the DITAP specification, §2; the
# constraint load from §12 (output load); the table points from the Liberty file.
# Writes OUTDIR/sim.txt ("name value" per line, ns / pF / pJ / pW) and exits 0 when every
# simulation ran and printed every measure; a failed run or a missing measure exits 1.
set -u
[ $# -ge 6 ] || { echo "usage: indep.sh NETLIST CELL CORNER LIBERTY SPEC OUTDIR [arcs|all]"; exit 2; }
NET=$(readlink -f "$1"); CELL=$2; CORNER=$3; LIB=$4; SPEC=$5; OUT=$6; WHAT=${7:-all}
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
KIT=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2
JOBS=${INDEP_JOBS:-4}
die() { echo "indep.sh: $*" >&2; exit 1; }
[ -r "$NET" ] || die "no netlist $1"
[ -r "$LIB" ] || die "no Liberty file $LIB"
[ -r "$SPEC" ] || die "no specification $SPEC"
command -v ngspice > /dev/null || die "ngspice not found"
mkdir -p "$OUT" || die "cannot make $OUT"
OUT=$(readlink -f "$OUT")

# corner from §2: | corner | kit Liberty | MOS section | VDD (V) | T (C) | RC rules |
row=$(awk -F'|' -v c="$CORNER" '/^## §2/ {s = 1; next} /^## / {s = 0} s && NF > 6 { x = $2; gsub(/ /, "", x); if (x == c) print $4 "|" $5 "|" $6 }' "$SPEC")
IFS='|' read -r SEC VDD TEMP <<< "$(echo "$row" | tr -d ' ')"
[[ "$SEC" =~ ^mos_ ]] && [[ "$VDD" =~ ^[0-9.]+$ ]] && [[ "$TEMP" =~ ^-?[0-9.]+$ ]] || die "corner $CORNER not read from the specification §2 ('$row')"
CLOAD=$(awk -F'|' '/^## §12/ {s = 1; next} /^## / {s = 0} s && $2 ~ /^ *output load *$/ {gsub(/ /, "", $3); print $3}' "$SPEC")
[[ "$CLOAD" =~ ^[0-9.]+$ ]] || die "output load not read from the specification §12"

# table points from the Liberty file (the delay table of the cell's first timing group)
FL=$OUT/lib.flat
awk -f "$here/libflat.awk" "$LIB" > "$FL" || die "Liberty file unreadable"
lf() { awk -F'\t' -v k="$1" '$2 ~ k {print $3; exit}' "$FL"; }
S1=$(lf "cell\\($CELL\\)/pin\\([^)]*\\)/timing#1/cell_rise\\([^)]*\\)/index_1\\[1\\]$")
S2=$(lf "cell\\($CELL\\)/pin\\([^)]*\\)/timing#1/cell_rise\\([^)]*\\)/index_1\\[2\\]$")
L1=$(lf "cell\\($CELL\\)/pin\\([^)]*\\)/timing#1/cell_rise\\([^)]*\\)/index_2\\[1\\]$")
L2=$(lf "cell\\($CELL\\)/pin\\([^)]*\\)/timing#1/cell_rise\\([^)]*\\)/index_2\\[2\\]$")
MAXTR=$(lf "cell\\($CELL\\)/pin\\(CLK\\)/max_transition$")
for x in S1 S2 L1 L2 MAXTR; do [[ "${!x}" =~ ^[0-9.eE+-]+$ ]] || die "table point $x not found in $LIB"; done
# constraint values at (D slew index 2, CLK slew index 2)
cval() { awk -F'\t' -v c="$CELL" -v tt="$1" -v w="$2" '
  $2 ~ ("cell\\(" c "\\)/pin\\(D\\)/timing#[0-9]+/timing_type$") && $3 == tt { g = $2; sub(/\/timing_type$/, "", g) }
  { key[$2] = $3 }
  END { for (k in key) if (g != "" && index(k, g "/" w "(") == 1 && k ~ /\/values\[2\]\[2\]$/) print key[k] }' "$FL"; }
SU_R=$(cval setup_rising rise_constraint); SU_F=$(cval setup_rising fall_constraint)
HO_R=$(cval hold_rising rise_constraint); HO_F=$(cval hold_rising fall_constraint)
for x in SU_R SU_F HO_R HO_F; do [[ "${!x}" =~ ^-?[0-9.eE+-]+$ ]] || die "constraint $x not found in $LIB"; done

# subcircuit port order from the netlist; instance nodes by port name
ports=$(awk 'tolower($1) == ".subckt" && $2 == "'"$CELL"'" { for (i = 3; i <= NF; i++) printf "%s ", $i; exit }' "$NET")
[ -n "$ports" ] || die "no .subckt $CELL in $NET"
nodes=""
for p in $ports; do
  case $p in VDD) nodes="$nodes vsup";; VSS) nodes="$nodes 0";; Q_N) nodes="$nodes qn";; CLK) nodes="$nodes ck";; D) nodes="$nodes dd";; *) die "unexpected port $p";; esac
done
# simulation copy: kit MOS M-lines become X-lines with lower-case parameters
SIMNET=$OUT/dut.spice
sed -E -e '/^[Mm]/{s/^([Mm][^ ]*)/X\1/; s/ W=/ w=/g; s/ L=/ l=/g; s/ NF=/ ng=/g}' -e 's/[[:space:]]\$ .*$//' "$NET" > "$SIMNET"

ns() { awk -v x="$1" 'BEGIN { printf "%.6g", x }'; }
calc() { awk "BEGIN { printf \"%.9g\", $1 }"; }

# deck DIR TITLE BODY MEASURES TSTOP [OPTIONS]
deck() {
  local d=$OUT/$1
  mkdir -p "$d"
  printf 'set num_threads=1\nosdi %s\nosdi %s\n' "$KIT/libs.tech/ngspice/osdi/psp103.osdi" "$KIT/libs.tech/ngspice/osdi/psp103_nqs.osdi" > "$d/.spiceinit"
  {
    echo "* independent check: $2"
    echo ".lib $KIT/libs.tech/ngspice/models/cornerMOSlv.lib $SEC"
    echo ".include $SIMNET"
    echo ".temp $TEMP"
    [ -n "${6:-}" ] && echo ".options $6"
    echo "Vsup vsup 0 $VDD"
    echo "$3"
    echo "Xdut$nodes $CELL"
    echo ".tran ${7:-3p} $5"
    echo ".control"
    echo "run"
    echo "$4"
    echo "quit"
    echo ".endc"
    echo ".end"
  } > "$d/check.sp"
  echo "$1" >> "$OUT/decks.list"
}

VH=$(calc "$VDD/2"); V2=$(calc "$VDD*0.2"); V8=$(calc "$VDD*0.8")
rm -f "$OUT/decks.list"

# ---- arc decks: CLK PULSE, period 5 ns, first rising 50 % at 1 ns + rr/2 (edge k at te_k =
# 1 ns + rr/2 + 5k ns); D moves at te_k + 1.8 ns (CLK high) to the next value; captures
# 1, 0, 0, 1, 1 at edges 0..4: edge 1 Q_N rises, edge 3 Q_N falls, edges 2 and 4 hold.
arcdeck() {  # name cslew load dslew dphase
  local name=$1 sc=$2 cl=$3 sd=$4 dph=$5
  local rr rd te pw
  rr=$(calc "$sc/0.6"); rd=$(calc "$sd/0.6"); pw=$(calc "2.5-$rr")
  local -a T
  for k in 0 1 2 3 4; do T[$k]=$(calc "1+$rr/2+5*$k"); done
  local vals=(1 0 0 1 1) pwl="0 $VDD" prev=1
  for k in 0 1 2 3; do
    local nv=${vals[$((k+1))]} tm
    tm=$(calc "${T[$k]}+$dph")
    if [ "$nv" != "$prev" ]; then
      pwl="$pwl $(calc "$tm-$rd/2")n $( [ $prev = 1 ] && echo $VDD || echo 0) $(calc "$tm+$rd/2")n $( [ $nv = 1 ] && echo $VDD || echo 0)"
    fi
    prev=$nv
  done
  local m=""
  m+="meas tran qr_t when v(qn)=$VH rise=1 td=$(calc "${T[1]}-0.3")n"$'\n'
  m+="meas tran qr_a when v(qn)=$V2 rise=1 td=$(calc "${T[1]}-0.3")n"$'\n'
  m+="meas tran qr_b when v(qn)=$V8 rise=1 td=$(calc "${T[1]}-0.3")n"$'\n'
  m+="meas tran qf_t when v(qn)=$VH fall=1 td=$(calc "${T[3]}-0.3")n"$'\n'
  m+="meas tran qf_a when v(qn)=$V8 fall=1 td=$(calc "${T[3]}-0.3")n"$'\n'
  m+="meas tran qf_b when v(qn)=$V2 fall=1 td=$(calc "${T[3]}-0.3")n"$'\n'
  m+="let psup = -$VDD*i(vsup)"$'\n'
  m+="let ick = -i(vck)"$'\n'
  for k in 1 2 3 4; do
    m+="meas tran er$k integ psup from=$(calc "${T[$k]}-0.3")n to=$(calc "${T[$k]}+1.5")n"$'\n'
    m+="meas tran qcr$k integ ick from=$(calc "${T[$k]}-$rr/2-0.02")n to=$(calc "${T[$k]}+$rr/2+0.02")n"$'\n'
  done
  for k in 0 1 2 3; do
    m+="meas tran ef$k integ psup from=$(calc "${T[$k]}+2.2")n to=$(calc "${T[$k]}+3.4")n"$'\n'
    m+="meas tran qcf$k integ ick from=$(calc "${T[$k]}+2.5-$rr/2-0.02")n to=$(calc "${T[$k]}+2.5+$rr/2+0.02")n"$'\n'
  done
  m+="meas tran q_end find v(qn) at=$(calc "${T[4]}+2.0")n"
  deck "$name" "arcs, CLK slew $sc ns, load $cl pF, D at edge+$dph ns" \
    "Vck ck 0 PULSE(0 $VDD 1n ${rr}n ${rr}n ${pw}n 5n)
Vdin dd 0 PWL($pwl)
Cl qn 0 ${cl}p" "$m" "$(calc "${T[4]}+2.4")n"
  echo "${T[1]} ${T[3]}" > "$OUT/$name/edges"
}
case $WHAT in arcs|all|constraints) ;; *) die "unknown part $WHAT";; esac
if [ "$WHAT" != constraints ]; then
  arcdeck arc11 "$S1" "$L1" "$S2" 1.8
  arcdeck arc22 "$S2" "$L2" "$S2" 1.8
fi

if [ "$WHAT" = all ]; then
  arcdeck pinhi "$S2" "$L1" "$S2" 1.8

  # ---- D pin deck: CLK PULSE period 6 ns (high 3 ns), edge k at te_k = 1 ns + rr/2 + 6k;
  # edge 0 captures 0 (Q_N = 1), edge 1 captures 1 (Q_N = 0). D events (time after the
  # edge, CLK, Q_N): rise +0.8 / fall +1.8 (1, 1); rise +3.6 / fall +4.4 (0, 1); rise +5.0
  # (sets up edge 1); fall +0.8 / rise +1.8 after edge 1 (1, 0); fall +3.6 / rise +4.4 (0, 0)
  rr=$(calc "$S2/0.6"); rd=$(calc "$S2/0.6")
  te0=$(calc "1+$rr/2"); te1=$(calc "$te0+6")
  dev=( "$(calc "$te0+0.8") 0 1 r11" "$(calc "$te0+1.8") 1 0 f11" "$(calc "$te0+3.6") 0 1 r01" "$(calc "$te0+4.4") 1 0 f01"
        "$(calc "$te0+5.0") 0 1 -" "$(calc "$te1+0.8") 1 0 f10" "$(calc "$te1+1.8") 0 1 r10" "$(calc "$te1+3.6") 1 0 f00" "$(calc "$te1+4.4") 0 1 r00" )
  dpwl="0 0"; m="let psup = -$VDD*i(vsup)"$'\n'"let idd = -i(vdin)"$'\n'
  for e in "${dev[@]}"; do
    set -- $e
    A=$( [ $2 = 1 ] && echo $VDD || echo 0); B=$( [ $3 = 1 ] && echo $VDD || echo 0)
    dpwl="$dpwl $(calc "$1-$rd/2")n $A $(calc "$1+$rd/2")n $B"
    [ "$4" = - ] && continue
    m+="meas tran ed_$4 integ psup from=$(calc "$1-0.25")n to=$(calc "$1+0.5")n"$'\n'
    m+="meas tran qd_$4 integ idd from=$(calc "$1-$rd/2-0.02")n to=$(calc "$1+$rd/2+0.02")n"$'\n'
  done
  m+="meas tran dq1 find v(qn) at=$(calc "$te1-0.1")n"$'\n'"meas tran dq0 find v(qn) at=$(calc "$te1+5.9")n"
  deck dpins "D pin events" "Vck ck 0 PULSE(0 $VDD 1n ${rr}n ${rr}n $(calc "3-$rr")n 6n)
Vdin dd 0 PWL($dpwl)
Cl qn 0 ${L1}p" "$m" "$(calc "$te1+6.0")n"

  # ---- leakage: eight states, 1 us each, in another order than the characteriser's;
  # average supply power over 0.80-0.95 us of each hold
  lk="0 0"; lc="0 0"; ev=""
  r=$(calc "$S2/0.6")
  # event k at (k*1000 + 2) ns: k0 D=1 (at 1 ns) then CLK rises -> CLK D Q_N = 1 1 0
  states=(110 100 000 010 101 111 011 001)
  dpwl="0 0 $(calc "1-$r/2")n 0 $(calc "1+$r/2")n $VDD"
  cpwl="0 0 $(calc "2-$r/2")n 0 $(calc "2+$r/2")n $VDD"
  ed() { echo "$(calc "$1-$r/2")n $2 $(calc "$1+$r/2")n $3"; }
  dpwl="$dpwl $(ed 1002 $VDD 0)"                         # k1: D falls      -> 1 0 0
  cpwl="$cpwl $(ed 2002 $VDD 0)"                         # k2: CLK falls    -> 0 0 0
  dpwl="$dpwl $(ed 3002 0 $VDD)"                         # k3: D rises      -> 0 1 0
  dpwl="$dpwl $(ed 4001 $VDD 0)"; cpwl="$cpwl $(ed 4002 0 $VDD)"   # k4: capture 0 -> 1 0 1
  dpwl="$dpwl $(ed 5002 0 $VDD)"                         # k5: D rises      -> 1 1 1
  cpwl="$cpwl $(ed 6002 $VDD 0)"                         # k6: CLK falls    -> 0 1 1
  dpwl="$dpwl $(ed 7002 $VDD 0)"                         # k7: D falls      -> 0 0 1
  m="let psup = -$VDD*i(vsup)"$'\n'
  for k in 0 1 2 3 4 5 6 7; do
    m+="meas tran lk$k avg psup from=$(calc "$k*1000+802")n to=$(calc "$k*1000+952")n"$'\n'
    m+="meas tran lq${k}a find v(qn) at=$(calc "$k*1000+802")n"$'\n'
    m+="meas tran lq${k}b find v(qn) at=$(calc "$k*1000+952")n"$'\n'
  done
  deck leak "leakage states" "Vck ck 0 PWL($cpwl)
Vdin dd 0 PWL($dpwl)
Cl qn 0 ${CLOAD}p" "$m" "8002n" "method=gear abstol=1e-15" "1n"
  echo "${states[*]}" > "$OUT/leak/states"

  # ---- CLK slew limit: captures 1 0 1 1 0 with the CLK slew = the Liberty max_transition;
  # each value right at the end of its high phase, no other Q_N crossing
  rr=$(calc "$MAXTR/0.6"); P=$(calc "4+2*$rr")
  vals=(1 0 1 1 0); prev=1; dpwl="0 $VDD"; m=""
  for k in 0 1 2 3 4; do
    te=$(calc "1+$rr/2+$k*$P")
    m+="meas tran sq$k find v(qn) at=$(calc "$te+$P/2-$rr/2-0.05")n"$'\n'
    if [ $k -lt 4 ]; then
      nv=${vals[$((k+1))]}; tm=$(calc "$te+0.75*$P")
      [ "$nv" != "$prev" ] && dpwl="$dpwl $(calc "$tm-0.08")n $( [ $prev = 1 ] && echo $VDD || echo 0) $(calc "$tm+0.08")n $( [ $nv = 1 ] && echo $VDD || echo 0)"
      prev=$nv
    fi
  done
  t0=$(calc "1+$rr/2+$P/2"); t1=$(calc "1+$rr/2+4*$P+$P/2-$rr/2-0.05")
  # number of Q_N crossings of VDD/2 between the first capture and the end: 3 (edges 1, 2, 4)
  for j in 1 2 3 4; do m+="meas tran sx$j when v(qn)=$VH cross=$j td=${t0}n"$'\n'; done
  deck slew "CLK slew limit at $MAXTR ns" "Vck ck 0 PULSE(0 $VDD 1n ${rr}n ${rr}n $(calc "$P/2-$rr")n ${P}n)
Vdin dd 0 PWL($dpwl)
Cl qn 0 ${CLOAD}p" "$m" "$(calc "$t1+0.1")n" "" "5p"
  echo "$t1" > "$OUT/slew/tend"
fi

if [ "$WHAT" = all ] || [ "$WHAT" = constraints ]; then
  # ---- constraint decks: CLK PULSE period 4 ns from 0.6 ns; judged edge = second rising
  # edge (te1); reference with D 1 ns from the edge; Q_N crossing within 1 ns, value held
  # 1.2 ns after te1.
  condeck() {  # name kind dir skew
    local name=$1 kind=$2 dir=$3 skew=$4
    local rr rd te0 te1 cap d0 pwl
    rr=$(calc "$S2/0.6"); rd=$(calc "$S2/0.6")
    te0=$(calc "0.6+$rr/2"); te1=$(calc "$te0+4")
    if [ "$kind" = setup ]; then
      if [ "$dir" = rise ]; then d0=0; cap=1; else d0=1; cap=0; fi
      local t=$(calc "$te1-$skew")
      pwl="0 $( [ $d0 = 1 ] && echo $VDD || echo 0) $(calc "$t-$rd/2")n $( [ $d0 = 1 ] && echo $VDD || echo 0) $(calc "$t+$rd/2")n $( [ $cap = 1 ] && echo $VDD || echo 0)"
    else
      # hold: D holds the captured value at te1 and leaves it at te1 + skew; it took the
      # captured value 1.5 ns after te0
      if [ "$dir" = rise ]; then cap=0; else cap=1; fi
      d0=$((1 - cap))
      local ta=$(calc "$te0+1.5") t=$(calc "$te1+$skew")
      local A=$( [ $d0 = 1 ] && echo $VDD || echo 0) B=$( [ $cap = 1 ] && echo $VDD || echo 0)
      pwl="0 $A $(calc "$ta-$rd/2")n $A $(calc "$ta+$rd/2")n $B $(calc "$t-$rd/2")n $B $(calc "$t+$rd/2")n $A"
    fi
    local qd=$( [ $cap = 1 ] && echo fall || echo rise )
    local m="meas tran tq when v(qn)=$VH $qd=1 td=$(calc "$te1-$rr/2")n"$'\n'
    m+="meas tran q_before find v(qn) at=$(calc "$te0+1.2")n"$'\n'
    m+="meas tran q_held find v(qn) at=$(calc "$te1+1.2")n"
    deck "$name" "$kind $dir, skew $skew ns" \
      "Vck ck 0 PULSE(0 $VDD 0.6n ${rr}n ${rr}n $(calc "2-$rr")n 4n)
Vdin dd 0 PWL($pwl)
Cl qn 0 ${CLOAD}p" "$m" "$(calc "$te1+1.3")n"
    echo "$te1 $cap $d0" > "$OUT/$name/edges"
  }
  margin() { awk -v s="$1" 'BEGIN { m = 0.1 * (s < 0 ? -s : s); if (m < 0.004) m = 0.004; printf "%.6g", m }'; }
  for c in "setup rise $SU_R" "setup fall $SU_F" "hold rise $HO_R" "hold fall $HO_F"; do
    set -- $c
    m=$(margin "$3")
    condeck "${1}_${2}_ref" "$1" "$2" 1.0
    condeck "${1}_${2}_late" "$1" "$2" "$(calc "$3+$m")"
    condeck "${1}_${2}_early" "$1" "$2" "$(calc "$3-$m")"
  done

fi

# ---- run every deck, JOBS at a time
: > "$OUT/failed"
# (ngspice 45 can stop with "timestep too small" at a source corner for some step sizes:
# such a deck is run once more with the step 4p instead of 3p; a second stop fails)
xargs -P "$JOBS" -I{} sh -c '
  cd "$1/$2" || exit 1
  ngspice -b check.sp > check.out 2>&1 || { echo "$2" >> "$1/failed"; exit 0; }
  if grep -qiE "aborted|timestep too small" check.out; then
    sed -i "s/^\.tran 3p /.tran 4p /" check.sp
    ngspice -b check.sp > check.out 2>&1 || echo "$2" >> "$1/failed"
  fi' _ "$OUT" {} < "$OUT/decks.list"
[ -s "$OUT/failed" ] && die "ngspice failed in: $(tr '\n' ' ' < "$OUT/failed")"
for d in $(cat "$OUT/decks.list"); do
  grep -qiE "aborted|timestep too small" "$OUT/$d/check.out" && die "ngspice stopped early in $d"
done

# meas value of NAME in deck D; an absent or failed measure stops the check
mv_() {
  local v
  v=$(awk -v n="$2" '$1 == n && $2 == "=" { print $3; exit }' "$OUT/$1/check.out")
  [[ "$v" =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || { echo "indep.sh: measure $2 did not print in $1" >&2; exit 1; }
  echo "$v"
}

res=$OUT/sim.txt; : > "$res"
put() { echo "$1 $2" >> "$res"; }
for a in $( [ "$WHAT" != constraints ] && echo arc11 arc22 ) $( [ "$WHAT" = all ] && echo pinhi ); do
  read -r t1 t3 < "$OUT/$a/edges"
  qr=$(mv_ $a qr_t) || exit 1; qra=$(mv_ $a qr_a) || exit 1; qrb=$(mv_ $a qr_b) || exit 1
  qf=$(mv_ $a qf_t) || exit 1; qfa=$(mv_ $a qf_a) || exit 1; qfb=$(mv_ $a qf_b) || exit 1
  put "$a.cell_rise" "$(calc "$qr*1e9-$t1")"
  put "$a.cell_fall" "$(calc "$qf*1e9-$t3")"
  put "$a.rise_transition" "$(calc "($qrb-$qra)*1e9")"
  put "$a.fall_transition" "$(calc "($qfb-$qfa)*1e9")"
  for k in 1 2 3 4; do put "$a.er$k" "$(calc "$(mv_ $a er$k)*1e12")" || exit 1; put "$a.cr$k" "$(calc "$(mv_ $a qcr$k)/$VDD*1e12")"; done
  for k in 0 1 2 3; do put "$a.ef$k" "$(calc "$(mv_ $a ef$k)*1e12")"; put "$a.cf$k" "$(calc "-1*($(mv_ $a qcf$k))/$VDD*1e12")"; done
done
grep -q " $" "$res" && die "an empty measure in $res"
if [ "$WHAT" = all ]; then
  q1=$(mv_ dpins dq1) || exit 1; q0=$(mv_ dpins dq0) || exit 1
  awk -v a="$q1" -v b="$q0" -v h="$VH" 'BEGIN { exit !(a > h && b < h) }' || die "D pin deck: Q_N is $q1 V and $q0 V, not 1 then 0"
  for e in r11 f11 r01 f01 f10 r10 f00 r00; do
    put "dpins.e_$e" "$(calc "$(mv_ dpins ed_$e)*1e12")"
    put "dpins.c_$e" "$(calc "($(mv_ dpins qd_$e))/$VDD*1e12")"
  done
  read -r -a st < "$OUT/leak/states"
  for k in 0 1 2 3 4 5 6 7; do
    a=$(mv_ leak lq${k}a) || exit 1; b=$(mv_ leak lq${k}b) || exit 1
    want=${st[$k]:2:1}
    for q in $a $b; do
      if [ "$want" = 1 ]; then awk -v q="$q" -v h="$VH" 'BEGIN { exit !(q > h) }'; else awk -v q="$q" -v h="$VH" 'BEGIN { exit !(q < h) }'; fi \
        || die "leakage state ${st[$k]}: Q_N is $q V"
    done
    put "leak.${st[$k]}" "$(calc "$(mv_ leak lk$k)*1e12")"
  done
  ok=1
  for k in 0 1 2 3 4; do
    q=$(mv_ slew sq$k) || exit 1
    want=$(( 1 - ${vals[$k]} ))
    if [ $want = 1 ]; then awk -v q="$q" -v h="$VH" 'BEGIN { exit !(q > h) }' || ok=0; else awk -v q="$q" -v h="$VH" 'BEGIN { exit !(q < h) }' || ok=0; fi
  done
  n=0
  for j in 1 2 3 4; do
    x=$(awk -v n=sx$j '$1 == n && $2 == "=" { print $3; exit }' "$OUT/slew/check.out")
    [[ "$x" =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] && awk -v x="$x" -v t="$(cat "$OUT/slew/tend")" 'BEGIN { exit !(x * 1e9 <= t) }' && n=$((n + 1))
  done
  [ $n -eq 3 ] || ok=0
  put slew.at "$MAXTR"
  put slew.pass "$ok"
fi
if [ "$WHAT" = all ] || [ "$WHAT" = constraints ]; then
  for c in setup_rise setup_fall hold_rise hold_fall; do
    read -r te1 cap d0 < "$OUT/${c}_ref/edges"
    for v in ref late early; do
      d=${c}_$v
      qb=$(mv_ $d q_before) || exit 1
      # before te1 Q_N is the complement of d0
      if [ "$d0" = 1 ]; then awk -v q="$qb" -v h="$VH" 'BEGIN { exit !(q < h) }'; else awk -v q="$qb" -v h="$VH" 'BEGIN { exit !(q > h) }'; fi \
        || die "$d: Q_N before the judged edge is $qb V"
      qh=$(mv_ $d q_held) || exit 1
      tq=$(awk -v n=tq '$1 == n && $2 == "=" { print $3; exit }' "$OUT/$d/check.out")
      if [[ "$tq" =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]]; then put "$d.delay" "$(calc "$tq*1e9-$te1")"; else put "$d.delay" none; fi
      if [ "$cap" = 1 ]; then held=$(awk -v q="$qh" -v h="$VH" 'BEGIN { print (q < h) }'); else held=$(awk -v q="$qh" -v h="$VH" 'BEGIN { print (q > h) }'); fi
      put "$d.held" "$held"
    done
    put "$c.margin" "$(margin "$(case $c in setup_rise) echo $SU_R;; setup_fall) echo $SU_F;; hold_rise) echo $HO_R;; hold_fall) echo $HO_F;; esac)")"
  done
fi
put vdd "$VDD"
[ "$WHAT" != constraints ] && { put load.arc11 "$L1"; put load.arc22 "$L2"; put load.pinhi "$L1"; }
if grep -qE " $|^[^ ]+$" "$res"; then die "an empty measure in $res"; fi
echo "indep.sh: $(wc -l < "$OUT/decks.list") simulations for $CELL at $CORNER; results in $res"
