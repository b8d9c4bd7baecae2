#!/usr/bin/env bash
# The antenna lines of the library LEF (signoff/antenna_check.py): every INPUT pin of every
# cell carries "ANTENNAMODEL OXIDE1 ;" and "ANTENNAGATEAREA <um2> LAYER Metal1 ;", equal to
# the gate area on the pin's net in the cell's CDL source (sum of W*L of the devices whose
# gate is the pin); every OUTPUT pin carries "ANTENNADIFFAREA <um2> LAYER Metal1 ;", equal to
# the diffusion area on the pin's net in the cell's GDS (Activ outside GatPoly, reached from
# the pin's label through Metal1, Cont and GatPoly). The LEF's figures come from Magic's
# `lef write` on the layout; the CDL and the GDS are read here without Magic. Equal means to
# the LEF's precision: at most half a unit of the last written decimal, so a value one unit
# off in its last decimal (the smallest change the LEF's format can show) is past the limit.
# Cases, per cell: the regenerated LEF (build/views/ditap.lef) PASS; the committed LEF
# (views/lef/ditap.lef) PASS. Planted copies, per cell, each with one pin changed while the
# others are right: the first INPUT pin's ANTENNAGATEAREA one unit of its last decimal up,
# and one down; that pin's ANTENNAGATEAREA line removed; its ANTENNAMODEL line removed; the
# first OUTPUT pin's ANTENNADIFFAREA one unit up, and one down; that line removed; a CDL copy
# with the W of one device on the first INPUT pin 0.01 um wider. Each FAIL names the cell,
# the pin and the figure (expect_fail, tests/cases/expect_fail.sh). Bad input: the LEF, the
# CDL or the GDS missing; a garbled antenna value; a LEF without the cell's MACRO: FAIL.
# signoff/lef_clean.tcl on the regenerated MACRO of each cell turned back into Magic's form
# (no ANTENNAMODEL line, no "LAYER Metal1" on the antenna lines): the cleaned MACRO equals
# the regenerated one; the same with an INPUT pin's gate area or an OUTPUT pin's diffusion
# area removed, or with an unknown antenna statement: lef_clean stops (FAIL).
# The check itself on the kit's own sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_mux2_1 (the kit's
# LEF, CDL and GDS): PASS, so the gate and diffusion areas are counted as the kit counts them.
# reads: build/views/ditap.lef build/<cell>/<cell>.gds
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}; cd "$TOP"
TEST_DIR=${TEST_DIR:-$TOP/build/tests/10_cell_antenna}; mkdir -p "$TEST_DIR"
. tests/cases/cell/lib.sh
. tests/cases/expect_fail.sh
reg=build/views/ditap.lef
chk() { $PY signoff/antenna_check.py "$@"; }
K=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
for k in sg13g2_inv_1 sg13g2_nand2_1 sg13g2_mux2_1; do
  expect "kit_$k" PASS chk "$K/lef/sg13g2_stdcell.lef" "$k" "$K/cdl/sg13g2_stdcell.cdl" "$K/gds/sg13g2_stdcell.gds"
