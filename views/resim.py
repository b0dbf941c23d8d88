#!/usr/bin/env python3
"""Re-simulation check: one arc per cell, re-simulated on the extracted R+C netlist at a
(slew, load) point that is NOT on the table grid, against the Liberty value interpolated
bilinearly from the table. Pass when |lib - sim| <= 10% of sim.

  python3 views/resim.py --lib L.lib --corner tt --cell C --netlist X.rc.spice --work DIR
                         [--check resim] [--subject S] [--result FILE] [--expect-fail]

With --expect-fail (a damaged Liberty copy), the line is PASS when the check catches the damage.
"""
import argparse, json, re, subprocess, sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
TOL = 0.10
# cell -> (output pin, related pin, table, char.py point arc, index of the value in the point row)
ARCS = {
    "ctrl_drv_1": ("X", "A", "cell_rise", "A->X", 3),     # row: arc slew load dr df tr tf ...
    "ctrl_drv_4": ("X", "A", "cell_fall", "A->X", 4),
    "cmmf_carry": ("CO", "PC", "cell_rise", "PC->CO", 3),  # row: arc slew load d1 d2 t1 t2 ...
    "cmmf_sum": ("S", "PS", "cell_rise", "PS->S", 3),
    "ctrl_drv_16": ("X", "A", "cell_rise", "A->X", 3),
    "maj3i": ("CON", "A", "cell_fall", "A->CON", 4),
    "mf5_sum": ("S", "CON", "cell_rise", "CON->S", 3),
    "mirror_co": ("CON", "B", "cell_rise", "B->CON", 3),
    "mirror_s": ("S", "A", "cell_fall", "A->S", 4),
    "dly_trim_1_2_4": ("OUT", "IN", "cell_rise", "IN->OUT", 3),
    "pulsegen": ("PC", "EN", "cell_rise", "EN->PC", 3),       # row: arc slew load d1 d2 ...
    "pulsegen_sum": ("PC", "EN", "cell_fall", "EN->PC", 4),   # the end of its long pulse
    "enable": ("ENO", "PC", "cell_rise", "PC->ENO", 3),
    "tdc_latch": ("Q", "D", "cell_fall", "D->Q", 4),        # transparent (STOP low)
}


