#!/bin/bash
# sta_check.sh LIB LOG SUBJECT RESULT: OpenSTA reads LIB (alone) with views/sta.tcl; PASS when
# there is no warning or error and the reports show paths through cmmf_carry and the drivers.
# sta_check.sh --verdict LOG SUBJECT RESULT [STA_EXIT]: the same decision on an existing log
# (tests/gates/phys_gates.py).
here=$(cd "$(dirname "$0")" && pwd)
judge() {  # judge LOG STA_EXIT -> the reasons to fail, empty when the log passes
  local log=$1 rc=$2 why="" w p
  [ "$rc" -ne 0 ] && why="sta exit $rc"
  w=$(grep -ciE "warning|error" "$log")
  [ "$w" -ne 0 ] && why="${why:+$why; }$w warning/error lines: $(grep -iE -m1 'warning|error' "$log")"
  grep -q STA_DONE "$log" || why="${why:+$why; }no STA_DONE"
  for p in u4/CO u4/A u2/X u3/X u6/X u4/CON u7/PC u8/X u9/ENO u10/OUT u11/S u11/CON u12/CON u13/S u14/CO u14/CON u15/S u16/PC u17/D u17/Q; do
    grep -q " $p " "$log" || grep -q " $p (" "$log" || why="${why:+$why; }no $p in the paths"
  done
  grep -q "setup time" "$log" || why="${why:+$why; }no setup check of u4/A"
  echo "$why"
}
if [ "$1" = --verdict ]; then
  log=$2 subj=$3 res=$4 rc=${5:-0}
else
  lib=$1 log=$2 subj=$3 res=$4
  mkdir -p "$(dirname "$log")"
  LIB=$lib sta -no_init -no_splash -exit "$here/sta.tcl" > "$log" 2>&1
  rc=$?
fi
mkdir -p "$(dirname "$res")"
[ -f "$log" ] || { echo "FAIL sta $subj: no log $log" > "$res"; cat "$res"; exit 1; }
why=$(judge "$log" "$rc")
if [ -z "$why" ]; then echo "PASS sta $subj" > "$res"; else echo "FAIL sta $subj: $why" > "$res"; fi
cat "$res"
[ -z "$why" ]
