#!/usr/bin/env python3
"""ixslice adder-slice bench: truth table, narrowest evaluate pulse, lowest supply.

  margins.py truth --cell C --netlist F [--corner tt|ss] [--vdd V] [--pw NS] [--tscale K] [--all]
  margins.py pulse --cell C --netlist F [--corner tt|ss] [--vdd V] [--lo NS] [--hi NS] [--res FRAC]
  margins.py vmin  --cell C --netlist F [--corner tt|ss] [--vlo V] [--vhi V] [--step V] [--pw NS]

Cells: cmmf_carry, cmmf_sum (dynamic, EN / evaluate-pulse sequence), maj3i, mf5_sum,
mirror_co, mirror_s (static). The subckt is instantiated from its .subckt port line, so hand-written
schematics and Magic-extracted netlists (other port order, VSUBS, merged VPB/VNB) both work.

* Every run is ONE ngspice transient (the kit models load once): a sweep puts one copy of
  the cell per sweep point into the deck, each with its own supply and stimulus.
* Expected values are computed here and, with iverilog present, checked against
  cells/<cell>.v driven by the same vectors (a model/bench disagreement is a FAIL).
* Logic level at a sample: >= 0.75*VDD is 1, <= 0.25*VDD is 0, else X (a fail).
  Outputs carry --cload fF (default 5).
* CMMF, per vector: EN low (precharge; sample: outputs at their reset value) -> EN high ->
  evaluate pulse (PC or PS) of width pw -> all data inputs complemented (hold test) ->
  sample. cmmf_sum and mirror_s are driven with CON = !MAJ(A,B,C) (the 8 vectors that occur in the
  adder); --all drives all 16 combinations of A B C CON.
* Static cells: every input combination, then back to the first (both edges seen).
* pulse: bisection on the evaluate pulse width, each round one run with --points widths
  spaced geometrically in [lo, hi]; min pulse = smallest width such that it and every
  wider one pass all vectors. Rounds narrow the bracket until hi/lo < 1+res.
* vmin: one run with a cell per supply in [vlo, vhi]; timing stretched for the lowest
  supply (tscale as below, or --tscale); reports the lowest supply above which all pass.
tscale default: 1 at >= 1.4 V, 3 at >= 1.1 V, 10 at >= 0.9 V, 30 at >= 0.75 V, else 100.

stdout: one line "PASS margins <mode> <cell> <corner> ..." or "FAIL margins ...: why".
Exit 0 = PASS, 1 = FAIL (truth: any mismatch; pulse/vmin: nothing passes, or
--max-pw / --max-vmin exceeded).
"""
import argparse, math, os, re, shutil, subprocess, sys, tempfile, time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
POWER = ["VPWR", "VGND", "VPB", "VNB"]
HI, LO = 0.75, 0.25


def log(*a):
    print(*a, file=sys.stderr)


def maj(*b):
    return int(sum(b) * 2 > len(b))


# name: (data inputs, clock (EN, pulse) or None, outputs, expected(bits)->outs, reset outs)
CELLS = {
    "cmmf_carry": (["A", "B", "C"], ("EN", "PC"), ["CO", "CON"],
                   lambda a, b, c: [maj(a, b, c), 1 - maj(a, b, c)], [0, 1]),
    "cmmf_sum": (["A", "B", "C", "CON"], ("EN", "PS"), ["S", "SN"],
                 lambda a, b, c, d: [maj(a, b, c, d, d), 1 - maj(a, b, c, d, d)], [0, 1]),
    "maj3i": (["A", "B", "C"], None, ["CON"], lambda a, b, c: [1 - maj(a, b, c)], None),
    "mf5_sum": (["A", "B", "C", "CON"], None, ["S"], lambda a, b, c, d: [maj(a, b, c, d, d)], None),
    "mirror_co": (["A", "B", "C"], None, ["CO", "CON"], lambda a, b, c: [maj(a, b, c), 1 - maj(a, b, c)], None),
    "mirror_s": (["A", "B", "C", "CON"], None, ["S"], lambda a, b, c, d: [maj(a, b, c, d, d)], None),
}


