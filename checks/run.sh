#!/bin/bash
# One check, one result line.  Called by check.mk; usable by hand.
#   run.sh drc-magic   SUBJECT MAGDIR CELL            Magic drc(full) of CELL, PASS if 0
#   run.sh drc-klayout SUBJECT GDS                    kit deck (feol+beol+offgrid), PASS if 0
#   run.sh lvs         SUBJECT MAG SCH                netgen (checks/lvs.sh): a unique match with no property error
#   run.sh pex         SUBJECT MAG SCH                R+C netlist with the cell's ports
#   run.sh hvtp-gate   SUBJECT GDS [--kit]            checks/hvtp_gate.py: no HVTP over or within hvtp.4 of our
#                                                     pfet gates (--kit: the kit's hvt gates allowed), PASS if 0
#   run.sh gds         CELL MAGDIR OUT                (helper, no result line)
#   run.sh caught-drc-magic   SUBJECT DMGMAG BASELOG LEAFDIR [TAP]  the damaged copy (between TAP cells)
#                                      must show more of its expected rule (DMGMAG.expect) than BASELOG
#   run.sh caught-drc-klayout SUBJECT DMG BASELOG                     same, kit deck on the damaged leaf
#                                      (DMG a .mag, or a .gds already written; DMG.expect names the rules)
#   run.sh caught-lvs  SUBJECT DMGMAG SCH BASERESULT  damaged copy must FAIL LVS (netgen mismatch)
#   run.sh verdict KIND ARGS   a check's decision alone, on existing files; prints "PASS" or "FAIL reason",
#                              exit 0/1 (tests/gates/phys_gates.py feeds it synthetic logs):
#     verdict drc-magic LOG                     DRC_TOTAL 0, and the DRC_RULE counts add up to it
#     verdict drc-klayout LOG                   KLAYOUT_TOTAL 0, and the KLAYOUT_RULE counts add up to it
#     verdict hvtp-gate LOG                     HVTP_GATE_TOTAL 0, and the HVTP_GATE_RULE counts add up to it
#     verdict caught-drc PREFIX REGEX LOG BASELOG   more boxes of the rules matching REGEX than the baseline
#     verdict caught-lvs RC                     lvs.sh exit status 1 (netgen compared and found a difference)
# CHK_NAME=<name> in the environment names the result (default: the check).
# Result: $CHK_BUILD/results/<check>__<subject>.txt ("PASS <check> <subject>" or
# "FAIL <check> <subject>: reason"), log in $CHK_BUILD/logs/, work files in $CHK_BUILD/work/<subject>/<check>/.
set -u
here=$(cd "$(dirname "$0")" && pwd)
B=${CHK_BUILD:-build}
RC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
magic_run() { magic -dnull -noconsole -rcfile "$RC" "$@" </dev/null; }
abs() { realpath -m "$1"; }

