#!/bin/sh
# CPU seconds of the ngspice run that calls this from its shell command
# ngspice's own rusage gives wall time only, which load inflates.
pid=$$
while [ "$pid" -gt 1 ]; do
  stat=$(cat /proc/$pid/stat 2>/dev/null) || break
  if [ "$(echo "$stat" | cut -d' ' -f2)" = "(ngspice)" ]; then
    echo "$stat" | awk -v ticks="$(getconf CLK_TCK)" '{ printf "\nngspice_cpu_seconds = %.2f\n", ($14 + $15) / ticks }'
    exit 0
  fi
  pid=$(echo "$stat" | awk '{ print $4 }')
done
echo "cpu_seconds: no ngspice process above this shell" >&2
exit 1
