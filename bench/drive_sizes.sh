#!/usr/bin/env bash
# The X2 and X4 sizes of the library's drive variants: for each cell, the X1
# cell's lag at the sign-off load (10 fF, one iterate), then serec size --drive 2 and 4 (at 2x and
# 4x that load, 20 and 40 fF, and with the drive's drivers in the driven bench, serec.sim.driven)
# from the X1 sizes scaled by 2 and 4, and the rule of serec.sizing.pick_drive
# (README, Drives) applied to each run's iterates. The runs' iterates.csv and front.csv are copied
# to reports/drives/ (what the test of the table's entries reads); --apply writes the picks into
# the table. CI does not rerun this.
#   bash bench/drive_sizes.sh [--apply] [CELL ...]     (default: iecrl_or2 iecrl_mux2)
set -euo pipefail
cd "$(dirname "$0")/.."
APPLY=""
if [ "${1:-}" = "--apply" ]; then APPLY=--apply; shift; fi
CELLS=${*:-iecrl_or2 iecrl_mux2}
OUT=build/drives
JOBS=${JOBS:-$(nproc)}
mkdir -p "$OUT" reports/drives
for cell in $CELLS; do
    python3 -m serec size "$cell" --iterations 1 --drive 1 --out "$OUT/${cell}_x1" --jobs 1 \
        > "$OUT/${cell}_x1.txt"
    for drive in 2 4; do
        python3 - "$cell" "$drive" > "$OUT/${cell}_x${drive}_start.yaml" <<'PY'
import sys
from serec import rules
r = rules.load()
cell, k = sys.argv[1], int(sys.argv[2])
box = r.size_box(cell)
for key, v in r.data["cells"][cell].items():
    lo, hi, step = box[key]
    x = v * k if key.startswith("w") else v
    print(f"{key}: {min(hi, round(lo + round((x - lo) / step) * step, 6)):g}")
PY
        python3 -m serec size "$cell" --drive "$drive" --start "$OUT/${cell}_x${drive}_start.yaml" \
            --out "$OUT/${cell}_x${drive}" --jobs "$JOBS" > "$OUT/${cell}_x${drive}.txt"
        tail -n 2 "$OUT/${cell}_x${drive}.txt"
        for f in iterates front; do
            cp "$OUT/${cell}_x${drive}/$f.csv" "reports/drives/${cell}_x${drive}_$f.csv"
        done
    done
    cp "$OUT/${cell}_x1/iterates.csv" "reports/drives/${cell}_x1_iterates.csv"
    # a drive no iterate meets is said on stderr (and left out of the table); the next cell goes on
    python3 -m serec.sizing pick "$cell" reports/drives $APPLY || echo "$cell: a drive left without sizes"
done
