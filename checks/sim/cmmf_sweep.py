#!/usr/bin/env python3
"""Sizing sweeps for cmmf_carry (schematic), all through logic_bench.py --check-swing.

  python3 checks/sim/cmmf_sweep.py keeper   # keeper (INV2 pfet) width window, tt 1.8 / ss 1.6
  python3 checks/sim/cmmf_sweep.py ratio    # I_keeper / I_unit (DC, X at VDD/2)
  python3 checks/sim/cmmf_sweep.py pulse    # narrowest PC pulse
  python3 checks/sim/cmmf_sweep.py vdd      # lowest supply, tt and ss (+ ff/sf/fs at 1.8 V)
Results are what docs/cmmf_carry.md quotes. Uses --jobs parallel bench runs (default 6).

  python3 checks/sim/cmmf_sweep.py sum      # cmmf_sum: unit L x keeper W, tt 1.8 / ss 1.6 / tt 1.2 / ss 1.2
cmmf_sum (docs/cmmf_sum.md): schematic variants, one ngspice run per corner with every variant in it;
per variant and condition X with two units on (settled, 40 ns of PS high, the level the swing bound
sees) and whether three units flip the latch (DC window; the 1 ns pulse is checked on the extraction).
"""
import os, re, subprocess, sys, tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402  (the one ngspice runner: one OpenMP thread)

ROOT = Path(__file__).resolve().parents[2]
SCH = ROOT / "cells" / "cmmf_carry.sch.spice"
BENCH = ROOT / "checks" / "sim" / "logic_bench.py"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
TMP = Path(tempfile.mkdtemp(prefix="cmmf_sweep_"))


def keeper_variant(nf, w):
    s = SCH.read_text()
    s = re.sub(r"XI2P\d .*\n", "", s)
    dev = "".join(f"XI2P{i} CON CO VPWR VPB sky130_fd_pr__pfet_01v8 w={w} l=0.15\n" for i in range(nf))
    s = s.replace(".ends cmmf_carry", dev + ".ends cmmf_carry")
    f = TMP / f"k_{nf}_{w}.spice"
    f.write_text(s)
    return f


def bench(f, corner, vdd, *extra):
    r = subprocess.run([sys.executable, str(BENCH), "--cell", "cmmf_carry", "--netlist", str(f),
                        "--corner", corner, "--vdd", str(vdd), "--check-swing", *extra],
                       capture_output=True, text=True)
    sw = re.search(r"swing X \w+: min ([\d.-]+) V \(([\d.-]+) VDD\)", r.stderr)
    bad = sorted(set(re.findall(r"(v[01]{3}/\w+)", r.stdout)))
    return (r.stdout[:4], sw.group(2) if sw else "?", " ".join(bad))


def pmap(fn, items, jobs=6):
    with ThreadPoolExecutor(jobs) as ex:
        return list(ex.map(fn, items))


SUM_SCH = ROOT / "cells" / "cmmf_sum.sch.spice"
SUM_CONDS = [("tt", 1.8), ("ss", 1.6), ("tt", 1.2), ("ss", 1.2)]


def supply_node(v):
    """The bench's supply node for v volts (d1p8)."""
    return f"d{str(v).replace('.', 'p')}"


def sum_variant(name, lu, nk, wk):
    """cmmf_sum schematic with unit nfets of length lu and nk keeper fingers of width wk."""
    s = re.sub(r"(XM[ABCD]\d? Y \w+ VGND VNB \S+ w=\S+) l=\S+", rf"\1 l={lu}", SUM_SCH.read_text())
    s = re.sub(r"XI2P\d .*\n", "", s)
    dev = "".join(f"XI2P{i} SN S VPWR VPB sky130_fd_pr__pfet_01v8 w={wk} l=0.15\n" for i in range(nk))
    return s.replace(".ends cmmf_sum", dev + ".ends cmmf_sum").replace("cmmf_sum", name)


def sum_corner(corner, variants):
    """One transient: every variant with 2 and 3 units on, EN and PS high, X from VDD, S from 0."""
    deck, ics, probes = [f"* cmmf_sum sweep\n.lib {LIB} {corner}"] + list(variants.values()), [], []
    for v in [v for c, v in SUM_CONDS if c == corner]:
        d = supply_node(v)
        deck.append(f"V{d} {d} 0 {v}")
        for name in variants:
            for n, ins in ((2, f"{d} {d} 0"), (3, f"{d} {d} {d}")):
                t = f"{name}_{d}_{n}"
                deck.append(f"X{t} {ins} 0 {d} {d} s{t} x{t} {d} 0 {d} 0 {name}")
                ics.append(f"v(x{t})={v} v(s{t})=0")
                probes.append((t, v))
    deck += [".ic " + " ".join(ics), ".control", "tran 0.1n 40n"]
    deck += [f"print v(x{t})[length(time)-1] v(s{t})[length(time)-1]" for t, _ in probes] + [".endc", ".end"]
    f = TMP / f"sum_{corner}.sp"
    f.write_text("\n".join(deck) + "\n")
    out = spice.ngspice(f, f.parent).stdout
    val = lambda node: float(re.search(rf"v\({node}\)\[length\(time\)-1\] = (\S+)", out).group(1))
    return {(corner, t): (val(f"x{t}") / v, val(f"s{t}") / v) for t, v in probes}


