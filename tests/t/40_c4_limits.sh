#!/usr/bin/env bash
# C4 comparer (signoff/cosim/compare.tcl), the one parser of the C4 verdict, on outputs made
# here from the real C4 stimulus files (tests/cases/cosim/synth.tcl: ngspice and two Verilog
# benches, 'model' and 'view', as a correct run of an inverting flop gives them), with the
# committed model source and Verilog view of dfpt_tspc_1 as the benches' compiled texts;
# then damaged one way at a time. Checks each limit from both sides (0.2 and 0.8 VDD, the
# plausible range -0.2 to 1.2 VDD, the least sample count; the specify delays, setup, hold,
# width and period limits that the stimulus gives), a single failing corner while the other
# passes (both orders), one failing bench while the other passes (both), an output that
# changes after the inactive clock edge (a rising-edge and a falling-edge stimulus), every
# kind of missing or garbled input, a view without the cell's module, a missing view file
# and a stale run, and the reported worst sample and least output-to-sample time on unequal
# inputs in both orders. The stimulus writer (signoff/cosim/stim.tcl) takes the active edge
# from a cell's characterisation data and refuses data without a readable edge.
# A failing case counts only when its "C4 FAIL" line names the planted fault (the corner,
# the bench and what failed there: the failed samples, the missing or garbled file or line,
# the exit status, the specify figure); where a sample fails, the comparer's line for that
# sample is required too (expect_line: corner, bench, sample, pin, expected and got).
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
cd "$TOP" || exit 1
D=${TEST_DIR:-$TOP/build/tests/40_c4_limits}
mkdir -p "$D"
. tests/cases/faults/harness.sh
CMP=signoff/cosim/compare.tcl
C=dfpt_tspc_1
CFG=cells/$C/char.tcl
MODEL=$TOP/cells/$C/$C.v
VIEW=$TOP/views/verilog/ditap.v
[ -f "$MODEL" ] && [ -f "$VIEW" ] && [ -f "$CFG" ] || { bad "no $MODEL, $VIEW or $CFG"; exit 1; }

# mkbase DIR CHAR [SYNTH-ARGS...]: a run folder made from the stimulus of CHAR's edge
mkbase() {
  local b=$1 cfg=$2 c; shift 2
  rm -rf "$b"; mkdir -p "$b"
  printf 'cell %s\noutput Q_N\nbench model %s\nbench view %s\n' $C "$MODEL" "$VIEW" > "$b/benches.txt"
  cp "$MODEL" "$b/model.v"; cp "$VIEW" "$b/view.v"
  echo 0 > "$b/model.compile.rc"; echo 0 > "$b/view.compile.rc"
  for c in tt ss; do
    mkdir -p "$b/$c"
    tclsh signoff/cosim/stim.tcl "$c" "$b/$c/stim.txt" "$cfg" || return 1
    tclsh tests/cases/cosim/synth.tcl "$b/$c/stim.txt" "$b/$c" "$@" || return 1
  done
}
base=$D/synth
mkbase "$base" "$CFG" || { bad "could not make the synthetic run"; exit 1; }
vdd() { awk '/^# vdd /{print $3}' "$base/$1/stim.txt"; }
# first sample index whose model output is $2 in corner $1
first_q() { awk -v q="$2" '$1=="C4SAMPLE" && $3==q {print $2; exit}' "$base/$1/model.out"; }
nth_q() { awk -v q="$2" -v n="$3" '$1=="C4SAMPLE" && $3==q && ++i==n {print $2; exit}' "$base/$1/model.out"; }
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
# viewsed DIR SED-EXPR: the view of the run DIR replaced by a changed copy (its file and
# the compiled text alike, so that the run is not stale); the copy must differ
viewsed() {
  sed "$2" "$VIEW" > "$1/view.src.v" && cp "$1/view.src.v" "$1/view.v" || return 1
  sed -i "s|^bench view .*|bench view $1/view.src.v|" "$1/benches.txt"
  ! cmp -s "$1/view.v" "$VIEW"
}

