#!/usr/bin/env python3
"""ixslice adder-slice datasheets from the EXTRACTED (R+C) netlists, beside the kit cells.

  datasheet.py [--out reports/datasheet] [--work build/work/datasheet] [--jobs 2] [--quick]

Writes <out>/cmmf.md, <out>/mf5.md, <out>/mirror28.md and <out>/cmmf_evaluate.png.

Slices (leaves from build/work/<leaf>/pex/<leaf>.rc.spice, areas from build/mag/<leaf>.mag FIXED_BBOX):
  cmmf     = cmmf_carry + cmmf_sum   (dynamic: EN / PC / PS)
  mf5      = maj3i + mf5_sum         (static; the carry out is the inverted carry CON)
  mirror28 = mirror_co + mirror_s    (static)
Kit references, extracted here with the same Magic R+C recipe (checks/pex.sh) from the kit's .mag:
  sky130_fd_sc_hd__fa_1 beside the slices, sky130_fd_sc_hd__maj3_1 beside the majority leaves
  (maj3i, cmmf_carry, mirror_co).

ONE bench for every block (a block = a slice, fa_1, or a majority leaf alone), all blocks of a
condition in ONE ngspice transient:
  * ideal PWL inputs, 50 ps x T edges (PC/PS 20 ps x T), 5 fF on the carry out and on the sum out
    (nothing else loaded; inside a slice the carry leaf also drives the sum leaf's CON pins);
  * every leaf has its own supply source (VPWR and VPB), every block its own input sources;
  * one add cycle = 4 ns x T: inputs change at 0; EN rises at 0.4 T, PC high 0.6 T .. 0.6 T + pw,
    PS high 0.3 T after PC falls for pw, EN falls 0.3 T after PS (precharge), next cycle at 4 T.
    Static blocks see the same data edges (no clocks). pw = 1 ns x T.
  * cycles: 000,v for v = 000..111 (energy: the v cycle, from the fixed state 000), then
    100,101,100,010,011,010 (carry-in toggles with A != B: both edges of C -> carry, C -> sum).
  * every cycle's outputs are checked against the truth table at the cycle end (a mismatch is
    printed in the datasheet, never hidden).
Measured:
  delay    static: worst of the 4 carry-in (C) 50 % -> carry-out 50 % arcs (both edges);
           cmmf: PC rise 50 % -> CO rise 50 %, worst over the vectors with carry 1
           (and PS rise -> S rise, worst over the vectors with sum 1);
  energy   per add = VDD x supply charge of the block over the v cycle, average over the 8 v;
           "pins" adds VDD x the charge the input sources push into the block's pins
           (what a CMOS driver would draw from its supply; for cmmf it includes EN, PC, PS);
  leakage  one DC operating point per state (all 8 input states; cmmf in precharge, EN=PC=PS=0),
           VDD x supply current, averaged;
  swing    cmmf_carry X (= CON) in the one-input vectors, cmmf_sum X (= SN) in the vectors that
           must not flip (two units on), min/max from EN rise to EN fall; bound of
           checks/sim/logic_bench.py (min >= 0.65 VDD, max <= VDD + 0.15 V).
margins.py (extracted netlists) for cmmf_carry and cmmf_sum: `pulse` and `vmin` at tt 1.8 V and
ss 1.6 V (vmin: 0.6-1.8 V in 0.1 V steps, then 0.02 V steps below the first pass;
timing x30, 30 ns evaluate pulse).
Exit 0 when everything ran (results may still show FAILs), 1 on a bench error.
"""
import argparse, math, os, re, subprocess, sys, time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
import margins  # noqa: E402  (pwl)
import spice  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
KITMAG = Path(PDK_ROOT) / "sky130A/libs.ref/sky130_fd_sc_hd/mag"
CLOAD = 5.0          # fF on every block's carry out and sum out
from margins import SWING_MIN_FRAC, SWING_MAX_OVER, swing_ok  # noqa: E402  (the bound make check applies)
from report_stamp import stamp_md, png_metadata, python_sources, leaf_mags, EXTRACTION  # noqa: E402
# (corner, vdd, T): T stretches the whole cycle (margins.py default tscale for the supply)
# ss 1.2 V at T = 10 as in make check (SIM_LOW): cmmf_sum needs a 4.3 ns evaluate pulse there (extracted)
CONDS = [("tt", 1.8, 1), ("ss", 1.6, 1), ("tt", 1.2, 3), ("ss", 1.2, 10)]
PERIOD = 4000        # ps x T
EN_UP, PC_UP, GAP, EN_DN_AFTER = 400, 600, 300, 300
PW = 1000            # evaluate pulse, ps x T
ENERGY_VECS = list(range(8))
DELAY_SEQ = [0b100, 0b101, 0b100, 0b010, 0b011, 0b010]
SEQ = [x for v in ENERGY_VECS for x in (0, v)] + [0] + DELAY_SEQ
DELAY_BASE = 2 * len(ENERGY_VECS) + 1


def bits(v):
    return (v >> 2) & 1, (v >> 1) & 1, v & 1


def maj(a, b, c):
    return int(a + b + c >= 2)


