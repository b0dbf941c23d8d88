#!/usr/bin/env python3
"""Write a damaged copy of a Magic .mag leaf (same cell name, new directory).

  damage.py space   IN.mag OUT.mag [--layer metal1|poly|locali]
      Move one rect of the layer (or, if it is part of a larger shape, push out
      one of its edges) so that it sits closer than the spacing rule to another
      shape of the same layer.  Writes OUT.mag.expect with the rule names that
      Magic and the KLayout deck must report.
  damage.py contact IN.mag OUT.mag (--label NAME | --at X Y) [--layer polycont]
      Remove the contact(s) of that type on the net of label NAME (or the one at
      X,Y um).  The cut area is refilled with its lower layer and li1, so only the
      connection is gone.
  damage.py contact IN.mag OUT.mag --nth K --layer via1
      Remove the K-th (from 0, in file order) contact rect of that type; a via1 is
      refilled with met1 and met2.
  damage.py swap    IN.mag OUT.mag NAME1 NAME2
      Swap the text of two port labels.
  damage.py node    IN.mag OUT.mag --at X Y
      Remove the only contact (licon/mcon) that joins one piece of an INTERNAL node (no
      port label) to the rest of it: the contact at X,Y um, or, if none is there, on the
      node whose li1/met1 is at X,Y.  Refused unless the node is unlabelled and the cut
      splits it (so LVS must see it).
  damage.py nodes   IN.mag
      List the internal nodes and, per node, the contacts whose removal splits it.
  damage.py nohvtp  IN.mag OUT.mag
      Drop the HVTP band (the MASKHINTS_HVTP line): the leaf as it was before the band
      (docs/frame.md); the corner wrapper must then show hvtp.1/hvtp.2 in the kit deck.
Exit 1 (and no OUT) if the damage cannot be applied.  Coordinates in .mag units (0.005 um).
"""
import argparse, os, re, sys

U = 200  # .mag units per um

# spacing rule (um), damaged spacing (um), Magic rule tag, KLayout rule name, min width (um)
SPACE = {
    "metal1": (0.14, 0.10, r"\(met1\.2\)", r"^m1\.2$", 0.14),
    "poly":   (0.21, 0.15, r"\(poly\.2\)", r"^poly\.2$", 0.15),
    "locali": (0.17, 0.12, r"\(li\.3\)", r"^li\.3$", 0.17),
}
FET = re.compile(r"(mos|fet|var)")
DIFF = {"ndiff", "pdiff", "mvndiff", "mvpdiff", "psubdiff", "nsubdiff", "ndiffc", "pdiffc",
        "psubdiffcont", "nsubdiffcont"}
LI_CONTACTS = {"polycont": "poly", "ndiffc": "ndiff", "pdiffc": "pdiff",
               "psubdiffcont": "psubdiff", "nsubdiffcont": "nsubdiff", "viali": None}
CONTACTS = set(LI_CONTACTS) | {"via1", "m2contact"}


def family(layer):
    """Magic types that carry the given routing layer (contacts include both layers)."""
    if layer == "metal1":
        return lambda t: t in ("metal1", "viali", "via1", "m2contact")
    if layer == "locali":
        return lambda t: t in ("locali",) or t in LI_CONTACTS
    if layer == "poly":
        return lambda t: t in ("poly", "polycont") or bool(FET.search(t))
    sys.exit(f"damage: unknown layer {layer}")


class Mag:
    def __init__(self, path):
        self.lines = open(path).read().splitlines()
        self.folder = os.path.dirname(os.path.realpath(path))

    def rects(self):
        """[(line index, type, [x0,y0,x1,y1])] for all paint rects."""
        out, cur = [], None
        for i, l in enumerate(self.lines):
            m = re.match(r"<< (\S+) >>", l)
            if m:
                cur = m.group(1)
            elif l.startswith("rect ") and cur not in ("labels", "properties", "checkpaint", None):
                out.append((i, cur, [int(v) for v in l.split()[1:5]]))
        return out

    def add(self, layer, r):
        """Add a rect of layer (creating the section before << labels >> if needed)."""
        txt = "rect %d %d %d %d" % tuple(r)
        if f"<< {layer} >>" in self.lines:
            self.lines.insert(self.lines.index(f"<< {layer} >>") + 1, txt)
            return
        for stop in ("<< labels >>", "<< properties >>", "<< end >>"):
            if stop in self.lines:
                k = self.lines.index(stop)
                self.lines[k:k] = [f"<< {layer} >>", txt]
                return

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        # a `use` path relative to the original's folder (Magic reads it from there), made
        # relative to the copy's folder so that the copy finds the same subcells
        dest = os.path.dirname(os.path.realpath(path))
        lines = [re.sub(r"^(use \S+ \S+ )(?!/)(\S+)$",
                        lambda m: m[1] + os.path.relpath(os.path.join(self.folder, m[2]), dest), l)
                 for l in self.lines]
        with open(path, "w") as f:
            f.write("\n".join(lines) + "\n")


