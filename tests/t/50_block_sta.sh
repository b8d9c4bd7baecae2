#!/usr/bin/env bash
# C6 (the DITAP specification, §10), per-corner STA of the routed spine block: the verdict
# of block/sta_verdict.tcl on the reports of `make block-build` (build/block/sta/<corner>.rpt:
# OpenRCX parasitics per corner, OpenSTA with the Liberty and RC rules of the same row of
# §2) must be PASS: every corner's setup and hold worst slack >= 0, no limit of §12
# violated, every driver annotated, nothing from check_setup, no message while reading, and
# the sections of the falling-edge flops (paths captured at dfnt_tspc_1 and launched from it)
# each hold a path with a falling clock edge, every slack MET and none below the worst.
# Then the verdict must fail on planted reports made from tests/cases/block/sta_corner.rpt.in,
# each with one corner failing while the other two pass (ss setup -0.001, ff hold -0.001,
# one limit violator of each kind, an unannotated driver, a check_setup warning, a Liberty
# warning, a dangling pin that is not an unannotated driver), and on a missing, empty, cut-short, garbled or inconsistent report. Slack
# 0.000 (at the limit) passes. The worst setup and hold slack over the corners is checked on
# unequal inputs in both orders.
# reads: build/block/sta.rc
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
cd "$TOP" || exit 1
D=${TEST_DIR:-$TOP/build/tests/50_block_sta}
mkdir -p "$D"
V="tclsh $TOP/block/sta_verdict.tcl"
T=tests/cases/block/sta_corner.rpt.in
fails=0
bad() { echo "FAIL: $*"; fails=$((fails + 1)); }
. "$TOP/tests/cases/block/lib.sh"
[ -r "$T" ] || { echo "FAIL: no case template $T"; exit 1; }

# gen DIR CORNER SETUP HOLD [FSETUP FHOLD]: one report from the template; the first path of
# the sections fall_setup and fall_hold has slack FSETUP and FHOLD (default SETUP + 0.100 and
# HOLD + 0.100; their second paths keep 0.532 and 1.123, above every SETUP and HOLD used here)
gen() {
  local dir=$1 c=$2 s=$3 h=$4 lib rules sw=MET hw=MET fsw=MET fhw=MET
  local fs=${5:-$(awk -v v="$3" 'BEGIN { printf "%.3f", v + 0.1 }')}
  local fh=${6:-$(awk -v v="$4" 'BEGIN { printf "%.3f", v + 0.1 }')}
  case $c in
    tt) lib=typ_1p20V_25C;   rules=ihp-sg13g2.nom.magic.rules ;;
    ss) lib=slow_1p08V_125C; rules=ihp-sg13g2.max.magic.rules ;;
    ff) lib=fast_1p32V_m40C; rules=ihp-sg13g2.min.magic.rules ;;
  esac
  case $s in -*) sw=VIOLATED ;; esac
  case $h in -*) hw=VIOLATED ;; esac
  case $fs in -*) fsw=VIOLATED ;; esac
  case $fh in -*) fhw=VIOLATED ;; esac
  mkdir -p "$dir"
  sed -e "s/@CORNER@/$c/g" -e "s/@LIB@/$lib/g" -e "s/@RULES@/$rules/g" -e "s/@SETUP@/$s/g" \
      -e "s/@HOLD@/$h/g" -e "s/@SETUP_WORD@/$sw/g" -e "s/@HOLD_WORD@/$hw/g" \
      -e "s/@FSETUP@/$fs/g" -e "s/@FHOLD@/$fh/g" -e "s/@FSETUP_WORD@/$fsw/g" -e "s/@FHOLD_WORD@/$fhw/g" "$T" > "$dir/$c.rpt"
}
# three passing corners: tt 0.447/0.273, ss 0.300/0.150, ff 0.500/0.101
base() { gen "$D/$1" tt 0.447 0.273; gen "$D/$1" ss 0.300 0.150; gen "$D/$1" ff 0.500 0.101; }
run() { $V tt="$D/$1/tt.rpt" ss="$D/$1/ss.rpt" ff="$D/$1/ff.rpt" > "$D/$1.out" 2>&1; }

# expect NAME pass|fail [REGEX ...]: verdict on $D/NAME, and lines that must be printed
expect() {
  local name=$1 want=$2; shift 2
  run "$name"
  judge STA "$name" "$want" $? "$@"
}

# ---- the real run -------------------------------------------------------------------------
S=build/block/sta
$V tt=$S/tt.rpt ss=$S/ss.rpt ff=$S/ff.rpt > "$D/real.out" 2>&1
rc=$?
cat "$D/real.out"
if [ $rc -eq 0 ] && grep -q '^STA VERDICT: PASS$' "$D/real.out"; then echo "ok   real: STA of the routed block passes at tt, ss, ff"
else bad "real: STA verdict of the routed block (build/block/sta) is not PASS"; fi