# ---------------------------------------------------------------- blocks
# leaf instances: (leaf, {port: block net}); block nets: A B C (data), EN PC PS (clocks), others internal
LEAF = {
    "cmmf_carry": {"A": "A", "B": "B", "C": "C", "EN": "EN", "PC": "PC", "CO": "CO", "CON": "CON"},
    "cmmf_sum": {"A": "A", "B": "B", "C": "C", "CON": "CON", "EN": "EN", "PS": "PS", "S": "S", "SN": "SN"},
    "maj3i": {"A": "A", "B": "B", "C": "C", "CON": "CON"},
    "mf5_sum": {"A": "A", "B": "B", "C": "C", "CON": "CON", "S": "S"},
    "mirror_co": {"A": "A", "B": "B", "C": "C", "CO": "CO", "CON": "CON"},
    "mirror_s": {"A": "A", "B": "B", "C": "C", "CON": "CON", "S": "S"},
    "sky130_fd_sc_hd__fa_1": {"A": "A", "B": "B", "CIN": "C", "COUT": "CO", "SUM": "S"},
    "sky130_fd_sc_hd__maj3_1": {"A": "A", "B": "B", "C": "C", "X": "CO"},
}
KIT = ["sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__maj3_1"]
# block: (leaves, carry-out net, carry polarity (1 = MAJ, 0 = !MAJ), sum net or None, dynamic)
BLOCKS = {
    "cmmf": (["cmmf_carry", "cmmf_sum"], "CO", 1, "S", True),
    "mf5": (["maj3i", "mf5_sum"], "CON", 0, "S", False),
    "mirror28": (["mirror_co", "mirror_s"], "CO", 1, "S", False),
    "fa_1": (["sky130_fd_sc_hd__fa_1"], "CO", 1, "S", False),
    "cmmf_carry": (["cmmf_carry"], "CO", 1, None, True),
    "maj3i": (["maj3i"], "CON", 0, None, False),
    "mirror_co": (["mirror_co"], "CO", 1, None, False),
    "maj3_1": (["sky130_fd_sc_hd__maj3_1"], "CO", 1, None, False),
}
SLICES = ["cmmf", "mf5", "mirror28"]


def sources():
    """What the datasheets are made of (checks/sim/report_stamp.py)."""
    return python_sources(__file__) + leaf_mags(*sorted({lf for b in BLOCKS.values() for lf in b[0] if "__" not in lf})) + EXTRACTION


MAJS = ["cmmf_carry", "maj3i", "mirror_co"]


def clocks(blk):
    nets = set()
    for leaf in BLOCKS[blk][0]:
        nets |= {n for n in LEAF[leaf].values() if n in ("EN", "PC", "PS")}
    return [n for n in ("EN", "PC", "PS") if n in nets]


def netlist_of(leaf, work):
    if leaf in KIT:
        return work / "kit" / leaf / f"{leaf}.rc.spice"
    return ROOT / "build" / "work" / leaf / "pex" / f"{leaf}.rc.spice"


def area_um2(leaf):
    mag = KITMAG / f"{leaf}.mag" if leaf in KIT else ROOT / "build" / "mag" / f"{leaf}.mag"
    m = re.search(r"FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)", mag.read_text())
    if not m:
        raise RuntimeError(f"no FIXED_BBOX in {mag}")
    x0, y0, x1, y1 = map(int, m.groups())
    return (x1 - x0) * 0.005 * (y1 - y0) * 0.005, (x1 - x0) * 0.005, (y1 - y0) * 0.005


def extract_kit(work):
    for k in KIT:
        out = netlist_of(k, work)
        if out.exists():
            continue
        r = subprocess.run([str(ROOT / "checks/pex.sh"), k, str(KITMAG / f"{k}.mag"), "/nonexistent",
                            str(out.parent)], capture_output=True, text=True)
        if not r.stdout.startswith("PEX_PASS"):
            raise RuntimeError(f"kit extraction of {k}: {r.stdout.strip()} {r.stderr.strip()[:200]}")


# ---------------------------------------------------------------- deck
def inst_lines(leaf, ports, pfx, supply, netmap):
    nets = {"VPWR": supply, "VGND": "0", **{k: f"{pfx}{v}" for k, v in netmap.items()}}
    nodes, extra, _, _ = spice.connect(ports, nets, f"{pfx}{leaf}_x_")
    return nodes, extra


def schedule(T):
    """events per net: {net: [(t_ps, bit)]}, cycle starts, tstop."""
    ev = {n: [] for n in ("A", "B", "C", "EN", "PC", "PS")}
    starts = []
    P = PERIOD * T
    for k, v in enumerate(SEQ):
        t0 = k * P
        starts.append(t0)
        for n, b in zip("ABC", bits(v)):
            ev[n].append((t0, b))
        pc0 = t0 + PC_UP * T
        ps0 = pc0 + (PW + GAP) * T
        ev["EN"] += [(t0, 0), (t0 + EN_UP * T, 1), (ps0 + (PW + EN_DN_AFTER) * T, 0)]
        ev["PC"] += [(t0, 0), (pc0, 1), (pc0 + PW * T, 0)]
        ev["PS"] += [(t0, 0), (ps0, 1), (ps0 + PW * T, 0)]
    return ev, starts, len(SEQ) * P


def tran_name(c):
    return f"tran_{c[0]}_{c[1]:g}".replace(".", "p")


