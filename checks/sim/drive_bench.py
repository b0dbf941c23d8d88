#!/usr/bin/env python3
"""Enable-column drive bench: can ctrl_drv_N drive the EN line of a column of R bit rows?

  python3 checks/sim/drive_bench.py --netlist DRV1 [--netlist DRV4 ...] [--rows 16,64]
        [--carry F --sum F --pulsegen F --enable F] [--corners tt,ss] [--vdds 1.8,1.2] [--out DIR]

The EN line of a column runs past every row; in each row it reaches the EN pins of the
stage's leaves: cmmf_carry, cmmf_sum, pulsegen and enable (default: the hand-written
schematics in cells/; pass the extracted netlists for the layout). Per corner:
  run 1  one copy of each leaf, EN an ideal ramp through a 0 V source; the charge into the
         pin over the rising edge / VDD = the pin's effective capacitance (other inputs: carry
         A=B=1, C=0, PC=0; sum A=1, CON=1, PS=0; enable PC=0);
  run 2  every driver (--netlist, any ctrl_drv_* subckt) into every column size: a ladder of R
         sections, each the wire of one row (2.72 um of met2, 0.14 um wide: 2.4 ohm, 0.54 fF at
         0.2 fF/um, an assumption) plus the row's EN pin capacitance from run 1 (linear).
         Driver input: ideal ramp 50 ps * ts (ts = 1 at >= 1.5 V, 3 at >= 1.1 V, 10 below),
         rising at 1 ns * ts, falling at 20 ns * ts.
Check (bound stated before measuring): at the far end of the column the 10-90 % transition,
rise and fall, is <= 250 ps * ts -- less than half the evaluate pulse (pulsegen, extracted:
550 ps at tt 1.8 V), so the EN edge does not eat the pulse. The delay (driver input 50 % ->
far end 50 %) is reported.
stdout: "PASS drive <driver> <rows> <corner> <vdd>" / "FAIL ...", then exit 0 if every
(driver, rows) pair passes, else 1 (use the lines to see which driver suffices).
"""
import argparse, sys, tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tbench as tb

CELLS = tb.ROOT / "cells"
ROW_R, ROW_C = 2.4, 0.54e-15
TR_MAX = 250e-12


def tscale(v):
    return 1 if v >= 1.5 else 3 if v >= 1.1 else 10


def drive_ok(rise, fall, v):
    """The gate: far-end 10-90 % rise and fall (s; None: never crossed) both <= TR_MAX x tscale(v)."""
    return rise is not None and fall is not None and max(rise, fall) <= TR_MAX * tscale(v)


def load(path, cell=None):
    sub, subs, _ = tb.read_spice(path)
    key = cell or next((k for k in subs if k.startswith("ctrl_drv")), None)
    if key not in subs:
        raise SystemExit(f"no .subckt {cell or 'ctrl_drv*'} in {path}")
    return sub, subs[key][0], subs[key][1]


def pin_caps(a, leaves, corner, wd):
    deck = tb.header(tb.LIB, corner) + "\n".join(dict.fromkeys(l[0] for l in leaves.values())) + "\n"
    vecs, tstop = [], 0
    for v in a.vdds:
        t = f"{v:g}".replace(".", "p")
        ts = tscale(v)
        tstop = max(tstop, 4000 * ts)
        deck += f"Vdd_{t} vdd_{t} 0 {v}\nVen_{t} en_{t} 0 PWL(0 0 {1000 * ts}p 0 {1000 * ts + 100 * ts}p {v})\n"
        p = {"VPWR": f"vdd_{t}", "VGND": "0"}
        hi, lo = f"vdd_{t}", "0"
        pins = {"cmmf_carry": {"A": hi, "B": hi, "C": lo, "PC": lo, "CO": f"x1_{t}", "CON": f"x2_{t}"},
                "cmmf_sum": {"A": hi, "B": lo, "C": lo, "CON": hi, "PS": lo, "S": f"x3_{t}", "SN": f"x4_{t}"},
                "pulsegen": {"PC": f"x5_{t}"},
                "enable": {"PC": lo, "ENO": f"x6_{t}"}}
        for k, (sub, name, ports) in leaves.items():
            deck += f"Vi_{k}_{t} en_{t} en_{k}_{t} 0\n"
            deck += tb.inst(f"{k}_{t}", name, ports, {"EN": f"en_{k}_{t}", **pins[k], **p}) + "\n"
            vecs.append(f"i(Vi_{k}_{t})")
    W = tb.run(deck, wd, f"pins_{corner}", vecs, tstop, 1, 5)
    caps = {}
    for v in a.vdds:
        t = f"{v:g}".replace(".", "p")
        caps[v] = {}
        for k in leaves:
            ts_, i_ = W["time"], W[f"i(vi_{k}_{t})".lower()]
            q = sum(0.5 * (i_[j] + i_[j - 1]) * (ts_[j] - ts_[j - 1]) for j in range(1, len(ts_)))
            caps[v][k] = abs(q) / v
    return caps


