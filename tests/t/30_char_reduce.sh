#!/usr/bin/env bash
# Each least/greatest choice of the characterisation, on unequal inputs in both orders
# (the DITAP developers' rules, "Checks that mean something"). Two unit scripts, each run as
# a file under the harness tests/cases/unit.tcl and judged by unit_run (tests/cases/unit.sh:
# exit 0, verdict UNIT PASS with all its planned cases run, no failed case, no unparsed
# line):
#  - tests/cases/char/util_unit.tcl (19 cases): ::ditap::util::greatest and least, the
#    fixed-count bisection (the least passing value for setup/hold, the greatest passing
#    value for the CLK slew limit, an error when the ends are exchanged or none fails),
#    ::ditap::util::interp2, the waveform extremes ::ditap::sim::vmax and vmin;
#  - tests/cases/char/assemble_unit.tcl (38 cases): the reductions of
#    ::ditap::flop::assemble on synthetic bench results (the greatest delay, transition and
#    energy over the data histories, the greatest clock pin energy per state, the pin
#    capacitance ranges, the lesser of the clock slew limit and the greatest slew, a failed
#    capture in and beyond the limit, the clock level of the leakage and D pin states for a
#    cell that captures at the rising and at the falling edge).
# Then each planted bisection bug of tests/patches/util/ (at least 3: side lo returns its
# failing end, or one step below the greatest passing value; side hi returns its failing
# end), applied to a copy of char/lib/util.tcl (unit_plant), must make util_unit.tcl exit
# non-zero with the verdict UNIT FAIL and the failed case of that side (unit_fail).
# And, for every characterised cell (cells/<cell>/char.tcl), the Liberty writer's
# capacitance entries from its results file with two states given in both orders:
# rise/fall_capacitance must be the greater state, *_capacitance_range (least, greatest),
# capacitance the greater of rise and fall, Q_N min/max_capacitance the least/greatest load.
# reads: build/char/pex/tt/<cell>.res build/<cell>/<cell>.lef
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/30_char_reduce}
mkdir -p "$TEST_DIR"; cd "$TOP" || exit 1
. "$TOP/tests/cases/char/lib.sh"

# the least/greatest choices of char/lib/util.tcl and char/lib/sim.tcl, and the reductions
# of ::ditap::flop::assemble, each a unit script run as a file under tests/cases/unit.tcl
unit_run util tests/cases/char/util_unit.tcl
unit_run assemble tests/cases/char/assemble_unit.tcl
# each planted bisection bug (tests/patches/util/: side lo returns its failing end or one
# step below, side hi its failing end), applied to a copy of char/lib/util.tcl, must make
# the case of its side fail
util_case() {
  case $1 in
    bisect_lo_*) echo 'FAIL bisect lo: greatest passing ' ;;
    bisect_hi_*) echo 'FAIL bisect hi: least passing ' ;;
    *) return 1 ;;
  esac
}
unit_planted tests/patches/util char/lib/util.tcl tests/cases/char/util_unit.tcl 3 util_case

# the writer on a results file with unequal states in both orders, for every cell
CELLS=$(char_cells) || { bad "no characterised cell"; finish 30_char_reduce; }
# the planting script writes only its second argument, a copy under TEST_DIR
cat > "$TEST_DIR/plant_states.tcl" <<'TCL'
lassign $argv in out a b
if {[file normalize $out] eq [file normalize $in]} { error "the copy would overwrite the results file" }
set f [open $in]; set lines [split [read $f] \n]; close $f
set o [open $out w]
foreach l $lines {
    if {[llength $l] == 2 && [lindex $l 0] eq "clk_cap"} { set v [lindex $l 1]; dict set v rise $a; set l [list clk_cap $v] }
    if {[llength $l] == 2 && [lindex $l 0] eq "d_cap"} { set v [lindex $l 1]; dict set v fall $b; set l [list d_cap $v] }
    puts $o $l
}
close $o
TCL
for cell in $CELLS; do
  res=build/char/pex/tt/$cell.res
  [ -f "$res" ] || { bad "no results file $res (make char-build)"; continue; }
  [ -f build/$cell/$cell.lef ] || { bad "no LEF build/$cell/$cell.lef (make lef)"; continue; }
  for order in ab ba; do
    d=$TEST_DIR/res_${cell}_$order; mkdir -p "$d/tt"
    if [ $order = ab ]; then a="0.002 0.003"; b="0.004 0.006"; else a="0.003 0.002"; b="0.006 0.004"; fi
    if ! tclsh "$TEST_DIR/plant_states.tcl" "$res" "$d/tt/$cell.res" "$a" "$b" > "$d/plant.out" 2>&1
    then bad "$cell: cannot plant the states ($order): $(tail -n 1 "$d/plant.out")"; continue; fi
    if ! tclsh char/liberty.tcl -corner tt -resdir "$d" -cells $cell -lefdir build -kitdir "$PDK_ROOT/ihp-sg13g2" -out "$d/x.lib" > "$d/writer.out" 2>&1; then
      bad "$cell: writer failed ($order): $(tail -n 1 "$d/writer.out")"; continue
    fi
    C="cell($cell)/pin(CLK)/"; D="cell($cell)/pin(D)/"
    chk() { local got; got=$(libval "$d/x.lib" "$1"); if awk -v g="$got" -v w="$2" 'BEGIN { exit !(g == w) }'; then ok "$cell $order: $1 = $got"; else bad "$cell $order: $1 = $got, want $2"; fi; }
    chk "${C}rise_capacitance" 0.003
    chk "${C}rise_capacitance_range[1]" 0.002
    chk "${C}rise_capacitance_range[2]" 0.003
    chk "${D}fall_capacitance" 0.006
    chk "${D}fall_capacitance_range[1]" 0.004
    chk "${D}fall_capacitance_range[2]" 0.006
    fcl=$(libval "$d/x.lib" "${C}fall_capacitance"); chk "${C}capacitance" "$(awk -v a="$fcl" 'BEGIN { print (a > 0.003) ? a : 0.003 }')"
    loads=$(sed -nE 's/^grid .*loads \{([^}]*)\}.*/\1/p' "$res")
    chk "cell($cell)/pin(Q_N)/max_capacitance" "$(echo $loads | awk '{ m = $1; for (i = 1; i <= NF; i++) if ($i > m) m = $i; print m }')"
    chk "cell($cell)/pin(Q_N)/min_capacitance" "$(echo $loads | awk '{ m = $1; for (i = 1; i <= NF; i++) if ($i < m) m = $i; print m }')"
  done
done
finish 30_char_reduce
