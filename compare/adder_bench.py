#!/usr/bin/env python3
"""Adder bench of `ixslice compare`: one ngspice run per corner on an extracted N-bit adder.

  adder_bench.py --netlist F.rc.spice --top add16 --corner tt|ss --work DIR --out F.json --result F.txt
  adder_bench.py --cut-output COUT --netlist F.rc.spice --damaged G.rc.spice   (write a damaged copy)

The top subckt has ports A[i], B[i], CI, S[i], CO and a supply pair (VDD/VSS as Magic names the
ORFS power nets, or VPWR/VGND). Corners as the Liberty views: tt 25 C 1.8 V, ss 100 C 1.6 V.
Stimulus (stated, the same for both sides of the comparison):
  * every input an ideal source, edges 100 ps 0-100 %; every output loaded with 5 fF;
  * one vector per period T (tt 8 ns, ss 16 ns), inputs switch at 0.2 ns into the period;
  * vectors 0-5 (carry chain, A = ~B so every bit propagates):
      A=5555 B=AAAA CI 0 -> 1 -> 0, then A=AAAA B=5555 CI 0 -> 1 -> 0;
    delay = CI 50 % -> CO 50 % and CI 50 % -> S[N-1] 50 %, worst of the four CI edges;
  * vectors 6.. : 32 random (A, B, CI) from random.Random(2026); energy per add = VDD x the
    charge from the supply over each of these periods (switching + leakage over T, input-source
    energy not counted), averaged.
ngspice: KLU solver, time step at most 20 ps (delays are interpolated between time points; a
100 ps step moved them by ~140 ps). Tolerances are ngspice's defaults.
Check (can fail): at the end of every period every output is a solid level (< 0.2 VDD or
> 0.8 VDD) and {CO, S} == A + B + CI. stdout and --result: one PASS/FAIL line; exit 0/1. A failed
ngspice run (killed at the memory bound, stopped early, ...): "FAIL <tag>: ngspice failed: <reason>",
and --out holds the set-up keys with "failed" (the reason) and nothing measured.
"""
import argparse, bisect, json, random, re, sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "checks" / "sim"))
sys.path.insert(0, str(ROOT / "views"))
import tbench as tb
from char import CORNERS

PERIOD_PS = {"tt": 8000, "ss": 16000}
EDGE_PS, T_IN_PS, CLOAD = 100, 200, 5e-15
N_RANDOM, SEED = 32, 2026


