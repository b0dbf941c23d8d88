#!/usr/bin/env python3
"""LEF pins against the layout: every LEF pin rectangle must lie on drawn geometry of its
layer in the cell's .mag, every .mag port must be a LEF pin whose geometry covers the port
label (or the label must sit on another pin's geometry: Magic merges ports of one net, e.g.
VPB into VPWR in a tap), SIZE must equal the FIXED_BBOX and the pin directions must match the
port classes. The li1 of a signal pin keeps ct.2 from the pin's own mcons (views/lefmerge.py:
a router's mcon on the pin cannot then touch ours).

  python3 views/lefcheck.py --lef FILE.lef --mag DIR --cells "a b c" [--result build/results/X.txt --name N]

Prints one line "PASS lef_pins <subject>" or "FAIL lef_pins <subject>: reason"; exit 0/1.
"""
import argparse, re, sys
from pathlib import Path

# Magic type -> LEF layers it contributes to (contacts carry the layers they join).
MAG2LEF = {
    "locali": ["li1"], "viali": ["li1", "met1"], "ndiffc": ["li1"], "pdiffc": ["li1"],
    "polycont": ["li1"], "psubdiffcont": ["li1"], "nsubdiffcont": ["li1"], "metal1": ["met1"],
    "via": ["met1", "met2"], "metal2": ["met2"], "nwell": ["nwell"], "pwell": ["pwell"],
}
CT1, CT2 = 34, 38  # mcon size and spacing (ct.1, ct.2; tech LEF mcon WIDTH/SPACING), .mag units
DIRS = {"input": "INPUT", "output": "OUTPUT", "bidirectional": "INOUT", "inout": "INOUT"}


def read_mag(path):
    rects, labels, props, layer = {}, [], {}, None
    lines = Path(path).read_text().splitlines()
    i = 0
    while i < len(lines):
        t = lines[i].split()
        if not t:
            i += 1
            continue
        if t[0] == "<<":
            layer = t[1]
        elif t[0] == "rect" and layer in MAG2LEF:
            r = tuple(int(x) for x in t[1:5])
            for L in MAG2LEF[layer]:
                rects.setdefault(L, []).append(r)
        elif t[0] == "flabel" or t[0] == "rlabel":
            lay = t[1]
            xy = [int(x) for x in (t[3:7] if t[0] == "flabel" else t[2:6])]
            name = t[-1]
            port = None
            if i + 1 < len(lines) and lines[i + 1].startswith("port"):
                pt = lines[i + 1].split()
                port = {"cls": pt[3] if len(pt) > 3 else "", "dir": pt[4] if len(pt) > 4 else ""}
                i += 1
            labels.append({"name": name, "layer": (MAG2LEF.get(lay) or [lay])[0], "rect": tuple(xy), "port": port})
        elif t[0] == "string":
            props[t[1]] = t[2:]
        i += 1
    return rects, labels, props


def mag_rects(path, layer):
    """Rectangles of one Magic layer in a .mag (0.005 um units)."""
    out, cur = [], None
    for ln in Path(path).read_text().splitlines():
        t = ln.split()
        if t[:1] == ["<<"]:
            cur = t[1]
        elif t[:1] == ["rect"] and cur == layer:
            out.append(tuple(int(x) for x in t[1:5]))
    return out


def own_cuts(cuts, met1):
    """The cuts covered by the met1 rectangles (a pin's own mcons; Magic may split a pad over them)."""
    return [c for c in cuts if covered(c, met1)]


def read_lef(path, scale=200):
    """{macro: {"pins": {name: {"rects", "polys", "dir", "use"}}, "size", "origin", "foreign", "obs"}}.
    Coordinates in 1/scale um (200: the .mag's 0.005 um units; lefgds.py reads nm with 1000);
    polys and obs hold (layer, points) / (layer, rect). POLYGON and RECT may span lines."""
    macros, cur, pin, layer, in_obs, acc = {}, None, None, None, False, None
    for ln in Path(path).read_text().splitlines():
        t = ln.replace(";", " ; ").split()
        if acc is not None:   # a RECT/POLYGON continued on this line
            acc += t
            if ";" not in t:
                continue
            t, acc = acc, None
        elif t[:1] in (["RECT"], ["POLYGON"]) and ";" not in t:
            acc = t
            continue
        t = [x for x in t if x != ";"]
        if not t:
            continue
        if t[0] == "MACRO":
            cur = macros.setdefault(t[1], {"pins": {}, "size": None, "origin": None, "foreign": None,
                                          "obs": [], "obs_polys": []})
            pin, in_obs = None, False
        elif cur is None:
            continue
        elif t[0] == "SIZE":
            cur["size"] = (float(t[1]), float(t[3]))
        elif t[0] == "ORIGIN":
            cur["origin"] = (float(t[1]), float(t[2]))
        elif t[0] == "FOREIGN":
            cur["foreign"] = (t[1], tuple(float(x) for x in t[2:4]))
        elif t[0] == "PIN":
            pin = cur["pins"].setdefault(t[1], {"rects": [], "polys": [], "dir": None, "use": None})
        elif t[0] == "END" and pin is not None and len(t) > 1 and t[1] in cur["pins"]:
            pin = None
        elif t[0] == "OBS":
            pin, in_obs = None, True
        elif t == ["END"] and in_obs:
            in_obs = False
        elif pin is not None and t[0] == "DIRECTION":
            pin["dir"] = t[1]
        elif pin is not None and t[0] == "USE":
            pin["use"] = t[1]
        elif t[0] == "LAYER":
            layer = t[1]
        elif t[0] == "RECT" and (pin is not None or in_obs):
            r = (layer, tuple(round(float(x) * scale) for x in t[1:5]))
            (pin["rects"] if pin is not None else cur["obs"]).append(r)
        elif t[0] == "POLYGON" and (pin is not None or in_obs):
            v = [round(float(x) * scale) for x in t[1:]]
            poly = (layer, tuple(zip(v[0::2], v[1::2])))
            (pin["polys"] if pin is not None else cur["obs_polys"]).append(poly)
    return macros


