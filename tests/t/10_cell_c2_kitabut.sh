#!/usr/bin/env bash
# Check C2 of the DITAP specification, section 10 (section 3: a cell abuts kit cells on both
# sides and flipped in the row above), in the kit's own abutment arrangement: the kit's
# KLayout DRC (signoff/drc.sh) of the array that signoff/abut_kit.py writes (the cell
# between every 3.78 um kit cell of sg13g2_stdcell, mirrored in the row above between the
# same kit cell rotated 180 deg, as the kit's libs.qa stdcells abutment script places them):
# 0 errors.
# Cases:
#  - per cell of `make list-cells`: the array of build/<cell>/<cell>.gds must PASS; the kit
#    cells it placed must be the kit LEF's MACROs with SIZE ... BY 3.78, read here from the
#    LEF on their own (the count abut_kit.py prints, the kit cells in the array GDS by name,
#    each 4 times, and the cell 2N+6 times: twice beside each kit cell, six times in the
#    row pair where it is its own neighbour);
#  - planted DRC faults, on the first cell (each DRC of this array takes minutes): the array
#    written by a copy of signoff/abut_kit.py with tests/patches/cell/c2_kitabut_shift.patch
#    (each placement of the cell 0.005 um right: a gap to the left neighbour, an overlap on
#    the right) must FAIL naming a space rule at the joint (Act.b or M1.b; on 2026-12-17 it
#    gave Act.b:182 and M1.b:186 for dfpt_tspc_1); the array of Magic's own GDS
#    (build/<cell>/<cell>.magic.gds, before the template's pSD band) must FAIL with pSD.b
#    (pSD.b:341, alone, on 2026-12-17);
#  - the count check itself: a kit GDS without sg13g2_inv_1 must FAIL it, naming both counts;
#  - bad input of abut_kit.py, each must fail with its "ABUTKIT FAIL" message: kit path
#    wrong (nokit), kit GDS garbled, a kit GDS without a 3.78 um cell (cells 3.778 and 3.782
#    um high, one without prBoundary, one whose prBoundary is off the origin: each skipped
#    with its reason, and the same cells beside sg13g2_inv_1 place that one alone), the
#    cell's GDS missing, its top cell missing, no prBoundary, a width one grid step above and
#    below a whole number of 0.48 um sites, a height one grid step above and below 3.78 um.
# At most two DRC runs at a time. A planted case counts only when its message names its
# cause (expect_fail, tests/cases/expect_fail.sh).
# The DRC of these arrays runs in run_drc.py's flat mode (signoff/drc.sh ... flat): the same
# decks and rules as the deep mode of the other DRC runs, in about half the time here.
# reads: build/<cell>/<cell>.gds build/<cell>/<cell>.magic.gds
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}; cd "$TOP"
TEST_DIR=${TEST_DIR:-$TOP/build/tests/10_cell_c2_kitabut}; mkdir -p "$TEST_DIR"
. tests/cases/cell/lib.sh
. tests/cases/expect_fail.sh
expect_fail_bg() { ( expect_fail "$@" > "$TEST_DIR/$1.res" 2>&1 ) & }
KIT=$PDK_ROOT/ihp-sg13g2
KLEF=$KIT/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
KGDS=libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

# ---- the kit LEF's 3.78 um MACROs, read on their own ------------------------------------
[ -f "$KLEF" ] || { echo "FAIL: kit LEF $KLEF missing"; exit 1; }
awk '$1 == "MACRO" && NF == 2 { m = $2; next }
     m != "" && $1 == "SIZE" && $3 == "BY" { h = $4 + 0; if (h > 3.7795 && h < 3.7805) print m; m = ""; next }
     $1 == "END" && $2 == m { m = "" }' "$KLEF" | LC_ALL=C sort > "$TEST_DIR/lef_378.txt"
