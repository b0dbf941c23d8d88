#!/bin/bash
# Print every failing result line, then "N passed, N failed"; exit 1 if any failed.
#   summary.sh [RESULTS_DIR]   (default build/results)
dir=${1:-build/results}
shopt -s nullglob
files=("$dir"/*.txt)
pass=0 fail=0
for f in "${files[@]}"; do
  line=$(head -1 "$f")
  case $line in
    PASS*) pass=$((pass + 1)) ;;
    *) fail=$((fail + 1)); echo "${line:-FAIL empty result $(basename "$f")}" ;;
  esac
done
echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ] && [ "$pass" -gt 0 ]
