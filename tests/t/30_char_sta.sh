#!/usr/bin/env bash
# OpenSTA reads each committed and each regenerated Liberty file of the library and finds
# dfpt_tspc_1 with its CLK->Q_N arc and its setup and hold checks on D (part of check C6 of
# the DITAP specification, §10, for the characterisation's files). A cut copy must fail.
# reads: build/lib/ditap_typ_1p20V_25C.lib build/lib/ditap_slow_1p08V_125C.lib build/lib/ditap_fast_1p32V_m40C.lib
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/30_char_sta}
mkdir -p "$TEST_DIR"; cd "$TOP" || exit 1
. "$TOP/tests/cases/char/lib.sh"
command -v sta > /dev/null || { bad "sta not found"; finish 30_char_sta; }
# read LIB LABEL: 0 when OpenSTA reads it with no error and reports the arcs
readlib() {
  local lib=$1 label=$2 name
  name=$(sed -nE 's/^library \(([^)]*)\).*/\1/p' "$lib" | head -n 1)
  cat > "$TEST_DIR/$label.tcl" <<TCL
if {[catch {read_liberty $lib} e]} { puts "READ ERROR: \$e"; exit 1 }
report_lib_cell $name/dfpt_tspc_1
exit 0
TCL
  sta -no_init -exit "$TEST_DIR/$label.tcl" > "$TEST_DIR/$label.out" 2>&1 || return 1
  grep -qiE '^(Error|Warning)|READ ERROR' "$TEST_DIR/$label.out" && return 1
  grep -q 'CLK -> Q_N' "$TEST_DIR/$label.out" && grep -q 'setup' "$TEST_DIR/$label.out" && grep -q 'hold' "$TEST_DIR/$label.out"
}
for f in $CORNER_LIBS; do
  for dir in views/lib build/lib; do
    [ -f "$dir/$f" ] || { bad "missing $dir/$f"; continue; }
    if readlib "$TOP/$dir/$f" "$(echo "$dir/$f" | tr '/' '_')"; then ok "OpenSTA reads $dir/$f"; else bad "OpenSTA on $dir/$f: $(grep -iE 'error|warning' "$TEST_DIR/$(echo "$dir/$f" | tr '/' '_').out" | head -n 2)"; fi
  done
done
head -n 200 "views/lib/ditap_typ_1p20V_25C.lib" > "$TEST_DIR/cut.lib"
if readlib "$TEST_DIR/cut.lib" cut; then bad "OpenSTA read a cut Liberty file without error"; else ok "a cut Liberty file fails"; fi
finish 30_char_sta
