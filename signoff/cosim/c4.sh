#!/usr/bin/env bash
# C4 run (the DITAP specification, §10 C4): the extracted netlist with parasitics in ngspice
# at every corner of signoff/cosim/corners.tcl, and in Icarus Verilog the cell's Verilog
# model (bench 'model') and the library's Verilog view (one bench per -view option, each
# name starting with 'view'; the view holds every cell, with its specify delays), all on one
# stimulus file per corner; then signoff/cosim/compare.tcl gives the verdict (its exit code
# is this script's). The stimulus's active clock edge is the cell's, from its
# characterisation data (cellcfg edge in cells/<cell>/char.tcl, or the -char file). Each
# step's exit code is written beside its output for the comparer to read; this script
# decides nothing itself. Each Verilog file is copied into the run folder and the copy is
# compiled, so that the comparer can tell a run made on another text of the file. The
# corners run at once, one ngspice thread each.
# Usage: signoff/cosim/c4.sh [-char <char.tcl>] [-view <name>=<view.v>]... \
#          <cell> <extracted-netlist> <verilog-model> <run-dir> [<cdl> [<output-port>]]
# The output port defaults to the first of the cell's outputs in its characterisation data.
set -u
here=$(cd "$(dirname "$0")" && pwd)
usage() {
    echo "usage: c4.sh [-char <char.tcl>] [-view <name>=<view.v>]... <cell> <netlist> <model.v> <run-dir> [<cdl> [<output-port>]]" >&2
    exit 2
}
cfg=""
views=()
while [ $# -gt 0 ]; do
    case $1 in
        -char) [ $# -ge 2 ] || usage; cfg=$2; shift 2 ;;
        -view) [ $# -ge 2 ] || usage
               [[ $2 =~ ^view[a-z0-9]*=.+$ ]] || { echo "c4.sh: -view '$2': expected view<name>=<file>" >&2; exit 2; }
               views+=("$2"); shift 2 ;;
        -*) usage ;;
        *) break ;;
    esac
done
[ $# -ge 4 ] || usage
cell=$1; net=$2; model=$3; run=$4
cdl=${5:-cells/$cell/$cell.cdl}
cfg=${cfg:-cells/$cell/char.tcl}
outp=${6:-$(tclsh "$here/cellcfg.tcl" "$cfg" output 2>/dev/null)}
# a characterisation file that cannot be read leaves the default pin; the stimulus writer
# then fails on the same file, and the comparer reports why
outp=${outp:-Q_N}
abspath() { case $1 in /*) echo "$1" ;; *) echo "$PWD/$1" ;; esac; }
rm -rf "$run"
mkdir -p "$run"
run=$(cd "$run" && pwd)
udp=${PDK_ROOT:-}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v
corners=$(echo 'source '"$here"'/corners.tcl; foreach {c p} $::c4_periods {puts $c}' | tclsh)

# The benches: the model, then the views.
{
    echo "# C4 benches, written by signoff/cosim/c4.sh"
    echo "cell $cell"
    echo "output $outp"
    echo "bench model $(abspath "$model")"
    for v in "${views[@]}"; do echo "bench ${v%%=*} $(abspath "${v#*=}")"; done
} > "$run/benches.txt"
benches=(model)
for v in "${views[@]}"; do benches+=("${v%%=*}"); done

# Each bench's file with the bench; the kit's primitives (used by kit-style models) as a
# library file.
compile() {  # NAME FILE
    local name=$1 src=$2
    if [ -f "$src" ]; then
        cp "$src" "$run/$name.v"
        iverilog -g2012 -gspecify -DC4_CELL="$cell" -DC4_OUT="$outp" -o "$run/$name.vvp" \
            "$here/tb.v" "$run/$name.v" -l "$udp" > "$run/$name.compile.log" 2>&1
        echo $? > "$run/$name.compile.rc"
    else
        echo "c4.sh: error: $src missing" > "$run/$name.compile.log"
        echo 1 > "$run/$name.compile.rc"
    fi
}
compile model "$model"
for v in "${views[@]}"; do compile "${v%%=*}" "${v#*=}"; done

pids=()
for c in $corners; do
    d=$run/$c
    mkdir -p "$d"
    tclsh "$here/stim.tcl" "$c" "$d/stim.txt" "$cfg" > "$d/stim.log" 2>&1
    echo $? > "$d/stim.rc"
    tclsh "$here/deck.tcl" "$cell" "$cdl" "$net" "$d/stim.txt" "$d" "$outp" > "$d/deck.log" 2>&1
    echo $? > "$d/deck.rc"
    if [ "$(cat "$d/deck.rc")" = 0 ]; then
        ( cd "$d" && timeout 600 ngspice -b deck.spice > analog.out 2>&1; echo $? > analog.rc ) &
        pids+=($!)
    fi
    for b in "${benches[@]}"; do
        if [ "$(cat "$run/$b.compile.rc")" = 0 ]; then
            vvp -n "$run/$b.vvp" +stim="$d/stim.txt" +out="$d/$b.out" > "$d/$b.log" 2>&1
            echo $? > "$d/$b.rc"
        fi
    done
done
for p in "${pids[@]}"; do wait "$p"; done
tclsh "$here/compare.tcl" "$run"
