#!/usr/bin/env bash
# DITAP check C13 (the DITAP specification, §10 C13): writes the report
# reports/char-vs-kit.md from the results of `make e-c13` (build/e/c13). It runs nothing
# but reads: points.txt (the points run), run/*.txt (each step's make command, command and
# dates), <corner>.txt and <corner>.md (char/check/c13/compare.tcl), verdict.txt.
# The report holds one section per points setting ("all", every kit index point, and the
# CI subset, C13_POINTS of char/check/c13/c13.mk): the section of the run in DIR is written
# anew; a section of another points setting already in the report is kept as it was
# written (each names its own commands and dates); the summary of ratios at the top is
# made from every section. A missing or garbled result stops it with an error and leaves
# the report as it was.
#   bash char/check/c13/report.sh DIR "tt ss" OUT.md        (make c13-report)
set -u
[ $# -eq 3 ] || { echo "usage: report.sh DIR CORNERS OUT.md" >&2; exit 2; }
dir=$1; corners=$2; out=$3
die() { echo "ERROR: c13-report: $*" >&2; exit 1; }
for f in "$dir/points.txt" "$dir/run/char.txt" "$dir/verdict.txt"; do [ -r "$f" ] || die "$f not found (make e-c13)"; done
for k in $corners; do
  for f in "$dir/run/lib_$k.txt" "$dir/run/compare_$k.txt" "$dir/$k.txt" "$dir/$k.md"; do
    [ -r "$f" ] || die "$f not found (make e-c13)"
  done
  grep -qE "^C13 (PASS|FAIL) $k:" "$dir/$k.txt" || die "$dir/$k.txt has no verdict line"
  grep -q '^| entry kind |' "$dir/$k.md" || die "$dir/$k.md has no table"
  grep -qE "^C13 $k points: " "$dir/$k.txt" || die "$dir/$k.txt has no points line (a result of an older comparer; make e-c13)"
done
grep -qE '^C13 (PASS|FAIL):' "$dir/verdict.txt" || die "$dir/verdict.txt has no verdict line"
pts=$(tr -s ' \t\n' '   ' < "$dir/points.txt" | sed 's/^ //; s/ $//')
[ -n "$pts" ] || die "$dir/points.txt is empty"
for k in $corners; do
  p=$(sed -n "s/^C13 $k points setting: //p" "$dir/$k.txt" | tail -n 1)
  [ "$p" = "$pts" ] || die "$dir/$k.txt compares points '$p', $dir/points.txt has '$pts' (stale; make e-c13)"
done
grep -q '^ended: ' "$dir/run/char.txt" || die "$dir/run/char.txt has no end (the characterisation did not finish)"

field() { sed -n "s/^$2: //p" "$1" | head -n 1; }
here=$(cd "$(dirname "$0")/../../.." && pwd)
tree=$(cd "$dir/../../.." && pwd)
rel() { sed "s#$tree/##g; s#$here/##g; s#${PDK_ROOT:-/nonexistent}/#\$PDK_ROOT/#g"; }
secs() { date -d "$1" +%s 2>/dev/null; }

# ---- the section of this run
mk=$(field "$dir/run/char.txt" make)
[ -n "$mk" ] || die "$dir/run/char.txt names no make command (a result of an older c13.mk; make e-c13)"
if [ "$pts" = all ]; then title="every kit index point (C13_POINTS=all)"; short="every kit index point"
elif [[ "$mk" == *C13_POINTS=* ]]; then title="a subset of the kit's index points (C13_POINTS='$pts')"; short="subset $pts"
else title="the CI subset of the kit's index points (C13_POINTS default)"; short="CI subset"; fi
t0=$(field "$dir/run/char.txt" started); t1=$(field "$dir/run/char.txt" ended)
s0=$(secs "$t0"); s1=$(secs "${t1%%,*}")
wall=""; [ -n "$s0" ] && [ -n "$s1" ] && wall=$(( s1 - s0 ))
sec=$(mktemp); tmp=$(mktemp)
trap 'rm -f "$sec" "$tmp"' EXIT
{
echo "<!-- c13 run begin: $pts -->"
echo "## Run: $title"
echo
echo "- points: $(sed -n 's/^C13 [a-z]* points: //p' "$dir/$(set -- $corners; echo $1).txt" | head -n 1)"
echo "- make command: \`$mk\`"
echo "- characterisation, started $t0, ended $t1${wall:+ ($wall s of wall time, both corners)}:"
echo "  \`$(field "$dir/run/char.txt" command | rel)\`"
for k in $corners; do
  echo "- Liberty file at $k, $(field "$dir/run/lib_$k.txt" started):"
  echo "  \`$(field "$dir/run/lib_$k.txt" command | rel)\`"
done
for k in $corners; do
  echo "- comparison at $k, $(field "$dir/run/compare_$k.txt" started):"
  echo "  \`$(field "$dir/run/compare_$k.txt" command | rel)\`"
done
echo "- section written $(date '+%Y-%m-%d %H:%M %Z') by \`make c13-report\` from $(echo "$dir" | rel)"
echo
echo "Verdict of this run:"
echo
echo '```'
sed 's/\(figure(s) out of limit\): .*/\1 (listed below)/' "$dir/verdict.txt"
echo '```'
for k in $corners; do
  echo
  echo "### $k, $short"
  echo
  grep -E "^C13 $k kit power basis:" "$dir/$k.txt" | sed 's/^C13 [a-z]* kit power basis: /- kit power basis: /'
  echo
  cat "$dir/$k.md"
  echo
  # the ratios, for the summary at the top of the report (kind, least, greatest, verdict)
  awk -F'|' -v k="$k" -v p="$short" 'NR > 2 && NF > 9 { for (i = 2; i <= 10; i++) { gsub(/^ +| +$/, "", $i) }
      printf "<!-- c13 ratio | %s | %s | %s | %s | %s | %s | %s -->\n", p, k, $2, $4, $7, $8, $10 }' "$dir/$k.md"
  echo
  echo "Verdict at $k: \`$(grep -E "^C13 (PASS|FAIL) $k:" "$dir/$k.txt" | sed 's/\(figure(s) out of limit\): .*/\1/')\`"
  nn=$(grep -cE '^  not compared: ' "$dir/$k.txt")
  if [ "$nn" -gt 0 ]; then
    echo
    echo "Kit entries not compared at $k, by the project's stated convention ($nn; neither a pass nor a failure):"
    echo
    grep -E '^  not compared: ' "$dir/$k.txt" | sed 's/^  not compared: /- /'
  fi
  np=$(grep -cE '^  problem: ' "$dir/$k.txt")
  if [ "$np" -gt 0 ]; then
    echo
    echo "Problems at $k ($np):"
    echo
    grep -E '^  problem: ' "$dir/$k.txt" | sed 's/^  problem: /- /'
  fi
  n=$(grep -cE '^  out of limit: ' "$dir/$k.txt")
  if [ "$n" -gt 0 ]; then
    echo
    echo "Entries with figures out of limit at $k ($n figures in all; each figure is listed after the table):"
    echo
    echo "| entry | figures out | least ours/kit | greatest ours/kit |"
    echo "|---|---|---|---|"
    grep -E '^  out of limit: ' "$dir/$k.txt" | awk '
      { s = $0; sub(/^  out of limit: /, "", s)
        # the entry: the name up to its point index, or up to " ours "
        if (match(s, /\[[0-9]+\](\[[0-9]+\])?( |$)/)) e = substr(s, 1, RSTART - 1)
        else { e = s; sub(/ ours .*/, "", e) }
        r = ""; if (match(s, /ratio [-0-9.e+]+/)) r = substr(s, RSTART + 6, RLENGTH - 6) + 0
        if (!(e in n)) order[++ne] = e
        n[e]++
        if (r != "") { if (!(e in lo) || r < lo[e]) lo[e] = r; if (!(e in hi) || r > hi[e]) hi[e] = r }
        else nr[e]++ }
      END { for (i = 1; i <= ne; i++) { e = order[i]
              printf "| %s | %d%s | %s | %s |\n", e, n[e], (nr[e] ? " (" nr[e] " with no ratio)" : ""), \
                (e in lo) ? sprintf("%.3f", lo[e]) : "-", (e in hi) ? sprintf("%.3f", hi[e]) : "-" } }'
    echo
    echo "<details><summary>Each figure out of limit at $k ($n)</summary>"
    echo
    echo '```'
    grep -E '^  out of limit: ' "$dir/$k.txt" | sed 's/^  out of limit: //'
    echo '```'
    echo
    echo "</details>"
  fi
done
echo "<!-- c13 run end -->"
} > "$sec" || die "writing the section failed"

