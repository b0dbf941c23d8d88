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
import argparse, json, math, os, re, subprocess, sys, tempfile, time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "checks" / "sim"))
import spice  # noqa: E402  (the one ngspice runner: one OpenMP thread)

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = {"tt": {"lib": "tt", "vdd": 1.8, "temp": 25.0, "name": "tt_025C_1v80"},
           "ss": {"lib": "ss", "vdd": 1.6, "temp": 100.0, "name": "ss_100C_1v60"}}

# Table axes (ns, pF), 5x5 for every cell (CI time). Loads scale with the drive of the output stage.
SLEWS = [0.01, 0.05, 0.2, 0.6, 1.5]
LOCAL = [0.0005, 0.002, 0.005, 0.012, 0.03]   # adders, dly_trim, enable: local nets (60 fF gave >1.2 ns transitions)
LOADS = {
    "ctrl_drv_1": [0.0005, 0.003, 0.01, 0.03, 0.07],
    "ctrl_drv_4": [0.001, 0.006, 0.025, 0.08, 0.25],
    "ctrl_drv_16": [0.004, 0.02, 0.08, 0.3, 1.0],
    "cmmf_carry": [0.0005, 0.002, 0.006, 0.02, 0.06],
    "pulsegen": [0.0005, 0.002, 0.005, 0.012, 0.025],   # PC stays local (a few CMMF + enable)
}
LOADS["pulsegen_sum"] = LOADS["pulsegen"]                # PS: one cmmf_sum
LOADS["cmmf_sum"] = LOADS["cmmf_carry"]
for _c in ("maj3i", "mirror_co", "mf5_sum", "mirror_s", "dly_trim_1_2_4", "enable", "tdc_latch"):
    LOADS[_c] = LOCAL
CSLEWS = [0.02, 0.15, 0.6]        # constraint axes (related PC slew x data slew)
CMMF_OTHER_LOAD = 0.002           # pF on the output that is not being characterised
CMMF_CON_LOAD = 0.002             # pF on CO and CON in constraint runs
PUSHOUT = 1.10                    # setup criterion: PC->CO delay <= 1.10 x its value with early data
GLITCH = 0.2                      # fall setup criterion: CO stays below 0.2*VDD
BISECT = 7                        # bisection steps (2 ns range -> 16 ps, 3 ns -> 23 ps)
# setup search ranges (ns): falling data may arrive well after PC (the latch needs time to flip)
SU_RANGE = {"rise": (-1.0, 1.0), "fall": (-1.5, 0.5)}

# Combinational arcs: cell -> [(input, side values of the other inputs, {output: sense})];
# the side values make the output follow (sense +1) or invert (-1) the input.
MAJ_SIDE = {"A": {"B": 1}, "B": {"A": 1}, "C": {"A": 1}}
MF5_SIDE = {"A": {"CON": 1}, "B": {"CON": 1}, "C": {"CON": 1}, "CON": {"A": 1}}
COMB = {
    "ctrl_drv_1": [("A", {}, {"X": 1})],
    "ctrl_drv_4": [("A", {}, {"X": 1})],
    "ctrl_drv_16": [("A", {}, {"X": 1})],
    "maj3i": [(p, MAJ_SIDE[p], {"CON": -1}) for p in "ABC"],
    "mirror_co": [(p, MAJ_SIDE[p], {"CO": 1, "CON": -1}) for p in "ABC"],
    "mf5_sum": [(p, MF5_SIDE[p], {"S": 1}) for p in ("A", "B", "C", "CON")],
    "mirror_s": [(p, MF5_SIDE[p], {"S": 1}) for p in ("A", "B", "C", "CON")],
    # trim code T2 T1 T0 = 000 (fastest); the trim bits are static inputs (pin cap only)
    "dly_trim_1_2_4": [("IN", {}, {"OUT": 1})],
    # the latch's transparent D -> Q (STOP low); its other arcs: latch_run
    "tdc_latch": [("D", {"STOP": 0}, {"Q": 1})],
}
COMB_STATIC = {"dly_trim_1_2_4": ["T0", "T1", "T2"], "tdc_latch": ["STOP"]}
MAJ3 = "(A&B)|(C&(A|B))"
MF5 = "(CON&(A|B|C))|(A&B&C)"
COMB_FUNC = {"ctrl_drv_1": {"X": "A"}, "ctrl_drv_4": {"X": "A"}, "ctrl_drv_16": {"X": "A"},
             "maj3i": {"CON": f"!({MAJ3})"}, "mirror_co": {"CO": MAJ3, "CON": f"!({MAJ3})"},
             "mf5_sum": {"S": MF5}, "mirror_s": {"S": MF5}, "dly_trim_1_2_4": {"OUT": "IN"}}
COMB_OTHER_LOAD = 0.002           # pF on the outputs that are not swept (mirror_co)
SEQ = ("pulsegen", "pulsegen_sum", "enable")
# Latches: data, enable (transparent while low), output; setup/hold search ranges (ns)
LATCH = {"tdc_latch": {"d": "D", "en": "STOP", "q": "Q"}}
LATCH_RANGE = (-1.0, 1.0)
LATCH_MPW_HI = 3.0                # longest enable-low pulse tried (ns; the slowest ramp alone is 1 ns)
PULSE = ("pulsegen", "pulsegen_sum")   # same recipe; pulsegen_sum's pulse is ~2.8x longer
# Self-timed latches: data inputs, evaluate pulse, outputs, the evaluate input values used for
# the delay tables (the slowest flip: just enough pull-down current), and per data pin the
# side values that make the latch function equal that pin (setup searches).
CMMF = {
    "cmmf_carry": {"data": ["A", "B", "C"], "clk": "PC", "q": "CO", "qn": "CON",
                   "on": {"A": 1, "B": 1, "C": 0}, "next_state": "IQ | (A & B) | (A & C) | (B & C)",
                   "side": MAJ_SIDE},
    "cmmf_sum": {"data": ["A", "B", "C", "CON"], "clk": "PS", "q": "S", "qn": "SN",
                 "on": {"A": 1, "B": 0, "C": 0, "CON": 1},
                 "next_state": "IQ | (CON & (A | B | C)) | (A & B & C)", "side": MF5_SIDE},
}
# Settling time after an input ramp ends (ns) = (base + K * load_pF) * corner factor; every
# window is checked (the output must be within 5% of its rail at the window's end).
SETTLE_K = {"ctrl_drv_1": (0.6, 30.0), "ctrl_drv_4": (0.6, 10.0), "ctrl_drv_16": (0.6, 3.0),
            "cmmf_carry": (0.6, 40.0), "cmmf_sum": (2.5, 40.0), "maj3i": (0.6, 40.0),
            "mirror_co": (0.6, 40.0), "mf5_sum": (0.6, 40.0), "mirror_s": (0.6, 40.0),
            "dly_trim_1_2_4": (0.8, 40.0), "pulsegen": (1.2, 20.0), "pulsegen_sum": (4.5, 20.0),
            "enable": (1.2, 40.0), "tdc_latch": (0.6, 40.0)}
SETTLE_CORNER = {"tt": 1.0, "ss": 1.7}
SETTLE_RETRY = 4.0                # a point that did not settle runs once more with 4x the window
# Max time step 5 ps for every run. Against 2 ps (mf5_sum ss, R+C netlist, points slew/load
# 0.01 ns/0.5 fF, 0.2 ns/5 fF, 1.5 ns/30 fF): delays within 0.1%, transitions within 0.5%,
# energies within 0.6%, at a fraction of the CPU time (2 ps: 1.4 ms per point and up to 5600
# points per transient; 5 ps: 2300). 10 ps moved the fastest transition by 1.5%.
STEP = "5p"
# The setup / pulse-width searches of the CMMF halves (hundreds of long transients at ss) run at
# SEARCH_STEP: against 5 ps (cmmf_sum, tt and ss) every searched value moved by less than
# the bisection's resolution (see views/README.md).
SEARCH_STEP = "10p"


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
        self.settle_mult = 1.0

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
    p = spice.ngspice(sp, wd)
    (wd / f"{tag}.log").write_text(p.stdout + p.stderr)
    if p.reason():
        print(f"char: ngspice {tag}: {p.reason()}", file=sys.stderr)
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


