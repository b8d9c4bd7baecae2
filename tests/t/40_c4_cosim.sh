#!/usr/bin/env bash
# C4 (the DITAP specification, §10 C4) on the real cells, and its planted cases.
# For each cell of E_CELLS (`make list-e-cells`: every cell):
#  - the run made by `make e-build` (build/e/c4/<cell>/: the extracted netlist with
#    parasitics, build/<cell>/<cell>.pex.spice, in ngspice at tt and ss, against three
#    Verilog benches: the cell's model source cells/<cell>/<cell>.v, bench 'model'; the
#    committed library Verilog view views/verilog/ditap.v, bench 'view'; the regenerated
#    view build/verilog/ditap.v, bench 'viewbuild'; the views with their specify delays) is
#    judged by signoff/cosim/compare.tcl: it must pass, every bench clean at both corners,
#    and its bench list must name those three files;
#  - the same benches on the CDL source instead of the extracted netlist must pass too (the
#    model and view against the schematic; it tells a layout fault from a model fault);
#  - a copy of the view without the cell's module must fail, naming the module.
# Which view is compared: both. The committed view is the file a user simulates, so C4
# judges it; the regenerated one is what the current sources (model, typical Liberty) give,
# so a committed view that no longer matches them cannot pass alone. Both are prerequisites
# of build/e/c4/<cell>.txt, so the "reads" line below makes the runner refuse a C4 result
# older than either (or than the build outputs behind build/verilog/ditap.v), and the
# comparer refuses a run whose compiled text of a view differs from the file as it is now.
# The active clock edge of the stimulus is the cell's (cells/<cell>/char.tcl, cellcfg edge).
# Planted, on copies under this test's folder (dfpt_tspc_1):
#  - the model with its output inverted (tests/patches/cosim/dfpt_tspc_1_model_inverted.patch)
#    must fail on the model's bench at both corners, the views' benches clean;
#  - the view with the cell's output inverted
#    (tests/patches/cosim/ditap_view_dfpt_tspc_1_inverted.patch) must fail on the view's
#    bench at both corners, the model's bench clean, and name each wrong bit (corner,
#    sample, time, cycle and edge, expected and got);
#  - the view file missing must fail, naming the file;
#  - the characterisation data with the wrong active edge (fall) must fail: the output
#    changes after the inactive edge, and the specify blocks are not on the stated edge;
#    the characterisation data missing must fail, naming the file;
#  - a removed netlist, and a netlist cut in half, must fail;
#  - one bit flipped in the comparison input (a model or a view sample, or an analog sample
#    moved to the other rail) at one corner must fail while the other corner stays clean;
#    both orders;
#  - one analog sample line removed must fail;
#  - an ngspice that crashes (a stand-in that prints part of a run and exits 139) must fail.
# The deck writer (signoff/cosim/deck.tcl) on netlists made here from the CDL source: M-lines
# become X-lines; an inline '$' comment (Magic writes '$ **FLOATING' after some capacitors)
# is dropped; a capacitor line with any other extra token (a bare '**FLOATING' too), ports
# out of the CDL order, an extra port other than a substrate port, an unparsed device line
# and a netlist without devices are refused; the .spiceinit sets one thread and loads the
# two PSP OSDI files. A failing or refused case counts only when its "C4 FAIL" line (or the
# deck writer's message) names the planted fault.
# reads: build/<cell>/<cell>.pex.spice build/e/c4/<cell>.txt build/verilog/ditap.v
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
cd "$TOP" || exit 1
D=${TEST_DIR:-$TOP/build/tests/40_c4_cosim}
mkdir -p "$D"
. tests/cases/faults/harness.sh
CMP=signoff/cosim/compare.tcl
C4=signoff/cosim/c4.sh
VIEW=views/verilog/ditap.v
BVIEW=build/verilog/ditap.v

