#!/usr/bin/env python3
"""GDS of a wrapper .mag as a flow builds a block: each of our cells from its own Magic GDS, each kit
cell from the kit's GDS, placed by the wrapper's `use` lines (as ORFS merges a routed block).

  $PYTHON_EXE checks/merge_gds.py WRAP.mag OUT.gds -I GDSDIR [-I GDSDIR ...]

Our cell <name> is read from the first GDSDIR/<name>.gds; sky130_fd_sc_hd__* cells from
$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds. Magic writing the whole
hierarchy itself would add its own interaction shapes at the cell boundaries (implant bridges
next to kit cells), which no flow's merged GDS has.
"""
import argparse, os, re, sys

import klayout.db as db

MAG_UNIT_UM = 0.005
KIT_PREFIX = "sky130_fd_sc_hd__"
ORIENT = {(1, 0, 0, 1): db.Trans.R0, (1, 0, 0, -1): db.Trans.M0,
          (-1, 0, 0, 1): db.Trans.M90, (-1, 0, 0, -1): db.Trans.R180}


def uses(path):
    """-> [(cell, (a, b, c, d, e, f))] from the .mag's use/transform lines."""
    out, cell = [], None
    for line in open(path):
        w = line.split()
        if w[:1] == ["use"]:
            cell = w[1]
        elif w[:1] == ["transform"] and cell:
            out.append((cell, tuple(int(v) for v in w[1:7])))
            cell = None
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("mag")
    ap.add_argument("out")
    ap.add_argument("-I", dest="dirs", action="append", required=True)
    a = ap.parse_args()
    kit_gds = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
    placed = uses(a.mag)
    if not placed:
        sys.exit(f"merge_gds: no use lines in {a.mag}")
    out = db.Layout()
    out.dbu = 0.001
    top = out.create_cell(re.sub(r"\.mag$", "", os.path.basename(a.mag)))
    kit = None
    cells = {}
    for name in sorted({c for c, _ in placed}):
        if name.startswith(KIT_PREFIX):
            if kit is None:
                kit = db.Layout()
                kit.read(kit_gds)
            src = kit
        else:
            path = next((os.path.join(d, name + ".gds") for d in a.dirs
                         if os.path.isfile(os.path.join(d, name + ".gds"))), None)
            if path is None:
                sys.exit(f"merge_gds: no {name}.gds in {a.dirs}")
            src = db.Layout()
            src.read(path)
        cell = src.cell(name)
        if cell is None:
            sys.exit(f"merge_gds: no cell {name} in its GDS")
        target = out.create_cell(name)
        target.copy_tree(cell)
        cells[name] = target.cell_index()
    scale = int(round(MAG_UNIT_UM / out.dbu))
    for name, (ta, tb, tc, td, te, tf) in placed:
        rot = ORIENT.get((ta, tb, td, te))
        if rot is None:
            sys.exit(f"merge_gds: {name}: transform {ta} {tb} {td} {te} is not a row orientation")
        top.insert(db.CellInstArray(cells[name], db.Trans(rot, tc * scale, tf * scale)))
    tmp = a.out + ".tmp.gds"
    out.write(tmp)
    os.replace(tmp, a.out)


if __name__ == "__main__":
    main()
