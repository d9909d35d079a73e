#!/usr/bin/env bash
# Sign off every configuration at once
set -uo pipefail

[ $# -ge 1 ] || { echo "usage: scripts/signoff_all.sh CONFIG..." >&2; exit 2; }
mkdir -p build/logs

# start every configuration, the first (with the longest runs) first
declare -a names pids
for config in "$@"; do
  name=$(basename "$config" .toml)
  echo "signoff_all: starting signoff run $config (log build/logs/signoff_$name.log)"
  signoff run "$config" > "build/logs/signoff_$name.log" 2>&1 &
  names+=("$name")
  pids+=("$!")
done

# wait for each and print its log in order
status=0
for index in "${!names[@]}"; do
  name=${names[$index]}
  wait "${pids[$index]}"
  code=$?
  echo "signoff_all: $name finished with exit code $code"
  cat "build/logs/signoff_$name.log"
  [ "$code" = 0 ] || status=1
done
exit $status
