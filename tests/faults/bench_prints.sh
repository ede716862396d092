#!/usr/bin/env bash
# The own test of the planted fault wake_cut_short (review R6): runs one bench at one corner through
# signoff sim and passes only if the bench printed the named figure and no failure marker.
# usage: tests/faults/bench_prints.sh BENCH CORNER TEMP FIGURE
set -u
bench=$1; corner=$2; temp=$3; figure=$4
mkdir -p build
signoff sim signoff/namib.toml "$bench" --corner "$corner" --at temp="$temp" > "build/bench_prints_$bench.out" 2>&1
log=$(ls build/signoff/namib.sim."$bench"/spec/"$bench"/*/command.log 2>/dev/null | head -n 1)
if [ -z "$log" ]; then
    echo "bench $bench failed: it left no log"; exit 1
fi
if grep -q "_failed = 1" "$log" || ! grep -q "^$figure = " "$log"; then
    echo "bench $bench failed: no $figure printed ($log)"; exit 1
fi
echo "bench $bench printed $figure"
