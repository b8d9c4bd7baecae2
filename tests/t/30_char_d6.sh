#!/usr/bin/env bash
# Fault D6 (the DITAP specification, §11): a Liberty delay halved. The patch
# tests/patches/char/d6_liberty_delay_halved.patch halves cell_rise at the second table
# point of dfpt_tspc_1 in a copy of views/lib. The Liberty checks must fail on the patched
# copy and pass on the undamaged copy: C8 (char/check/libcmp.sh against build/lib) and C10
# (char/check/indep_cmp.sh against an independent simulation of the arc).
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/30_char_d6}
mkdir -p "$TEST_DIR"; cd "$TOP" || exit 1
. "$TOP/tests/cases/char/lib.sh"
PATCH=tests/patches/char/d6_liberty_delay_halved.patch
TT=ditap_typ_1p20V_25C.lib
for f in "$PATCH" "views/lib/$TT" "build/lib/$TT" build/dfpt_tspc_1/dfpt_tspc_1.pex.spice; do [ -f "$f" ] || bad "missing $f"; done
[ "$fails" -eq 0 ] || finish 30_char_d6
head -n 3 "$PATCH" | grep -qi 'deliberate test bug' || bad "$PATCH does not say in its first lines that it is a deliberate test bug"

for t in clean damaged; do rm -rf "$TEST_DIR/$t"; mkdir -p "$TEST_DIR/$t/views"; cp -r views/lib "$TEST_DIR/$t/views/"; done
if ! patch -p1 -d "$TEST_DIR/damaged" --forward --batch --fuzz=0 --no-backup-if-mismatch -r - < "$PATCH" > "$TEST_DIR/patch.out" 2>&1; then
  bad "the patch does not apply to views/lib: $(tail -n 1 "$TEST_DIR/patch.out")"; finish 30_char_d6
fi
cmp -s "$TEST_DIR/damaged/views/lib/$TT" "views/lib/$TT" && bad "the patch changed nothing"
k='pin(Q_N)/timing#1/cell_rise(ditap_delay_3x3)/values[2][2]'
a=$(libval "views/lib/$TT" "$k"); b=$(libval "$TEST_DIR/damaged/views/lib/$TT" "$k")
awk -v a="$a" -v b="$b" 'BEGIN { d = b - a / 2; exit !(d < 1e-6 && d > -1e-6) }' && ok "the patch halves cell_rise[2][2]: $a -> $b" || bad "cell_rise[2][2] $a -> $b is not halved"

expect pass c8_clean char/check/libcmp.sh -dir "$TEST_DIR/clean/views/lib" build/lib
expect fail c8_damaged char/check/libcmp.sh -dir "$TEST_DIR/damaged/views/lib" build/lib
grep -q 'cell_rise(ditap_delay_3x3)/values\[2\]\[2\]' "$TEST_DIR/c8_damaged.out" && ok "C8 names the halved figure" || bad "C8 does not name cell_rise values[2][2]"

if bash char/check/indep.sh build/dfpt_tspc_1/dfpt_tspc_1.pex.spice dfpt_tspc_1 tt "views/lib/$TT" "$SPEC" "$TEST_DIR/sim" arcs > "$TEST_DIR/sim.out" 2>&1; then
  expect pass c10_clean bash char/check/indep_cmp.sh "$TEST_DIR/sim/sim.txt" "$TEST_DIR/clean/views/lib/$TT" dfpt_tspc_1 c10
  expect fail c10_damaged bash char/check/indep_cmp.sh "$TEST_DIR/sim/sim.txt" "$TEST_DIR/damaged/views/lib/$TT" dfpt_tspc_1 c10
else
  bad "independent simulation failed: $(tail -n 1 "$TEST_DIR/sim.out")"
fi
finish 30_char_d6
