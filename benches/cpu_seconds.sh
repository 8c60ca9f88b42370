#!/bin/sh
# CPU seconds of the calling ngspice

# Find ngspice among the ancestors, as its shell command runs through sh
pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/"$pid"/comm)" != ngspice ]; do
  pid=$(awk '{print $4}' /proc/"$pid"/stat)
done
if [ "$pid" -le 1 ]; then
  echo "cpu_seconds.sh: no ngspice among the callers" >&2
  exit 1
fi

# User and system time, in clock ticks
awk -v hz="$(getconf CLK_TCK)" '{printf "cpu_seconds = %.1f\n", ($14 + $15) / hz}' /proc/"$pid"/stat