verdict() {  # NAME EXPECT(pass|fail) OUTFILE RC [REGEX]: a fail needs a "C4 FAIL" line that
             # matches REGEX (names the planted fault)
  local name=$1 want=$2 out=$3 rc=$4 re=${5:-}
  if [ "$want" = fail ] && [ -z "$re" ]; then bad "$name: bad case: no REGEX names the planted fault"; return; fi
  if [ "$want" = pass ] && [ "$rc" -eq 0 ] && grep -q '^C4 PASS' "$out" && ! grep -q '^C4 FAIL' "$out"; then
    ok "$name passes"
  elif [ "$want" = fail ] && [ "$rc" -ne 0 ] && grep '^C4 FAIL' "$out" | grep -qE -- "$re" && ! grep -q '^C4 PASS' "$out"; then
    ok "$name fails: $(grep '^C4 FAIL' "$out" | cut -c1-400)"
  else
    bad "$name: expected $want, got exit $rc"; sed 's/^/    /' "$out"
  fi
}
judge() {  # NAME EXPECT RUNDIR [REGEX]: the comparer on a run folder
  tclsh $CMP "$3" > "$D/$1.out" 2>&1
  verdict "$1" "$2" "$D/$1.out" $? "${4:-}"
}
c4run() {  # NAME EXPECT CELL NETLIST MODEL VIEW [REGEX [CHAR]]: a full C4 run into this
           # test's folder, with the benches model, view (VIEW) and viewbuild (the
           # regenerated view)
  local name=$1 want=$2 cell=$3 net=$4 model=$5 view=$6
  bash $C4 -char "${8:-cells/$cell/char.tcl}" -view view="$view" -view viewbuild=$BVIEW \
    "$cell" "$net" "$model" "$D/$name" "cells/$cell/$cell.cdl" > "$D/$name.out" 2>&1
  verdict "$name" "$want" "$D/$name.out" $? "${7:-}"
}
has() {  # OUTFILE REGEX: the output holds a line matching REGEX
  grep -qE -- "$2" "$1" || { bad "$(basename "$1"): no line matching '$2'"; sed 's/^/    /' "$1"; }
}
clean() {  # OUTFILE CORNER [BENCH...]: that corner's ngspice line and its bench lines (default:
           # every bench) show no failed sample
  local f=$1 c=$2 b bs; shift 2
  bs=${*:-model view viewbuild}
  has "$f" "^C4 $c ngspice: [0-9]+ samples, active edge (rise|fall), 0 undecided or not plausible, 0 output changes after an inactive edge$"
  for b in $bs; do has "$f" "^C4 $c $b: [0-9]+ samples compared, 0 differ;"; done
}
differs() {  # OUTFILE CORNER BENCH
  grep -qE "^C4 $2 $3: [0-9]+ samples compared, [1-9][0-9]* differ" "$1" || { bad "$(basename "$1"): no differing bit at $2 in bench $3"; sed 's/^/    /' "$1"; }
}

cells=$(make -s --no-print-directory list-e-cells 2>/dev/null)
[ -n "$cells" ] || bad "no E_CELLS (make list-e-cells)"
for c in $cells; do
  judge "real_$c" pass "build/e/c4/$c"
  cat "$D/real_$c.out"
  clean "$D/real_$c.out" tt; clean "$D/real_$c.out" ss
  # the run's benches are the model source and both views
  b=build/e/c4/$c/benches.txt
  grep -qx "bench model $TOP/cells/$c/$c.v" "$b" && grep -qx "bench view $TOP/$VIEW" "$b" && grep -qx "bench viewbuild $TOP/$BVIEW" "$b" \
    && ok "real_$c: benches model, view and viewbuild on cells/$c/$c.v, $VIEW, $BVIEW" \
    || { bad "real_$c: the run's benches are not cells/$c/$c.v, $VIEW and $BVIEW"; cat "$b"; }
  c4run "schematic_$c" pass "$c" "cells/$c/$c.cdl" "cells/$c/$c.v" "$VIEW"
  cat "$D/schematic_$c.out"
  # the view without this cell's module
  awk -v m="$c" '$1 == "module" && $2 == m { skip = 1 } !skip { print } skip && $1 == "endmodule" { skip = 0 }' "$VIEW" > "$D/view_no_$c.v"
  if grep -qE "^\s*module $c\b" "$D/view_no_$c.v" || cmp -s "$D/view_no_$c.v" "$VIEW"; then bad "view_no_$c: the module was not removed"
  else c4run "view_no_module_$c" fail "$c" "build/$c/$c.pex.spice" "cells/$c/$c.v" "$D/view_no_$c.v" "^C4 FAIL: view: iverilog exited with '[0-9]+' \(.*error: Unknown module type: $c\)"; fi