# run NAME pass MODIFIER... | run NAME fail REGEX MODIFIER... ; then optional pattern checks
# with expect_line. A fail needs a "C4 FAIL" line that matches REGEX. FROM (default: the
# base run) is the run folder copied.
last=""
FROM=$base
run() {
  local name=$1 want=$2 re=""; shift 2
  if [ "$want" = fail ]; then re=$1; shift; [ -n "$re" ] || { bad "$name: bad case: no REGEX names the planted fault"; return; }; fi
  local d=$D/$name
  rm -rf "$d"; cp -r "$FROM" "$d"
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
  grep -qE -- "$1" "$last" || { bad "$(basename "$last" .out): no line matching '$1'"; sed 's/^/    /' "$last"; }
}
# clean_line CORNER: the ngspice line and both bench lines of the corner show no failure
clean_line() {
  expect_line "^C4 $1 ngspice: [0-9]+ samples, active edge (rise|fall), 0 undecided or not plausible, 0 output changes after an inactive edge$"
  expect_line "^C4 $1 model: [0-9]+ samples compared, 0 differ;"
  expect_line "^C4 $1 view: [0-9]+ samples compared, 0 differ;"
}

nothing() { :; }
run undamaged pass nothing
clean_line tt; clean_line ss
expect_line "^C4 tt view: .*; specify delays 0\.153/0\.110 ns$"

# ---- limits, each side, one corner failing while the other passes -------------------------

