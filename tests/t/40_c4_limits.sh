#!/usr/bin/env bash
# C4 comparer (signoff/cosim/compare.tcl), the one parser of the C4 verdict, on outputs made
# here from the real C4 stimulus files (tests/cases/cosim/synth.tcl), then damaged one way
# at a time. Checks each limit from both sides (0.2 and 0.8 VDD, the plausible range -0.2 to
# 1.2 VDD, the least sample count), a single failing corner while the other passes (both
# orders), every kind of missing or garbled input, and the reported worst sample on unequal
# inputs in both orders. A failing case counts only when its "C4 FAIL" line names the
# planted fault (the corner and what failed there: the failed samples, the missing or
# garbled file or line, the exit status); where a sample fails, the comparer's line for that
# sample is required too (expect_line).
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
cd "$TOP" || exit 1
D=${TEST_DIR:-$TOP/build/tests/40_c4_limits}
mkdir -p "$D"
. tests/cases/faults/harness.sh
CMP=signoff/cosim/compare.tcl

base=$D/synth
rm -rf "$base"; mkdir -p "$base"
echo 0 > "$base/compile.rc"
for c in tt ss; do
  mkdir -p "$base/$c"
  tclsh signoff/cosim/stim.tcl "$c" "$base/$c/stim.txt" || { bad "stim.tcl $c failed"; exit 1; }
  tclsh tests/cases/cosim/synth.tcl "$base/$c/stim.txt" "$base/$c" || { bad "synth.tcl $c failed"; exit 1; }
done
vdd() { awk '/^# vdd /{print $3}' "$base/$1/stim.txt"; }
# first sample index whose model output is $2 in corner $1
first_q() { awk -v q="$2" '$1=="C4SAMPLE" && $3==q {print $2; exit}' "$base/$1/digital.out"; }
nth_q() { awk -v q="$2" -v n="$3" '$1=="C4SAMPLE" && $3==q && ++i==n {print $2; exit}' "$base/$1/digital.out"; }
calc() { awk "BEGIN{printf \"%.6f\", $1}"; }

# setf DIR CORNER FILE K FIELD VALUE: replace one field of the line "C4SAMPLE K ..."
setf() {
  local f=$1/$2/$3
  awk -v k="$4" -v i="$5" -v v="$6" '$1=="C4SAMPLE" && $2==k {$i=v} {print}' "$f" > "$f.new" && mv "$f.new" "$f"
}
# delk DIR CORNER FILE K: remove the line "C4SAMPLE K ..."
delk() {
  local f=$1/$2/$3
  awk -v k="$4" '!($1=="C4SAMPLE" && $2==k)' "$f" > "$f.new" && mv "$f.new" "$f"
}
# truncate DIR N: keep the first N samples in every corner (stimulus list and outputs)
truncate_to() {
  local c f
  for c in tt ss; do
    f=$1/$c/stim.txt
    awk -v n="$2" '/^# sample /{if ($3+0 >= n) next} /^# samples /{print "# samples " n; next} {print}' "$f" > "$f.new" && mv "$f.new" "$f"
    tclsh tests/cases/cosim/synth.tcl "$f" "$1/$c" || return 1
  done
}

# run NAME pass MODIFIER... | run NAME fail REGEX MODIFIER... ; then optional pattern checks
# with expect_line. A fail needs a "C4 FAIL" line that matches REGEX.
last=""
run() {
  local name=$1 want=$2 re=""; shift 2
  if [ "$want" = fail ]; then re=$1; shift; [ -n "$re" ] || { bad "$name: bad case: no REGEX names the planted fault"; return; }; fi
  local d=$D/$name
  rm -rf "$d"; cp -r "$base" "$d"
  "$@" "$d" || { bad "$name: could not make the case"; return; }
  tclsh "$CMP" "$d" > "$d.out" 2>&1
  local rc=$?
  last=$d.out
  if [ "$want" = pass ] && [ $rc -eq 0 ] && grep -q '^C4 PASS' "$d.out"; then ok "$name passes"
  elif [ "$want" = fail ] && [ $rc -ne 0 ] && grep '^C4 FAIL' "$d.out" | grep -qE -- "$re" && ! grep -q '^C4 PASS' "$d.out"; then
    ok "$name fails: $(grep '^C4 FAIL' "$d.out" | head -n 1)"
  else bad "$name: expected $want, got exit $rc"; sed 's/^/    /' "$d.out"; fi
}
expect_line() {  # PATTERN: the last case's output must hold a line matching it
  grep -qE "$1" "$last" || { bad "$(basename "$last" .out): no line matching '$1'"; sed 's/^/    /' "$last"; }
}
clean_line() { expect_line "^C4 $1: [0-9]+ samples compared, 0 differ, 0 undecided"; }

nothing() { :; }
run undamaged pass nothing
clean_line tt; clean_line ss

# ---- limits, each side, one corner failing while the other passes -------------------------