def settled(m):
    return bool(m) and None not in m and m[-1] == 1


def retry(d, rows, points, body, deck, workdir, tag):
    """Re-run the points (tag first) whose run failed or did not settle, with SETTLE_RETRY x the
    settle window (a slower circuit than the window assumes); rows updated. Returns seconds."""
    bad = [p for p in points if not settled(rows.get(p[0]))]
    if not bad:
        return 0.0
    r = Deck(d.cell, d.corner, d.netlist)
    r.settle_mult = SETTLE_RETRY
    body(r)
    deck(r, bad)
    res, dt = run_ngspice(r.text(), workdir, tag + "_retry")
    rows.update({x[0]: [num(v) for v in x[1:]] for x in res})
    print(f"char {d.cell} {d.corner}: {len(bad)} points re-run with {SETTLE_RETRY}x settle time")
    return dt


# ------------------------------------------------------------------ combinational cells
def settle(d, load):
    base, k = SETTLE_K[d.cell]
    return (base + k * load) * SETTLE_CORNER[d.corner] * d.settle_mult * 1e-9


def comb_outputs(cell):
    return sorted({o for _, _, outs in COMB[cell] for o in outs})


def comb_inputs(cell):
    return [a[0] for a in COMB[cell]] + COMB_STATIC.get(cell, [])


def comb_body(d):
    """One PWL source per input (v_<pin>, node i_<pin>), one load cap per output (cl_<pin>)."""
    nodes = {p: f"i_{p.lower()}" for p in comb_inputs(d.cell)}
    nodes.update({o: f"o_{o.lower()}" for o in comb_outputs(d.cell)})
    d.body += [f"v_{p.lower()} i_{p.lower()} 0 pwl(0 0 1n 0)" for p in comb_inputs(d.cell)]
    d.body += [inst(d.cell, d.ports, nodes)] + [f"cl_{o.lower()} o_{o.lower()} 0 1f" for o in comb_outputs(d.cell)]


def comb_static(d, inp, side):
    """alter lines: every input but `inp` held at its side value (0 unless given)."""
    v = d.v
    return [f"alter @v_{p.lower()}[pwl] = [ 0 {v * side.get(p, 0)} 1e-9 {v * side.get(p, 0)} ]"
            for p in comb_inputs(d.cell) if p != inp]


def comb_deck(d, points):
    """points: (tag, input, output, slew_ns, load_pF). One tran per point: the input rises then
    falls (others static as the arc's side values), the swept load on `output`, COMB_OTHER_LOAD
    on the other outputs. Row: out-rise delay, out-fall delay, rise tr, fall tr, supply charge of
    the input-rise and input-fall windows, input charge of both windows, settled."""
    v = d.v
    h, l8, l2 = v / 2, 0.8 * v, 0.2 * v
    arcs = {a[0]: a for a in COMB[d.cell]}
    for tag, ip, op, s, c in points:
        _, side, outs = arcs[ip]
        sense = outs[op]
        r = s * 1e-9 / 0.6
        t1 = 0.1e-9
        t2 = t1 + r + settle(d, c)
        t3 = t2 + r + settle(d, c)
        pts = ["0 0", f"{t1:.6e} 0", f"{t1 + r:.6e} {v}", f"{t2:.6e} {v}", f"{t2 + r:.6e} 0"]
        i, o = f"v(i_{ip.lower()})", f"v(o_{op.lower()})"
        er, ef = ("RISE", "FALL") if sense > 0 else ("FALL", "RISE")   # input edge of out rise / fall
        hi1, hi2 = (f"vr gt {0.95 * v:.4g}", f"vf lt {0.05 * v:.4g}") if sense > 0 else \
                   (f"vr lt {0.05 * v:.4g}", f"vf gt {0.95 * v:.4g}")
        d.ctrl += comb_static(d, ip, side)
        d.ctrl += [f"alter @v_{ip.lower()}[pwl] = {pwl(pts)}"]
        d.ctrl += [f"alter cl_{x.lower()} = {(c if x == op else COMB_OTHER_LOAD) * 1e-12:.6e}" for x in comb_outputs(d.cell)]
        d.ctrl += [f"tran {STEP} {t3:.6e}",
                   f"meas tran dr TRIG {i} VAL={h} {er}=1 TARG {o} VAL={h} RISE=1",
                   f"meas tran df TRIG {i} VAL={h} {ef}=1 TARG {o} VAL={h} FALL=1",
                   f"meas tran tr TRIG {o} VAL={l2} RISE=1 TARG {o} VAL={l8} RISE=1",
                   f"meas tran tf TRIG {o} VAL={l8} FALL=1 TARG {o} VAL={l2} FALL=1",
                   f"meas tran er INTEG i(vp) FROM=0 TO={t2:.6e}",
                   f"meas tran ef INTEG i(vp) FROM={t2:.6e} TO={t3:.6e}",
                   f"meas tran qr INTEG i(v_{ip.lower()}) FROM=0 TO={t2:.6e}",
                   f"meas tran qf INTEG i(v_{ip.lower()}) FROM={t2:.6e} TO={t3:.6e}",
                   f"meas tran vr FIND {o} AT={t2 - 1e-12:.6e}", f"meas tran vf FIND {o} AT={t3 - 1e-12:.6e}",
                   f"let ok = ({hi1}) and ({hi2})",
                   f'echo "RES {tag} $&dr $&df $&tr $&tf $&er $&ef $&qr $&qf $&ok"', "destroy all"]


def comb_misc(d):
    """Leakage in every input state (op); charge of the static inputs (trim bits): each pulses
    high for 1 ns, the others at their side values of the first arc."""
    v = d.v
    ins = comb_inputs(d.cell)
    for k in range(2 ** len(ins)):
        bits = {p: (k >> n) & 1 for n, p in enumerate(ins)}
        d.ctrl += [f"alter @v_{p.lower()}[pwl] = [ 0 {v * b} 1e-9 {v * b} ]" for p, b in bits.items()]
        d.ctrl += ["op", "let lk = -i(vp)", f'echo "RES leak_{k} $&lk"', "destroy all"]
    st = COMB_STATIC.get(d.cell, [])
    if st:
        r = 0.1e-9 / 0.6
        side = COMB[d.cell][0][1]
        d.ctrl += comb_static(d, None, side)
        for n, p in enumerate(st):
            t = 1e-9 + 3e-9 * n
            d.ctrl += [f"alter @v_{p.lower()}[pwl] = [ 0 0 {t:.6e} 0 {t + r:.6e} {v} {t + 1e-9:.6e} {v} {t + 1e-9 + r:.6e} 0 ]"]
        d.ctrl += [f"tran {STEP} {1e-9 + 3e-9 * len(st):.6e}"]
        for n, p in enumerate(st):
            t = 1e-9 + 3e-9 * n
            d.ctrl += [f"meas tran qr{n} INTEG i(v_{p.lower()}) FROM={t - 0.5e-9:.6e} TO={t + 0.9e-9:.6e}",
                       f"meas tran qf{n} INTEG i(v_{p.lower()}) FROM={t + 0.9e-9:.6e} TO={t + 2.5e-9:.6e}"]
        d.ctrl += ['echo "RES cap ' + " ".join(f"$&qr{n} $&qf{n}" for n in range(len(st))) + '"', "destroy all"]


def comb_points(cell):
    """Table points: one per arc input, output and (slew, load)."""
    return [(f"g_{ip}_{op}_{i}_{j}", ip, op, s, c) for ip, _, outs in COMB[cell] for op in sorted(outs)
            for i, s in enumerate(SLEWS) for j, c in enumerate(LOADS[cell])]