case_val() {  # NAME EXPECT CORNER FILE K FIELD VALUE [REGEX]: a fail without REGEX must fail
              # on that corner's ngspice samples alone ("C4 FAIL: CORNER ngspice: 1 failed samples")
  local name=$1 want=$2 c=$3 file=$4 k=$5 i=$6 v=$7 re=${8:-}
  mod() { setf "$1" "$c" "$file" "$k" "$i" "$v"; }
  if [ "$want" = fail ]; then run "$name" fail "${re:-^C4 FAIL: $c ngspice: 1 failed samples\$}" mod
  else run "$name" "$want" mod; fi
}
for c in tt ss; do
  o=$([ $c = tt ] && echo ss || echo tt)
  V=$(vdd $c); k1=$(first_q $c 1); k0=$(first_q $c 0)
  # 0.8 VDD: a 1 just above it is decided, just below it undecided
  case_val "${c}_q1_above_0.8"  pass $c analog.out "$k1" 3 "$(calc "0.8*$V+0.001")"
  case_val "${c}_q1_below_0.8"  fail $c analog.out "$k1" 3 "$(calc "0.8*$V-0.001")"
  expect_line "^  $c ngspice: sample $k1 at [0-9.]+ ns, cycle [0-9]+, after the rise edge: Q_N [0-9.]+ V undecided$"; clean_line $o
  # 0.2 VDD: a 0 just below it is decided, just above it undecided
  case_val "${c}_q0_below_0.2"  pass $c analog.out "$k0" 3 "$(calc "0.2*$V-0.001")"
  case_val "${c}_q0_above_0.2"  fail $c analog.out "$k0" 3 "$(calc "0.2*$V+0.001")"
  expect_line "^  $c ngspice: sample $k0 at .*: Q_N [0-9.]+ V undecided$"; clean_line $o
  # plausible range: 1.2 VDD and -0.2 VDD, each side
  case_val "${c}_q1_below_1.2"  pass $c analog.out "$k1" 3 "$(calc "1.2*$V-0.001")"
  case_val "${c}_q1_above_1.2"  fail $c analog.out "$k1" 3 "$(calc "1.2*$V+0.001")"
  expect_line "^  $c ngspice: sample $k1 at .*: Q_N [0-9.]+ V not plausible$"; clean_line $o
  case_val "${c}_q0_above_-0.2" pass $c analog.out "$k0" 3 "$(calc "-0.2*$V+0.001")"
  case_val "${c}_q0_below_-0.2" fail $c analog.out "$k0" 3 "$(calc "-0.2*$V-0.001")"
  expect_line "^  $c ngspice: sample $k0 at .*: Q_N -[0-9.]+ V not plausible$"; clean_line $o
  # one compared bit differs: a bench's output (model, view: one bench fails, the other
  # not), the analog output, CLK, D (both benches fail)
  case_val "${c}_model_bit_flipped"  fail $c model.out "$k1" 3 0 "^C4 FAIL: $c model: 1 failed samples\$"
  expect_line "^  $c model: sample $k1 at [0-9.]+ ns, cycle [0-9]+, after the rise edge: Q_N expected 0 \(model\), got 1 \(ngspice [0-9.]+ V\)$"; clean_line $o
  expect_line "^C4 $c view: [0-9]+ samples compared, 0 differ;"
  case_val "${c}_view_bit_flipped"   fail $c view.out "$k1" 3 0 "^C4 FAIL: $c view: 1 failed samples\$"
  expect_line "^  $c view: sample $k1 at .*: Q_N expected 0 \(view\), got 1 \(ngspice [0-9.]+ V\)$"; clean_line $o
  expect_line "^C4 $c model: [0-9]+ samples compared, 0 differ;"
  # (the analog output flipped at an active-edge sample also changes after the next,
  # inactive, edge)
  case_val "${c}_analog_q_flipped"   fail $c analog.out "$k1" 3 0 "^C4 FAIL: $c ngspice: 1 failed samples; $c model: 1 failed samples; $c view: 1 failed samples\$"
  expect_line "^  $c ngspice: sample $((k1 + 1)) at .*: Q_N changed to 1 .* after the inactive fall edge \(sample $k1, after the active rise edge, had 0\)"
  expect_line "^  $c model: sample $k1 at .*: Q_N expected 1 \(model\), got 0 \(ngspice 0 V\)$"
  expect_line "^  $c view: sample $k1 at .*: Q_N expected 1 \(view\), got 0 \(ngspice 0 V\)$"; clean_line $o
  cl=$(awk -v k="$k1" '$1=="C4SAMPLE"&&$2==k{print $4}' "$base/$c/model.out")
  dl=$(awk -v k="$k1" '$1=="C4SAMPLE"&&$2==k{print $5}' "$base/$c/model.out")
  case_val "${c}_analog_clk_flipped" fail $c analog.out "$k1" 4 "$(calc "$V*(1-$cl)")" "^C4 FAIL: $c model: 1 failed samples; $c view: 1 failed samples\$"
  expect_line "^  $c view: sample $k1 at .*: CLK expected $cl \(view\), got $((1 - cl)) \(ngspice"; clean_line $o
  case_val "${c}_analog_d_flipped"   fail $c analog.out "$k1" 5 "$(calc "$V*(1-$dl)")" "^C4 FAIL: $c model: 1 failed samples; $c view: 1 failed samples\$"
  expect_line "^  $c model: sample $k1 at .*: D expected $dl \(model\), got $((1 - dl)) \(ngspice"; clean_line $o
  case_val "${c}_model_x"            fail $c model.out "$k1" 3 x "^C4 FAIL: $c model: 1 failed samples\$"
  expect_line "^  $c model: sample $k1 at .*: Q_N expected 'x' \(model\), not a logic level; got 1"; clean_line $o
  case_val "${c}_view_x"             fail $c view.out "$k1" 3 x "^C4 FAIL: $c view: 1 failed samples\$"
  expect_line "^  $c view: sample $k1 at .*: Q_N expected 'x' \(view\), not a logic level; got 1"; clean_line $o
  case_val "${c}_analog_not_number"  fail $c analog.out "$k1" 3 "1.2.3" "^C4 FAIL: $c: analog sample $k1 not a number: 'C4SAMPLE $k1 1\.2\.3 "
  case_val "${c}_model_not_logic"    fail $c model.out "$k1" 3 2 "^C4 FAIL: $c model: model sample $k1 not a logic value: 'C4SAMPLE $k1 2 "
  case_val "${c}_view_time_garbled"  fail $c view.out "$k1" 6 1.2.3 "^C4 FAIL: $c view: view sample $k1: output change time not a number"
  # missing, repeated and unfinished output
  n=$(grep -c '^C4SAMPLE' "$base/$c/analog.out")
  mod() { delk "$1" $c analog.out 5; };  run "${c}_analog_line_missing" fail "^C4 FAIL: $c: analog output has $((n - 1)) samples, $n expected" mod
  mod() { delk "$1" $c model.out 5; }; run "${c}_model_line_missing" fail "^C4 FAIL: $c model: model output has $((n - 1)) samples, $n expected" mod
  mod() { delk "$1" $c view.out 5; }; run "${c}_view_line_missing" fail "^C4 FAIL: $c view: view output has $((n - 1)) samples, $n expected" mod
  mod() { grep -v '^C4END' "$1/$c/analog.out" > "$1/x" && mv "$1/x" "$1/$c/analog.out"; }; run "${c}_analog_no_end" fail "^C4 FAIL: $c: analog output has no end line" mod
  mod() { grep -v '^C4END' "$1/$c/view.out" > "$1/x" && mv "$1/x" "$1/$c/view.out"; }; run "${c}_view_no_end" fail "^C4 FAIL: $c view: view output has no end line" mod
  mod() { grep -m1 '^C4SAMPLE' "$1/$c/analog.out" >> "$1/$c/analog.out"; }; run "${c}_analog_sample_twice" fail "^C4 FAIL: $c: analog sample [0-9]+ twice" mod
  mod() { : > "$1/$c/analog.out"; }; run "${c}_analog_empty" fail "^C4 FAIL: $c: analog output has no end line" mod
  mod() { rm -f "$1/$c/analog.out"; }; run "${c}_analog_missing" fail "^C4 FAIL: $c: analog\.out missing" mod
  mod() { rm -f "$1/$c/model.out"; }; run "${c}_model_missing" fail "^C4 FAIL: $c model: model\.out missing" mod
  mod() { rm -f "$1/$c/view.out"; }; run "${c}_view_out_missing" fail "^C4 FAIL: $c view: view\.out missing" mod
  mod() { sed -i 's/^C4THREADS 1$/C4THREADS 2/' "$1/$c/analog.out"; }; run "${c}_two_threads" fail "^C4 FAIL: $c: ngspice ran with num_threads '2', 1 expected" mod
  mod() { sed -i '/^C4THREADS/d' "$1/$c/analog.out"; }; run "${c}_threads_unknown" fail "^C4 FAIL: $c: ngspice ran with num_threads '', 1 expected" mod
  mod() { echo "C4SAMPLE junk" >> "$1/$c/analog.out"; }; run "${c}_analog_line_garbled" fail "^C4 FAIL: $c: analog line not parsed: 'C4SAMPLE junk'" mod
  for r in stim deck analog model view; do
    case $r in stim) who="stimulus writer"; at="$c" ;; deck) who="deck writer"; at="$c" ;; analog) who=ngspice; at="$c" ;; *) who=vvp; at="$c $r" ;; esac
    mod() { echo 1 > "$1/$c/$r.rc"; }; run "${c}_${r}_exit_1" fail "^C4 FAIL: $at: $who exited with '1'" mod
    mod() { rm -f "$1/$c/$r.rc"; };    run "${c}_${r}_rc_missing" fail "^C4 FAIL: $at: $r\.rc missing" mod
  done
  mod() { echo 1 > "$1/$c/stim.rc"; echo "stim.tcl: characterisation data 'x' not found" > "$1/$c/stim.log"; }
  run "${c}_stim_exit_named" fail "^C4 FAIL: $c: stimulus writer exited with '1' \(stim\.tcl: characterisation data 'x' not found\)" mod
  mod() { rm -rf "$1/$c"; }; run "${c}_corner_missing" fail "^C4 FAIL: $c: stim\.rc missing" mod
  mod() { rm -f "$1/$c/stim.txt"; }; run "${c}_stim_missing" fail "^C4 FAIL: $c: stim\.txt missing" mod
  mod() { sed -i '/^# sample 3 /d' "$1/$c/stim.txt"; }; run "${c}_stim_sample_missing" fail "^C4 FAIL: $c: stimulus sample 4 out of order" mod
  mod() { sed -i '/^# edge /d' "$1/$c/stim.txt"; }; run "${c}_stim_no_edge" fail "^C4 FAIL: $c: stimulus header has no 'edge'" mod
  mod() { sed -i 's/^# edge rise$/# edge up/' "$1/$c/stim.txt"; }; run "${c}_stim_edge_garbled" fail "^C4 FAIL: $c: stimulus edge 'up' is not rise or fall" mod
  # an output that changes at the sample time (the bench's output change time at the sample)
  t1=$(awk -v k="$k1" '$1=="#" && $2=="sample" && $3==k {printf "%.4f", $4 * 1e9; exit}' "$base/$c/stim.txt")
  case_val "${c}_view_change_at_sample" fail $c view.out "$k1" 6 "$t1" "^C4 FAIL: $c view: 1 failed samples\$"
  expect_line "^  $c view: sample $k1 at .*: Q_N changed at [0-9.]+ ns, not before the sample$"; clean_line $o
  case_val "${c}_view_change_before_sample" pass $c view.out "$k1" 6 "$(calc "$t1-0.001")"
