# Shell helpers for the characterisation tests (tests/t/30_char_*.sh). Test code, not
# product code: it makes planted copies of Liberty and Verilog files under TEST_DIR.
# Source it after setting TOP and TEST_DIR.
# A case that must pass:  expect pass LABEL CMD...
# A planted case:         expect_fail LABEL REGEX CMD...  (tests/cases/expect_fail.sh): ok
#   only when CMD exits non-zero, its verdict line (C8|C9|C10|ENTRIES PASS|FAIL) says FAIL,
#   and a failure line of its output matches REGEX, the planted figure's name or key.
# Keys of table values are found with tabkey, whatever the table's template and size.
# The Tcl unit scripts run under unit_run, unit_fail and unit_plant (tests/cases/unit.sh).

fails=0
bad() { echo "FAIL: $*"; fails=$((fails + 1)); }
ok()  { echo "ok: $*"; }
finish() {
  if [ "$fails" -gt 0 ]; then echo "$1: $fails failure(s)"; exit 1; fi
  echo "$1: all checks passed"; exit 0
}
. "$TOP/tests/cases/expect_fail.sh"
. "$TOP/tests/cases/unit.sh"
VERDICT_RE='^(C8|C9|C10|ENTRIES) (PASS|FAIL)'

FLAT="$TOP/char/check/libflat.awk"
PLANT="$TOP/tests/cases/char/plant.awk"
CORNER_LIBS="ditap_typ_1p20V_25C.lib ditap_slow_1p08V_125C.lib ditap_fast_1p32V_m40C.lib"
SPEC=${SPEC:-${DITAP_SPEC:-$TOP/../shared/spec/ditap-specification.md}}

# char_cells: the characterised cells (those with characterisation data,
# cells/<cell>/char.tcl, as char/char.mk finds them), sorted; none is a FAIL of the test
char_cells() {
  local f out
  out=$(for f in "$TOP"/cells/*/char.tcl; do [ -f "$f" ] && basename "$(dirname "$f")"; done | LC_ALL=C sort)
  [ -n "$out" ] || { echo "char_cells: no cells/*/char.tcl" >&2; return 1; }
  echo "$out"
}
# cell_edge CELL: the clock edge at which CELL captures, from its characterisation data
# (rise or fall); the words of that edge: edge_words CELL sets ARC (rising_edge or
# falling_edge), CE (rising or falling: setup_$CE, hold_$CE), VE (posedge or negedge: the
# Verilog specify edge), and the other edge's XARC, XCE, XVE (for planted copies)
cell_edge() {
  local e
  e=$(sed -nE 's/^[[:space:]]*edge[[:space:]]+([a-z]+)[[:space:]]*$/\1/p' "$TOP/cells/$1/char.tcl" 2>/dev/null | head -n 1)
  case $e in rise|fall) echo "$e";; *) echo "cell_edge: no edge rise|fall in cells/$1/char.tcl" >&2; return 1;; esac
}
edge_words() {
  local e; e=$(cell_edge "$1") || return 1
  if [ "$e" = rise ]; then ARC=rising_edge; CE=rising; VE=posedge; XARC=falling_edge; XCE=falling; XVE=negedge
  else ARC=falling_edge; CE=falling; VE=negedge; XARC=rising_edge; XCE=rising; XVE=posedge; fi
}
# cellsed IN OUT CELL FROM TO: copy IN to OUT with the first FROM on each line replaced by
# TO (sed text, no regular expression) inside the group of cell CELL only; fails when
# nothing changed
cellsed() {
  awk -v c="$3" -v f="$4" -v t="$5" '
    /^  cell \(/ { inc = ($0 ~ ("^  cell \\(" c "\\)")) }
    inc && (i = index($0, f)) { $0 = substr($0, 1, i - 1) t substr($0, i + length(f)); n++ }
    { print }
    END { exit !n }' "$1" > "$2"
}

# libval FILE KEYSUFFIX: the value of the one figure whose key ends with KEYSUFFIX
libval() {
  awk -f "$FLAT" "$1" | awk -F'\t' -v k="$2" '
    { n = length($2); m = length(k); if (n >= m && substr($2, n - m + 1) == k) { hits++; v = $3 } }
    END { if (hits != 1) { print "libval: " hits " keys end with " k > "/dev/stderr"; exit 1 }; print v }'
}

# plant IN OUT KEYSUFFIX MODE AMOUNT: copy IN to OUT with the figure KEYSUFFIX changed:
# MODE mul (value * AMOUNT), add (value + AMOUNT) or set (AMOUNT). Returns non-zero when
# the figure is not found once.
plant() {
  local in=$1 out=$2 key=$3 mode=$4 amt=$5 row new
  row=$(awk -f "$FLAT" "$in" | awk -F'\t' -v k="$key" '
    { n = length($2); m = length(k); if (n >= m && substr($2, n - m + 1) == k) { hits++; r = $3 "\t" $4 "\t" $5 } }
    END { if (hits != 1) exit 1; print r }') || { echo "plant: $key not found once in $in" >&2; return 1; }
  local val line k
  IFS=$'\t' read -r val line k <<< "$row"
  case $mode in
    mul) new=$(awk -v v="$val" -v a="$amt" 'BEGIN { printf "%.9g", v * a }');;
    add) new=$(awk -v v="$val" -v a="$amt" 'BEGIN { printf "%.9g", v + a }');;
    set) new=$amt;;
    *) echo "plant: mode $mode" >&2; return 1;;
  esac
  awk -v L="$line" -v K="$k" -v OLD="$val" -v NEW="$new" -f "$PLANT" "$in" > "$out.tmp" || { rm -f "$out.tmp"; return 1; }
  mv "$out.tmp" "$out"
}