def comb_tables(d, rows):
    v = d.v
    names = ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"]
    out = {"kind": "comb", "slews": SLEWS, "loads": LOADS[d.cell], "arcs": [], "pin_cap": {}}
    for ip, side, outs in COMB[d.cell]:
        qr, qf = [], []
        for n, op in enumerate(sorted(outs)):
            sense = outs[op]
            tabs = {k: [] for k in names}
            for i, s in enumerate(SLEWS):
                row = {k: [] for k in names}
                for j, c in enumerate(LOADS[d.cell]):
                    m = rows.get(f"g_{ip}_{op}_{i}_{j}")
                    if not m or None in m or m[-1] != 1:
                        raise SystemExit(f"char: {d.cell} {ip}->{op} point {i},{j} failed or did not settle: {m}")
                    dr, df, tr, tf, e1, e2, q1, q2, _ = m
                    others = COMB_OTHER_LOAD * (len(outs) - 1)
                    half = 0.5 * (c + others) * v * v                 # pJ (pF * V^2)
                    eu, ed = (e1, e2) if sense > 0 else (e2, e1)      # supply charge of out rise / fall
                    row["cell_rise"].append(dr * 1e9); row["cell_fall"].append(df * 1e9)
                    row["rise_transition"].append(tr * 1e9); row["fall_transition"].append(tf * 1e9)
                    row["rise_power"].append(-eu * v * 1e12 - half); row["fall_power"].append(-ed * v * 1e12 - half)
                    qr.append(-q1 / v * 1e12); qf.append(q2 / v * 1e12)
                for k in names:
                    tabs[k].append(row[k])
            # the event energy is booked once, on the first output of the arc
            out["arcs"].append({"in": ip, "out": op, "sense": sense, "power": n == 0, "tables": tabs})
        out["pin_cap"][ip] = {"rise": sum(qr) / len(qr), "fall": sum(qf) / len(qf)}
    st = COMB_STATIC.get(d.cell, [])
    if st:
        cap = rows["cap"]
        for n, p in enumerate(st):
            out["pin_cap"][p] = {"rise": -cap[2 * n] / v * 1e12, "fall": cap[2 * n + 1] / v * 1e12}
    ins = comb_inputs(d.cell)
    out["leak"] = {}
    for k in range(2 ** len(ins)):
        when = "&".join(p if (k >> n) & 1 else f"!{p}" for n, p in enumerate(ins))
        out["leak"][when] = rows[f"leak_{k}"][0] * v * 1e9
    out["function"] = COMB_FUNC[d.cell]
    return out


# ------------------------------------------------------------------ timing leaves (pulsegen, enable)
def seq_body(d):
    v = d.v
    nodes = {"EN": "en", "PC": "pc", "ENO": "eno"}
    d.body += ["ven en 0 pwl(0 0 1n 0)"]
    if d.cell == "enable":
        d.body += ["vpc pc 0 pwl(0 0 1n 0)", inst(d.cell, d.ports, nodes), "cl eno 0 1f"]
    else:
        d.body += [inst(d.cell, d.ports, nodes), "cl pc 0 1f"]


def seq_deck(d, points):
    """pulsegen: EN rises (slew s) -> PC pulse (rise, then self-timed fall); later EN falls
    (no PC event). Row: EN->PC rise delay, EN(rise)->PC fall delay, PC rise tr, fall tr, supply
    charge of the pulse window, of the EN-fall window, EN charge rise / fall, settled.
    enable: EN rises (50 ps), PC rises (slew s) -> ENO rises; PC falls, EN falls (slew s) ->
    ENO falls. Row: PC->ENO rise delay, EN->ENO fall delay, ENO rise tr, fall tr, supply charge
    of the PC window, of the EN-fall window, PC charge rise / fall, EN charge fall, settled."""
    v = d.v
    h, l8, l2 = v / 2, 0.8 * v, 0.2 * v
    for tag, s, c in points:
        r = s * 1e-9 / 0.6
        st = settle(d, c)
        if d.cell in PULSE:
            t1 = 0.1e-9
            t2 = t1 + r + st
            t3 = t2 + r + st
            en = ["0 0", f"{t1:.6e} 0", f"{t1 + r:.6e} {v}", f"{t2:.6e} {v}", f"{t2 + r:.6e} 0"]
            d.ctrl += [f"alter @ven[pwl] = {pwl(en)}", f"alter cl = {c * 1e-12:.6e}", f"tran {STEP} {t3:.6e}",
                       f"meas tran d1 TRIG v(en) VAL={h} RISE=1 TARG v(pc) VAL={h} RISE=1",
                       f"meas tran d2 TRIG v(en) VAL={h} RISE=1 TARG v(pc) VAL={h} FALL=1",
                       f"meas tran t1 TRIG v(pc) VAL={l2} RISE=1 TARG v(pc) VAL={l8} RISE=1",
                       f"meas tran t2 TRIG v(pc) VAL={l8} FALL=1 TARG v(pc) VAL={l2} FALL=1",
                       f"meas tran e1 INTEG i(vp) FROM=0 TO={t2:.6e}",
                       f"meas tran e2 INTEG i(vp) FROM={t2:.6e} TO={t3:.6e}",
                       f"meas tran q1 INTEG i(ven) FROM=0 TO={t2:.6e}",
                       f"meas tran q2 INTEG i(ven) FROM={t2:.6e} TO={t3:.6e}",
                       f"meas tran mx MAX v(pc) FROM=0 TO={t2:.6e}",
                       f"meas tran mx2 MAX v(pc) FROM={t2:.6e} TO={t3:.6e}",
                       f"meas tran vr FIND v(pc) AT={t2 - 1e-12:.6e}", f"meas tran vf FIND v(pc) AT={t3 - 1e-12:.6e}",
                       f"let ok = (mx gt {0.95 * v:.4g}) and (vr lt {0.05 * v:.4g}) and (vf lt {0.05 * v:.4g}) and (mx2 lt {0.1 * v:.4g})",
                       f'echo "RES {tag} $&d1 $&d2 $&t1 $&t2 $&e1 $&e2 $&q1 $&q2 $&ok"', "destroy all"]
        else:
            tpc = 0.4e-9
            tpcf = tpc + r + st
            ten = tpcf + r + 0.3e-9
            tend = ten + r + st
            en = ["0 0", "0.1e-9 0", f"0.1833e-9 {v}", f"{ten:.6e} {v}", f"{ten + r:.6e} 0"]
            pc = ["0 0", f"{tpc:.6e} 0", f"{tpc + r:.6e} {v}", f"{tpcf:.6e} {v}", f"{tpcf + r:.6e} 0"]
            d.ctrl += [f"alter @ven[pwl] = {pwl(en)}", f"alter @vpc[pwl] = {pwl(pc)}",
                       f"alter cl = {c * 1e-12:.6e}", f"tran {STEP} {tend:.6e}",
                       f"meas tran d1 TRIG v(pc) VAL={h} RISE=1 TARG v(eno) VAL={h} RISE=1",
                       f"meas tran d2 TRIG v(en) VAL={h} FALL=1 TARG v(eno) VAL={h} FALL=1",
                       f"meas tran t1 TRIG v(eno) VAL={l2} RISE=1 TARG v(eno) VAL={l8} RISE=1",
                       f"meas tran t2 TRIG v(eno) VAL={l8} FALL=1 TARG v(eno) VAL={l2} FALL=1",
                       f"meas tran e1 INTEG i(vp) FROM=0.3e-9 TO={tpcf:.6e}",
                       f"meas tran e2 INTEG i(vp) FROM={ten - 0.05e-9:.6e} TO={tend:.6e}",
                       f"meas tran q1 INTEG i(vpc) FROM=0.3e-9 TO={tpcf:.6e}",
                       f"meas tran q2 INTEG i(vpc) FROM={tpcf:.6e} TO={ten:.6e}",
                       f"meas tran q3 INTEG i(ven) FROM={ten - 0.05e-9:.6e} TO={tend:.6e}",
                       f"meas tran vr FIND v(eno) AT={tpcf:.6e}", f"meas tran vf FIND v(eno) AT={tend - 1e-12:.6e}",
                       f"let ok = (vr gt {0.95 * v:.4g}) and (vf lt {0.05 * v:.4g})",
                       f'echo "RES {tag} $&d1 $&d2 $&t1 $&t2 $&e1 $&e2 $&q1 $&q2 $&q3 $&ok"', "destroy all"]


