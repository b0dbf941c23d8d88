#!/bin/bash
# KLayout DRC with the kit deck, all rule groups on (they all default to OFF).
#   klayout_drc.sh IN.gds REPORT.lyrdb [TOPCELL]
# Prints the per-rule counts and KLAYOUT_TOTAL n; exit status 1 if any error, 2 if the run broke.
set -u
in=$1 report=$2 top=${3:-}
DECK=$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
here=$(cd "$(dirname "$0")" && pwd)
rm -f "$report"
args=(-b -r "$DECK" -rd input="$in" -rd report="$report" -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=${KLAYOUT_THREADS:-1})
[ -n "$top" ] && args+=(-rd top_cell="$top")
klayout "${args[@]}" > "$report.log" 2>&1
if [ ! -s "$report" ]; then echo "KLAYOUT_ERROR no report (see $report.log)"; exit 2; fi
python3 "$here/lyrdb_count.py" "$report"
