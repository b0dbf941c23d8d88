#!/usr/bin/env python3
"""Pin access of li1-only signal pins in a LEF (views-pin-access; the placer keeps it, docs/frame.md).

  python3 views/pinaccess.py FILE.lef [--check NAME --subject S --result FILE]

A router reaches an li1 pin through an mcon (0.17 um, inside the pin) and a met1 pad around it
(ct.4 0.03 um on all sides, or 0.06 um on two opposite sides, m1.4/m1.5), at the y TritonRoute
tries: on its met1 grid, the shape's centre, or flush with an end of the shape. The pin is reachable
only if some such pad keeps m1.2 (0.14 um) from every met1 shape of the cell that is not the
pin's own (OBS or other pins). Prints NO-ACCESS lines with the closest blocking shape; exit 1 if any.
"""
import argparse, re, sys
from pathlib import Path

MCON, M12 = 0.17, 0.14
GRID0, GRID = 0.17, 0.34   # router met1 grid (sky130hd make_tracks.tcl), cell-local: rows sit on 0.34 multiples
PADS = ((0.03, 0.03), (0.06, 0.03), (0.03, 0.06))
POWER = {"VPWR", "VGND", "VPB", "VNB"}


def rects(text):
    layer = None
    for ln in text.splitlines():
        w = ln.replace(";", " ").split()
        if w[:1] == ["LAYER"]:
            layer = w[1]
        elif w[:1] == ["RECT"]:
            yield layer, tuple(float(x) for x in w[1:5])


def gap(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return (dx * dx + dy * dy) ** 0.5 if dx > 0 and dy > 0 else max(dx, dy)


def blocked(pin_rects, met1):
    """None if a pad fits, else (gap, owner, rect) of the closest blocker of the best pad."""
    best = None
    for layer, r in pin_rects:
        if layer != "li1":
            continue
        x = (r[0] + r[2]) / 2 - MCON / 2
        # the y a router tries (cut bottom): its met1 grid, the shape's centre, flush with an end
        ys = [g - MCON / 2 for g in (GRID0 + GRID * k for k in range(12))] + [(r[1] + r[3] - MCON) / 2, r[1], r[3] - MCON]
        for y in ys:
            if y < r[1] - 1e-9 or y + MCON > r[3] + 1e-9:
                continue
            for ex, ey in PADS:
                pad = (x - ex, y - ey, x + MCON + ex, y + MCON + ey)
                near = min(((gap(pad, m), o, m) for o, m in met1), default=None)
                if near is None or near[0] >= M12 - 1e-9:
                    return None
                if best is None or near[0] > best[0]:
                    best = near
    return best


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("lef")
    ap.add_argument("--check", default="pin-access")
    ap.add_argument("--subject", default="ixslice")
    ap.add_argument("--result")
    a = ap.parse_args()
    text = open(a.lef).read()
    bad = 0
    for mm in re.finditer(r"MACRO (\S+)\n(.*?)\nEND \1\n", text, re.S):
        cell, body = mm.groups()
        pins = {p: list(rects(t)) for p, t in re.findall(r"  PIN (\S+)\n(.*?)\n  END \1", body, re.S)}
        obs = re.search(r"  OBS\n(.*?)\n  END", body, re.S)
        met1 = [("OBS", r) for l, r in rects(obs.group(1) if obs else "") if l == "met1"]
        met1 += [(p, r) for p, rs in pins.items() for l, r in rs if l == "met1"]
        for p, rs in pins.items():
            if p in POWER or any(l == "met1" for l, _ in rs):
                continue
            b = blocked(rs, [(o, m) for o, m in met1 if o != p])
            if b:
                bad += 1
                print(f"NO-ACCESS {cell} {p} li1 {rs[0][1]}: the best mcon pad is {b[0]:.3f} um "
                      f"(< {M12} m1.2) from met1 of {b[1]} {b[2]}")
    line = f"PASS {a.check} {a.subject}" if not bad else f"FAIL {a.check} {a.subject}: {bad} li1 pins without a met1 pad"
    print(line)
    if a.result:
        Path(a.result).parent.mkdir(parents=True, exist_ok=True)
        Path(a.result).write_text(line + "\n")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
