#!/usr/bin/env bash
# Record a signoff sim run in doc/runs
set -uo pipefail

usage() {
  echo "usage: scripts/record.sh RECORD [--timed] [--append] -- CONFIG BENCH... [signoff sim options]" >&2
  exit 2
}

[ $# -ge 3 ] || usage
record=$1
shift
timed=0
append=0
while [ $# -gt 0 ] && [ "$1" != "--" ]; do
  case $1 in
    --timed) timed=1 ;;
    --append) append=1 ;;
    *) usage ;;
  esac
  shift
done
[ "${1:-}" = "--" ] || usage
shift

# run into a folder of this record's own
name=$(basename "$record" .txt)
out="build/signoff/record_$name"
log=$(mktemp)
echo "record: signoff sim $* (into $out)"
if [ "$timed" = 1 ]; then
  /usr/bin/time -f "cpu_s = %U user + %S system, wall_s = %e" -o "$log.time" \
    signoff sim "$@" --out "$out" 2>&1 | tee "$log"
  status=${PIPESTATUS[0]}
else
  signoff sim "$@" --out "$out" 2>&1 | tee "$log"
  status=${PIPESTATUS[0]}
fi

# write the header, the output and the verdict
{
  if [ "$append" = 0 ]; then
    echo "Written by scripts/record.sh, do not edit. Runs outside CI; the last line of each run names the blocks that ran as schematics, and the drawn blocks ran extracted."
    echo
  fi
  echo "signoff sim $*"
  echo "commit $(git rev-parse --short HEAD)$(git diff --quiet HEAD -- design benches rtl || echo ' with uncommitted changes'), $(date -u +%Y-%m-%d)"
  echo
  cat "$log"
  if [ "$timed" = 1 ]; then
    cat "$log.time"
  fi
  echo "exit status $status"
  echo
} > "$log.record"
if [ "$append" = 1 ]; then
  cat "$log.record" >> "$record"
else
  mv "$log.record" "$record"
fi
rm -f "$log" "$log.time" "$log.record"
echo "record: wrote $record, exit status $status"
exit "$status"
