#!/bin/sh
# Simulation with progress lines

label=$1
shift
log=$(mktemp)

# run signoff in the background, keeping its output for the end
echo "== $label: signoff $*"
signoff "$@" > "$log" 2>&1 &
pid=$!

# report every 30 s while it runs
ticks=0
while kill -0 "$pid" 2> /dev/null; do
    sleep 5
    ticks=$((ticks + 1))
    if [ $((ticks % 6)) -eq 0 ]; then
        echo "   $label: still simulating after $((ticks * 5)) s"
    fi
done

# print what it printed, and keep its exit status
wait "$pid"
status=$?
cat "$log"
rm -f "$log"
exit "$status"