def touch(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def space(mag, layer):
    rule, target = (int(round(v * U)) for v in SPACE[layer][:2])
    minw = int(round(SPACE[layer][4] * U))
    fam = family(layer)
    rs = mag.rects()
    famr = [(i, t, r) for i, t, r in rs if fam(t)]
    block = [r for i, t, r in rs if layer == "poly" and t in DIFF]
    cands = []
    for i1, t1, a in famr:
        if t1 != layer:
            continue
        isolated = not any(touch(a, b) for i2, _, b in famr if i2 != i1)
        for i2, _, b in famr:
            if i2 == i1:
                continue
            for ax in (0, 1):              # 0: gap along x, 1: along y
                o = 1 - ax
                ov = min(a[o + 2], b[o + 2]) - max(a[o], b[o])
                if ov < minw:              # facing edges at least a min width long
                    continue
                for sgn in (1, -1):        # b after / before a
                    gap = b[ax] - a[ax + 2] if sgn > 0 else a[ax] - b[ax + 2]
                    if gap < rule:
                        continue
                    d = gap - target
                    new = list(a)
                    if isolated:           # move the whole rect
                        new[ax] += sgn * d; new[ax + 2] += sgn * d
                    elif sgn > 0:          # push out one edge
                        new[ax + 2] += d
                    else:
                        new[ax] -= d
                    # added area: the whole swept box for a move, the new strip for a stretch
                    sweep = [min(a[0], new[0]), min(a[1], new[1]), max(a[2], new[2]), max(a[3], new[3])]
                    strip = list(sweep)
                    if not isolated:
                        if new[ax + 2] != a[ax + 2]: strip[ax] = a[ax + 2]
                        else: strip[ax + 2] = a[ax]
                    others = [(c, touch(a, c)) for j, _, c in famr if j != i1]
                    if any(overlap(strip, c) or (touch(strip, c) and not ta) for c, ta in others):
                        continue
                    if any(overlap(sweep, c) for c in block):
                        continue
                    cands.append((d, i1, new, "move" if isolated else "stretch", b))
    if not cands:
        sys.exit(f"damage: no {layer} rect can be pushed into a spacing error")
    cands.sort(key=lambda c: (c[0], c[1]))
    d, i1, new, how, b = cands[0]
    old = mag.lines[i1]
    mag.lines[i1] = "rect %d %d %d %d" % tuple(new)
    print(f"damage space {layer}: {how} '{old}' -> '{mag.lines[i1]}' "
          f"({target / U:.3f} um from rect {b}, rule {rule / U:.2f} um)")
    return {"magic": SPACE[layer][2], "klayout": SPACE[layer][3]}


def labels(mag):
    """[(line index, layer, rect, name)]"""
    out, cur = [], None
    for i, l in enumerate(mag.lines):
        m = re.match(r"<< (\S+) >>", l)
        if m:
            cur = m.group(1)
        elif cur == "labels" and l.split()[0] in ("rlabel", "flabel"):
            w = l.split()
            r = [int(v) for v in (w[2:6] if w[0] == "rlabel" else w[3:7])]
            out.append((i, w[1], r, w[-1]))
    return out


def contact(mag, label, at, ctype, nth=None):
    rs = mag.rects()
    if nth is not None:
        kill = [k for k in rs if k[1] == ctype][nth:nth + 1]
    elif label:
        hit = [(t, r) for _, t, r, n in labels(mag) if n == label]
        if not hit:
            sys.exit(f"damage: no label {label}")
        lt, lr = hit[0]
        fam = family("locali" if lt in ("locali",) or lt in LI_CONTACTS else
                     "metal1" if lt == "metal1" else "poly")
        comp = [r for _, t, r in rs if fam(t) and touch(r, lr)]
        grow = True
        while grow:                      # flood fill over touching rects of the family
            grow = False
            for _, t, r in rs:
                if fam(t) and r not in comp and any(touch(r, c) for c in comp):
                    comp.append(r); grow = True
        kill = [(i, t, r) for i, t, r in rs if t == ctype and r in comp]
    else:
        x, y = (int(round(v * U)) for v in at)
        kill = [(i, t, r) for i, t, r in rs if (t == ctype if ctype else t in CONTACTS)
                and r[0] <= x <= r[2] and r[1] <= y <= r[3]]
        if kill:
            ctype = kill[0][1]
            kill = [k for k in kill if k[1] == ctype]
    if not kill:
        sys.exit(f"damage: no {ctype} contact found")
    _remove_contact(mag, kill)
    print(f"damage contact: removed {len(kill)} {ctype} rect(s) {[r for _, _, r in kill]}"
          + (f" on net {label}" if label else ""))


# conducting planes; a contact belongs to two, a transistor joins only its gate (poly)
PLANES = {
    "diff": DIFF,
    "poly": {"poly", "polycont"},
    "li": {"locali"} | set(LI_CONTACTS),
    "m1": {"metal1", "viali", "via1", "m2contact"},
}


def minus(r, c):
    """r minus c as up to four rects."""
    if not overlap(r, c):
        return [r]
    out = []
    if r[1] < c[1]: out.append([r[0], r[1], r[2], c[1]])
    if c[3] < r[3]: out.append([r[0], c[3], r[2], r[3]])
    y0, y1 = max(r[1], c[1]), min(r[3], c[3])
    if r[0] < c[0]: out.append([r[0], y0, c[0], y1])
    if c[2] < r[2]: out.append([c[2], y0, r[2], y1])
    return out


def joined(a, b):
    """Rects share an edge piece or overlap (a corner alone does not connect)."""
    ox = min(a[2], b[2]) - max(a[0], b[0])
    oy = min(a[3], b[3]) - max(a[1], b[1])
    return ox >= 0 and oy >= 0 and (ox > 0 or oy > 0)


def nodes(rs):
    """Electrical nodes of the paint: (pieces [(type, rect)], node id per piece).
    Diffusion under a transistor is cut out, so each diffusion island is its own piece."""
    fets = [r for _, t, r in rs if FET.search(t)]
    pieces = []
    for _, t, r in rs:
        if t in DIFF and not t.endswith(("c", "cont")):
            parts = [r]
            for f in fets:
                parts = [q for p in parts for q in minus(p, f)]
            pieces += [(t, p) for p in parts]
        elif any(t in pl for pl in PLANES.values()) or FET.search(t):
            pieces.append((t, r))
    planes = [{n for n, pl in PLANES.items() if t in pl} | ({"poly"} if FET.search(t) else set())
              for t, _ in pieces]
    up = list(range(len(pieces)))
    def root(i):
        while up[i] != i:
            up[i] = up[up[i]]; i = up[i]
        return i
    for i in range(len(pieces)):
        for j in range(i):
            if planes[i] & planes[j] and joined(pieces[i][1], pieces[j][1]):
                up[root(i)] = root(j)
    return pieces, [root(i) for i in range(len(pieces))]


def node_at(pieces, ids, x, y, types):
    for (t, r), n in zip(pieces, ids):
        if t in types and r[0] <= x <= r[2] and r[1] <= y <= r[3]:
            return n
    return None


def port_nodes(mag, pieces, ids):
    out = {}
    for _, lt, r, name in labels(mag):
        if lt in ("nwell", "pwell"):
            continue
        x, y = (r[0] + r[2]) // 2, (r[1] + r[3]) // 2
        fam = PLANES["li"] if lt == "locali" else PLANES["m1"] if lt == "metal1" else {lt}
        n = node_at(pieces, ids, x, y, fam)
        if n is not None:
            out[n] = name
    return out


def splitting_contacts(mag, node):
    """Contact rects of `node` whose removal splits it (as _remove_contact would do)."""
    rs = mag.rects()
    pieces, ids = nodes(rs)
    cons = [(i, t, r) for i, t, r in rs if t in CONTACTS and
            node_at(pieces, ids, (r[0] + r[2]) // 2, (r[1] + r[3]) // 2, {t}) == node]
    base = len(set(ids))
    out = []
    for i, t, r in cons:
        trial = Mag.__new__(Mag)
        trial.lines = list(mag.lines)
        _remove_contact(trial, [(i, t, r)])
        if len(set(nodes(trial.rects())[1])) > base:
            out.append((i, t, r))
    return out


def _remove_contact(mag, kill):
    for i, t, r in sorted(kill, reverse=True):
        del mag.lines[i]
    for i, t, r in kill:
        if t in ("via1", "m2contact"):
            mag.add("metal1", r)
            mag.add("metal2", r)
            continue
        lower = LI_CONTACTS.get(t, None)
        if lower:
            mag.add(lower, r)
        mag.add("locali", r)
        if t == "viali":
            mag.add("metal1", r)


def internal_nodes(mag):
    rs = mag.rects()
    pieces, ids = nodes(rs)
    ports = port_nodes(mag, pieces, ids)
    return [n for n in dict.fromkeys(ids) if n not in ports
            and any(t in CONTACTS for (t, _), m in zip(pieces, ids) if m == n)], pieces, ids


def list_nodes(mag):
    inner, pieces, ids = internal_nodes(mag)
    for n in inner:
        li = [r for (t, r), m in zip(pieces, ids) if m == n and t == "locali"]
        cut = splitting_contacts(mag, n)
        print(f"internal node: li1 {[[v / U for v in r] for r in li[:2]]}; only contacts: "
              + (", ".join(f"{t} at {(r[0] + r[2]) / 2 / U:.3f} {(r[1] + r[3]) / 2 / U:.3f}" for _, t, r in cut) or "none"))


def node_cut(mag, at):
    x, y = (int(round(v * U)) for v in at)
    rs = mag.rects()
    pieces, ids = nodes(rs)
    inner = internal_nodes(mag)[0]
    hit = [(i, t, r) for i, t, r in rs if t in CONTACTS and r[0] <= x <= r[2] and r[1] <= y <= r[3]]
    n = node_at(pieces, ids, x, y, {hit[0][1]} if hit else PLANES["li"] | PLANES["m1"])
    if n is None or n not in inner:
        sys.exit(f"damage: nothing or a port node at {at[0]} {at[1]} um (an internal node is needed)")
    cut = splitting_contacts(mag, n)
    if hit:
        cut = [c for c in cut if c in hit]
    if not cut:
        sys.exit(f"damage: no contact of the node at {at[0]} {at[1]} um is its only link")
    i, t, r = cut[0]
    _remove_contact(mag, [cut[0]])
    print(f"damage node: removed the only {t} {r} of the internal node at {at[0]} {at[1]} um")


def swap(mag, n1, n2):
    ls = labels(mag)
    names = [n for *_, n in ls]
    for n in (n1, n2):
        if n not in names:
            sys.exit(f"damage: no label {n}")
    for i, _, _, n in ls:
        if n in (n1, n2):
            w = mag.lines[i].rsplit(None, 1)
            mag.lines[i] = w[0] + " " + (n2 if n == n1 else n1)
    print(f"damage swap: labels {n1} <-> {n2}")


def no_hvtp(mag):
    keep = [ln for ln in mag.lines if not ln.startswith("string MASKHINTS_HVTP ")]
    if len(keep) != len(mag.lines) - 1:
        sys.exit("damage: no single MASKHINTS_HVTP line")
    mag.lines = keep
    print("damage nohvtp: HVTP band removed")


def main():
    ap = argparse.ArgumentParser()
    sub = ap.add_subparsers(dest="kind", required=True)
    s = sub.add_parser("space"); s.add_argument("inp"); s.add_argument("out")
    s.add_argument("--layer", default="metal1", choices=sorted(SPACE))
    c = sub.add_parser("contact"); c.add_argument("inp"); c.add_argument("out")
    c.add_argument("--label"); c.add_argument("--at", nargs=2, type=float); c.add_argument("--nth", type=int)
    c.add_argument("--layer", default=None)
    w = sub.add_parser("swap"); w.add_argument("inp"); w.add_argument("out")
    w.add_argument("names", nargs=2)
    n = sub.add_parser("node"); n.add_argument("inp"); n.add_argument("out")
    n.add_argument("--at", nargs=2, type=float, required=True)
    l = sub.add_parser("nodes"); l.add_argument("inp")
    h = sub.add_parser("nohvtp"); h.add_argument("inp"); h.add_argument("out")
    a = ap.parse_args()
    mag = Mag(a.inp)
    if a.kind == "space":
        exp = space(mag, a.layer)
        mag.write(a.out)
        with open(a.out + ".expect", "w") as f:
            f.write(f"magic {exp['magic']}\nklayout {exp['klayout']}\n")
    elif a.kind == "contact":
        if not (a.label or a.at or (a.nth is not None and a.layer)):
            sys.exit("damage: contact needs --label, --at or --nth with --layer")
        contact(mag, a.label, a.at, a.layer or ("polycont" if a.label else None), a.nth)
        mag.write(a.out)
    elif a.kind == "node":
        node_cut(mag, a.at)
        mag.write(a.out)
    elif a.kind == "nodes":
        list_nodes(mag)
    elif a.kind == "nohvtp":
        no_hvtp(mag)
        mag.write(a.out)
        with open(a.out + ".expect", "w") as f:
            f.write("magic -\nklayout ^hvtp\\.[12]$\n")
    else:
        swap(mag, *a.names)
        mag.write(a.out)


if __name__ == "__main__":
    main()
