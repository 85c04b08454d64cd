#!/bin/sh
# Lower the scheduling priority of the ngspice run that calls this script.
#
# usage (from a deck's control section): shell sh $ROOT/tools/yield_cpu.sh NICENESS
#
# The sign-off runs more simulations than cores. A run that yields lets the
# longest runs of the same sign-off take the cores first, so that they do not
# end alone after the others. Only the calling ngspice process is changed.
set -u
niceness=${1:?give the niceness}
pid=$$
while [ "$pid" -gt 1 ]; do
    if [ "$(ps -o comm= -p "$pid")" = ngspice ]; then
        renice -n "$niceness" -p "$pid" > /dev/null && exit 0
        echo "yield_cpu: renice of ngspice $pid failed" >&2
        exit 1
    fi
    pid=$(ps -o ppid= -p "$pid" | tr -d ' ')
done
echo "yield_cpu: no ngspice process above $$" >&2
exit 1