N_LEF=$(wc -l < "$TEST_DIR/lef_378.txt")
[ "$N_LEF" -gt 0 ] || { echo "FAIL: no MACRO with SIZE ... BY 3.78 read from $KLEF"; exit 1; }
echo "kit LEF: $N_LEF MACROs with SIZE ... BY 3.78 (of $(awk '$1 == "MACRO" && NF == 2' "$KLEF" | wc -l) MACROs)"

cat > "$TEST_DIR/inst_count.py" <<'EOF'
# Instances of each cell in the top cell of an array GDS: lines "name count".
import collections
import sys

import klayout.db as db

ly = db.Layout()
ly.read(sys.argv[1])
top = ly.cell(sys.argv[2])
if top is None:
    sys.exit("no top cell %s in %s" % (sys.argv[2], sys.argv[1]))
n = collections.Counter(ly.cell(i.cell_index).name for i in top.each_inst())
for k in sorted(n):
    print(k, n[k])
EOF

# kit_count OUT GDS CELL: the kit cells abut_kit.py placed (its printed count, and the
# array GDS by name) against the kit LEF's 3.78 um MACROs.
kit_count() {
  local out=$1 gds=$2 c=$3 n_pr n_gds miss extra not4 n_dut bad=""
  n_pr=$(sed -n 's/^abut_kit: placed \([0-9][0-9]*\) kit cells .*/\1/p' "$out")
  [ -n "$n_pr" ] || { echo "KITCOUNT FAIL $c: no line 'placed N kit cells' in $out"; return 1; }
  $PY "$TEST_DIR/inst_count.py" "$gds" "abutkit_$c" > "$gds.inst" 2>&1 \
    || { echo "KITCOUNT FAIL $c: cannot read the array: $(tail -n 1 "$gds.inst")"; return 1; }
  n_gds=$(awk -v c="$c" '$1 != c' "$gds.inst" | wc -l)
  miss=$(awk -v c="$c" '$1 != c { print $1 }' "$gds.inst" | LC_ALL=C sort | LC_ALL=C comm -23 "$TEST_DIR/lef_378.txt" - | tr '\n' ' ')
  extra=$(awk -v c="$c" '$1 != c { print $1 }' "$gds.inst" | LC_ALL=C sort | LC_ALL=C comm -13 "$TEST_DIR/lef_378.txt" - | tr '\n' ' ')
  not4=$(awk -v c="$c" '$1 != c && $2 != 4 { printf "%s x%s ", $1, $2 }' "$gds.inst")
  n_dut=$(awk -v c="$c" '$1 == c { print $2 }' "$gds.inst")
  [ "$n_pr" -eq "$N_LEF" ] || bad="$bad; abut_kit.py placed $n_pr kit cells, the kit LEF has $N_LEF MACROs BY 3.78"
  [ "$n_gds" -eq "$N_LEF" ] || bad="$bad; the array holds $n_gds kit cells, the kit LEF $N_LEF"
  [ -z "$miss" ] || bad="$bad; not in the array: $miss"
  [ -z "$extra" ] || bad="$bad; in the array, not BY 3.78 in the kit LEF: $extra"
  [ -z "$not4" ] || bad="$bad; kit cells not placed 4 times: $not4"
  [ "${n_dut:-0}" -eq $((2 * N_LEF + 6)) ] || bad="$bad; $c placed ${n_dut:-0} times, not $((2 * N_LEF + 6))"
  if [ -n "$bad" ]; then echo "KITCOUNT FAIL $c: ${bad#; }"; return 1; fi
  echo "KITCOUNT PASS $c: $n_pr kit cells placed, each 4 times, the kit LEF's $N_LEF MACROs BY 3.78"
}

# ---- planted inputs (made with KLayout Python; test data, written here) ------------------
cells_list=$(cells)
[ -n "$cells_list" ] || { echo "FAIL: make list-cells gave no cell"; exit 1; }
C1=${cells_list%% *}
cat > "$TEST_DIR/mk.py" <<'EOF'
# Planted inputs of abut_kit.py. mode: minus OUT (the kit GDS without sg13g2_inv_1);
# badkit OUT [inv] (kit cells of the wrong height, without prBoundary, off the origin,
# and sg13g2_inv_1 from the kit when "inv" is given); cell GDS NAME OUT how (the cell with
# its prBoundary removed or resized: noprb, w+, w-, h+, h-).
import sys

