#!/bin/bash
# block_check.sh KIND GDS TOP WORKDIR RESULTS   KIND = drc-magic | drc-klayout | lvs
# Writes RESULTS/block-<KIND>__<TOP>.txt. Run from the repo root. Step times go to $BLOCK_TIMES
# (default build/views/times; views/userblk.mk gives its block its own directory).
#   block_check.sh verdict KIND FILE TOP   the same decision on an existing file, result line on stdout,
#                                          exit 0 PASS / 1 FAIL (tests/gates/phys_gates.py):
#     drc-magic: the Magic log (DRC_LISTALL_SUM, DRC_RULE lines), drc-klayout: the .lyrdb,
#     lvs: netgen's report (checks/lvs.sh --verdict: match and no property error)
set -u
here=$(cd "$(dirname "$0")" && pwd)
chk=$(cd "$here/../checks" && pwd)

v_drc_magic() {  # LOG TOP: PASS if DRC_LISTALL_SUM is 0 and the DRC_RULE counts add up to it
  local n s
  n=$(sed -n 's/^DRC_LISTALL_SUM //p' "$1" 2>/dev/null)
  s=$(awk '$1=="DRC_RULE" {s+=$2} END {print s+0}' "$1" 2>/dev/null)
  if ! [[ "$n" =~ ^[0-9]+$ ]]; then echo "FAIL block-drc-magic $2: no DRC_LISTALL_SUM (see $1)"; return 1
  elif [ "$n" -ne "$s" ]; then echo "FAIL block-drc-magic $2: DRC_LISTALL_SUM $n != DRC_RULE sum $s (see $1)"; return 1
  elif [ "$n" -eq 0 ]; then echo "PASS block-drc-magic $2"; return 0
  else echo "FAIL block-drc-magic $2: $n boxes: $(grep DRC_RULE "$1" | head -3 | tr '\n' ' ')"; return 1; fi
}
v_drc_klayout() {  # LYRDB TOP: PASS if checks/lyrdb_count.py counts 0 items
  local n c
  [ -s "$1" ] || { echo "FAIL block-drc-klayout $2: no report (see $(dirname "$1")/drc.log)"; return 1; }
  c=$(python3 "$chk/lyrdb_count.py" "$1" 2>&1 | sed 's/^KLAYOUT_//')
  n=$(sed -n 's/^TOTAL //p' <<< "$c")
  if ! [[ "$n" =~ ^[0-9]+$ ]]; then echo "FAIL block-drc-klayout $2: report not counted ($(tail -1 <<< "$c"))"; return 1
  elif [ "$n" -eq 0 ]; then echo "PASS block-drc-klayout $2"; return 0
  else echo "FAIL block-drc-klayout $2: $n items: $(grep RULE <<< "$c" | head -3 | tr '\n' ' ')"; return 1; fi
}
v_lvs() {  # LVSOUT TOP: PASS if netgen matched uniquely with no property error (checks/lvs.sh --verdict)
  local v
  v=$("$chk/lvs.sh" --verdict "$1") && { echo "PASS block-lvs $2"; return 0; }
  echo "FAIL block-lvs $2: ${v#LVS_FAIL }"; return 1
}
if [ "${1:-}" = verdict ]; then
  case ${2:-} in
  drc-magic) v_drc_magic "$3" "$4" ;; drc-klayout) v_drc_klayout "$3" "$4" ;; lvs) v_lvs "$3" "$4" ;;
  *) echo "block_check.sh: unknown verdict ${2:-}"; exit 2 ;;
  esac
  exit $?
fi

kind=$1 gds=$(realpath "$2") top=$3 work=$(realpath -m "$4") res=$(realpath -m "$5")
root=$(pwd)
RC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
M="magic -dnull -noconsole -rcfile $RC"
T="$here/timed.sh $(realpath -m "${BLOCK_TIMES:-$root/build/views/times}")"
mkdir -p "$work" "$res"
out=$res/block-${kind}__${top}.txt
case $kind in
drc-magic)
  w=$work/drc_magic; rm -rf "$w"; mkdir -p "$w"
  GDS=$gds TOP=$top WORK=$w $T block_drc_magic $M "$here/block_drc.tcl" > "$w/drc.log" 2>&1 </dev/null
  v_drc_magic "$w/drc.log" "$top" > "$out" ;;
drc-klayout)
  w=$work/drc_klayout; rm -rf "$w"; mkdir -p "$w"
  DECK=$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
  $T block_drc_klayout klayout -b -r "$DECK" -rd input="$gds" -rd report="$w/drc.lyrdb" -rd top_cell="$top" \
    -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=2 > "$w/drc.log" 2>&1
  v_drc_klayout "$w/drc.lyrdb" "$top" > "$out" ;;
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
    v_lvs "$w/lvs.out" "$top" > "$out"
  fi ;;
*) echo "block_check.sh: unknown kind $kind"; exit 2 ;;
esac
cat "$out"
