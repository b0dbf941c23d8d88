#!/bin/bash
# progress.sh [-q] LOG TAG SED cmd...   run cmd with its stdout and stderr to LOG (the log stays complete),
# and tell the terminal (stderr) how it goes:
#   "TAG: <text> (at N s)"         what the sed -E script SED prints (run with -n on each new LOG line, e.g.
#                                  's|^Running .*, stage (.+)|stage \1|p'; '' for nothing), as it comes
#   "progress TAG: N min, <line>"  after every minute with nothing else printed: the last line of LOG
#   "TAG: done in N s" / "TAG: FAILED (exit N) after N s, log LOG"   at the end (-q: the done line only after a
#                                  minute or more)
# Keeps cmd's exit status. An interrupt (make's Ctrl-C) stops cmd too.
quiet=0
[ "${1:-}" = -q ] && { quiet=1; shift; }
log=$1 tag=$2 re=$3; shift 3
: > "$log"
set -m   # cmd in its own process group (a background job of a script would ignore Ctrl-C): stopped as a whole
"$@" >> "$log" 2>&1 &
pid=$!
set +m
trap 'kill -TERM -- -$pid 2>/dev/null; exit 130' INT TERM
t0=$SECONDS said=$SECONDS seen=0 tick=0
scan() {  # the new whole lines of the log through the sed script
  local n hits
  [ -n "$re" ] || return 0
  n=$(wc -l < "$log")
  [ "$n" -gt "$seen" ] || return 0
  hits=$(sed -n "$((seen + 1)),${n}p" "$log" | sed -nE -- "$re" | cut -c1-120)
  [ -n "$hits" ] && { sed "s|\$| (at $((SECONDS - t0)) s)|; s|^|$tag: |" <<< "$hits" >&2; said=$SECONDS; }
  seen=$n
}
while kill -0 $pid 2>/dev/null; do
  sleep 0.2   # a short command costs at most this much more; the log is read once a second
  tick=$((tick + 1)); [ $((tick % 5)) -eq 0 ] || continue
  scan
  if [ $((SECONDS - said)) -ge 60 ]; then
    last=$(tail -n 20 "$log" | grep -v '^[[:space:]]*$' | tail -n 1 | cut -c1-120)
    echo "progress $tag: $(((SECONDS - t0) / 60)) min${last:+, $last}" >&2
    said=$SECONDS
  fi
done
wait $pid; rc=$?
scan
dt=$((SECONDS - t0))
if [ $rc -ne 0 ]; then
  echo "$tag: FAILED (exit $rc) after $dt s, log $log" >&2
elif [ $quiet -eq 0 ] || [ $dt -ge 60 ]; then
  echo "$tag: done in $dt s" >&2
fi
exit $rc