def vectors(n):
    m = (1 << n) - 1
    p = int("01" * (n // 2), 2)  # 0x5555 for 16 bits
    v = [(p, m ^ p, 0), (p, m ^ p, 1), (p, m ^ p, 0), (m ^ p, p, 0), (m ^ p, p, 1), (m ^ p, p, 0)]
    r = random.Random(SEED)
    v += [(r.getrandbits(n), r.getrandbits(n), r.getrandbits(1)) for _ in range(N_RANDOM)]
    return v


def input_sources(bits, vecs, T, vdd):
    """Deck lines: one PWL source per input node; bits = {port: (node, bit of a vector)}; each
    input switches T_IN_PS into the period of the vector that changes it, EDGE_PS edges."""
    out = []
    for node, bit in bits.values():
        pts, last = [(0, bit(vecs[0]) * vdd)], bit(vecs[0])
        for k, v in enumerate(vecs[1:], 1):
            if bit(v) != last:
                t0 = k * T + T_IN_PS
                pts += [(t0, last * vdd), (t0 + EDGE_PS, bit(v) * vdd)]
                last = bit(v)
        out.append(f"V{node} {node} 0 {tb.pwl(pts)}")
    return out


def energies(ts, i_vdd, vdd, T, periods):
    """VDD x the charge drawn from the supply (trapezoid of -i(vdd)) over each period k (T in ps)."""
    out = []
    for k in periods:
        t0, t1 = k * T * 1e-12, (k + 1) * T * 1e-12
        q = sum(-(i_vdd[j] + i_vdd[j - 1]) / 2 * (ts[j] - ts[j - 1]) for j in range(1, len(ts)) if ts[j - 1] >= t0 and ts[j] <= t1)
        out.append(q * vdd)
    return out


def finish(res, tag, summary, out, result):
    """JSON to out, one PASS/FAIL line (PASS: summary) to stdout and result; exit code. A run that
    failed (res["failed"]: the reason) gives "FAIL tag: <reason>"."""
    bad = res["errors"]
    if out:
        Path(out).write_text(json.dumps(res, indent=1) + "\n")
    line = (f"FAIL {tag}: {res['failed']}" if res.get("failed") else
            f"FAIL {tag}: {len(bad)} wrong: {'; '.join(bad[:3])}" if bad else f"PASS {tag}: {summary}")
    print(line)
    if result:
        Path(result).parent.mkdir(parents=True, exist_ok=True)
        Path(result).write_text(line + "\n")
    return 0 if not bad else 1


def run_failed(res, tag, err, out, result):
    """The bench's ngspice run failed (err: tbench.run's RuntimeError, "ngspice failed: <reason>"): res
    (the set-up keys, nothing measured) with the reason to out, "FAIL tag: <reason>" to stdout and
    result; exit code 1."""
    return finish({**res, "failed": str(err), "errors": [str(err)]}, tag, "", out, result)


# ---------------------------------------------------------------- decisions (pure; tests/gates/sim_gates.py)
def level(frac):
    """Logic level of a voltage / VDD: 1 above 0.8, 0 below 0.2, else None (not solid: a fail)."""
    return 1 if frac > 0.8 else 0 if frac < 0.2 else None


def sum_errors(k, A, B, ci, n, fracs):
    """One vector at the end of its period: fracs = [voltage / VDD of S[0] .. S[n-1], CO]; every
    output solid and {CO, S} == A + B + CI. Returns the error lines."""
    want = A + B + ci
    bad = []
    for i in range(n + 1):
        node = "co" if i == n else f"s{i}"
        if level(fracs[i]) != (want >> i & 1):
            bad.append(f"v{k} {A:x}+{B:x}+{ci} bit {node}={fracs[i]:.2f}VDD")
    return bad


def crossing_ok(tc, t_end):
    """A carry-chain delay counts when its output crossed 50 % (tc, s) within the vector's period."""
    return tc is not None and not tc > t_end


def ports(subs, top):
    name, plist = subs[top.lower()]
    n = 1 + max(int(m.group(1)) for p in plist for m in [re.fullmatch(r"A\[(\d+)\]", p)] if m)
    sup = ("VDD", "VSS") if "VDD" in plist else ("VPWR", "VGND")
    return name, plist, n, sup


def cut_output(netlist, pin, out):
    """Disconnect pin `pin` of the first (by name) instance whose subckt has that port."""
    text, subs, _ = tb.read_spice(netlist)
    raw = Path(netlist).read_text()
    lines = raw.splitlines()
    # join continuation lines so an instance is one line
    joined = []
    for ln in lines:
        if ln.startswith("+") and joined:
            joined[-1] += " " + ln[1:].strip()
        else:
            joined.append(ln)
    cands = []
    for i, ln in enumerate(joined):
        tok = ln.split()
        if tok and tok[0][0] in "Xx" and tok[-1].lower() in subs:
            p = subs[tok[-1].lower()][1]
            if pin in p:
                cands.append((tok[0], i, p.index(pin)))
    if not cands:
        raise SystemExit(f"no instance with pin {pin} in {netlist}")
    name, i, k = sorted(cands)[len(cands) // 2]
    tok = joined[i].split()
    tok[1 + k] = f"cut_{pin}_{name}"
    joined[i] = " ".join(tok)
    Path(out).write_text("\n".join(joined) + "\n")
    print(f"damaged: {name} pin {pin} cut -> {out}")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--top", default="add16")
    ap.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    ap.add_argument("--work")
    ap.add_argument("--out")
    ap.add_argument("--result")
    ap.add_argument("--cut-output")
    ap.add_argument("--damaged")
    a = ap.parse_args()
    if a.cut_output:
        return cut_output(a.netlist, a.cut_output, a.damaged)

    c = CORNERS[a.corner]
    vdd, T = c["vdd"], PERIOD_PS[a.corner]
    sub, subs, _ = tb.read_spice(a.netlist)
    if a.top.lower() not in subs:
        raise SystemExit(f"no .subckt {a.top} in {a.netlist}")
    name, plist, n, (pwr, gnd) = ports(subs, a.top)
    vecs = vectors(n)
    wd = Path(a.work).resolve()
    wd.mkdir(parents=True, exist_ok=True)

    bits = {f"A[{i}]": (f"a{i}", lambda v, i=i: v[0] >> i & 1) for i in range(n)}
    bits.update({f"B[{i}]": (f"b{i}", lambda v, i=i: v[1] >> i & 1) for i in range(n)})
    bits["CI"] = ("ci", lambda v: v[2])
    deck = [f"* ixslice compare: {a.top} {a.corner}", f".lib {tb.LIB} {c['lib']}",
            ".option rshunt=1e12 klu", f".temp {c['temp']}", sub, f"Vdd vdd 0 {vdd}"]
    deck += input_sources(bits, vecs, T, vdd)
    outs = {f"S[{i}]": f"s{i}" for i in range(n)}
    outs["CO"] = "co"
    deck += [f"C{node} {node} 0 {CLOAD}" for node in outs.values()]
    nets = {port: node for port, (node, _) in bits.items()}
    nets.update(outs)
    nets.update({pwr: "vdd", gnd: "0"})
    deck.append(tb.inst("dut", name, plist, nets))
    tstop = len(vecs) * T
    res = {"design": a.top, "corner": c["name"], "vdd": vdd, "temp": c["temp"], "bits": n,
           "period_ns": T / 1000, "input_edge_ps": EDGE_PS, "load_fF": CLOAD * 1e15,
           "vectors": len(vecs), "random_vectors": N_RANDOM, "seed": SEED}
    tag = f"compare-kit {a.top}_{a.corner}"
    try:
        w = tb.run("\n".join(deck) + "\n", wd, f"{a.top}_{a.corner}", ["v(ci)", "i(vdd)"] + [f"v({x})" for x in outs.values()],
                   tstop, 10, 20)
    except RuntimeError as err:
        return run_failed(res, tag, err, a.out, a.result)
    ts = w["time"]

    def at(vname, t):
        return w[vname][min(bisect.bisect_left(ts, t), len(ts) - 1)]

    # correctness at the end of every period
    bad = []
    for k, (A, B, ci) in enumerate(vecs):
        t = (k + 1) * T * 1e-12 - 20e-12
        bad += sum_errors(k, A, B, ci, n, [at(f"v({'co' if i == n else f's{i}'})", t) / vdd for i in range(n + 1)])
    # carry chain: vectors 1, 2, 4, 5 toggle CI
    delays = {"co": [], f"s{n - 1}": []}
    for k in (1, 2, 4, 5):
        t0 = (k * T + T_IN_PS) * 1e-12
        rise = bool(vecs[k][2])
        tci = tb.cross(ts, w["v(ci)"], vdd / 2, rise, t0)
        for node, same in (("co", True), (f"s{n - 1}", False)):
            tc = tb.cross(ts, w[f"v({node})"], vdd / 2, rise == same, tci)
            if not crossing_ok(tc, (k + 1) * T * 1e-12):
                bad.append(f"v{k} {node} no 50% crossing")
            else:
                delays[node].append(tc - tci)
    # energy per add over the random vectors: trapezoid of -i(vdd)
    e = energies(ts, w["i(vdd)"], vdd, T, range(6, len(vecs)))
    res.update({"ci_co_ps": [round(d * 1e12, 1) for d in delays["co"]],
                "ci_s_msb_ps": [round(d * 1e12, 1) for d in delays[f"s{n - 1}"]],
                "worst_ci_co_ps": round(max(delays["co"], default=0) * 1e12, 1),
                "worst_ci_s_msb_ps": round(max(delays[f"s{n - 1}"], default=0) * 1e12, 1),
                "energy_per_add_fJ": round(sum(e) / len(e) * 1e15, 2),
                "energy_min_max_fJ": [round(min(e) * 1e15, 2), round(max(e) * 1e15, 2)],
                "errors": bad})
    return finish(res, tag,
                  f"{len(vecs)} vectors correct; CI->CO {res['worst_ci_co_ps']} ps, "
                  f"CI->S{n - 1} {res['worst_ci_s_msb_ps']} ps, {res['energy_per_add_fJ']} fJ/add", a.out, a.result)


if __name__ == "__main__":
    sys.exit(main())
