#!/bin/bash
# LVS of one cell: copy the .mag to a private work dir, extract with Magic, compare with netgen.
#   lvs.sh CELL MAG SCHEMATIC WORKDIR
# Prints LVS_PASS or "LVS_FAIL reason".  Exit 0: "Circuits match uniquely" (netgen itself
# exits 0 even on a mismatch); 1: netgen compared and found a difference; 2: the run broke.
set -u
cell=$1 mag=$2 sch=$(realpath -m "$3") work=$(realpath -m "$4")
here=$(cd "$(dirname "$0")" && pwd)
RC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
SETUP=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
rm -rf "$work"; mkdir -p "$work"
[ -f "$sch" ] || { echo "LVS_FAIL no schematic $sch"; exit 2; }
python3 "$here/localize.py" "$mag" "$work" || { echo "LVS_FAIL no layout $mag"; exit 2; }
CELL=$cell MAGDIR=$work OUT=$work/$cell.spice \
  magic -dnull -noconsole -rcfile "$RC" "$here/ext_lvs.tcl" </dev/null > "$work/ext.log" 2>&1
[ -s "$work/$cell.spice" ] || { echo "LVS_FAIL extraction failed (see $work/ext.log)"; exit 2; }
( cd "$work" && netgen -batch lvs "$cell.spice $cell" "$sch $cell" "$SETUP" "$work/lvs.out" ) \
  </dev/null > "$work/netgen.log" 2>&1
out=$work/lvs.out
if grep -q "has no elements" "$out" 2>/dev/null; then   # device-less cell: netgen does not compare
  python3 "$here/lvs_nodev.py" "$work/$cell.spice" "$sch" "$cell"; exit $?
fi
grep -q "Circuits match uniquely" "$out" 2>/dev/null && { echo "LVS_PASS"; exit 0; }
why=$(grep -hE "Netlists do not match|failed pin matching|Property errors" "$out" 2>/dev/null | head -1)
[ -n "$why" ] && { echo "LVS_FAIL $why (see $out)"; exit 1; }
echo "LVS_FAIL netgen gave no result (see $work/netgen.log)"; exit 2
