#!/usr/bin/env python3
"""Write a wrapper .mag that places leaf cells by abutment (plain-text `use` cells).

  mkwrap.py -o OUT.mag -I DIR [-I DIR ...] ROW [ROW ...]

Each ROW is a comma- or space-separated list of cell names (rows may also be
separated by "|" inside one argument), placed left to right
from x=0 by the width of each cell's `string FIXED_BBOX x0 y0 x1 y1` line.
Row k sits at y = k*544 (units of 0.005 um, 2.72 um rows); odd rows are mirrored
in y (transform 1 0 x 0 -1 y+544), so neighbouring rows share a rail.
Cells are looked up in the -I dirs in order (first match wins) and referenced by
absolute directory in the `use` line, so nothing is copied.
"""
import argparse, os, re, sys

ROW_H = 544


def find_cell(name, dirs):
    for d in dirs:
        p = os.path.join(d, name + ".mag")
        if os.path.isfile(p):
            return os.path.abspath(d), p
    sys.exit(f"mkwrap: cell {name} not found in {dirs}")


def fixed_bbox(path):
    with open(path) as f:
        for line in f:
            m = re.match(r"string FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)", line)
            if m:
                return tuple(int(v) for v in m.groups())
    sys.exit(f"mkwrap: no FIXED_BBOX in {path}")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("-o", "--out", required=True)
    ap.add_argument("-I", dest="dirs", action="append", required=True)
    ap.add_argument("rows", nargs="+")
    a = ap.parse_args()

    uses, width = [], 0
    rows = [r for r in "|".join(a.rows).split("|") if r.strip()]
    for k, row in enumerate(rows):
        x, base = 0, k * ROW_H
        for i, name in enumerate(n for n in re.split(r"[,\s]+", row) if n):
            d, path = find_cell(name, a.dirs)
            x0, y0, x1, y1 = fixed_bbox(path)
            if y1 - y0 != ROW_H:
                sys.exit(f"mkwrap: {name} height {y1 - y0} != {ROW_H}")
            tx = x - x0
            if k % 2 == 0:
                tr, by0, by1 = f"1 0 {tx} 0 1 {base - y0}", y0, y1
            else:
                tr, by0, by1 = f"1 0 {tx} 0 -1 {base + ROW_H + y0}", y0, y1
            inst = f"r{k}_{i}_{name.split('__')[-1]}"
            uses.append(f"use {name} {inst} {d}\ntimestamp 0\ntransform {tr}\n"
                        f"box {x0} {by0} {x1} {by1}\n")
            x += x1 - x0
        width = max(width, x)

    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out, "w") as f:
        f.write("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n")
        f.write("".join(uses))
        f.write(f"<< properties >>\nstring FIXED_BBOX 0 0 {width} {len(rows) * ROW_H}\n<< end >>\n")


if __name__ == "__main__":
    main()