done
for b in model view; do
  mod() { echo 1 > "$1/$b.compile.rc"; }; run ${b}_compile_failed fail "^C4 FAIL: $b: iverilog exited with '1'" mod
  mod() { echo 1 > "$1/$b.compile.rc"; printf 'x.v:3: warning: w\ntb.v:13: error: Unknown module type: %s\n2 error(s)\n' $C > "$1/$b.compile.log"; }
  run ${b}_compile_error_named fail "^C4 FAIL: $b: iverilog exited with '1' \(tb\.v:13: error: Unknown module type: $C\)" mod
  mod() { rm -f "$1/$b.compile.rc"; };    run ${b}_compile_rc_missing fail "^C4 FAIL: $b: $b\.compile\.rc missing" mod
done

# ---- the benches: which run, their files, their text ----------------------------------------
mod() { sed -i '/^bench view /d' "$1/benches.txt"; }; run no_view_bench fail "^C4 FAIL: no bench 'view': C4 runs the library's Verilog view" mod
mod() { sed -i '/^bench model /d' "$1/benches.txt"; }; run no_model_bench fail "^C4 FAIL: no bench 'model': C4 runs the cell's Verilog model" mod
mod() { rm -f "$1/benches.txt"; }; run benches_missing fail "^C4 FAIL: benches\.txt missing" mod
mod() { echo "bench view $VIEW" >> "$1/benches.txt"; }; run bench_twice fail "^C4 FAIL: benches\.txt: bench 'view' twice" mod
mod() { echo "junk" >> "$1/benches.txt"; }; run benches_garbled fail "^C4 FAIL: benches\.txt line not parsed: 'junk'" mod
mod() { sed -i "s|^bench view .*|bench view $1/absent.v|" "$1/benches.txt"; }
run view_file_missing fail "^C4 FAIL: view: .*/absent\.v missing" mod
mod() { printf '\n// changed after the run\n' >> "$1/view.v"; }
run view_stale fail "^C4 FAIL: view: .*/views/verilog/ditap\.v differs from the text this run compiled \(view\.v\): the run is stale" mod
mod() { viewsed "$1" '/^module '$C' /,/^endmodule/d'; }
run view_module_missing fail "^C4 FAIL: view: no module $C in view\.v" mod
mod() { viewsed "$1" '/^\s*specify$/,/^\s*endspecify$/d'; }
run view_no_specify fail "^C4 FAIL: view: module $C has no specify block" mod
mod() { viewsed "$1" 's/^\(\s*\)\$setuphold (posedge CLK, posedge D/\1$recrem (posedge CLK, posedge D/'; }
run view_specify_unknown fail "^C4 FAIL: view: module $C: specify statement not known to the C4 reader: '\\\$recrem \(posedge CLK, posedge D" mod
mod() { viewsed "$1" 's/^`timescale 1ns\/1ps/`timescale 1us\/1ps/'; }
run view_timescale_ps fail "^C4 FAIL: tt view: specify delay 153\.000 ns .* is not shorter than" mod

