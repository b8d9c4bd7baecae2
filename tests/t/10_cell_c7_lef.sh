#!/usr/bin/env bash
# Check C7 of the DITAP specification, section 10: the committed LEF (views/lef/ditap.lef)
# equals the LEF regenerated from source (build/views/ditap.lef, `make lef-lib`); and the LEF
# check that fault D5 (a LEF pin moved off its shape) must fail: every pin rectangle of the
# regenerated LEF lies on the Metal1 island that carries the pin's label in the cell's GDS.
# Cases: the real files PASS (both checks, every cell); a copy with one pin rectangle moved
# 0.005 um FAIL (both checks); a copy with a pin moved onto another net's metal FAIL (pins);
# a copy with one antenna figure (the first ANTENNAGATEAREA, then the first ANTENNADIFFAREA)
# one unit of its last decimal up FAIL (compare: the committed antenna lines are part of C7);
# the committed LEF removed FAIL; cut short FAIL. Each FAIL case counts only when its
# verdict names the planted fault (the moved pin and its rectangle, the missing file, the
# cut: expect_fail, tests/cases/expect_fail.sh).
# reads: build/views/ditap.lef build/<cell>/<cell>.gds
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}; cd "$TOP"
TEST_DIR=${TEST_DIR:-$TOP/build/tests/10_cell_c7_lef}; mkdir -p "$TEST_DIR"
. tests/cases/cell/lib.sh
. tests/cases/expect_fail.sh
reg=build/views/ditap.lef
expect equal PASS $PY signoff/lef_check.py compare views/lef/ditap.lef "$reg"
for c in $(cells); do
  expect "${c}_pins" PASS $PY signoff/lef_check.py pins "$reg" "build/$c/$c.gds"
done
c=$(cells | awk '{print $1}')
# the first RECT of the first signal pin, moved 0.005 um up (prints the pin and the new RECT)
read -r pin rect < <($PY - "$reg" "$TEST_DIR/moved.lef" "$TEST_DIR/other.lef" <<'PY'
import re, sys
src, moved, other = sys.argv[1:]
t = open(src).read()
m = re.search(r"PIN (\S+)\s+DIRECTION (INPUT|OUTPUT).*?RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", t, re.S)
if not m:
    sys.exit("no signal pin RECT found")
x1, y1, x2, y2 = (float(v) for v in m.group(3, 4, 5, 6))
new = "RECT %.3f %.3f %.3f %.3f ;" % (x1, y1 + 0.005, x2, y2 + 0.005)
open(moved, "w").write(t[:m.start(3) - 5] + new + t[m.end(6) + 2:])
print(m.group(1), new[5:-2])
# other: the same pin's first RECT replaced by the VDD rail rectangle (another net's metal)
r = re.search(r"PIN VDD.*?RECT ([-\d.]+ [-\d.]+ [-\d.]+ [-\d.]+) ;", t, re.S)
open(other, "w").write(t[:m.start(3) - 5] + "RECT %s ;" % r.group(1) + t[m.end(6) + 2:])
PY
)
[ -s "$TEST_DIR/moved.lef" ] && [ -n "${rect:-}" ] || { echo "FAIL: could not plant the moved pin"; exit 1; }
R=$(re_quote "$rect")
expect_fail moved_compare "LEF FAIL compare: differ at line [0-9]+: 'RECT $R ;'" $PY signoff/lef_check.py compare "$TEST_DIR/moved.lef" "$reg"
expect_fail moved_pins "LEF FAIL pins: $c: pin $pin RECT $R is off its shape" $PY signoff/lef_check.py pins "$TEST_DIR/moved.lef" "build/$c/$c.gds"
expect_fail other_net_pins "LEF FAIL pins: $c: pin $pin " $PY signoff/lef_check.py pins "$TEST_DIR/other.lef" "build/$c/$c.gds"
# an antenna figure one unit of its last decimal up (prints "<kind> <the changed line>")
while read -r kind line; do
  expect_fail "antenna_${kind}_compare" "LEF FAIL compare: differ at line [0-9]+: '$(re_quote "$line")'" $PY signoff/lef_check.py compare "$TEST_DIR/antenna_$kind.lef" "$reg"
done < <($PY - "$reg" "$TEST_DIR" <<'PY'
import re, sys
from decimal import Decimal
src, out = sys.argv[1:]
t = open(src).read()
for kind in ("GATE", "DIFF"):
    m = re.search(r"ANTENNA%sAREA ([0-9]+\.([0-9]+)) LAYER Metal1 ;" % kind, t)
    if not m:
        sys.exit("no ANTENNA%sAREA line" % kind)
    q = Decimal(1).scaleb(-len(m.group(2)))
    new = m.group(0).replace(m.group(1), str((Decimal(m.group(1)) + q).quantize(q)))
    open("%s/antenna_%s.lef" % (out, kind.lower()), "w").write(t[:m.start()] + new + t[m.end():])
    print(kind.lower(), new)
PY
)
[ -s "$TEST_DIR/antenna_gate.lef" ] && [ -s "$TEST_DIR/antenna_diff.lef" ] || { echo "FAIL: could not plant the antenna figures"; fails=$((fails + 1)); }
expect_fail committed_removed "LEF FAIL compare: cannot read: .*none\.lef" $PY signoff/lef_check.py compare "$TEST_DIR/none.lef" "$reg"
head -c 600 views/lef/ditap.lef > "$TEST_DIR/cut.lef"
expect_fail committed_cut "LEF FAIL compare: a LEF has no END LIBRARY \(cut short\)" $PY signoff/lef_check.py compare "$TEST_DIR/cut.lef" "$reg"
expect_fail cut_pins "LEF FAIL pins: " $PY signoff/lef_check.py pins "$TEST_DIR/cut.lef" "build/$c/$c.gds"
finish