def covered(r, union):
    """True if rectangle r is fully covered by the union of rectangles."""
    x0, y0, x1, y1 = r
    cand = [u for u in union if u[0] < x1 and u[2] > x0 and u[1] < y1 and u[3] > y0]
    xs = sorted({x0, x1} | {min(max(u[0], x0), x1) for u in cand} | {min(max(u[2], x0), x1) for u in cand})
    ys = sorted({y0, y1} | {min(max(u[1], y0), y1) for u in cand} | {min(max(u[3], y0), y1) for u in cand})
    for a, b in zip(xs, xs[1:]):
        for c, d in zip(ys, ys[1:]):
            if a == b or c == d:
                continue
            cx, cy = (a + b) / 2, (c + d) / 2
            if not any(u[0] <= cx <= u[2] and u[1] <= cy <= u[3] for u in cand):
                return False
    return True


def touches(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def check_cell(cell, macro, magpath):
    errs = []
    rects, labels, props = read_mag(magpath)
    cuts = mag_rects(magpath, "viali")
    bb = [int(x) for x in props.get("FIXED_BBOX", [])]
    if len(bb) != 4:
        errs.append(f"no FIXED_BBOX in {magpath}: SIZE not checked")
    elif macro["size"] != ((bb[2] - bb[0]) / 200, (bb[3] - bb[1]) / 200):
        errs.append(f"SIZE {macro['size']} != FIXED_BBOX {bb}")
    for pname, p in sorted(macro["pins"].items()):
        if not p["rects"]:
            errs.append(f"pin {pname} has no geometry")
        for layer, r in p["rects"]:
            if not covered(r, rects.get(layer, [])):
                errs.append(f"pin {pname} {layer} rect {[x / 200 for x in r]} is not on drawn {layer}")
        if p["use"] == "SIGNAL":
            for c in own_cuts(cuts, [r for l, r in p["rects"] if l == "met1"]):
                for l, r in p["rects"]:
                    if l == "li1" and max(c[0] - r[2], r[0] - c[2], c[1] - r[3], r[1] - c[3]) < CT2:
                        errs.append(f"pin {pname} li1 {[x / 200 for x in r]} within ct.2 of its mcon {[x / 200 for x in c]}")
    for lab in labels:
        if lab["port"] is None:
            continue
        n = lab["name"]
        if n in macro["pins"]:
            p = macro["pins"][n]
            # li1 under the pin's met1 may be left out (ct.2 keep-out): then the met1 covers the label
            if not any(l in (lab["layer"], "met1") and touches(r, lab["rect"]) for l, r in p["rects"]):
                errs.append(f"pin {n}: no {lab['layer']} geometry at its port label {[x / 200 for x in lab['rect']]}")
            want = DIRS.get(lab["port"]["dir"])
            if want and p["dir"] != want:
                errs.append(f"pin {n}: DIRECTION {p['dir']} != port {want}")
            use = {"signal": "SIGNAL", "power": "POWER", "ground": "GROUND"}.get(lab["port"]["cls"])
            if use and p["use"] != use:
                errs.append(f"pin {n}: USE {p['use']} != port {use}")
        else:
            hosts = [q for q, p in macro["pins"].items()
                     if any(l == lab["layer"] and touches(r, lab["rect"]) for l, r in p["rects"])]
            if not hosts:
                errs.append(f"port {n} has no LEF pin and no pin geometry at its label")
    return errs


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--lef", required=True)
    ap.add_argument("--mag", required=True)
    ap.add_argument("--cells", required=True)
    ap.add_argument("--subject", default="ixslice")
    ap.add_argument("--check", default="lef-pins")
    ap.add_argument("--result")
    a = ap.parse_args()
    macros = read_lef(a.lef)
    errs = []
    for cell in a.cells.split():
        if cell not in macros:
            errs.append(f"{cell}: no MACRO")
            continue
        errs += [f"{cell}: {e}" for e in check_cell(cell, macros[cell], Path(a.mag) / f"{cell}.mag")]
    sys.exit(report(a.check, a.subject, errs, a.result))


def report(check, subject, errs, result=None):
    """One result line (the first 4 errors), printed and written to `result`; -> exit status."""
    line = f"PASS {check} {subject}" if not errs else f"FAIL {check} {subject}: " + "; ".join(errs[:4]) + \
        (f" (+{len(errs) - 4} more)" if len(errs) > 4 else "")
    print(line)
    if result:
        Path(result).parent.mkdir(parents=True, exist_ok=True)
        Path(result).write_text(line + "\n")
    return 0 if not errs else 1


if __name__ == "__main__":
    main()