def tran_deck(corner, vdd, T, blocks, subs_text, ports_of):
    ev, starts, tstop = schedule(T)
    d = [f"* ixslice datasheet {corner} {vdd}", f".lib {LIB} {corner}", ".option temp=27", subs_text]
    vecs = []
    for b in blocks:
        leaves, co, pol, s, dyn = BLOCKS[b]
        pfx = f"{b}_"
        for n in ["A", "B", "C"] + clocks(b):
            tr = (20 if n in ("PC", "PS") else 50) * T
            d.append(f"Vin_{b}_{n} {pfx}{n} 0 dc 0 {margins.pwl(ev[n], vdd, tr, tstop)}")
            vecs.append(f"i(Vin_{b}_{n})")
        for leaf in leaves:
            sup = f"{pfx}{leaf}_vdd"
            d.append(f"Vdd_{b}_{leaf} {sup} 0 {vdd}")
            vecs.append(f"i(Vdd_{b}_{leaf})")
            nodes, extra = inst_lines(leaf, ports_of[leaf][1], pfx, sup, LEAF[leaf])
            d += extra
            d.append(f"X{b}_{leaf} {' '.join(nodes)} {ports_of[leaf][0]}")
        for n in [co] + ([s] if s else []):
            d.append(f"Cl_{b}_{n} {pfx}{n} 0 {CLOAD}f")
        outs = {co} | ({s} if s else set())
        if dyn:
            outs |= {"CON", "CO"} | ({"SN", "S"} if s else set())
        vecs += [f"v({pfx}{n})" for n in sorted(outs)]
    # leakage first: one operating point per input state on this same circuit (clocks at 0 = precharge)
    ctl = [".control"]
    sup = [f"i(Vdd_{b}_{leaf})" for b in blocks for leaf in BLOCKS[b][0]]
    for v in range(8):
        for b in blocks:
            for n, bit in zip("ABC", bits(v)):
                ctl.append(f"alter Vin_{b}_{n} dc={bit * vdd:g}")
        ctl += ["op", f"echo LEAKSTATE {v}"] + [f"print {' '.join(sup[i:i + 16])}" for i in range(0, len(sup), 16)]
    ctl += [f"alter Vin_{b}_{n} dc=0" for b in blocks for n in "ABC"]
    step = 10 * T
    d += ctl + ["set wr_singlescale", "set wr_vecnames", "option numdgt=7",
          f"tran {step}p {tstop}p 0 {20 * T}p", f"wrdata {tran_name((corner, vdd))}.txt {' '.join(vecs)}", ".endc", ".end"]
    return "\n".join(d) + "\n", ev, starts, tstop


def run_ngspice(deck, wd, name):
    """One run through the shared runner (spice.ngspice: one OpenMP thread; margins.py uses it too)."""
    wd.mkdir(parents=True, exist_ok=True)
    (wd / f"{name}.sp").write_text(deck)
    r = spice.ngspice(f"{name}.sp", wd)
    (wd / f"{name}.log").write_text(r.stdout + r.stderr)
    return r


def read_wave(path):
    import numpy as np
    with open(path) as f:
        head = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {h.lower(): data[:, i] for i, h in enumerate(head)}


# ---------------------------------------------------------------- measurements
def integrate(t, y, t0, t1):
    import numpy as np
    m = (t >= t0) & (t <= t1)
    tt, yy = t[m], y[m]
    # add the interpolated end points
    tt = np.concatenate([[t0], tt, [t1]])
    yy = np.concatenate([[np.interp(t0, t, y)], yy, [np.interp(t1, t, y)]])
    return float(np.trapezoid(yy, tt)) if hasattr(np, "trapezoid") else float(np.trapz(yy, tt))


def crossing(t, y, level, t0, t1, rising=None):
    """first time in [t0, t1] where y crosses level (direction optional)."""
    import numpy as np
    i0 = max(int(np.searchsorted(t, t0)) - 1, 0)
    i1 = min(int(np.searchsorted(t, t1)) + 1, len(t))
    for i in range(i0, i1 - 1):
        a, b = y[i] - level, y[i + 1] - level
        if (a < 0 <= b and rising is not False) or (a >= 0 > b and rising is not True):
            tc = t[i] + (t[i + 1] - t[i]) * (-a / (b - a) if b != a else 0)
            if t0 <= tc <= t1:
                return float(tc)
    return None