def seq_run(d, workdir, tag):
    v = d.v
    seq_body(d)
    pts = [(f"g_{i}_{j}", s, c) for i, s in enumerate(SLEWS) for j, c in enumerate(LOADS[d.cell])]
    seq_deck(d, pts)
    states = [("!EN", 0, 0), ("EN", v, 0)] if d.cell in PULSE else [("!EN&!PC", 0, 0), ("!EN&PC", 0, v)]
    for n, (_, en, pc) in enumerate(states):
        d.ctrl += [f"alter @ven[pwl] = [ 0 {en} 1e-9 {en} ]"]
        if d.cell == "enable":
            d.ctrl += [f"alter @vpc[pwl] = [ 0 {pc} 1e-9 {pc} ]"]
        d.ctrl += ["op", "let lk = -i(vp)", f'echo "RES leak_{n} $&lk"', "destroy all"]
    res, dt = run_ngspice(d.text(), workdir, tag)
    rows = {r[0]: [num(x) for x in r[1:]] for r in res}
    dt += retry(d, rows, pts, seq_body, seq_deck, workdir, tag)
    tabs = {k: [] for k in ("d1", "d2", "t1", "t2", "p1", "p2")}
    caps = []
    for i in range(len(SLEWS)):
        row = {k: [] for k in tabs}
        for j, c in enumerate(LOADS[d.cell]):
            m = rows.get(f"g_{i}_{j}")
            if not m or None in m or m[-1] != 1:
                raise SystemExit(f"char: {d.cell} point {i},{j} failed or did not settle: {m}")
            d1, d2, t1, t2, e1, e2 = m[:6]
            row["d1"].append(d1 * 1e9); row["d2"].append(d2 * 1e9)
            row["t1"].append(t1 * 1e9); row["t2"].append(t2 * 1e9)
            cv2 = c * v * v
            if d.cell in PULSE:      # the pulse window holds both PC edges: split its energy
                row["p1"].append((-e1 * v * 1e12 - cv2) / 2); row["p2"].append((-e1 * v * 1e12 - cv2) / 2)
            else:
                row["p1"].append(-e1 * v * 1e12 - cv2 / 2); row["p2"].append(-e2 * v * 1e12 - cv2 / 2)
            caps.append(m[6:-1])
            if d.cell in PULSE:
                caps[-1] = caps[-1] + [-e2 * v * 1e12]
        for k in tabs:
            tabs[k].append(row[k])
    mean = [sum(x[k] for x in caps) / len(caps) for k in range(len(caps[0]))]
    out = {"kind": "pulsegen" if d.cell in PULSE else d.cell, "slews": SLEWS, "loads": LOADS[d.cell], "tables": tabs}
    if d.cell in PULSE:
        out["pin_cap"] = {"EN": {"rise": -mean[0] / v * 1e12, "fall": mean[1] / v * 1e12}}
        out["en_fall_energy"] = mean[2]              # EN falls, PC stays low
    else:
        out["pin_cap"] = {"PC": {"rise": -mean[0] / v * 1e12, "fall": mean[1] / v * 1e12},
                          "EN": {"rise": mean[2] / v * 1e12, "fall": mean[2] / v * 1e12}}  # EN rise is a fixed 50 ps edge: fall charge for both
    out["leak"] = {w: rows[f"leak_{n}"][0] * v * 1e9 for n, (w, _, _) in enumerate(states)}
    return out, dt


# ------------------------------------------------------------------ cmmf_carry
def cmmf_body(d):
    """Nodes = lower-case pin names; sources v<pin>; load caps cl<q>, cl<qn>."""
    v, k = d.v, CMMF[d.cell]
    ins = k["data"] + ["EN", k["clk"]]
    d.body += [f"v{p.lower()} {p.lower()} 0 pwl(0 {v * k['on'][p]} 1n {v * k['on'][p]})" for p in k["data"]]
    d.body += [f"v{p.lower()} {p.lower()} 0 pwl(0 0 1n 0 1.1n {v})" for p in ("EN", k["clk"])]
    d.body += [inst(d.cell, d.ports, {p: p.lower() for p in ins + [k["q"], k["qn"]]}),
               f"cl{k['q'].lower()} {k['q'].lower()} 0 1f", f"cl{k['qn'].lower()} {k['qn'].lower()} 0 1f"]


def cmmf_set(d, vals):
    """alter lines: data sources static at vals (pin -> 0/1, missing = 0)."""
    v = d.v
    return [f"alter @v{p.lower()}[pwl] = [ 0 {v * vals.get(p, 0)} 1e-9 {v * vals.get(p, 0)} ]" for p in CMMF[d.cell]["data"]]


def cmmf_loads(d, cq, cqn):
    k = CMMF[d.cell]
    return [f"alter cl{k['q'].lower()} = {cq * 1e-12:.6e}", f"alter cl{k['qn'].lower()} = {cqn * 1e-12:.6e}"]


def cmmf_timing(d, points):
    """points: (tag, slew_ns, load_pF, which), which = q or qn (CO / CON of cmmf_carry; the
    loaded output, the other one carries CMMF_OTHER_LOAD). Data at the `on` values. EN rises at
    0.1 ns (50 ps), PC rises at 0.4 ns (slew s) -> CO rises / CON falls; PC falls; EN falls
    (slew s) -> CO falls / CON rises."""
    v, k = d.v, CMMF[d.cell]
    q, qn, pcn = k["q"].lower(), k["qn"].lower(), k["clk"].lower()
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
        cco, ccon = (c, CMMF_OTHER_LOAD) if which == k["q"] else (CMMF_OTHER_LOAD, c)
        o = which.lower()
        if which == k["q"]:
            tr = [f"meas tran t1 TRIG v({q}) VAL={l2} CROSS=1 TARG v({q}) VAL={l8} CROSS=1",
                  f"meas tran t2 TRIG v({q}) VAL={l8} CROSS=2 TARG v({q}) VAL={l2} CROSS=2",
                  f"meas tran v1 FIND v({q}) AT={tpcf:.6e}", f"meas tran v2 FIND v({q}) AT={tend - 1e-12:.6e}",
                  f"let ok = (v1 gt {0.95 * v:.4g}) and (v2 lt {0.05 * v:.4g})"]
        else:
            tr = [f"meas tran t1 TRIG v({qn}) VAL={l8} CROSS=1 TARG v({qn}) VAL={l2} CROSS=1",
                  f"meas tran t2 TRIG v({qn}) VAL={l2} CROSS=2 TARG v({qn}) VAL={l8} CROSS=2",
                  f"meas tran v1 FIND v({qn}) AT={tpcf:.6e}", f"meas tran v2 FIND v({qn}) AT={tend - 1e-12:.6e}",
                  f"let ok = (v1 lt {0.05 * v:.4g}) and (v2 gt {0.95 * v:.4g})"]
        d.ctrl += [f"alter @ven[pwl] = {pwl(en)}", f"alter @v{pcn}[pwl] = {pwl(pc)}"] + cmmf_set(d, k["on"])
        d.ctrl += cmmf_loads(d, cco, ccon) + [
                   f"tran {STEP} {tend:.6e}",
                   f"meas tran d1 TRIG v({pcn}) VAL={h} RISE=1 TARG v({o}) VAL={h} CROSS=1",
                   f"meas tran d2 TRIG v(en) VAL={h} FALL=1 TARG v({o}) VAL={h} CROSS=2"] + tr + [
                   f"meas tran e1 INTEG i(vp) FROM=0.3e-9 TO={tpcf:.6e}",
                   f"meas tran e2 INTEG i(vp) FROM={ten - 0.05e-9:.6e} TO={tend:.6e}",
                   f'echo "RES {tag} $&d1 $&d2 $&t1 $&t2 $&e1 $&e2 $&ok"', "destroy all"]


def bisect_open(lo, hi, steps):
    """Control lines that open an ngspice bisection loop over `mid` in (lo, hi) ns; the body between
    this and bisect_close sets `ok` (true: the passing side, where hi moves)."""
    return [f"let lo = {lo * 1e-9:.6e}", f"let hi = {hi * 1e-9:.6e}", "let k = 0",
            f"while k lt {steps}", "let mid = (lo + hi) / 2"]


