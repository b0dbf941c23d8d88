#!/usr/bin/env python3
"""LEF against the GDS that ORFS merges (views-lef-gds): every MACRO of a LEF against its Magic
`gds write` file (build/views/gds/<cell>.gds, views/gds.tcl), in nm (the GDS grid):

  1. every PIN RECT/POLYGON lies on drawn geometry of its layer in the GDS (LAYERS: li1 67/20,
     met1 68/20, ...; pin and label purposes such as 67/16, 68/16, 64/16 never count).
     pwell has no drawing in the GDS: sky130's p-well is the substrate where nwell is not, and
     Magic's cifoutput writes for it only the VNB label (64/59, text) and the port box (122/16,
     the label's size). So a pwell rectangle must lie in the cell's substrate: inside the
     boundary's x span and the y span of the boundary and the drawn (datatype 20) layers, clear
     of nwell 64/20; and the LEF pwell geometry must cover every 122/16 port box of the GDS.
  2. SIZE W BY H: the GDS boundary (235/4, Magic writes it from FIXED_BBOX) is exactly one box
     (0, 0, W, H); ORIGIN 0 0; FOREIGN names the GDS top cell, offset 0 0 if given.
  3. OBS rectangles and polygons: on drawn geometry of their layer, as pin geometry is.

  $PYTHON_EXE views/lefgds.py --lef FILE.lef --gds DIR [--cells "a b"] [--check C --subject S --result FILE]

Prints "PASS lef-gds <subject>" or "FAIL lef-gds <subject>: reasons"; exit 0/1. `decide` is the
decision (plain Python on boxes; the gate cases call it); only `read_gds` needs klayout.
"""
import argparse, sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lefcheck import covered, read_lef, report  # noqa: E402

LAYERS = {"li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
          "via2": (69, 44), "met3": (70, 20), "nwell": (64, 20)}
NWELL, PWELL_PORT, BOUNDARY = (64, 20), (122, 16), (235, 4)
NM = 1000   # LEF um -> nm


def poly_boxes(pts):
    """Boxes of a Manhattan polygon (x slabs, even-odd over its horizontal edges); None if an edge is diagonal."""
    pts = list(pts[:-1] if len(pts) > 1 and pts[0] == pts[-1] else pts)
    edges = list(zip(pts, pts[1:] + pts[:1]))
    if len(pts) < 4 or any(a[0] != b[0] and a[1] != b[1] for a, b in edges):
        return None
    hor = [(min(a[0], b[0]), max(a[0], b[0]), a[1]) for a, b in edges if a[1] == b[1] and a[0] != b[0]]
    xs, out = sorted({p[0] for p in pts}), []
    for x0, x1 in zip(xs, xs[1:]):
        ys = sorted(y for lo, hi, y in hor if lo <= x0 and hi >= x1)
        out += [(x0, ys[i], x1, ys[i + 1]) for i in range(0, len(ys) - 1, 2)]
    return out


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def um(r):
    return "(" + " ".join(f"{v / NM:.3f}" for v in r) + ")"


def shapes(rects, polys):
    """(layer, box, what) of LEF rectangles and polygons; a non-Manhattan polygon gives box None."""
    out = [(l, r, f"RECT {um(r)}") for l, r in rects]
    for l, pts in polys:
        bs = poly_boxes(pts)
        what = f"POLYGON {um([v for p in pts for v in p])}"
        out += [(l, b, what) for b in bs] if bs else [(l, None, what)]
    return out


def off_drawn(layer, box, gds, substrate):
    """None if the box lies on drawn geometry of its layer in the GDS, else why not."""
    if box is None:
        return "not Manhattan (or empty), not checked"
    if box[2] <= box[0] or box[3] <= box[1]:
        return "empty or inverted"
    if layer == "pwell":
        if substrate is None or not covered(box, [substrate]):
            return f"outside the cell's substrate {um(substrate) if substrate else '(no boundary)'}"
        hit = next((n for n in gds["boxes"].get(NWELL, []) if overlaps(box, n)), None)
        return f"on nwell 64/20 {um(hit)}" if hit else None
    if layer not in LAYERS:
        return "a LEF layer with no GDS layer here, not checked"
    ld = LAYERS[layer]
    return None if covered(box, gds["boxes"].get(ld, [])) else f"not on drawn {ld[0]}/{ld[1]}"


