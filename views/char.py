#!/usr/bin/env python3
"""ixslice characterisation: ngspice on the extracted R+C netlist -> JSON of measured tables.

  python3 views/char.py --cell C --corner tt|ss --netlist X.rc.spice --out X.json [--points FILE]

One ngspice process per (cell, corner): the kit models load once, then a .control loop
runs one short transient per sweep point (alter of PWL sources and load caps).
Parallel copies in one transient were tried and rejected: with staggered edges the
step count grows with the copy count (50 copies: 16 s against 0.12 s for one).

Conventions (same as the kit Liberty): delays 50%-50%, transitions 20%-80% (raw, slew
derate 1.0), input edges are linear ramps whose 20-80% time is the table slew.
Internal energy = supply energy of the event - C_load*VDD^2/2 (the kit's split).
Units in the JSON: ns, pF, pJ, nW.

--points FILE: instead of the tables, simulate the (slew, load) points listed in FILE
(lines "arc slew_ns load_pF") and write their measured values (used by the re-simulation
check, views/resim.py).
"""
import argparse, json, os, re, subprocess, sys, tempfile, time
from pathlib import Path

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = {"tt": {"lib": "tt", "vdd": 1.8, "temp": 25.0, "name": "tt_025C_1v80"},
           "ss": {"lib": "ss", "vdd": 1.6, "temp": 100.0, "name": "ss_100C_1v60"}}

# Table axes (ns, pF). Loads scale with the drive of the output stage.
SLEWS = [0.01, 0.04, 0.1, 0.25, 0.6, 1.5]
LOADS = {
    "ctrl_drv_1": [0.0005, 0.002, 0.005, 0.012, 0.03, 0.07],
    "ctrl_drv_4": [0.001, 0.005, 0.015, 0.04, 0.1, 0.25],
    "cmmf_carry": [0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06],
}
CSLEWS = [0.02, 0.15, 0.6]        # constraint axes (related PC slew x data slew)
CMMF_OTHER_LOAD = 0.002           # pF on the output that is not being characterised
CMMF_CON_LOAD = 0.002             # pF on CO and CON in constraint runs
PUSHOUT = 1.10                    # setup criterion: PC->CO delay <= 1.10 x its value with early data
GLITCH = 0.2                      # fall setup criterion: CO stays below 0.2*VDD
BISECT = 7                        # bisection steps (2 ns range -> 16 ps, 3 ns -> 23 ps)
# setup search ranges (ns): falling data may arrive well after PC (the latch needs time to flip)
SU_RANGE = {"rise": (-1.0, 1.0), "fall": (-2.5, 0.5)}

COMB = {"ctrl_drv_1": ("A", "X"), "ctrl_drv_4": ("A", "X")}
# Settling time after an input ramp ends (ns) = (0.6 + K * load_pF) * corner factor; every
# window is checked (the output must be within 5% of its rail at the window's end).
SETTLE_K = {"ctrl_drv_1": 30.0, "ctrl_drv_4": 10.0, "cmmf_carry": 40.0}
SETTLE_CORNER = {"tt": 1.0, "ss": 1.7}
STEP = "2p"                       # max time step of the table runs (2 ps: < 1% against 0.25 ps)
CSTEP = "5p"                      # max time step of the constraint searches


def read_ports(netlist, cell):
    text = Path(netlist).read_text()
    lines, cur = [], None
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    for ln in lines:
        t = ln.split()
        if len(t) > 1 and t[0].lower() == ".subckt" and t[1] == cell:
            return [p for p in t[2:] if "=" not in p]
    raise SystemExit(f"char: no .subckt {cell} in {netlist}")


def inst(cell, ports, nodes):
    """Instance line; power ports to the shared rails, unknown ports (VSUBS) to ground."""
    m = {"VPWR": "vp", "VGND": "0", "VPB": "vpb", "VNB": "0"}
    m.update(nodes)
    return "x1 " + " ".join(m.get(p, "0") for p in ports) + f" {cell}"


def pwl(pts):
    return "[ " + " ".join(pts) + " ]"