def measure_tran(blocks, W, vdd, T, ev, starts):
    import numpy as np
    t = W["time"]
    P = PERIOD * T * 1e-12
    res = {}
    for b in blocks:
        leaves, co, pol, s, dyn = BLOCKS[b]
        pfx = f"{b}_"
        r = {"truth": [], "leaf_energy": {}, "energy": None}
        V = lambda n: W[f"v({pfx}{n})".lower()]
        # truth at each cycle end
        for k, v in enumerate(SEQ):
            a, bb, c = bits(v)
            tend = starts[k] * 1e-12 + P * 0.97 if not dyn else \
                starts[k] * 1e-12 + (PC_UP + 2 * PW + GAP + EN_DN_AFTER - 50) * T * 1e-12
            exp = {co: maj(a, bb, c) if pol else 1 - maj(a, bb, c)}
            if s:
                exp[s] = a ^ bb ^ c
            for n, e in exp.items():
                x = float(np.interp(tend, t, V(n)))
                got = 1 if x >= 0.75 * vdd else 0 if x <= 0.25 * vdd else "X"
                if got != e:
                    r["truth"].append(f"cycle {k} ({a}{bb}{c}) {n} exp {e} got {got} ({x:.2f} V)")
        # energy over the v cycles (odd positions in the first 16)
        e_sup, e_pin, per_leaf = [], [], {l: [] for l in leaves}
        for j, v in enumerate(ENERGY_VECS):
            k = 2 * j + 1                      # 000 -> v, then v -> 000: two cycles, halved
            t0, t1 = starts[k] * 1e-12, starts[k] * 1e-12 + 2 * P
            es = 0.0
            for leaf in leaves:
                q = -integrate(t, W[f"i(vdd_{b}_{leaf})".lower()], t0, t1)   # charge out of the source
                per_leaf[leaf].append(q * vdd / 2)
                es += q * vdd / 2
            ep = 0.0
            for n in ["A", "B", "C"] + clocks(b):
                i_out = -W[f"i(vin_{b}_{n})".lower()]
                ep += integrate(t, np.maximum(i_out, 0), t0, t1) * vdd / 2
            e_sup.append(es)
            e_pin.append(ep)
        r["energy"] = sum(e_sup) / 8
        r["energy_pins"] = sum(e_pin) / 8
        r["energy_by_vec"] = e_sup
        r["leaf_energy"] = {l: sum(x) / 8 for l, x in per_leaf.items()}
        # delays
        half = vdd / 2
        arcs, sarcs = [], []
        if not dyn:
            for k in range(DELAY_BASE + 1, len(SEQ)):
                pv, v = SEQ[k - 1], SEQ[k]
                if (pv ^ v) != 1:
                    continue
                tin = starts[k] * 1e-12 + 25 * T * 1e-12
                tend = starts[k] * 1e-12 + P
                tc = crossing(t, V(co), half, tin, tend)
                arcs.append((tc - tin) if tc else float("inf"))
                if s:
                    ts_ = crossing(t, V(s), half, tin, tend)
                    sarcs.append((ts_ - tin) if ts_ else float("inf"))
        else:
            for k, v in enumerate(SEQ):
                a, bb, c = bits(v)
                pc50 = (starts[k] + PC_UP * T + 10 * T) * 1e-12
                if maj(a, bb, c):
                    tc = crossing(t, V("CO"), half, pc50, pc50 + PW * T * 1e-12 + 2 * GAP * T * 1e-12, True)
                    arcs.append((tc - pc50) if tc else float("inf"))
                if s and (a ^ bb ^ c):
                    ps50 = pc50 + (PW + GAP) * T * 1e-12
                    ts_ = crossing(t, V("S"), half, ps50, ps50 + (PW + GAP) * T * 1e-12, True)
                    sarcs.append((ts_ - ps50) if ts_ else float("inf"))
        r["delay"] = max(arcs) if arcs else None
        r["delay_sum"] = max(sarcs) if sarcs else None
        # swing and ratioed current (dynamic blocks)
        if dyn:
            sw = {}
            for node, leaf, cond in (("CON", "cmmf_carry", lambda a, bb, c: a + bb + c == 1),
                                     ("SN", "cmmf_sum", lambda a, bb, c: not (a ^ bb ^ c))):
                if leaf not in leaves:
                    continue
                lo, hi, fight = [], [], []
                lo_v = []
                for k, v in enumerate(SEQ):
                    if k >= DELAY_BASE or not cond(*bits(v)):
                        continue
                    if node == "SN" and v == 0 and k % 2 == 0:
                        continue
                    tu = (starts[k] + EN_UP * T + 50 * T) * 1e-12
                    td = (starts[k] + PC_UP * T + (2 * PW + GAP + EN_DN_AFTER) * T) * 1e-12
                    m = (t >= tu) & (t <= td)
                    lo.append(float(V(node)[m].min()))
                    lo_v.append(f"{v:03b}")
                    hi.append(float(V(node)[m].max()))
                    # supply current in the second half of this leaf's pulse
                    p0 = (starts[k] + PC_UP * T + (0 if leaf == "cmmf_carry" else (PW + GAP) * T)) * 1e-12
                    fight.append(-integrate(t, W[f"i(vdd_{b}_{leaf})".lower()], p0 + PW * T * 0.5e-12,
                                            p0 + PW * T * 0.95e-12) / (PW * T * 0.45e-12))
                sw[leaf] = (min(lo), max(hi), max(fight), lo_v[lo.index(min(lo))])
            r["swing"] = sw
        res[b] = r
    return res


def leak_from_log(text, blocks, vdd):
    """LEAKSTATE v markers, then i(vdd_<block>_<leaf>) = value lines: {block: {leaf: mean power}}."""
    cur, vals = None, {}
    for ln in text.splitlines():
        m = re.match(r"LEAKSTATE (\d)", ln.strip())
        if m:
            cur = int(m.group(1))
            continue
        m = re.match(r"\s*i\((vdd_\S+)\)\s*=\s*([-+\d.eE]+)", ln)
        if m and cur is not None:
            vals[(cur, m.group(1).lower())] = float(m.group(2))
    out = {}
    for b in blocks:
        out[b] = {}
        for leaf in BLOCKS[b][0]:
            xs = [vals.get((v, f"vdd_{b}_{leaf}".lower())) for v in range(8)]
            if None in xs:
                raise RuntimeError(f"no operating point current for {b}/{leaf} at {vdd:g} V")
            out[b][leaf] = sum(-x * vdd for x in xs) / 8
    return out


