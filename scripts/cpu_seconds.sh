#!/bin/sh
# ngspice CPU time
pid=$PPID
while [ "$pid" -gt 1 ]; do
    name=$(cat /proc/$pid/comm)
    if [ "$name" = ngspice ]; then
        awk -v ticks="$(getconf CLK_TCK)" '{printf "diag cpu_s %.1f\n", ($14 + $15) / ticks}' /proc/$pid/stat
        exit 0
    fi
    pid=$(awk '{print $4}' /proc/$pid/stat)
done
echo "cpu_seconds: no ngspice process above this one" >&2
exit 1
