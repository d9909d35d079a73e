#!/usr/bin/env bash
# Calibration at typical, with progress
set -uo pipefail

out=build/signoff/calibrate
rm -rf "$out" "$out.log" "$out.seen"
mkdir -p "$(dirname "$out")"
echo "calibrate: the whole circuit with the band search in d_cosim, both ranges side by side"
echo "calibrate: each search simulates 8.7 us; a window count appears every 1.9 us of it"
signoff sim signoff/bullseyevco.toml calibration --corner tt --out "$out" > "$out.log" 2>&1 &
sim=$!
started=$(date +%s)

# print each window count as the search takes it
seen="$out.seen"
: > "$seen"
while kill -0 "$sim" 2>/dev/null; do
  sleep 5
  [ -d "$out" ] || continue
  find "$out" -name run.log -exec grep -H "^band search:" {} + 2>/dev/null | grep -Fxv -f "$seen" |
    while IFS= read -r line; do
      echo "$line" >> "$seen"
      run=$(basename "$(dirname "${line%%:*}")")
      echo "calibrate: $run: ${line#*:band search: } ($(( $(date +%s) - started )) s)"
    done
done
wait "$sim"
status=$?

# print the final codes and frequencies
cat "$out.log"
echo "calibrate: finished in $(( $(date +%s) - started )) s, exit status $status"
exit "$status"
