#!/usr/bin/env python3
"""Rows of the corner wrapper of one leaf (docs/frame.md, "HVTP band"), for mkwrap.py.

  corner_rows.py LEAF.mag        prints the rows, separated by " | "

A 4-row checkerboard, rows 0 and 2 "kit leaf kit", rows 1 and 3 (mirrored) "leaf kit leaf",
each row between two of our taps. A kit block is as wide as the leaf, so at every corner of every
leaf two kit cells meet diagonally, on the VPWR edges (rows 0/1 and 2/3) and the VGND edge
(rows 1/2): the place where the kit's HVTP bands touch at one point unless the leaf's own band
joins them. The cells at a block's ends, the ones at the corners, are kit fills, inv_1 and
clkdlybuf4s50_1 in both row orientations where the leaf is wide enough for them (a block as wide
as a 1-5 site leaf holds fills, or inv_1 and fills); a kit tap next to each end, where it fits, keeps
every leaf diffusion within the latch-up distance of a tap.
"""
import re
import sys

SITE = 92  # 0.46 um in .mag units (0.005 um)
KIT = "sky130_fd_sc_hd__"
SITES = {"fill_1": 1, "fill_2": 2, "fill_4": 4, "fill_8": 8, "inv_1": 3, "clkdlybuf4s50_1": 8,
         "tapvpwrvgnd_1": 1}
# block end cells (left, right) per row (rows 0, 2 unmirrored, 1, 3 mirrored): inv_1, clkdlybuf4s50_1 and
# the fills each at a left and a right end and in both orientations (as the leaf's width allows)
ENDS = [("inv_1", "clkdlybuf4s50_1"), ("clkdlybuf4s50_1", "fill_1"), ("fill_2", "inv_1"), ("inv_1", "fill_2")]


def fills(n):
    out = []
    for name, k in (("fill_8", 8), ("fill_4", 4), ("fill_2", 2), ("fill_1", 1)):
        while n >= k:
            out.append(name)
            n -= k
    return out


def kit_block(n, ends):
    """n sites of kit cells: end, tap, fills, tap, end; without the taps, then with one end, when narrow."""
    tap = "tapvpwrvgnd_1"
    for head, tail in (([ends[0], tap], [tap, ends[1]]), ([ends[0]], [ends[1]]), ([ends[0]], []), ([], [ends[1]])):
        inner = n - sum(SITES[c] for c in head + tail)
        if inner >= 0:
            return head + fills(inner) + tail
    return fills(n)


def rows(leaf, n):
    out = []
    for r, ends in enumerate(ENDS):
        k = [KIT + c for c in kit_block(n, ends)]
        cells = ["tap"] + ([*k, leaf, *k] if r % 2 == 0 else [leaf, *k, leaf]) + ["tap"]
        out.append(" ".join(cells))
    return out


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    path = sys.argv[1]
    leaf = re.sub(r"\.mag$", "", path.rsplit("/", 1)[-1])
    m = re.search(r"string FIXED_BBOX\s+(-?\d+)\s+-?\d+\s+(-?\d+)", open(path).read())
    if not m or (int(m.group(2)) - int(m.group(1))) % SITE:
        sys.exit(f"corner_rows: {path}: no FIXED_BBOX of whole 0.46 um sites")
    print(" | ".join(rows(leaf, (int(m.group(2)) - int(m.group(1))) // SITE)))


if __name__ == "__main__":
    main()