# ---------------------------------------------------------------- margins.py jobs
def margins_job(args):
    cmd = [sys.executable, str(HERE / "margins.py")] + args
    r = subprocess.run(cmd, capture_output=True, text=True)
    line = (r.stdout.strip().splitlines() or ["FAIL (no output) " + r.stderr[-200:]])[-1]
    info = " ".join(l[6:] for l in r.stderr.splitlines() if l.startswith("info: ") and "run time" not in l)
    return line, info


def pulse_job(cell, corner, vdd, quick):
    line, info = margins_job(["pulse", "--cell", cell, "--netlist", str(netlist_of(cell, None)), "--corner", corner,
                              "--vdd", str(vdd), "--lo", "0.05", "--hi", "2", "--points", "6" if quick else "10",
                              "--res", "0.05"])
    m = re.search(r"min pulse ([\d.]+) ns", line)
    return {"ok": line.startswith("PASS"), "value": float(m.group(1)) if m else None, "line": line, "info": info}


def vmin_job(cell, corner, quick):
    common = ["vmin", "--cell", cell, "--netlist", str(netlist_of(cell, None)), "--corner", corner,
              "--tscale", "30", "--pw", "30"]
    line, info = margins_job(common + ["--vlo", "0.6", "--vhi", "1.8", "--step", "0.1"])
    m = re.search(r"min supply ([\d.]+) V", line)
    if not m:
        return {"ok": False, "value": None, "line": line, "info": info}
    v = float(m.group(1))
    hist = [info]
    if not quick and v > 0.6 + 1e-6:
        line2, info2 = margins_job(common + ["--vlo", f"{v - 0.08:.2f}", "--vhi", f"{v:.2f}", "--step", "0.02"])
        m2 = re.search(r"min supply ([\d.]+) V", line2)
        hist.append(info2)
        if m2:
            v, line = float(m2.group(1)), line2
    return {"ok": line.startswith("PASS"), "value": v, "line": line, "info": " || ".join(hist)}


# ---------------------------------------------------------------- plot
def plot_cmmf(W, vdd, T, starts, png):
    vecs = [(0b001, "one input on (A B C = 001): X stays high, CO = 0"),
            (0b011, "two inputs on (A B C = 011): X falls, latch flips, CO = 1")]
    traces = [("EN", "EN", "tab:gray"), ("PC", "PC", "tab:green"), ("CON", "X = CON", "tab:blue"),
              ("CO", "CO", "tab:red")]
    import numpy as np
    t = W["time"]
    P = PERIOD * T
    ev, _, tstop = schedule(T)
    panels = []
    for v, title in vecs:
        k = 2 * ENERGY_VECS.index(v) + 1
        t0, t1 = starts[k] * 1e-12, (starts[k] + P) * 1e-12
        m = (t >= t0) & (t <= t1)
        ys = {}
        for n, lab, col in traces:
            if n in ("EN", "PC"):   # the ideal source waveform
                pts = [(tt_, b) for tt_, b in ev[n]]
                src = margins.pwl(pts, vdd, (20 if n == "PC" else 50) * T, tstop)
                xy = [x.split() for x in re.findall(r"([\d.]+p [\d.]+)", src)]
                xs = np.array([float(a[:-1]) * 1e-12 for a, _ in xy])
                yv = np.array([float(b) for _, b in xy])
                ys[n] = np.interp(t[m], xs, yv)
            else:
                ys[n] = W[f"v(cmmf_{n})".lower()][m]
        panels.append(((t[m] - t0) * 1e9, ys, title))
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        return plain_png(panels, traces, vdd, png)
    fig, axs = plt.subplots(len(traces), 2, figsize=(11, 7), sharex="col", sharey=True)
    for c, (x, ys, title) in enumerate(panels):
        axs[0][c].set_title(title, fontsize=10)
        for r, (n, lab, col) in enumerate(traces):
            ax = axs[r][c]
            ax.plot(x, ys[n], color=col, lw=1.6)
            ax.set_ylim(-0.15, vdd + 0.25)
            ax.axhline(vdd / 2, color="k", lw=0.5, ls=":")
            ax.grid(alpha=0.3)
            if c == 0:
                ax.set_ylabel(f"{lab} (V)")
            if n == "CON" and c == 0:
                ax.axhline(SWING_MIN_FRAC * vdd, color="tab:blue", lw=0.7, ls="--")
                ax.text(x[-1], SWING_MIN_FRAC * vdd - 0.05, "swing bound 0.65 VDD", ha="right", va="top",
                        fontsize=8, color="tab:blue")
        axs[-1][c].set_xlabel("time in the add cycle (ns)")
    fig.suptitle(f"cmmf_carry (extracted R+C, in the cmmf slice), tt {vdd:g} V, 27 C, PC pulse {PW * T / 1000:g} ns, "
                 f"5 fF on CO", fontsize=11)
    fig.tight_layout()
    fig.savefig(png, dpi=110, metadata=png_metadata("make datasheets", sources()))
    plt.close(fig)