# ---- the sections kept from the report as it is (other points settings)
kept=$(mktemp); trap 'rm -f "$sec" "$tmp" "$kept"' EXIT
if [ -r "$out" ]; then
  awk -v p="$pts" '
    /^<!-- c13 run begin: .* -->$/ { key = $0; sub(/^<!-- c13 run begin: /, "", key); sub(/ -->$/, "", key); keep = (key != p); inrun = 1 }
    inrun && keep { print }
    /^<!-- c13 run end -->$/ { inrun = 0 }' "$out" > "$kept"
  # a kept section must be whole
  nb=$(grep -c '^<!-- c13 run begin: ' "$kept"); ne=$(grep -c '^<!-- c13 run end -->' "$kept")
  [ "$nb" = "$ne" ] || die "$out: a run section without its end marker; not kept"
fi
# order: every kit index point first, then the subsets
all=$(mktemp); trap 'rm -f "$sec" "$tmp" "$kept" "$all"' EXIT
{ if [ "$pts" = all ]; then cat "$sec" "$kept"; else
    awk '/^<!-- c13 run begin: all -->$/,/^<!-- c13 run end -->$/' "$kept"
    cat "$sec"
    awk '/^<!-- c13 run begin: / && !/^<!-- c13 run begin: all -->$/ { on = 1 } on { print } /^<!-- c13 run end -->$/ { on = 0 }' "$kept"
  fi; } > "$all"