def decide(name, macro, gds):
    """Errors of one macro (read_lef(..., scale=1000): nm) against its GDS ({"tops": [names],
    "boxes": {(layer, datatype): [boxes nm]}, "boundary": [box or None per shape]}); [] = agrees."""
    errs = []
    # 2. SIZE, ORIGIN, FOREIGN against the boundary
    fn, foff = macro.get("foreign") or (None, ())
    if fn != name or gds["tops"] != [name]:
        errs.append(f"FOREIGN {fn} / GDS top cells {gds['tops']} (want one, {name})")
    if foff and any(foff):
        errs.append(f"FOREIGN offset {foff} is not 0 0")
    if macro.get("origin") != (0.0, 0.0):
        errs.append(f"ORIGIN {macro.get('origin')} is not 0 0")
    bnd = gds["boundary"]
    size = macro.get("size")
    want = (0, 0, round(size[0] * NM), round(size[1] * NM)) if size else None
    if len(bnd) != 1 or bnd[0] is None:
        errs.append(f"GDS boundary 235/4: {len(bnd)} shapes, {sum(b is None for b in bnd)} not boxes (want one box)")
    elif want is None:
        errs.append("no SIZE")
    elif tuple(bnd[0]) != want:
        errs.append(f"SIZE {size[0]:.3f} BY {size[1]:.3f} at ORIGIN 0 0 is {um(want)}, GDS boundary {um(bnd[0])}")
    # the substrate a pwell rectangle may cover: boundary x span, y span of boundary and drawn layers
    substrate = None
    if len(bnd) == 1 and bnd[0] is not None:
        ys = [b[1] for ld, bs in gds["boxes"].items() if ld[1] == 20 for b in bs] + [bnd[0][1]]
        ye = [b[3] for ld, bs in gds["boxes"].items() if ld[1] == 20 for b in bs] + [bnd[0][3]]
        substrate = (bnd[0][0], min(ys), bnd[0][2], max(ye))
    # 1. pins
    pwell = []
    for pname, p in sorted(macro["pins"].items()):
        geo = shapes(p["rects"], p.get("polys", []))
        if not geo:
            errs.append(f"pin {pname} has no geometry")
        for layer, box, what in geo:
            why = off_drawn(layer, box, gds, substrate)
            if why:
                errs.append(f"pin {pname} {layer} {what}: {why}")
            if layer == "pwell" and box is not None:
                pwell.append(box)
    for b in gds["boxes"].get(PWELL_PORT, []):
        if not covered(b, pwell):
            errs.append(f"GDS pwell port box 122/16 {um(b)} is not on LEF pwell pin geometry")
    # 3. OBS
    for layer, box, what in shapes(macro.get("obs", []), macro.get("obs_polys", [])):
        why = off_drawn(layer, box, gds, substrate)
        if why:
            errs.append(f"OBS {layer} {what}: {why}")
    return errs


def read_gds(path, cell):
    """The GDS as decide() takes it: every layer of `cell` (flattened, merged) as boxes in nm."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(path))
    tops = sorted(c.name for c in ly.top_cells())
    top = ly.cell(cell) if ly.has_cell(cell) else ly.top_cells()[0]
    nm = db.CplxTrans(ly.dbu * NM)   # dbu -> nm

    def box(b):
        d = nm * b
        return tuple(round(v) for v in (d.left, d.bottom, d.right, d.top))
    boxes, boundary = {}, []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        ld = (info.layer, info.datatype)
        if ld == BOUNDARY:
            boundary += [box(s.bbox()) if s.polygon.is_box() else None
                         for s in top.shapes(li).each() if not s.is_text()]
            continue
        out = []
        for poly in db.Region(top.begin_shapes_rec(li)).merged().each():
            # trapezoids of a Manhattan polygon are boxes; a non-box piece is left out (less
            # drawn geometry: a pin over it fails, never passes)
            out += [box(t.bbox()) for t in poly.decompose_trapezoids() if t.is_box()]
        if out:
            boxes[ld] = out
    return {"tops": tops, "boxes": boxes, "boundary": boundary}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--lef", required=True)
    ap.add_argument("--gds", required=True, help="directory of <cell>.gds")
    ap.add_argument("--cells", default="", help="cells that must be MACROs of the LEF")
    ap.add_argument("--subject", default="ixslice")
    ap.add_argument("--check", default="lef-gds")
    ap.add_argument("--result")
    a = ap.parse_args()
    try:
        macros, errs = read_lef(a.lef, scale=NM), []
    except (OSError, ValueError, IndexError) as e:   # a result line, never a traceback alone
        macros, errs = {}, [f"{a.lef} not read ({type(e).__name__}: {e})"]
    errs += [f"{c}: no MACRO" for c in a.cells.split() if c not in macros]
    if not macros:
        errs.append(f"{a.lef}: no MACRO")
    for name, m in macros.items():
        g = Path(a.gds) / f"{name}.gds"
        try:
            gds = read_gds(g, name)
        except Exception as e:   # no klayout, no file, unreadable GDS
            errs.append(f"{name}: GDS {g} not read ({type(e).__name__}: {e})")
            continue
        errs += [f"{name}: {e}" for e in decide(name, m, gds)]
    print(f"lefgds: {a.lef}: {len(macros)} macros against {a.gds}/<macro>.gds")
    sys.exit(report(a.check, a.subject, errs, a.result))


if __name__ == "__main__":
    main()
