#!/usr/bin/env bash
# Check C8 (the DITAP specification, §10): committed Liberty figures (views/lib) against the
# regenerated ones (build/lib, made by `make char-build`), within 1 % of the regenerated
# figure, or 0.5 ps for times, whichever is larger (char/check/libcmp.sh).
# Then planted copies of views/lib (under this test's folder), each against build/lib:
#   a number 1.01 % off (above and below) fails, 0.99 % off passes; a time below 50 ps
#   (where 0.5 ps is the larger limit) 0.51 ps off fails, 0.49 ps passes; a time above
#   50 ps 1.01 % off fails, 0.99 % passes; the first and the last value of a table; one
#   value off in one corner only (each corner); a missing table, a missing file, an extra
#   file, a garbled number, a changed string, a cut (unbalanced) file: all fail.
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/30_char_c8}
mkdir -p "$TEST_DIR"; cd "$TOP" || exit 1
. "$TOP/tests/cases/char/lib.sh"
CMP="$TOP/char/check/libcmp.sh"
R=$TOP/build/lib

for f in $CORNER_LIBS; do
  [ -f "$R/$f" ] || bad "no regenerated $R/$f (make char-build)"
  [ -f "views/lib/$f" ] || bad "no committed views/lib/$f"
done
[ "$fails" -eq 0 ] || finish 30_char_c8

expect pass real "$CMP" -dir views/lib "$R"

# case NAME: a fresh copy of views/lib in TEST_DIR/NAME
case_dir() { rm -rf "$TEST_DIR/$1"; mkdir -p "$TEST_DIR/$1"; cp views/lib/*.lib "$TEST_DIR/$1/"; echo "$TEST_DIR/$1"; }
# plant_rel NAME FILE KEY FACTOR: the committed FILE in a copy set to regenerated * FACTOR
plant_rel() {
  local d; d=$(case_dir "$1"); local v; v=$(libval "$R/$2" "$3") || { bad "$1: no $3"; return 1; }
  plant "views/lib/$2" "$d/$2" "$3" set "$(awk -v v="$v" -v f="$4" 'BEGIN { printf "%.9g", v * f }')" || { bad "$1: cannot plant"; return 1; }
}
plant_add() {
  local d; d=$(case_dir "$1"); local v; v=$(libval "$R/$2" "$3") || { bad "$1: no $3"; return 1; }
  plant "views/lib/$2" "$d/$2" "$3" set "$(awk -v v="$v" -v a="$4" 'BEGIN { printf "%.9g", v + a }')" || { bad "$1: cannot plant"; return 1; }
}

TT=ditap_typ_1p20V_25C.lib; SS=ditap_slow_1p08V_125C.lib; FF=ditap_fast_1p32V_m40C.lib
CR='pin(Q_N)/timing#1/cell_rise(ditap_delay_3x3)/values'
CF='pin(Q_N)/timing#1/cell_fall(ditap_delay_3x3)/values'
LK='cell(dfpt_tspc_1)/leakage_power#1/value'

# a number (leakage, pW): 1 % rules
for c in "num_up_1.01 1.0101 fail" "num_up_0.99 1.0099 pass" "num_dn_1.01 0.9899 fail" "num_dn_0.99 0.9901 pass"; do
  set -- $c; plant_rel "$1" $TT "$LK" "$2" && expect "$3" "$1" "$CMP" -dir "$TEST_DIR/$1" "$R"
done
# a time below 50 ps: 0.5 ps rules
t11=$(libval "$R/$TT" "$CF[1][1]")
if awk -v t="$t11" 'BEGIN { exit !(t < 0.05) }'; then
  for c in "t_up_0.51 0.00051 fail" "t_up_0.49 0.00049 pass" "t_dn_0.51 -0.00051 fail" "t_dn_0.49 -0.00049 pass"; do
    set -- $c; plant_add "$1" $TT "$CF[1][1]" "$2" && expect "$3" "$1" "$CMP" -dir "$TEST_DIR/$1" "$R"
  done
else
  bad "cell_fall[1][1] is $t11 ns, not below 50 ps: the 0.5 ps cases need another figure"
fi
# a time above 50 ps: 1 % rules; first and last value of a table
t33=$(libval "$R/$TT" "$CR[3][3]")
awk -v t="$t33" 'BEGIN { exit !(t > 0.05) }' || bad "cell_rise[3][3] is $t33 ns, not above 50 ps"
for c in "tlast_up_1.01 1.0101 fail [3][3]" "tlast_up_0.99 1.0099 pass [3][3]" "tlast_dn_1.01 0.9899 fail [3][3]" "tfirst_up_1.01 1.0101 fail [1][1]" "tfirst_up_0.99 1.0099 pass [1][1]"; do
  set -- $c; plant_rel "$1" $TT "$CR$4" "$2" && expect "$3" "$1" "$CMP" -dir "$TEST_DIR/$1" "$R"
done
# one value off in one corner only
for f in $SS $FF; do
  n=corner_${f%%.lib}; plant_rel "$n" "$f" "$LK" 1.0101 && expect fail "$n" "$CMP" -dir "$TEST_DIR/$n" "$R"
  n=corner_ok_${f%%.lib}; plant_rel "$n" "$f" "$LK" 1.0099 && expect pass "$n" "$CMP" -dir "$TEST_DIR/$n" "$R"
done
# a missing table (the cell_rise group of tt)
d=$(case_dir missing_table)
awk '/^ *cell_rise \(/ { skip = 1 } skip { if ($0 ~ /^ *\}$/) { skip = 0 }; next } { print }' "views/lib/$TT" > "$d/$TT"
cmp -s "$d/$TT" "views/lib/$TT" && bad "missing_table: nothing removed"
expect fail missing_table "$CMP" -dir "$d" "$R"
# a missing file, an extra file
d=$(case_dir missing_file); rm -f "$d/$SS"; expect fail missing_file "$CMP" -dir "$d" "$R"
d=$(case_dir extra_file); cp "$d/$TT" "$d/ditap_extra.lib"; expect fail extra_file "$CMP" -dir "$d" "$R"
# a garbled number, a changed string, a cut file
d=$(case_dir garbled); plant "views/lib/$TT" "$d/$TT" "$CR[2][2]" set "0.18x3" && expect fail garbled "$CMP" -dir "$d" "$R"
d=$(case_dir string); sed 's/function : "IQN";/function : "IQ";/' "views/lib/$TT" > "$d/$TT"
cmp -s "$d/$TT" "views/lib/$TT" && bad "string: nothing changed"
expect fail string "$CMP" -dir "$d" "$R"
d=$(case_dir cut); head -n 150 "views/lib/$TT" > "$d/$TT"; expect fail cut "$CMP" -dir "$d" "$R"
# a regenerated file missing
d=$(case_dir regen_missing); mkdir -p "$d/regen"; cp "$R"/*.lib "$d/regen/"; rm -f "$d/regen/$FF"
expect fail regen_missing "$CMP" -dir views/lib "$d/regen"
finish 30_char_c8
