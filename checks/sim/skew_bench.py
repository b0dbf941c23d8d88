#!/usr/bin/env python3
"""Enable-column skew on the extracted array (`ixslice array NAME --slice enable`).

  python3 checks/sim/skew_bench.py --netlist F --bits N --corner tt --vdds 1.8,1.2 --bound PS
        [--scale-r K] [--out DIR]

One ngspice run per corner and supply, one after the other (KLU solver). The set-up of the
extracted column grows faster than its size: one deck holding the 64-bit column at both supplies
took 8.5 min and 3.0 GB at tt, one deck a supply 2.3 + 3.0 min and 1.5 GB, same skews. EN (driver
input) rises at 1 ns * ts and falls at 4 ns * ts, edges 50 ps * ts (ts as in drive_bench.py); every
ENO<i> has 5 fF. Skew of an edge = latest - earliest 50 % crossing of ENO0..ENO<N-1>. Bound: PS * ts
(stated in reports/datasheet/encol.md before measuring). --scale-r K multiplies the
resistors of the EN line (the damaged copy: a resistive line must fail the bound).
stdout: "PASS skew N corner vdd: ..." / "FAIL ...", one line per supply; exit 0 if all pass.
"""
import argparse, re, sys, tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tbench as tb
from drive_bench import tscale

CLOAD = 5e-15


def skew(rise, fall, bound_ps, ts):
    """The gate of one supply: rise, fall = the 50 % crossing times (s) of ENO0..ENO<N-1> on each
    edge (None: never switched). Skew of an edge = latest - earliest; both <= bound_ps x ts ps.
    Returns (good, rise skew, fall skew) or None when a row never switches (a FAIL)."""
    if None in rise or None in fall:
        return None
    sr, sf = max(rise) - min(rise), max(fall) - min(fall)
    return max(sr, sf) <= bound_ps * ts * 1e-12, sr, sf


def scale_r(text, k):
    """Multiply the resistors of the EN line: the signal net with the most resistor
    segments (extresist names its nodes NET.n1, NET.n2 ...), supplies excluded."""
    base = lambda node: node.split(".")[0]
    count = {}
    for ln in text.splitlines():
        w = ln.split()
        if len(w) >= 4 and w[0][0] in "Rr":
            n = base(w[1])
            count[n] = count.get(n, 0) + 1
    line = max((n for n in count if n not in ("VPWR", "VGND")), key=count.get)
    out = []
    for ln in text.splitlines():
        w = ln.split()
        if len(w) >= 4 and w[0][0] in "Rr" and base(w[1]) == line:
            w[3] = f"{float(w[3]) * k:g}"
            ln = " ".join(w)
        out.append(ln)
    print(f"info: resistors of net {line} ({count[line]}) x{k:g}", file=sys.stderr)
    return "\n".join(out)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--bits", type=int, required=True)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--vdds", default="1.8,1.2")
    ap.add_argument("--bound", type=float, required=True, help="skew bound in ps at ts = 1")
    ap.add_argument("--scale-r", type=float, default=1.0)
    ap.add_argument("--out")
    a = ap.parse_args()
    wd = Path(a.out or tempfile.mkdtemp(prefix="ixskew_"))
    wd.mkdir(parents=True, exist_ok=True)
    sub, subs, _ = tb.read_spice(a.netlist)
    name, ports = next(v for k, v in subs.items() if any(p.upper() == "ENO0" for p in v[1]))
    if a.scale_r != 1:
        sub = scale_r(sub, a.scale_r)
    vdds = [float(v) for v in a.vdds.split(",")]
    lines, ok = [], True
    for v in vdds:
        t, ts = f"{v:g}".replace(".", "p"), tscale(v)
        deck, vecs = tb.header(tb.LIB, a.corner) + ".option klu\n" + sub + "\n", []
        deck += f"Vdd_{t} vdd_{t} 0 {v}\nVen_{t} en_{t} 0 " + tb.pwl(
            [(0, 0), (1000 * ts, 0), (1050 * ts, v), (4000 * ts, v), (4050 * ts, 0)]) + "\n"
        nets = {"EN": f"en_{t}", "VPWR": f"vdd_{t}", "VGND": "0"}
        for i in range(a.bits):
            nets[f"ENO{i}"] = f"eno{i}_{t}"
            deck += f"Cl{i}_{t} eno{i}_{t} 0 {CLOAD}\n"
            vecs.append(f"v(eno{i}_{t})")
        deck += tb.inst(f"col_{t}", name, ports, nets) + "\n"
        W = tb.run(deck, wd, f"skew_{a.corner}_{t}", vecs, 7000 * ts, 1, 20)
        rise = [tb.cross(W["time"], W[f"v(eno{i}_{t})"], v / 2, True) for i in range(a.bits)]
        fall = [tb.cross(W["time"], W[f"v(eno{i}_{t})"], v / 2, False, 4e-9 * ts) for i in range(a.bits)]
        sk = skew(rise, fall, a.bound, ts)
        if sk is None:
            ok = False
            lines.append(f"FAIL skew {a.bits} {a.corner} {v:g}: ENO rows {[i for i, x in enumerate(rise + fall) if x is None]} never switch")
            continue
        good, sr, sf = sk
        ok &= good
        ps = lambda x: f"{x * 1e12:.1f}"
        lines.append(f"{'PASS' if good else 'FAIL'} skew {a.bits} {a.corner} {v:g}: rise {ps(sr)} ps, fall {ps(sf)} ps "
                     f"(bound {a.bound * ts:g} ps); EN->ENO0 {ps(rise[0] - 1.025e-9 * ts)}/{ps(fall[0] - 4.025e-9 * ts)} ps, "
                     f"last-first {ps(rise[-1] - rise[0])}/{ps(fall[-1] - fall[0])} ps")
    print("\n".join(lines))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
