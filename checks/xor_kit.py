#!/usr/bin/env python3
"""XOR our leaf cells against every sky130_fd_sc_hd cell of the same size.
  $PYTHON_EXE xor_kit.py [--results DIR] OUR.gds [OUR.gds ...]
For each of our cells (the top cell of each GDS) compare diff 65/20, poly 66/20,
li1 67/20 and met1 68/20 with each kit cell of the same boundary (235/4 or 236/0) size.
FAIL if some kit cell is identical on all four layers (the cell is a kit copy).
A rails-only cell (no diff and no poly, e.g. fill_1) can only be identical to the
kit fill of its width, since the frame fixes rails, wells and implants: it is
reported as such and passes, unless --strict.
Reads the kit GDS once. Prints (and with --results writes xor__<cell>.txt) one line per cell."""
import argparse, os, sys
import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
LAYERS = [(65, 20, "diff"), (66, 20, "poly"), (67, 20, "li1"), (68, 20, "met1")]
BOUNDARIES = [(235, 4), (236, 0)]  # Magic writes prBoundary 235/4, the kit GDS has 236/0


def layer(layout, ln, dt):
    """Layer index by number only (find_layer(ln, dt) misses layers that carry a name)."""
    for i in layout.layer_indexes():
        info = layout.get_info(i)
        if info.layer == ln and info.datatype == dt:
            return i
    return None


def size(layout, cell):
    for ln, dt in BOUNDARIES:
        li = layer(layout, ln, dt)
        if li is not None and not cell.dbbox_per_layer(li).empty():
            return cell.dbbox_per_layer(li)
    # no boundary layer (e.g. kit tapvpwrvgnd_1): the kit .mag's FIXED_BBOX (0.005 um units)
    mag = os.path.join(os.path.dirname(KIT), "..", "mag", cell.name + ".mag")
    if os.path.isfile(mag):
        for line in open(mag):
            w = line.split()
            if w[:2] == ["string", "FIXED_BBOX"]:
                return db.DBox(*[int(v) * 0.005 for v in w[2:6]])
    return cell.dbbox()


def regions(layout, cell, box):
    """Layer regions in a common 1 nm grid, shifted so the boundary's lower left is 0,0."""
    t = db.ICplxTrans(layout.dbu / 0.001, 0, False, db.Vector(round(-box.left / 0.001), round(-box.bottom / 0.001)))
    out = []
    for ln, dt, _ in LAYERS:
        li = layer(layout, ln, dt)
        r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        out.append(r.transformed(t).merged())
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--results")
    ap.add_argument("--strict", action="store_true", help="fail rails-only cells too")
    ap.add_argument("gds", nargs="+")
    a = ap.parse_args()

    kit = db.Layout()
    kit.read(KIT)
    bysize = {}
    for c in kit.each_cell():
        if c.name.startswith("sky130_fd_sc_hd__"):
            b = size(kit, c)
            bysize.setdefault((round(b.width(), 3), round(b.height(), 3)), []).append((c, b))
    cache = {}
    bad = 0
    for path in a.gds:
        ly = db.Layout()
        ly.read(path)
        top = ly.top_cell()
        name = top.name
        b = size(ly, top)
        key = (round(b.width(), 3), round(b.height(), 3))
        ours = regions(ly, top, b)
        same, best = [], None
        for kc, kb in bysize.get(key, []):
            if kc.name not in cache:
                cache[kc.name] = regions(kit, kc, kb)
            diffs = [(o ^ k).area() * 1e-6 for o, k in zip(ours, cache[kc.name])]  # um^2
            if not any(diffs):
                same.append(kc.name)
            elif best is None or sum(diffs) < best[1]:
                best = (kc.name, sum(diffs))
        n = len(bysize.get(key, []))
        rails_only = ours[0].is_empty() and ours[1].is_empty()
        note = ""
        if same and rails_only and not a.strict:
            line, note = f"PASS xor {name}", f"; rails only (no diff/poly), same as {', '.join(same)}: exempt"
        elif same:
            line = f"FAIL xor {name}: identical on diff/poly/li1/met1 to {', '.join(same)}"
            bad += 1
        else:
            line = f"PASS xor {name}"
        near = f", nearest {best[0]} xor area {best[1]:.3f} um2" if best else ""
        print(f"{line}   [{n} kit cells of {key[0]}x{key[1]} um{near}{note}]")
        if a.results:
            os.makedirs(a.results, exist_ok=True)
            with open(os.path.join(a.results, f"xor__{name}.txt"), "w") as f:
                f.write(line + "\n")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
