#!/usr/bin/env python3
"""Stage timing bench: pulsegen (PC from EN) and enable (ENO after the carry) with cmmf_carry.

  python3 checks/sim/pulse_bench.py [--netlist PULSEGEN] [--enable ENABLE] [--carry CARRY]
                                    [--corners tt,ss] [--vdds 1.8,1.2] [--eno-load 10] [--out DIR]

Netlists default to the hand-written schematics cells/{pulsegen,enable,cmmf_carry}.sch.spice;
pass Magic-extracted ones to check the layout (cells connected by port name).

One stage per supply, all in ONE ngspice run per corner:
  EN (ideal ramp, 50 ps * ts; ts = 1 at >= 1.5 V, 3 at >= 1.1 V, 10 below) -> pulsegen -> PC;
  PC drives two cmmf_carry copies, C2 (A=B=1, C=0: the slowest flip, two units against the
  keeper) and C1 (A=1: must hold), each CO loaded with 5 fF, and the enable cell (EN, PC);
  ENO loaded with --eno-load fF (default 10 fF, about the EN pins of the next stage).
  A reference carry CR (A=B=1) gets PC = EN (ideal, whole EN-high time): its EN 50 % -> CO 50 %
  time is the carry's evaluation time t_eval at that corner and supply.
  EN: two cycles, rise at 1 and 6 ns * ts, fall at 4 and 9 ns * ts, stop at 11 ns * ts.
Checks (bounds stated here before any measurement), per corner and supply:
  pc_pulse  pulsegen  each EN rise gives one PC pulse: peak >= 0.9 VDD, PC back below VDD/2
                      before EN falls, PC <= 0.1 VDD just before each EN rise, and PC <= 0.2 VDD
                      from each EN fall to the next EN rise (no pulse on the falling edge).
  pc_width  pulsegen  1.25 * t_eval <= PC width (50 %) <= 4 * t_eval.
  carry     pulsegen  at the end of each EN-high phase C2 CO >= 0.9 VDD and C1 CO <= 0.1 VDD,
                      with the pulsegen's PC.
  eno       enable    ENO rises (50 %) after C2's CO has reached 0.9 VDD, within 3 * (C2 CO
                      90 % time from EN); ENO >= 0.9 VDD before EN falls; ENO <= 0.1 VDD just
                      before each EN rise (reset by EN low).
stdout: "PASS <check> <cell> <corner> <vdd>" or "FAIL ...: why"; exit 0 if all pass.
"""
import argparse, sys, tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tbench as tb

CELLS = tb.ROOT / "cells"
W_LO, W_HI = 1.25, 4.0
ENO_MAX = 3.0


# ---------------------------------------------------------------- decisions (pure; tests/gates/sim_gates.py)
# Per EN cycle i, from the measured numbers (times in s, voltages in V; None: no crossing).
def pc_pulse_problems(i, v, pc_pre, pr, pf, f, peak, after):
    """pc_pulse: PC <= 0.1 VDD just before EN rises (pc_pre); one PC pulse (rise pr, fall pf) that
    ends before EN falls (f) with peak >= 0.9 VDD; PC <= 0.2 VDD from EN fall to the next rise (after)."""
    bad = []
    if pc_pre > 0.1 * v:
        bad.append(f"cycle {i}: PC high before EN rise")
    if pr is None or pr > f:
        bad.append(f"cycle {i}: no PC pulse")
    elif pf is None or pf > f:
        bad.append(f"cycle {i}: PC still high when EN falls")
    elif peak < 0.9 * v:
        bad.append(f"cycle {i}: PC peak {peak:.2f} V < 0.9 VDD")
    if after > 0.2 * v:
        bad.append(f"cycle {i}: PC reaches {after:.2f} V after EN falls")
    return bad


def pc_width_problems(i, w, t_eval):
    """pc_width: W_LO x t_eval <= PC width (50 %) <= W_HI x t_eval (w None: no width)."""
    if w is None:
        return [f"cycle {i}: no width"]
    if t_eval is None or not (W_LO * t_eval <= w <= W_HI * t_eval):
        return [f"cycle {i}: width {w * 1e12:.0f} ps vs t_eval "
                f"{'-' if t_eval is None else f'{t_eval * 1e12:.0f}'} ps"]
    return []


def carry_problems(i, v, c2, c1):
    """carry: at the end of EN high C2's CO >= 0.9 VDD (must flip) and C1's CO <= 0.1 VDD (must hold)."""
    return [f"cycle {i}: C2 CO {c2:.2f} V, C1 CO {c1:.2f} V"] if c2 < 0.9 * v or c1 > 0.1 * v else []


