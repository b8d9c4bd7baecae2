#!/usr/bin/env bash
# C4 (the DITAP specification, §10 C4) on the real cells, and its planted cases.
# For each cell of E_CELLS:
#  - the run made by `make e-build` (build/e/c4/<cell>/: the extracted netlist with
#    parasitics, build/<cell>/<cell>.pex.spice, in ngspice at tt and ss, against the Verilog
#    model cells/<cell>/<cell>.v) is judged by signoff/cosim/compare.tcl: it must pass;
#  - the same bench on the CDL source instead of the extracted netlist must pass too (the
#    model against the schematic; it tells a layout fault from a model fault).
# Planted, on copies under this test's folder (dfpt_tspc_1):
#  - the model with its output inverted (tests/patches/cosim/dfpt_tspc_1_model_inverted.patch)
#    must fail, with differing bits at both corners;
#  - a removed netlist, and a netlist cut in half, must fail;
#  - one bit flipped in the comparison input (a model sample, or an analog sample moved to
#    the other rail) at one corner must fail while the other corner stays clean; both orders;
#  - one analog sample line removed must fail;
#  - an ngspice that crashes (a stand-in that prints part of a run and exits 139) must fail.
# The deck writer (signoff/cosim/deck.tcl) on netlists made here from the CDL source: M-lines
# become X-lines; an inline '$' comment (Magic writes '$ **FLOATING' after some capacitors)
# is dropped; a capacitor line with any other extra token (a bare '**FLOATING' too), ports
# out of the CDL order, an extra port other than a substrate port, an unparsed device line
# and a netlist without devices are refused; the .spiceinit sets one thread and loads the
# two PSP OSDI files. A failing or refused case counts only when its "C4 FAIL" line (or the
# deck writer's message) names the planted fault.
# reads: build/<cell>/<cell>.pex.spice build/e/c4/<cell>.txt
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
cd "$TOP" || exit 1
D=${TEST_DIR:-$TOP/build/tests/40_c4_cosim}
mkdir -p "$D"
. tests/cases/faults/harness.sh
CMP=signoff/cosim/compare.tcl
C4=signoff/cosim/c4.sh

verdict() {  # NAME EXPECT(pass|fail) OUTFILE RC [REGEX]: a fail needs a "C4 FAIL" line that
             # matches REGEX (names the planted fault)
  local name=$1 want=$2 out=$3 rc=$4 re=${5:-}
  if [ "$want" = fail ] && [ -z "$re" ]; then bad "$name: bad case: no REGEX names the planted fault"; return; fi
  if [ "$want" = pass ] && [ "$rc" -eq 0 ] && grep -q '^C4 PASS' "$out" && ! grep -q '^C4 FAIL' "$out"; then
    ok "$name passes"
  elif [ "$want" = fail ] && [ "$rc" -ne 0 ] && grep '^C4 FAIL' "$out" | grep -qE -- "$re" && ! grep -q '^C4 PASS' "$out"; then
    ok "$name fails: $(grep '^C4 FAIL' "$out")"
  else
    bad "$name: expected $want, got exit $rc"; sed 's/^/    /' "$out"
  fi
}
judge() {  # NAME EXPECT RUNDIR [REGEX]: the comparer on a run folder
  tclsh $CMP "$3" > "$D/$1.out" 2>&1
  verdict "$1" "$2" "$D/$1.out" $? "${4:-}"
}
c4run() {  # NAME EXPECT CELL NETLIST MODEL [REGEX]: a full C4 run into this test's folder
  local name=$1 want=$2 cell=$3 net=$4 model=$5
  bash $C4 "$cell" "$net" "$model" "$D/$name" "cells/$cell/$cell.cdl" > "$D/$name.out" 2>&1
  verdict "$name" "$want" "$D/$name.out" $? "${6:-}"
}
clean() {  # OUTFILE CORNER: that corner's line shows no failed sample
  grep -qE "^C4 $2: [0-9]+ samples compared, 0 differ, 0 undecided" "$1" || { bad "$(basename "$1"): corner $2 not clean"; sed 's/^/    /' "$1"; }
}
differs() {  # OUTFILE CORNER
  grep -qE "^C4 $2: [0-9]+ samples compared, [1-9][0-9]* differ" "$1" || { bad "$(basename "$1"): no differing bit at $2"; sed 's/^/    /' "$1"; }
}

