#!/usr/bin/env python3
"""Merge per-cell Magic LEF files into one library LEF (one header, cells in the given order).
  python3 views/lefmerge.py OUT.lef [--mag DIR] A.lef B.lef ...

With --mag (the cells' .mag files), the li1 of each signal pin keeps ct.2 from the pin's own
mcons (docs/frame.md, pin access): Magic writes the pin as its whole li1 + met1 net but no cut
layer, so a router that drops its own mcon on the li1 would not see ours (a partial overlap:
ct.1, Magic "can't abut or partially overlap"). The li1 within ct.2 of an own mcon is left out
of the pin (that part of the net is reached through the pin's met1 above it)."""
import sys
from pathlib import Path

from lefcheck import CT2, mag_rects, own_cuts

UM = 200  # .mag units per um


def subtract(r, k):
    """r minus k, as up to four rectangles."""
    if k[0] >= r[2] or k[2] <= r[0] or k[1] >= r[3] or k[3] <= r[1]:
        return [r]
    out = []
    if k[1] > r[1]: out.append((r[0], r[1], r[2], k[1]))
    if k[3] < r[3]: out.append((r[0], k[3], r[2], r[3]))
    y0, y1 = max(r[1], k[1]), min(r[3], k[3])
    if k[0] > r[0]: out.append((r[0], y0, k[0], y1))
    if k[2] < r[2]: out.append((k[2], y0, r[2], y1))
    return out


def clip_pin(li1, met1, cuts, cut):
    keep = [(c[0] - CT2, c[1] - CT2, c[2] + CT2, c[3] + CT2) for c in own_cuts(cuts, met1)]
    for k in keep:
        li1 = [p for r in li1 for p in subtract(r, k)]
    return [r for r in li1 if r[2] - r[0] >= cut and r[3] - r[1] >= cut]  # room for a cut


def clip_macro(lines, cuts, cut):
    """lines of one MACRO; signal pins' li1 clipped."""
    out, k = [], 0
    while k < len(lines):
        ln = lines[k]
        t = ln.split()
        if t[:1] == ["PIN"] and any("USE SIGNAL" in l for l in lines[k + 1:k + 4]):
            end = next(j for j in range(k, len(lines)) if lines[j].split()[:2] == ["END", t[1]])
            body = lines[k:end + 1]
            p0 = next(j for j, l in enumerate(body) if l.strip() == "PORT")
            p1 = next(j for j, l in enumerate(body) if l.strip() == "END" and j > p0)
            rects, layer = {}, None
            for l in body[p0 + 1:p1]:
                w = l.replace(";", " ").split()
                if w[:1] == ["LAYER"]:
                    layer = w[1]
                elif w[:1] == ["RECT"]:
                    rects.setdefault(layer, []).append(tuple(round(float(x) * UM) for x in w[1:5]))
            rects["li1"] = clip_pin(rects.get("li1", []), rects.get("met1", []), cuts, cut)
            port = []
            for layer, rs in rects.items():
                if rs:
                    port += [f"      LAYER {layer} ;"] + [
                        "        RECT " + " ".join(f"{v / UM:.3f}" for v in r) + " ;" for r in sorted(rs)]
            out += body[:p0 + 1] + port + body[p1:]
            k = end + 1
            continue
        out.append(ln)
        k += 1
    return out


def main():
    args = sys.argv[1:]
    out = args.pop(0)
    mag = None
    if args[:1] == ["--mag"]:
        mag = args[1]
        args = args[2:]
    head = ["VERSION 5.7 ;", "  NOWIREEXTENSIONATPIN ON ;", '  DIVIDERCHAR "/" ;', '  BUSBITCHARS "[]" ;', ""]
    body = []
    for f in args:
        lines = Path(f).read_text().splitlines()
        try:
            s = next(i for i, l in enumerate(lines) if l.startswith("MACRO "))
            e = max(i for i, l in enumerate(lines) if l.startswith("END ") and not l.startswith("END LIBRARY"))
        except (StopIteration, ValueError):
            sys.exit(f"lefmerge: no MACRO in {f}")
        macro = [l.rstrip() for l in lines[s:e + 1]]
        if mag:
            cell = macro[0].split()[1]
            macro = clip_macro(macro, mag_rects(Path(mag) / f"{cell}.mag", "viali"), 34)
        body += macro + [""]
    Path(out).write_text("\n".join(head + body + ["END LIBRARY"]) + "\n")


if __name__ == "__main__":
    main()