{
cat <<'EOF'
# Characteriser against the kit: sg13g2_dfrbp_1 (check C13)

Check C13 of the DITAP specification (§10): the project's characteriser, run on the kit's
sg13g2_dfrbp_1 (the kit's CDL netlist, RESET_B tied high), must reproduce the kit's
published Liberty files at tt and ss (the corners of §2) at the kit's own index points:
delay and transition within 10 %; setup, hold, min_pulse_width, pin capacitance, internal
power and leakage within a factor of 1.5, reported side by side with their ratios
(ours / kit).

This file is written by `make c13-report` from the results of `make e-c13`; do not edit it.
It holds one section per points setting: CI runs `make e-c13` on a fixed subset of the
kit's index points (`C13_POINTS`, the first, middle and last of each 7-point axis and the
first and last of each 4-point axis), to stay within the CI time of §10 C12;
`make e-c13 C13_POINTS=all` runs every kit index point into the same folder. Each run's
section is written from that run's results and names its commands and dates; the section
of the other setting is kept as it was last written.

## Ratios ours/kit per entry kind, each run and corner

Least .. greatest ratio over the points compared (points under a floor not counted; the
equal-shares row is ours against ours), and the verdict of the kind.

EOF
awk -F' \\| ' '/^<!-- c13 ratio \| / {
    sub(/ -->$/, ""); p = $2; k = $3; kind = $4; n = $5; lo = $6; hi = $7; v = $8
    col = p ", " k
    if (!(col in C)) { C[col] = 1; cols[++nc] = col }
    if (!(kind in K)) { K[kind] = 1; kinds[++nk] = kind }
    cell[kind, col] = (lo == "" || lo == "-" ? "-" : lo " .. " hi) " (" n " pts) " v }
  END {
    printf "| entry kind |"; for (j = 1; j <= nc; j++) printf " %s |", cols[j]; print ""
    printf "|---|"; for (j = 1; j <= nc; j++) printf "---|"; print ""
    for (i = 1; i <= nk; i++) { printf "| %s |", kinds[i]; for (j = 1; j <= nc; j++) printf " %s |", ((kinds[i], cols[j]) in cell ? cell[kinds[i], cols[j]] : ""); print "" } }' "$all"
