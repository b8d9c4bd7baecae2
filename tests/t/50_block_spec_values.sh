#!/usr/bin/env bash
# The spine block's SDC, derates, limits and STA corner-RC pairs against the DITAP
# specification's machine-read tables, §2 and §12 (block/spec_values.tcl), read beside the
# repository (../shared/spec) or from $DITAP_SPEC.
#  1. the real files (block/ditap_spine.sdc, block/corners.tcl) and the STA run of
#     `make block-build` (build/block/sta: Liberty and RC rules each corner read) must pass;
#  2. each planted copy must fail, naming the changed value: block/ with one patch of
#     tests/patches/block/spec_*.patch (a period, an uncertainty, a derate, a limit, an
#     output delay, one corner-RC pair swapped), each applied exactly (no fuzz) and required
#     to change only its file and, there, the value it is written for, from the value of
#     block/ to the planted one (read here from the patched copy, named on failure);
#     the STA run with the ss report naming
#     the min rules, with the tt report reading the ss Liberty, with the ff extraction log
#     naming the max rules; the specification without §12, and with §12's period changed.
# reads: build/block/sta.rc
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
cd "$TOP" || exit 1
D=${TEST_DIR:-$TOP/build/tests/50_block_spec_values}
mkdir -p "$D"
SPEC=${DITAP_SPEC:-$TOP/../shared/spec/ditap-specification.md}
STA=$TOP/build/block/sta
CHECK="tclsh $TOP/block/spec_values.tcl"
fails=0
bad() { echo "FAIL: $*"; fails=$((fails + 1)); }

# $1 name, $2 expected exit (0 pass, 1 fail), $3 expected output line (regex, for a fail);
# the rest: the checker's arguments
expect() {
  local name=$1 want=$2 line=$3; shift 3
  $CHECK "$@" > "$D/$name.out" 2>&1
  local rc=$?
  if [ "$want" = 0 ]; then
    if [ $rc -eq 0 ] && grep -q '^SPEC VALUES: PASS$' "$D/$name.out"; then echo "ok   $name: passes"
    else bad "$name: expected a pass, exit $rc"; sed 's/^/    | /' "$D/$name.out" | grep FAIL; fi
  else
    # a planted case fails for its own reason: its failure line (tests/cases/expect_fail.sh)
    # names the changed value
    local hit
    if [ -z "$line" ]; then bad "$name: bad case: no expected failure line names the planted value"; return; fi
    hit=$(names_failure "$D/$name.out" "$line")
    if [ $rc -ne 0 ] && grep -q '^SPEC VALUES: FAIL$' "$D/$name.out" && [ -n "$hit" ]; then
      echo "ok   $name: fails ($hit)"
    else bad "$name: expected a failure with a failure line matching '$line', exit $rc"; sed 's/^/    | /' "$D/$name.out"; fi
  fi
}
. "$TOP/tests/cases/expect_fail.sh"

[ -r "$SPEC" ] || { echo "FAIL: cannot read the DITAP specification at $SPEC"; exit 1; }

# 1. the real files and run
expect real 0 "" "$SPEC" block/ditap_spine.sdc block/corners.tcl "$STA"

