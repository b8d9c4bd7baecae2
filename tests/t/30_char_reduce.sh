#!/usr/bin/env bash
# Each least/greatest choice of the characterisation, on unequal inputs in both orders
# (the DITAP developers' rules, "Checks that mean something"): ::ditap::util::greatest and least, the
# waveform extremes ::ditap::sim::vmax and vmin, the
# fixed-count bisection (the least passing value for setup/hold, the greatest passing
# value for the CLK slew limit), the reductions of ::ditap::flop::assemble on synthetic
# bench results (the greatest delay, transition and energy over the data histories, the
# greatest clock pin energy per state, the pin capacitance ranges, the lesser of the clock
# slew limit and the greatest slew, a failed capture in and beyond the limit, the clock
# level of the leakage and D pin states for a cell that captures at the rising and at the
# falling edge: tests/cases/char/assemble_unit.tcl), and, for every characterised cell
# (cells/<cell>/char.tcl), the Liberty writer's capacitance entries from its results file
# with two states given in both orders: rise/fall_capacitance must be the greater state,
# *_capacitance_range (least, greatest), capacitance the greater of rise and fall, Q_N
# min/max_capacitance the least/greatest load.
# reads: build/char/pex/tt/<cell>.res build/<cell>/<cell>.lef
set -u
TOP=${TOP:-$(cd "$(dirname "$0")/../.." && pwd)}
TEST_DIR=${TEST_DIR:-$TOP/build/tests/30_char_reduce}
mkdir -p "$TEST_DIR"; cd "$TOP" || exit 1
. "$TOP/tests/cases/char/lib.sh"

out=$(tclsh <<'TCL' 2>&1
source char/lib/util.tcl
source char/lib/sim.tcl
set n 0; set bad 0
proc t {name got want} {
    global n bad; incr n
    if {$got != $want} { incr bad; puts "FAIL $name: got $got, want $want" } else { puts "ok $name: $got" }
}
t "greatest {1.5 2.5}" [::ditap::util::greatest {1.5 2.5}] 2.5
t "greatest {2.5 1.5}" [::ditap::util::greatest {2.5 1.5}] 2.5
t "greatest {-3 -1}" [::ditap::util::greatest {-3 -1}] -1
t "greatest {-1 -3}" [::ditap::util::greatest {-1 -3}] -1
t "least {1.5 2.5}" [::ditap::util::least {1.5 2.5}] 1.5
t "least {2.5 1.5}" [::ditap::util::least {2.5 1.5}] 1.5
t "least {-1 -3}" [::ditap::util::least {-1 -3}] -3
t "least {3 1 2}" [::ditap::util::least {3 1 2}] 1
t "greatest {1 3 2}" [::ditap::util::greatest {1 3 2}] 3
# bisection: pass above 0.3 (setup-like): the least passing value, within one step above
set v [::ditap::util::bisect 0.0 1.0 hi 12 {apply {x { expr {$x >= 0.3} }}}]
t "bisect hi: least passing in (0.3, 0.3+1/4096]" [expr {$v >= 0.3 && $v <= 0.3 + 1.0/4096}] 1
# pass below 0.7 (slew-limit-like): the greatest passing value, within one step below
set v [::ditap::util::bisect 0.0 1.0 lo 10 {apply {x { expr {$x <= 0.7} }}}]
t "bisect lo: greatest passing in [0.7-1/1024, 0.7]" [expr {$v <= 0.7 && $v >= 0.7 - 1.0/1024}] 1
# the wrong side: the passing end fails -> error, never a value
t "bisect with the sides exchanged is an error" [catch {::ditap::util::bisect 0.0 1.0 lo 10 {apply {x { expr {$x >= 0.3} }}}}] 1
t "bisect with no failing end is an error" [catch {::ditap::util::bisect 0.0 1.0 hi 10 {apply {x { expr 1 }}}}] 1
# interpolation on grid points and between
set rows {{1 2} {3 4}}
t "interp2 corner" [::ditap::util::interp2 {0 1} {0 1} $rows 1 1] 4
t "interp2 middle" [::ditap::util::interp2 {0 1} {0 1} $rows 0.5 0.5] 2.5
# waveform extremes (the ripple and the benches' hold checks) on samples in both orders
t "vmax {1 3}" [::ditap::sim::vmax {0 1 2} {0 1 3} 1 2] 3
t "vmax {3 1}" [::ditap::sim::vmax {0 1 2} {0 3 1} 1 2] 3
t "vmin {1 3}" [::ditap::sim::vmin {0 1 2} {0 1 3} 1 2] 1
t "vmin {3 1}" [::ditap::sim::vmin {0 1 2} {0 3 1} 1 2] 1
puts "unit: $n tests, $bad failed"
TCL
)
echo "$out"
echo "$out" | grep -q "unit: .* 0 failed" || bad "unit tests of char/lib/util.tcl: $(echo "$out" | grep -c FAIL) failed"

# the reductions of the results (::ditap::flop::assemble) on synthetic bench results, both orders
out=$(tclsh tests/cases/char/assemble_unit.tcl 2>&1)
echo "$out"
echo "$out" | grep -q "^unit: .* 0 failed" || bad "assemble: $(echo "$out" | grep -c '^FAIL') failed: $(echo "$out" | grep '^FAIL' | head -n 3 | tr '\n' ' ')"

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
