#!/bin/sh
# Run by a deck's `shell sh ...`: prints the thread count of the ngspice that runs it (its nearest ngspice ancestor)
# as a RESULT line; prints nothing when no ngspice is found, so the bench's measurement is missing, never a guess.
p=$PPID
while [ "${p:-0}" -gt 1 ] && [ "$(cat /proc/$p/comm 2>/dev/null)" != ngspice ]; do
    p=$(awk '/^PPid:/ {print $2}' /proc/$p/status 2>/dev/null)
done
[ "${p:-0}" -gt 1 ] || exit 0
awk '/^Threads:/ {print "RESULT ngspice_threads", $2, "count"}' /proc/$p/status