# current-summing node X (an output pin of both halves) and its bound: in the evaluate phases
# that must not flip the latch, X stays >= 0.65 VDD (the sense inverter trips at 0.49 VDD in
# cmmf_carry, 0.52-0.54 VDD in cmmf_sum) and <= VDD + 0.15 V
SWING_NODE = {"cmmf_carry": "CON", "cmmf_sum": "SN"}
from logic_bench import SWING_MIN_FRAC, SWING_MAX_OVER, swing_ok  # noqa: E402,F401  (one bound for both halves)


# ---------------------------------------------------------------- decisions (pure; tests/gates/sim_gates.py)
def level(v, vdd):
    """Logic level of a sampled voltage: 1 at >= HI*VDD, 0 at <= LO*VDD, else "X" (a fail)."""
    return 1 if v >= HI * vdd else 0 if v <= LO * vdd else "X"


def sample_problem(lab, outs, exp, got):
    """One sample of the truth table: None when the levels `got` equal the expected `exp`, else the line."""
    if got != list(exp):
        return f"{lab} {'/'.join(outs)} exp {''.join(map(str, exp))} got {''.join(map(str, got))}"
    return None


def model_problems(cell, samples, got):
    """The Verilog model against the bench's expected values: samples [(t, label, exp)], got
    {sample index: printed levels}. One line per disagreement (a missing sample disagrees)."""
    bad = []
    for k, (t, lab, exp) in enumerate(samples):
        if got.get(k) != [str(x) for x in exp]:
            bad.append(f"model {cell}.v {lab}: {got.get(k)} vs bench {exp}")
    return bad


def pulse_search(lo, hi, points, res, oracle):
    """Bisection of the narrowest evaluate pulse. Each round: `points` widths spaced geometrically in
    [lo, hi] and oracle(widths, hi) -> ([passes all vectors], why the widest fails) (one ngspice
    run in mode_pulse, every copy in a slot of width hi); the
    min pulse is the smallest width such that it and every wider one pass. Rounds narrow the
    bracket to the last failing / first passing width until hi/lo < 1 + res.
    Returns (problem or None, min pulse, lo, hi, runs, history)."""
    runs, history = 0, []
    while True:
        n = points
        ws = [lo * (hi / lo) ** (i / (n - 1)) for i in range(n)]
        ok, why = oracle(ws, hi)
        runs += 1
        history.append(" ".join(f"{w:.4g}:{'P' if o else 'F'}" for w, o in zip(ws, ok)))
        if not ok[-1]:
            return f"widest pulse {hi:g} ns fails: {why}", None, lo, hi, runs, history
        j = len(ok) - 1
        while j > 0 and ok[j - 1]:
            j -= 1
        if j == 0:
            if runs == 1 and lo > 1e-3:
                return f"narrowest tried pulse {lo:g} ns passes; lower --lo", None, lo, hi, runs, history
            best = ws[0]
            break
        lo, hi = ws[j - 1], ws[j]
        best = hi
        if hi / lo < 1 + res:
            break
    return None, best, lo, hi, runs, history


def pulse_verdict(best, max_pw):
    """The stated margin of the pulse search: FAIL when the min pulse is wider than --max-pw."""
    return [f"min pulse {best:.4g} ns > bound {max_pw:g} ns"] if max_pw and best > max_pw else []


def vmin_search(vs, ok):
    """Supplies vs (rising) and whether each passes: index of the lowest supply above which all
    pass, or None when the highest fails."""
    if not ok[-1]:
        return None
    j = len(ok) - 1
    while j > 0 and ok[j - 1]:
        j -= 1
    return j


def vmin_verdict(vmin, max_vmin):
    """The stated margin of the supply sweep: FAIL when the min supply is above --max-vmin."""
    return [f"min supply {vmin:g} V > bound {max_vmin:g} V"] if max_vmin and vmin > max_vmin else []


def default_tscale(v):
    return 1 if v >= 1.4 else 3 if v >= 1.1 else 10 if v >= 0.9 else 30 if v >= 0.75 else 100