# ---- planted cases --------------------------------------------------------------------------
base all_pass
expect all_pass pass '^corner tt setup_wns 0.447 hold_wns 0.273 : PASS$' \
  '^worst setup_wns 0.300 \(corner ss\)$' '^worst hold_wns 0.101 \(corner ff\)$'

base at_limit; gen "$D/at_limit" tt 0.000 0.000
expect at_limit pass '^corner tt setup_wns 0.000 hold_wns 0.000 : PASS$'

base ss_setup; gen "$D/ss_setup" ss -0.001 0.150
expect ss_setup fail '^corner tt .* : PASS$' '^corner ss setup_wns -0.001 .* : FAIL$' '^corner ff .* : PASS$' \
  '^FAIL ss: setup worst slack -0.001 < 0$'

base ff_hold; gen "$D/ff_hold" ff 0.500 -0.001
expect ff_hold fail '^corner tt .* : PASS$' '^corner ss .* : PASS$' '^corner ff .*hold_wns -0.001 : FAIL$' \
  '^FAIL ff: hold worst slack -0.001 < 0$'

# one limit violator of each kind (§12), each in one corner
base tt_slew
sed -i 's/^== limits$/== limits\nmax slew\n\nPin                                     Limit     Slew    Slack\n---------------------------------------------------------------\nu_kff0\/RESET_B                          0.500    0.501   -0.001 (VIOLATED)\n/' "$D/tt_slew/tt.rpt"
expect tt_slew fail '^corner tt .* : FAIL$' '^corner ss .* : PASS$' '^FAIL tt: limit violation: .u_kff0/RESET_B'
base ss_cap
sed -i 's/^== limits$/== limits\nmax capacitance\n\nPin                                     Limit      Cap    Slack\n---------------------------------------------------------------\ninput1\/X                                0.300    0.301   -0.001 (VIOLATED)\n/' "$D/ss_cap/ss.rpt"
expect ss_cap fail '^corner ss .* : FAIL$' '^corner tt .* : PASS$' '^FAIL ss: limit violation: .input1/X'
base ff_fanout
sed -i 's/^== limits$/== limits\nmax fanout\n\nPin                                   Limit Fanout  Slack\n---------------------------------------------------------\ninput1\/X                                  8      9     -1 (VIOLATED)\n/' "$D/ff_fanout/ff.rpt"
expect ff_fanout fail '^corner ff .* : FAIL$' '^corner tt .* : PASS$' '^FAIL ff: limit violation: .input1/X'

base unannotated
sed -i 's/^Found 0 unannotated drivers\.$/Found 1 unannotated drivers.\n u_tspc0\/Q_N/' "$D/unannotated/ss.rpt"
expect unannotated fail '^corner ss .* : FAIL$' '^FAIL ss: driver u_tspc0/Q_N has a net but no parasitics$'
# a dummy clock load whose output has no net is not a missing parasitic; a pin said to be
# dangling that is not an unannotated driver is refused
base dangling_ok
sed -i 's/^Found 0 unannotated drivers\.$/Found 1 unannotated drivers.\n clkload0\/X/; s/^== dangling$/== dangling\nclkload0\/X no net/' "$D/dangling_ok/tt.rpt"
expect dangling_ok pass '^corner tt .* : PASS$'
base dangling_bad
sed -i 's/^== dangling$/== dangling\nclkload0\/X no net/' "$D/dangling_bad/tt.rpt"
expect dangling_bad fail '^FAIL tt: dangling pin clkload0/X is not an unannotated driver$'
base check_setup
sed -i 's/^== check_setup$/== check_setup\nWarning: There is 1 unconstrained endpoint./' "$D/check_setup/tt.rpt"
expect check_setup fail '^FAIL tt: check_setup: '
base lib_warning
sed -i 's/^== read$/== read\nWarning: ditap_fast_1p32V_m40C.lib line 12, library missing default_max_transition./' "$D/lib_warning/ff.rpt"
expect lib_warning fail '^FAIL ff: message while reading'

# worst over the corners, unequal inputs in both orders (fails if min and max change places)
base order_a; gen "$D/order_a" tt 0.300 0.200; gen "$D/order_a" ss 0.100 0.250
expect order_a pass '^worst setup_wns 0.100 \(corner ss\)$' '^worst hold_wns 0.101 \(corner ff\)$'
base order_b; gen "$D/order_b" tt 0.100 0.250; gen "$D/order_b" ss 0.300 0.200
expect order_b pass '^worst setup_wns 0.100 \(corner tt\)$' '^worst hold_wns 0.101 \(corner ff\)$'
base order_c; gen "$D/order_c" tt 0.447 0.050; gen "$D/order_c" ff 0.500 0.090
expect order_c pass '^worst hold_wns 0.050 \(corner tt\)$' '^worst setup_wns 0.300 \(corner ss\)$'
base order_d; gen "$D/order_d" tt 0.447 0.090; gen "$D/order_d" ff 0.500 0.050
expect order_d pass '^worst hold_wns 0.050 \(corner ff\)$'
# two corners failing, unequal, both orders: the worst is the most negative
base neg_a; gen "$D/neg_a" tt -0.010 0.273; gen "$D/neg_a" ss -0.200 0.150
expect neg_a fail '^worst setup_wns -0.200 \(corner ss\)$' '^FAIL ss: setup worst slack -0.200 < 0$' '^FAIL tt: setup worst slack -0.010 < 0$'
base neg_b; gen "$D/neg_b" tt -0.200 0.273; gen "$D/neg_b" ss -0.010 0.150
expect neg_b fail '^worst setup_wns -0.200 \(corner tt\)$' '^FAIL tt: setup worst slack -0.200 < 0$' '^FAIL ss: setup worst slack -0.010 < 0$'

