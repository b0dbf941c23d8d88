#!/usr/bin/env python3
"""ixslice logic bench: Verilog model (Icarus) vs SPICE netlist (ngspice batch).

  python3 checks/sim/logic_bench.py --cell C --netlist FILE --corner tt|ss --vdd 1.8 [--out DIR]
                                    [--check-swing] [--pw NS] [--tscale K] [--cload FF]

* Expected values come from cells/<cell>.v run in Icarus with the same stimulus.
* All vectors are simulated in ONE ngspice transient run (the kit models load once).
* The subckt is instantiated by parsing its .subckt port line, so schematic
  netlists and Magic-extracted ones (other port order, extra parasitic nodes,
  VSUBS, merged VPB/VNB) both work.
* Outputs carry a fixed load of --cload fF (default 5 fF, about 2-3 kit gate inputs).
* Logic levels at a sample time: >= 0.75*VDD is 1, <= 0.25*VDD is 0, else X (fails).
* Cells without logic (no input/output in the Verilog model): DC test, VPWR=VPB=VDD,
  VGND=VNB=0, every supply source must carry |I| < 10 nA (no short, no device on).
* tdc_latch: D and STOP one at a time through transparency and a hold of each value against
  a D change while STOP is high (a binary count would never change D during a hold).
* cmmf_carry, per vector: EN low (precharge, sample CO=0 CON=1) -> EN high ->
  PC pulse -> inputs set to their complement (hold test) -> sample CO/CON.
  --check-swing: min/max of node X (= CON) from EN rise to the eval sample in the
  one-input vectors (keeper must win): min >= 0.65*VDD and max <= VDD+0.15 V.

stdout: exactly one line, "PASS sim <cell> <corner> <vdd>" or "FAIL sim <cell> <corner> <vdd>: ...".
Details go to stderr (and to DIR/report.txt with --out). Exit code 0 = PASS, 1 = FAIL.
"""
import argparse, os, re, shutil, subprocess, sys, tempfile, time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
POWER = ["VPWR", "VGND", "VPB", "VNB"]
DC_IMAX = 10e-9          # A, bound for cells without logic
SWING_MIN_FRAC = 0.65    # X min >= 0.65*VDD in the one-input case
SWING_MAX_OVER = 0.15    # X max <= VDD + 0.15 V
HI, LO = 0.75, 0.25      # logic thresholds (fraction of VDD)


def log(*a):
    print(*a, file=sys.stderr)


# ---------------------------------------------------------------- decisions (pure; tests/gates/sim_gates.py)
def level(v, vdd):
    """Logic level of a sampled voltage: '1' at >= HI*VDD, '0' at <= LO*VDD, else 'X'."""
    return "1" if v >= HI * vdd else "0" if v <= LO * vdd else "X"


def vector_ok(exp, got):
    """One sample: the bench's levels `got` equal the model's `exp` (lists of '0'/'1'/'X').
    A model output that is not 0/1 (x, z) or a sample the model did not print is not checked."""
    if exp is None or any(x not in "01" for x in exp):
        return True
    return got == exp


def truth_problems(labels, exps, gots, outs):
    """The truth-table check over all samples: labels, the model's expected levels (None: not
    printed) and the bench's levels per sample. Returns (problems, mismatches): one line per
    sample whose levels differ (vector_ok), and a problem when no sample was checked at all
    (a model that printed nothing must not pass the bench)."""
    bad, checked = [], 0
    for lab, e, got in zip(labels, exps, gots):
        if e is not None and all(x in "01" for x in e):
            checked += 1
        if not vector_ok(e, got):
            bad.append(f"{lab} {'/'.join(outs)} exp {''.join(e)} got {''.join(got)}")
    return bad + ([] if checked else ["no sample checked against the Verilog model"]), len(bad)


def swing_ok(lo, hi, vdd):
    """Reduced-swing bound of the current-summing node: min >= SWING_MIN_FRAC*VDD and
    max <= VDD + SWING_MAX_OVER (also margins.py)."""
    return lo >= SWING_MIN_FRAC * vdd and hi <= vdd + SWING_MAX_OVER


def dc_problems(cur):
    """DC test of a cell without logic. cur: {source name (v...): current text} as ngspice prints
    it. Every one of the four supplies must be measured and carry |I| <= DC_IMAX.
    Returns (problems, notes)."""
    problems, notes = [], []
    if len(cur) < 4:
        return ["ngspice op failed (see ngspice.log)"], notes
    for k, v in cur.items():
        i = float(v)
        notes.append(f"I({k[1:]}) = {float(v):.3e} A")
        if abs(i) > DC_IMAX:
            problems.append(f"|I({k[1:]})| = {abs(float(v)):.3e} A > {DC_IMAX:g} A")
    return problems, notes