case_val() {  # NAME EXPECT CORNER FILE K FIELD VALUE [REGEX]: a fail without REGEX must fail
              # on that corner's samples alone ("C4 FAIL: CORNER: 1 failed samples")
  local name=$1 want=$2 c=$3 file=$4 k=$5 i=$6 v=$7 re=${8:-}
  mod() { setf "$1" "$c" "$file" "$k" "$i" "$v"; }
  if [ "$want" = fail ]; then run "$name" fail "${re:-^C4 FAIL: $c: 1 failed samples\$}" mod
  else run "$name" "$want" mod; fi
}
for c in tt ss; do
  o=$([ $c = tt ] && echo ss || echo tt)
  V=$(vdd $c); k1=$(first_q $c 1); k0=$(first_q $c 0)
  # 0.8 VDD: a 1 just above it is decided, just below it undecided
  case_val "${c}_q1_above_0.8"  pass $c analog.out "$k1" 3 "$(calc "0.8*$V+0.001")"
  case_val "${c}_q1_below_0.8"  fail $c analog.out "$k1" 3 "$(calc "0.8*$V-0.001")"
  expect_line "^C4 $c:   sample $k1 .*undecided"; clean_line $o
  # 0.2 VDD: a 0 just below it is decided, just above it undecided
  case_val "${c}_q0_below_0.2"  pass $c analog.out "$k0" 3 "$(calc "0.2*$V-0.001")"
  case_val "${c}_q0_above_0.2"  fail $c analog.out "$k0" 3 "$(calc "0.2*$V+0.001")"
  expect_line "^C4 $c:   sample $k0 .*undecided"; clean_line $o
  # plausible range: 1.2 VDD and -0.2 VDD, each side
  case_val "${c}_q1_below_1.2"  pass $c analog.out "$k1" 3 "$(calc "1.2*$V-0.001")"
  case_val "${c}_q1_above_1.2"  fail $c analog.out "$k1" 3 "$(calc "1.2*$V+0.001")"
  expect_line "^C4 $c:   sample $k1 .*not plausible"; clean_line $o
  case_val "${c}_q0_above_-0.2" pass $c analog.out "$k0" 3 "$(calc "-0.2*$V+0.001")"
  case_val "${c}_q0_below_-0.2" fail $c analog.out "$k0" 3 "$(calc "-0.2*$V-0.001")"
  expect_line "^C4 $c:   sample $k0 .*not plausible"; clean_line $o
  # one compared bit differs: model output, analog output, analog CLK, analog D
  case_val "${c}_model_bit_flipped"  fail $c digital.out "$k1" 3 0
  expect_line "^C4 $c:   sample $k1 .*analog output 1 .* model 0"; clean_line $o
  case_val "${c}_analog_q_flipped"   fail $c analog.out "$k1" 3 0
  expect_line "^C4 $c:   sample $k1 .*analog output 0 .* model 1"; clean_line $o
  case_val "${c}_analog_clk_flipped" fail $c analog.out "$k1" 4 "$(calc "$V*(1-$(awk -v k="$k1" '$1=="C4SAMPLE"&&$2==k{print $4}' "$base/$c/digital.out"))")"
  expect_line "^C4 $c:   sample $k1 .*analog CLK"; clean_line $o
  case_val "${c}_analog_d_flipped"   fail $c analog.out "$k1" 5 "$(calc "$V*(1-$(awk -v k="$k1" '$1=="C4SAMPLE"&&$2==k{print $5}' "$base/$c/digital.out"))")"
  expect_line "^C4 $c:   sample $k1 .*analog D"; clean_line $o
  case_val "${c}_model_x"            fail $c digital.out "$k1" 3 x
  expect_line "^C4 $c:   sample $k1 .*model output 'x'"; clean_line $o
  case_val "${c}_analog_not_number"  fail $c analog.out "$k1" 3 "1.2.3" "^C4 FAIL: $c: analog sample $k1 not a number: 'C4SAMPLE $k1 1\.2\.3 "
  case_val "${c}_model_not_logic"    fail $c digital.out "$k1" 3 2 "^C4 FAIL: $c: digital sample $k1 not a logic value: 'C4SAMPLE $k1 2 "
  # missing, repeated and unfinished output
  n=$(grep -c '^C4SAMPLE' "$base/$c/analog.out")
  mod() { delk "$1" $c analog.out 5; };  run "${c}_analog_line_missing" fail "^C4 FAIL: $c: analog output has $((n - 1)) samples, $n expected" mod
  mod() { delk "$1" $c digital.out 5; }; run "${c}_model_line_missing" fail "^C4 FAIL: $c: digital output has $((n - 1)) samples, $n expected" mod
  mod() { grep -v '^C4END' "$1/$c/analog.out" > "$1/x" && mv "$1/x" "$1/$c/analog.out"; }; run "${c}_analog_no_end" fail "^C4 FAIL: $c: analog output has no end line" mod
  mod() { grep -m1 '^C4SAMPLE' "$1/$c/analog.out" >> "$1/$c/analog.out"; }; run "${c}_analog_sample_twice" fail "^C4 FAIL: $c: analog sample [0-9]+ twice" mod
  mod() { : > "$1/$c/analog.out"; }; run "${c}_analog_empty" fail "^C4 FAIL: $c: analog output has no end line" mod
  mod() { rm -f "$1/$c/analog.out"; }; run "${c}_analog_missing" fail "^C4 FAIL: $c: analog\.out missing" mod
  mod() { rm -f "$1/$c/digital.out"; }; run "${c}_model_missing" fail "^C4 FAIL: $c: digital\.out missing" mod
  mod() { sed -i 's/^C4THREADS 1$/C4THREADS 2/' "$1/$c/analog.out"; }; run "${c}_two_threads" fail "^C4 FAIL: $c: ngspice ran with num_threads '2', 1 expected" mod
  mod() { sed -i '/^C4THREADS/d' "$1/$c/analog.out"; }; run "${c}_threads_unknown" fail "^C4 FAIL: $c: ngspice ran with num_threads '', 1 expected" mod
  mod() { echo "C4SAMPLE junk" >> "$1/$c/analog.out"; }; run "${c}_analog_line_garbled" fail "^C4 FAIL: $c: analog line not parsed: 'C4SAMPLE junk'" mod
  for r in deck analog digital; do
    case $r in deck) who="deck writer" ;; analog) who=ngspice ;; digital) who=vvp ;; esac
    mod() { echo 1 > "$1/$c/$r.rc"; }; run "${c}_${r}_exit_1" fail "^C4 FAIL: $c: $who exited with '1'" mod
    mod() { rm -f "$1/$c/$r.rc"; };    run "${c}_${r}_rc_missing" fail "^C4 FAIL: $c: $r\.rc missing" mod
  done
  mod() { rm -rf "$1/$c"; }; run "${c}_corner_missing" fail "^C4 FAIL: $c: stim\.txt missing" mod
  mod() { rm -f "$1/$c/stim.txt"; }; run "${c}_stim_missing" fail "^C4 FAIL: $c: stim\.txt missing" mod
  mod() { sed -i '/^# sample 3 /d' "$1/$c/stim.txt"; }; run "${c}_stim_sample_missing" fail "^C4 FAIL: $c: stimulus sample 4 out of order" mod
