#!/usr/bin/env python3
"""Delay-line TDC on its extracted netlist (`ixslice array NAME --slice tdc`), and the TDC
measuring the completion time of the extracted cmmf adder (docs/tdc.md).

  tdc_bench.py --netlist TDC.rc.spice --bits N --corner tt|ss27 [--trim CODE]
        [--adder ADD.rc.spice --adder-bits M] [--swap-q I,J] [--work DIR] [--out F.json] [--result F.txt]

Transfer curve (one transient): START rises once (50 % at 0.3 ns, 100 ps edge as the adder's EN);
STOP samples the running line again and again, from TAU = 0.3 nominal steps on (250 ps edges, about
the 20-80 % time of the adder's DONE; STOP high 900 ps, the word read 850 ps after its 50 % point,
then low 600 ps, in which the latches open and follow their taps again: one START edge gives the
whole curve; times x1.4 at ss27, x1.7 at ss). At each TAU every Q<i> is read
(> 0.8 VDD is 1, < 0.2 VDD is 0, else the point fails). Checks, bounds stated here before measuring:
  * every word is a thermometer code (ones, then zeros: no bubble);
  * the code never falls as TAU grows, and the sweep reaches at least N - 2 (the range is used);
  * linear fit code = (TAU - offset) / LSB over the points inside the range (0 < code < N): every
    point within INL_BOUND = 1.0 LSB of the fit.
Completion (--adder): the adder's EN drives START, its DONE drives STOP (the TDC's own ctrl_drv_4
buffers it onto the STOP line), one full-ripple vector (A = 0101.., B = ~A, CI = 1). The TDC reads
TAU_meas = offset + code x LSB (the fit above: it runs through the sampled codes, which are the
floor of the time in steps, so its offset already lies half a step after the first threshold and
this is the middle of the code's interval); the EN -> DONE time measured on the waveform must lie
within COMPLETION_BOUND = 1.0 LSB of it (the half step of the reading plus the fit's error). The reading is also checked against the adder's outputs (the sum must be right).
--swap-q I,J: the damaged copy (Q<I> and Q<J> swapped inside the netlist, spice.swap_nets): must fail
(with --taus K, the points at K nominal steps only: a code between I and J shows the bubble).
5 fF on every Q and on the adder's outputs. T0..T2 = --trim (default 0).
Per-code DNL (a goal, not a gate; stated here before measuring it): DNL_GOAL = 0.5 LSB, |DNL| of every
code. The sampled codes are ~9 codes apart, so the DNL comes from the same transfer-curve transient
(full sweep only, no extra run): the 50 % rising crossing of every tap TAP<i> at its latch's D input
(the nodes are found in the netlist by walking the delay line from START, two inverting stages per
dly_trim, each tap checked to reach Q<i> through its latch). Code k (k ones) lasts from TAP<k-1> to
TAP<k>, k = 1..N-1: W_k = t(TAP<k>) - t(TAP<k-1>), DNL_k = W_k / mean(W) - 1 (end-point LSB; the
latches' sampling offsets are taken as equal, identical leaves). The worst |DNL| goes to the result
line and the JSON (per code too); --unmet FILE appends "MET tdc.dnl.<corner> <worst>" or
"MISS tdc.dnl.<corner> <worst>" (n/a when the taps could not be measured).
stdout and --result: one PASS/FAIL line; --out: JSON of the curve and the reading; exit 0/1.
"""
import argparse, bisect, json, sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "checks" / "sim"))
sys.path.insert(0, str(ROOT / "views"))
import spice
import tbench as tb
from array_adder_bench import CORNERS