# ---------------------------------------------------------------- verilog
def verilog_ports(cell):
    vfile = ROOT / "cells" / f"{cell}.v"
    txt = re.sub(r"//.*", "", vfile.read_text())
    m = re.search(r"\bmodule\s+" + re.escape(cell) + r"\s*\((.*?)\)\s*;", txt, re.S)
    if not m:
        raise SystemExit(f"no module {cell} in {vfile}")
    ins, outs = [], []
    cur = None
    for part in m.group(1).split(","):
        w = part.split()
        for kw in ("input", "output", "inout"):
            if kw in w:
                cur = kw
        name = re.sub(r"[^\w]", "", w[-1])
        if cur == "input":
            ins.append(name)
        elif cur == "output":
            outs.append(name)
    return vfile, ins, outs


# ---------------------------------------------------------------- stimulus
class Stim:
    """Input events and sample points shared by the Verilog TB and the SPICE deck."""
    def __init__(self, inputs):
        self.ev = {i: [] for i in inputs}       # name -> [(t_ps, bit)]
        self.samples = []                        # (t_ps, label)
        self.windows = []                        # (t0_ps, t1_ps, label) for swing

    def set(self, t, **vals):
        for k, v in vals.items():
            self.ev[k].append((int(t), int(v)))

    def sample(self, t, label):
        self.samples.append((int(t), label))


def build_stim(cell, ins, outs, tscale, pw_ns):
    st = Stim(ins)
    n = len(ins)
    if cell == "cmmf_carry":
        data = ["A", "B", "C"]
        tpre, tgap = 1000 * tscale, 200 * tscale
        pw = pw_ns * 1000
        thold = 1000 * tscale
        T = tpre + tgap + pw + tgap + thold
        for i in range(8):
            a, b, c = (i >> 2) & 1, (i >> 1) & 1, i & 1
            t0 = i * T
            st.set(t0, EN=0, PC=0, A=a, B=b, C=c)
            st.sample(t0 + tpre - 100 * tscale, f"v{a}{b}{c}/pre")
            st.set(t0 + tpre, EN=1)
            st.set(t0 + tpre + tgap, PC=1)
            st.set(t0 + tpre + tgap + pw, PC=0)
            st.set(t0 + tpre + tgap + pw + tgap, A=1 - a, B=1 - b, C=1 - c)
            st.sample(t0 + T - 100 * tscale, f"v{a}{b}{c}/eval")
            if a + b + c == 1:
                st.windows.append((t0 + tpre, t0 + T - 100 * tscale, f"v{a}{b}{c}"))
        return st, 8 * T
    if cell == "tdc_latch":
        # transparent both ways, then a hold of each value against a D change while STOP is high
        T = 2000 * tscale
        seq = [(0, 0), (1, 0), (1, 1), (0, 1), (0, 0), (0, 1), (1, 1), (1, 0), (0, 0)]
        for k, (d, stop) in enumerate(seq):
            st.set(k * T, D=d, STOP=stop)
            st.sample(k * T + T - 100 * tscale, f"D{d}STOP{stop}#{k}")
        return st, len(seq) * T
    T = 2000 * tscale
    vecs = list(range(2 ** n)) + [0]            # back to the first: both edges seen
    for k, v in enumerate(vecs):
        bits = {ins[j]: (v >> (n - 1 - j)) & 1 for j in range(n)}
        st.set(k * T, **bits)
        st.sample(k * T + T - 100 * tscale, "v" + "".join(str(bits[i]) for i in ins) + f"#{k}")
    return st, len(vecs) * T


def run_verilog(cell, vfile, ins, outs, st, wd):
    acts = []
    for name, evs in st.ev.items():
        for t, b in evs:
            acts.append((t, 0, f"{name} = 1'b{b};"))
    for idx, (t, lab) in enumerate(st.samples):
        fmt = " ".join(["%b"] * len(outs))
        acts.append((t, 1, f'$display("S {idx} {fmt}", {", ".join(outs)});'))
    acts.sort(key=lambda a: (a[0], a[1]))
    body, now = [], 0
    for t, _, stmt in acts:
        if t > now:
            body.append(f"    #{t - now};")
            now = t
        body.append("    " + stmt)
    conns = ", ".join([f".{p}({p})" for p in ins + outs] + [f".{p}()" for p in POWER])
    tb = ["`timescale 1ps/1ps", "module tb;",
          "  reg " + ", ".join(ins) + ";" if ins else "",
          "  wire " + ", ".join(outs) + ";" if outs else "",
          f"  {cell} dut ({conns});",
          "  initial begin", *body, "    $finish;", "  end", "endmodule"]
    tbf = Path(wd) / "tb.v"
    tbf.write_text("\n".join(tb) + "\n")
    exe = Path(wd) / "tb.vvp"
    r = subprocess.run(["iverilog", "-g2005", "-o", str(exe), str(tbf), str(vfile)],
                       capture_output=True, text=True)
    if r.returncode:
        raise RuntimeError("iverilog: " + r.stderr.strip())
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
    exp = {}
    for ln in r.stdout.splitlines():
        if ln.startswith("S "):
            tok = ln.split()
            exp[int(tok[1])] = tok[2:]
    return exp