def bisect_close(tag):
    """Control lines that close the loop of bisect_open and print "RES tag hi lo"."""
    return ['set oks = "$&ok"', "destroy all", "if $oks", "let hi = mid", "else", "let lo = mid", "end",
            "let k = k + 1", "end", f'echo "RES {tag} $&hi $&lo"']


def cmmf_search(d, tag, pin, sclk, sdat, edge, lo, hi, win, steps=BISECT):
    """Bisection (`steps` steps) inside ngspice. Returns the smallest passing value. win (s): time
    after the PC ramp for the latch to flip.
    edge 'rise' / 'fall': setup of data pin `pin` to PC rising; the searched value is delta (ns):
      the data 50% point lies delta BEFORE the PC 50% point. The other inputs (side values)
      make the latch function equal the data.
      rise: pass = PC->CO delay <= PUSHOUT x its value with the data high from t = 0.
      fall: pass = max v(CO) while PC is high < GLITCH*VDD (the latch must not flip).
    edge 'mpw': minimum PC high width (50%-50%, ns) with the data at the `on` values:
      pass = CO ends above 0.8*VDD and PC->CO delay <= PUSHOUT x the long-pulse value."""
    v, k = d.v, CMMF[d.cell]
    q, pcn = k["q"].lower(), k["clk"].lower()
    h = v / 2
    rc, rd = sclk * 1e-9 / 0.6, sdat * 1e-9 / 0.6
    tpc = 0.6e-9 + max(hi, 1.0) * 1e-9 + rd if edge != "mpw" else 1.6e-9   # PC ramp start (data from t >= 0)
    t50 = tpc + rc / 2
    stop = tpc + rc + win + max(0.0, -lo) * 1e-9
    pc = ["0 0", f"{tpc:.6e} 0", f"{tpc + rc:.6e} {v}"]
    c = d.ctrl
    if edge == "mpw":
        c += cmmf_set(d, k["on"])
    else:
        c += [x for x in cmmf_set(d, k["side"][pin]) if not x.startswith(f"alter @v{pin.lower()}[")]
    c += [f"alter @ven[pwl] = [ 0 0 0.1e-9 0 0.1833e-9 {v} ]", f"alter @v{pcn}[pwl] = {pwl(pc)}"]
    c += cmmf_loads(d, CMMF_CON_LOAD, CMMF_CON_LOAD)
    p = pin.lower()
    if edge in ("rise", "mpw"):                                  # reference delay
        if edge == "rise":
            c += [f"alter @v{p}[pwl] = [ 0 {v} 1e-9 {v} ]"]
        c += [f"tran {SEARCH_STEP} {stop:.6e}",
              f"meas tran dref TRIG v({pcn}) VAL={h} RISE=1 TARG v({q}) VAL={h} RISE=1",
              'set drefs = "$&dref"', "destroy all", f"let lim = $drefs * {PUSHOUT}"]
    c += bisect_open(lo, hi, steps)
    if edge == "rise":
        c += [f"let ta = {t50 - rd / 2:.6e} - mid", f"let tb = {t50 + rd / 2:.6e} - mid",
              f"alter @v{p}[pwl] = [ 0 0 $&ta 0 $&tb {v} ]", f"tran {SEARCH_STEP} {stop:.6e}", "let dd = 1",
              f"meas tran dd TRIG v({pcn}) VAL={h} RISE=1 TARG v({q}) VAL={h} RISE=1",
              "let ok = dd le lim"]
    elif edge == "fall":
        c += [f"let ta = {t50 - rd / 2:.6e} - mid", f"let tb = {t50 + rd / 2:.6e} - mid",
              f"alter @v{p}[pwl] = [ 0 {v} $&ta {v} $&tb 0 ]", f"tran {SEARCH_STEP} {stop:.6e}",
              f"meas tran mx MAX v({q}) FROM={tpc:.6e} TO={stop:.6e}", f"let ok = mx lt {GLITCH * v:.4g}"]
    else:
        c += [f"let tf = {t50 - rc / 2:.6e} + mid", f"let tg = tf + {rc:.6e}",
              f"alter @v{pcn}[pwl] = [ 0 0 {tpc:.6e} 0 {tpc + rc:.6e} {v} $&tf {v} $&tg 0 ]",
              f"tran {SEARCH_STEP} {stop:.6e}", f"meas tran fin FIND v({q}) AT={stop - 1e-12:.6e}", "let dd = 1",
              f"meas tran dd TRIG v({pcn}) VAL={h} RISE=1 TARG v({q}) VAL={h} RISE=1",
              f"let ok = (fin gt {0.8 * v:.4g}) and (dd le lim)"]
    c += bisect_close(tag)


def cmmf_misc(d):
    """Pin capacitances and the PC-pulse energy without a flip (leakage: cmmf_leak)."""
    v, k = d.v, CMMF[d.cell]
    q, pcn = k["q"].lower(), k["clk"].lower()
    r = 0.1e-9 / 0.6
    def pulse(t):
        return f"[ 0 0 {t:.6e} 0 {t + r:.6e} {v} {t + 1e-9:.6e} {v} {t + 1e-9 + r:.6e} 0 ]"
    c = d.ctrl
    # EN high from 0.5 ns, PC low: the data inputs pulse one after the other (no evaluation),
    # every 2 ns from 2 ns. Then a PC pulse with no flip, then EN pulses low (precharge of an
    # already high X).
    tpc = 2 + 2 * len(k["data"])
    ten = tpc + 3
    c += [f"alter @ven[pwl] = [ 0 0 0.5e-9 0 0.6667e-9 {v} {ten}e-9 {v} {ten * 1e-9 + r:.6e} 0 {ten + 1}e-9 0 {(ten + 1) * 1e-9 + r:.6e} {v} ]"]
    c += [f"alter @v{p.lower()}[pwl] = {pulse((2 + 2 * n) * 1e-9)}" for n, p in enumerate(k["data"])]
    c += [f"alter @v{pcn}[pwl] = {pulse(tpc * 1e-9)}"] + cmmf_loads(d, CMMF_CON_LOAD, CMMF_CON_LOAD)
    c += [f"tran {STEP} {ten + 3}n"]
    srcs = [(f"v{p.lower()}", 2 + 2 * n) for n, p in enumerate(k["data"])] + [(f"v{pcn}", tpc), ("ven", ten)]
    for n, (p, t) in enumerate(srcs):
        a0, a1, a2 = t - 0.5, t + 0.9, t + 1.9
        if p == "ven":                                           # falls first, then rises
            c += [f"meas tran qf{n} INTEG i({p}) FROM={a0}n TO={a0 + 0.9}n",
                  f"meas tran qr{n} INTEG i({p}) FROM={a0 + 0.9}n TO={a2}n"]
        else:
            c += [f"meas tran qr{n} INTEG i({p}) FROM={a0}n TO={a1}n",
                  f"meas tran qf{n} INTEG i({p}) FROM={a1}n TO={a2}n"]
    c += [f"meas tran epc INTEG i(vp) FROM={tpc - 0.5}n TO={tpc + 1.9}n",
          'echo "RES cap ' + " ".join(f"$&qr{n} $&qf{n}" for n in range(len(srcs))) + ' $&epc"',
          "destroy all"]


def cmmf_leak(d, w):
    """Leakage: (1) EN low precharge, inputs 0; (2) EN high, PC low, CO = 0 (after a PC pulse of
    width w s with the data at 0); (3) EN high, PC low, CO = 1 (after a pulse with the data at
    `on`). Average current over the last 2 ns."""
    v, k = d.v, CMMF[d.cell]
    q, pcn = k["q"].lower(), k["clk"].lower()
    r = 0.1e-9 / 0.6
    pulse = f"[ 0 0 {1e-9:.6e} 0 {1e-9 + r:.6e} {v} {1e-9 + w:.6e} {v} {1e-9 + w + r:.6e} 0 ]"
    end = 7 + w * 1e9                                            # ns
    for st, vals, en in (("pre", {}, "[ 0 0 1e-9 0 ]"), ("hold0", {}, f"[ 0 0 0.5e-9 0 0.6e-9 {v} ]"),
                         ("hold1", k["on"], f"[ 0 0 0.5e-9 0 0.6e-9 {v} ]")):
        d.ctrl += [f"alter @ven[pwl] = {en}"] + cmmf_set(d, vals)
        d.ctrl += [f"alter @v{pcn}[pwl] = {pulse}", f"tran 10p {end:g}n",
                   f"meas tran il AVG i(vp) FROM={end - 2:g}n TO={end:g}n", f"meas tran co FIND v({q}) AT={end - 0.01:g}n",
                   f'echo "RES leak_{st} $&il $&co"', "destroy all"]