def plain_png(panels, traces, vdd, png):
    """Fallback without matplotlib: the same panels as coloured lines (no text)."""
    import struct, zlib
    Wd, Hd = 1000, 640
    img = [[(255, 255, 255)] * Wd for _ in range(Hd)]
    cols = {"EN": (120, 120, 120), "PC": (40, 160, 40), "CON": (30, 90, 200), "CO": (210, 40, 40)}
    ph = Hd // len(traces)
    for c, (x, ys, _) in enumerate(panels):
        x0, pw_ = c * Wd // 2 + 10, Wd // 2 - 20
        for r, (n, _, _) in enumerate(traces):
            y0 = r * ph
            for xx in range(x0, x0 + pw_):
                img[y0 + ph - 6][xx] = (0, 0, 0)
            prev = None
            for xi, yi in zip(x, ys[n]):
                px = x0 + int(xi / x[-1] * (pw_ - 1))
                py = y0 + ph - 6 - int(max(0, min(yi, vdd)) / vdd * (ph - 16))
                if prev:
                    for s in range(21):
                        qx = prev[0] + (px - prev[0]) * s // 20
                        qy = prev[1] + (py - prev[1]) * s // 20
                        img[qy][qx] = cols[n]
                prev = (px, py)
    raw = b"".join(b"\x00" + bytes(v for p in row for v in p) for row in img)
    chunk = lambda tag, data: struct.pack(">I", len(data)) + tag + data + \
        struct.pack(">I", zlib.crc32(tag + data) & 0xffffffff)
    Path(png).write_bytes(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", Wd, Hd, 8, 2, 0, 0, 0))
                          + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))


# ---------------------------------------------------------------- report
def fmt(x, unit, nd=3):
    if x is None:
        return "-"
    if x == float("inf"):
        return "no edge"
    if unit == "ps" and x >= 100:
        return f"{x:.0f} ps"
    return f"{x:.{nd}g} {unit}"


def cond_name(c):
    return f"{c[0]} {c[1]:g} V"


