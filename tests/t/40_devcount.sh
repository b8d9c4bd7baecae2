#!/usr/bin/env bash
# Device count and clocked-device count (the DITAP specification, §6), signoff/devcount.tcl:
# 1. on tests/cases/cosim/devcount_small.spice, whose counts are known (6 devices, 3 clocked;
#    8 device lines, 5 clocked), the counter must print exactly those;
# 2. on damaged copies of it (an unparsed device line of each kind, a missing file, a wrong
#    cell name, a subckt with no device) it must fail, its "DEVCOUNT FAIL" line naming the
#    planted fault (the line, the word or the subcircuit);
# 3. it prints the counts of every cell of E_CELLS from its LVS-extracted netlist
#    (build/<cell>/<cell>.lvs.spice) beside the source paper's 24 and 8, and those of the
#    CDL source for reference. Reported, not judged; a netlist that can't be read fails.
# reads: build/<cell>/<cell>.lvs.spice
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
cd "$TOP" || exit 1
D=${TEST_DIR:-$TOP/build/tests/40_devcount}
mkdir -p "$D"
. tests/cases/faults/harness.sh
DC=signoff/devcount.tcl
SMALL=tests/cases/cosim/devcount_small.spice

out=$(tclsh $DC $SMALL small 2>&1); rc=$?
echo "$out"
if [ $rc -eq 0 ] && echo "$out" | grep -qx 'DEVCOUNT small: 6 devices, 3 clocked (gate on CLK); device lines 8, clocked 5'; then
  ok "known counts on $SMALL"
else bad "counts on $SMALL differ from the known 6 and 3 (8 and 5 lines)"; fi

# A second known case: a clock net of another name, given on the command line.
sed 's/\bCLK\b/CKX/g; s/\bclk\b/ckx/g' $SMALL > "$D/renamed_clock.spice"
out=$(tclsh $DC "$D/renamed_clock.spice" small CKX 2>&1)
echo "$out" | grep -qx 'DEVCOUNT small: 6 devices, 3 clocked (gate on CKX); device lines 8, clocked 5' \
  && ok "clock net named on the command line" || { bad "clock net CKX: $out"; }
out=$(tclsh $DC "$D/renamed_clock.spice" small 2>&1)
echo "$out" | grep -qx 'DEVCOUNT small: 6 devices, 0 clocked (gate on CLK); device lines 8, clocked 0' \
  && ok "no device counted on an absent clock net" || { bad "absent clock net: $out"; }

must_fail() {  # NAME SED-EXPR REGEX: the damaged copy of the small netlist must fail, its
               # "DEVCOUNT FAIL" line matching REGEX (naming the planted fault)
  local name=$1 f=$D/$1.spice re=$3
  [ -n "$re" ] || { bad "$name: bad case: no REGEX names the planted fault"; return; }
  sed "$2" $SMALL > "$f"
  cmp -s "$f" $SMALL && { bad "$name: copy unchanged"; return; }
  local o; o=$(tclsh $DC "$f" small 2>&1)
  if [ $? -ne 0 ] && echo "$o" | grep '^DEVCOUNT FAIL' | grep -qE -- "$re" && ! echo "$o" | grep -q 'devices,'; then ok "$name fails: $o"
  else bad "$name: not refused for its planted fault (/$re/): $o"; fi
}
must_fail device_without_bulk     's/^M6 n3 Y VSS VSS /M6 n3 Y VSS /' "line [0-9]+: device line not parsed \(4 fields before the parameters.*'M6 n3 Y VSS sg13_lv_nmos"
must_fail device_unknown_model    's/^M6 \(.*\) sg13_lv_nmos /M6 \1 nch /' "device line not parsed \(model 'nch' is not one of"
must_fail subckt_call             's/^X3 Y A VSS VSS sg13_lv_nmos/X3 Y A VSS VSS nokit_inv/' "device line not parsed \(model 'nokit_inv' is not one of"
must_fail device_without_l        '/^+ l=0.13u$/d' "device line not parsed \(no l= parameter\): 'X3 "
must_fail parameter_garbled       's/^M1 \(.*\) w=0.84u/M1 \1 w0.84u/' "device line not parsed \(6 fields before the parameters.*'M1 .* w0\.84u"
must_fail parameter_not_number    's/^M1 \(.*\) l=0.13u/M1 \1 l=abc/' "device line not parsed \(not a number: 'abc'\)"
must_fail resistor_line           's/^M6 .*/R6 n3 VSS 100/' "element line not parsed: 'R6 n3 VSS 100'"
must_fail capacitor_line          's/^M6 .*/C6 n3 VSS 1f/' "element line not parsed: 'C6 n3 VSS 1f'"
must_fail diode_line              's/^M6 .*/D6 VSS n3 dantenna/' "element line not parsed: 'D6 VSS n3 dantenna'"
must_fail m_not_whole             's/ m=2$/ m=1.5/' "m=1\.5 is not a whole number"
must_fail no_ends                 '/^\.ends/d' "no \.ends for \.subckt small"
must_fail no_device               '/^[MX+]/d' "no kit MOS device in \.subckt small"
must_fail second_subckt           's/^\.ends$/.ends\n.subckt other A\nM9 A A A A sg13_lv_nmos w=1u l=1u\n.ends/' "other subcircuit 'other' in the netlist"
o=$(tclsh $DC "$D/absent.spice" small 2>&1)
[ $? -ne 0 ] && echo "$o" | grep -qE "^DEVCOUNT FAIL: netlist '.*/absent\.spice' not found" && ok "missing netlist fails: $o" || bad "missing netlist: $o"
o=$(tclsh $DC $SMALL other 2>&1)
[ $? -ne 0 ] && echo "$o" | grep -qE "^DEVCOUNT FAIL: .*subcircuit 'small'" && ok "wrong cell name fails: $o" || bad "wrong cell name: $o"

# ---- the library's cells: reported beside the source paper's 24 and 8 ------------------------
cells=$(make -s --no-print-directory list-e-cells 2>/dev/null)
[ -n "$cells" ] || bad "make list-e-cells names no cell (E_CELLS, signoff/extra.mk)"
for c in $cells; do
  echo "---- $c (the DITAP specification, §6: reported, not judged)"
  o=$(tclsh $DC "build/$c/$c.lvs.spice" "$c" 2>&1); rc=$?
  echo "LVS-extracted netlist build/$c/$c.lvs.spice:"; echo "$o"
  [ $rc -eq 0 ] || bad "$c: no count from its LVS-extracted netlist"
  o=$(tclsh $DC "cells/$c/$c.cdl" "$c" 2>&1); rc=$?
  echo "CDL source cells/$c/$c.cdl, for reference:"; echo "$o"
  [ $rc -eq 0 ] || bad "$c: no count from its CDL source"
done

echo "40_devcount: $fails failed checks"
[ "$fails" -eq 0 ]