# ---------------------------------------------------------------- vectors
def vectors(cell, all_combos):
    ins, clk, outs, fn, reset = CELLS[cell]
    if cell in ("cmmf_sum", "mirror_s") and not all_combos:
        return [(a, b, c, 1 - maj(a, b, c)) for a in (0, 1) for b in (0, 1) for c in (0, 1)]
    n = len(ins)
    return [tuple((v >> (n - 1 - j)) & 1 for j in range(n)) for v in range(2 ** n)]


class Sched:
    """Events (t_ps, name, bit), samples (t_ps, label, expected outs) and swing windows
    (t0_ps, t1_ps, label: evaluate phases that must not flip the latch) of one copy."""
    def __init__(self):
        self.ev, self.samples, self.windows = [], [], []


def schedule(cell, vecs, tscale, pw_ps, pw_slot_ps):
    """pw_ps: this copy's pulse; pw_slot_ps: the slot all copies share (>= pw_ps)."""
    ins, clk, outs, fn, reset = CELLS[cell]
    s = Sched()
    T = tscale
    if clk:
        en, pc = clk
        tpre, tgap, thold = 1000 * T, 200 * T, 1000 * T
        per = tpre + tgap + pw_slot_ps + tgap + thold
        for k, v in enumerate(vecs):
            t0 = k * per
            lab = "".join(map(str, v))
            s.ev += [(t0, en, 0), (t0, pc, 0)] + [(t0, i, b) for i, b in zip(ins, v)]
            s.samples.append((t0 + tpre - 100 * T, f"{lab}/pre", reset))
            s.ev.append((t0 + tpre, en, 1))
            s.ev.append((t0 + tpre + tgap, pc, 1))
            s.ev.append((t0 + tpre + tgap + pw_ps, pc, 0))
            s.ev += [(t0 + tpre + tgap + pw_slot_ps + tgap, i, 1 - b) for i, b in zip(ins, v)]
            s.samples.append((t0 + per - 100 * T, f"{lab}/eval", fn(*v)))
            if fn(*v) == reset:
                s.windows.append((t0 + tpre, t0 + per - 100 * T, lab))
        return s, len(vecs) * per
    per = 2000 * T
    seq = list(vecs) + [vecs[0]]
    for k, v in enumerate(seq):
        s.ev += [(k * per, i, b) for i, b in zip(ins, v)]
        s.samples.append((k * per + per - 100 * T, "".join(map(str, v)) + f"#{k}", fn(*v)))
    return s, len(seq) * per


def pwl(evs, vdd, tr, tstop):
    last = {}
    for t, b in evs:                      # the last event at a time wins
        last[t] = b
    cur = last.get(0, 0)
    pts = [(0, cur)]
    for t in sorted(last):
        b = last[t]
        if t == 0 or b == cur:
            continue
        pts += [(t, cur), (t + tr, b)]
        cur = b
    pts.append((max(tstop, pts[-1][0] + 1), cur))
    return "PWL(" + " ".join(f"{t:.1f}p {v * vdd:g}" for t, v in pts) + ")"


# ---------------------------------------------------------------- verilog cross-check
def verilog_check(cell, sch, wd):
    """Drive cells/<cell>.v with the schedule; return list of disagreements with `sch`."""
    vfile = ROOT / "cells" / f"{cell}.v"
    if not shutil.which("iverilog") or not vfile.exists():
        return [] if shutil.which("iverilog") else []
    ins, clk, outs, fn, reset = CELLS[cell]
    regs = ins + (list(clk) if clk else [])
    acts = [(t, 0, f"{n} = 1'b{b};") for t, n, b in sch.ev]
    for k, (t, lab, exp) in enumerate(sch.samples):
        acts.append((t, 1, f'$display("S {k} ' + " ".join(["%b"] * len(outs)) + '", ' + ", ".join(outs) + ");"))
    acts.sort(key=lambda a: (a[0], a[1]))
    body, now = [], 0
    for t, _, stmt in acts:
        if t > now:
            body.append(f"    #{int(t - now)};")
            now = t
        body.append("    " + stmt)
    conns = ", ".join([f".{p}({p})" for p in regs + outs] + [f".{p}()" for p in POWER])
    tb = ["`timescale 1ps/1ps", "module tb;", "  reg " + ", ".join(regs) + ";",
          "  wire " + ", ".join(outs) + ";", f"  {cell} dut ({conns});",
          "  initial begin", *body, "    $finish;", "  end", "endmodule"]
    (wd / "tb.v").write_text("\n".join(tb) + "\n")
    r = subprocess.run(["iverilog", "-g2005", "-o", str(wd / "tb.vvp"), str(wd / "tb.v"), str(vfile)],
                       capture_output=True, text=True)
    if r.returncode:
        return ["iverilog: " + r.stderr.strip()[:300]]
    r = subprocess.run(["vvp", "-n", str(wd / "tb.vvp")], capture_output=True, text=True)
    got = {int(l.split()[1]): l.split()[2:] for l in r.stdout.splitlines() if l.startswith("S ")}
    return model_problems(cell, sch.samples, got)


