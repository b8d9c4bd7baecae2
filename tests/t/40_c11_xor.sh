#!/usr/bin/env bash
# C11 (the DITAP specification, §10 C11), signoff/xor_kit.py: KLayout XOR of Activ, GatPoly
# and Metal1 of each cell of E_CELLS (build/<cell>/<cell>.gds) against every kit cell must
# find no kit cell equal. Planted cases, made at test time under this test's folder from the
# kit's GDS (tests/cases/cosim/kit_copy.py; nothing of the kit is committed):
#  - a kit cell copied under our cell's name must be found equal (the gate fails), also when
#    moved off the origin, and when written with another database unit;
#  - the copy with one 0.01 um square added on one compared layer is no longer equal (the
#    gate passes), once for each of the three layers; with the square on a layer that is
#    not compared (Cont 6/0, Metal1 pin 8/2) it is still equal (the gate fails);
#  - a missing GDS, a garbled one (4096 pseudo-random bytes from a fixed seed; the first half of a good file), a GDS without
#    the named cell, a cell with nothing on the three layers, and a missing kit GDS all fail.
# A failing case counts only when a "C11 FAIL" line names its planted fault (the kit cell
# found equal, the unreadable or missing file, the missing cell, the empty layers).
# reads: build/<cell>/<cell>.gds
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
cd "$TOP" || exit 1
D=${TEST_DIR:-$TOP/build/tests/40_c11_xor}
mkdir -p "$D"
. tests/cases/faults/harness.sh
PY=${PYTHON_EXE:-}
[ -n "$PY" ] && [ -x "$PY" ] || { echo "FAIL: PYTHON_EXE '$PY' is not a program (it must have the klayout module)"; exit 1; }
KIT=${PDK_ROOT:-}/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
[ -f "$KIT" ] || { echo "FAIL: kit GDS $KIT not found"; exit 1; }
XOR=signoff/xor_kit.py
COPY=tests/cases/cosim/kit_copy.py

gate() {  # NAME pass GDS TOP [KIT] | NAME fail REGEX GDS TOP [KIT]: run the gate; check its
          # verdict; a fail needs a "C11 FAIL" line that matches REGEX (names the planted fault)
  local name=$1 want=$2 re=""; shift 2
  if [ "$want" = fail ]; then re=$1; shift; fi
  "$PY" $XOR "$@" > "$D/$name.out" 2>&1
  local rc=$?
  if [ "$want" = pass ] && [ $rc -eq 0 ] && grep -q '^C11 PASS' "$D/$name.out" && ! grep -q '^C11 FAIL' "$D/$name.out"; then
    ok "$name passes"
  elif [ "$want" = fail ] && [ -n "$re" ] && [ $rc -ne 0 ] && grep '^C11 FAIL' "$D/$name.out" | grep -qE -- "$re" && ! grep -q '^C11 PASS' "$D/$name.out"; then
    ok "$name fails: $(grep '^C11 FAIL' "$D/$name.out" | grep -E -- "$re" | head -n 1)"
  else
    bad "$name: expected $want, got exit $rc"; sed 's/^/    /' "$D/$name.out"
  fi
}

# ---- the library's cells --------------------------------------------------------------------
cells=$(make -s --no-print-directory list-e-cells 2>/dev/null)
[ -n "$cells" ] || bad "make list-e-cells names no cell (E_CELLS, signoff/extra.mk)"
for c in $cells; do
  gate "real_$c" pass "build/$c/$c.gds" "$c"
  cat "$D/real_$c.out"
done

# ---- planted: kit cells under our name -------------------------------------------------------
N=dfpt_tspc_1
for k in sg13g2_dfrbp_1 sg13g2_inv_1; do
  "$PY" $COPY "$KIT" $k "$D/copy_$k.gds" $N || bad "kit_copy $k failed"
  gate "copy_$k" fail "^C11 FAIL: $N equal to kit cell $k\$" "$D/copy_$k.gds" $N
  grep -q "equal to kit cell $k (at the origin" "$D/copy_$k.out" || bad "copy_$k: not reported equal at the origin"
done
k=sg13g2_dfrbp_1
"$PY" $COPY "$KIT" $k "$D/moved.gds" $N --move 3.21,-7.56 || bad "kit_copy --move failed"
gate moved fail "^C11 FAIL: $N equal to kit cell $k\$" "$D/moved.gds" $N
grep -q "equal to kit cell $k (cell boxes aligned, layer boxes aligned)" "$D/moved.out" || bad "moved: not found equal after moving to the lower-left"
"$PY" $COPY "$KIT" $k "$D/dbu.gds" $N --dbu 0.0005 || bad "kit_copy --dbu failed"
gate other_dbu fail "^C11 FAIL: $N equal to kit cell $k\$" "$D/dbu.gds" $N
for l in 1/0 5/0 8/0; do   # one compared layer changed: not equal, each layer on its own
  "$PY" $COPY "$KIT" $k "$D/add_${l/\//_}.gds" $N --add $l || bad "kit_copy --add $l failed"
  gate "square_on_${l/\//_}" pass "$D/add_${l/\//_}.gds" $N
done
for l in 6/0 8/2; do       # a layer that is not compared: still equal
  "$PY" $COPY "$KIT" $k "$D/add_${l/\//_}.gds" $N --add $l || bad "kit_copy --add $l failed"
  gate "square_on_${l/\//_}" fail "^C11 FAIL: $N equal to kit cell $k\$" "$D/add_${l/\//_}.gds" $N
done

# ---- missing or garbled input ------------------------------------------------------------------
gate missing_gds fail "^C11 FAIL: cell GDS not read: GDS '.*/absent\.gds' not found" "$D/absent.gds" $N
awk 'BEGIN { srand(7); for (i = 0; i < 4096; i++) printf "%c", 1 + int(rand() * 250) }' > "$D/garbled.gds"
gate garbled_bytes fail "^C11 FAIL: cell GDS not read: .*garbled\.gds" "$D/garbled.gds" $N
sz=$(stat -c %s "$D/copy_$k.gds"); head -c $((sz / 2)) "$D/copy_$k.gds" > "$D/half.gds"
gate first_half fail "^C11 FAIL: cell GDS not read: .*half\.gds" "$D/half.gds" $N
gate no_such_cell fail "^C11 FAIL: no cell 'nokit_cell' in " "$D/copy_$k.gds" nokit_cell
"$PY" - "$D/empty.gds" $N <<'PY' || bad "empty GDS not written"
import sys, klayout.db as db
ly = db.Layout(); c = ly.create_cell(sys.argv[2])
c.shapes(ly.layer(189, 4)).insert(db.Box(0, 0, 1000, 3780))
ly.write(sys.argv[1])
PY
gate nothing_on_layers fail "^C11 FAIL: cell '$N' has no shape on Activ 1/0, GatPoly 5/0, Metal1 8/0" "$D/empty.gds" $N
gate kit_missing fail "^C11 FAIL: kit GDS not read: GDS '.*/absent_kit\.gds' not found" "$D/copy_$k.gds" $N "$D/absent_kit.gds"

echo "40_c11_xor: $fails failed checks"
[ "$fails" -eq 0 ]
