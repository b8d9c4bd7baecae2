#!/usr/bin/env bash
# OpenSTA and Yosys read each committed and each regenerated Liberty file of the library
# (part of check C6 of the DITAP specification, §10, for the characterisation's files).
# OpenSTA must read it with no error and no warning and find every characterised cell
# (cells/<cell>/char.tcl) with its CLK->Q_N arc and its setup and hold checks on D, each
# on the clock edge at which the cell captures (its characterisation data: ^ for rise, v
# for fall, as OpenSTA prints the arcs of report_lib_cell) and its CLK pulse widths;
# Yosys `read_liberty -lib` must read it with no error and no warning and import every
# characterised cell. A cut copy fails both; a copy whose falling-edge cell has its arc
# on the other edge fails the edge check (when a cell captures at the falling edge).
# reads: build/lib/ditap_typ_1p20V_25C.lib build/lib/ditap_slow_1p08V_125C.lib build/lib/ditap_fast_1p32V_m40C.lib
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/30_char_sta}
mkdir -p "$TEST_DIR"; cd "$TOP" || exit 1
. "$TOP/tests/cases/char/lib.sh"
command -v sta > /dev/null || { bad "sta not found"; finish 30_char_sta; }
command -v yosys > /dev/null || { bad "yosys not found"; finish 30_char_sta; }
CELLS=$(char_cells) || { bad "no characterised cell"; finish 30_char_sta; }
# readlib LIB LABEL: 0 when OpenSTA reads LIB with no error or warning and reports, for
# every characterised cell, the arcs on the cell's edge; prints what failed
readlib() {
  local lib=$1 label=$2 name c e
  name=$(sed -nE 's/^library \(([^)]*)\).*/\1/p' "$lib" | head -n 1)
  { echo "if {[catch {read_liberty $lib} e]} { puts \"READ ERROR: \$e\"; exit 1 }"
    for c in $CELLS; do echo "puts \"== cell $c\""; echo "report_lib_cell $name/$c"; done
    echo "exit 0"; } > "$TEST_DIR/$label.tcl"
  sta -no_init -exit "$TEST_DIR/$label.tcl" > "$TEST_DIR/$label.out" 2>&1 || { echo "sta exited non-zero"; return 1; }
  grep -qiE '^(Error|Warning)|READ ERROR' "$TEST_DIR/$label.out" && { grep -iE '^(Error|Warning)|READ ERROR' "$TEST_DIR/$label.out" | head -n 2; return 1; }
  for c in $CELLS; do
    e=$(cell_edge "$c") || { echo "$c: no edge"; return 1; }
    # the arcs of the cell, as "FROM -> TO|ROLE|transition" rows
    awk -v c="$c" -v e="$([ "$e" = rise ] && echo '^' || echo 'v')" '
      /^== cell / { inc = ($3 == c); next }
      !inc { next }
      /^ [A-Za-z_0-9]+ -> [A-Za-z_0-9]+$/ { arc = $1 " -> " $3; role = ""; next }
      arc != "" && /^  [a-zA-Z]/ && !/->/ { role = $0; sub(/^ +/, "", role); next }
      arc != "" && /^  [v^] -> [v^]$/ { A[arc "|" role "|" $1]++ }
      END {
        bad = ""
        if (A["CLK -> Q_N|Reg Clk to Q|" e] != 2) bad = bad " CLK->Q_N not 2 arcs from " e
        if (A["CLK -> Q_N|Reg Clk to Q|" (e == "^" ? "v" : "^")] != 0) bad = bad " CLK->Q_N from the other edge"
        if (A["CLK -> D|setup|" e] != 2) bad = bad " setup not 2 arcs from " e
        if (A["CLK -> D|hold|" e] != 2) bad = bad " hold not 2 arcs from " e
        if (A["CLK -> CLK|width|^"] != 1 || A["CLK -> CLK|width|v"] != 1) bad = bad " no CLK width checks"
        if (bad != "") { print c ":" bad; exit 1 }
      }' "$TEST_DIR/$label.out" || return 1
  done
}
# readys LIB LABEL: 0 when Yosys read_liberty -lib reads LIB with no error or warning and
# imports every characterised cell
readys() {
  local lib=$1 label=$2 c
  rm -f "$TEST_DIR/$label.ys.sel"
  yosys -q -l "$TEST_DIR/$label.ys.log" -p "read_liberty -lib $lib; tee -q -o $TEST_DIR/$label.ys.sel select -list =*" > "$TEST_DIR/$label.ys.out" 2>&1 || { echo "yosys exited non-zero: $(grep -iE 'error' "$TEST_DIR/$label.ys.out" | head -n 1)"; return 1; }
  grep -qiE 'warning|error' "$TEST_DIR/$label.ys.log" && { grep -iE 'warning|error' "$TEST_DIR/$label.ys.log" | head -n 2; return 1; }
  for c in $CELLS; do grep -qx "$c" "$TEST_DIR/$label.ys.sel" || { echo "yosys did not import $c"; return 1; }; done
}
for f in $CORNER_LIBS; do
  for dir in views/lib build/lib; do
    [ -f "$dir/$f" ] || { bad "missing $dir/$f"; continue; }
    lbl=$(echo "$dir/$f" | tr '/' '_')
    if why=$(readlib "$TOP/$dir/$f" "$lbl"); then ok "OpenSTA reads $dir/$f: $(echo $CELLS) on their edges"; else bad "OpenSTA on $dir/$f: $why"; fi
    if why=$(readys "$TOP/$dir/$f" "$lbl"); then ok "Yosys reads $dir/$f"; else bad "Yosys on $dir/$f: $why"; fi
  done
done
head -n 200 "views/lib/ditap_typ_1p20V_25C.lib" > "$TEST_DIR/cut.lib"
if why=$(readlib "$TEST_DIR/cut.lib" cut); then bad "OpenSTA read a cut Liberty file without error"; else ok "a cut Liberty file fails OpenSTA: $(echo "$why" | head -n 1)"; fi
if why=$(readys "$TEST_DIR/cut.lib" cut); then bad "Yosys read a cut Liberty file without error"; else ok "a cut Liberty file fails Yosys: $(echo "$why" | head -n 1)"; fi
# a cell that captures at the falling edge, with its arc written on the rising edge
for c in $CELLS; do
  [ "$(cell_edge "$c")" = fall ] || continue
  if ! cellsed "views/lib/ditap_typ_1p20V_25C.lib" "$TEST_DIR/edge_$c.lib" "$c" 'timing_type : falling_edge;' 'timing_type : rising_edge;'; then
    bad "edge_$c: no falling_edge arc of $c in views/lib/ditap_typ_1p20V_25C.lib"; continue
  fi
  if why=$(readlib "$TEST_DIR/edge_$c.lib" "edge_$c"); then bad "edge_$c: a $c arc on the rising edge passes"
  elif echo "$why" | grep -q "^$c: CLK->Q_N not 2 arcs from v"; then ok "edge_$c: fails: $why"
  else bad "edge_$c: fails without naming the arc of $c: $why"; fi
done
finish 30_char_sta