count_rule() {  # count_rule LOG PREFIX REGEX -> sum of counts of the rules matching REGEX
  awk -v p="$2" -v re="$3" '$1==p { n=$2; $1=""; $2=""; sub(/^ +/, ""); if ($0 ~ re) s+=n } END { print s+0 }' "$1"
}
# ---- verdicts: the decision of each check on its log (stdout "PASS" or "FAIL reason", status 0/1) ----
v_total() {  # v_total LOG TOTALKEY RULEKEY TOOL NRULES: TOTAL present, non-negative, = the sum of RULE counts, 0
  local n s
  n=$(awk -v k="$2" '$1==k {print $2}' "$1" 2>/dev/null | tail -1)
  [[ "$n" =~ ^[0-9]+$ ]] || { echo "FAIL $4 run broke (see $1)"; return 1; }
  s=$(count_rule "$1" "$3" "")
  [ "$n" -eq "$s" ] || { echo "FAIL $4 log inconsistent: $2 $n, $3 counts add up to $s (see $1)"; return 1; }
  [ "$n" -eq 0 ] && { echo PASS; return 0; }
  echo "FAIL $n errors: $(grep "^$3" "$1" | cut -d' ' -f2- | head -"$5" | paste -sd';')"; return 1
}
v_drc_magic() { v_total "$1" DRC_TOTAL DRC_RULE magic 3; }
v_drc_klayout() { v_total "$1" KLAYOUT_TOTAL KLAYOUT_RULE klayout 5; }
v_hvtp_gate() { v_total "$1" HVTP_GATE_TOTAL HVTP_GATE_RULE hvtp-gate 3; }
v_caught_drc() {  # v_caught_drc PREFIX REGEX LOG BASELOG: the damaged copy has more boxes of REGEX than the baseline
  local got base
  [ -n "$2" ] || { echo "FAIL no expected rule for the damage"; return 1; }
  [ -s "$4" ] || { echo "FAIL no baseline log $4"; return 1; }
  got=$(count_rule "$3" "$1" "$2"); base=$(count_rule "$4" "$1" "$2")
  [ "$got" -gt "$base" ] && { echo PASS; return 0; }
  echo "FAIL damage NOT caught: $2 count $got (baseline $base)"; return 1
}
v_caught_lvs() {  # v_caught_lvs RC: lvs.sh's status on the damaged copy
  case $1 in
  1) echo PASS; return 0 ;;
  0) echo "FAIL damage NOT caught: LVS passed"; return 1 ;;
  *) echo "FAIL LVS run broke"; return 1 ;;
  esac
}

check=$1; shift
if [ "$check" = verdict ]; then
  kind=${1:-}; shift
  case $kind in
  drc-magic) v_drc_magic "$1" ;; drc-klayout) v_drc_klayout "$1" ;; hvtp-gate) v_hvtp_gate "$1" ;;
  caught-drc) v_caught_drc "$@" ;; caught-lvs) v_caught_lvs "$1" ;;
  *) echo "run.sh: unknown verdict $kind" >&2; exit 2 ;;
  esac
  exit $?
fi
if [ "$check" = gds ]; then
  cell=$1 magdir=$(abs "$2") out=$(abs "$3")
  mkdir -p "$(dirname "$out")"; w=$(abs "$B/work/$cell/gds.$$"); mkdir -p "$w"
  (cd "$w" && CELL=$cell MAGDIR=$magdir OUT=${out%.gds}.tmp.gds magic_run "$here/gds.tcl") > "$w/gds.log" 2>&1
  grep -q GDS_OK "$w/gds.log" && mv "${out%.gds}.tmp.gds" "$out" && rm -rf "$w" && exit 0
  echo "gds of $cell failed, see $w/gds.log" >&2; exit 1
fi

subj=$1; shift
name=${CHK_NAME:-$check}   # result name (the damage checks run caught-* under their own name)
res=$(abs "$B/results"); logs=$(abs "$B/logs"); work=$(abs "$B/work/$subj/$name")
mkdir -p "$res" "$logs"; rm -rf "$work"; mkdir -p "$work"
log=$logs/${name}__$subj.log
t0=$(date +%s.%N)
result() {  # result PASS|FAIL [reason]
  local dt; dt=$(awk -v a="$t0" -v b="$(date +%s.%N)" 'BEGIN { printf "%.1f", b - a }')
  local line="$1 $name $subj${2:+: $2}"
  [ "$1" = PASS ] && line="PASS $name $subj"
  echo "$line" | tee "$res/${name}__$subj.txt"
  echo "$line (${dt}s)" >> "$log"
  [ "$1" = PASS ]; exit
}
magic_drc() {  # magic_drc MAGDIR CELL -> log; echo total
  local dir; dir=$(abs "$1")
  (cd "$work" && CELL=$2 MAGDIR=$dir magic_run "$here/magic_drc.tcl") > "$log" 2>&1
  awk '$1=="DRC_TOTAL" {print $2}' "$log" | tail -1
}

damaged() {  # a damage.py failure leaves a marker instead of a .mag
  grep -q '^DAMAGE_FAILED' "$1" && result FAIL "damage could not be applied: $(sed -n 2p "$1")"
}