# ---- the view's specify block against the stimulus, each limit each side ---------------------
# tt (2 ns period): an edge to its sample 0.400 ns, D change to the next active edge 1.400 ns,
# active edge to the D change 0.600 ns, half period 1.000 ns; ss (3 ns): 0.600, 2.100, 0.900,
# 1.500 ns. A figure past a tt limit fails at tt while ss passes.
PATH_RE='^\(\s*\)(posedge CLK => (Q_N : D)) = (0\.153, 0\.110);'
spec() {  # NAME EXPECT SED-EXPR [REGEX]
  local name=$1 want=$2 e=$3 re=${4:-}
  mod() { viewsed "$1" "$e"; }
  if [ "$want" = fail ]; then run "$name" fail "$re" mod; else run "$name" pass mod; fi
}
spec delay_rise_0.399 pass "s/$PATH_RE/\1(posedge CLK => (Q_N : D)) = (0.399, 0.110);/"
spec delay_rise_0.400 fail "s/$PATH_RE/\1(posedge CLK => (Q_N : D)) = (0.400, 0.110);/" "^C4 FAIL: tt view: specify delay 0\.400 ns of \(posedge CLK => Q_N\) is not shorter than the time from an edge to its sample, 0\.400 ns\$"
expect_line "^C4 ss view: [0-9]+ samples compared, 0 differ;"
spec delay_fall_0.399 pass "s/$PATH_RE/\1(posedge CLK => (Q_N : D)) = (0.153, 0.399);/"
spec delay_fall_0.401 fail "s/$PATH_RE/\1(posedge CLK => (Q_N : D)) = (0.153, 0.401);/" "^C4 FAIL: tt view: specify delay 0\.401 ns of \(posedge CLK => Q_N\) is not shorter than the time from an edge to its sample, 0\.400 ns\$"
spec delay_ss_0.599 fail "s/$PATH_RE/\1(posedge CLK => (Q_N : D)) = (0.599, 0.110);/" "^C4 FAIL: tt view: specify delay 0\.599 ns .*, 0\.400 ns\$"
spec delay_ss_0.600 fail "s/$PATH_RE/\1(posedge CLK => (Q_N : D)) = (0.600, 0.110);/" "^C4 FAIL: tt view: specify delay 0\.600 ns .*0\.400 ns; ss view: specify delay 0\.600 ns of \(posedge CLK => Q_N\) is not shorter than the time from an edge to its sample, 0\.600 ns\$"
spec path_negedge fail "s/$PATH_RE/\1(negedge CLK => (Q_N : D)) = (0.153, 0.110);/" "^C4 FAIL: tt view: specify path \(negedge CLK => Q_N\) is not on the active rise edge; tt view: no specify path from CLK to Q_N on the active rise edge"
spec path_no_edge pass "s/$PATH_RE/\1(CLK => Q_N) = (0.153, 0.110);/"
SU_RE='^\(\s*\)\$setuphold (posedge CLK, posedge D, 0\.179, 0\.060,'
spec setup_1.400 pass "s/$SU_RE/\1\$setuphold (posedge CLK, posedge D, 1.400, 0.060,/"
spec setup_1.401 fail "s/$SU_RE/\1\$setuphold (posedge CLK, posedge D, 1.401, 0.060,/" "^C4 FAIL: tt view: setup 1\.401 ns \(posedge D\) is longer than the stimulus gives, 1\.400 ns from a D change to the next active edge\$"
expect_line "^C4 ss view: [0-9]+ samples compared, 0 differ;"
spec setup_ss_2.101 fail "s/$SU_RE/\1\$setuphold (posedge CLK, posedge D, 2.101, 0.060,/" "; ss view: setup 2\.101 ns \(posedge D\) is longer than the stimulus gives, 2\.100 ns"
spec hold_0.600 pass "s/$SU_RE/\1\$setuphold (posedge CLK, posedge D, 0.179, 0.600,/"
spec hold_0.601 fail "s/$SU_RE/\1\$setuphold (posedge CLK, posedge D, 0.179, 0.601,/" "^C4 FAIL: tt view: hold 0\.601 ns \(posedge D\) is longer than the stimulus gives, 0\.600 ns from an active edge to the D change\$"
SN_RE='^\(\s*\)\$setuphold (posedge CLK, negedge D, 0\.125, -0\.067,'
spec setup_negedge_d_1.401 fail "s/$SN_RE/\1\$setuphold (posedge CLK, negedge D, 1.401, -0.067,/" "^C4 FAIL: tt view: setup 1\.401 ns \(negedge D\) is longer"
spec hold_negedge_d_0.601 fail "s/$SN_RE/\1\$setuphold (posedge CLK, negedge D, 0.125, 0.601,/" "^C4 FAIL: tt view: hold 0\.601 ns \(negedge D\) is longer"
spec setuphold_negedge_clk fail "s/$SN_RE/\1\$setuphold (negedge CLK, negedge D, 0.125, -0.067,/" "^C4 FAIL: tt view: \\\$setuphold \(negedge CLK, negedge D\) is not on the active rise edge"
ADD='s/^\(\s*\)endspecify$/\1EXTRA\n\1endspecify/'
spec setup_only_1.401 fail "${ADD/EXTRA/\$setup (D, posedge CLK, 1.401);}" "^C4 FAIL: tt view: setup 1\.401 ns \(D\) is longer than the stimulus gives"
spec hold_only_0.601 fail "${ADD/EXTRA/\$hold (posedge CLK, D, 0.601);}" "^C4 FAIL: tt view: hold 0\.601 ns \(D\) is longer than the stimulus gives"
spec width_1.000 pass "${ADD/EXTRA/\$width (posedge CLK, 1.000);}"
spec width_1.001 fail "${ADD/EXTRA/\$width (posedge CLK, 1.001);}" "^C4 FAIL: tt view: \\\$width 1\.001 ns is longer than the clock's half period, 1\.000 ns\$"
spec period_2.000 pass "${ADD/EXTRA/\$period (posedge CLK, 2.000);}"
spec period_2.001 fail "${ADD/EXTRA/\$period (posedge CLK, 2.001);}" "^C4 FAIL: tt view: \\\$period 2\.001 ns is longer than the clock period, 2\.000 ns\$"

