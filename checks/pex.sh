#!/bin/bash
# PEX of one cell into WORKDIR/CELL.rc.spice, then check that the subckt line has the
# schematic's ports and that the netlist has devices (if the schematic has any).
#   [FLATTEN=1] pex.sh CELL MAG SCHEMATIC WORKDIR      -> prints PEX_PASS or "PEX_FAIL reason"
# FLATTEN=1: a block, extracted flat as CELL_flat (checks/pex.tcl)
set -u
cell=$1 mag=$2 sch=$(realpath -m "$3") work=$(realpath -m "$4")
here=$(cd "$(dirname "$0")" && pwd)
RC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
rm -rf "$work"; mkdir -p "$work"; python3 "$here/localize.py" "$mag" "$work"
# Magic's output to pex.log; a line a minute (views/progress.sh) to fd 3 when the caller opened it (run.sh: the
# terminal), else to stderr
{ : >&3; } 2>/dev/null || exec 3>&2
CELL=$cell MAGDIR=$work "$here/../views/progress.sh" -q "$work/pex.log" "pex $cell" '' \
  magic -dnull -noconsole -rcfile "$RC" "$here/pex.tcl" </dev/null 2>&3
out=$work/$cell.rc.spice
[ -s "$out" ] || { echo "PEX_FAIL no $out (see $work/pex.log)"; exit 1; }
python3 - "$out" "$sch" "$cell" "${FLATTEN:+_flat}" <<'PY'
import re, sys
out, sch, cell, flat = sys.argv[1:5]
def sub(path):
    ports, ndev, rc, inside = None, 0, 0, False
    lines = []
    for l in open(path):  # join "+" continuation lines
        if l.startswith("+") and lines: lines[-1] += " " + l[1:]
        else: lines.append(l)
    for l in lines:
        w = l.split()
        if not w: continue
        if w[0].lower() == ".subckt" and w[1] in (cell, cell + flat): ports, inside = w[2:], True
        elif w[0].lower() == ".ends": inside = False
        elif inside and w[0][0] in "Xx": ndev += 1
        elif inside and w[0][0] in "RrCc": rc += 1
    return ports, ndev, rc
lp, ln, lrc = sub(out)
if lp is None: sys.exit(print("PEX_FAIL no subckt %s" % cell) or 1)
try: sp, sn, _ = sub(sch)
except OSError: sp, sn = None, 0
miss = [p for p in (sp or []) if p not in lp] if sp is not None else []
if not lp: err = "subckt has no ports"
elif sn and miss: err = "ports missing: " + " ".join(miss)
elif sn and ln == 0: err = "no devices"
else: err = None
print("PEX_FAIL " + err if err else "PEX_PASS ports=%d devices=%d rc=%d" % (len(lp), ln, lrc))
sys.exit(1 if err else 0)
PY
