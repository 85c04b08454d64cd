#!/usr/bin/env bash
# Sign-off of every configuration, side by side
#
# usage: tools/signoff_all.sh CONFIG ...
set -u
cd "$(dirname "$0")/.."
[ "$#" -gt 0 ] || { echo "signoff_all: no configuration given"; exit 2; }
logs=build/logs
mkdir -p "$logs"

# Start every configuration at once. The block sign-offs are short, and they
# fill the cores that the oscillator's longest runs leave idle. Each may keep
# up to JOBS runs going, more than the cores, so that the long runs start at
# once and share the cores instead of queueing behind the short ones.
jobs=${JOBS:-32}
pids=()
names=()
for config in "$@"; do
    [ -f "$config" ] || { echo "signoff_all: no configuration $config"; exit 2; }
    name=$(basename "$config" .toml)
    echo "signoff_all: signoff run -j $jobs $config, log in $logs/$name.log"
    signoff run -j "$jobs" "$config" > "$logs/$name.log" 2>&1 &
    pids+=("$!")
    names+=("$name")
done

# Wait for each and keep its exit status
failed=0
statuses=()
for index in "${!pids[@]}"; do
    status=0
    wait "${pids[$index]}" || status=$?
    statuses+=("$status")
    echo "signoff_all: ${names[$index]} ended with exit status $status after $SECONDS s"
    [ "$status" -eq 0 ] || failed=1
done

# Print each log whole, in the order given
for index in "${!names[@]}"; do
    echo
    echo "signoff_all: signoff run signoff/${names[$index]}.toml (exit status ${statuses[$index]})"
    cat "$logs/${names[$index]}.log"
done
exit "$failed"