INL_BOUND = 1.0          # LSB, transfer curve against its linear fit
COMPLETION_BOUND = 1.0   # LSB, TDC reading against the EN -> DONE time on the waveform
DNL_GOAL = 0.5           # LSB, |DNL| per code: a goal (MET/MISS to --unmet), not a gate
# STOP high / low per sample, the word read READ_PS after STOP's 50 % (x SCALE): the sampling edge reaches
# the latches through the ctrl_drv_4 and the line (~0.2 ns), and a tap caught just before it needs its
# D -> Q time (~0.2 ns) more; read at 450 ps, such bits were still on their way (between 0.2 and 0.8 VDD).
# Low 600 ps (50 %-50 %): with 300 ps (50 ps flat between the 250 ps edges) the latches never reopened.
HIGH_PS, LOW_PS, READ_PS = 900, 600, 850
NOMINAL_PS = {"tt": 200, "ss": 305, "ss27": 320}  # a tap's delay in the array, for the sweep and windows only
SCALE = {"tt": 1.0, "ss": 1.7, "ss27": 1.4}
# START and STOP edges (0-100 %) as the adder's EN (100 ps) and DONE (about 150 ps 20-80 % at tt)
T_START_PS, START_EDGE_PS, EDGE_PS, CLOAD = 300, 100, 250, 5e-15


def subckt(path, marker):
    text, subs, _ = tb.read_spice(path)
    name, ports = next(v for v in subs.values() if marker in v[1])
    return text, name, ports


def word(vals, vdd):
    """Logic word from Q voltages (None for a level between 0.2 and 0.8 VDD)."""
    return [1 if v > 0.8 * vdd else 0 if v < 0.2 * vdd else None for v in vals]


def show(bits):
    return "".join("x" if b is None else str(b) for b in bits)


def thermometer(bits):
    """The code of a clean thermometer word (ones then zeros), else None."""
    if None in bits:
        return None
    k = sum(bits)
    return k if bits == [1] * k + [0] * (len(bits) - k) else None


def fit(points):
    """Least-squares code = (tau - off) / lsb over (tau_ps, code); returns lsb, off, worst residual (LSB)."""
    n = len(points)
    sx = sum(t for t, _ in points); sy = sum(c for _, c in points)
    sxx = sum(t * t for t, _ in points); sxy = sum(t * c for t, c in points)
    slope = (n * sxy - sx * sy) / (n * sxx - sx * sx)
    if slope <= 0:
        return None, None, float("inf")
    icpt = (sy - slope * sx) / n
    lsb, off = 1 / slope, -icpt / slope
    worst = max(abs(c - (t - off) / lsb) for t, c in points)
    return lsb, off, worst


def curve_problems(pts, nbits, full_sweep):
    """The gates of the transfer curve, pts [(tau_ps, bits)] in TAU order: every word a thermometer
    code; the code never falls; with the full sweep the largest code reaches nbits - 2; at least 3
    points inside the range (0 < code < nbits), their linear fit growing and every one within
    INL_BOUND LSB of it. Returns (problems, codes per point, fit (lsb, off, worst) or None)."""
    problems, codes = [], []
    for tau, bits in pts:
        k = thermometer(bits)
        if k is None:
            problems.append(f"TAU {tau:g} ps: word {show(bits)} is no thermometer code")
        codes.append(k)
    good = [(tau, k) for tau, k in zip((t for t, _ in pts), codes) if k is not None]
    if any(k2 < k1 for (_, k1), (_, k2) in zip(good, good[1:])):
        problems.append("the code falls as TAU grows")
    if full_sweep and (not good or max(k for _, k in good) < nbits - 2):
        problems.append(f"the sweep reaches code {max((k for _, k in good), default=0)} only (range unused)")
    inner = [(t, k) for t, k in good if 0 < k < nbits]
    prob, fitted = inl_problems(inner)
    return problems + prob, codes, fitted


def inl_problems(inner):
    """INL gate over the points inside the range [(tau_ps, code)]: at least 3, the linear fit
    growing, every point within INL_BOUND LSB of it. Returns (problems, fit or None)."""
    if len(inner) < 3:
        return ["fewer than 3 points inside the range"], None
    problems = []
    lsb, off, worst = fitted = fit(inner)
    if lsb is None:
        problems.append("the code does not grow with TAU")
    if worst > INL_BOUND:
        problems.append(f"INL {worst:.2f} LSB > {INL_BOUND}")
    return problems, fitted


