#!/usr/bin/env bash
# Runs one bench of the configuration at one corner and shows the steps that a
# command bench writes to progress.log in its run folder, because signoff sim
# prints nothing until the bench has finished.
set -uo pipefail
cd "$(dirname "$0")/.."
bench=$1
corner=${2:-tt}
shift 2 || shift $#
folder=build/signoff/baud_coupler.sim.$bench/spec/$bench/$corner

rm -f "$folder/progress.log"
signoff sim signoff/baud_coupler.toml "$bench" --corner "$corner" "$@" &
pid=$!
tail --pid=$pid -n +1 -F "$folder/progress.log" 2>/dev/null &
wait $pid
status=$?
sleep 1
exit $status
