#!/usr/bin/env bash
# Fault D6 (the DITAP specification, §11): a Liberty delay halved. The patch
# tests/patches/char/d6_liberty_delay_halved.patch halves cell_rise[2][2], a C10 table
# point of dfpt_tspc_1 in a copy of views/lib. The Liberty checks must fail on the patched
# copy and pass on the undamaged copy: C8 (char/check/libcmp.sh against build/lib) and C10
# (char/check/indep_cmp.sh against an independent simulation of the arc).
# The halved figure is read from the copies, not from the patch: exactly one figure of the
# copy differs from views/lib, and it is a value of the cell_rise table of the rising_edge
# arc of Q_N of dfpt_tspc_1 (found by tabkey, whatever the table's template and size),
# halved. Each check must fail naming that value (expect_fail, tests/cases/char/lib.sh).
# C10 runs on the cell that the patch damages, dfpt_tspc_1, against its independent
# simulation at tt: it must pass on the undamaged copy and fail on the damaged one (C10 of
# every cell on the committed views is test 30_char_c10).
# reads: build/lib/ditap_typ_1p20V_25C.lib build/dfpt_tspc_1/dfpt_tspc_1.pex.spice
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
# the one figure that differs, and the cell_rise table it must belong to
tab=$(tabkey "views/lib/$TT" dfpt_tspc_1 Q_N rising_edge cell_rise 1 1) || bad "no cell_rise table of the rising_edge arc of Q_N in views/lib/$TT"
tab=${tab%/values*}
diffs=$(join -t $'\t' -j 1 -o 0,1.2,2.2 \
  <(awk -f "$FLAT" "views/lib/$TT" | awk -F'\t' '{ print $2 "\t" $3 }' | LC_ALL=C sort -t $'\t' -k1,1) \
  <(awk -f "$FLAT" "$TEST_DIR/damaged/views/lib/$TT" | awk -F'\t' '{ print $2 "\t" $3 }' | LC_ALL=C sort -t $'\t' -k1,1) | awk -F'\t' '$2 != $3')
n=$(printf '%s' "$diffs" | grep -c .)
IFS=$'\t' read -r k a b <<< "$diffs"
k=${k#library(*)/}
if [ "$n" != 1 ]; then bad "the patch changes $n figures, not one: $(printf '%s' "$diffs" | cut -f1 | tr '\n' ' ')"
elif [ "${k%/values\[*}" != "$tab" ]; then bad "the patch changes $k, not a value of $tab"
elif awk -v a="$a" -v b="$b" 'BEGIN { d = b - a / 2; exit !(d < 1e-6 && d > -1e-6) }'; then ok "the patch halves $k: $a -> $b"
else bad "$k $a -> $b is not halved"; fi
[ "$fails" -eq 0 ] || finish 30_char_d6
ij=${k##*/values}   # [i][j]
KRE=$(re_quote "$k")

expect pass c8_clean char/check/libcmp.sh -dir "$TEST_DIR/clean/views/lib" build/lib
expect_fail c8_damaged "out of tolerance: library\(${TT%.lib}\)/$KRE committed $(re_quote "$b") " char/check/libcmp.sh -dir "$TEST_DIR/damaged/views/lib" build/lib

for c in dfpt_tspc_1; do
  [ -f "build/$c/$c.pex.spice" ] || { bad "missing build/$c/$c.pex.spice"; continue; }
  if ! bash char/check/indep.sh "build/$c/$c.pex.spice" $c tt "views/lib/$TT" "$SPEC" "$TEST_DIR/sim_$c" arcs > "$TEST_DIR/sim_$c.out" 2>&1; then
    bad "independent simulation of $c failed: $(tail -n 1 "$TEST_DIR/sim_$c.out")"; continue
  fi
  expect pass c10_clean_$c bash char/check/indep_cmp.sh "$TEST_DIR/sim_$c/sim.txt" "$TEST_DIR/clean/views/lib/$TT" $c c10
  # C10 must name the halved point (a point that C10 does not compare is not caught)
  [ $c = dfpt_tspc_1 ] && expect_fail c10_damaged "FAIL cell_rise$(re_quote "$ij"): Liberty $(re_quote "$b")," \
    bash char/check/indep_cmp.sh "$TEST_DIR/sim_$c/sim.txt" "$TEST_DIR/damaged/views/lib/$TT" $c c10
done
[ -f "$TEST_DIR/c10_damaged.out" ] || bad "c10_damaged: not run (no simulation of dfpt_tspc_1)"
finish 30_char_d6
