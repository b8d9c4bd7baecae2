#!/usr/bin/env bash
# Writes tests/patches/char/d6_liberty_delay_halved.patch (fault D6 of the DITAP
# specification, §11) from the committed typical Liberty file: the patch halves cell_rise of
# dfpt_tspc_1's Q_N arc at table point [2][2] (in the group of that cell: the library holds
# other cells). The patch is tied to the committed numbers and lines; run this after
# views/lib is regenerated (make lib), from the repository top:
#   bash tests/cases/char/d6_regen.sh
set -eu
TOP=$(cd "$(dirname "$0")/../../.." && pwd)
cd "$TOP"
L=views/lib/ditap_typ_1p20V_25C.lib
P=tests/patches/char/d6_liberty_delay_halved.patch
d=$(mktemp -d); trap 'rm -rf "$d"' EXIT
mkdir -p "$d/a/views/lib" "$d/b/views/lib"
cp "$L" "$d/a/$L"
awk '
  /^  cell \(/ { inc = ($0 ~ /^  cell \(dfpt_tspc_1\)/) }
  inc && /^ *pin \(Q_N\)/ { inq = 1 }
  inq && /^ *cell_rise \(/ { inr = 1; row = 0 }
  inr && /^ *"/ { row++; if (row == 2) { n = split($0, a, ", "); v = a[2]; nv = sprintf("%.7g", v / 2); sub(", " v ", ", ", " nv ", "); done = 1 } }
  inr && /^ *\);/ { inr = 0; inq = 0 }
  { print }
  END { if (!done) { print "d6_regen: cell_rise [2][2] of Q_N not found" > "/dev/stderr"; exit 1 } }' "$d/a/$L" > "$d/b/$L"
{
  cat <<'TXT'
Deliberate test bug (fault D6 of the DITAP specification, §11): halves one Liberty delay,
cell_rise of dfpt_tspc_1 at table point [2][2] (input transition 0.0966 ns, load
0.0234 pF), in a copy of the typical library. Applied by tests/t/30_char_d6.sh to a copy only.
It is tied to the committed numbers: after views/lib is regenerated, it is made again by
tests/cases/char/d6_regen.sh.

TXT
  (cd "$d" && diff -u "a/$L" "b/$L" | sed -E 's/^(--- a\/[^\t]*).*/\1/; s/^(\+\+\+ b\/[^\t]*).*/\1/') || true
} > "$P"
grep -q '^+ ' "$P" || { echo "d6_regen: the patch changes nothing" >&2; exit 1; }
echo "d6_regen: wrote $P"