import klayout.db as db

mode = sys.argv[1]
if mode == "minus":
    kit, out = sys.argv[2:4]
    ly = db.Layout()
    ly.read(kit)
    ly.delete_cell(ly.cell("sg13g2_inv_1").cell_index())
    ly.write(out)
elif mode == "badkit":
    kit, out = sys.argv[2:4]
    src = db.Layout()
    src.read(kit)
    ly = db.Layout()
    ly.dbu = src.dbu
    prb = ly.layer(189, 4)
    m1 = ly.layer(8, 0)
    for name, box in (("k_h3778", (0, 0, 480, 3778)), ("k_h3782", (0, 0, 480, 3782)),
                      ("k_noprb", None), ("k_offorigin", (480, 0, 960, 3780))):
        c = ly.create_cell(name)
        c.shapes(m1).insert(db.Box(0, 0, 480, 300))
        if box:
            c.shapes(prb).insert(db.Box(*box))
    if len(sys.argv) > 4 and sys.argv[4] == "inv":
        c = ly.create_cell("sg13g2_inv_1")
        c.copy_tree(src.cell("sg13g2_inv_1"))
    ly.write(out)
elif mode == "cell":
    gds, name, out, how = sys.argv[2:6]
    ly = db.Layout()
    ly.read(gds)
    c = ly.cell(name)
    li = ly.layer(189, 4)
    b = db.Region(c.begin_shapes_rec(li)).bbox()
    c.shapes(li).clear()
    d = int(round(0.005 / ly.dbu))
    if how == "w+":
        b = db.Box(b.left, b.bottom, b.right + d, b.top)
    elif how == "w-":
        b = db.Box(b.left, b.bottom, b.right - d, b.top)
    elif how == "h+":
        b = db.Box(b.left, b.bottom, b.right, b.top + d)
    elif how == "h-":
        b = db.Box(b.left, b.bottom, b.right, b.top - d)
    if how != "noprb":
        c.shapes(li).insert(b)
    ly.write(out)
EOF
P=$TEST_DIR/planted; mkdir -p "$P/kitminus/$(dirname $KGDS)" "$P/garbled/$(dirname $KGDS)" \
  "$P/badkit/$(dirname $KGDS)" "$P/badkit_inv/$(dirname $KGDS)"
$PY "$TEST_DIR/mk.py" minus "$KIT/$KGDS" "$P/kitminus/$KGDS" \
  && $PY "$TEST_DIR/mk.py" badkit "$KIT/$KGDS" "$P/badkit/$KGDS" \
  && $PY "$TEST_DIR/mk.py" badkit "$KIT/$KGDS" "$P/badkit_inv/$KGDS" inv \
  || { echo "FAIL: could not write the planted kit GDS files"; exit 1; }
printf 'HEADER garbled: not a GDS stream\n' > "$P/garbled/$KGDS"
for how in noprb w+ w- h+ h-; do
  $PY "$TEST_DIR/mk.py" cell "build/$C1/$C1.gds" "$C1" "$P/cell_$how.gds" "$how" \
    || { echo "FAIL: could not write the planted cell GDS ($how)"; exit 1; }
done

# ---- bad input of abut_kit.py ------------------------------------------------------------
AK="$PY signoff/abut_kit.py"
G1=build/$C1/$C1.gds
expect_fail kit_path_nokit 'ABUTKIT FAIL kit GDS missing: .*nokit' $AK "$TEST_DIR/nokit" "$G1" "$C1" "$P/o1.gds"
expect_fail kit_gds_garbled 'ABUTKIT FAIL kit GDS unreadable' $AK "$P/garbled" "$G1" "$C1" "$P/o2.gds"
expect_fail kit_no_378_cell 'ABUTKIT FAIL no kit cell placed' $AK "$P/badkit" "$G1" "$C1" "$P/o3.gds"
for s in 'skipped k_h3778: 3.778 um high' 'skipped k_h3782: 3.782 um high' \
         'skipped k_noprb: no prBoundary' 'skipped k_offorigin: prBoundary does not start at the origin'; do
  if grep -q "^abut_kit: $s" "$TEST_DIR/kit_no_378_cell.out"; then echo "ok: kit_no_378_cell names: $s"
  else echo "FAIL: kit_no_378_cell does not name: $s"; fails=$((fails + 1)); fi