def write_reports(out, R, L, M, areas, png_ok):
    out.mkdir(parents=True, exist_ok=True)
    fa_area = areas["sky130_fd_sc_hd__fa_1"][0]
    mj_area = areas["sky130_fd_sc_hd__maj3_1"][0]
    conds = CONDS
    bench = (
        "Bench (`checks/sim/datasheet.py`, one ngspice transient per condition with every block in it; "
        "all netlists Magic R+C extractions, the kit cells extracted here with the same recipe from the kit .mag): "
        f"ideal PWL inputs (50 ps edges, PC/PS 20 ps, all x T), {CLOAD:g} fF on the carry out and on the sum out, "
        "27 C. Add cycle 4 ns x T: inputs change at 0, EN rises at 0.4, PC high 0.6..1.6, PS high 1.9..2.9, EN falls "
        "at 3.2 (x T ns); static blocks see the same data edges. T = 1 at 1.8/1.6 V, 3 at tt 1.2 V, 10 at ss 1.2 V "
        "(pulse 1 ns x T; at ss 1.2 V cmmf_sum needs about 4 ns).\n"
        "- **delay**: static blocks: worst of the four carry-in (C) 50 % -> carry-out 50 % arcs, C toggling with "
        "A != B, both edges. cmmf: PC rise 50 % -> CO rise 50 %, worst over the carry-1 vectors (the carry "
        "half is timed by the evaluate pulse, not by C).\n"
        "- **energy**: VDD x supply charge (VPWR + VPB) of the block over the two add cycles 000 -> v -> 000 "
        "(from the fixed state 000 to v and back), halved, averaged over the 8 vectors v; counting the way back "
        "makes it the mean energy of an input transition (an inverting gate charges its output only on one of "
        "the two). **+pins** adds VDD x the charge the ideal input sources push "
        "into the block's pins (what CMOS drivers would draw; for cmmf this includes EN, PC and PS).\n"
        "- **leakage**: DC operating point, VDD x supply current, averaged over the 8 input states "
        "(cmmf in precharge: EN = PC = PS = 0).\n")

    def perf_rows(names, label):
        rows = ["| block | " + " | ".join(f"{cond_name(c)}" for c in conds) + " |",
                "|---|" + "---|" * len(conds)]
        for what, key, unit, scale, nd in (("delay", "delay", "ps", 1e12, 3), ("energy / add", "energy", "fJ", 1e15, 3),
                                           ("energy / add +pins", "energy_pins+", "fJ", 1e15, 3),
                                           ("leakage", "leak", "nW", 1e9, 3)):
            for n in names:
                cells = []
                for c in conds:
                    r = R[c][n]
                    if key == "leak":
                        x = sum(L[c][n].values())
                    elif key == "energy_pins+":
                        x = r["energy"] + r["energy_pins"]
                    else:
                        x = r[key]
                    cells.append(fmt(None if x is None else (x * scale if x != float("inf") else x), unit, nd))
                rows.append(f"| {what}: {label.get(n, n)} | " + " | ".join(cells) + " |")
        return rows

    for sl in SLICES:
        leaves = BLOCKS[sl][0]
        maj_leaf = leaves[0]
        lines = [f"# {sl} adder slice: datasheet", "",
                 "Generated by `make datasheets` (checks/sim/datasheet.py); do not edit."] + stamp_md("make datasheets", sources()) + ["",
                 "## Area (FIXED_BBOX)", "", "| cell | W x H (um) | area (um^2) |", "|---|---|---|"]
        tot = 0.0
        for lf in leaves:
            a, w, h = areas[lf]
            tot += a
            lines.append(f"| {lf} | {w:.2f} x {h:.2f} | {a:.2f} |")
        lines.append(f"| **{sl} slice** | | **{tot:.2f}** ({tot / fa_area:.2f} x fa_1) |")
        a, w, h = areas["sky130_fd_sc_hd__fa_1"]
        lines.append(f"| sky130_fd_sc_hd__fa_1 | {w:.2f} x {h:.2f} | {a:.2f} |")
        a, w, h = areas["sky130_fd_sc_hd__maj3_1"]
        lines.append(f"| sky130_fd_sc_hd__maj3_1 | {w:.2f} x {h:.2f} | {a:.2f} |")
        carry_txt = {"cmmf": "PC -> CO", "mf5": "C -> CON (inverted carry; the slice has no CO)",
                     "mirror28": "C -> CO"}[sl]
        lines += ["", f"## Slice vs sky130_fd_sc_hd__fa_1 (carry delay: {carry_txt}; fa_1: CIN -> COUT)", ""]
        lines += perf_rows([sl, "fa_1"], {})
        sum_txt = "PS -> S" if sl == "cmmf" else "C -> S"
        lines += ["", f"Sum delay ({sum_txt}; fa_1: CIN -> SUM): " + "; ".join(
            f"{cond_name(c)}: {fmt(R[c][sl]['delay_sum'] * 1e12, 'ps')} vs {fmt(R[c]['fa_1']['delay_sum'] * 1e12, 'ps')}"
            for c in conds) + ".", ""]
        lines.append("Energy per add by leaf (supply only): " + "; ".join(
            f"{cond_name(c)}: " + ", ".join(f"{lf} {R[c][sl]['leaf_energy'][lf] * 1e15:.3g} fJ" for lf in leaves)
            for c in conds) + ".")
        lines += ["", f"## Majority leaf {maj_leaf} vs sky130_fd_sc_hd__maj3_1 (alone, {CLOAD:g} fF on the carry out "
                  f"only; area {areas[maj_leaf][0]:.2f} vs {mj_area:.2f} um^2)", ""]
        lines += perf_rows([maj_leaf, "maj3_1"], {})
        bad = [f"{cond_name(c)} {n}: " + "; ".join(R[c][n]["truth"][:3]) for c in conds
               for n in (sl, "fa_1", maj_leaf, "maj3_1") if R[c][n]["truth"]]
        lines += ["", "Truth table at every cycle end: " + ("all correct." if not bad else "**MISMATCH** " + " | ".join(bad))]
        if sl == "cmmf":
            lines += ["", "## CMMF margins (extracted netlists, checks/sim/margins.py)", "",
                      "| leaf | corner | narrowest evaluate pulse (tt 1.8 V / ss 1.6 V) | lowest supply "
                      "(timing x30, 30 ns pulse) |",
                      "|---|---|---|---|"]
            for lf in ("cmmf_carry", "cmmf_sum"):
                for corner, vdd in (("tt", 1.8), ("ss", 1.6)):
                    p = M[("pulse", lf, corner)]
                    v = M[("vmin", lf, corner)]
                    ps = f"{p['value']:.3g} ns" if p["ok"] else f"FAIL: {p['line'][:80]}"
                    vs = f"{v['value']:.2f} V" if v["ok"] else f"FAIL: {v['line'][:80]}"
                    lines.append(f"| {lf} | {corner} | {ps} at {vdd:g} V | {vs} |")
            lines += ["", "pulse: bisection at 50 % width over all 8 vectors with the hold test, 5 % bracket; "
                      "vmin: 0.6-1.8 V in 0.1 V steps, then 0.02 V steps below the first pass (logic only, no swing "
                      "bound).", "",
                      "## Swing of the current-summing node X (cmmf slice, evaluate phase EN rise .. EN fall)", "",
                      f"Bound (checks/sim/margins.py --check-swing and logic_bench.py, in make check for both halves at all four conditions): min >= {SWING_MIN_FRAC} VDD, max <= VDD + {SWING_MAX_OVER} V. "
                      "cmmf_carry: one input on (001, 010, 100). cmmf_sum: the vectors that must not flip "
                      "(two units on: 000 with CON, 011, 101, 110). Ratioed current: mean supply current of "
                      "the leaf in the second half of its pulse (worst vector); it flows as long as the pulse is "
                      "high, so it scales the energy with the pulse width.", "",
                      "| leaf | condition | X min (vector A B C) | X max | within bound | ratioed current |", "|---|---|---|---|---|---|"]
            for lf in ("cmmf_carry", "cmmf_sum"):
                for c in conds:
                    lo, hi, fi, lv = R[c]["cmmf"]["swing"][lf]
                    vdd = c[1]
                    ok = swing_ok(lo, hi, vdd)
                    lines.append(f"| {lf} | {cond_name(c)} | {lo:.3f} V = {lo / vdd:.3f} VDD ({lv}) | {hi:.3f} V | "
                                 f"{'yes' if ok else '**no**'} | {fi * 1e6:.0f} uA |")
            if png_ok:
                lines += ["", "![CMMF evaluate waveforms](cmmf_evaluate.png)", "",
                          "`cmmf_evaluate.png`: EN, PC, X (= CON) and CO of cmmf_carry in the slice at tt 1.8 V, "
                          "one-input vector (001) and two-input vector (011)."]
        lines += ["", "## Bench", "", bench]
        (out / f"{sl}.md").write_text("\n".join(lines).rstrip() + "\n")


