#!/bin/sh
# Prints the CPU time (user + system, seconds) of the ngspice process that runs the calling deck,
# as "cpu_s = N": the decks call it last, from their control section (shell sh $ROOT/benches/lib/cpu.sh).
p=$PPID
while [ -n "$p" ] && [ "$p" -gt 1 ]; do
  if [ "$(cat /proc/$p/comm 2>/dev/null)" = ngspice ]; then
    awk '{printf "cpu_s = %.1f\n", ($14 + $15) / 100}' /proc/$p/stat
    exit 0
  fi
  p=$(awk '{print $4}' /proc/$p/stat 2>/dev/null)
done
echo "cpu.sh: no ngspice process above this shell" >&2
exit 1