done
if $AK "$P/badkit_inv" "$G1" "$C1" "$P/o4.gds" > "$TEST_DIR/kit_inv_only.out" 2>&1 \
   && grep -q '^abut_kit: placed 1 kit cells of 5 .* skipped 4' "$TEST_DIR/kit_inv_only.out" \
   && [ "$(grep -c '^abut_kit: skipped ' "$TEST_DIR/kit_inv_only.out")" -eq 4 ]; then
  echo "ok: kit_inv_only: sg13g2_inv_1 placed, the 4 other cells skipped"
else
  echo "FAIL: kit_inv_only: expected 1 kit cell placed and 4 skipped:"; tail -n 6 "$TEST_DIR/kit_inv_only.out"; fails=$((fails + 1))
fi
expect_fail cell_gds_missing 'ABUTKIT FAIL cell GDS missing' $AK "$KIT" "$P/none.gds" "$C1" "$P/o5.gds"
expect_fail cell_top_missing 'ABUTKIT FAIL no cell nocell in' $AK "$KIT" "$G1" nocell "$P/o6.gds"
expect_fail cell_no_prboundary 'ABUTKIT FAIL cell .* has no prBoundary' $AK "$KIT" "$P/cell_noprb.gds" "$C1" "$P/o7.gds"
expect_fail cell_width_plus_0.005 'ABUTKIT FAIL cell .* width [0-9.]+5 um is not a whole number of 0.48 um sites' $AK "$KIT" "$P/cell_w+.gds" "$C1" "$P/o8.gds"
expect_fail cell_width_minus_0.005 'ABUTKIT FAIL cell .* width [0-9.]+5 um is not a whole number of 0.48 um sites' $AK "$KIT" "$P/cell_w-.gds" "$C1" "$P/o9.gds"
expect_fail cell_height_plus_0.005 'ABUTKIT FAIL cell .* 3\.785 um high, not 3\.78' $AK "$KIT" "$P/cell_h+.gds" "$C1" "$P/o10.gds"
expect_fail cell_height_minus_0.005 'ABUTKIT FAIL cell .* 3\.775 um high, not 3\.78' $AK "$KIT" "$P/cell_h-.gds" "$C1" "$P/o11.gds"

# ---- the count check on a kit GDS without sg13g2_inv_1 ------------------------------------
mkdir -p "$P/minus"
if $AK "$P/kitminus" "$G1" "$C1" "$P/minus/abutkit_$C1.gds" > "$TEST_DIR/kitminus_abut.out" 2>&1; then
  expect_fail kit_count_minus_inv_1 "KITCOUNT FAIL .*placed $((N_LEF - 1)) kit cells, the kit LEF has $N_LEF .*not in the array: sg13g2_inv_1" \
    kit_count "$TEST_DIR/kitminus_abut.out" "$P/minus/abutkit_$C1.gds" "$C1"
else
  echo "FAIL: kit_count_minus_inv_1: abut_kit.py failed on the kit GDS without sg13g2_inv_1:"; tail -n 3 "$TEST_DIR/kitminus_abut.out"; fails=$((fails + 1))
fi