# ---------------------------------------------------------------- spice
def connect(ports, cell, wanted):
    """Map subckt ports to bench nets n_<port>. Returns (nodes, extra_lines, problems, notes)."""
    nodes, extra, missing, notes = spice.connect(ports, {w: "n_" + w.lower() for w in wanted}, "n_extra_")
    return nodes, extra, [f"port {w} missing from .subckt {cell}" for w in missing], notes


def pwl(evs, vdd, tr_ps, tstop_ps):
    pts, cur = [(0, evs[0][1] if evs and evs[0][0] == 0 else 0)], None
    cur = pts[0][1]
    for t, b in evs:
        if t == 0 or b == cur:
            cur = b
            continue
        pts.append((t, cur))
        pts.append((t + tr_ps, b))
        cur = b
    pts.append((tstop_ps, cur))
    return "PWL(" + " ".join(f"{t}p {v * vdd:g}" for t, v in pts) + ")"


def run_ngspice(deck, wd):
    f = Path(wd) / "bench.sp"
    f.write_text(deck)
    r = spice.ngspice(f, wd)
    (Path(wd) / "ngspice.log").write_text(r.stdout + r.stderr)
    return r


def read_wrdata(path):
    rows = [l.split() for l in Path(path).read_text().splitlines() if l.strip()]
    head = rows[0]
    data = [[float(x) for x in r] for r in rows[1:]]
    cols = {h.lower(): [d[i] for d in data] for i, h in enumerate(head)}
    return cols


def interp(ts, vs, t):
    lo, hi = 0, len(ts) - 1
    if t <= ts[0]:
        return vs[0]
    if t >= ts[-1]:
        return vs[-1]
    while hi - lo > 1:
        m = (lo + hi) // 2
        if ts[m] <= t:
            lo = m
        else:
            hi = m
    f = (t - ts[lo]) / (ts[hi] - ts[lo]) if ts[hi] > ts[lo] else 0
    return vs[lo] + f * (vs[hi] - vs[lo])


def header(corner, vdd):
    return f"* ixslice logic bench\n.lib {LIB} {corner}\n.option temp=27\n"


def bench_dc(cell, sub, opts, ports, corner, vdd, wd):
    nodes, extra, problems, notes = connect(ports, cell, POWER)
    if problems and any(("VPWR" in p or "VGND" in p) for p in problems):
        return problems, notes
    # a netlist with no kit device needs no model library (saves the 4 s load)
    hdr = header(corner, vdd) if "sky130_fd_pr" in sub else "* ixslice DC bench\n"
    deck = hdr + "\n".join(opts) + "\n" + sub + "\n"
    deck += (f"Vvpwr n_vpwr 0 {vdd}\nVvpb n_vpb 0 {vdd}\nVvgnd n_vgnd 0 0\nVvnb n_vnb 0 0\n"
             )
    deck += "\n".join(extra) + "\n"
    deck += f"Xdut {' '.join(nodes)} {cell}\n"
    deck += (".control\nop\nprint i(Vvpwr) i(Vvpb) i(Vvgnd) i(Vvnb)\n.endc\n.end\n")
    r = run_ngspice(deck, wd)
    cur = dict(re.findall(r"i\((v\w+)\)\s*=\s*([-+\d.eE]+)", r.stdout))
    bad, more = dc_problems(cur)
    return problems + bad, notes + more