def eno_problems(i, v, r, f, er, co9, eno_end, eno_pre):
    """eno: ENO rises (er, 50 %) before EN falls (f), not before C2's CO reaches 0.9 VDD (co9) and
    within ENO_MAX x (co9 - r) of EN's rise r; ENO >= 0.9 VDD at EN fall; <= 0.1 VDD before EN rise."""
    bad = []
    if er is None or er > f:
        bad.append(f"cycle {i}: ENO does not rise")
    else:
        if co9 is None or er < co9:
            bad.append(f"cycle {i}: ENO at {(er - r) * 1e12:.0f} ps before carry CO 90 % "
                       f"{'never' if co9 is None else f'{(co9 - r) * 1e12:.0f} ps'}")
        elif er - r > ENO_MAX * (co9 - r):
            bad.append(f"cycle {i}: ENO {(er - r) * 1e12:.0f} ps > {ENO_MAX} x CO90 {(co9 - r) * 1e12:.0f} ps")
    if eno_end < 0.9 * v:
        bad.append(f"cycle {i}: ENO {eno_end:.2f} V at EN fall")
    if eno_pre > 0.1 * v:
        bad.append(f"cycle {i}: ENO {eno_pre:.2f} V before EN rise")
    return bad


def tscale(v):
    return 1 if v >= 1.5 else 3 if v >= 1.1 else 10


def en_pwl(v):
    ts = tscale(v)
    tr = 50 * ts
    pts = [(0, 0)]
    for r, f in ((1000, 4000), (6000, 9000)):
        pts += [(r * ts, 0), (r * ts + tr, v), (f * ts, v), (f * ts + tr, 0)]
    return pts, [(r * ts + tr / 2, f * ts + tr / 2) for r, f in ((1000, 4000), (6000, 9000))], 11000 * ts


def load(path, cell):
    sub, subs, _ = tb.read_spice(path)
    if cell not in subs:
        raise SystemExit(f"no .subckt {cell} in {path}")
    return sub, subs[cell][0], subs[cell][1]


def simulate(a, cells, corner, wd):
    text = "\n".join(dict.fromkeys(c[0] for c in cells.values()))
    deck = tb.header(tb.LIB, corner) + text + "\n"
    vecs, tstop = [], 0
    pg, en, ca = cells["pulsegen"], cells["enable"], cells["cmmf_carry"]
    for v in a.vdds:
        t = f"{v:g}".replace(".", "p")
        pts, _, stop = en_pwl(v)
        tstop = max(tstop, stop)
        p = {"VPWR": f"vdd_{t}", "VGND": "0"}
        deck += f"Vdd_{t} vdd_{t} 0 {v}\nVen_{t} en_{t} 0 {tb.pwl(pts)}\n"
        deck += tb.inst(f"pg_{t}", pg[1], pg[2], {"EN": f"en_{t}", "PC": f"pc_{t}", **p}) + "\n"
        for k, (A, B) in {"c2": (1, 1), "c1": (1, 0), "cr": (1, 1)}.items():
            pc = f"en_{t}" if k == "cr" else f"pc_{t}"
            deck += tb.inst(f"{k}_{t}", ca[1], ca[2], {"A": f"vdd_{t}" if A else "0", "B": f"vdd_{t}" if B else "0",
                                                      "C": "0", "EN": f"en_{t}", "PC": pc, "CO": f"co{k}_{t}",
                                                      "CON": f"con{k}_{t}", **p}) + "\n"
            deck += f"Cl{k}_{t} co{k}_{t} 0 5f\n"
        deck += tb.inst(f"en_{t}", en[1], en[2], {"EN": f"en_{t}", "PC": f"pc_{t}", "ENO": f"eno_{t}", **p}) + "\n"
        deck += f"Cleno_{t} eno_{t} 0 {a.eno_load}f\n"
        vecs += [f"v(en_{t})", f"v(pc_{t})", f"v(coc2_{t})", f"v(coc1_{t})", f"v(cocr_{t})", f"v(eno_{t})"]
    return tb.run(deck, wd, f"stage_{corner}", vecs, tstop, 1, 3)