def columns(a, drivers, caps, corner, wd):
    deck = tb.header(tb.LIB, corner) + "\n".join(dict.fromkeys(d[0] for d in drivers)) + "\n"
    vecs, tstop, tags = [], 0, []
    for v in a.vdds:
        t = f"{v:g}".replace(".", "p")
        ts = tscale(v)
        stop = 40000 * ts
        tstop = max(tstop, stop)
        tr = 50 * ts
        deck += (f"Vdd_{t} vdd_{t} 0 {v}\nVa_{t} a_{t} 0 PWL(0 0 {1000 * ts}p 0 {1000 * ts + tr}p {v} "
                 f"{20000 * ts}p {v} {20000 * ts + tr}p 0)\n")
        crow = sum(caps[v].values()) + ROW_C
        for di, (_, name, ports) in enumerate(drivers):
            for rows in a.rows:
                tag = f"{t}_{di}_{rows}"
                deck += tb.inst(f"d{tag}", name, ports, {"A": f"a_{t}", "X": f"c{tag}_0", "VPWR": f"vdd_{t}", "VGND": "0"}) + "\n"
                for r in range(rows):
                    deck += f"R{tag}_{r} c{tag}_{r} c{tag}_{r + 1} {ROW_R}\nC{tag}_{r} c{tag}_{r + 1} 0 {crow:.4g}\n"
                vecs.append(f"v(c{tag}_{rows})")
                tags.append((v, di, rows, tag))
    W = tb.run(deck, wd, f"cols_{corner}", vecs, tstop, 5, 20)
    res = []
    for v, di, rows, tag in tags:
        ts = tscale(v)
        x, y = W["time"], W[f"v(c{tag}_{rows})"]
        r1, r9 = tb.cross(x, y, 0.1 * v, True, 0), tb.cross(x, y, 0.9 * v, True, 0)
        f9, f1 = tb.cross(x, y, 0.9 * v, False, 19e-9 * ts), tb.cross(x, y, 0.1 * v, False, 19e-9 * ts)
        d50 = tb.cross(x, y, v / 2, True, 0)
        tin = (1000 * ts + 25 * ts) * 1e-12
        rise = None if r1 is None or r9 is None else r9 - r1
        fall = None if f1 is None or f9 is None else f1 - f9
        res.append((v, di, rows, rise, fall, None if d50 is None else d50 - tin))
    return res


def ps(x):
    return "-" if x is None else f"{x * 1e12:.0f}"


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--netlist", action="append", required=True, help="a ctrl_drv_* netlist (repeat)")
    ap.add_argument("--rows", default="8,16,64")
    ap.add_argument("--carry", default=str(CELLS / "cmmf_carry.sch.spice"))
    ap.add_argument("--sum", default=str(CELLS / "cmmf_sum.sch.spice"))
    ap.add_argument("--pulsegen", default=str(CELLS / "pulsegen.sch.spice"))
    ap.add_argument("--enable", default=str(CELLS / "enable.sch.spice"))
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("--vdds", default="1.8,1.2")
    ap.add_argument("--out")
    a = ap.parse_args()
    a.vdds = [float(x) for x in a.vdds.split(",")]
    a.rows = [int(x) for x in a.rows.split(",")]
    wd = Path(a.out or tempfile.mkdtemp(prefix="ixdrive_"))
    wd.mkdir(parents=True, exist_ok=True)
    leaves = {"cmmf_carry": load(a.carry, "cmmf_carry"), "cmmf_sum": load(a.sum, "cmmf_sum"),
              "pulsegen": load(a.pulsegen, "pulsegen"), "enable": load(a.enable, "enable")}
    drivers = [load(f) for f in a.netlist]
    corners = a.corners.split(",")

    def per_corner(c):
        caps = pin_caps(a, leaves, c, wd)
        return caps, columns(a, drivers, caps, c, wd)

    with ThreadPoolExecutor(len(corners)) as ex:
        futs = {c: ex.submit(per_corner, c) for c in corners}
    lines, rep, ok = [], [], True
    for c in corners:
        caps, res = futs[c].result()
        for v in a.vdds:
            tot = sum(caps[v].values())
            rep.append(f"{c} {v:g} V: EN pin C " + ", ".join(f"{k} {x * 1e15:.2f} fF" for k, x in caps[v].items())
                       + f"; row {tot * 1e15 + ROW_C * 1e15:.1f} fF with wire")
        for v, di, rows, rise, fall, d in res:
            name = drivers[di][1]
            bound = TR_MAX * tscale(v)
            good = drive_ok(rise, fall, v)
            ok &= good
            lines.append(f"{'PASS' if good else 'FAIL'} drive {name} {rows} {c} {v:g}" +
                         ("" if good else f": far-end transition rise {ps(rise)} fall {ps(fall)} ps > {bound * 1e12:.0f} ps"))
            rep.append(f"{c} {v:g} V {name} x {rows} rows: far end rise {ps(rise)} ps, fall {ps(fall)} ps (10-90 %), "
                       f"delay {ps(d)} ps")
    for r in rep:
        print("info: " + r, file=sys.stderr)
    return tb.finish(lines, rep, ok, wd, a.out)


if __name__ == "__main__":
    sys.exit(main())