# ---- the active clock edge: the output must not change after the inactive edge -------------
# a rising-edge stimulus, outputs of a cell that captures at the falling edge
mod() { local c; for c in tt ss; do tclsh tests/cases/cosim/synth.tcl "$1/$c/stim.txt" "$1/$c" -capture fall || return 1; done; }
run captures_at_fall fail "^C4 FAIL: tt ngspice: [1-9][0-9]* failed samples; .*ss ngspice: [1-9][0-9]* failed samples" mod
expect_line "^  tt ngspice: sample [0-9]+ at [0-9.]+ ns, cycle [0-9]+, after the fall edge: Q_N changed to [01] \([0-9.]+ V\) after the inactive fall edge \(sample [0-9]+, after the active rise edge, had [01]\); the cell's active edge is rise$"
# a falling-edge stimulus (the characterisation data's edge set to fall in a copy), with
# benches whose specify blocks are on the falling edge: passes; outputs of a cell that
# captures at the rising edge fail
sed 's/^\(\s*edge\s\+\)rise$/\1fall/' "$CFG" > "$D/char_fall.tcl"
grep -qE '^\s*edge\s+fall$' "$D/char_fall.tcl" || bad "no falling-edge copy of $CFG"
tclsh signoff/cosim/stim.tcl tt "$D/stim_fall.txt" "$D/char_fall.tcl" || bad "stim.tcl refused the falling-edge data"
grep -q '^# edge fall$' "$D/stim_fall.txt" || bad "stim.tcl: the falling-edge data gives no '# edge fall' header"
[ "$(awk '!/^#/ {print $2; exit}' "$D/stim_fall.txt")" = 1 ] || bad "stim.tcl: a falling-edge stimulus does not start with CLK high"
grep -q '^# sample 0 [0-9.e+-]* fall 0$' "$D/stim_fall.txt" || bad "stim.tcl: the first sample of a falling-edge stimulus does not follow a fall edge"
fallbase=$D/synth_fall
if mkbase "$fallbase" "$D/char_fall.tcl"; then
  for b in model view; do
    sed 's/posedge CLK/negedge CLK/g' "$TOP/$( [ $b = model ] && echo cells/$C/$C.v || echo views/verilog/ditap.v)" > "$fallbase/$b.src.v"
    cp "$fallbase/$b.src.v" "$fallbase/$b.v"
    sed -i "s|^bench $b .*|bench $b $fallbase/$b.src.v|" "$fallbase/benches.txt"
  done
  FROM=$fallbase
  run fall_undamaged pass nothing
  clean_line tt; clean_line ss
  expect_line "^C4 tt ngspice: 80 samples, active edge fall,"
  mod() { local c; for c in tt ss; do tclsh tests/cases/cosim/synth.tcl "$1/$c/stim.txt" "$1/$c" -capture rise || return 1; done; }
  run fall_captures_at_rise fail "^C4 FAIL: tt ngspice: [1-9][0-9]* failed samples; .*ss ngspice: [1-9][0-9]* failed samples" mod
  expect_line "^  ss ngspice: sample [0-9]+ at .*, after the rise edge: Q_N changed to [01] .* after the inactive rise edge \(sample [0-9]+, after the active fall edge, had [01]\); the cell's active edge is fall$"
  # the rising-edge specify blocks against the falling-edge stimulus
  mod() { local b; for b in model view; do cp "$TOP/$( [ $b = model ] && echo cells/$C/$C.v || echo views/verilog/ditap.v)" "$1/$b.src.v"; cp "$1/$b.src.v" "$1/$b.v"; sed -i "s|^bench $b .*|bench $b $1/$b.src.v|" "$1/benches.txt"; done; }
  run fall_specify_rise fail "^C4 FAIL: tt model: specify path \(posedge CLK => Q_N\) is not on the active fall edge;.* tt view: specify path \(posedge CLK => Q_N\) is not on the active fall edge" mod
  FROM=$base
