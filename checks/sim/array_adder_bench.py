#!/usr/bin/env python3
"""Self-timed sequence on the extracted cmmf adder array (`ixslice array NAME --slice cmmf`).

  array_adder_bench.py --netlist F.rc.spice --bits N --corner tt|ss [--vectors K] [--trim CODE]
        [--name NAME] [--work DIR] [--out F.json] [--result F.txt]

One ngspice run. Corners as `ixslice compare` (views/char.py): tt 25 C 1.8 V, ss 100 C 1.6 V; and
ss27 = ss 27 C 1.6 V, the leaves' own ss corner (docs/frame.md).
Vectors: compare/adder_bench.py's list (6 carry-chain vectors A = ~B, CI 0/1, then random ones
from random.Random(2026)), the first K of them (default all 38). Each vector is one period:
  0.2 ns  A, B, CI switch (ideal sources, 100 ps edges), EN low (every stage precharged);
  0.6 ns  EN rises (100 ps): stage 0 evaluates, each stage enables the next (docs/array.md);
  T_eval  EN falls: the stages reset one after the other; the period ends T_reset later.
T_eval = 1 ns + n x 1.25 ns (tt) / 2 ns (ss27) / 2.5 ns + 3 ns (ss, 100 C: the chain takes ~1.95 ns per bit
and the last sum ~2.5 ns after DONE), T_reset = 1 ns + n x 0.5 ns (tt) / 1 ns (ss, ss27).
At tt the chain takes about 1.0 ns per bit (add4: DONE 4.0 ns after EN; add16: CO 14.6 ns) and S<n-1>
follows DONE by about 0.45 ns: 1.25 ns per bit keeps ~20 % margin (1 ns per bit had none for add4).
T0..T2 = the trim code (default 0). 5 fF on every output (S<i>, CO, DONE).
Checks (each can fail): just before EN falls every S<i>, CO and DONE is solid (< 0.2 or > 0.8 VDD),
{CO, S} == A + B + CI and DONE is high; at the end of the period (reset) all of them are low; on the
vectors whose CO rises, DONE rises (50 %) no earlier than CO (self-timing: DONE marks completion).
Measured: carry chain = EN 50 % -> CO 50 % on the vectors whose CO is 1 (A = ~B, CI = 1: a full
ripple), worst; EN -> S<n-1> on the vectors whose S<n-1> is 1; completion EN -> DONE, worst;
energy per add = VDD x supply charge over each period of the random vectors (evaluate + reset,
leakage included, input sources not counted), averaged.
stdout and --result: one PASS/FAIL line; --out: the same JSON keys as adder_bench.py; exit 0/1. A failed
ngspice run: "FAIL <tag>: ngspice failed: <reason>" (adder_bench.run_failed).
"""
import argparse, bisect, sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "checks" / "sim"))
sys.path.insert(0, str(ROOT / "views"))
sys.path.insert(0, str(ROOT / "compare"))
import tbench as tb
from char import CORNERS as KIT_CORNERS
CORNERS = {**KIT_CORNERS, "ss27": {"lib": "ss", "vdd": 1.6, "temp": 27.0, "name": "ss_027C_1v60"}}
from adder_bench import vectors, input_sources, energies, finish, run_failed, SEED

EDGE_PS, T_IN_PS, T_EN_PS, CLOAD = 100, 200, 600, 5e-15
PER_BIT_PS = {"tt": (1250, 500), "ss": (2500, 1000), "ss27": (2000, 1000)}  # evaluate, reset per bit
# before EN falls: 1 ns + the chain + the last sum after DONE (ss 100 C: cmmf_sum PS->S up to 3.4 ns)
TAIL_PS = {"tt": 0, "ss": 3000, "ss27": 0}


# ---------------------------------------------------------------- decisions (pure; tests/gates/sim_gates.py)
def level(frac):
    """Logic level of a voltage / VDD: 1 above 0.8, 0 below 0.2, else None (not solid: a fail)."""
    return 1 if frac > 0.8 else 0 if frac < 0.2 else None


def vector_errors(k, A, B, ci, n, at_eval, at_end):
    """One vector: at_eval / at_end = {node: voltage / VDD} of s0..s<n-1>, co, done just before EN
    falls / at the end of the period. Before EN falls {CO, S} == A + B + CI and DONE is high, every
    one solid; at the end (reset) all of them low. Returns the error lines."""
    want = A + B + ci
    bad = []
    for i, node in enumerate([f"s{i}" for i in range(n)] + ["co", "done"]):
        exp = 1 if node == "done" else want >> i & 1
        if level(at_eval[node]) != exp:
            bad.append(f"v{k} {A:x}+{B:x}+{ci} {node}={at_eval[node]:.2f}VDD")
        if level(at_end[node]) != 0:
            bad.append(f"v{k} {node} not reset")
    return bad


def done_errors(k, t_co, t_done):
    """Self-timing: on a vector whose CO rises, DONE (the completion the TDC reads) must not rise
    before CO: DONE 50 % >= CO 50 % (times in s; None: no crossing in the evaluate phase, which
    vector_errors already reports). S<n-1> follows DONE by design (docs/array.md), so it is not
    compared."""
    if t_co is not None and t_done is not None and t_done < t_co:
        return [f"v{k} DONE {(t_co - t_done) * 1e12:.1f} ps before CO"]
    return []


