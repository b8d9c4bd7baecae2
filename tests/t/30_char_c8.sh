#!/usr/bin/env bash
# Check C8 (the DITAP specification, §10): committed Liberty figures (views/lib) against the
# regenerated ones (build/lib, made by `make char-build`), within 1 % of the regenerated
# figure, or 0.5 ps for times, whichever is larger (char/check/libcmp.sh).
# Then planted copies of views/lib (under this test's folder), each against build/lib; the
# cases on one figure run for every characterised cell (cells/<cell>/char.tcl), on the
# tables of its own clock edge:
#   a number 1.01 % off (above and below) fails, 0.99 % off passes; a time below 50 ps
#   (where 0.5 ps is the larger limit) 0.51 ps off fails, 0.49 ps passes, above and below;
#   a time above 50 ps 1.01 % off fails and 0.99 % passes, above and below, at the first
#   and at the last value of a table; one value off in one corner only (each corner); a
#   missing table, a missing file, an extra file, a garbled number, a changed string, a
#   cut (unbalanced) file: all fail. Each planted failure must name its figure (its key,
#   file or string) on a failure line of the check (expect_fail, tests/cases/char/lib.sh).
# Table values are found by cell, pin, timing type and table (tabkey), whatever the
# template's name and size; the last value's index is read from the table.
# reads: build/lib/ditap_typ_1p20V_25C.lib build/lib/ditap_slow_1p08V_125C.lib build/lib/ditap_fast_1p32V_m40C.lib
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
# out_tol FILE KEY: the failure line of a figure out of tolerance (a regular expression)
out_tol() { echo "out of tolerance: library\(${1%.lib}\)/$(re_quote "$2") committed"; }
CELLS=$(char_cells) || { bad "no characterised cell"; finish 30_char_c8; }
BASE=$TEST_DIR
# the cases on the figures of cell $cell (TEST_DIR/<cell>/)
cell_cases() {
  local f0=$fails
  # keys: cell_rise first and last value, cell_fall first value, a second table value
  key() {   # key VAR TABLE I J
    local k; k=$(tabkey "$R/$TT" $cell Q_N $ARC "$2" "$3" "$4") || { bad "no $2[$3][$4] in the $ARC arc of Q_N of $cell in $R/$TT"; return 1; }
    printf -v "$1" '%s' "$k"
  }
  key CR11 cell_rise 1 1; key CRNN cell_rise n n; key CF11 cell_fall 1 1; key CR22 cell_rise 2 2
  LK="cell($cell)/leakage_power#1/value"
  [ "$fails" -eq "$f0" ] || return

  # a number (leakage, pW): 1 % rules
  for c in "num_up_1.01 1.0101 fail" "num_up_0.99 1.0099 pass" "num_dn_1.01 0.9899 fail" "num_dn_0.99 0.9901 pass"; do
    set -- $c
    if [ "$3" = pass ]; then plant_rel "$1" $TT "$LK" "$2" && expect pass "$1" "$CMP" -dir "$TEST_DIR/$1" "$R"
    else plant_rel "$1" $TT "$LK" "$2" && expect_fail "$1" "$(out_tol $TT "$LK")" "$CMP" -dir "$TEST_DIR/$1" "$R"; fi
  done
  # the first values of cell_rise and cell_fall: the one below 50 ps takes the 0.5 ps cases,
  # the other the 1 % cases (which of the two is faster depends on the cell: dfpt_tspc_1 falls
  # faster at the least load, dfnt_tspc_1 rises faster)
  if awk -v t="$(libval "$R/$TT" "$CF11")" 'BEGIN { exit !(t < 0.05) }'; then SMALL=$CF11; BIG11=$CR11
  else SMALL=$CR11; BIG11=$CF11; fi
  # a time below 50 ps: 0.5 ps rules
  t11=$(libval "$R/$TT" "$SMALL")
  if awk -v t="$t11" 'BEGIN { exit !(t < 0.05) }'; then
    for c in "t_up_0.51 0.00051 fail" "t_up_0.49 0.00049 pass" "t_dn_0.51 -0.00051 fail" "t_dn_0.49 -0.00049 pass"; do
      set -- $c
      if [ "$3" = pass ]; then plant_add "$1" $TT "$SMALL" "$2" && expect pass "$1" "$CMP" -dir "$TEST_DIR/$1" "$R"
      else plant_add "$1" $TT "$SMALL" "$2" && expect_fail "$1" "$(out_tol $TT "$SMALL")" "$CMP" -dir "$TEST_DIR/$1" "$R"; fi
    done
  else
    bad "neither $CF11 nor $CR11 is below 50 ps ($t11 ns): the 0.5 ps cases need another figure"
  fi
  # a time above 50 ps: 1 % rules, above and below, at the first and the last value of a table
  for k in "$BIG11" "$CRNN"; do
    t=$(libval "$R/$TT" "$k"); awk -v t="$t" 'BEGIN { exit !(t > 0.05) }' || bad "$k is $t ns, not above 50 ps: the 1 % cases need another figure"
  done
  for c in "tlast_up_1.01 1.0101 fail CRNN" "tlast_up_0.99 1.0099 pass CRNN" "tlast_dn_1.01 0.9899 fail CRNN" "tlast_dn_0.99 0.9901 pass CRNN" \
           "tfirst_up_1.01 1.0101 fail BIG11" "tfirst_up_0.99 1.0099 pass BIG11" "tfirst_dn_1.01 0.9899 fail BIG11" "tfirst_dn_0.99 0.9901 pass BIG11"; do
    set -- $c; k=${!4}
    if [ "$3" = pass ]; then plant_rel "$1" $TT "$k" "$2" && expect pass "$1" "$CMP" -dir "$TEST_DIR/$1" "$R"
    else plant_rel "$1" $TT "$k" "$2" && expect_fail "$1" "$(out_tol $TT "$k")" "$CMP" -dir "$TEST_DIR/$1" "$R"; fi
  done
  # one value off in one corner only
  for f in $SS $FF; do
    n=corner_${f%%.lib}; plant_rel "$n" "$f" "$LK" 1.0101 && expect_fail "$n" "$(out_tol "$f" "$LK")" "$CMP" -dir "$TEST_DIR/$n" "$R"
    n=corner_ok_${f%%.lib}; plant_rel "$n" "$f" "$LK" 1.0099 && expect pass "$n" "$CMP" -dir "$TEST_DIR/$n" "$R"
  done
  # a missing table (the cell_rise groups of the cell at tt)
  d=$(case_dir missing_table)
  awk -v c="$cell" '/^  cell \(/ { inc = ($0 ~ ("^  cell \\(" c "\\)")) } inc && /^ *cell_rise \(/ { skip = 1 } skip { if ($0 ~ /^ *\}$/) { skip = 0 }; next } { print }' "views/lib/$TT" > "$d/$TT"
  cmp -s "$d/$TT" "views/lib/$TT" && bad "missing_table: nothing removed"
  expect_fail missing_table "missing in the committed file: library\(${TT%.lib}\)/$(re_quote "${CR11%/values*}")/values" "$CMP" -dir "$d" "$R"
  # a garbled number, a changed string, a cut file
  d=$(case_dir garbled); plant "views/lib/$TT" "$d/$TT" "$CR22" set "0.18x3" && \
    expect_fail garbled "not a number: library\(${TT%.lib}\)/$(re_quote "$CR22") \(committed 0\.18x3" "$CMP" -dir "$d" "$R"
  d=$(case_dir string); cellsed "views/lib/$TT" "$d/$TT" $cell 'function : "IQN";' 'function : "IQ";' || bad "string: nothing changed"
  expect_fail string 'differs: library\('"${TT%.lib}"'\)/cell\('$cell'\)/pin\(Q_N\)/function committed "IQ" regenerated "IQN"' "$CMP" -dir "$d" "$R"
}
for cell in $CELLS; do
  TEST_DIR=$BASE/$cell; mkdir -p "$TEST_DIR"
  edge_words $cell || { bad "$cell: no clock edge in cells/$cell/char.tcl"; continue; }
  echo "== $cell"
  cell_cases
done
TEST_DIR=$BASE
# a missing file, an extra file
d=$(case_dir missing_file); rm -f "$d/$SS"; expect_fail missing_file "committed file .*/$(re_quote "$SS") not found" "$CMP" -dir "$d" "$R"
d=$(case_dir extra_file); cp "$d/$TT" "$d/ditap_extra.lib"; expect_fail extra_file 'a Liberty file of no corner: .*/ditap_extra\.lib$' "$CMP" -dir "$d" "$R"
d=$(case_dir cut); head -n 150 "views/lib/$TT" > "$d/$TT"
expect_fail cut "C8 FAIL $(re_quote "$TT"): committed file unreadable: unbalanced" "$CMP" -dir "$d" "$R"
# a regenerated file missing
d=$(case_dir regen_missing); mkdir -p "$d/regen"; cp "$R"/*.lib "$d/regen/"; rm -f "$d/regen/$FF"
expect_fail regen_missing "regenerated file .*/regen/$(re_quote "$FF") not found" "$CMP" -dir views/lib "$d/regen"
finish 30_char_c8