else
  bad "could not make the falling-edge run"
fi

# ---- the stimulus writer: the edge from the characterisation data ---------------------------
stimref() {  # NAME SED-EXPR|- REGEX: stim.tcl on a changed copy of the data (or a missing
             # file for -) must refuse, naming the fault
  local name=$1 e=$2 re=$3 f=$D/char_$1.tcl
  if [ "$e" = - ]; then f=$D/absent_char.tcl; else sed "$e" "$CFG" > "$f"; cmp -s "$f" "$CFG" && { bad "$name: the copy is unchanged"; return; }; fi
  if tclsh signoff/cosim/stim.tcl tt "$D/stim_$name.txt" "$f" > "$D/stim_$name.out" 2>&1; then bad "stim $name: accepted"
  elif grep -qE -- "$re" "$D/stim_$name.out"; then ok "stim $name refused: $(cat "$D/stim_$name.out")"
  else bad "stim $name: refused for another reason than /$re/"; cat "$D/stim_$name.out"; fi
}
stimref char_missing - "^stim\.tcl: characterisation data '.*/absent_char\.tcl' not found$"
stimref edge_garbled 's/^\(\s*edge\s\+\)rise$/\1both/' "cellcfg edge 'both' is not rise or fall$"
stimref edge_missing '/^\s*edge\s/d' "cellcfg has no 'edge'$"
stimref clock_other 's/^\(\s*clock\s\+\)CLK$/\1CK/' "clock pin 'CK', the C4 bench drives CLK$"
stimref not_tcl 's/^set cellcfg {$/set cellcfg {{/' "characterisation data '.*' not read"
stimref no_cellcfg 's/^set cellcfg /set cellconfig /' "characterisation data '.*' not read"
tclsh signoff/cosim/stim.tcl tt "$D/stim_rise.txt" "$CFG" && grep -q '^# edge rise$' "$D/stim_rise.txt" \
  && [ "$(awk '!/^#/ {print $2; exit}' "$D/stim_rise.txt")" = 0 ] && ok "stim: rising-edge data gives '# edge rise', CLK starting low" \
  || bad "stim: the rising-edge stimulus has no '# edge rise' or does not start with CLK low"

