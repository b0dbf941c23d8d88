#!/bin/bash
# LVS of one cell: copy the .mag to a private work dir, extract with Magic, compare with netgen.
#   lvs.sh CELL MAG SCHEMATIC WORKDIR
#   lvs.sh --verdict NETGEN_REPORT     judge an existing netgen report (also views/block_check.sh)
# Prints LVS_PASS or "LVS_FAIL reason".  Exit 0: "Final result: Circuits match uniquely.", no
# "Netlists do not match" (of any subcell) and no property error (netgen itself exits 0 even on a
# mismatch); 1: netgen compared and found a difference; 2: the run broke.
# Property errors: netgen 1.5.321 prints "Final result: Circuits match uniquely." and only then
# "Property errors were found." when a W or L differs by more than the setup's tolerance
# (checks/netgen_setup.tcl: |a - b| > 0.01 % of their mean; the kit's own setup, used for the routed
# block, allows 1 %; a parallel duplicate device shows up the same way, as a summed W). In a hierarchical compare (the routed block) a leaf's
# property error shows only as "Netlists match uniquely with property errors." in that subcell's
# section and "The following cells had property errors:" after the final result. Any of them fails.
set -u
here=$(cd "$(dirname "$0")" && pwd)

verdict() {  # verdict REPORT -> LVS_PASS | LVS_FAIL reason; return 0 | 1 | 2
  local out=$1 why
  [ -s "$out" ] || { echo "LVS_FAIL netgen gave no report"; return 2; }
  if grep -qE "Property errors were found|match uniquely with property errors|cells had property errors" "$out"; then
    why=$(grep -m1 -E "circuit1: .* circuit2: .*delta=" "$out" | sed 's/^ *//; s/  */ /g')
    echo "LVS_FAIL Property errors were found${why:+: $why} (see $out)"; return 1
  fi
  # a subcell that does not match fails even if netgen then matches the top flattened (blocks)
  grep -q "^Final result: Circuits match uniquely\." "$out" && ! grep -q "Netlists do not match" "$out" \
    && { echo "LVS_PASS"; return 0; }
  why=$(grep -hE "Netlists do not match|failed pin matching" "$out" | head -1)
  [ -n "$why" ] && { echo "LVS_FAIL $why (see $out)"; return 1; }
  echo "LVS_FAIL netgen gave no result (see $out)"; return 2
}
if [ "${1:-}" = --verdict ]; then verdict "$2"; exit $?; fi

cell=$1 mag=$2 sch=$(realpath -m "$3") work=$(realpath -m "$4")
RC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
SETUP=$here/netgen_setup.tcl   # the kit setup, W/L to 0.01 %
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
[ -s "$out" ] || { echo "LVS_FAIL netgen gave no result (see $work/netgen.log)"; exit 2; }
verdict "$out"
