#!/usr/bin/env python3
"""Sizing sweeps for cmmf_carry (schematic), all through logic_bench.py --check-swing.

  python3 checks/sim/cmmf_sweep.py keeper   # keeper (INV2 pfet) width window, tt 1.8 / ss 1.6
  python3 checks/sim/cmmf_sweep.py ratio    # I_keeper / I_unit (DC, X at VDD/2)
  python3 checks/sim/cmmf_sweep.py pulse    # narrowest PC pulse
  python3 checks/sim/cmmf_sweep.py vdd      # lowest supply, tt and ss (+ ff/sf/fs at 1.8 V)
Results are what docs/cmmf_carry.md quotes. Uses --jobs parallel bench runs (default 6).
"""
import re, subprocess, sys, tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCH = ROOT / "cells" / "cmmf_carry.sch.spice"
BENCH = ROOT / "checks" / "sim" / "logic_bench.py"
LIB = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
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


def main():
    what = sys.argv[1] if len(sys.argv) > 1 else "keeper"
    if what == "keeper":
        ks = [(2, w) for w in (0.65, 0.7, 0.74, 0.76, 0.8, 0.9, 0.98)] + \
             [(3, w) for w in (0.74, 0.78, 0.82, 0.9, 0.98)]
        items = [(k, c, v) for k in ks for c, v in (("tt", 1.8), ("ss", 1.6))]
        res = pmap(lambda it: bench(keeper_variant(*it[0]), it[1], it[2]), items)
        for (k, c, v), r in zip(items, res):
            print(f"keeper {k[0]}x{k[1]} (W {k[0] * k[1]:.2f}) {c} {v}: {r[0]} Xmin {r[1]} VDD {r[2]}")
    elif what == "ratio":
        for c, v in (("tt", 1.8), ("ss", 1.6), ("tt", 1.2)):
            deck = (f"* ratio\n.lib {LIB} {c}\nVDD vdd 0 {v}\nVx x 0 {v / 2}\n"
                    "Vk x k 0\nXk k 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.98 l=0.15 m=2\n"
                    "Vn x n 0\nXe n vdd s 0 sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 m=3\n"
                    "Xi s vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15\n"
                    ".control\nop\nlet r=-i(vk)/i(vn)\nprint i(vn) r\n.endc\n.end\n")
            f = TMP / f"ratio_{c}_{v}.sp"
            f.write_text(deck)
            out = subprocess.run(["ngspice", "-b", str(f)], capture_output=True, text=True).stdout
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