done

# ---- planted, dfpt_tspc_1 --------------------------------------------------------------------
c=dfpt_tspc_1
PEX=build/$c/$c.pex.spice
MODEL=cells/$c/$c.v
# the inverted model
tree=$D/tree
rm -rf "$tree"; mkdir -p "$tree/cells/$c"
cp "$MODEL" "$tree/cells/$c/" || bad "no model $MODEL to copy"
if fault_apply "$tree" tests/patches/cosim/${c}_model_inverted.patch; then
  c4run model_inverted fail $c "$PEX" "$tree/cells/$c/$c.v" "$VIEW" "^C4 FAIL: tt model: [1-9][0-9]* failed samples; ss model: [1-9][0-9]* failed samples\$"
  differs "$D/model_inverted.out" tt model; differs "$D/model_inverted.out" ss model
  clean "$D/model_inverted.out" tt view viewbuild; clean "$D/model_inverted.out" ss view viewbuild
else
  bad "the inverted-model patch does not apply"
fi
# the inverted view: fails on the view's bench alone, and names each wrong bit
vtree=$D/vtree
rm -rf "$vtree"; mkdir -p "$vtree/views/verilog"
cp "$VIEW" "$vtree/$VIEW" || bad "no view $VIEW to copy"
if fault_apply "$vtree" tests/patches/cosim/ditap_view_${c}_inverted.patch; then
  c4run view_inverted fail $c "$PEX" "$MODEL" "$vtree/$VIEW" "^C4 FAIL: tt view: [1-9][0-9]* failed samples; ss view: [1-9][0-9]* failed samples\$"
  differs "$D/view_inverted.out" tt view; differs "$D/view_inverted.out" ss view
  clean "$D/view_inverted.out" tt model viewbuild; clean "$D/view_inverted.out" ss model viewbuild
  # one line per wrong bit: as many as the corner's line counts, each naming its sample
  for k in tt ss; do
    n=$(sed -nE "s/^C4 $k view: [0-9]+ samples compared, ([0-9]+) differ;.*/\1/p" "$D/view_inverted.out")
    m=$(grep -cE "^  $k view: sample [0-9]+ at [0-9.]+ ns, cycle [0-9]+, after the (rise|fall) edge: Q_N expected [01] \(view\), got [01] \(ngspice [-0-9.eE]+ V\)$" "$D/view_inverted.out")
    [ -n "$n" ] && [ "$n" -gt 0 ] && [ "$n" = "$m" ] && ok "view_inverted: $k: $m wrong bits, each named: $(grep -m1 "^  $k view: sample" "$D/view_inverted.out")" \
      || bad "view_inverted: $k: $n differing samples, $m lines naming a wrong bit"
  done
else
  bad "the inverted-view patch does not apply"
fi
# the view file missing
c4run view_missing fail $c "$PEX" "$MODEL" "$D/absent_view.v" "^C4 FAIL: view: .*/absent_view\.v missing"
# the characterisation data: the wrong active edge, and missing
sed 's/^\(\s*edge\s\+\)rise$/\1fall/' cells/$c/char.tcl > "$D/char_fall.tcl"
if cmp -s "$D/char_fall.tcl" cells/$c/char.tcl; then bad "char_wrong_edge: the copy is unchanged"
else
  c4run char_wrong_edge fail $c "$PEX" "$MODEL" "$VIEW" "^C4 FAIL: tt ngspice: [1-9][0-9]* failed samples; .*tt view: specify path \(posedge CLK => Q_N\) is not on the active fall edge; .*ss ngspice: [1-9][0-9]* failed samples" "$D/char_fall.tcl"
  has "$D/char_wrong_edge.out" "^  tt ngspice: sample [0-9]+ at [0-9.]+ ns, cycle [0-9]+, after the rise edge: Q_N changed to [01] .* after the inactive rise edge .*; the cell's active edge is fall$"
