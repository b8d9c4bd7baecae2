#!/usr/bin/env bash
# Kit KLayout DRC (run_drc.py, without density, both decks) of one GDS, then the verdict.
# Usage: signoff/drc.sh <gds> <top cell> <run dir> [deep|flat]. Writes <run dir>/verdict.txt;
# exit 0 on PASS. The run mode is run_drc.py's (--run_mode, default deep): the same decks and
# rules either way; flat takes about half the time on the kit abutment arrangement (hundreds
# of placements of few cells: 81-108 s against 161-198 s on one core, 2026-12-17, the same
# verdicts on the passing array and on its planted faults).
set -u
gds=$1; top=$2; run=$3; mode=${4:-deep}
case $mode in deep|flat) ;; *) echo "DRC FAIL $top: run mode '$mode' (deep or flat)"; exit 2 ;; esac
here=$(cd "$(dirname "$0")" && pwd)
KT=${PDK_ROOT:?PDK_ROOT not set}/ihp-sg13g2/libs.tech/klayout/tech
rm -rf "$run"; mkdir -p "$run"
if [ ! -f "$gds" ]; then echo "DRC FAIL $top: no GDS $gds" | tee "$run/verdict.txt"; exit 1; fi
# run_drc.py exits 1 on violations and on its own failures alike: the verdict is read from
# the report, never from this exit code.
python3 "$KT/drc/run_drc.py" --path="$gds" --topcell="$top" --no_density --run_mode="$mode" --run_dir="$run" > "$run/run_drc.out" 2>&1
python3 "$here/drc_verdict.py" "$run" "$top" | tee "$run/verdict.txt"
exit "${PIPESTATUS[0]}"