def cmmf_run(d, workdir, tag):
    k = CMMF[d.cell]
    first = k["data"][0]
    cmmf_body(d)
    pts = []
    for i, s in enumerate(SLEWS):
        for j, c in enumerate(LOADS[d.cell]):
            for w in (k["q"], k["qn"]):
                pts.append((f"g_{w}_{i}_{j}", s, c, w))
    cmmf_timing(d, pts)
    cmmf_misc(d)
    res, dt = run_ngspice(d.text(), workdir, tag)
    rows = {r[0]: [num(x) for x in r[1:]] for r in res}
    dt += retry(d, rows, pts, cmmf_body, cmmf_timing, workdir, tag)
    # The searches in a second run: their flip window (after the PC ramp) and the longest pulse
    # tried scale with the slowest flip after the ramp's 50% point, at 2 fF (a weak latch at ss
    # can take ns): twice that, at least 1.2 ns x corner and 2 ns.
    slow = max((rows[f"g_{k['q']}_{i}_1"][0] or 0.0) - SLEWS[i] / 1.2 * 1e-9 for i in range(len(SLEWS)))
    win = max(1.2e-9 * SETTLE_CORNER[d.corner], 2 * slow)
    mpw_hi = max(2.0, 2 * slow * 1e9)
    # setup ranges grow with it too (one more bisection step per doubling: same resolution)
    grow = max(1.0, 2 * slow * 1e9)
    su = {e: (lo * grow, hi * grow if hi > 0 else hi) for e, (lo, hi) in SU_RANGE.items()}
    steps = BISECT + math.ceil(math.log2(grow))
    srch = Deck(d.cell, d.corner, d.netlist)
    cmmf_body(srch)
    # Setup: the full 3x3 table for the first data pin; the others at the centre point only,
    # their tables = the first pin's table shifted by their centre offset (the data nfets are
    # parallel pull-downs on one node).
    for i, sc in enumerate(CSLEWS):
        for j, sd in enumerate(CSLEWS):
            for e in ("rise", "fall"):
                cmmf_search(srch, f"su_{first}_{e}_{i}_{j}", first, sc, sd, e, *su[e], win, steps)
    for pin in k["data"][1:]:
        for e in ("rise", "fall"):
            cmmf_search(srch, f"su_{pin}_{e}_1_1", pin, CSLEWS[1], CSLEWS[1], e, *su[e], win, steps)
    for i, sc in enumerate(CSLEWS):                       # a 50-50 width below the ramp time is no pulse
        cmmf_search(srch, f"mpw_{i}", k["clk"], sc, sc, "mpw", sc / 0.6 + 0.001, mpw_hi, win,
                    BISECT + math.ceil(math.log2(mpw_hi / 2.0)))
    cmmf_leak(srch, max(1e-9, 2 * slow))
    res, dt2 = run_ngspice(srch.text(), workdir, tag + "_setup")
    rows.update({r[0]: [num(x) for x in r[1:]] for r in res})
    dt += dt2
    v = d.v
    out = {"kind": "cmmf", "slews": SLEWS, "loads": LOADS[d.cell], "cslews": CSLEWS,
           "data": k["data"], "clk": k["clk"], "q": k["q"], "qn": k["qn"], "next_state": k["next_state"]}
    T = {}
    for w in (k["q"], k["qn"]):
        t = {x: [] for x in ("pc_d", "pc_t", "en_d", "en_t", "pc_e", "en_e")}
        for i in range(len(SLEWS)):
            row = {x: [] for x in t}
            for j, c in enumerate(LOADS[d.cell]):
                m = rows.get(f"g_{w}_{i}_{j}")
                if not m or None in m or m[-1] != 1:
                    raise SystemExit(f"char: {d.cell} {w} point {i},{j} failed or did not settle: {m}")
                d1, d2, t1, t2, e1, e2, _ = m
                half = 0.5 * (c + CMMF_OTHER_LOAD) * v * v
                row["pc_d"].append(d1 * 1e9); row["pc_t"].append(t1 * 1e9)
                row["en_d"].append(d2 * 1e9); row["en_t"].append(t2 * 1e9)
                row["pc_e"].append(-e1 * v * 1e12 - half); row["en_e"].append(-e2 * v * 1e12 - half)
            for x in t:
                t[x].append(row[x])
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
        a = [[search(f"su_{first}_{e}_{i}_{j}", *su[e]) for j in range(len(CSLEWS))] for i in range(len(CSLEWS))]
        cons[f"{first}_{e}"] = a
        for pin in k["data"][1:]:
            off = search(f"su_{pin}_{e}_1_1", *su[e]) - a[1][1]
            cons[f"{pin}_{e}"] = [[x + off for x in r] for r in a]
    out["setup"] = cons
    out["mpw_pc"] = [search(f"mpw_{i}", CSLEWS[i] / 0.6 + 0.001, mpw_hi, True) for i in range(len(CSLEWS))]
    cap = rows["cap"]
    names = k["data"] + [k["clk"], "EN"]
    out["pin_cap"] = {n: {"rise": -cap[2 * x] / v * 1e12, "fall": cap[2 * x + 1] / v * 1e12}
                      for x, n in enumerate(names)}
    # PC pulse with no flip: supply energy of the whole pulse (no output moves)
    out["pc_noflip_energy"] = -cap[2 * len(names)] * v * 1e12
    lk = {}
    for st in ("pre", "hold0", "hold1"):
        il, co = rows[f"leak_{st}"]
        lk[st] = -il * v * 1e9
        lk[st + "_co"] = co
    if lk["hold1_co"] < 0.8 * v or lk["hold0_co"] > 0.2 * v or lk["pre_co"] > 0.2 * v:
        raise SystemExit(f"char: {d.cell} leakage states not reached: {lk}")
    cq = f"EN&!{k['clk']}"
    out["leak"] = {"!EN": lk["pre"], f"{cq}&!{k['q']}": lk["hold0"], f"{cq}&{k['q']}": lk["hold1"]}
    return out, dt

# ------------------------------------------------------------------ latches (tdc_latch)
def latch_nodes(cell):
    k = LATCH[cell]
    return f"i_{k['d'].lower()}", f"i_{k['en'].lower()}", f"o_{k['q'].lower()}"


def latch_open_deck(d, points):
    """The opening edge (the enable falls while D differs from the held Q), in comb_body's deck.
    Per point (tag, slew, load): D 0, enable low (Q 0); the enable rises, D rises (20 ps edges);
    the enable falls (slew) -> Q rises; the enable rises, D falls; the enable falls (slew) -> Q
    falls. Row: enable->Q rise delay, fall delay, rise tr, fall tr, supply charge of the two
    opening windows, settled (Q held 0 while D rose behind the closed latch, and both flips done)."""
    v = d.v
    h, l8, l2 = v / 2, 0.8 * v, 0.2 * v
    dn, en, q = latch_nodes(d.cell)
    f = 0.02e-9 / 0.6
    for tag, s, c in points:
        r = s * 1e-9 / 0.6
        st = settle(d, c)
        t1 = 0.7e-9
        t2 = t1 + r + st
        t3 = t2 + 0.6e-9
        t4 = t3 + r + st
        stop = [(0, 0), (0.1e-9, 0), (0.1e-9 + f, v), (t1, v), (t1 + r, 0), (t2, 0), (t2 + f, v), (t3, v), (t3 + r, 0)]
        data = [(0, 0), (0.4e-9, 0), (0.4e-9 + f, v), (t2 + 0.3e-9, v), (t2 + 0.3e-9 + f, 0)]
        d.ctrl += [f"alter @v_{en[2:]}[pwl] = {pwl([f'{t:.6e} {x}' for t, x in stop])}",
                   f"alter @v_{dn[2:]}[pwl] = {pwl([f'{t:.6e} {x}' for t, x in data])}",
                   f"alter cl_{q[2:]} = {c * 1e-12:.6e}", f"tran {STEP} {t4:.6e}",
                   f"meas tran d1 TRIG v({en}) VAL={h} FALL=1 TARG v({q}) VAL={h} RISE=1",
                   f"meas tran d2 TRIG v({en}) VAL={h} FALL=2 TARG v({q}) VAL={h} FALL=1",
                   f"meas tran t1 TRIG v({q}) VAL={l2} RISE=1 TARG v({q}) VAL={l8} RISE=1",
                   f"meas tran t2 TRIG v({q}) VAL={l8} FALL=1 TARG v({q}) VAL={l2} FALL=1",
                   f"meas tran e1 INTEG i(vp) FROM={t1 - 0.05e-9:.6e} TO={t2:.6e}",
                   f"meas tran e2 INTEG i(vp) FROM={t3 - 0.05e-9:.6e} TO={t4:.6e}",
                   f"meas tran mx MAX v({q}) FROM=0 TO={t1:.6e}",
                   f"meas tran vr FIND v({q}) AT={t2 - 1e-12:.6e}", f"meas tran vf FIND v({q}) AT={t4 - 1e-12:.6e}",
                   f"let ok = (mx lt {l2:.4g}) and (vr gt {0.95 * v:.4g}) and (vf lt {0.05 * v:.4g})",
                   f'echo "RES {tag} $&d1 $&d2 $&t1 $&t2 $&e1 $&e2 $&ok"', "destroy all"]