done
mod() { echo 1 > "$1/compile.rc"; }; run model_compile_failed fail "^C4 FAIL: model: iverilog exited with '1'" mod
mod() { rm -f "$1/compile.rc"; };    run model_compile_rc_missing fail "^C4 FAIL: model: compile\.rc missing" mod

# ---- the least sample count (64), each side -------------------------------------------------
mod() { truncate_to "$1" 64; }; run samples_64 pass mod
mod() { truncate_to "$1" 62; }; run samples_62 fail "^C4 FAIL: tt: 62 samples, fewer than the least 64; ss: 62 samples, fewer than the least 64" mod
expect_line "fewer than the least 64"

# ---- a model output that never changes proves nothing ---------------------------------------
const1() {
  local c
  for c in tt ss; do
    awk '$1=="C4SAMPLE"{$3=1} {print}' "$1/$c/digital.out" > "$1/x" && mv "$1/x" "$1/$c/digital.out"
    V=$(vdd $c)
    awk -v v="$V" '$1=="C4SAMPLE"{$3=v} {print}' "$1/$c/analog.out" > "$1/x" && mv "$1/x" "$1/$c/analog.out"
  done
}
run output_constant fail "^C4 FAIL: tt: 1 failed samples; ss: 1 failed samples" const1
expect_line "does not take both values"

# ---- the reported worst sample, unequal inputs in both orders ---------------------------------
for c in tt ss; do
  V=$(vdd $c); a=$(nth_q $c 1 1); b=$(nth_q $c 1 2); z=$(first_q $c 0)
  mod() { setf "$1" $c analog.out "$a" 3 "$(calc "$V-0.10")"; setf "$1" $c analog.out "$b" 3 "$(calc "$V-0.05")"; }
  run "${c}_worst_first" pass mod;  expect_line "^C4 $c: .*worst sample $a \("
  mod() { setf "$1" $c analog.out "$a" 3 "$(calc "$V-0.05")"; setf "$1" $c analog.out "$b" 3 "$(calc "$V-0.10")"; }
  run "${c}_worst_second" pass mod; expect_line "^C4 $c: .*worst sample $b \("
  mod() { setf "$1" $c analog.out "$a" 3 "$(calc "$V-0.10")"; setf "$1" $c analog.out "$z" 3 0.12; }
  run "${c}_worst_zero" pass mod;   expect_line "^C4 $c: .*worst sample $z \("
  mod() { setf "$1" $c analog.out "$a" 3 "$(calc "$V-0.12")"; setf "$1" $c analog.out "$z" 3 0.10; }
  run "${c}_worst_one" pass mod;    expect_line "^C4 $c: .*worst sample $a \("
done

echo "40_c4_limits: $fails failed checks"
[ "$fails" -eq 0 ]