class Deck:
    def __init__(self, cell, corner, netlist):
        self.c = CORNERS[corner]
        self.corner = corner
        self.cell, self.netlist = cell, netlist
        self.ports = read_ports(netlist, cell)
        self.v = self.c["vdd"]
        self.body, self.ctrl = [], []

    def head(self):
        v = self.v
        return [f"* ixslice characterisation {self.cell} {self.c['name']}",
                f'.lib "{MODELS}" {self.c["lib"]}', f".include {self.netlist}",
                f".temp {self.c['temp']}", f"vp vp 0 {v}", f"vpb vpb 0 {v}",
                ".options savecurrents=0"]

    def text(self):
        return "\n".join(self.head() + self.body + [".control", "set noaskquit", "set numdgt=7"]
                         + self.ctrl + ["quit", ".endc", ".end"]) + "\n"

    # helpers for the control part
    def ramp(self, t0, slew, up):
        """PWL point list pieces for a ramp starting at t0 (s) with 20-80% time slew (s)."""
        r = slew / 0.6
        a, b = (0.0, self.v) if up else (self.v, 0.0)
        return [f"{t0:.6e} {a}", f"{t0 + r:.6e} {b}"]


def run_ngspice(deck_text, workdir, tag):
    wd = Path(workdir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    sp = wd / f"{tag}.sp"
    sp.write_text(deck_text)
    t0 = time.time()
    p = subprocess.run(["ngspice", "-b", str(sp)], capture_output=True, text=True, cwd=wd)
    (wd / f"{tag}.log").write_text(p.stdout + p.stderr)
    res = []
    for ln in p.stdout.splitlines():
        if ln.startswith("RES "):
            res.append(ln.split()[1:])
    return res, time.time() - t0


def num(s):
    try:
        return float(s)
    except ValueError:
        return None


# ------------------------------------------------------------------ combinational buffers
def settle(d, load):
    return (0.6 + SETTLE_K[d.cell] * load) * SETTLE_CORNER[d.corner] * 1e-9


def comb_deck(d, points):
    """points: list of (tag, slew_ns, load_pF). Each: one tran with a rise and a fall of A."""
    ip, op = COMB[d.cell]
    v = d.v
    d.body += [f"vin in 0 pwl(0 0 1n 0 1.1n {v})",
               inst(d.cell, d.ports, {ip: "in", op: "out"}), "cl out 0 1f"]
    h, l8, l2 = v / 2, 0.8 * v, 0.2 * v
    for tag, s, c in points:
        r = s * 1e-9 / 0.6
        t1 = 0.1e-9
        t2 = t1 + r + settle(d, c)
        t3 = t2 + r + settle(d, c)
        pts = ["0 0", f"{t1:.6e} 0", f"{t1 + r:.6e} {v}", f"{t2:.6e} {v}", f"{t2 + r:.6e} 0"]
        d.ctrl += [f"alter @vin[pwl] = {pwl(pts)}", f"alter cl = {c * 1e-12:.6e}",
                   f"tran {STEP} {t3:.6e}",
                   f"meas tran dr TRIG v(in) VAL={h} RISE=1 TARG v(out) VAL={h} RISE=1",
                   f"meas tran df TRIG v(in) VAL={h} FALL=1 TARG v(out) VAL={h} FALL=1",
                   f"meas tran tr TRIG v(out) VAL={l2} RISE=1 TARG v(out) VAL={l8} RISE=1",
                   f"meas tran tf TRIG v(out) VAL={l8} FALL=1 TARG v(out) VAL={l2} FALL=1",
                   f"meas tran er INTEG i(vp) FROM=0 TO={t2:.6e}",
                   f"meas tran ef INTEG i(vp) FROM={t2:.6e} TO={t3:.6e}",
                   f"meas tran qr INTEG i(vin) FROM=0 TO={t2:.6e}",
                   f"meas tran qf INTEG i(vin) FROM={t2:.6e} TO={t3:.6e}",
                   f"meas tran vr FIND v(out) AT={t2 - 1e-12:.6e}", f"meas tran vf FIND v(out) AT={t3 - 1e-12:.6e}",
                   f"let ok = (vr gt {0.95 * v:.4g}) and (vf lt {0.05 * v:.4g})",
                   f'echo "RES {tag} $&dr $&df $&tr $&tf $&er $&ef $&qr $&qf $&ok"', "destroy all"]
    for st, val in (("lo", 0.0), ("hi", v)):
        d.ctrl += [f"alter @vin[pwl] = [ 0 {val} 1e-9 {val} ]", "op",
                   f'let lk = -i(vp)', f'echo "RES leak_{st} $&lk"', "destroy all"]


def comb_tables(d, res):
    v = d.v
    out = {"kind": "comb", "slews": SLEWS, "loads": LOADS[d.cell]}
    rows = {r[0]: [num(x) for x in r[1:]] for r in res}
    names = ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"]
    tabs = {n: [] for n in names}
    qr, qf = [], []
    for i, s in enumerate(SLEWS):
        row = {n: [] for n in names}
        for j, c in enumerate(LOADS[d.cell]):
            m = rows.get(f"g_{i}_{j}")
            if not m or None in m or m[-1] != 1:
                raise SystemExit(f"char: {d.cell} point {i},{j} failed or did not settle: {m}")
            dr, df, tr, tf, er, ef, q1, q2, _ = m
            half = 0.5 * c * v * v                            # pJ (pF * V^2)
            row["cell_rise"].append(dr * 1e9); row["cell_fall"].append(df * 1e9)
            row["rise_transition"].append(tr * 1e9); row["fall_transition"].append(tf * 1e9)
            row["rise_power"].append(-er * v * 1e12 - half); row["fall_power"].append(-ef * v * 1e12 - half)
            qr.append(-q1 / v * 1e12); qf.append(q2 / v * 1e12)
        for n in names:
            tabs[n].append(row[n])
    out["tables"] = tabs
    ip, _ = COMB[d.cell]
    out["pin_cap"] = {ip: {"rise": sum(qr) / len(qr), "fall": sum(qf) / len(qf)}}
    out["leak"] = {f"!{ip}": rows["leak_lo"][0] * v * 1e9, ip: rows["leak_hi"][0] * v * 1e9}
    return out


# ------------------------------------------------------------------ cmmf_carry
def cmmf_nodes():
    return {"A": "a", "B": "b", "C": "c", "EN": "en", "PC": "pc", "CO": "co", "CON": "con"}


def cmmf_body(d):
    v = d.v
    d.body += [f"va a 0 pwl(0 {v} 1n {v})", f"vb b 0 pwl(0 {v} 1n {v})", "vc c 0 pwl(0 0 1n 0)",
               f"ven en 0 pwl(0 0 1n 0 1.1n {v})", f"vpc pc 0 pwl(0 0 1n 0 1.1n {v})",
               inst(d.cell, d.ports, cmmf_nodes()), "clco co 0 1f", "clcon con 0 1f"]


def cmmf_timing(d, points):
    """points: (tag, slew_ns, load_pF, which), which = CO or CON (the loaded output; the other
    one carries CMMF_OTHER_LOAD). A=B=1, C=0. EN rises at 0.1 ns (50 ps), PC rises at 0.4 ns
    (slew s) -> CO rises / CON falls; PC falls; EN falls (slew s) -> CO falls / CON rises."""
    v = d.v
    h, l8, l2 = v / 2, 0.8 * v, 0.2 * v
    for tag, s, c, which in points:
        r = s * 1e-9 / 0.6
        st = settle(d, c)
        tpc = 0.4e-9
        tpcf = tpc + r + st                 # PC falls
        ten = tpcf + r + 0.3e-9             # EN falls
        tend = ten + r + st
        en = ["0 0", "0.1e-9 0", f"0.1833e-9 {v}", f"{ten:.6e} {v}", f"{ten + r:.6e} 0"]
        pc = ["0 0", f"{tpc:.6e} 0", f"{tpc + r:.6e} {v}", f"{tpcf:.6e} {v}", f"{tpcf + r:.6e} 0"]
        cco, ccon = (c, CMMF_OTHER_LOAD) if which == "CO" else (CMMF_OTHER_LOAD, c)
        o = which.lower()
        if which == "CO":
            tr = [f"meas tran t1 TRIG v(co) VAL={l2} CROSS=1 TARG v(co) VAL={l8} CROSS=1",
                  f"meas tran t2 TRIG v(co) VAL={l8} CROSS=2 TARG v(co) VAL={l2} CROSS=2",
                  f"meas tran v1 FIND v(co) AT={tpcf:.6e}", f"meas tran v2 FIND v(co) AT={tend - 1e-12:.6e}",
                  f"let ok = (v1 gt {0.95 * v:.4g}) and (v2 lt {0.05 * v:.4g})"]
        else:
            tr = [f"meas tran t1 TRIG v(con) VAL={l8} CROSS=1 TARG v(con) VAL={l2} CROSS=1",
                  f"meas tran t2 TRIG v(con) VAL={l2} CROSS=2 TARG v(con) VAL={l8} CROSS=2",
                  f"meas tran v1 FIND v(con) AT={tpcf:.6e}", f"meas tran v2 FIND v(con) AT={tend - 1e-12:.6e}",
                  f"let ok = (v1 lt {0.05 * v:.4g}) and (v2 gt {0.95 * v:.4g})"]
        d.ctrl += [f"alter @ven[pwl] = {pwl(en)}", f"alter @vpc[pwl] = {pwl(pc)}",
                   f"alter @va[pwl] = [ 0 {v} 1e-9 {v} ]", f"alter @vb[pwl] = [ 0 {v} 1e-9 {v} ]",
                   "alter @vc[pwl] = [ 0 0 1e-9 0 ]",
                   f"alter clco = {cco * 1e-12:.6e}", f"alter clcon = {ccon * 1e-12:.6e}",
                   f"tran {STEP} {tend:.6e}",
                   f"meas tran d1 TRIG v(pc) VAL={h} RISE=1 TARG v({o}) VAL={h} CROSS=1",
                   f"meas tran d2 TRIG v(en) VAL={h} FALL=1 TARG v({o}) VAL={h} CROSS=2"] + tr + [
                   f"meas tran e1 INTEG i(vp) FROM=0.3e-9 TO={tpcf:.6e}",
                   f"meas tran e2 INTEG i(vp) FROM={ten - 0.05e-9:.6e} TO={tend:.6e}",
                   f'echo "RES {tag} $&d1 $&d2 $&t1 $&t2 $&e1 $&e2 $&ok"', "destroy all"]


def cmmf_search(d, tag, pin, sclk, sdat, edge, lo, hi):
    """Bisection (BISECT steps) inside ngspice. Returns the smallest passing value.
    edge 'rise' / 'fall': setup of data pin `pin` to PC rising; the searched value is delta (ns):
      the data 50% point lies delta BEFORE the PC 50% point. The other inputs make MAJ = data.
      rise: pass = PC->CO delay <= PUSHOUT x its value with the data high from t = 0.
      fall: pass = max v(CO) while PC is high < GLITCH*VDD (the latch must not flip).
    edge 'mpw': minimum PC high width (50%-50%, ns) with A=B=1, C=0:
      pass = CO ends above 0.8*VDD and PC->CO delay <= PUSHOUT x the long-pulse value."""
    v = d.v
    h = v / 2
    rc, rd = sclk * 1e-9 / 0.6, sdat * 1e-9 / 0.6
    tpc = 1.6e-9 + (rd if edge != "mpw" else 0.0)              # PC ramp start
    t50 = tpc + rc / 2
    stop = tpc + rc + 1.2e-9 * SETTLE_CORNER[d.corner] + max(0.0, -lo) * 1e-9
    pc = ["0 0", f"{tpc:.6e} 0", f"{tpc + rc:.6e} {v}"]
    c = d.ctrl
    if edge == "mpw":
        c += [f"alter @va[pwl] = [ 0 {v} 1e-9 {v} ]", f"alter @vb[pwl] = [ 0 {v} 1e-9 {v} ]",
              "alter @vc[pwl] = [ 0 0 1e-9 0 ]"]
    else:
        others = [p for p in "ABC" if p != pin]
        c += [f"alter @v{others[0].lower()}[pwl] = [ 0 {v} 1e-9 {v} ]",
              f"alter @v{others[1].lower()}[pwl] = [ 0 0 1e-9 0 ]"]
    c += [f"alter @ven[pwl] = [ 0 0 0.1e-9 0 0.1833e-9 {v} ]", f"alter @vpc[pwl] = {pwl(pc)}",
          f"alter clco = {CMMF_CON_LOAD * 1e-12:.6e}", f"alter clcon = {CMMF_CON_LOAD * 1e-12:.6e}"]
    p = pin.lower()
    if edge in ("rise", "mpw"):                                  # reference delay
        if edge == "rise":
            c += [f"alter @v{p}[pwl] = [ 0 {v} 1e-9 {v} ]"]
        c += [f"tran {CSTEP} {stop:.6e}",
              f"meas tran dref TRIG v(pc) VAL={h} RISE=1 TARG v(co) VAL={h} RISE=1",
              'set drefs = "$&dref"', "destroy all", f"let lim = $drefs * {PUSHOUT}"]
    c += [f"let lo = {lo * 1e-9:.6e}", f"let hi = {hi * 1e-9:.6e}", "let k = 0",
          f"while k lt {BISECT}", "let mid = (lo + hi) / 2"]
    if edge == "rise":
        c += [f"let ta = {t50 - rd / 2:.6e} - mid", f"let tb = {t50 + rd / 2:.6e} - mid",
              f"alter @v{p}[pwl] = [ 0 0 $&ta 0 $&tb {v} ]", f"tran {CSTEP} {stop:.6e}", "let dd = 1",
              f"meas tran dd TRIG v(pc) VAL={h} RISE=1 TARG v(co) VAL={h} RISE=1",
              "let ok = dd le lim"]
    elif edge == "fall":
        c += [f"let ta = {t50 - rd / 2:.6e} - mid", f"let tb = {t50 + rd / 2:.6e} - mid",
              f"alter @v{p}[pwl] = [ 0 {v} $&ta {v} $&tb 0 ]", f"tran {CSTEP} {stop:.6e}",
              f"meas tran mx MAX v(co) FROM={tpc:.6e} TO={stop:.6e}", f"let ok = mx lt {GLITCH * v:.4g}"]
    else:
        c += [f"let tf = {t50 - rc / 2:.6e} + mid", f"let tg = tf + {rc:.6e}",
              f"alter @vpc[pwl] = [ 0 0 {tpc:.6e} 0 {tpc + rc:.6e} {v} $&tf {v} $&tg 0 ]",
              f"tran {CSTEP} {stop:.6e}", f"meas tran fin FIND v(co) AT={stop - 1e-12:.6e}", "let dd = 1",
              f"meas tran dd TRIG v(pc) VAL={h} RISE=1 TARG v(co) VAL={h} RISE=1",
              f"let ok = (fin gt {0.8 * v:.4g}) and (dd le lim)"]
    c += ['set oks = "$&ok"', "destroy all", "if $oks", "let hi = mid", "else", "let lo = mid", "end",
          "let k = k + 1", "end", f'echo "RES {tag} $&hi $&lo"']


def cmmf_misc(d):
    """Pin capacitances, PC-pulse energy without a flip, leakage in three states."""
    v = d.v
    r = 0.1e-9 / 0.6
    def pulse(t):
        return f"[ 0 0 {t:.6e} 0 {t + r:.6e} {v} {t + 1e-9:.6e} {v} {t + 1e-9 + r:.6e} 0 ]"
    c = d.ctrl
    # EN high from 0.5 ns, PC low: A, B, C pulse one after the other (no evaluation).
    # Then a PC pulse with MAJ = 0 (no flip), then EN pulses low (precharge of an already high X).
    c += [f"alter @ven[pwl] = [ 0 0 0.5e-9 0 0.6667e-9 {v} 11e-9 {v} {11e-9 + r:.6e} 0 12e-9 0 {12e-9 + r:.6e} {v} ]",
          f"alter @va[pwl] = {pulse(2e-9)}", f"alter @vb[pwl] = {pulse(4e-9)}", f"alter @vc[pwl] = {pulse(6e-9)}",
          f"alter @vpc[pwl] = {pulse(8e-9)}",
          f"alter clco = {CMMF_CON_LOAD * 1e-12:.6e}", f"alter clcon = {CMMF_CON_LOAD * 1e-12:.6e}",
          f"tran {STEP} 14n"]
    for n, (p, t) in enumerate((("va", 2), ("vb", 4), ("vc", 6), ("vpc", 8), ("ven", 11))):
        a0, a1, a2 = t - 0.5, t + 0.9, t + 1.9
        if p == "ven":                                           # falls first, then rises
            c += [f"meas tran qf{n} INTEG i({p}) FROM={a0}n TO={a0 + 0.9}n",
                  f"meas tran qr{n} INTEG i({p}) FROM={a0 + 0.9}n TO={a2}n"]
        else:
            c += [f"meas tran qr{n} INTEG i({p}) FROM={a0}n TO={a1}n",
                  f"meas tran qf{n} INTEG i({p}) FROM={a1}n TO={a2}n"]
    c += ["meas tran epc INTEG i(vp) FROM=7.5n TO=9.9n",
          'echo "RES cap $&qr0 $&qf0 $&qr1 $&qf1 $&qr2 $&qf2 $&qr3 $&qf3 $&qr4 $&qf4 $&epc"',
          "destroy all"]
    # leakage: (1) EN low precharge, inputs 0; (2) EN high, PC low, CO = 0 (after a MAJ=0 pulse);
    # (3) EN high, PC low, CO = 1 (after a MAJ=1 pulse). Average current over the last 2 ns.
    for st, ab, en in (("pre", 0.0, "[ 0 0 1e-9 0 ]"), ("hold0", 0.0, f"[ 0 0 0.5e-9 0 0.6e-9 {v} ]"),
                       ("hold1", v, f"[ 0 0 0.5e-9 0 0.6e-9 {v} ]")):
        c += [f"alter @ven[pwl] = {en}", f"alter @va[pwl] = [ 0 {ab} 1e-9 {ab} ]",
              f"alter @vb[pwl] = [ 0 {ab} 1e-9 {ab} ]", "alter @vc[pwl] = [ 0 0 1e-9 0 ]",
              f"alter @vpc[pwl] = {pulse(1e-9)}", "tran 10p 8n",
              "meas tran il AVG i(vp) FROM=6n TO=8n", "meas tran co FIND v(co) AT=7.99n",
              f'echo "RES leak_{st} $&il $&co"', "destroy all"]


def cmmf_run(d, workdir, tag):
    cmmf_body(d)
    pts = []
    for i, s in enumerate(SLEWS):
        for j, c in enumerate(LOADS[d.cell]):
            for w in ("CO", "CON"):
                pts.append((f"g_{w}_{i}_{j}", s, c, w))
    cmmf_timing(d, pts)
    # Setup: the full 3x3 table for A; B and C at the centre point only (the three inputs are
    # equal parallel nfets on node S), their tables = A's table shifted by their centre offset.
    for i, sc in enumerate(CSLEWS):
        for j, sd in enumerate(CSLEWS):
            for e in ("rise", "fall"):
                cmmf_search(d, f"su_A_{e}_{i}_{j}", "A", sc, sd, e, *SU_RANGE[e])
    for pin in "BC":
        for e in ("rise", "fall"):
            cmmf_search(d, f"su_{pin}_{e}_1_1", pin, CSLEWS[1], CSLEWS[1], e, *SU_RANGE[e])
    for i, sc in enumerate(CSLEWS):                       # a 50-50 width below the ramp time is no pulse
        cmmf_search(d, f"mpw_{i}", "PC", sc, sc, "mpw", sc / 0.6 + 0.001, 2.0)
    cmmf_misc(d)
    res, dt = run_ngspice(d.text(), workdir, tag)
    rows = {r[0]: [num(x) for x in r[1:]] for r in res}
    v = d.v
    out = {"kind": "cmmf", "slews": SLEWS, "loads": LOADS[d.cell], "cslews": CSLEWS}
    T = {}
    for w in ("CO", "CON"):
        t = {k: [] for k in ("pc_d", "pc_t", "en_d", "en_t", "pc_e", "en_e")}
        for i in range(len(SLEWS)):
            row = {k: [] for k in t}
            for j, c in enumerate(LOADS[d.cell]):
                m = rows.get(f"g_{w}_{i}_{j}")
                if not m or None in m or m[-1] != 1:
                    raise SystemExit(f"char: cmmf_carry {w} point {i},{j} failed or did not settle: {m}")
                d1, d2, t1, t2, e1, e2, _ = m
                half = 0.5 * (c + CMMF_OTHER_LOAD) * v * v
                row["pc_d"].append(d1 * 1e9); row["pc_t"].append(t1 * 1e9)
                row["en_d"].append(d2 * 1e9); row["en_t"].append(t2 * 1e9)
                row["pc_e"].append(-e1 * v * 1e12 - half); row["en_e"].append(-e2 * v * 1e12 - half)
            for k in t:
                t[k].append(row[k])
        T[w] = t
    out["tables"] = T

    def search(tag, lo, hi, clamp_lo=False):
        m = rows.get(tag)
        if not m or None in m:
            raise SystemExit(f"char: search {tag} failed: {m}")
        h, l = m
        if clamp_lo and l <= lo * 1e-9 + 1e-13:
            return lo
        if h >= hi * 1e-9 - 1e-13 or l <= lo * 1e-9 + 1e-13:
            raise SystemExit(f"char: search {tag} hit its range ({l}, {h})")
        return h * 1e9
    cons = {}
    for e in ("rise", "fall"):
        a = [[search(f"su_A_{e}_{i}_{j}", *SU_RANGE[e]) for j in range(len(CSLEWS))] for i in range(len(CSLEWS))]
        cons[f"A_{e}"] = a
        for pin in "BC":
            off = search(f"su_{pin}_{e}_1_1", *SU_RANGE[e]) - a[1][1]
            cons[f"{pin}_{e}"] = [[x + off for x in r] for r in a]
    out["setup"] = cons
    out["mpw_pc"] = [search(f"mpw_{i}", CSLEWS[i] / 0.6 + 0.001, 2.0, True) for i in range(len(CSLEWS))]
    cap = rows["cap"]
    names = ["A", "B", "C", "PC", "EN"]
    out["pin_cap"] = {n: {"rise": -cap[2 * k] / v * 1e12, "fall": cap[2 * k + 1] / v * 1e12}
                      for k, n in enumerate(names)}
    # PC pulse with MAJ = 0: supply energy of the whole pulse (no output moves)
    out["pc_noflip_energy"] = -cap[10] * v * 1e12
    lk = {}
    for st in ("pre", "hold0", "hold1"):
        il, co = rows[f"leak_{st}"]
        lk[st] = -il * v * 1e9
        lk[st + "_co"] = co
    if lk["hold1_co"] < 0.8 * v or lk["hold0_co"] > 0.2 * v or lk["pre_co"] > 0.2 * v:
        raise SystemExit(f"char: cmmf_carry leakage states not reached: {lk}")
    out["leak"] = {"!EN": lk["pre"], "EN&!PC&!CO": lk["hold0"], "EN&!PC&CO": lk["hold1"]}
    return out, dt


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cell", required=True)
    ap.add_argument("--corner", required=True, choices=sorted(CORNERS))
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--points", help="file of 'arc slew_ns load_pF' lines (re-simulation mode)")
    a = ap.parse_args()
    d = Deck(a.cell, a.corner, str(Path(a.netlist).resolve()))
    work = Path(a.out).parent / f"{a.cell}_{a.corner}_spice"
    t0 = time.time()
    if a.points:
        pts = [ln.split() for ln in Path(a.points).read_text().splitlines() if ln.strip()]
        if a.cell in COMB:
            comb_deck(d, [(f"p_{k}", float(s), float(c)) for k, (_, s, c) in enumerate(pts)])
            d.ctrl = [x for x in d.ctrl if "leak" not in x]
        else:
            cmmf_body(d)
            cmmf_timing(d, [(f"p_{k}", float(s), float(c), "CON" if arc.endswith("CON") else "CO")
                            for k, (arc, s, c) in enumerate(pts)])
        res, dt = run_ngspice(d.text(), work, "points")
        out = {"points": [[p[0], float(p[1]), float(p[2])] + [num(x) for x in r[1:]] for p, r in zip(pts, res)]}
    elif a.cell in COMB:
        pts = [(f"g_{i}_{j}", s, c) for i, s in enumerate(SLEWS) for j, c in enumerate(LOADS[a.cell])]
        comb_deck(d, pts)
        res, dt = run_ngspice(d.text(), work, "char")
        out = comb_tables(d, res)
    elif a.cell == "cmmf_carry":
        out, dt = cmmf_run(d, work, "char")
    else:
        raise SystemExit(f"char: no recipe for {a.cell}")
    out.update({"cell": a.cell, "corner": CORNERS[a.corner]["name"], "vdd": d.v, "temp": d.c["temp"]})
    Path(a.out).write_text(json.dumps(out, indent=1, sort_keys=True) + "\n")
    print(f"char {a.cell} {a.corner}: {time.time() - t0:.1f} s")


if __name__ == "__main__":
    main()