# the falling-edge sections: a falling clock edge in each, every path MET and not below the
# corner's worst slack; one corner planted at a time
base fall_at_worst; gen "$D/fall_at_worst" tt 0.447 0.273 0.447 0.273
expect fall_at_worst pass '^corner tt setup_wns 0.447 hold_wns 0.273 : PASS$'
base fall_setup_rise; sed -i '/^== fall_setup$/,/^== fall_hold$/s/clock clk (fall edge)/clock clk (rise edge)/' "$D/fall_setup_rise/tt.rpt"
expect fall_setup_rise fail '^corner tt .* : FAIL$' '^corner ss .* : PASS$' '^FAIL tt: fall_setup: no path with a falling clock edge$'
base fall_hold_rise; sed -i '/^== fall_hold$/,/^== worst$/s/clock clk (fall edge)/clock clk (rise edge)/' "$D/fall_hold_rise/ff.rpt"
expect fall_hold_rise fail '^corner ff .* : FAIL$' '^corner tt .* : PASS$' '^FAIL ff: fall_hold: no path with a falling clock edge$'
base fall_setup_neg; gen "$D/fall_setup_neg" ss 0.300 0.150 -0.001 0.250
expect fall_setup_neg fail '^corner ss .* : FAIL$' '^corner tt .* : PASS$' '^FAIL ss: fall_setup path slack -0.001 VIOLATED$'
base fall_hold_below; gen "$D/fall_hold_below" tt 0.447 0.273 0.547 0.272
expect fall_hold_below fail '^corner tt .* : FAIL$' '^corner ff .* : PASS$' '^FAIL tt: fall_hold path slack 0.272 below the worst slack 0.273$'
base no_fall; awk '/^== fall_setup$/{skip=1; next} /^== fall_hold$/{skip=0} !skip' "$D/no_fall/ss.rpt" > "$D/no_fall/x" && mv "$D/no_fall/x" "$D/no_fall/ss.rpt"
expect no_fall fail '^FAIL ss: sections'

# missing, empty, cut short, garbled, inconsistent, a section left out
base missing; rm -f "$D/missing/ss.rpt"
expect missing fail '^FAIL ss: cannot read report'
base empty; : > "$D/empty/tt.rpt"
expect empty fail '^FAIL tt: first line'
base cut; head -n 60 "$D/cut/ff.rpt" > "$D/cut/x" && mv "$D/cut/x" "$D/cut/ff.rpt"
expect cut fail '^FAIL ff: sections'
base garbled; sed -i 's/^Path Type: min$/Path Type: min\n#@! 0x7f garbage/' "$D/garbled/tt.rpt"
expect garbled fail "^FAIL tt: hold: unparsed line '#@! 0x7f garbage'$"
base inconsistent; sed -i 's/^worst slack max 0.300$/worst slack max 0.900/' "$D/inconsistent/ss.rpt"
expect inconsistent fail '^FAIL ss: setup worst slack 0.900 differs from the least path slack 0.300$'
base met_negative; sed -i 's/^            0.500   slack (MET)$/            -0.500   slack (MET)/; s/^worst slack max 0.500$/worst slack max -0.500/' "$D/met_negative/ff.rpt"
expect met_negative fail '^FAIL ff: setup path slack -0.500 marked MET$'
base no_hold; awk '/^== hold$/{skip=1; next} /^== worst$/{skip=0} !skip' "$D/no_hold/tt.rpt" > "$D/no_hold/x" && mv "$D/no_hold/x" "$D/no_hold/tt.rpt"
expect no_hold fail '^FAIL tt: sections'
base wrong_corner; cp "$D/wrong_corner/tt.rpt" "$D/wrong_corner/ss.rpt"
expect wrong_corner fail "^FAIL ss: first line is '== ditap_sta corner tt'" '^worst setup_wns unknown \(no slack read at corner ss\)$'
base no_paths; sed -i '/^== setup$/,/^== hold$/{/^== setup$/!{/^== hold$/!d}}' "$D/no_paths/ss.rpt"; sed -i 's/^== setup$/== setup\nNo paths found./' "$D/no_paths/ss.rpt"
expect no_paths fail '^FAIL ss: setup: '

echo "$fails failure(s)"
[ "$fails" -eq 0 ]