# ---------------------------------------------------------------- main
def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", default=str(ROOT / "reports" / "datasheet"))
    ap.add_argument("--work", default=str(ROOT / "build" / "work" / "datasheet"))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--quick", action="store_true", help="coarser margins sweeps (for a try-out)")
    ap.add_argument("--no-margins", action="store_true")
    a = ap.parse_args()
    t_start = time.time()
    out, work = Path(a.out), Path(a.work)
    work.mkdir(parents=True, exist_ok=True)
    leaves = sorted({l for b in BLOCKS.values() for l in b[0]})
    for lf in leaves:
        if lf not in KIT and not netlist_of(lf, work).exists():
            print(f"FAIL datasheets: no extracted netlist {netlist_of(lf, work)} (run make pex/{lf})")
            return 1
    extract_kit(work)
    ports_of, texts = {}, []
    for lf in leaves:
        sub, subs, opts = spice.read_spice(netlist_of(lf, work))
        if lf.lower() not in subs:
            raise RuntimeError(f"no .subckt {lf} in {netlist_of(lf, work)}")
        ports_of[lf] = subs[lf.lower()]
        texts.append("\n".join(opts + [sub]))
    subs_text = "\n".join(texts)
    areas = {lf: area_um2(lf) for lf in leaves}
    blocks = list(BLOCKS)

    jobs = []
    for c in CONDS:
        deck, ev, starts, tstop = tran_deck(c[0], c[1], c[2], blocks, subs_text, ports_of)
        jobs.append(("tran", c, deck, ev, starts))
    if not a.no_margins:
        for lf in ("cmmf_carry", "cmmf_sum"):
            for corner, vdd in (("tt", 1.8), ("ss", 1.6)):
                jobs.append(("pulse", (lf, corner, vdd), None, None, None))
                jobs.append(("vmin", (lf, corner), None, None, None))

    def run(job):
        kind, c, deck, ev, starts = job
        t0 = time.time()
        if kind == "tran":
            name = tran_name(c)
            (work / f"{name}.txt").unlink(missing_ok=True)
            r = run_ngspice(deck, work, name)
            if not (work / f"{name}.txt").exists():
                raise RuntimeError(f"ngspice {name} failed: {r.reason() or 'no waveform'} (see {work / name}.log)")
            return kind, c, time.time() - t0
        if kind == "pulse":
            return kind, c, (pulse_job(c[0], c[1], c[2], a.quick), time.time() - t0)
        return kind, c, (vmin_job(c[0], c[1], a.quick), time.time() - t0)

    # longest first
    order = {"vmin": 0, "pulse": 1, "tran": 2}
    jobs.sort(key=lambda j: order[j[0]])
    results = {}
    with ThreadPoolExecutor(a.jobs) as ex:
        for kind, c, val in ex.map(run, jobs):
            results[(kind, c)] = val
    R, L, M = {}, {}, {}
    png_ok = False
    for kind, c, deck, ev, starts in jobs:
        if kind != "tran":
            continue
        corner, vdd, T = c
        wname = f"{tran_name(c)}.txt"
        W = read_wave(work / wname)
        if W["time"][-1] < 0.999 * len(SEQ) * PERIOD * T * 1e-12:
            raise RuntimeError(f"transient {wname} stopped early (see {work})")
        R[c] = measure_tran(blocks, W, vdd, T, ev, starts)
        if corner == "tt" and vdd == 1.8:
            out.mkdir(parents=True, exist_ok=True)
            plot_cmmf(W, vdd, T, starts, out / "cmmf_evaluate.png")
            png_ok = True
        L[c] = leak_from_log((work / f"{tran_name(c)}.log").read_text(), blocks, vdd)
    for k, v in results.items():
        if k[0] in ("pulse", "vmin"):
            key = (k[0], k[1][0], k[1][1])
            M[key] = v[0]
    if a.no_margins:
        for lf in ("cmmf_carry", "cmmf_sum"):
            for corner in ("tt", "ss"):
                for kind in ("pulse", "vmin"):
                    M[(kind, lf, corner)] = {"ok": False, "value": None, "line": "not run (--no-margins)"}
    write_reports(out, R, L, M, areas, png_ok)
    # console summary
    for c in CONDS:
        for b in blocks:
            r = R[c][b]
            print(f"info: {cond_name(c):10s} {b:10s} delay {fmt(r['delay'] and r['delay'] * 1e12, 'ps'):>10s} "
                  f"E {r['energy'] * 1e15:7.2f} fJ (+pins {(r['energy'] + r['energy_pins']) * 1e15:7.2f}) "
                  f"leak {sum(L[c][b].values()) * 1e9:8.3f} nW" + (" TRUTH MISMATCH" if r["truth"] else ""))
    for k, v in sorted(M.items()):
        print(f"info: {k[0]} {k[1]} {k[2]}: {v['value']} ({v['line'][:100]})")
    for k, v in sorted(results.items(), key=lambda kv: str(kv[0])):
        dt = v if isinstance(v, float) else v[1]
        print(f"info: job {k[0]} {k[1]}: {dt:.1f} s")
    print(f"PASS datasheets: {', '.join(f'{s}.md' for s in SLICES)} in {out} ({time.time() - t_start:.0f} s)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuntimeError as ex:
        print(f"FAIL datasheets: {ex}")
        sys.exit(1)