def completion_problems(bits, t_done, right, lsb, off, nbits):
    """The gates of the completion reading: the adder's sum right, DONE rose, the word a thermometer
    code inside the range, and the reading offset + code x LSB within COMPLETION_BOUND LSB of the
    EN -> DONE time t_done (ps) on the waveform. Returns (problems, (code, t_meas, err) or None)."""
    problems, reading = [], None
    k = thermometer(bits)
    if not right:
        problems.append("the adder's sum is wrong")
    if t_done is None:
        problems.append("DONE never rose")
    if k is None:
        problems.append(f"completion word {show(bits)} is no thermometer code")
    elif k >= nbits:
        problems.append("completion beyond the TDC's range")
    elif t_done is not None:
        t_meas = off + k * lsb      # the fit runs through floor codes: off is half a step late already
        err = (t_meas - t_done) / lsb
        reading = (k, t_meas, err)
        if abs(err) > COMPLETION_BOUND:
            problems.append(f"TDC reading {t_meas:.0f} ps vs EN->DONE {t_done:.0f} ps: {err:+.2f} LSB")
    return problems, reading


def tap_probes(text, nbits):
    """Latch-side node of every tap TAP<0..nbits-1> inside the (flat, extracted or schematic) TDC subckt:
    walk the delay line from START through two inverting stages per dly_trim (a stage's output = the
    net driven by an nfet and a pfet whose gate is the input and whose other terminal is a rail; the
    trim capacitors have no rail). Each tap must reach Q<i> through its latch (D pfet -> XB -> Q).
    Returns [node] (the D pfet's gate node, as named in the netlist), or (None, why)."""
    rails = {"VPWR", "VGND"}
    net_of = lambda n: n.split(".")[0]
    devs = []
    for ln in spice.joined_lines(text):
        t = ln.split()
        m = next((x for x in t[4:7] if "fet" in x), None) if t and t[0][0] in "xXmM" and len(t) > 5 else None
        if m:
            devs.append(("p" if "pfet" in m else "n", t[1], t[2], t[3]))
    bygate, bynode = {}, {}
    for dv in devs:
        bygate.setdefault(net_of(dv[2]), []).append(dv)
        for x in (dv[1], dv[3]):
            bynode.setdefault(net_of(x), []).append(dv)

    def driven(net):     # {output net: {device types}} of the rail-connected devices gated by net
        outs = {}
        for typ, d, g, src in bygate.get(net, []):
            bd, bs = net_of(d), net_of(src)
            o = bd if bs in rails and bd not in rails else bs if bd in rails and bs not in rails else None
            if o:
                outs.setdefault(o, set()).add(typ)
        return outs

    def stage(net):
        o = [x for x, ty in driven(net).items() if ty == {"n", "p"}]
        return o[0] if len(o) == 1 else None

    probes, net = [], "START"
    for i in range(nbits):
        d1 = stage(net)
        tap = d1 and stage(d1)
        if not tap:
            return None, f"delay line ends after {i} taps"
        qs = set()
        for pi in (x for x, ty in driven(tap).items() if ty == {"p"}):
            for _, d, g, src in bynode.get(pi, []):
                xb = net_of(src) if net_of(d) == pi else net_of(d)
                if xb != pi and xb not in rails:
                    qs |= {x for x, ty in driven(xb).items() if ty == {"n", "p"} and x.upper().startswith("Q")}
        if {q.upper() for q in qs} != {f"Q{i}"}:
            return None, f"tap {i} reaches {sorted(qs) or 'no Q'} instead of Q{i}"
        gates = sorted(g for typ, d, g, src in bygate[tap] if typ == "p" and driven(tap).get(
            net_of(d) if net_of(src) in rails else net_of(src)) == {"p"})
        probes.append(gates[0])
        net = tap
    return probes, None