# ---- the planted placement fault, in a copy of signoff/abut_kit.py -------------------------
PATCH=tests/patches/cell/c2_kitabut_shift.patch
S=$TEST_DIR/shifted; rm -rf "$S"; mkdir -p "$S/signoff"; cp signoff/abut_kit.py "$S/signoff/"
head -n 3 "$PATCH" | grep -qi 'deliberate test bug' || { echo "FAIL: $PATCH does not say in its first lines that it is a deliberate test bug"; exit 1; }
patch -p1 -d "$S" --forward --batch --fuzz=0 --no-backup-if-mismatch -r - < "$PATCH" > "$TEST_DIR/shift.patch.out" 2>&1 \
  || { echo "FAIL: $PATCH does not apply exactly to signoff/abut_kit.py: $(tail -n 1 "$TEST_DIR/shift.patch.out")"; exit 1; }
cmp -s signoff/abut_kit.py "$S/signoff/abut_kit.py" && { echo "FAIL: $PATCH changed nothing"; exit 1; }

# ---- the arrays, and their kit DRC (at most two at a time) --------------------------------
throttle() { while [ "$(jobs -rp | wc -l)" -ge 2 ]; do wait -n; done; }
# timed NAME CMD...: CMD, its wall time in seconds to $TEST_DIR/NAME.sec
timed() { local n=$1 t0; shift; t0=$(date +%s); "$@"; local rc=$?; echo $(( $(date +%s) - t0 )) > "$TEST_DIR/$n.sec"; return $rc; }
labels=()
for c in $cells_list; do
  d=$TEST_DIR/$c; mkdir -p "$d"; rm -f "$d/abutkit_$c.gds"
  $AK "$KIT" "build/$c/$c.gds" "$c" "$d/abutkit_$c.gds" > "$d/abut_kit.out" 2>&1 \
    || { echo "FAIL: abut_kit.py on $c: $(tail -n 1 "$d/abut_kit.out")"; exit 1; }
  sed -n 's/^abut_kit: placed/  '"$c"': placed/p' "$d/abut_kit.out"
  if kit_count "$d/abut_kit.out" "$d/abutkit_$c.gds" "$c" > "$TEST_DIR/${c}_kit_count.out"; then
    echo "ok: ${c}_kit_count: $(cat "$TEST_DIR/${c}_kit_count.out")"
  else
    echo "FAIL: ${c}_kit_count: $(cat "$TEST_DIR/${c}_kit_count.out")"; fails=$((fails + 1))
  fi
  throttle; expect_bg "${c}_array" PASS timed "${c}_array" signoff/drc.sh "$d/abutkit_$c.gds" "abutkit_$c" "$d/run" flat
  labels+=("${c}_array")
  if [ "$c" = "$C1" ]; then
    mkdir -p "$d/shift" "$d/band"
    $PY "$S/signoff/abut_kit.py" "$KIT" "build/$c/$c.gds" "$c" "$d/shift/abutkit_$c.gds" > "$d/shift/abut_kit.out" 2>&1 \
      || { echo "FAIL: the shifted copy of abut_kit.py: $(tail -n 1 "$d/shift/abut_kit.out")"; exit 1; }
    $AK "$KIT" "build/$c/$c.magic.gds" "$c" "$d/band/abutkit_$c.gds" > "$d/band/abut_kit.out" 2>&1 \
      || { echo "FAIL: abut_kit.py on $c.magic.gds: $(tail -n 1 "$d/band/abut_kit.out")"; exit 1; }
    throttle; expect_fail_bg "${c}_shift_0.005" 'DRC FAIL .*[(, ](Act\.b|M1\.b):[0-9]+' timed "${c}_shift_0.005" signoff/drc.sh "$d/shift/abutkit_$c.gds" "abutkit_$c" "$d/run_shift" flat
    throttle; expect_fail_bg "${c}_no_psd_band" 'DRC FAIL .*[(, ]pSD\.b:[0-9]+' timed "${c}_no_psd_band" signoff/drc.sh "$d/band/abutkit_$c.gds" "abutkit_$c" "$d/run_band" flat
    labels+=("${c}_shift_0.005" "${c}_no_psd_band")
  fi
done
collect "${labels[@]}"
for l in "${labels[@]}"; do
  [ -f "$TEST_DIR/$l.sec" ] && echo "  DRC of $l: $(cat "$TEST_DIR/$l.sec") s wall"
done
finish