def blocks(text):
    """Tiny Liberty reader: nested (head, args, children, attrs) from group syntax."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    toks = re.findall(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', text)
    pos = 0

    def group():
        nonlocal pos
        items = []
        while pos < len(toks):
            t = toks[pos]
            if t == "}":
                pos += 1
                return items
            # statement: name ( args ) { ... }  |  name ( args ) ;  |  name : value ;
            name = t
            pos += 1
            if pos < len(toks) and toks[pos] == ":":
                pos += 1
                val = []
                while toks[pos] != ";":
                    val.append(toks[pos]); pos += 1
                pos += 1
                items.append((name, " ".join(val).strip('"'), None))
            elif pos < len(toks) and toks[pos] == "(":
                pos += 1
                args = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        args.append(toks[pos].strip('"'))
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    items.append((name, args, group()))
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    items.append((name, args, None))
        return items
    return group()


def find(items, name, arg=None):
    return [i for i in items if i[0] == name and (arg is None or (i[1] and i[1][0] == arg))]


def attr(items, name):
    for i in items:
        if i[0] == name and i[2] is None and isinstance(i[1], str):
            return i[1]
    return None


def table(lib_text, cell, pin, related, tab):
    lib = next(b for b in blocks(lib_text) if b[0] == "library")[2]
    c = find(lib, "cell", cell)
    if not c:
        raise SystemExit(f"resim: no cell {cell}")
    p = find(c[0][2], "pin", pin)
    for t in find(p[0][2], "timing"):
        if attr(t[2], "related_pin") == related:
            for g in find(t[2], tab):
                kids = g[2]
                i1 = [float(x) for x in find(kids, "index_1")[0][1][0].split(",")]
                i2 = [float(x) for x in find(kids, "index_2")[0][1][0].split(",")]
                vals = [[float(x) for x in r.split(",")] for r in find(kids, "values")[0][1]]
                return i1, i2, vals
    raise SystemExit(f"resim: no {tab} {related}->{pin} in {cell}")


def bilinear(i1, i2, vals, x, y):
    def seg(ix, v):
        for k in range(len(ix) - 1):
            if ix[k] <= v <= ix[k + 1]:
                return k
        raise SystemExit(f"resim: {v} outside the table axis {ix}")
    a, b = seg(i1, x), seg(i2, y)
    u = (x - i1[a]) / (i1[a + 1] - i1[a])
    w = (y - i2[b]) / (i2[b + 1] - i2[b])
    return ((1 - u) * (1 - w) * vals[a][b] + u * (1 - w) * vals[a + 1][b]
            + (1 - u) * w * vals[a][b + 1] + u * w * vals[a + 1][b + 1])


def within_tolerance(libv, sim, tol=TOL):
    """The gate: (lib - sim) / sim within +-tol. Returns (ok, relative error)."""
    err = (libv - sim) / sim
    return abs(err) <= tol, err


def verdict(ok, expect_fail):
    """PASS of the result line: the value within tolerance, or with --expect-fail (a damaged
    Liberty copy) the value outside it (the damage caught)."""
    return not ok if expect_fail else ok


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--lib", required=True)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--work", required=True)
    ap.add_argument("--check", default="resim")
    ap.add_argument("--subject")
    ap.add_argument("--result")
    ap.add_argument("--expect-fail", action="store_true")
    ap.add_argument("--sim-json", help="reuse a points JSON from an earlier run (no new simulation)")
    a = ap.parse_args()
    subj = a.subject or f"{a.cell}_{a.corner}"
    pin, rel, tab, arc, col = ARCS[a.cell]
    i1, i2, vals = table(Path(a.lib).read_text(), a.cell, pin, rel, tab)
    # off-grid point: slew midway (geometric) between the 3rd and 4th slews, load midway
    # between the 3rd and 4th loads
    slew = round((i1[2] * i1[3]) ** 0.5, 4)
    load = round((i2[2] + i2[3]) / 2, 5)
    work = Path(a.work)
    work.mkdir(parents=True, exist_ok=True)
    js = Path(a.sim_json) if a.sim_json else work / f"resim_{a.cell}_{a.corner}.json"
    if not a.sim_json:
        pf = work / f"resim_{a.cell}_{a.corner}.pts"
        pf.write_text(f"{arc} {slew} {load}\n")
        p = subprocess.run([sys.executable, str(HERE / "char.py"), "--cell", a.cell, "--corner", a.corner,
                            "--netlist", a.netlist, "--out", str(js), "--points", str(pf)],
                           capture_output=True, text=True)
        if p.returncode != 0:
            line = f"FAIL {a.check} {subj}: simulation failed: {p.stderr.strip()[-200:]}"
            return finish(line, a)
    row = json.loads(js.read_text())["points"][0]
    sim = row[col] * 1e9 if row[col] is not None else None
    libv = bilinear(i1, i2, vals, slew, load)
    if sim is None:
        line = f"FAIL {a.check} {subj}: no simulated value"
        return finish(line, a)
    ok, err = within_tolerance(libv, sim)
    detail = (f"{rel}->{pin} {tab} at slew {slew} ns, load {load} pF: sim {sim:.5f} ns, "
              f"Liberty {libv:.5f} ns, error {100 * err:+.2f}% (limit {100 * TOL:.0f}%)")
    print(f"resim {subj}: {detail}")
    if verdict(ok, a.expect_fail):
        line = f"PASS {a.check} {subj}"
    else:
        line = f"FAIL {a.check} {subj}: " + ("damage not caught: " if a.expect_fail else "") + detail
    return finish(line, a)


def finish(line, a):
    print(line)
    if a.result:
        Path(a.result).parent.mkdir(parents=True, exist_ok=True)
        Path(a.result).write_text(line + "\n")
    sys.exit(0 if line.startswith("PASS") else 1)


if __name__ == "__main__":
    main()
