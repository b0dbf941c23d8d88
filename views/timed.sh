#!/bin/bash
# timed.sh DIR NAME cmd...   run cmd; write "NAME <wall s> <cpu s>" to DIR/NAME.txt; keep cmd's exit status
dir=$1 name=$2; shift 2
mkdir -p "$dir"
/usr/bin/time -f "%e %U %S" -o "$dir/.$name.time" "$@"; rc=$?
read -r e u s < <(tail -1 "$dir/.$name.time" 2>/dev/null) || { e=0; u=0; s=0; }
printf '%s %.1f %.1f\n' "$name" "$e" "$(echo "$u + $s" | bc)" > "$dir/$name.txt"
rm -f "$dir/.$name.time"
exit $rc
