#!/bin/sh
# CPU time of the calling ngspice

# Walk up from this shell to the ngspice process, whatever shells stand between.
pid=$$
while [ "$pid" -gt 1 ] && [ "$(cat /proc/$pid/comm)" != "ngspice" ]; do
    pid=$(awk '{print $4}' /proc/$pid/stat)
done
if [ "$pid" -le 1 ]; then
    echo "error: cpu_time.sh found no ngspice process above it" >&2
    exit 1
fi
awk -v ticks="$(getconf CLK_TCK)" '{printf "cpu_s = %.2f\n", ($14 + $15) / ticks}' /proc/$pid/stat