def latch_search(d, tag, kind, edge, sclk, sdat, lo, hi, steps=BISECT):
    """Bisection inside ngspice: the setup or hold time of D to the enable's rising (closing) edge.
    delta (ns) is the distance of D's 50 % point BEFORE (setup) or AFTER (hold) the enable's 50 % point.
    setup rise / fall: D switches to 1 / 0 delta before the edge; pass = Q ends above 0.8 / below 0.2 VDD
      (the new value is held).
    hold rise / fall: Q holds 0 / 1 and D switches delta after the edge; pass = Q stays below 0.2 /
      above 0.8 VDD from the edge on (the held value is not disturbed).
    Both pass for large delta; the result is the smallest passing delta."""
    v = d.v
    dn, en, q = latch_nodes(d.cell)
    rc, rd = sclk * 1e-9 / 0.6, sdat * 1e-9 / 0.6
    tpc = 0.3e-9 + max(abs(lo), abs(hi)) * 1e-9 + rd
    t50 = tpc + rc / 2
    stop = tpc + rc + max(abs(lo), abs(hi)) * 1e-9 + rd + 0.8e-9 * SETTLE_CORNER[d.corner]
    a, b = (0, v) if edge == "rise" else (v, 0)
    sgn = "-" if kind == "setup" else "+"
    c = d.ctrl
    c += [f"alter @v_{en[2:]}[pwl] = [ 0 0 {tpc:.6e} 0 {tpc + rc:.6e} {v} ]", f"alter cl_{q[2:]} = {CMMF_CON_LOAD * 1e-12:.6e}"]
    c += bisect_open(lo, hi, steps)
    c += [f"let ta = {t50 - rd / 2:.6e} {sgn} mid", f"let tb = {t50 + rd / 2:.6e} {sgn} mid",
          f"alter @v_{dn[2:]}[pwl] = [ 0 {a} $&ta {a} $&tb {b} ]", f"tran {SEARCH_STEP} {stop:.6e}"]
    if kind == "setup":
        c += [f"meas tran fin FIND v({q}) AT={stop - 1e-12:.6e}",
              f"let ok = fin {'gt' if edge == 'rise' else 'lt'} {(0.8 if edge == 'rise' else 0.2) * v:.4g}"]
    else:
        c += [f"meas tran ex {'MAX' if edge == 'rise' else 'MIN'} v({q}) FROM={t50:.6e} TO={stop:.6e}",
              f"let ok = ex {'lt' if edge == 'rise' else 'gt'} {(0.2 if edge == 'rise' else 0.8) * v:.4g}"]
    c += bisect_close(tag)


def latch_open_search(d, tag, x, sclk, lo, hi, steps=BISECT):
    """Bisection inside ngspice: the narrowest low pulse (50 %-50 %) of the enable that passes a new D.
    Q holds !x, D = x; the enable falls (slew sclk) and rises again after the width; pass = Q ends
    beyond 0.8 / 0.2 VDD at x (the new value went through and is held)."""
    v = d.v
    dn, en, q = latch_nodes(d.cell)
    rc, f = sclk * 1e-9 / 0.6, 0.02e-9 / 0.6
    tpc = 1.0e-9
    stop = tpc + rc + hi * 1e-9 + rc + 0.8e-9 * SETTLE_CORNER[d.corner]
    c = d.ctrl
    # D = !x until 0.5 ns with the enable low (Q = !x), the enable high from 0.2 ns, D = x from 0.6 ns
    c += [f"alter @v_{dn[2:]}[pwl] = [ 0 {v * (1 - x)} 0.6e-9 {v * (1 - x)} {0.6e-9 + f:.6e} {v * x} ]",
          f"alter cl_{q[2:]} = {CMMF_CON_LOAD * 1e-12:.6e}"]
    c += bisect_open(lo, hi, steps)
    c += [f"let tr = {tpc + rc / 2:.6e} + mid - {rc / 2:.6e}", f"let tr2 = tr + {rc:.6e}",
          f"alter @v_{en[2:]}[pwl] = [ 0 0 0.2e-9 0 {0.2e-9 + f:.6e} {v} {tpc:.6e} {v} {tpc + rc:.6e} 0 $&tr 0 $&tr2 {v} ]",
          f"tran {SEARCH_STEP} {stop:.6e}", f"meas tran fin FIND v({q}) AT={stop - 1e-12:.6e}",
          f"let ok = fin {'gt' if x else 'lt'} {(0.8 if x else 0.2) * v:.4g}"]
    c += bisect_close(tag)


def latch_misc(d):
    """The enable's pin charge (a 1 ns high pulse, D low) and leakage: the transparent states by
    `op`, the four hold states (Q latched x, then D set to y) averaged from 0.8 to 1 us: the stacks'
    inner nodes settle by leakage, and 5 ns after the edge the current was still 50x the final one."""
    v = d.v
    dn, en, q = latch_nodes(d.cell)
    r = 0.1e-9 / 0.6
    d.ctrl += [f"alter @v_{dn[2:]}[pwl] = [ 0 0 1e-9 0 ]",
               f"alter @v_{en[2:]}[pwl] = [ 0 0 1e-9 0 {1e-9 + r:.6e} {v} 2e-9 {v} {2e-9 + r:.6e} 0 ]",
               f"alter cl_{q[2:]} = {CMMF_CON_LOAD * 1e-12:.6e}", f"tran {STEP} 3.5e-9",
               f"meas tran qr INTEG i(v_{en[2:]}) FROM=0.5e-9 TO=1.9e-9", f"meas tran qf INTEG i(v_{en[2:]}) FROM=1.9e-9 TO=3.4e-9",
               'echo "RES cap $&qr $&qf"', "destroy all"]
    for x in (0, 1):
        d.ctrl += [f"alter @v_{en[2:]}[pwl] = [ 0 0 1e-9 0 ]", f"alter @v_{dn[2:]}[pwl] = [ 0 {v * x} 1e-9 {v * x} ]",
                   "op", "let lk = -i(vp)", f"let qv = v({q})", f'echo "RES leak_t{x} $&lk $&qv"', "destroy all"]
    for x in (0, 1):
        for y in (0, 1):
            d.ctrl += [f"alter @v_{en[2:]}[pwl] = [ 0 0 0.5e-9 0 {0.5e-9 + r:.6e} {v} ]",
                       f"alter @v_{dn[2:]}[pwl] = [ 0 {v * x} 1e-9 {v * x} {1e-9 + r:.6e} {v * y} ]",
                       "tran 0.1n 1e-6", "meas tran il AVG i(vp) FROM=0.8e-6 TO=1e-6", f"meas tran qv FIND v({q}) AT=0.999e-6",
                       f'echo "RES leak_h{x}{y} $&il $&qv"', "destroy all"]