# ---------------------------------------------------------------- deck
def connect(ports, wanted, pfx):
    """Ports to copy pfx's nodes (grounds to 0). Returns (nodes, extra_lines, problems)."""
    nets = {w: "0" if w.upper() in ("VGND", "VNB") else pfx + w.lower() for w in wanted}
    nodes, extra, missing, _ = spice.connect(ports, nets, pfx + "x_")
    return nodes, extra, [f"port {w} missing" for w in missing]


def swing_of(ts, xs, windows):
    """(min, max, label of the min) of the summing node over the no-flip evaluate windows."""
    segs = [([v for t, v in zip(ts, xs) if t0 * 1e-12 <= t <= t1 * 1e-12], lab) for t0, t1, lab in windows]
    lo, lab = min((min(seg), lab) for seg, lab in segs)
    return lo, max(max(seg) for seg, _ in segs), lab


def simulate(cell, netlist, corner, copies, cload, wd, swing=False):
    """copies: list of dicts {vdd, tscale, sched, tstop}. Returns per-copy problems; with swing,
    each copy also gets c["swing"] = (min, max, vector) of its summing node (SWING_NODE)."""
    sub, subs, opts = spice.read_spice(netlist)
    if cell.lower() not in subs:
        raise RuntimeError(f"no .subckt {cell} in {netlist}")
    name, ports = subs[cell.lower()]
    ins, clk, outs, fn, reset = CELLS[cell]
    drive = ins + (list(clk) if clk else [])
    tstop = max(c["tstop"] for c in copies)
    tsc = max(c["tscale"] for c in copies)
    deck = [f"* ixslice margins {cell}", f".lib {LIB} {corner}", ".option temp=27", *opts, sub]
    vecs = []
    for k, c in enumerate(copies):
        pfx = f"k{k}_"
        nodes, extra, problems = connect(ports, drive + outs + POWER, pfx)
        if problems:
            raise RuntimeError("; ".join(problems))
        deck.append(f"Vdd{k} {pfx}vpwr 0 {c['vdd']}")
        deck.append(f"Vpb{k} {pfx}vpb 0 {c['vdd']}")
        tr = 50 * c["tscale"]
        for i in drive:
            evs = [(t, b) for t, n, b in c["sched"].ev if n == i]
            # the evaluate pulse gets sharper edges (its width is what is measured)
            trr = min(20 * c["tscale"], c["pw"] / 2) if clk and i == clk[1] else tr
            deck.append(f"V{k}_{i} {pfx}{i.lower()} 0 {pwl(evs, c['vdd'], trr, tstop)}")
        for o in outs:
            deck.append(f"C{k}_{o} {pfx}{o.lower()} 0 {cload}f")
            vecs.append(f"v({pfx}{o.lower()})")
        deck += extra
        deck.append(f"X{k} {' '.join(nodes)} {name}")
    step = 10 * tsc
    deck += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=6",
             f"tran {step}p {tstop}p 0 {step * 2}p", f"wrdata wave.txt {' '.join(vecs)}", ".endc", ".end"]
    (wd / "bench.sp").write_text("\n".join(deck) + "\n")
    r = spice.ngspice("bench.sp", wd)
    (wd / "ngspice.log").write_text(r.stdout + r.stderr)
    wf = wd / "wave.txt"
    if not wf.exists():
        raise RuntimeError("ngspice failed: " + (r.reason() or "no waveform written")[:300])
    rows = [l.split() for l in wf.read_text().splitlines() if l.strip()]
    head = [h.lower() for h in rows[0]]
    cols = list(zip(*[[float(x) for x in r] for r in rows[1:]]))
    W = {h: cols[i] for i, h in enumerate(head)}
    ts = W["time"]
    if not spice.reached_end(ts[-1], tstop, 1e-12):
        raise RuntimeError(f"ngspice stopped at {ts[-1]:.3g} s of {tstop * 1e-12:.3g} s (see {wd / 'ngspice.log'})")
    res = []
    for k, c in enumerate(copies):
        bad = []
        for t, lab, exp in c["sched"].samples:
            got = [level(interp(ts, W[f"v(k{k}_{o.lower()})"], t * 1e-12), c["vdd"]) for o in outs]
            p = sample_problem(lab, outs, exp, got)
            if p:
                bad.append(p)
        if swing:
            lo, hi, lab = c["swing"] = swing_of(ts, W[f"v(k{k}_{SWING_NODE[cell].lower()})"], c["sched"].windows)
            if not swing_ok(lo, hi, c["vdd"]):
                bad.append(f"swing {SWING_NODE[cell]} min {lo:.3f} V ({lo / c['vdd']:.3f} VDD, {lab}) max {hi:.3f} V "
                           f"out of bound [{SWING_MIN_FRAC} VDD, VDD + {SWING_MAX_OVER} V]")
        res.append(bad)
    return res


