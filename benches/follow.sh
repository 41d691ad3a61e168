#!/usr/bin/env bash
# ----------------------------------------------------------------------------
#  follow.sh    run signoff sim on one bench and show its progress lines
# ----------------------------------------------------------------------------
#  follow.sh CONFIG BENCH CORNER OUT
#
#  signoff sim prints a bench's figures only when the bench ends, while the
#  bench writes its progress lines into its command.log as it goes. This runs
#  signoff sim in OUT, prints each progress line as it is written, then what
#  signoff sim printed, and exits with signoff's status.
set -uo pipefail
[ $# -eq 4 ] || { echo "usage: follow.sh CONFIG BENCH CORNER OUT" >&2; exit 2; }
config=$1 bench=$2 corner=$3 out=$4
log=$out/spec/$bench/$corner/command.log

# an earlier run's log must not be shown as this one's
rm -rf "$out"
mkdir -p "$(dirname "$out")"
signoff sim "$config" "$bench" --corner "$corner" --out "$out" > "$out.printed" 2>&1 &
pid=$!
while [ ! -f "$log" ] && kill -0 "$pid" 2>/dev/null; do sleep 1; done
if [ -f "$log" ]; then
  tail -n +1 -F --pid="$pid" "$log" 2>/dev/null | grep --line-buffered '^progress:'
fi
wait "$pid"
status=$?
cat "$out.printed"
exit $status