def chain_errors(co):
    """The carry-chain delay must have been measured on at least one vector (CO rising)."""
    return [] if co else ["no vector with CO = 1 (no carry-chain delay)"]


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--bits", type=int, required=True)
    ap.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    ap.add_argument("--vectors", type=int, default=0, help="first K vectors (0: all)")
    ap.add_argument("--trim", type=int, default=0)
    ap.add_argument("--name", help="array name in the result line (default: the subckt's)")
    ap.add_argument("--work", default=".")
    ap.add_argument("--out")
    ap.add_argument("--result")
    a = ap.parse_args()
    c, n = CORNERS[a.corner], a.bits
    vdd = c["vdd"]
    vecs = vectors(n)[: a.vectors or None]
    ev, rs = PER_BIT_PS[a.corner]
    t_eval, t_reset = 1000 + n * ev + TAIL_PS[a.corner], 1000 + n * rs
    T = t_eval + t_reset
    sub, subs, _ = tb.read_spice(a.netlist)
    name, plist = next(v for v in subs.values() if "DONE" in v[1])
    wd = Path(a.work).resolve()
    wd.mkdir(parents=True, exist_ok=True)

    bits = {f"A{i}": (f"a{i}", lambda v, i=i: v[0] >> i & 1) for i in range(n)}
    bits.update({f"B{i}": (f"b{i}", lambda v, i=i: v[1] >> i & 1) for i in range(n)})
    bits["CI"] = ("ci", lambda v: v[2])
    deck = [f"* ixslice array adder bench {a.corner}", f".lib {tb.LIB} {c['lib']}", ".option rshunt=1e12 klu",
            f".temp {c['temp']}", sub, f"Vdd vdd 0 {vdd}"]
    deck += input_sources(bits, vecs, T, vdd)
    en = [(0, 0)]
    for k in range(len(vecs)):
        t0 = k * T
        en += [(t0 + T_EN_PS, 0), (t0 + T_EN_PS + EDGE_PS, vdd), (t0 + t_eval, vdd), (t0 + t_eval + EDGE_PS, 0)]
    deck.append(f"Ven en 0 {tb.pwl(en)}")
    for j in range(3):
        deck.append(f"Vt{j} t{j} 0 {vdd if a.trim >> j & 1 else 0}")
    outs = {f"S{i}": f"s{i}" for i in range(n)}
    outs.update({"CO": "co", "DONE": "done"})
    deck += [f"C{node} {node} 0 {CLOAD}" for node in outs.values()]
    nets = {port: node for port, (node, _) in bits.items()}
    nets.update(outs)
    nets.update({"EN": "en", "T0": "t0", "T1": "t1", "T2": "t2", "VPWR": "vdd", "VGND": "0"})
    deck.append(tb.inst("dut", name, plist, nets))
    res = {"design": f"array{n}", "corner": c["name"], "vdd": vdd, "temp": c["temp"], "bits": n,
           "period_ns": T / 1000, "eval_ns": t_eval / 1000, "input_edge_ps": EDGE_PS, "load_fF": CLOAD * 1e15,
           "vectors": len(vecs), "random_vectors": max(0, len(vecs) - 6), "seed": SEED, "trim": a.trim}
    tag = f"adder-{a.corner} {a.name or name}"
    try:
        w = tb.run("\n".join(deck) + "\n", wd, f"adder{n}_{a.corner}", ["v(en)", "i(vdd)"] + [f"v({x})" for x in outs.values()],
                   len(vecs) * T, 10, 20)
    except RuntimeError as err:
        return run_failed(res, tag, err, a.out, a.result)
    ts = w["time"]

    def frac(node, t):
        return w[f"v({node})"][min(bisect.bisect_left(ts, t), len(ts) - 1)] / vdd

    bad, co, smsb, done = [], [], [], []
    nodes = [f"s{i}" for i in range(n)] + ["co", "done"]
    for k, (A, B, ci) in enumerate(vecs):
        want = A + B + ci
        t_end_eval, t_end = (k * T + t_eval - 20) * 1e-12, ((k + 1) * T - 20) * 1e-12
        bad += vector_errors(k, A, B, ci, n, {x: frac(x, t_end_eval) for x in nodes}, {x: frac(x, t_end) for x in nodes})
        t_en = tb.cross(ts, w["v(en)"], vdd / 2, True, (k * T + T_EN_PS) * 1e-12)
        t_out = {}
        for node, want_bit, acc in (("co", want >> n & 1, co), (f"s{n - 1}", want >> (n - 1) & 1, smsb), ("done", 1, done)):
            if want_bit:
                tc = tb.cross(ts, w[f"v({node})"], vdd / 2, True, t_en)
                if tc is not None and tc < t_end_eval:
                    acc.append(tc - t_en)
                    t_out[node] = tc
        bad += done_errors(k, t_out.get("co"), t_out.get("done"))
    e = energies(ts, w["i(vdd)"], vdd, T, range(6, len(vecs)))
    bad += chain_errors(co)
    ps = lambda xs: round(max(xs) * 1e12, 1) if xs else None  # None: never measured (the chain stalled)
    res.update({"en_co_ps": [round(d * 1e12, 1) for d in co], "worst_ci_co_ps": ps(co),
                "worst_ci_s_msb_ps": ps(smsb), "completion_ps": ps(done),
                "energy_per_add_fJ": round(sum(e) / len(e) * 1e15, 2) if e else None,
                "energy_min_max_fJ": [round(min(e) * 1e15, 2), round(max(e) * 1e15, 2)] if e else None,
                "errors": bad})
    return finish(res, tag,
                  f"{len(vecs)} vectors correct; EN->CO {res['worst_ci_co_ps']} ps, EN->S{n - 1} "
                  f"{res['worst_ci_s_msb_ps']} ps, EN->DONE {res['completion_ps']} ps, {res['energy_per_add_fJ']} fJ/add",
                  a.out, a.result)


if __name__ == "__main__":
    sys.exit(main())
