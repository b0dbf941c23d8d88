#!/bin/bash
# block_check.sh KIND GDS TOP WORKDIR RESULTS   KIND = drc-magic | drc-klayout | lvs
# Writes RESULTS/block-<KIND>__<TOP>.txt. Run from the repo root.
set -u
kind=$1 gds=$(realpath "$2") top=$3 work=$(realpath -m "$4") res=$(realpath -m "$5")
here=$(cd "$(dirname "$0")" && pwd)
root=$(pwd)
RC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
M="magic -dnull -noconsole -rcfile $RC"
T="$here/timed.sh $root/build/views/times"
mkdir -p "$work" "$res"
out=$res/block-${kind}__${top}.txt
case $kind in
drc-magic)
  w=$work/drc_magic; rm -rf "$w"; mkdir -p "$w"
  GDS=$gds TOP=$top WORK=$w $T block_drc_magic $M "$here/block_drc.tcl" > "$w/drc.log" 2>&1 </dev/null
  n=$(sed -n 's/^DRC_LISTALL_SUM //p' "$w/drc.log")
  if [ -z "$n" ]; then echo "FAIL block-drc-magic $top: no DRC_LISTALL_SUM (see $w/drc.log)" > "$out"
  elif [ "$n" -eq 0 ]; then echo "PASS block-drc-magic $top" > "$out"
  else echo "FAIL block-drc-magic $top: $n boxes: $(grep DRC_RULE "$w/drc.log" | head -3 | tr '\n' ' ')" > "$out"; fi ;;
drc-klayout)
  w=$work/drc_klayout; rm -rf "$w"; mkdir -p "$w"
  DECK=$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
  $T block_drc_klayout klayout -b -r "$DECK" -rd input="$gds" -rd report="$w/drc.lyrdb" -rd top_cell="$top" \
    -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=2 > "$w/drc.log" 2>&1
  if [ ! -s "$w/drc.lyrdb" ]; then echo "FAIL block-drc-klayout $top: no report (see $w/drc.log)" > "$out"
  else
    python3 - "$w/drc.lyrdb" > "$w/count.txt" <<'PY'
import sys, xml.etree.ElementTree as ET
from collections import Counter
r = ET.parse(sys.argv[1]).getroot()
c = Counter(i.findtext("category", "").strip("'\"") for i in r.iter("item"))
for k, n in sorted(c.items()): print(f"RULE {n} {k}")
print(f"TOTAL {sum(c.values())}")
PY
    n=$(sed -n 's/^TOTAL //p' "$w/count.txt")
    if [ "$n" = 0 ]; then echo "PASS block-drc-klayout $top" > "$out"
    else echo "FAIL block-drc-klayout $top: $n items: $(grep RULE "$w/count.txt" | head -3 | tr '\n' ' ')" > "$out"; fi
  fi ;;
lvs)
  w=$work/lvs; rm -rf "$w"; mkdir -p "$w"
  odb=$(dirname "$gds")/6_final.odb
  cat > "$w/pwr.tcl" <<TCL
read_db $odb
write_verilog -include_pwr_gnd $w/${top}_pwr.v
TCL
  $T block_pwr_verilog openroad -no_init -no_splash -exit "$w/pwr.tcl" > "$w/pwr.log" 2>&1 </dev/null
  GDS=$gds TOP=$top WORK=$w $T block_extract $M "$here/block_ext.tcl" > "$w/ext.log" 2>&1 </dev/null
  if [ ! -s "$w/$top.spice" ] || [ ! -s "$w/${top}_pwr.v" ]; then
    echo "FAIL block-lvs $top: no extracted netlist or power Verilog (see $w)" > "$out"
  else
    SCH="$(ls $root/cells/*.sch.spice | tr '\n' ' ')"
    LAYOUT=$w/$top.spice TOP=$top PWRV=$w/${top}_pwr.v SCH="$SCH" \
    KIT=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
    SETUP=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl OUT=$w/lvs.out \
      $T block_netgen netgen -batch source "$here/block_lvs.tcl" > "$w/netgen.log" 2>&1 </dev/null
    if grep -q "Circuits match uniquely" "$w/lvs.out" 2>/dev/null && ! grep -q "Netlists do not match" "$w/lvs.out"; then
      echo "PASS block-lvs $top" > "$out"
    else
      echo "FAIL block-lvs $top: $(grep -m1 -E 'do not match|failed|mismatch' "$w/lvs.out" "$w/netgen.log" 2>/dev/null | head -1) (see $w/lvs.out)" > "$out"
    fi
  fi ;;
*) echo "block_check.sh: unknown kind $kind"; exit 2 ;;
esac
cat "$out"