def dnl(tap_ps):
    """Per-code DNL from the tap crossing times (ps, TAP<0..N-1>): code k (1..N-1) lasts W_k =
    t(TAP<k>) - t(TAP<k-1>); DNL_k = W_k / mean(W) - 1. Returns (mean W, [DNL_1 .. DNL_N-1])."""
    w = [b - a for a, b in zip(tap_ps, tap_ps[1:])]
    m = sum(w) / len(w)
    return m, [x / m - 1 for x in w]


def dnl_status(worst, goal=DNL_GOAL):
    """The DNL goal: MET when the worst |DNL| of the codes is within goal (LSB), else MISS (None: not measured)."""
    return "MET" if worst is not None and worst <= goal else "MISS"


def head(a, c, title, *texts):
    """Deck header: models of the corner, the netlists, the supply."""
    return [f"* ixslice {title} {a.corner}", f".lib {tb.LIB} {c['lib']}", ".option rshunt=1e12 klu",
            f".temp {c['temp']}", *texts, f"Vdd vdd 0 {c['vdd']}"]


def tdc_lines(a, c, name, ports, start, stop):
    """The TDC instance with START and STOP on the given nodes, its trim code, 5 fF on every Q."""
    nets = {"START": start, "STOP": stop, "VPWR": "vdd", "VGND": "0"}
    nets.update({f"T{j}": f"t{j}" for j in range(3)})
    nets.update({f"Q{i}": f"q{i}" for i in range(a.bits)})
    return ([f"Vt{j} t{j} 0 {c['vdd'] if a.trim >> j & 1 else 0}" for j in range(3)]
            + [f"Cq{i} q{i} 0 {CLOAD}" for i in range(a.bits)] + [tb.inst("tdc", name, ports, nets)])


def curve(a, c, text, name, ports, wd, probes=None):
    """The transfer curve from one transient: START rises once; STOP samples the line again and again
    (high for HIGH_PS, the latched word read READ_PS after it rose, then low for LOW_PS so that the
    latches follow their taps again; times x SCALE of the corner). Returns [(tau_ps, bits)] and, with
    probes (tap nodes inside the TDC), each tap's 50 % rising crossing after START's (ps; None: never)."""
    vdd, n = c["vdd"], a.bits
    nom, sc = NOMINAL_PS[a.corner], SCALE[a.corner]
    per = (HIGH_PS + LOW_PS) * sc
    steps = a.taus or [0.3 + per / nom * k for k in range(int((n - 0.6) * nom / per) + 1)]
    taus = [round(nom * x, 1) for x in steps]
    stop, reads = [(0, 0)], []
    for tau in taus:                                   # STOP 50 % = START 50 % + tau
        t0 = T_START_PS + tau
        stop += [(t0 - EDGE_PS / 2, 0), (t0 + EDGE_PS / 2, vdd), (t0 + HIGH_PS * sc - EDGE_PS / 2, vdd),
                 (t0 + HIGH_PS * sc + EDGE_PS / 2, 0)]
        reads.append(t0 + READ_PS * sc)
    if any(b[0] <= a_[0] for a_, b in zip(stop, stop[1:])):
        raise SystemExit("tdc_bench: --taus closer than a STOP pulse")
    tend = stop[-1][0] + 100
    deck = head(a, c, "tdc bench", text) + [
        f"Vstart start 0 {tb.pwl([(0, 0), (T_START_PS - START_EDGE_PS / 2, 0), (T_START_PS + START_EDGE_PS / 2, vdd)])}",
        f"Vstop stop 0 {tb.pwl(stop)}"] + tdc_lines(a, c, name, ports, "start", "stop")
    tapv = [f"v(xtdc.{p})".lower() for p in probes or []]
    w = tb.run("\n".join(deck) + "\n", wd, f"curve_{a.corner}", ["v(stop)"] + [f"v(q{i})" for i in range(n)] + tapv,
               tend, 5, 20)
    ts = w["time"]
    out = []
    for tau, tr in zip(taus, reads):
        k = min(bisect.bisect_left(ts, tr * 1e-12), len(ts) - 1)
        out.append((tau, word([w[f"v(q{i})"][k] for i in range(n)], vdd)))
    t0 = T_START_PS * 1e-12
    taps = [tb.cross(ts, w[v], vdd / 2, True, t0) for v in tapv]
    return out, [None if t is None else (t - t0) * 1e12 for t in taps]


