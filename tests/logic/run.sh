#!/usr/bin/env bash
# Logic testbenches: the model bench in Verilator and the reset test in Icarus, in $SIGNOFF_DIR
set -uo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"
cd "$work" || exit 1

params=$root/tests/cases/logic_params.txt
rtl=("$root/rtl/sequencer.sv" "$root/model/comparator_model.sv")

# Failures printed by one bench; a log without its count ends the run
count_failures() {
    local log=$1 name=$2
    local line
    line=$(grep -E "^$name = [0-9]+\$" "$log" | tail -1)
    if [ -z "$line" ]; then
        tail -20 "$log" >&2
        echo "logic: $log has no $name" >&2
        exit 1
    fi
    echo "${line#"$name = "}"
}

# Model bench
rm -rf verilator
if ! verilator --binary --timing -Wno-fatal -j 2 --Mdir verilator --top-module model_bench \
        -o model_bench "${rtl[@]}" "$root/tests/logic/model_bench.sv" > verilator.log 2>&1; then
    tail -20 verilator.log >&2
    echo "logic: the model bench did not build" >&2
    exit 1
fi
verilator/model_bench +comparator_params="$params" > model_bench.log 2>&1
status=$?
cat model_bench.log
model_failures=$(count_failures model_bench.log model_bench_failures) || exit 1
[ $status = 0 ] || { echo "logic: the model bench exited with $status" >&2; exit 1; }

# Reset test
if ! iverilog -g2012 -o reset_test.vvp "${rtl[@]}" "$root/tests/logic/reset_test.sv" > iverilog.log 2>&1; then
    tail -20 iverilog.log >&2
    echo "logic: the reset test did not build" >&2
    exit 1
fi
vvp -n reset_test.vvp +comparator_params="$params" > reset_test.log 2>&1
status=$?
cat reset_test.log
reset_failures=$(count_failures reset_test.log reset_test_failures) || exit 1
[ $status = 0 ] || { echo "logic: the reset test exited with $status" >&2; exit 1; }

echo "failures = $((model_failures + reset_failures))"
