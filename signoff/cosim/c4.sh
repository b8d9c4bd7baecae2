#!/usr/bin/env bash
# C4 run (the DITAP specification, §10 C4): the extracted netlist with parasitics in ngspice
# at every corner of signoff/cosim/corners.tcl, and the cell's Verilog model in Icarus
# Verilog, on one stimulus file per corner; then signoff/cosim/compare.tcl gives the verdict
# (its exit code is this script's). Each step's exit code is written beside its output for
# the comparer to read; this script decides nothing itself. The corners run at once, one
# ngspice thread each.
# Usage: signoff/cosim/c4.sh <cell> <extracted-netlist> <verilog-model> <run-dir> [<cdl> [<output-port>]]
set -u
here=$(cd "$(dirname "$0")" && pwd)
if [ $# -lt 4 ]; then
    echo "usage: c4.sh <cell> <netlist> <model.v> <run-dir> [<cdl> [<output-port>]]" >&2
    exit 2
fi
cell=$1; net=$2; model=$3; run=$4
cdl=${5:-cells/$cell/$cell.cdl}
outp=${6:-Q_N}
rm -rf "$run"
mkdir -p "$run"
run=$(cd "$run" && pwd)
udp=${PDK_ROOT:-}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v
corners=$(echo 'source '"$here"'/corners.tcl; foreach {c p} $::c4_periods {puts $c}' | tclsh)

# The model with the bench; the kit's primitives (used by kit-style models) as a library file.
iverilog -g2012 -gspecify -DC4_CELL="$cell" -DC4_OUT="$outp" -o "$run/tb.vvp" \
    "$here/tb.v" "$model" -l "$udp" > "$run/compile.log" 2>&1
echo $? > "$run/compile.rc"

pids=()
for c in $corners; do
    d=$run/$c
    mkdir -p "$d"
    tclsh "$here/stim.tcl" "$c" "$d/stim.txt" > "$d/stim.log" 2>&1
    tclsh "$here/deck.tcl" "$cell" "$cdl" "$net" "$d/stim.txt" "$d" "$outp" > "$d/deck.log" 2>&1
    echo $? > "$d/deck.rc"
    if [ "$(cat "$d/deck.rc")" = 0 ]; then
        ( cd "$d" && timeout 600 ngspice -b deck.spice > analog.out 2>&1; echo $? > analog.rc ) &
        pids+=($!)
    fi
    vvp -n "$run/tb.vvp" +stim="$d/stim.txt" +out="$d/digital.out" > "$d/digital.log" 2>&1
    echo $? > "$d/digital.rc"
done
for p in "${pids[@]}"; do wait "$p"; done
tclsh "$here/compare.tcl" "$run"
