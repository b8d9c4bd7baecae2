#!/usr/bin/env bash
# Kit KLayout DRC (run_drc.py, without density, both decks) of one GDS, then the verdict.
# Usage: signoff/drc.sh <gds> <top cell> <run dir>. Writes <run dir>/verdict.txt; exit 0 on PASS.
set -u
gds=$1; top=$2; run=$3
here=$(cd "$(dirname "$0")" && pwd)
KT=${PDK_ROOT:?PDK_ROOT not set}/ihp-sg13g2/libs.tech/klayout/tech
rm -rf "$run"; mkdir -p "$run"
if [ ! -f "$gds" ]; then echo "DRC FAIL $top: no GDS $gds" | tee "$run/verdict.txt"; exit 1; fi
# run_drc.py exits 1 on violations and on its own failures alike: the verdict is read from
# the report, never from this exit code.
python3 "$KT/drc/run_drc.py" --path="$gds" --topcell="$top" --no_density --run_dir="$run" > "$run/run_drc.out" 2>&1
python3 "$here/drc_verdict.py" "$run" "$top" | tee "$run/verdict.txt"
exit "${PIPESTATUS[0]}"