# 2a. planted copies of block/ (one patch each)
declare -A want=(
  [spec_period]='^FAIL spine block clk period \(ns\): SDC 2\.100, specification 2\.000$'
  [spec_uncertainty]='^FAIL clock uncertainty, hold \(ns\): SDC 0\.025, specification 0\.020$'
  [spec_derate]='^FAIL timing derate, late: SDC 1\.10, specification 1\.05$'
  [spec_limit]='^FAIL max capacitance \(pF\): SDC 0\.350, specification 0\.300$'
  [spec_iodelay]='^FAIL output delay \(ns, 20 % of 2\.000\): SDC 0\.5, specification 0\.4$'
  [spec_rcpair]='^FAIL ss: RC rules ihp-sg13g2\.min\.magic\.rules, §2 says ihp-sg13g2\.max\.magic\.rules$'
)
# the value each patch is written for: FILE|VALUE|in block/|in the patched copy (";" between two)
declare -A change=(
  [spec_period]='block/ditap_spine.sdc|set clk_period|2.000|2.100'
  [spec_uncertainty]='block/ditap_spine.sdc|set unc_hold|0.020|0.025'
  [spec_derate]='block/ditap_spine.sdc|set derate_late|1.05|1.10'
  [spec_limit]='block/ditap_spine.sdc|set max_cap|0.300|0.350'
  [spec_iodelay]='block/ditap_spine.sdc|set_output_delay|$clk_period * $io_pct / 100.0|$clk_period * 25 / 100.0'
  [spec_rcpair]='block/corners.tcl|rules ss|ihp-sg13g2.max.magic.rules|ihp-sg13g2.min.magic.rules;block/corners.tcl|rules ff|ihp-sg13g2.min.magic.rules|ihp-sg13g2.max.magic.rules'
)
# value_of FILE VALUE: "set NAME" (the value of a Tcl set line), "set_output_delay" (the
# expression of the output delay), "rules CORNER" (the RC rules of a corner of corners.tcl)
value_of() {
  case $2 in
    "set "*) awk -v n="${2#set }" '$1 == "set" && $2 == n { print $3 }' "$1" ;;
    set_output_delay) sed -n 's/^set_output_delay \[expr {\(.*\)}\] .*/\1/p' "$1" ;;
    "rules "*) awk -v c="${2#rules }" '$1 == c && NF == 4 { v = $4; sub(/}$/, "", v); print v }' "$1" ;;
  esac
}
# changed NAME: the patched copy differs from block/ in the patch's file only, and there in
# the value(s) it is written for (one line each, no other), from the value in block/ to
# the planted one
changed() {
  local name=$1 c f what was now a b files ok=1
  files=$(diff -rq block "$D/$name/block" 2>&1 | sed -n 's|^Files block/\([^ ]*\) and .* differ$|block/\1|p' | sort -u | tr '\n' ' ')
  [ -n "$files" ] || { bad "$name: the patched copy does not differ from block/"; return 1; }
  [ "$(diff -rq block "$D/$name/block" | grep -vc '^Files .* differ$')" = 0 ] || { bad "$name: the patch adds or removes files: $(diff -rq block "$D/$name/block" | grep -v '^Files .* differ$' | head -n 2)"; ok=0; }
  local IFS=';'
  for c in ${change[$name]}; do
    IFS='|' read -r f what was now <<< "$c"
    a=$(value_of "$f" "$what"); b=$(value_of "$D/$name/$f" "$what")
    if [ "$a" != "$was" ]; then bad "$name: $what in $f is '$a', not the '$was' the patch is written for"; ok=0
    elif [ "$b" != "$now" ]; then bad "$name: $what in $f is '$b' after the patch, not '$now': the intended value did not change"; ok=0
    else echo "ok   $name: $what in $f changed from $a to $b"; fi
    files=${files/"$f "/}
  done
  [ -z "${files// /}" ] || { bad "$name: the patch also changes $files"; ok=0; }
  # one changed line for each value it is written for, and no other
  local nv nl
  nv=$(printf '%s\n' "${change[$name]}" | tr ';' '\n' | grep -c .)
  nl=$(diff -r block "$D/$name/block" | grep -c '^>')
  [ "$nl" = "$nv" ] || { bad "$name: the patch changes $nl line(s), not the $nv of its value(s)"; ok=0; }
  [ $ok = 1 ]
}
n=0
for p in tests/patches/block/spec_*.patch; do
  name=$(basename "$p" .patch)
  [ -n "${want[$name]:-}" ] || { bad "$name: no expected failure line in this test"; continue; }
  [ -n "${change[$name]:-}" ] || { bad "$name: no changed value stated in this test"; continue; }
  rm -rf "$D/$name" && mkdir -p "$D/$name" && cp -r block "$D/$name/"
  if ! patch -p1 -d "$D/$name" --forward --batch --fuzz=0 --no-backup-if-mismatch -r - < "$p" > "$D/$name.patch.out" 2>&1; then
    bad "$name: the patch does not apply exactly (no fuzz)"; cat "$D/$name.patch.out"; continue
  fi
  changed "$name" || continue
  expect "$name" 1 "${want[$name]}" "$SPEC" "$D/$name/block/ditap_spine.sdc" "$D/$name/block/corners.tcl"
  n=$((n + 1))
done
[ "$n" -eq "${#want[@]}" ] || bad "$n of ${#want[@]} planted block copies ran"

# 2b. planted copies of the STA run
if [ -d "$STA" ]; then
  cp_run() { rm -rf "$D/$1" && cp -r "$STA" "$D/$1"; }
  cp_run run_ss_rules
  sed -i 's/^== rc_rules ihp-sg13g2\.max\.magic\.rules$/== rc_rules ihp-sg13g2.min.magic.rules/' "$D/run_ss_rules/ss.rpt"
  expect run_ss_rules 1 '^FAIL ss: STA report names RC rules' "$SPEC" block/ditap_spine.sdc block/corners.tcl "$D/run_ss_rules"
  cp_run run_tt_lib
  sed -i 's/sg13g2_stdcell_typ_1p20V_25C\.lib$/sg13g2_stdcell_slow_1p08V_125C.lib/' "$D/run_tt_lib/tt.rpt"
  expect run_tt_lib 1 '^FAIL tt: STA read Liberty' "$SPEC" block/ditap_spine.sdc block/corners.tcl "$D/run_tt_lib"
  cp_run run_ff_ext
  sed -i 's/ihp-sg13g2\.min\.magic\.rules$/ihp-sg13g2.max.magic.rules/' "$D/run_ff_ext/ff.ext.log"
  expect run_ff_ext 1 '^FAIL ff: parasitics extracted with' "$SPEC" block/ditap_spine.sdc block/corners.tcl "$D/run_ff_ext"
  cp_run run_missing; rm -f "$D/run_missing/ss.rpt"
  expect run_missing 1 '^FAIL ss: cannot read' "$SPEC" block/ditap_spine.sdc block/corners.tcl "$D/run_missing"
else
  bad "no STA run at $STA (make block-build)"
fi

# 2c. damaged copies of the specification
awk '/^## §12 /{skip=1; next} /^## §/{skip=0} !skip' "$SPEC" > "$D/spec_no12.md"
expect spec_no12 1 '^FAIL §12 table header' "$D/spec_no12.md" block/ditap_spine.sdc block/corners.tcl
sed 's/^| spine block clk period | 2\.000 | ns |$/| spine block clk period | 2.500 | ns |/' "$SPEC" > "$D/spec_period.md"
cmp -s "$SPEC" "$D/spec_period.md" && bad "spec_period: the §12 period row was not found to change"
expect spec_period_changed 1 '^FAIL spine block clk period \(ns\): SDC 2\.000, specification 2\.500$' \
  "$D/spec_period.md" block/ditap_spine.sdc block/corners.tcl

echo "$fails failure(s)"
[ "$fails" -eq 0 ]
