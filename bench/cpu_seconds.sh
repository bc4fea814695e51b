#!/bin/sh
# CPU time of the calling ngspice

# Walk up to the ngspice process that started this shell
pid=$$
while [ "$pid" -gt 1 ]; do
    if [ "$(cat /proc/$pid/comm 2>/dev/null)" = ngspice ]; then
        awk -v ticks="$(getconf CLK_TCK)" '{printf "cpu_s = %.2f\n", ($14 + $15) / ticks}' /proc/$pid/stat
        exit 0
    fi
    pid=$(awk '{print $4}' /proc/$pid/stat 2>/dev/null || echo 1)
done

echo "Error: cpu_seconds.sh was not started by ngspice"
exit 1