done
for c in $(cells); do
  cdl=cells/$c/$c.cdl gds=build/$c/$c.gds
  expect "${c}_regenerated" PASS chk "$reg" "$c" "$cdl" "$gds"
  expect "${c}_committed" PASS chk views/lef/ditap.lef "$c" "$cdl" "$gds"
  # Planted copies: prints "<input pin> <gate value> <output pin> <diff value> <device>" and
  # writes <case>.lef copies (and w.cdl) into $TEST_DIR/$c/.
  mkdir -p "$TEST_DIR/$c"
  read -r ipin gval opin dval dev < <($PY - "$reg" "$c" "$cdl" "$TEST_DIR/$c" <<'PY'
import re, sys
from decimal import Decimal
lef, cell, cdl, out = sys.argv[1:]
t = open(lef).read()
m = re.search(r"^MACRO %s\s*$.*?^END %s\s*$" % (cell, cell), t, re.S | re.M)
if not m:
    sys.exit("no MACRO %s" % cell)
mac = m.group(0)
def first(direction):
    for p in re.finditer(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", mac, re.S | re.M):
        if re.search(r"DIRECTION %s ;" % direction, p.group(2)):
            return p
    sys.exit("no %s pin" % direction)
def step(v, k):
    d = len(v.split(".")[1])
    return str((Decimal(v) + k * Decimal(1).scaleb(-d)).quantize(Decimal(1).scaleb(-d)))
def write(name, pin_match, old, new):
    start = m.start() + pin_match.start()
    body = pin_match.group(0)
    if body.count(old) != 1:
        sys.exit("%s: %r found %d times" % (name, old, body.count(old)))
    open("%s/%s.lef" % (out, name), "w").write(t[:start] + body.replace(old, new) + t[start + len(body):])
ip, op = first("INPUT"), first("OUTPUT")
g = re.search(r"^(\s*ANTENNAGATEAREA ([0-9.]+) LAYER Metal1 ;\n)", ip.group(0), re.M)
a = re.search(r"^(\s*ANTENNAMODEL OXIDE1 ;\n)", ip.group(0), re.M)
f = re.search(r"^(\s*ANTENNADIFFAREA ([0-9.]+) LAYER Metal1 ;\n)", op.group(0), re.M)
if not (g and a and f):
    sys.exit("antenna lines not found")
gl, gv, fl, fv = g.group(1), g.group(2), f.group(1), f.group(2)
write("gate_up", ip, gl, gl.replace(gv, step(gv, 1)))
write("gate_down", ip, gl, gl.replace(gv, step(gv, -1)))
write("gate_removed", ip, gl, "")
write("model_removed", ip, a.group(1), "")
write("diff_up", op, fl, fl.replace(fv, step(fv, 1)))
write("diff_down", op, fl, fl.replace(fv, step(fv, -1)))
write("diff_removed", op, fl, "")
write("garbled", ip, gl, gl.replace(gv, gv.replace(".", ",")))
open("%s/no_macro.lef" % out, "w").write(t.replace("MACRO %s\n" % cell, "MACRO other_cell\n").replace("END %s\n" % cell, "END other_cell\n"))
# the CDL with the first device on the input pin 0.01 um wider
lines, dev = open(cdl).read().split("\n"), None
for i, l in enumerate(lines):
    w = l.split()
    if len(w) > 5 and w[0][0] in "Mm" and w[2] == ip.group(1):
        n = re.sub(r"\bW=([0-9.]+)u", lambda x: "W=%su" % (Decimal(x.group(1)) + Decimal("0.01")), l)
        if n == l:
            sys.exit("no W=<um>u on %s" % w[0])
        lines[i], dev = n, w[0]
        break
if not dev:
    sys.exit("no device on pin %s" % ip.group(1))
open("%s/w.cdl" % out, "w").write("\n".join(lines))
print(ip.group(1), gv, op.group(1), fv, dev)
PY
)
  if [ -z "${dev:-}" ]; then echo "FAIL: $c: could not plant the antenna cases"; fails=$((fails + 1)); continue; fi
  D=$TEST_DIR/$c
  up=$($PY -c "from decimal import Decimal as D; v='$gval'; d=len(v.split('.')[1]); print((D(v)+D(1).scaleb(-d)).quantize(D(1).scaleb(-d)))")
  dn=$($PY -c "from decimal import Decimal as D; v='$gval'; d=len(v.split('.')[1]); print((D(v)-D(1).scaleb(-d)).quantize(D(1).scaleb(-d)))")
  fup=$($PY -c "from decimal import Decimal as D; v='$dval'; d=len(v.split('.')[1]); print((D(v)+D(1).scaleb(-d)).quantize(D(1).scaleb(-d)))")
  fdn=$($PY -c "from decimal import Decimal as D; v='$dval'; d=len(v.split('.')[1]); print((D(v)-D(1).scaleb(-d)).quantize(D(1).scaleb(-d)))")
  expect_fail "${c}_gate_up" "$c: pin $ipin: ANTENNAGATEAREA $(re_quote "$up") in the LEF, .* from the CDL: W\*L of .*differs by 0\.000001 \(limit 0\.0000005\)" chk "$D/gate_up.lef" "$c" "$cdl" "$gds"
  expect_fail "${c}_gate_down" "$c: pin $ipin: ANTENNAGATEAREA $(re_quote "$dn") in the LEF, .* differs by -0\.000001 \(limit 0\.0000005\)" chk "$D/gate_down.lef" "$c" "$cdl" "$gds"
  expect_fail "${c}_gate_removed" "$c: pin $ipin: no ANTENNAGATEAREA line" chk "$D/gate_removed.lef" "$c" "$cdl" "$gds"
  expect_fail "${c}_model_removed" "$c: pin $ipin: ANTENNAGATEAREA before any ANTENNAMODEL OXIDE1 line" chk "$D/model_removed.lef" "$c" "$cdl" "$gds"
  expect_fail "${c}_diff_up" "$c: pin $opin: ANTENNADIFFAREA $(re_quote "$fup") in the LEF, .* from the GDS: .*differs by 0\.000001 \(limit 0\.0000005\)" chk "$D/diff_up.lef" "$c" "$cdl" "$gds"
  expect_fail "${c}_diff_down" "$c: pin $opin: ANTENNADIFFAREA $(re_quote "$fdn") in the LEF, .* differs by -0\.000001 \(limit 0\.0000005\)" chk "$D/diff_down.lef" "$c" "$cdl" "$gds"
  expect_fail "${c}_diff_removed" "$c: pin $opin: no ANTENNADIFFAREA line" chk "$D/diff_removed.lef" "$c" "$cdl" "$gds"
  expect_fail "${c}_cdl_w" "$c: pin $ipin: ANTENNAGATEAREA $(re_quote "$gval") in the LEF, .* from the CDL: W\*L of .*\b$dev\b" chk "$reg" "$c" "$D/w.cdl" "$gds"
  expect_fail "${c}_garbled" "$c: pin $ipin: unparsed antenna line" chk "$D/garbled.lef" "$c" "$cdl" "$gds"
  expect_fail "${c}_no_macro" "ANTENNA FAIL $c: LEF .* has no MACRO $c" chk "$D/no_macro.lef" "$c" "$cdl" "$gds"
  expect_fail "${c}_lef_missing" "ANTENNA FAIL $c: LEF unreadable: .*none\.lef" chk "$D/none.lef" "$c" "$cdl" "$gds"
  expect_fail "${c}_cdl_missing" "ANTENNA FAIL $c: CDL unreadable: .*none\.cdl" chk "$reg" "$c" "$D/none.cdl" "$gds"
  expect_fail "${c}_gds_missing" "ANTENNA FAIL $c: GDS unreadable: .*none\.gds" chk "$reg" "$c" "$cdl" "$D/none.gds"
done
# lef_clean.tcl: Magic's form of the first cell's MACRO, cleaned again
c=$(cells | awk '{print $1}')
clean() {  # NAME: lef_clean.tcl on $TEST_DIR/magic_NAME.lef; verdict line LEFCLEAN PASS|FAIL
  local out
  if out=$(tclsh signoff/lef_clean.tcl "$c" "$TEST_DIR/magic_$1.lef" "$TEST_DIR/clean_$1.lef" 2>&1); then
    echo "LEFCLEAN PASS $1"
  else
    echo "LEFCLEAN FAIL $1: $out"; return 1
  fi
}
$PY - "$reg" "$c" "$TEST_DIR" <<'PY' || { echo "FAIL: could not write Magic's form of $c"; fails=$((fails + 1)); }
import re, sys
lef, cell, out = sys.argv[1:]
m = re.search(r"^MACRO %s\s*$.*?^END %s\s*$" % (cell, cell), open(lef).read(), re.S | re.M)
mac = m.group(0)
open("%s/regenerated.macro" % out, "w").write(mac)
magic = re.sub(r"^\s*ANTENNAMODEL OXIDE1 ;\n", "", mac, flags=re.M)
magic = re.sub(r"^\s*(ANTENNA(GATE|DIFF)AREA \S+) LAYER Metal1 ;", r"    \1 ;", magic, flags=re.M)
head = "VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n  DIVIDERCHAR \"/\" ;\n  BUSBITCHARS \"[]\" ;\n"
def w(name, text):
    open("%s/magic_%s.lef" % (out, name), "w").write(head + text + "\nEND LIBRARY\n")
w("same", magic)
g = re.search(r"^\s*ANTENNAGATEAREA \S+ ;\n", magic, re.M)
d = re.search(r"^\s*ANTENNADIFFAREA \S+ ;\n", magic, re.M)
w("no_gate", magic[:g.start()] + magic[g.end():])
w("no_diff", magic[:d.start()] + magic[d.end():])
w("other", magic[:g.start()] + "    ANTENNAPARTIALMETALAREA 0.100000 LAYER Metal1 ;\n" + magic[g.start():])
PY
if clean same > "$TEST_DIR/clean_same.out" 2>&1 && \
   diff <(sed -n "/^MACRO $c\$/,/^END $c\$/p" "$TEST_DIR/clean_same.lef") "$TEST_DIR/regenerated.macro" > "$TEST_DIR/clean_same.diff"; then
  echo "ok: lef_clean gives the regenerated MACRO of $c back"
else
  echo "FAIL: lef_clean on Magic's form of $c: $(tail -n 3 "$TEST_DIR/clean_same.out" "$TEST_DIR/clean_same.diff" 2>/dev/null | tr '\n' ' ')"; fails=$((fails + 1))
fi
expect_fail lef_clean_no_gate "LEFCLEAN FAIL no_gate: lef_clean: ERROR: INPUT pin [^ ]+: Magic wrote no ANTENNAGATEAREA" clean no_gate
expect_fail lef_clean_no_diff "LEFCLEAN FAIL no_diff: lef_clean: ERROR: OUTPUT pin [^ ]+: Magic wrote no ANTENNADIFFAREA" clean no_diff
expect_fail lef_clean_other "LEFCLEAN FAIL other: lef_clean: ERROR: unparsed antenna line 'ANTENNAPARTIALMETALAREA" clean other
finish
