#!/bin/sh
pid=$$
while [ "$pid" -gt 1 ]; do
    pid=$(awk '{print $4}' "/proc/$pid/stat")
    if [ "$(cat "/proc/$pid/comm")" = ngspice ]; then
        ticks=$(getconf CLK_TCK)
        awk -v ticks="$ticks" '{printf "cpu_s = %.2f\n", ($14 + $15) / ticks}' "/proc/$pid/stat"
        exit 0
    fi
done
echo "Error: cpu_s.sh found no ngspice above process $$"
exit 1
