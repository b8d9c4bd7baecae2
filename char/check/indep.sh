#!/usr/bin/env bash
# DITAP independent simulation of a flop's Liberty entries (check C10 and the entry-type
# checks of the DITAP specification, §5 and §10). Written apart from the characteriser
# (char/char.tcl and char/lib/): its own decks, data histories, event orders and measures
# (char/check/indep_decks.tcl), no shared code. Only the definitions are shared, as the
# Liberty header states them: delay 50 % to 50 %, transition 20-80 %, input ramps linear
# rail to rail over slew/0.6; the table values the worst over the data histories;
# constraints judged with the output watched until the end of the following clock phase;
# internal power, pin capacitance, leakage, min_pulse_width and max_transition as the
# header defines them. Simulator: cornerMOSlv.lib section and .temp of the corner, VDD,
# .options reltol=1e-4 trtol=1 method=gear, largest time step 50 ps (the leakage holds:
# see below), one thread.
#
#   char/check/indep.sh NETLIST CELL CORNER LIBERTY SPEC OUTDIR [PARTS]
# PARTS: a comma-separated list of arcs, pins, leak, cons, cons2, mpw, slew, dslew; "all"
# (the default) is every part, "constraints" is cons and cons2; "params" writes
# OUTDIR/params.txt only. A part may name one figure of its own: cons:setup_rise (setup,
# hold; rise, fall), cons2:hold_fall, mpw:1.high (table point 1 or 2; high, low): then only
# that figure's simulations of the part run (one item per figure: cons:setup_rise,
# cons:setup_fall).
# The corner's MOS section, VDD and T are read from the DITAP specification, §2; the
# output load (the load of every deck without a load axis) and input transition from §12;
# the table points and the values to bracket from the Liberty file:
#   arcs   the delay table (7 x 7) at [1][1], [2][2], [4][5] and [7][7] (slew, load)
#   cons   the setup and hold tables (4 x 4: D slew x CLK slew) at [3][2]
#   cons2  the same at [1][1] (the least slews; at [3][2] the setups of D rising and of D
#          falling of dfnt_tspc_1, its CDL at tt and ss, 2026-12-17, are within 3 %, too
#          close for a rise-fall exchange to show)
#   mpw    the min_pulse_width tables (4: CLK slew) at [1] and [2]
#   pins   the CLK pin's passive power table (7 slews) at [2] and [5] (the D events of the
#          high phase: the greater of two data histories, after an edge that changed Q_N and
#          after one that held it); capacitance at the §12 input transition
#   slew   the CLK max_transition (and 1.1 times it, when it is below the greatest slew
#          index of the delay table), with short phases and, where the cell's datasheet
#          (INDEP_PAGE, default views/doc/<cell>.md) gives a long phase searched for the
#          corner (its F5 table), with phases that long too; dslew: the D max_transition
# Where the definitions leave a choice, these decks read them so:
#   - output arc: every clock phase flat for max(2 ns, 80 ns/pF x load) after its ramp;
#     data arrival (a): the D 50 % point in the middle of the flat part of the high phase
#     after the previous edge, (b): in the middle of the flat part of the low phase before
#     the edge; no D change falls in the high phase of a judged edge (the next change waits
#     a phase); a sequence whose captures are not all right (Q_N at the end of every phase)
#     gives no figure: its histories are left out (a FAIL where the CLK slew is within the
#     CLK max_transition);
#   - energy windows: an output arc from the start of the CLK rise to the start of the CLK
#     fall (the whole high phase); a pin event from the start of its ramp to the next event
#     (its ramp + 2.5 ns); the leakage taken off (char/check/indep_cmp.sh) is the Liberty's
#     cell_leakage_power x window, what a timing tool adds back as leakage;
#   - pin events: CLK by the state (D, Q_N) at the edge; D by the state (CLK, Q_N) at the D
#     change, both phases simulated (the Liberty holds the CLK high ones);
#   - loads: the table's load for the arc; the least load index (0.001 pF) for the CLK
#     slew limit; the §12 output load for every other deck (pins, leakage, constraints,
#     pulse widths, D max_transition);
#   - setup and hold: the high phase after the judged edge is 5.0 ns from 50 % to 50 %; for
#     hold too the previous edge captured the opposite value;
#   - min_pulse_width: the reference delay is that of the widest pulse (5 ns + slew/0.6); a
#     HIGH pulse is watched until 5.0 ns after its falling 50 % point (CLK then stays low);
#     for a LOW pulse D changes in the middle of a high phase of 4 ns + the D ramp, and the
#     output is watched until 5.0 ns after the rising 50 % point (CLK then stays high);
#   - CLK slew limit: every phase flat for max(2 ns, 80 ns/pF x load) after its ramp (2 ns
#     at the least load index), and again with every phase (50 % to 50 %) as long as the
#     datasheet's long phase (after a slow clock edge a held output can drift through the
#     phase that follows: the Liberty header says the limit holds for such phases), D
#     (slew 0.1 ns) changing in the middle of the flat part;
#     captures 0 1 0 1 0 0 with D changes in the high, low, low and high phase; D
#     max_transition: CLK slew the §12 input transition, phases 5.0 ns (50 % to 50 %), D
#     ramps centred in the flat part (a ramp longer than the spacing follows the previous
#     one);
#   - leakage: the opposite value captured first, then the state's value; CLK and D then
#     set to the state; the windows counted from the end of the last ramp (T): T + [10, 20]
#     ns ... T + [40.96, 81.92] us; "within 5 % of the next window" is |m - m_next| <=
#     0.05 |m_next|. Time steps of the leakage holds: at most 20 ns, with time points
#     forced every 50 ps until T + 10 ns and 40 to a window after it (ngspice runs of
#     2026-12-17 at tt, states 000 and 011: window means within 1.5 % of runs with a largest
#     step of 20 ps and of 0.5 ns; a largest step of 2 ns alone put the first window 15 %
#     low).
# The clock edge: before the Liberty file is read, one edge probe simulation finds which
# CLK edge captures D (char/check/indep_decks.tcl, deck edge_probe); for a cell that
# captures at the falling edge every deck's CLK source is the complement, so that "high
# phase", "rising edge" and "high pulse" above read "the phase after the capturing edge",
# "the capturing edge" and "a pulse of that phase"; the Liberty entries are read by the
# CLK pin's own levels and edges (a CLK high pulse is the rise_constraint of
# min_pulse_width, whatever the capturing edge). A cell that captures at neither edge
# stops the simulation (exit 1). sim.txt says "edge rise" or "edge fall".
# Writes OUTDIR/sim.txt ("name value" per line; ns, pF, V, pJ, pC, pW) and exits 0 when
# every simulation ran and printed every measure; a failed run, a missing measure, a
# missing table or a table of another size exits 1.
set -u
[ $# -ge 6 ] || { echo "usage: indep.sh NETLIST CELL CORNER LIBERTY SPEC OUTDIR [PARTS]"; exit 2; }
NET=$(readlink -f "$1"); CELL=$2; CORNER=$3; LIB=$4; SPEC=$5; OUT=$6; WHAT=${7:-all}
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
KIT=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2
JOBS=${INDEP_JOBS:-2}
die() { echo "indep.sh: $*" >&2; exit 1; }
[ -r "$NET" ] || die "no netlist $1"
[ -r "$LIB" ] || die "no Liberty file $LIB"
[ -r "$SPEC" ] || die "no specification $SPEC"
command -v ngspice > /dev/null || die "ngspice not found"
command -v tclsh > /dev/null || die "tclsh not found"
ALLPARTS="arcs pins leak cons cons2 mpw slew dslew"
ONLY=""
case $WHAT in all) PARTS=$ALLPARTS;; constraints) PARTS="cons cons2";; params) PARTS="cons mpw";;
  *) PARTS=""
     for x in $(echo "$WHAT" | tr ',' ' '); do
       p=${x%%:*}
       if [ "$p" != "$x" ]; then
         f=${x#*:}
         case $p:$f in
           cons:setup_rise|cons:setup_fall|cons:hold_rise|cons:hold_fall) ONLY="$ONLY ${f}_";;
           cons2:setup_rise|cons2:setup_fall|cons2:hold_rise|cons2:hold_fall) ONLY="$ONLY c2_${f}_";;
           mpw:[12].high|mpw:[12].low) ONLY="$ONLY mpw${f%%.*}_${f#*.}";;
           *) die "unknown figure $x";;
         esac
       fi
       [[ " $PARTS " == *" $p "* ]] || PARTS="$PARTS $p"
     done
     PARTS=${PARTS# };;
esac
for p in $PARTS; do [[ " $ALLPARTS " == *" $p "* ]] || die "unknown part $p"; done
has() { [[ " $PARTS " == *" $1 "* ]]; }
mkdir -p "$OUT" || die "cannot make $OUT"
OUT=$(readlink -f "$OUT")
rm -rf "$OUT"/arc?_? "$OUT"/pins* "$OUT"/leak_* "$OUT"/*_ref "$OUT"/*_safe "$OUT"/*_unsafe "$OUT"/*_tri "$OUT"/slew_* "$OUT"/dslew_* \
  "$OUT"/edge_probe "$OUT/sim.txt" "$OUT/decks.list" "$OUT/failed"

# corner from §2: | corner | kit Liberty | MOS section | VDD (V) | T (C) | RC rules |
row=$(awk -F'|' -v c="$CORNER" '/^## §2/ {s = 1; next} /^## / {s = 0} s && NF > 6 { x = $2; gsub(/ /, "", x); if (x == c) print $4 "|" $5 "|" $6 }' "$SPEC")
IFS='|' read -r SEC VDD TEMP <<< "$(echo "$row" | tr -d ' ')"
[[ "$SEC" =~ ^mos_ ]] && [[ "$VDD" =~ ^[0-9.]+$ ]] && [[ "$TEMP" =~ ^-?[0-9.]+$ ]] || die "corner $CORNER not read from the specification §2 ('$row')"
spec12() { awk -F'|' -v n="$1" '/^## §12/ {s = 1; next} /^## / {s = 0} s && $2 ~ ("^ *" n " *$") {gsub(/ /, "", $3); print $3}' "$SPEC"; }
CLOAD=$(spec12 "output load"); DSLEW=$(spec12 "input transition")
[[ "$CLOAD" =~ ^[0-9.]+$ ]] || die "output load not read from the specification §12"
[[ "$DSLEW" =~ ^[0-9.]+$ ]] || die "input transition not read from the specification §12"

# subcircuit port order from the netlist; instance nodes by port name
ports=$(awk 'tolower($1) == ".subckt" && $2 == "'"$CELL"'" { for (i = 3; i <= NF; i++) printf "%s ", $i; exit }' "$NET")
[ -n "$ports" ] || die "no .subckt $CELL in $NET"
nodes=""
for p in $ports; do
  case $p in VDD) nodes="$nodes vsup";; VSS) nodes="$nodes 0";; Q_N) nodes="$nodes qn";; CLK) nodes="$nodes ck";; D) nodes="$nodes dd";; *) die "unexpected port $p";; esac
done
# simulation copy: kit MOS M-lines become X-lines with lower-case parameters
SIMNET=$OUT/dut.spice
sed -E -e '/^[Mm]/{s/^([Mm][^ ]*)/X\1/; s/ W=/ w=/g; s/ L=/ l=/g; s/ NF=/ ng=/g}' -e 's/[[:space:]]\$ .*$//' "$NET" > "$SIMNET"

PRM=$OUT/params.txt
{
  echo "kit $KIT"; echo "sec $SEC"; echo "vdd $VDD"; echo "temp $TEMP"; echo "simnet $SIMNET"
  echo "cell $CELL"; echo "nodes $nodes"; echo "cload $CLOAD"; echo "dslew $DSLEW"; echo "parts $PARTS"
  echo "only ${ONLY# }"
} > "$PRM"

# the capturing clock edge, from the edge probe
tclsh "$here/indep_decks.tcl" probe "$PRM" "$OUT" || die "edge probe deck not written"
( cd "$OUT/edge_probe" && ngspice -b check.sp > check.out 2>&1 ) || die "ngspice failed in edge_probe"
grep -qiE "aborted|timestep too small|simulation interrupted" "$OUT/edge_probe/check.out" && die "ngspice stopped early in edge_probe"
POL=$(tclsh "$here/indep_decks.tcl" proberes "$PRM" "$OUT") || exit 1
[ "$POL" = rise ] || [ "$POL" = fall ] || die "edge probe: '$POL'"
rm -f "$OUT/decks.list"
echo "pol $POL" >> "$PRM"

# table points and values from the Liberty file
FL=$OUT/lib.flat
awk -f "$here/libflat.awk" "$LIB" > "$FL" 2> "$OUT/lib.err" || die "Liberty file unreadable: $(head -n 1 "$OUT/lib.err")"
awk -F'\t' -v cell="$CELL" -v parts=" $PARTS " '
  function die(m) { print "indep.sh: " m > "/dev/stderr"; err = 1; exit 1 }
  function isnum(s) { return s ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
  # the one table of kind W under group prefix G: its key prefix (with the template name)
  function tab(g, w, what,   k, f, n) {
    n = 0
    for (k in V) if (index(k, g "/" w "(") == 1 || index(k, g "/" w "/") == 1) { f = k; sub(/\/(values|index_[12])\[.*$/, "", f); if (!(f in seen)) { seen[f] = 1; n++; hit = f } }
    delete seen
    if (n != 1) die(what ": " n " " w " tables under " g)
    return hit
  }
  # index I of table T (its own index, else the template)
  function idx(t, a, i, what,   tm, k) {
    k = t "/index_" a "[" i "]"
    if (k in V) return num(k, what)
    tm = t; sub(/^.*\(/, "", tm); sub(/\)$/, "", tm)
    k = "lu_table_template(" tm ")/index_" a "[" i "]"; if (k in V) return num(k, what)
    k = "power_lut_template(" tm ")/index_" a "[" i "]"; if (k in V) return num(k, what)
    die(what ": no index_" a "[" i "] in " t " or its template")
  }
  # number of index values of axis A of table T (its own, else the template)
  function nidx(t, a,   i, n, tm) {
    n = 0; for (i = 1; (t "/index_" a "[" i "]") in V; i++) n = i
    if (n == 0) {
      tm = t; sub(/^.*\(/, "", tm); sub(/\)$/, "", tm)
      for (i = 1; ("lu_table_template(" tm ")/index_" a "[" i "]") in V || ("power_lut_template(" tm ")/index_" a "[" i "]") in V; i++) n = i
    }
    return n
  }
  function num(k, what) { if (!(k in V)) die(what ": " k " not found"); if (K[k] == "bad" || !isnum(V[k])) die(what ": " k " is not a number (" V[k] ")"); return V[k] + 0 }
  # timing group of pin P whose timing_type matches RE
  function tgroup(p, re, what,   k, g, n) {
    n = 0
    for (k in V) if (k ~ ("^cell\\(" cell "\\)/pin\\(" p "\\)/timing#[0-9]+/timing_type$") && V[k] ~ re) { g = k; n++ }
    if (n != 1) die(what ": " n " timing groups of pin " p " with timing_type " re)
    sub(/\/timing_type$/, "", g); return g
  }
  function pr(k, v) { printf "%s %s\n", k, v }
  { k = $2; sub(/^library\([^)]*\)\//, "", k); V[k] = $3; K[k] = $1 }
  END {
    if (err) exit 1
    # the output pin and its timing group related to CLK with a cell_rise table
    n = 0
    for (k in V) if (k ~ ("^cell\\(" cell "\\)/pin\\([^)]*\\)/direction$") && V[k] == "output") { out = k; n++ }
    if (n != 1) die(n " output pins of cell " cell)
    sub(/\/direction$/, "", out)
    n = 0
    for (k in V) if (index(k, out "/timing#") == 1 && k ~ /\/related_pin$/ && V[k] == "CLK") { g = k; sub(/\/related_pin$/, "", g); for (k2 in V) if (index(k2, g "/cell_rise") == 1) { if (!(g in gs)) { gs[g] = 1; n++; arc = g } } }
    if (n != 1) die(n " timing groups of " out " related to CLK with a cell_rise table")
    t = tab(arc, "cell_rise", "delay table")
    ni = nidx(t, 1); nj = nidx(t, 2)
    if (ni != 7 || nj != 7) die("delay table " t " is " ni " x " nj ", not 7 x 7")
    split("1 1 2 2 4 5 7 7", P, " ")
    for (a = 1; a <= 4; a++) {
      i = P[2 * a - 1]; j = P[2 * a]
      pr("arc" a ".i", i); pr("arc" a ".j", j)
      pr("arc" a ".s", idx(t, 1, i, "delay table")); pr("arc" a ".l", idx(t, 2, j, "delay table"))
    }
    pr("lmin", idx(t, 2, 1, "delay table")); pr("smax", idx(t, 1, 7, "delay table"))
    # constraint points: part cons at [3][2] (names as they are), cons2 at [1][1] (names
    # with the prefix c2_)
    for (pt = 1; pt <= 2; pt++) {
      if (!index(parts, (pt == 1) ? " cons " : " cons2 ")) continue
      I = (pt == 1) ? 3 : 1; J = (pt == 1) ? 2 : 1; pre = (pt == 1) ? "" : "c2_"
      gs_ = tgroup("D", "^setup", "setup"); gh = tgroup("D", "^hold", "hold")
      split("setup_rise " gs_ " rise setup_fall " gs_ " fall hold_rise " gh " rise hold_fall " gh " fall", C, " ")
      for (c = 1; c <= 4; c++) {
        t = tab(C[3 * c - 1], C[3 * c] "_constraint", C[3 * c - 2])
        if (nidx(t, 1) != 4 || nidx(t, 2) != 4) die(C[3 * c - 2] " table " t " is " nidx(t, 1) " x " nidx(t, 2) ", not 4 x 4")
        sd = idx(t, 1, I, C[3 * c - 2]); sc = idx(t, 2, J, C[3 * c - 2])
        if (c == 1) { pr(pre "con.i", I); pr(pre "con.j", J); pr(pre "con.sd", sd); pr(pre "con.sc", sc); sd1 = sd; sc1 = sc }
        else if (sd != sd1 || sc != sc1) die(C[3 * c - 2] " table " t ": index [" I "][" J "] is (" sd ", " sc "), the setup table has (" sd1 ", " sc1 ")")
        pr(pre C[3 * c - 2], num(t "/values[" I "][" J "]", C[3 * c - 2]))
      }
    }
    if (index(parts, " mpw ")) {
      gm = tgroup("CLK", "^min_pulse_width$", "min_pulse_width")
      th = tab(gm, "rise_constraint", "min_pulse_width"); tl = tab(gm, "fall_constraint", "min_pulse_width")
      if (nidx(th, 1) != 4 || nidx(tl, 1) != 4) die("min_pulse_width tables are not 4 long")
      pr("mpw.list", "1 2")
      for (x = 1; x <= 2; x++) {
        s = idx(th, 1, x, "min_pulse_width")
        if (idx(tl, 1, x, "min_pulse_width") != s) die("min_pulse_width: rise and fall tables have other index_1[" x "]")
        pr("mpw" x ".s", s); pr("mpw" x ".high", num(th "/values[1][" x "]", "min_pulse_width")); pr("mpw" x ".low", num(tl "/values[1][" x "]", "min_pulse_width"))
      }
    }
    if (index(parts, " pins ")) {
      n = 0
      for (k in V) if (k ~ ("^cell\\(" cell "\\)/pin\\(CLK\\)/internal_power#[0-9]+/rise_power")) { g = k; sub(/\/rise_power.*$/, "", g); if (!(g in gp)) { gp[g] = 1; n++; if (first == "" || g < first) first = g } }
      if (n == 0) die("no internal_power with a rise_power table on pin CLK")
      t = tab(first, "rise_power", "CLK internal power")
      if (nidx(t, 1) != 7) die("CLK passive power table " t " has " nidx(t, 1) " slews, not 7")
      pr("pas.list", "2 5"); pr("pas2.s", idx(t, 1, 2, "CLK internal power")); pr("pas5.s", idx(t, 1, 5, "CLK internal power"))
    }
    if (index(parts, " slew ")) pr("ckmax", num("cell(" cell ")/pin(CLK)/max_transition", "CLK max_transition"))
    if (index(parts, " dslew ")) pr("dmax", num("cell(" cell ")/pin(D)/max_transition", "D max_transition"))
  }' "$FL" >> "$PRM" || exit 1
# the long phase of the clock slew limit at this corner: the F5 table of the datasheet
# (column "long phase searched (ns)": a number, or "-" where the search had short phases only)
if has slew; then
  PAGE=${INDEP_PAGE:-$here/../../views/doc/$CELL.md}
  [ -r "$PAGE" ] || die "no datasheet $PAGE (the long phase of the clock slew limit is read from its F5 table)"
  LONG=$(awk -F'|' -v c="$CORNER" '
    /^\| corner \| clock slew limit/ { for (i = 2; i < NF; i++) { h = $i; gsub(/^ +| +$/, "", h); if (h == "long phase searched (ns)") col = i }; t = 1; next }
    t && !/^\|/ { t = 0 }
    t && col { k = $2; gsub(/ /, "", k); if (k == c) { v = $col; gsub(/ /, "", v); print v; exit } }' "$PAGE")
  [ "$LONG" = "-" ] && LONG=0
  [[ "$LONG" =~ ^[0-9.]+$ ]] || die "datasheet $PAGE: no long phase searched at $CORNER in its F5 table ('$LONG')"
  echo "cklong $LONG" >> "$PRM"
fi

# (part "params": the parameters only, for char/check/indep_bisect.sh)
[ "$WHAT" = params ] && exit 0
tclsh "$here/indep_decks.tcl" write "$PRM" "$OUT" || die "decks not written"
[ -s "$OUT/decks.list" ] || die "no decks written"

# ---- run every deck, JOBS at a time (a deck that stops early is a failed run)
: > "$OUT/failed"
xargs -P "$JOBS" -I{} sh -c '
  cd "$1/$2" || exit 1
  ngspice -b check.sp > check.out 2>&1 || { echo "$2" >> "$1/failed"; exit 0; }
  grep -qiE "aborted|timestep too small|simulation interrupted" check.out && echo "$2" >> "$1/failed"
  exit 0' _ "$OUT" {} < "$OUT/decks.list"
[ -s "$OUT/failed" ] && die "ngspice failed or stopped early in: $(tr '\n' ' ' < "$OUT/failed")"

tclsh "$here/indep_decks.tcl" read "$PRM" "$OUT" || exit 1
if grep -qE " $|^[^ ]+$" "$OUT/sim.txt"; then die "an empty result in $OUT/sim.txt"; fi
echo "indep.sh: $(wc -l < "$OUT/decks.list") simulations and the edge probe (capturing CLK edge: $POL) for $CELL at $CORNER ($PARTS); results in $OUT/sim.txt"