def interp(ts, vs, t):
    import bisect
    i = bisect.bisect_right(ts, t)
    if i <= 0:
        return vs[0]
    if i >= len(ts):
        return vs[-1]
    t0, t1 = ts[i - 1], ts[i]
    return vs[i - 1] + (vs[i] - vs[i - 1]) * ((t - t0) / (t1 - t0) if t1 > t0 else 0)


# ---------------------------------------------------------------- modes
def copy_for(cell, vecs, vdd, tscale, pw_ns, slot_ns):
    pw, slot = pw_ns * 1000, max(slot_ns, pw_ns) * 1000
    s, tstop = schedule(cell, vecs, tscale, pw, slot)
    return {"vdd": vdd, "tscale": tscale, "sched": s, "tstop": tstop, "pw": pw}


def mode_truth(a, wd):
    vecs = vectors(a.cell, a.all)
    ts = a.tscale or default_tscale(a.vdd)
    pw = a.pw or 1.0 * ts
    c = copy_for(a.cell, vecs, a.vdd, ts, pw, pw)
    bad = verilog_check(a.cell, c["sched"], wd)
    if a.check_swing and a.cell not in SWING_NODE:
        return [f"--check-swing: {a.cell} has no current-summing node"], ""
    bad += simulate(a.cell, a.netlist, a.corner, [c], a.cload, wd, a.check_swing)[0]
    info = f"{len(c['sched'].samples)} samples, tscale {ts:g}" + (f", pulse {pw:g} ns" if CELLS[a.cell][1] else "")
    if a.check_swing:
        lo, hi, lab = c["swing"]
        info += f", swing {SWING_NODE[a.cell]} min {lo / a.vdd:.3f} VDD ({lab}) max {hi:.3f} V"
    return bad, f"{a.vdd:g} V ({info})"


def mode_pulse(a, wd):
    if not CELLS[a.cell][1]:
        return ["pulse mode is for the CMMF cells"], ""
    vecs = vectors(a.cell, a.all)
    ts = a.tscale or default_tscale(a.vdd)
    def oracle(ws, hi):
        copies = [copy_for(a.cell, vecs, a.vdd, ts, w, hi) for w in ws]
        res = simulate(a.cell, a.netlist, a.corner, copies, a.cload, wd)
        return [not r for r in res], res[-1][:3]

    err, best, lo, hi, runs, history = pulse_search(a.lo * ts, a.hi * ts, a.points, a.res, oracle)
    if err:
        return [err], " | ".join(history)
    prob = pulse_verdict(best, a.max_pw)
    return prob, f"{a.vdd:g} V min pulse {best:.4g} ns (bracket {lo:.4g}..{hi:.4g}, {runs} runs; {' | '.join(history)})"


