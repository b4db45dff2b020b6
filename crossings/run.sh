#!/usr/bin/env bash
# Runs each block's short bench at every crossing corner, one signoff sim at a time, and keeps
# each log in build/crossings/CORNER.BENCH.log.
set -u
cd "$(dirname "$0")/.."
corners=${CORNERS:-"ff_hot_low ss_hot_low sf_cold sf_hot fs_cold fs_hot ss_passives_low ff_passives_high"}
benches=${BENCHES:-"startup restart hold preamp noise decision"}
mkdir -p build/crossings
for corner in $corners; do
    for bench in $benches; do
        log=build/crossings/$corner.$bench.log
        echo "signoff sim crossings/crossings.toml $bench --corner $corner $*" > "$log"
        signoff sim crossings/crossings.toml "$bench" --corner "$corner" "$@" >> "$log" 2>&1
        echo "$corner $bench: exit $?"
    done
done
