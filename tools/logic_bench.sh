#!/usr/bin/env bash
# Run the logic testbench and the reset test
#
# usage: tools/logic_bench.sh
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
build=$root/build/logic
rtl=("$root/rtl/pewcap_cal.sv" "$root/rtl/pewcap_measure.sv" "$root/rtl/pewcap_logic.sv")

for tool in iverilog vvp timeout; do
    command -v "$tool" > /dev/null || { echo "logic_bench: $tool is not installed"; exit 1; }
done
mkdir -p "$build"
cd "$build"

# Compile both benches
echo "logic_bench: compiling in $build"
iverilog -g2012 -o logic_tb.vvp -s logic_tb "$root/benches/logic_tb.sv" "$root/model/pewcap_model.sv" "${rtl[@]}"
iverilog -g2012 -o reset_tb.vvp -s reset_tb "$root/benches/reset_tb.sv" "${rtl[@]}"

# Run one bench, echoing its lines as they come. The bench has its own
# cycle-count watchdog; the wall-clock limit only catches a stuck simulator.
run() {
    local name=$1
    echo "logic_bench: running $name"
    if ! timeout 900 vvp -n "$name.vvp" | tee "$name.log"; then
        echo "logic_bench: $name did not finish"
        exit 1
    fi
}

run logic_tb
run reset_tb

# Take the result lines
result=$(grep -E '^logic_tb done: [0-9]+ checks, [0-9]+ failures$' logic_tb.log || true)
[ -n "$result" ] || { echo "logic_bench: no result line from logic_tb"; exit 1; }
checks=$(echo "$result" | sed -E 's/^logic_tb done: ([0-9]+) checks, ([0-9]+) failures$/\1/')
failures=$(echo "$result" | sed -E 's/^logic_tb done: ([0-9]+) checks, ([0-9]+) failures$/\2/')

result=$(grep -E '^reset_tb done: [0-9]+ unknown outputs$' reset_tb.log || true)
[ -n "$result" ] || { echo "logic_bench: no result line from reset_tb"; exit 1; }
unknown=$(echo "$result" | sed -E 's/^reset_tb done: ([0-9]+) unknown outputs$/\1/')

echo "checks = $checks"
echo "failures = $failures"
echo "unknown_outputs = $unknown"