cells=$(sed -n 's/^E_CELLS *?= *//p' signoff/extra.mk)
[ -n "$cells" ] || bad "no E_CELLS in signoff/extra.mk"
for c in $cells; do
  judge "real_$c" pass "build/e/c4/$c"
  cat "$D/real_$c.out"
  clean "$D/real_$c.out" tt; clean "$D/real_$c.out" ss
  c4run "schematic_$c" pass "$c" "cells/$c/$c.cdl" "cells/$c/$c.v"
  cat "$D/schematic_$c.out"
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
  c4run model_inverted fail $c "$PEX" "$tree/cells/$c/$c.v" "^C4 FAIL: tt: [1-9][0-9]* failed samples; ss: [1-9][0-9]* failed samples"
  differs "$D/model_inverted.out" tt; differs "$D/model_inverted.out" ss
else
  bad "the inverted-model patch does not apply"
fi
# the netlist removed, and cut in half
c4run netlist_removed fail $c "$D/absent.pex.spice" "$MODEL" "^C4 FAIL: tt: deck writer exited with '1' \(deck\.tcl: netlist '.*/absent\.pex\.spice' not found\)"
if [ -f "$PEX" ]; then
  n=$(wc -l < "$PEX"); head -n $((n / 2)) "$PEX" > "$D/half.pex.spice"
  c4run netlist_half fail $c "$D/half.pex.spice" "$MODEL" "^C4 FAIL: tt: deck writer exited with '1' \(deck\.tcl: no \.ends for \.subckt $c\)"
else
  bad "no $PEX to cut"
fi
# one flipped bit at one corner, the other corner clean; both orders
for k in tt ss; do
  o=$([ $k = tt ] && echo ss || echo tt)
  for what in model analog; do
    r=$D/flip_${what}_$k
    rm -rf "$r"; cp -r "build/e/c4/$c" "$r" 2>/dev/null || { bad "no build/e/c4/$c to copy"; continue; }
    if [ $what = model ]; then
      f=$r/$k/digital.out
      awk '$1=="C4SAMPLE" && $2==7 {$3 = ($3 == "1") ? "0" : "1"} {print}' "$f" > "$f.new" && mv "$f.new" "$f"
    else
      f=$r/$k/analog.out
      v=$(awk '/^# vdd /{print $3}' "$r/$k/stim.txt")
      awk -v v="$v" '$1=="C4SAMPLE" && $2==7 {$3 = ($3 > v / 2) ? 0 : v} {print}' "$f" > "$f.new" && mv "$f.new" "$f"
    fi
    cmp -s "$f" "build/e/c4/$c/$k/$(basename "$f")" && { bad "flip_${what}_$k: nothing flipped"; continue; }
    judge "flip_${what}_$k" fail "$r" "^C4 FAIL: $k: 1 failed samples\$"
    differs "$D/flip_${what}_$k.out" $k; clean "$D/flip_${what}_$k.out" $o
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
PATH=$D/crashbin:$PATH bash $C4 $c "$PEX" "$MODEL" "$D/crash" "cells/$c/$c.cdl" > "$D/crash.out" 2>&1
verdict ngspice_crash fail "$D/crash.out" $? "^C4 FAIL: tt: ngspice exited with '139'"
grep -q "ngspice exited with '139'" "$D/crash.out" || bad "ngspice_crash: exit 139 not reported"

# ---- the deck writer on netlists made here from the CDL source --------------------------------
tclsh signoff/cosim/stim.tcl tt "$D/stim_tt.txt" || bad "stim.tcl failed"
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
