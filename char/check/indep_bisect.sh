#!/usr/bin/env bash
# DITAP independent simulation, diagnostic: the setup, hold and min_pulse_width values of a
# flop found by bisection on the decks of char/check/indep_decks.tcl, at the table points
# that char/check/indep.sh checks, beside the Liberty values. It judges nothing: the
# entry checks (char/check/indep_cmp.sh) bracket the Liberty value; this gives the number
# when they disagree.
#
#   char/check/indep_bisect.sh NETLIST CELL CORNER LIBERTY SPEC OUTDIR
# Setup and hold: 13-step bisection of the D-to-CLK skew between minus and plus the
# reference skew (1 ns + half of both ramps); min_pulse_width: 12-step bisection of the
# width between the triangular pulse (slew/0.6) and 5 ns + slew/0.6, both values captured.
# A step passes as in the entry checks (crossing within 1.10 x the reference delay, no
# crossing back before the end of the watched phase). The value printed is the passing end
# of the final interval. Prints "NAME independent X ns, Liberty Y ns, difference Z ns" and
# writes OUTDIR/bisect.txt; INDEP_JOBS (default 2) bisections run at a time.
set -u
[ $# -eq 6 ] || { echo "usage: indep_bisect.sh NETLIST CELL CORNER LIBERTY SPEC OUTDIR"; exit 2; }
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
OUT=$6; JOBS=${INDEP_JOBS:-2}
bash "$here/indep.sh" "$1" "$2" "$3" "$4" "$5" "$OUT" params || exit 1
OUT=$(readlink -f "$OUT"); PRM=$OUT/params.txt
pv() { awk -v k="$1" '$1 == k { sub(/^[^ ]+ /, ""); print; exit }' "$PRM"; }
ngrun() { ( cd "$OUT/$1" && ngspice -b check.sp > check.out 2>&1 && ! grep -qiE "aborted|timestep too small" check.out ); }
# one judged edge: prints "delay held" ("none" for no capture); exit 1 on a failed run
edge() {
  local name=$1; shift
  tclsh "$here/indep_decks.tcl" edge "$PRM" "$OUT" "$name" "$@" || return 1
  ngrun "$name" || { echo "indep_bisect.sh: ngspice failed in $name" >&2; return 1; }
  tclsh "$here/indep_decks.tcl" edgeres "$PRM" "$OUT" "$name"
}
ok_() { awk -v d="$1" -v h="$2" -v r="$3" 'BEGIN { exit !(d != "none" && d + 0 <= 1.10 * r && h == 1) }'; }
mid() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.9g", (a + b) / 2 }'; }

# bisect_con NAME KIND CAP: setup or hold at the constraint point
bisect_con() {
  local c=$1 kind=$2 cap=$3 sc sd ref r lo hi m d h
  sc=$(pv con.sc); sd=$(pv con.sd)
  ref=$(awk -v a="$sc" -v b="$sd" 'BEGIN { printf "%.9g", 1 + a / 1.2 + b / 1.2 }')
  read -r r h < <(edge b_${c}_ref "$kind" "$cap" "$sc" "$sd" "$ref") || return 1
  [ "$r" != none ] || { echo "$c: no capture at the reference skew $ref ns"; return 1; }
  lo=$(awk -v x="$ref" 'BEGIN { print -x }'); hi=$ref
  read -r d h < <(edge b_${c}_lo "$kind" "$cap" "$sc" "$sd" "$lo") || return 1
  ok_ "$d" "$h" "$r" && { echo "$c: still captures at skew $lo ns"; return 1; }
  for i in $(seq 1 13); do
    m=$(mid "$lo" "$hi")
    read -r d h < <(edge b_${c}_s$i "$kind" "$cap" "$sc" "$sd" "$m") || return 1
    if ok_ "$d" "$h" "$r"; then hi=$m; else lo=$m; fi
  done
  echo "$c $hi"
}
# bisect_mpw X high|low: both captured values at the width
bisect_mpw() {
  local x=$1 kind=$2 sc rc lo hi m cap r0 r1 d h okw i
  sc=$(pv mpw$x.s); rc=$(awk -v s="$sc" 'BEGIN { printf "%.9g", s / 0.6 }')
  hi=$(awk -v r="$rc" 'BEGIN { printf "%.9g", 5 + r }'); lo=$rc
  read -r r0 h < <(edge b_mpw${x}_${kind}0_ref "$kind" 0 "$sc" "$(pv dslew)" 0 "$hi") || return 1
  read -r r1 h < <(edge b_mpw${x}_${kind}1_ref "$kind" 1 "$sc" "$(pv dslew)" 0 "$hi") || return 1
  [ "$r0" != none ] && [ "$r1" != none ] || { echo "mpw$x.$kind: no capture with the widest pulse"; return 1; }
  both() {
    local w=$1 tag=$2 d h
    read -r d h < <(edge b_mpw${x}_${kind}0_$tag "$kind" 0 "$sc" "$(pv dslew)" 0 "$w") || return 2
    ok_ "$d" "$h" "$r0" || return 1
    read -r d h < <(edge b_mpw${x}_${kind}1_$tag "$kind" 1 "$sc" "$(pv dslew)" 0 "$w") || return 2
    ok_ "$d" "$h" "$r1"
  }
  if both "$lo" tri; then echo "mpw$x.$kind $lo"; return 0; fi
  for i in $(seq 1 12); do
    m=$(mid "$lo" "$hi")
    if both "$m" s$i; then hi=$m; else lo=$m; fi
  done
  echo "mpw$x.$kind $hi"
}
: > "$OUT/bisect.txt"
jobs_=()
run() { "$@" >> "$OUT/bisect.txt" 2>&1 & jobs_+=($!); if [ ${#jobs_[@]} -ge "$JOBS" ]; then wait "${jobs_[0]}"; jobs_=("${jobs_[@]:1}"); fi; }
run bisect_con setup_rise setup 1
run bisect_con setup_fall setup 0
run bisect_con hold_rise hold 0
run bisect_con hold_fall hold 1
for x in $(pv mpw.list); do run bisect_mpw "$x" high; run bisect_mpw "$x" low; done
wait
st=0
while read -r name v rest; do
  case $name in
    setup_*|hold_*) lv=$(pv "$name");;
    mpw*) lv=$(pv "$name");;
    *) echo "$name $v $rest"; st=1; continue;;
  esac
  if [ -n "$rest" ] || [ -z "$lv" ]; then echo "$name $v $rest"; st=1; continue; fi
  awk -v n="$name" -v v="$v" -v l="$lv" 'BEGIN { printf "%s independent %.5g ns, Liberty %.5g ns, difference %+.3g ns\n", n, v, l, l - v }'
done < "$OUT/bisect.txt"
exit $st