def completion(a, c, text, name, ports, wd):
    """Adder EN -> START, DONE -> STOP; returns (bits, EN->DONE ps, adder outputs right)."""
    vdd, n, m = c["vdd"], a.bits, a.adder_bits
    atext, aname, aports = subckt(a.adder, "DONE")
    A = int("01" * m, 2) & ((1 << m) - 1)
    B, ci = ~A & ((1 << m) - 1), 1
    t_en = 600
    tend = t_en + NOMINAL_PS[a.corner] * (n + 4)
    anets = {"EN": "en", "CI": "ci", "DONE": "done", "CO": "co", "VPWR": "vdd", "VGND": "0"}
    anets.update({f"T{j}": "0" for j in range(3)})                 # the adder's own trim: code 0
    anets.update({f"A{i}": f"a{i}" for i in range(m)})
    anets.update({f"B{i}": f"b{i}" for i in range(m)})
    anets.update({f"S{i}": f"s{i}" for i in range(m)})
    deck = head(a, c, "tdc + adder bench", text, atext) + [
        f"Ven en 0 {tb.pwl([(0, 0), (t_en, 0), (t_en + START_EDGE_PS, vdd)])}", f"Vci ci 0 {vdd * ci}"]
    deck += [f"V{p}{i} {p}{i} 0 {vdd * (x >> i & 1)}" for p, x in (("a", A), ("b", B)) for i in range(m)]
    deck += [f"Cs{i} s{i} 0 {CLOAD}" for i in range(m)] + [f"Cco co 0 {CLOAD}"]
    deck += tdc_lines(a, c, name, ports, "en", "done") + [tb.inst("add", aname, aports, anets)]
    vecs = ["v(en)", "v(done)", "v(co)"] + [f"v(s{i})" for i in range(m)] + [f"v(q{i})" for i in range(n)]
    w = tb.run("\n".join(deck) + "\n", wd, f"completion_{a.corner}", vecs, tend, 5, 20)
    ts = w["time"]
    t0 = tb.cross(ts, w["v(en)"], vdd / 2, True)
    td = tb.cross(ts, w["v(done)"], vdd / 2, True, t0)
    bits = word([w[f"v(q{i})"][-1] for i in range(n)], vdd)
    want = A + B + ci
    right = all((w[f"v(s{i})"][-1] > 0.8 * vdd) == bool(want >> i & 1) for i in range(m)) and \
        (w["v(co)"][-1] > 0.8 * vdd) == bool(want >> m & 1)
    return bits, None if td is None else (td - t0) * 1e12, right


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--bits", type=int, required=True)
    ap.add_argument("--corner", choices=sorted(NOMINAL_PS), default="tt")
    ap.add_argument("--trim", type=int, default=0)
    ap.add_argument("--adder")
    ap.add_argument("--adder-bits", type=int, default=4)
    ap.add_argument("--swap-q")
    ap.add_argument("--taus", type=lambda x: [float(v) for v in x.split(",")],
                    help="STOP samples at these nominal steps (default: one every HIGH_PS + LOW_PS over the range)")
    ap.add_argument("--name")
    ap.add_argument("--work", default=".")
    ap.add_argument("--out")
    ap.add_argument("--result")
    ap.add_argument("--unmet", help="append MET/MISS tdc.dnl.<corner> <worst |DNL|> (the DNL goal) to this file")
    a = ap.parse_args()
    c = CORNERS[a.corner]
    wd = Path(a.work).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    text, name, ports = subckt(a.netlist, "STOP")
    if a.swap_q:   # pin Q<i> now reaches net Q<j> and the other way round
        i, j = (int(x) for x in a.swap_q.split(","))
        text, hits = spice.swap_nets(text, name, f"Q{i}", f"Q{j}")
        if not hits:
            raise SystemExit(f"tdc_bench: no Q{i} or Q{j} inside {name} to swap")
    label = f"tdc-{a.corner} {a.name or name}"
    problems, res = [], {"corner": c["name"], "vdd": c["vdd"], "temp": c["temp"], "bits": a.bits, "trim": a.trim,
                         "inl_bound_lsb": INL_BOUND, "completion_bound_lsb": COMPLETION_BOUND}
    try:            # the DNL is a goal: a netlist the tap search cannot read must not break the gated checks
        probes, why = tap_probes(text, a.bits) if not a.taus else (None, "--taus: no full sweep")
    except Exception as e:
        probes, why = None, f"tap search broke: {type(e).__name__}: {e}"
    pts, taps = curve(a, c, text, name, ports, wd, probes)
    problems, codes, fitted = curve_problems(pts, a.bits, not a.taus)
    res["curve"] = [[tau, k] for (tau, _), k in zip(pts, codes)]
    lsb = off = None
    if fitted and fitted[0] is not None:
        lsb, off, worst = fitted
        res.update({"lsb_ps": round(lsb, 2), "offset_ps": round(off, 1), "inl_lsb": round(worst, 3),
                    "range_ps": round(a.bits * lsb, 1)})
    msg = f"LSB {res.get('lsb_ps')} ps, offset {res.get('offset_ps')} ps, INL {res.get('inl_lsb')} LSB, range {res.get('range_ps')} ps"
    if a.adder and lsb:
        bits, t_done, right = completion(a, c, text, name, ports, wd)
        prob, reading = completion_problems(bits, t_done, right, lsb, off, a.bits)
        problems += prob
        if reading:
            k, t_meas, err = reading
            res.update({"completion_code": k, "completion_tdc_ps": round(t_meas, 1), "completion_wave_ps": round(t_done, 1),
                        "completion_error_lsb": round(err, 3)})
            msg += f"; add{a.adder_bits} EN->DONE: TDC code {k} = {t_meas:.0f} ps, waveform {t_done:.0f} ps ({err:+.2f} LSB)"
    worst_dnl = None
    if probes and None not in taps:
        wmean, d = dnl(taps)
        worst_dnl = max(abs(x) for x in d)
        kw = max(range(len(d)), key=lambda j: abs(d[j]))
        res.update({"dnl_goal_lsb": DNL_GOAL, "dnl_lsb_ps": round(wmean, 2), "dnl_worst_lsb": round(worst_dnl, 3),
                    "dnl_worst_code": kw + 1, "dnl_per_code": [round(x, 3) for x in d],
                    "tap_ps": [round(t, 1) for t in taps]})
        msg += f"; DNL {worst_dnl:.2f} LSB worst (code {kw + 1}, goal {DNL_GOAL})"
    elif not a.taus:
        why = why or f"taps {[i for i, t in enumerate(taps) if t is None]} never rose"
        res.update({"dnl_goal_lsb": DNL_GOAL, "dnl_worst_lsb": None, "dnl_why": why})
        msg += f"; DNL n/a ({why})"
    if a.unmet and not a.taus:
        with open(a.unmet, "a") as f:
            f.write(f"{dnl_status(worst_dnl)} tdc.dnl.{a.corner} {'n/a' if worst_dnl is None else f'{worst_dnl:.3f}'}\n")
    res["errors"] = problems
    line = f"{'PASS' if not problems else 'FAIL'} {label}: " + (msg if not problems else "; ".join(problems[:3]) + f" ({msg})")
    if a.out:
        Path(a.out).write_text(json.dumps(res, indent=1) + "\n")
    if a.result:
        Path(a.result).write_text(line + "\n")
    print(line)
    return 0 if not problems else 1


if __name__ == "__main__":
    sys.exit(main())
