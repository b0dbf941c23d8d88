#!/bin/bash
# keep.sh [--expect-lost] CHECK SUBJECT RESULT VERILOG GPL_LOG ODB...
# The ctrl_drv keep test of views/userblk.mk. Counts every ctrl_drv_* master that VERILOG
# instantiates, in VERILOG and in each ODB (openroad, count_cells.tcl), and writes one result line
# to RESULT:
#   PASS when every ODB holds at least the Verilog's count of each master;
#   --expect-lost (the damaged copy): PASS when the first ODB holds fewer (the flow deleted one).
# GPL_LOG: the ORFS global place log; its RSZ-0026 line ("Removed N buffers.") goes into the line.
set -u
here=$(cd "$(dirname "$0")" && pwd)
lost=0; [ "${1:-}" = --expect-lost ] && { lost=1; shift; }
chk=$1 subj=$2 res=$3 v=$4 gpl=$5; shift 5
mkdir -p "$(dirname "$res")"
masters=$(grep -oE '^\s*ctrl_drv_[0-9]+\b' "$v" | tr -d ' \t' | sort -u | tr '\n' ' ')
rsz=$(grep -ohE "RSZ-0026\] .*" "$gpl" 2>/dev/null | head -1 | sed "s/\] / /")
if [ -z "$masters" ]; then echo "FAIL $chk $subj: no ctrl_drv instance in $v" > "$res"; cat "$res"; exit 1; fi
why="" have="" short=0 first=1
for odb in "$@"; do
  if [ ! -s "$odb" ]; then why="${why:+$why; }no $odb"; first=0; continue; fi
  out=$(ODB=$odb MASTERS="$masters" openroad -no_init -no_splash -exit "$here/count_cells.tcl" 2>&1 </dev/null)
  for m in $masters; do
    want=$(grep -cE "^\s*$m\s+\w+\s*\(" "$v")
    got=$(awk -v m="$m" '$1=="COUNT" && $2==m {print $3}' <<< "$out")
    [[ "$got" =~ ^[0-9]+$ ]] || { why="${why:+$why; }$m not counted in $(basename "$odb")"; continue; }
    have="${have:+$have, }$m $got/$want in $(basename "$odb")"
    if [ "$got" -lt "$want" ]; then
      [ $first = 1 ] && short=1
      [ $lost = 0 ] && why="${why:+$why; }$m: $got of the Verilog's $want in $(basename "$odb")"
    fi
  done
  first=0
done
echo "counts: $have; global place: ${rsz:-no RSZ-0026 line}"
if [ $lost = 1 ]; then
  if [ -z "$why" ] && [ $short = 1 ]; then echo "PASS $chk $subj" > "$res"
  else echo "FAIL $chk $subj: damage not caught (${why:-$have})" > "$res"; fi
else
  if [ -z "$why" ]; then echo "PASS $chk $subj" > "$res"
  else echo "FAIL $chk $subj: $why (${rsz:-no RSZ-0026 line})" > "$res"; fi
fi
cat "$res"