# swap IN OUT KEY1 KEY2: copy IN to OUT with the two figures exchanged
swap() {
  local a b
  a=$(libval "$1" "$3") && b=$(libval "$1" "$4") || return 1
  plant "$1" "$2.swap1" "$3" set "$b" && plant "$2.swap1" "$2" "$4" set "$a"
  local rc=$?; rm -f "$2.swap1"; return $rc
}

# expect pass LABEL CMD...: run CMD (output to TEST_DIR/LABEL.out); the case is ok when CMD
# exits 0; its verdict line is shown. A planted case that must fail is no `expect fail`:
# it is written expect_fail LABEL REGEX CMD..., with REGEX naming the planted figure, so
# that a failure for another reason is not taken for it. With CASE_KEY set (the cell and
# corner of the case), the failures are keyed as by expect_keyed "$CASE_KEY case LABEL".
expect() {
  local want=$1 label=$2; shift 2
  if [ "$want" != pass ]; then
    bad "$label: 'expect $want' is no case: a planted case is written expect_fail LABEL REGEX CMD... (REGEX names the planted figure)"
    return 1
  fi
  if [ -n "${CASE_KEY:-}" ]; then expect_keyed "$CASE_KEY case $label" "$label" "$@"; return; fi
  local log="$TEST_DIR/$label.out" rc
  "$@" > "$log" 2>&1; rc=$?
  local last; last=$(grep -E "$VERDICT_RE" "$log" | tail -n 1)
  [ -n "$last" ] || last=$(tail -n 1 "$log")
  if [ $rc -eq 0 ]; then ok "$label: passes: $last"; else bad "$label: expected to pass, exit $rc: $last"; fi
}

