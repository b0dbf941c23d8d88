#!/bin/bash
# heartbeat.sh RESULTS_DIR LABEL PID: while process PID (make) runs, one line a minute: results
# written since the start against the last complete run's count, elapsed minutes, an estimate of
# the time left (from that count), and the running ngspice / magic / netgen / klayout / openroad jobs.
# The count of a complete run is kept in RESULTS_DIR/../logs/<LABEL>.count (write it with `done`).
#   heartbeat.sh DIR LABEL $$PPID &    ...    heartbeat.sh DIR LABEL done
# DIR "-": no result count, only the time and the running tools.
dir=$1 label=$2 pid=$3
count_file=$dir/../logs/$label.count
[ "$dir" = - ] && count_file=/dev/null
if [ "$pid" = done ]; then
  find "$dir" -maxdepth 1 -name '*.txt' | wc -l > "$count_file"
  exit 0
fi
start=$(date +%s)
mark=$(mktemp)
trap 'rm -f "$mark"' EXIT
expect=$(cat "$count_file" 2>/dev/null || echo 0)
tick=0
while kill -0 "$pid" 2>/dev/null; do
  sleep 5; tick=$((tick + 5))
  [ $((tick % 60)) -eq 0 ] || continue
  n=$(find "$dir" -maxdepth 1 -name '*.txt' -newer "$mark" 2>/dev/null | wc -l)
  el=$(( ($(date +%s) - start) / 60 ))
  # the tools (and Python scripts) among make's descendants
  jobs=$(ps -eo pid=,ppid=,comm= | awk -v top="$pid" '
           {par[$1] = $2; name[$1] = $3}
           END {for (p in par) {q = p; while (q in par && q != top && q > 1) q = par[q]
                                if (q == top && name[p] ~ /^(ngspice|magic[a-z]*|netgen[a-z]*|klayout|openroad|sta|ixslice|yosys|python[0-9.]*)$/) n[name[p]]++}
                for (k in n) printf "%s%d %s", (c++ ? ", " : ""), n[k], k}')
  eta=""
  if [ "$expect" -gt 0 ] && [ "$n" -gt 0 ] && [ "$n" -lt "$expect" ]; then
    eta=", about $(( el * (expect - n) / n )) min left"
  fi
  of=""; [ "$expect" -gt 0 ] && of=" of $expect (the last complete run)"
  if [ "$dir" = - ]; then
    echo "progress $label: $el min; running: ${jobs:-nothing}"
  else
    echo "progress $label: $n results$of after $el min$eta; running: ${jobs:-nothing}"
  fi
done