# ---- the least sample count (64), each side -------------------------------------------------
mod() { truncate_to "$1" 64; }; run samples_64 pass mod
mod() { truncate_to "$1" 62; }; run samples_62 fail "^C4 FAIL: tt: 62 samples, fewer than the least 64; ss: 62 samples, fewer than the least 64" mod
expect_line "fewer than the least 64"

# ---- a bench output that never changes proves nothing ---------------------------------------
const1() {
  local c b
  for c in tt ss; do
    for b in model view; do
      awk '$1=="C4SAMPLE"{$3=1} {print}' "$1/$c/$b.out" > "$1/x" && mv "$1/x" "$1/$c/$b.out"
    done
    V=$(vdd $c)
    awk -v v="$V" '$1=="C4SAMPLE"{$3=v} {print}' "$1/$c/analog.out" > "$1/x" && mv "$1/x" "$1/$c/analog.out"
  done
}
run output_constant fail "^C4 FAIL: tt model: the model output does not take both values over the samples; tt view: the view output does not take both values over the samples; ss model: .*; ss view: the view output does not take both values" const1

# ---- the reported worst sample and least time, unequal inputs in both orders ------------------
for c in tt ss; do
  V=$(vdd $c); a=$(nth_q $c 1 1); b=$(nth_q $c 1 2); z=$(first_q $c 0)
  mod() { setf "$1" $c analog.out "$a" 3 "$(calc "$V-0.10")"; setf "$1" $c analog.out "$b" 3 "$(calc "$V-0.05")"; }
  run "${c}_worst_first" pass mod;  expect_line "^C4 $c model: .*worst sample $a \("; expect_line "^C4 $c view: .*worst sample $a \("
  mod() { setf "$1" $c analog.out "$a" 3 "$(calc "$V-0.05")"; setf "$1" $c analog.out "$b" 3 "$(calc "$V-0.10")"; }
  run "${c}_worst_second" pass mod; expect_line "^C4 $c model: .*worst sample $b \("; expect_line "^C4 $c view: .*worst sample $b \("
  mod() { setf "$1" $c analog.out "$a" 3 "$(calc "$V-0.10")"; setf "$1" $c analog.out "$z" 3 0.12; }
  run "${c}_worst_zero" pass mod;   expect_line "^C4 $c model: .*worst sample $z \("
  mod() { setf "$1" $c analog.out "$a" 3 "$(calc "$V-0.12")"; setf "$1" $c analog.out "$z" 3 0.10; }
  run "${c}_worst_one" pass mod;    expect_line "^C4 $c model: .*worst sample $a \("
  # least time from an output change to its sample: 0.1 ns at one sample, 0.2 ns at another
  ta=$(awk -v k="$a" '$1=="#" && $2=="sample" && $3==k {print $4 * 1e9; exit}' "$base/$c/stim.txt")
  tb=$(awk -v k="$b" '$1=="#" && $2=="sample" && $3==k {print $4 * 1e9; exit}' "$base/$c/stim.txt")
  mod() { setf "$1" $c view.out "$a" 6 "$(calc "$ta-0.1")"; setf "$1" $c view.out "$b" 6 "$(calc "$tb-0.2")"; }
  run "${c}_least_first" pass mod;  expect_line "^C4 $c view: .*least time from an output change to its sample 0\.100 ns \(sample $a\)"
  mod() { setf "$1" $c view.out "$a" 6 "$(calc "$ta-0.2")"; setf "$1" $c view.out "$b" 6 "$(calc "$tb-0.1")"; }
  run "${c}_least_second" pass mod; expect_line "^C4 $c view: .*least time from an output change to its sample 0\.100 ns \(sample $b\)"
done

echo "40_c4_limits: $fails failed checks"
[ "$fails" -eq 0 ]