cat <<'EOF'

## How the figures are compared

- Points: the points of each of our tables. The characteriser runs the index points that
  `C13_POINTS` selects by position from the kit's templates (char/char.tcl -points); the
  comparer is given the same setting and fails unless each table of ours holds exactly
  those index values. Each index value of ours must be an index value of the kit's table
  (else it fails), and the kit's value is read at that exact index (no interpolation). The
  kit's points that ours has not are counted in the column "kit points not characterised
  (subset)": not compared, and not a pass. Figures are named by their position in the
  kit's table ([row][column]) with the point's index values. A kit table written as a
  scalar holds at every point of ours.
- Limits: "within 10 %" is |ours - kit| <= 0.10 |kit|; "factor 1.5" is
  1/1.5 <= ours/kit <= 1.5, and a value of the other sign fails.
- Floors, where a ratio says nothing (never a waiver; the points under a floor are counted
  in the tables):
  - setup, hold and min_pulse_width: where |kit| < 40 ps, |ours - kit| <= 20 ps. The kit's
    setup and hold values cross zero (setup rise constraint 0.00157 ns at tt, CLK slew
    1.263 ns), where a ratio is noise; at |kit| = 40 ps the factor allows up to 60 ps,
    20 ps above, so the two limits meet.
  - internal power: where |kit| < 2 fJ, |ours - kit| <= 1 fJ: 1 fJ is less than the energy
    a timing tool books for one transition of the D pin's capacitance (0.5*C*VDD^2 =
    1.1 fJ for the kit's 1.55 fF at 1.2 V); the kit writes a scalar 0 for the CLK rise in
    the states where the edge changes the output (that energy is in the output arc), which
    has no ratio. At |kit| = 2 fJ the factor allows 1 fJ above, so the limits meet.
  - none for delay, transition, pin capacitance and leakage (the kit's least delay or
    transition of this cell is 15.9 ps, its least leakage 486 pW).
- Internal power of the output arcs, the load: the kit's rise_power and fall_power of Q
  and Q_N grow by 0.5*C*VDD^2 per pF of the pin's own load (the comparer measures the
  slope from the least to the greatest load index in every table row and fails unless it
  is within 5 % of 0.5*VDD^2; the measured range is in the "kit power basis" lines below):
  the kit books half of the load's C*VDD^2 into each output transition. The project's
  Liberty files book internal energy without the load (supply energy less C_load*VDD^2 of
  the outputs that rise, as their header states; the timing tool adds 0.5*C*VDD^2 per
  output transition). The kit's values are taken less 0.5*C*VDD^2 (C the point's load
  index, VDD of the corner). On the other basis (ours + 0.5*C*VDD^2 against the kit's
  value) the load term would swamp the cell's energy at large loads and hide a factor
  of 2.