def check(W, v, corner, names):
    t = f"{v:g}".replace(".", "p")
    ts_ = W["time"]
    g = lambda n: W[f"v({n}_{t})"]
    _, cyc, _ = en_pwl(v)
    h = v / 2
    out, info = {}, {}
    # t_eval from the reference carry (first cycle)
    r0 = cyc[0][0] * 1e-12
    c = tb.cross(ts_, g("cocr"), h, True, r0)
    t_eval = None if c is None else c - r0
    info["t_eval"] = t_eval
    bad = {k: [] for k in ("pc_pulse", "pc_width", "carry", "eno")}
    widths, enod, co9d = [], [], []
    for i, (r, f) in enumerate(cyc):
        r, f = r * 1e-12, f * 1e-12
        pre = r - 100e-12 * tscale(v)
        pc_pre = tb.window(ts_, g("pc"), pre - 50e-12 * tscale(v), pre)[-1]
        pr = tb.cross(ts_, g("pc"), h, True, r - 20e-12)
        pf = None if pr is None else tb.cross(ts_, g("pc"), h, False, pr)
        peak = max(tb.window(ts_, g("pc"), r, f))
        nxt = cyc[i + 1][0] * 1e-12 if i + 1 < len(cyc) else ts_[-1]
        after = max(tb.window(ts_, g("pc"), f, nxt))
        bad["pc_pulse"] += pc_pulse_problems(i, v, pc_pre, pr, pf, f, peak, after)
        w = pf - pr if pr is not None and pf is not None and pf <= f else None
        if w is not None:
            widths.append(w)
        bad["pc_width"] += pc_width_problems(i, w, t_eval)
        end = f - 50e-12 * tscale(v)
        c2 = tb.window(ts_, g("coc2"), end - 20e-12, end)[-1]
        c1 = tb.window(ts_, g("coc1"), end - 20e-12, end)[-1]
        bad["carry"] += carry_problems(i, v, c2, c1)
        co9 = tb.cross(ts_, g("coc2"), 0.9 * v, True, r)
        er = tb.cross(ts_, g("eno"), h, True, r)
        eno_end = tb.window(ts_, g("eno"), end - 20e-12, end)[-1]
        eno_pre = tb.window(ts_, g("eno"), pre - 20e-12, pre)[-1]
        if er is not None and er <= f:
            enod.append(er - r)
        bad["eno"] += eno_problems(i, v, r, f, er, co9, eno_end, eno_pre)
        if co9 is not None:
            co9d.append(co9 - r)
        if pr is not None:
            info.setdefault("pc_delay", pr - r)
    info.update(width=widths, eno=enod, co90=co9d)
    tag = f"{corner} {v:g}"
    for k, cell in (("pc_pulse", names["pulsegen"]), ("pc_width", names["pulsegen"]),
                    ("carry", names["pulsegen"]), ("eno", names["enable"])):
        out[k] = (f"PASS {k} {cell} {tag}" if not bad[k] else f"FAIL {k} {cell} {tag}: " + "; ".join(bad[k]))
    return out, info


def ps(x):
    return "-" if x is None else f"{x * 1e12:.0f}"


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--netlist", default=str(CELLS / "pulsegen.sch.spice"), help="pulsegen netlist")
    ap.add_argument("--enable", default=str(CELLS / "enable.sch.spice"))
    ap.add_argument("--carry", default=str(CELLS / "cmmf_carry.sch.spice"))
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("--vdds", default="1.8,1.2")
    ap.add_argument("--eno-load", type=float, default=10.0)
    ap.add_argument("--out")
    a = ap.parse_args()
    a.vdds = [float(x) for x in a.vdds.split(",")]
    wd = Path(a.out or tempfile.mkdtemp(prefix="ixpulse_"))
    wd.mkdir(parents=True, exist_ok=True)
    cells = {"pulsegen": load(a.netlist, "pulsegen"), "enable": load(a.enable, "enable"),
             "cmmf_carry": load(a.carry, "cmmf_carry")}
    names = {k: v[1] for k, v in cells.items()}
    corners = a.corners.split(",")
    with ThreadPoolExecutor(len(corners)) as ex:
        futs = {c: ex.submit(simulate, a, cells, c, wd) for c in corners}
    lines, rep, ok = [], [], True
    for c in corners:
        try:
            W = futs[c].result()
        except Exception as e:
            lines += [f"FAIL pulse_bench pulsegen {c} {v:g}: {e}" for v in a.vdds]
            ok = False
            continue
        for v in a.vdds:
            res, info = check(W, v, c, names)
            lines += list(res.values())
            ok &= all(l.startswith("PASS") for l in res.values())
            rep.append(f"{c} {v:g} V: t_eval {ps(info['t_eval'])} ps, PC delay {ps(info.get('pc_delay'))} ps, "
                       f"PC width {'/'.join(ps(x) for x in info['width'])} ps, C2 CO 90 % "
                       f"{'/'.join(ps(x) for x in info['co90'])} ps, ENO {'/'.join(ps(x) for x in info['eno'])} ps"
                       " (times from EN 50 %, per cycle)")
    for r in rep:
        print("info: " + r, file=sys.stderr)
    return tb.finish(lines, rep, ok, wd, a.out)


if __name__ == "__main__":
    sys.exit(main())
