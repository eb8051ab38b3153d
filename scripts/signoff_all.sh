#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# signoff_all.sh : sign-off configurations run side by side
# ----------------------------------------------------------------------------
# Usage: scripts/signoff_all.sh [-m MAIN_CONFIG] [-d TWO_CORE_CONFIG ...]
# [CELL_CONFIG ...], from the project's root.

set -u

main=""
doubles=""
while getopts m:d: option; do
  case $option in
    m) main=$OPTARG ;;
    d) doubles="$doubles $OPTARG" ;;
    *) echo "usage: $0 [-m MAIN_CONFIG] [-d TWO_CORE_CONFIG ...] [CELL_CONFIG ...]" >&2; exit 2 ;;
  esac
done
shift $((OPTIND - 1))
if [ -z "$main" ] && [ -z "$doubles" ] && [ $# -eq 0 ]; then
  echo "$0: no configuration" >&2
  exit 2
fi
if [ -n "$(for config in $main $doubles "$@"; do basename "$config" .toml; done | sort | uniq -d)" ]; then
  echo "$0: two configurations of the same name" >&2
  exit 2
fi

# A core for each cell configuration (two for the macro's) and every core
# for the main one. The other runs end long before the main one and run at
# a lower priority, so the main run's long transients are not held back.
main_cores=$(nproc)

# ----------------------------------------------------------------------------
# Start every run
# ----------------------------------------------------------------------------

rm -rf build/check && mkdir -p build/check
declare -A logs

start() {
  local log
  log=build/check/$(basename "$1" .toml).log
  echo "$3 signoff run -j $2 $1 > $log"
  $3 signoff run -j "$2" "$1" > "$log" 2>&1 &
  logs[$!]=$log
}

for config in $doubles; do
  start "$config" 2 "nice -n 10"
done
for config in "$@"; do
  start "$config" 1 "nice -n 10"
done
if [ -n "$main" ]; then
  start "$main" "$main_cores" ""
fi

# ----------------------------------------------------------------------------
# Logs as each run ends
# ----------------------------------------------------------------------------

status=0
while [ ${#logs[@]} -gt 0 ]; do
  wait -n -p pid
  code=$?
  log=${logs[$pid]}
  unset "logs[$pid]"
  echo "---- $log (exit $code) ----"
  cat "$log"
  if [ "$code" -ne 0 ] || grep -q '^SIGNOFF FAIL' "$log"; then
    status=1
  fi
done

# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

echo "---- verdicts ----"
for log in build/check/*.log; do
  verdict=$(grep '^SIGNOFF ' "$log" | tail -n 1)
  if [ -z "$verdict" ]; then
    verdict="no verdict"
    status=1
  fi
  echo "$(basename "$log" .log): $verdict"
done
exit $status