case $check in
fail) result FAIL "$*" ;;
drc-magic)
  magic_drc "$1" "$2" > /dev/null
  v=$(v_drc_magic "$log") && result PASS
  result FAIL "${v#FAIL }" ;;
drc-klayout)
  "$here/klayout_drc.sh" "$(abs "$1")" "$work/$subj.lyrdb" > "$log" 2>&1
  v=$(v_drc_klayout "$log") && result PASS
  result FAIL "${v#FAIL }" ;;
hvtp-gate)
  "${PYTHON_EXE:-python3}" "$here/hvtp_gate.py" "${@:2}" "$(abs "$1")" > "$log" 2>&1
  v=$(v_hvtp_gate "$log") && result PASS
  result FAIL "${v#FAIL }" ;;
lvs)
  out=$("$here/lvs.sh" "$subj" "$1" "$2" "$work" 2>&1); echo "$out" > "$log"
  [ "${out%% *}" = LVS_PASS ] && result PASS
  result FAIL "${out#LVS_FAIL }" ;;
pex)
  out=$("$here/pex.sh" "$subj" "$1" "$2" "$work" 3>&2 2>&1); echo "$out" > "$log"   # fd 3: its progress lines
  [ "${out%% *}" = PEX_PASS ] && result PASS
  result FAIL "${out#PEX_FAIL }" ;;
caught-drc-magic)  # DMGMAG BASELOG LEAFDIR [SANDWICH]: DRC the damaged leaf (between taps if SANDWICH)
  damaged "$1"
  dmag=$(abs "$1"); cell=$(basename "$1" .mag); re=$(awk '$1=="magic" {print $2}' "$1.expect")
  top=$cell; dir=$(dirname "$dmag")
  if [ -n "${4:-}" ]; then
    top=w_$4_$cell; dir=$work
    "$here/mkwrap.py" -o "$work/$top.mag" -I "$(dirname "$dmag")" -I "$3" "$4 $cell $4" || result FAIL "mkwrap failed"
  fi
  n=$(magic_drc "$dir" "$top")
  [[ "$n" =~ ^[0-9]+$ ]] || result FAIL "magic run broke (see $log)"
  v=$(v_caught_drc DRC_RULE "$re" "$log" "$2") && result PASS
  result FAIL "${v#FAIL }, total $n" ;;
caught-drc-klayout)  # DMG BASELOG: DMG a damaged .mag (written to GDS here) or a damaged .gds
  damaged "$1"
  re=$(awk '$1=="klayout" {print $2}' "$1.expect")
  gds=$(abs "$1")
  if [ "${1%.gds}" = "$1" ]; then
    cell=$(basename "$1" .mag); gds=$work/$cell.gds
    "$0" gds "$cell" "$(dirname "$1")" "$gds" || result FAIL "gds failed"
  fi
  "$here/klayout_drc.sh" "$gds" "$work/$subj.lyrdb" > "$log" 2>&1
  grep -q KLAYOUT_TOTAL "$log" || result FAIL "klayout run broke (see $log)"
  v=$(v_caught_drc KLAYOUT_RULE "$re" "$log" "$2") && result PASS
  result FAIL "${v#FAIL }" ;;
caught-lvs)  # DMGMAG SCH BASERESULT: caught only if the intact leaf passes and netgen finds a difference
  damaged "$1"
  grep -q '^PASS' "$3" 2>/dev/null || result FAIL "baseline LVS of the intact leaf does not pass: cannot judge"
  cell=$(basename "$1" .mag)
  out=$(LVS_SHORTS=${LVS_SHORTS:-} "$here/lvs.sh" "$cell" "$1" "$2" "$work" 2>&1); rc=$?; echo "$out" > "$log"
  v=$(v_caught_lvs $rc) && result PASS
  [ $rc -eq 0 ] && result FAIL "${v#FAIL }"
  result FAIL "LVS run broke: ${out#LVS_FAIL }" ;;
*) echo "run.sh: unknown check $check" >&2; exit 2 ;;
esac