fi
c4run char_missing fail $c "$PEX" "$MODEL" "$VIEW" "^C4 FAIL: tt: stimulus writer exited with '1' \(stim\.tcl: characterisation data '.*/absent_char\.tcl' not found\)" "$D/absent_char.tcl"
# the netlist removed, and cut in half
c4run netlist_removed fail $c "$D/absent.pex.spice" "$MODEL" "$VIEW" "^C4 FAIL: tt: deck writer exited with '1' \(deck\.tcl: netlist '.*/absent\.pex\.spice' not found\)"
if [ -f "$PEX" ]; then
  n=$(wc -l < "$PEX"); head -n $((n / 2)) "$PEX" > "$D/half.pex.spice"
  c4run netlist_half fail $c "$D/half.pex.spice" "$MODEL" "$VIEW" "^C4 FAIL: tt: deck writer exited with '1' \(deck\.tcl: no \.ends for \.subckt $c\)"
else
  bad "no $PEX to cut"
fi
# one flipped bit at one corner, the other corner clean; both orders. Sample 7 follows an
# inactive edge: an analog output moved there also changes after the inactive edge.
for k in tt ss; do
  o=$([ $k = tt ] && echo ss || echo tt)
  for what in model view analog; do
    r=$D/flip_${what}_$k
    rm -rf "$r"; cp -r "build/e/c4/$c" "$r" 2>/dev/null || { bad "no build/e/c4/$c to copy"; continue; }
    if [ $what = analog ]; then
      f=$r/$k/analog.out
      v=$(awk '/^# vdd /{print $3}' "$r/$k/stim.txt")
      awk -v v="$v" '$1=="C4SAMPLE" && $2==7 {$3 = ($3 > v / 2) ? 0 : v} {print}' "$f" > "$f.new" && mv "$f.new" "$f"
      re="^C4 FAIL: $k ngspice: 1 failed samples; $k model: 1 failed samples; $k view: 1 failed samples; $k viewbuild: 1 failed samples\$"
    else
      f=$r/$k/$what.out
      awk '$1=="C4SAMPLE" && $2==7 {$3 = ($3 == "1") ? "0" : "1"} {print}' "$f" > "$f.new" && mv "$f.new" "$f"
      re="^C4 FAIL: $k $what: 1 failed samples\$"
    fi
    cmp -s "$f" "build/e/c4/$c/$k/$(basename "$f")" && { bad "flip_${what}_$k: nothing flipped"; continue; }
    judge "flip_${what}_$k" fail "$r" "$re"
    if [ $what = analog ]; then differs "$D/flip_${what}_$k.out" $k model; differs "$D/flip_${what}_$k.out" $k view
    else differs "$D/flip_${what}_$k.out" $k $what; fi
    has "$D/flip_${what}_$k.out" "^  $k [a-z]+: sample 7 at [0-9.]+ ns, cycle 3, after the (rise|fall) edge: "
    clean "$D/flip_${what}_$k.out" $o
  done
done
# one analog sample line removed
r=$D/line_removed
rm -rf "$r"; cp -r "build/e/c4/$c" "$r" 2>/dev/null || bad "no build/e/c4/$c to copy"
if [ -f "$r/tt/analog.out" ]; then
  awk '!($1=="C4SAMPLE" && $2==11)' "$r/tt/analog.out" > "$r/x" && mv "$r/x" "$r/tt/analog.out"
  n=$(grep -c '^C4SAMPLE' "build/e/c4/$c/tt/analog.out")
  judge line_removed fail "$r" "^C4 FAIL: tt: analog output has $((n - 1)) samples, $n expected"
fi
# ngspice crashing: a stand-in first on PATH prints part of a run, then exits 139
mkdir -p "$D/crashbin"
cat > "$D/crashbin/ngspice" <<'SH'
#!/usr/bin/env bash
echo "C4THREADS 1"
echo "C4SAMPLE 0 1.2 1.2 0"
exit 139
SH
chmod +x "$D/crashbin/ngspice"
PATH=$D/crashbin:$PATH bash $C4 -char cells/$c/char.tcl -view view=$VIEW $c "$PEX" "$MODEL" "$D/crash" "cells/$c/$c.cdl" > "$D/crash.out" 2>&1
verdict ngspice_crash fail "$D/crash.out" $? "^C4 FAIL: tt: ngspice exited with '139'"
grep -q "ngspice exited with '139'" "$D/crash.out" || bad "ngspice_crash: exit 139 not reported"