def latch_run(d, workdir, tag):
    k = LATCH[d.cell]
    comb_body(d)
    gpts = comb_points(d.cell)
    comb_deck(d, gpts)
    opts = [(f"o_{i}_{j}", s, c) for i, s in enumerate(SLEWS) for j, c in enumerate(LOADS[d.cell])]
    latch_open_deck(d, opts)
    latch_misc(d)
    for kind in ("setup", "hold"):
        for e in ("rise", "fall"):
            for i, sc in enumerate(CSLEWS):
                for j, sd in enumerate(CSLEWS):
                    latch_search(d, f"{kind}_{e}_{i}_{j}", kind, e, sc, sd, *LATCH_RANGE)
    for i, sc in enumerate(CSLEWS):                       # a 50-50 width below the ramp time is no pulse
        for x in (0, 1):
            latch_open_search(d, f"mpw_{x}_{i}", x, sc, sc / 0.6 + 0.001, LATCH_MPW_HI)
    res, dt = run_ngspice(d.text(), workdir, tag)
    rows = {r[0]: [num(x) for x in r[1:]] for r in res}
    dt += retry(d, rows, gpts, comb_body, comb_deck, workdir, tag + "_d")
    dt += retry(d, rows, opts, comb_body, latch_open_deck, workdir, tag + "_en")
    v = d.v
    out = {"kind": "latch", "slews": SLEWS, "loads": LOADS[d.cell], "cslews": CSLEWS, "d": k["d"], "en": k["en"], "q": k["q"]}
    # D -> Q (transparent): the combinational tables
    names = ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"]
    dq = {x: [] for x in names}
    oq = {x: [] for x in names}
    qr, qf = [], []
    for i in range(len(SLEWS)):
        rd_, ro_ = {x: [] for x in names}, {x: [] for x in names}
        for jx, c in enumerate(LOADS[d.cell]):
            half = 0.5 * c * v * v
            m = rows.get(f"g_{k['d']}_{k['q']}_{i}_{jx}")
            if not m or None in m or m[-1] != 1:
                raise SystemExit(f"char: {d.cell} {k['d']}->{k['q']} point {i},{jx} failed or did not settle: {m}")
            dr, df, tr, tf, e1, e2, q1, q2, _ = m
            for x, val in zip(names, (dr * 1e9, df * 1e9, tr * 1e9, tf * 1e9, -e1 * v * 1e12 - half, -e2 * v * 1e12 - half)):
                rd_[x].append(val)
            qr.append(-q1 / v * 1e12); qf.append(q2 / v * 1e12)
            m = rows.get(f"o_{i}_{jx}")
            if not m or None in m or m[-1] != 1:
                raise SystemExit(f"char: {d.cell} {k['en']}->{k['q']} point {i},{jx} failed or did not settle: {m}")
            d1, d2, t1, t2, e1, e2, _ = m
            for x, val in zip(names, (d1 * 1e9, d2 * 1e9, t1 * 1e9, t2 * 1e9, -e1 * v * 1e12 - half, -e2 * v * 1e12 - half)):
                ro_[x].append(val)
        for x in names:
            dq[x].append(rd_[x]); oq[x].append(ro_[x])
    out["d_q"], out["en_q"] = dq, oq
    cap = rows["cap"]
    out["pin_cap"] = {k["d"]: {"rise": sum(qr) / len(qr), "fall": sum(qf) / len(qf)},
                      k["en"]: {"rise": -cap[0] / v * 1e12, "fall": cap[1] / v * 1e12}}

    def search(tag):
        m = rows.get(tag)
        if not m or None in m:
            raise SystemExit(f"char: search {tag} failed: {m}")
        h, l = m
        lo, hi = LATCH_RANGE
        if h >= hi * 1e-9 - 1e-13 or l <= lo * 1e-9 + 1e-13:
            raise SystemExit(f"char: search {tag} hit its range ({l}, {h})")
        return h * 1e9
    for kind in ("setup", "hold"):
        out[kind] = {e: [[search(f"{kind}_{e}_{i}_{jx}") for jx in range(len(CSLEWS))] for i in range(len(CSLEWS))]
                     for e in ("rise", "fall")}

    def width(tag, lo):
        m = rows.get(tag)
        if not m or None in m:
            raise SystemExit(f"char: search {tag} failed: {m}")
        h, l = m
        if h >= LATCH_MPW_HI * 1e-9 - 1e-13:
            raise SystemExit(f"char: search {tag} hit its range ({l}, {h})")
        return lo if l <= lo * 1e-9 + 1e-13 else h * 1e9   # at the slowest slew the ramp time itself passes
    # the enable's low pulse: the wider of the two data values
    out["mpw_en_low"] = [max(width(f"mpw_{x}_{i}", CSLEWS[i] / 0.6 + 0.001) for x in (0, 1)) for i in range(len(CSLEWS))]
    dn, en, q = k["d"], k["en"], k["q"]
    lk = {}
    for x in (0, 1):
        il, qv = rows[f"leak_t{x}"]
        if (qv > 0.8 * v) != bool(x):
            raise SystemExit(f"char: {d.cell} transparent leakage state D={x} not reached (Q {qv:.3f} V)")
        lk[f"{'' if x else '!'}{dn}&!{en}&{'' if x else '!'}{q}"] = il * v * 1e9
    for x in (0, 1):
        for y in (0, 1):
            il, qv = rows[f"leak_h{x}{y}"]
            if (qv > 0.8 * v) != bool(x):
                raise SystemExit(f"char: {d.cell} hold leakage state Q={x} D={y} not reached (Q {qv:.3f} V)")
            lk[f"{'' if y else '!'}{dn}&{en}&{'' if x else '!'}{q}"] = -il * v * 1e9
    out["leak"] = lk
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
        # lines "IN->OUT slew_ns load_pF"; the row holds the values of the cell's table points
        pts = [ln.split() for ln in Path(a.points).read_text().splitlines() if ln.strip()]
        if a.cell in COMB:
            body, deck = comb_body, comb_deck
            pp = [(f"p_{n}", *arc.split("->"), float(s), float(c)) for n, (arc, s, c) in enumerate(pts)]
        elif a.cell in SEQ:
            body, deck = seq_body, seq_deck
            pp = [(f"p_{n}", float(s), float(c)) for n, (_, s, c) in enumerate(pts)]
        else:
            body, deck = cmmf_body, cmmf_timing
            qn = CMMF[a.cell]["qn"]
            pp = [(f"p_{n}", float(s), float(c), qn if arc.endswith("->" + qn) else CMMF[a.cell]["q"])
                  for n, (arc, s, c) in enumerate(pts)]
        body(d)
        deck(d, pp)
        res, dt = run_ngspice(d.text(), work, "points")
        rows = {r[0]: [num(x) for x in r[1:]] for r in res}
        dt += retry(d, rows, pp, body, deck, work, "points")
        out = {"points": [[p[0], float(p[1]), float(p[2])] + rows.get(q[0], []) for p, q in zip(pts, pp)]}
    elif a.cell in LATCH:
        out, dt = latch_run(d, work, "char")
    elif a.cell in COMB:
        comb_body(d)
        comb_deck(d, comb_points(a.cell))
        comb_misc(d)
        res, dt = run_ngspice(d.text(), work, "char")
        rows = {r[0]: [num(x) for x in r[1:]] for r in res}
        dt += retry(d, rows, comb_points(a.cell), comb_body, comb_deck, work, "char")
        out = comb_tables(d, rows)
    elif a.cell in SEQ:
        out, dt = seq_run(d, work, "char")
    elif a.cell in CMMF:
        out, dt = cmmf_run(d, work, "char")
    else:
        raise SystemExit(f"char: no recipe for {a.cell}")
    out.update({"cell": a.cell, "corner": CORNERS[a.corner]["name"], "vdd": d.v, "temp": d.c["temp"]})
    Path(a.out).write_text(json.dumps(out, indent=1, sort_keys=True) + "\n")
    print(f"char {a.cell} {a.corner}: {time.time() - t0:.1f} s")


if __name__ == "__main__":
    main()