- Internal power of the output arcs, the event: a clock edge that captures a new value
  switches both outputs (Q rises and Q_N falls, or the reverse). The project's writer
  shares the event's internal energy equally between the outputs that switch (its header
  says so): each of its tables holds a share. The kit's table of each output holds about
  the whole event's energy: its Q and Q_N tables of one event agree (within 8.1 % at tt and
  5.0 % at ss, less 0.5*C*VDD^2, as the comparer measured the kit's files on 2026-12-17),
  and the project's energy check (`make e-energy`, 2026-12-17, the kit's cell at tt)
  measured in ngspice 31 to 34 fJ in a clock phase whose edge changes the outputs (supply
  energy less the load's C*VDD^2), near one kit table (about 30 fJ less 0.5*C*VDD^2),
  while OpenSTA with the kit's file books the event on both outputs (17.9 uW from CLK->Q
  and as much from CLK->Q_N). So the figure compared is the
  event's: at each point, the sum of our tables of the event (Q rise_power + Q_N
  fall_power, and Q fall_power + Q_N rise_power) against the kit's table of each output
  less 0.5*C*VDD^2, factor 1.5. Two conditions of this basis are checked first, at every
  compared point:
  - the kit's two tables of the event agree within 10 % (the greater at most 1.10 x the
    lesser, both less 0.5*C*VDD^2); else the point fails as a problem naming both tables;
    the greatest ratio found is in the "kit power basis" lines below;
  - our two tables of the event agree within 10 % likewise (equal shares; the writer's two
    runs of a point differ only in which output carries the point's load): the row
    "our tables of one event against each other", whose figures out of limit fail. The sum
    alone would let a factor of 2 in one of our tables pass: 2 + 1 shares against the kit's
    whole event is a factor of 1.5 on the sum, and our sums are 0.84 to 0.92 of the kit's
    at tt, so the sum would show about 1.3.
- States: the kit's "when" strings (which mix & and *) are read as conjunctions of
  literals; a state with RESET_B low is not compared. Each state of ours is compared with
  every kit state it does not contradict (the kit's CLK-pin state "(D * RESET_B * Q *
  !Q_N)" with our "D&Q&!Q_N"; our D-pin states "Q&!Q_N" and "!Q&Q_N" with the kit's "CLK").
  A kit state with no state of ours, or the reverse, fails.
- The D pin's kit states with CLK low (the kit's "(!CLK * RESET_B)") are not compared and
  are listed under each corner: the project's Liberty files hold the D energies of the
  active clock phase (CLK high for this rising-edge cell) only, as their header states (a
  D change in the other phase is in the characteriser's results file, not in the Liberty
  file), so these kit states have no counterpart. They are neither a pass nor a failure.
  The kit's state "CLK" is compared.
- An input pin's internal power without "when" is not compared, in either file: it
  summarises the states, which are compared. The kit's copies one state's table (CLK:
  the rise of "(D * RESET_B * Q * !Q_N)" and the fall of "(D * RESET_B * !Q * Q_N)"; D:
  "CLK"); the project's files leave it out (their header: OpenSTA would add it to the
  states and count the pin's energy twice).
- cell_leakage_power as each file defines it: the kit's is its own figure (its states
  include RESET_B low), ours the mean of our states.
- Not compared: the RESET_B pin, the arcs and internal power related to RESET_B (RESET_B
  is tied high), the states with RESET_B low, the input pins' internal power without
  "when" and the D pin's states with CLK low (above).
- A kit entry of a compared kind that ours lacks, an entry of ours that the kit lacks, a
  missing point, an index value of ours that is not one of the kit's, a table of ours
  whose index is not the one the points setting selects, or a token that is not a number
  fails.

The netlist simulated is the kit's CDL (as C13 names it): it gives each device's W and L;
the kit's MOS model computes the diffusion areas from W when none are given (W x 0.34 um,
the values the kit's SPICE netlist sg13g2_stdcell.spice writes for this cell). Neither
netlist has wiring capacitance.
The project's measurement definitions (thresholds, data histories, energy windows,
constraint and pulse-width criteria) are stated in the header of the project's Liberty
file (build/e/c13/lib/c13_<corner>.lib).

EOF
cat "$all"
} > "$tmp" || die "writing the report failed"
mkdir -p "$(dirname "$out")"
cp "$tmp" "$out.tmp" && mv "$out.tmp" "$out"
echo "wrote $out (section: points $pts)"