# tabkey FILE CELL PIN TYPE TABLE I J: the key (from "cell(" on) of value [I][J] of the
# table TABLE (cell_rise, fall_transition, rise_constraint ...) of the one timing group of
# CELL/PIN with timing_type TYPE (rising_edge, setup_rising ...), whatever the template
# that the table names and whatever its size: I or J "n" is the table's last index, read
# from the table's values. Fails unless that group, that table and that value are found
# once each.
tabkey() {
  awk -f "$FLAT" "$1" | awk -F'\t' -v c="$2" -v p="$3" -v t="$4" -v tab="$5" -v I="$6" -v J="$7" '
    { k = $2; sub(/^library\([^)]*\)\//, "", k); K[NR] = k }
    index(k, "cell(" c ")/pin(" p ")/timing#") == 1 && k ~ /\/timing_type$/ && $3 == t { g = k; sub(/\/timing_type$/, "", g); ng++ }
    END {
      if (ng != 1) { printf "tabkey: %d timing groups %s of %s/%s\n", ng, t, c, p > "/dev/stderr"; exit 1 }
      mi = 0; mj = 0
      for (n = 1; n <= NR; n++) {
        k = K[n]
        if (!(index(k, g "/" tab "(") == 1 || index(k, g "/" tab "#") == 1)) continue
        if (k !~ /\/values\[[0-9]+\]\[[0-9]+\]$/) continue
        tb = k; sub(/\/values\[[0-9]+\]\[[0-9]+\]$/, "", tb)
        if (!(tb in T)) { T[tb] = 1; nt++ }
        ij = k; sub(/^.*\/values\[/, "", ij); sub(/\]$/, "", ij); split(ij, a, /\]\[/)
        if (a[1] + 0 > mi) mi = a[1] + 0
        if (a[2] + 0 > mj) mj = a[2] + 0
        V[k] = 1
      }
      if (nt != 1) { printf "tabkey: %d tables %s in %s\n", nt, tab, g > "/dev/stderr"; exit 1 }
      i = (I == "n") ? mi : I; j = (J == "n") ? mj : J
      key = tb "/values[" i "][" j "]"
      if (!(key in V)) { printf "tabkey: no value %s (the table has %d x %d)\n", key, mi, mj > "/dev/stderr"; exit 1 }
      print key
    }'
}

# tabshift IN OUT KEYPREFIX DELTA: copy IN to OUT with every value of the table KEYPREFIX
# (a key from tabkey without its /values[i][j]) raised by DELTA
tabshift() {
  local in=$1 out=$2 pre=$3 d=$4 k n=0
  cp "$in" "$out.shift0" || return 1
  while IFS= read -r k; do
    plant "$out.shift$n" "$out.shift$((n + 1))" "$k" add "$d" || { rm -f "$out".shift*; return 1; }
    rm -f "$out.shift$n"; n=$((n + 1))
  done < <(awk -f "$FLAT" "$in" | awk -F'\t' -v p="/$pre/values[" 'index($2, p) { sub(/^library\([^)]*\)\//, "", $2); print $2 }')
  [ "$n" -gt 0 ] || { echo "tabshift: no values under $pre" >&2; rm -f "$out".shift*; return 1; }
  mv "$out.shift$n" "$out"
}

# expect_keyed KEY LABEL CMD...: a comparison (char/check/indep_cmp.sh) that must pass, run
# as by `expect pass`, whose failures are printed keyed (keyed_failures), so that a row of
# UNMET.md can name each failing case (tests/run.sh, step 3). KEY names the cell and
# corner ("dfnt_tspc_1 tt") and, for a planted copy, the case ("dfnt_tspc_1 tt case
# rel_up_4.9").
expect_keyed() {
  local key=$1 label=$2; shift 2
  local log="$TEST_DIR/$label.out" rc last k
  "$@" > "$log" 2>&1; rc=$?
  if [ $rc -eq 0 ]; then
    last=$(grep -E "$VERDICT_RE" "$log" | tail -n 1)
    ok "$label: passes: ${last:-$(tail -n 1 "$log")}"; return 0
  fi
  k=$(keyed_failures "$key" "$label" "$log" $rc)
  echo "$k"
  fails=$((fails + $(echo "$k" | grep -c '^FAIL')))
  return 1
}
# keyed_failures KEY LABEL LOG RC: the keyed failure lines (case_line) of a
# comparison whose output is LOG and exit status RC (not 0): one line "FAIL case `KEY:
# NAME`: LABEL: ..." for each comparison out of limit (the checker's "  FAIL NAME: ..."
# lines), and, when the verdict is not "<check> FAIL <cell>: N of M comparisons out of
# limit" with N those lines (a figure missing on either side, an unreadable file, a
# crash), one more line keyed "KEY: verdict".
keyed_failures() {
  local key=$1 label=$2 log=$3 rc=$4 last l name msg n=0 nv
  last=$(grep -E "$VERDICT_RE" "$log" | tail -n 1)
  [ -n "$last" ] || last=$(tail -n 1 "$log")
  while IFS= read -r l; do
    name=${l#  FAIL }; msg=${name#*: }; name=${name%%: *}
    case_line "$key: $name" "$label: $msg"; n=$((n + 1))
  done < <(grep -E '^  FAIL [^:]+: ' "$log")
  nv=$(printf '%s\n' "$last" | sed -nE 's/^[A-Z0-9]+ FAIL [^:]*: ([0-9]+) of [0-9]+ comparisons out of limit$/\1/p')
  if [ "$n" -eq 0 ] || [ "$nv" != "$n" ]; then
    case_line "$key: verdict" "$label: exit $rc, $n comparison(s) out of limit printed; verdict: $last"
  fi
}