def bench_logic(cell, sub, opts, ports, corner, vdd, wd, a, vfile, ins, outs):
    tscale = a.tscale or (1 if vdd >= 1.4 else 3 if vdd >= 1.1 else 10 if vdd >= 0.9
                          else 30 if vdd >= 0.75 else 100)
    pw_ns = a.pw if a.pw else 1.0 * tscale
    st, tstop = build_stim(cell, ins, outs, tscale, pw_ns)
    exp = run_verilog(cell, vfile, ins, outs, st, wd)
    nodes, extra, problems, notes = connect(ports, cell, ins + outs + POWER)
    notes.append(f"tscale {tscale}, PC pulse {pw_ns:g} ns, load {a.cload:g} fF" if cell == "cmmf_carry"
                 else f"tscale {tscale}, load {a.cload:g} fF")
    if problems:
        return problems, notes
    tr = int(50 * tscale)
    deck = header(corner, vdd) + "\n".join(opts) + "\n" + sub + "\n"
    deck += f"Vvpwr n_vpwr 0 {vdd}\nVvpb n_vpb 0 {vdd}\nVvgnd n_vgnd 0 0\nVvnb n_vnb 0 0\n"
    for i in ins:
        deck += f"Vin_{i} n_{i.lower()} 0 {pwl(st.ev[i], vdd, tr, tstop)}\n"
    for o in outs:
        deck += f"Cload_{o} n_{o.lower()} 0 {a.cload}f\n"
    deck += "\n".join(extra) + "\n"
    deck += f"Xdut {' '.join(nodes)} {cell}\n"
    vecs = " ".join(f"v(n_{o.lower()})" for o in outs)
    # ngspice sometimes aborts with "timestep too small" at a source breakpoint;
    # retry with another max step / integration method before calling it a failure
    tries = [(20 * tscale, ""), (50 * tscale, ""), (10 * tscale, "method=gear")]
    for k, (mx, opt) in enumerate(tries):
        d = deck + (f".option {opt}\n" if opt else "")
        d += (".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=6\n"
              f"tran {10 * tscale:g}p {tstop:g}p 0 {mx:g}p\n"
              f"wrdata wave.txt {vecs}\n.endc\n.end\n")
        wf = Path(wd) / "wave.txt"
        if wf.exists():
            wf.unlink()
        r = run_ngspice(d, wd)
        aborted = "aborted" in (r.stdout + r.stderr) or not wf.exists()
        if not aborted:
            W = read_wrdata(wf)
            if spice.reached_end(W["time"][-1], tstop, 1e-12):
                break
        notes.append(f"ngspice try {k + 1} (max step {mx:g} ps {opt}) aborted")
    else:
        return ["ngspice transient aborted on every try (see ngspice.log): " + r.reason()[:300]], notes
    W = read_wrdata(wf)
    ts = W["time"]
    gots = [[level(interp(ts, W[f"v(n_{o.lower()})"], t * 1e-12), vdd) for o in outs] for t, _ in st.samples]
    bad, nmis = truth_problems([lab for _, lab in st.samples], [exp.get(i) for i in range(len(st.samples))], gots, outs)
    notes.append(f"{len(st.samples)} samples, {nmis} mismatches")
    problems += bad
    if a.check_swing and cell == "cmmf_carry":
        xs = W["v(n_con)"]
        for t0, t1, lab in st.windows:
            seg = [v for t, v in zip(ts, xs) if t0 * 1e-12 <= t <= t1 * 1e-12]
            lo, hi = min(seg), max(seg)
            ok = swing_ok(lo, hi, vdd)
            notes.append(f"swing X {lab}: min {lo:.3f} V ({lo / vdd:.2f} VDD) max {hi:.3f} V "
                         f"[bound min >= {SWING_MIN_FRAC * vdd:.3f}, max <= {vdd + SWING_MAX_OVER:.3f}]")
            if not ok:
                problems.append(f"swing {lab}: X min {lo:.3f} max {hi:.3f} V out of bound")
    return problems, notes


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--vdd", type=float, default=1.8)
    ap.add_argument("--out")
    ap.add_argument("--check-swing", action="store_true")
    ap.add_argument("--pw", type=float, help="cmmf_carry PC pulse width, ns (default 1 ns x tscale)")
    ap.add_argument("--tscale", type=float, help="stretch all timing (default from VDD)")
    ap.add_argument("--cload", type=float, default=5.0, help="output load, fF (default 5)")
    a = ap.parse_args()
    t_start = time.time()
    tag = f"{a.cell} {a.corner} {a.vdd:g}"
    wd = Path(a.out).resolve() if a.out else Path(tempfile.mkdtemp(prefix="ixbench_"))
    wd.mkdir(parents=True, exist_ok=True)
    try:
        sub, subs, opts = spice.read_spice(a.netlist)
        if a.cell.lower() not in subs:
            problems, notes = [f"no .subckt {a.cell} in {a.netlist}"], []
        else:
            name, ports = subs[a.cell.lower()]
            vfile, ins, outs = verilog_ports(a.cell)
            if not ins and not outs:
                problems, notes = bench_dc(name, sub, opts, ports, a.corner, a.vdd, wd)
            else:
                problems, notes = bench_logic(name, sub, opts, ports, a.corner, a.vdd, wd, a,
                                              vfile, ins, outs)
    except Exception as ex:                                   # a crash is a FAIL
        problems, notes = [f"bench error: {ex}"], []
    notes.append(f"run time {time.time() - t_start:.1f} s")
    for n in notes:
        log("info:", n)
    line = f"PASS sim {tag}" if not problems else f"FAIL sim {tag}: " + "; ".join(problems)
    if a.out:
        (wd / "report.txt").write_text(line + "\n" + "\n".join(notes) + "\n")
    else:
        shutil.rmtree(wd, ignore_errors=True)
    print(line)
    return 0 if not problems else 1


if __name__ == "__main__":
    sys.exit(main())