def sum_sweep():
    variants = {f"v{int(lu * 100)}_{nk}x{int(wk * 100)}": (lu, nk, wk)
                for lu, ks in ((0.15, ((3, 0.93), (3, 1.0), (3, 1.05))),
                               (0.25, ((4, 0.6), (4, 0.65), (4, 0.7), (4, 0.75))))
                for nk, wk in ks}
    decks = {n: sum_variant(n, *p) for n, p in variants.items()}
    res = {}
    for r in pmap(lambda c: sum_corner(c, decks), ["tt", "ss"], 2):
        res.update(r)
    for n, (lu, nk, wk) in variants.items():
        cols = []
        for c, v in SUM_CONDS:
            d = supply_node(v)
            (x2, s2), (x3, s3) = res[(c, f"{n}_{d}_2")], res[(c, f"{n}_{d}_3")]
            cols.append(f"{c} {v}: X {x2:.3f}{' FLIPS' if s2 > 0.5 else ''}, 3 units {'flip' if s3 > 0.5 else 'NO FLIP'}")
        print(f"units L {lu}, keeper {nk} x {wk}: " + " | ".join(cols))


def main():
    what = sys.argv[1] if len(sys.argv) > 1 else "keeper"
    if what == "sum":
        sum_sweep()
        return 0
    if what == "keeper":
        ks = [(2, w) for w in (0.65, 0.7, 0.74, 0.76, 0.8, 0.86)] + \
             [(3, w) for w in (0.74, 0.78, 0.82, 0.86)]
        items = [(k, c, v) for k in ks for c, v in (("tt", 1.8), ("ss", 1.6))]
        res = pmap(lambda it: bench(keeper_variant(*it[0]), it[1], it[2]), items)
        for (k, c, v), r in zip(items, res):
            print(f"keeper {k[0]}x{k[1]} (W {k[0] * k[1]:.2f}) {c} {v}: {r[0]} Xmin {r[1]} VDD {r[2]}")
    elif what == "ratio":
        for c, v in (("tt", 1.8), ("ss", 1.6), ("tt", 1.2)):
            deck = (f"* ratio\n.lib {LIB} {c}\nVDD vdd 0 {v}\nVx x 0 {v / 2}\n"
                    "Vk x k 0\nXk k 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.86 l=0.15 m=2\n"
                    "Vn x n 0\nXe n vdd s 0 sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 m=3\n"
                    "Xi s vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15\n"
                    ".control\nop\nlet r=-i(vk)/i(vn)\nprint i(vn) r\n.endc\n.end\n")
            f = TMP / f"ratio_{c}_{v}.sp"
            f.write_text(deck)
            out = spice.ngspice(f, f.parent).stdout
            iu = re.search(r"i\(vn\) = (\S+)", out).group(1)
            r = re.search(r"^r = (\S+)", out, re.M).group(1)
            print(f"ratio {c} {v}: I_unit {float(iu) * 1e6:.0f} uA, I_keeper/I_unit {float(r):.2f}")
    elif what == "pulse":
        items = [("tt", 1.8, p) for p in (0.12, 0.13, 0.14, 0.16)] + \
                [("ss", 1.6, p) for p in (0.24, 0.26, 0.28, 0.3)] + [("tt", 1.8, 20)]
        res = pmap(lambda it: bench(SCH, it[0], it[1], "--pw", str(it[2])), items)
        for it, r in zip(items, res):
            print(f"pulse {it[0]} {it[1]} pw {it[2]} ns: {r[0]} {r[2]}")
    elif what == "vdd":
        items = [(c, v) for c in ("tt", "ss") for v in (1.4, 1.2, 1.1, 1.0, 0.9)] + \
                [(c, 1.8) for c in ("ff", "sf", "fs")]
        res = pmap(lambda it: bench(SCH, *it), items)
        for it, r in zip(items, res):
            print(f"vdd {it[0]} {it[1]}: {r[0]} Xmin {r[1]} VDD {r[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
