#!/usr/bin/env bash
# Run a command and print a log's lines as they are written
set -u
log=$1
shift

# Start from an empty log, because signoff empties its run folder only once it starts.
rm -f "$log"
tail -n +1 -F "$log" 2>/dev/null &
follow=$!
trap 'kill "$follow" 2>/dev/null' EXIT

"$@"
status=$?

# Let tail print the last lines before it is stopped
sleep 1
exit "$status"
