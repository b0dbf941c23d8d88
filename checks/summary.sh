#!/bin/bash
# Print every failing result line, then the unmet list, then "N passed, N failed" last;
# exit 1 if any failed.
#   summary.sh [RESULTS_DIR [UNMET_LIST]]   (default build/results, reports/unmet.md)
dir=${1:-build/results}
unmet=${2:-reports/unmet.md}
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
echo
python3 "$(dirname "$0")/unmet.py" print "$unmet"
echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ] && [ "$pass" -gt 0 ]
