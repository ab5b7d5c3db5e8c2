#!/usr/bin/env bash
# Speed of the sizing loop, a benchmark, not a test: the time of one iecrl_xor2
# iterate on one core (--iterations 1: draw, DRC, LVS, pins, extraction and simulation at tt and ss),
# then the whole xor2 run of the README on 8 cores and on 2 (taskset -c 0,1). Each figure is the
# process's own wall and CPU time (/usr/bin/time); run it on an otherwise idle machine.
#   bash bench/size_speed.sh [ITERATIONS]      (default 24, the table's budget: the README's run)
set -euo pipefail
cd "$(dirname "$0")/.."
N=${1:-24}
OUT=build/bench/size
mkdir -p "$OUT"
run() {   # name, cpu list, serec size arguments...
    local name=$1 cpus=$2; shift 2
    rm -rf "$OUT/$name"
    /usr/bin/time -f "$name: %e s wall, %U s user, %S s sys (cpus $cpus)" -o "$OUT/$name.time" \
        taskset -c "$cpus" python3 -m serec size iecrl_xor2 --corners tt,ss --freq 20e6 \
        --cost energy,delay,area,access --out "$OUT/$name" "$@" > "$OUT/$name.txt"
    cat "$OUT/$name.time"
    tail -n 2 "$OUT/$name.txt"
}
run one_iterate 0 --iterations 1 --jobs 1
run cores8 0-7 --iterations "$N"
run cores2 0,1 --iterations "$N"
