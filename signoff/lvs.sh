#!/usr/bin/env bash
# Kit KLayout LVS (run_lvs.py --run_mode=deep) of one GDS against a reference netlist,
# then the verdict. Usage: signoff/lvs.sh <gds> <netlist> <top cell> <run dir>.
# Writes <run dir>/verdict.txt; exit 0 on PASS.
set -u
gds=$1; net=$2; top=$3; run=$4
here=$(cd "$(dirname "$0")" && pwd)
KT=${PDK_ROOT:?PDK_ROOT not set}/ihp-sg13g2/libs.tech/klayout/tech
rm -rf "$run"; mkdir -p "$run"
for f in "$gds" "$net"; do
    if [ ! -f "$f" ]; then echo "LVS FAIL $top: no file $f" | tee "$run/verdict.txt"; exit 1; fi
done
python3 "$KT/lvs/run_lvs.py" --layout="$gds" --netlist="$net" --topcell="$top" \
    --run_dir="$run" --run_mode=deep > "$run/run_lvs.out" 2>&1
python3 "$here/lvs_verdict.py" "$run" "$top" "$net" | tee "$run/verdict.txt"
exit "${PIPESTATUS[0]}"