# ---- the deck writer on netlists made here from the CDL source --------------------------------
tclsh signoff/cosim/stim.tcl tt "$D/stim_tt.txt" cells/$c/char.tcl || bad "stim.tcl failed"
CDL=cells/$c/$c.cdl
deck() {  # NAME EXPECT(pass|fail) SED-EXPR [REGEX]: deck.tcl on a copy of the CDL as the
          # netlist; a refusal must name the planted fault (its message matches REGEX)
  local name=$1 want=$2 f=$D/deck_$1.spice re=${4:-}
  if [ "$want" = fail ] && [ -z "$re" ]; then bad "deck $name: bad case: no REGEX names the planted fault"; return; fi
  sed "$3" "$CDL" > "$f"
  tclsh signoff/cosim/deck.tcl $c "$CDL" "$f" "$D/stim_tt.txt" "$D/deck_$name" Q_N > "$D/deck_$name.out" 2>&1
  local rc=$?
  if [ "$want" = pass ] && [ $rc -eq 0 ]; then ok "deck $name accepted"
  elif [ "$want" = fail ] && [ $rc -ne 0 ] && grep -qE -- "$re" "$D/deck_$name.out"; then ok "deck $name refused: $(cat "$D/deck_$name.out")"
  else bad "deck $name: expected $want${re:+ naming /$re/}, got exit $rc"; cat "$D/deck_$name.out"; fi
}
deck as_is pass ''
grep -q '^XM1 N3 D VDD VDD sg13_lv_pmos ' "$D/deck_as_is/dut.spice" || bad "deck as_is: M1 not written as an X-line"
deck floating_cap pass 's/^\.ENDS/C1 N1 VSS 0.3f $ **FLOATING\n.ENDS/'
grep -qx 'C1 N1 VSS 0.3f' "$D/deck_floating_cap/dut.spice" || bad "deck floating_cap: capacitor not written without its comment"
deck cap_bare_marker fail 's/^\.ENDS/C1 N1 VSS 0.3f **FLOATING\n.ENDS/' "C line not parsed: 'C1 N1 VSS 0\.3f \*\*FLOATING'"
deck cap_extra_token fail 's/^\.ENDS/C1 N1 VSS 0.3f junk\n.ENDS/' "C line not parsed: 'C1 N1 VSS 0\.3f junk'"
deck cap_no_value fail 's/^\.ENDS/C1 N1 VSS\n.ENDS/' "C line not parsed: 'C1 N1 VSS'"
deck ports_swapped fail 's/^\.SUBCKT dfpt_tspc_1 Q_N CLK D /.SUBCKT dfpt_tspc_1 Q_N D CLK /' "ports 'Q_N D CLK VDD VSS' do not start with the CDL ports 'Q_N CLK D VDD VSS'"
deck port_missing fail 's/^\.SUBCKT dfpt_tspc_1 Q_N CLK D VDD VSS/.SUBCKT dfpt_tspc_1 Q_N CLK D VDD/' "ports 'Q_N CLK D VDD' do not start with the CDL ports"
deck substrate_port pass 's/^\.SUBCKT dfpt_tspc_1 Q_N CLK D VDD VSS/.SUBCKT dfpt_tspc_1 Q_N CLK D VDD VSS VSUBS/'
grep -q '^xdut q_n clk d vdd vss vss dfpt_tspc_1$' "$D/deck_substrate_port/deck.spice" || bad "deck substrate_port: VSUBS not tied to VSS"
deck other_port fail 's/^\.SUBCKT dfpt_tspc_1 Q_N CLK D VDD VSS/.SUBCKT dfpt_tspc_1 Q_N CLK D VDD VSS FOO/' "extra port 'FOO'"
deck device_unparsed fail 's/^M10 n9 N2 VSS VSS /M10 n9 N2 VSS /' "device line not parsed .*'M10 n9 N2 VSS sg13_lv_nmos"
deck no_device fail '/^M/d' "extracted subckt has no kit MOS device"
grep -q "^set num_threads=1$" "$D/deck_as_is/.spiceinit" || bad "deck as_is: .spiceinit does not set one thread"
grep -q "^osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'$" "$D/deck_as_is/.spiceinit" || bad "deck as_is: .spiceinit has no psp103 osdi line"
grep -q "^osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'$" "$D/deck_as_is/.spiceinit" || bad "deck as_is: .spiceinit has no psp103_nqs osdi line"

echo "40_c4_cosim: $fails failed checks"
[ "$fails" -eq 0 ]