def mode_vmin(a, wd):
    vecs = vectors(a.cell, a.all)
    n = int(round((a.vhi - a.vlo) / a.step)) + 1
    vs = [round(a.vlo + i * a.step, 4) for i in range(n)]
    ts = a.tscale or default_tscale(vs[0])
    pw = a.pw or 1.0 * ts
    copies = [copy_for(a.cell, vecs, v, ts, pw, pw) for v in vs]
    res = simulate(a.cell, a.netlist, a.corner, copies, a.cload, wd)
    ok = [not r for r in res]
    line = " ".join(f"{v:g}:{'P' if o else 'F'}" for v, o in zip(vs, ok))
    j = vmin_search(vs, ok)
    if j is None:
        return [f"highest supply {vs[-1]:g} V fails: {res[-1][:3]}"], line
    prob = vmin_verdict(vs[j], a.max_vmin)
    first_fail = f"; fails at {vs[j - 1]:g} V: {res[j - 1][:2]}" if j > 0 else "; all pass"
    tim = f"tscale {ts:g}" + (f", pulse {pw:g} ns" if CELLS[a.cell][1] else "")
    return prob, f"min supply {vs[j]:g} V ({tim}; {line}{first_fail})"


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("mode", choices=["truth", "pulse", "vmin"])
    ap.add_argument("--cell", required=True, choices=sorted(CELLS))
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--vdd", type=float, default=1.8)
    ap.add_argument("--pw", type=float, help="evaluate pulse, ns (default 1 ns x tscale)")
    ap.add_argument("--tscale", type=float)
    ap.add_argument("--cload", type=float, default=5.0)
    ap.add_argument("--check-swing", action="store_true",
                    help="truth: also bound the summing node in the no-flip evaluate phases")
    ap.add_argument("--all", action="store_true", help="cmmf_sum: all 16 A B C CON combinations")
    ap.add_argument("--lo", type=float, default=0.005, help="pulse: narrowest width, ns x tscale")
    ap.add_argument("--hi", type=float, default=1.0, help="pulse: widest width, ns x tscale")
    ap.add_argument("--points", type=int, default=12)
    ap.add_argument("--res", type=float, default=0.03, help="pulse: stop when hi/lo < 1+res")
    ap.add_argument("--max-pw", type=float, help="pulse: FAIL if the min pulse is wider (ns)")
    ap.add_argument("--vlo", type=float, default=0.3)
    ap.add_argument("--vhi", type=float, default=1.8)
    ap.add_argument("--step", type=float, default=0.05)
    ap.add_argument("--max-vmin", type=float, help="vmin: FAIL if the min supply is higher (V)")
    ap.add_argument("--out", help="keep the work directory here")
    a = ap.parse_args()
    t0 = time.time()
    wd = Path(a.out) if a.out else Path(tempfile.mkdtemp(prefix="ixmargins_"))
    wd.mkdir(parents=True, exist_ok=True)
    tag = f"{a.mode} {a.cell} {a.corner}"
    try:
        prob, info = {"truth": mode_truth, "pulse": mode_pulse, "vmin": mode_vmin}[a.mode](a, wd)
    except Exception as ex:
        prob, info = [f"bench error: {ex}"], ""
    log(f"info: {info}")
    log(f"info: run time {time.time() - t0:.1f} s")
    print(f"PASS margins {tag} {info.split(' (')[0]}" if not prob else f"FAIL margins {tag}: " + "; ".join(prob[:8]))
    if not a.out:
        shutil.rmtree(wd, ignore_errors=True)
    return 0 if not prob else 1


if __name__ == "__main__":
    sys.exit(main())
