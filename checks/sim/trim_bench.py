#!/usr/bin/env python3
"""dly_trim bench: delay of every trim code, rise/fall mismatch, kit dlygate4sd3_1 beside it.

  python3 checks/sim/trim_bench.py --netlist FILE [--cell dly_trim_1_2_4] [--corners tt,ss]
                                   [--vdds 1.8,1.2] [--cload 5] [--out DIR] [--table FILE.md]

Subject: the first .subckt dly_trim_* in FILE (schematic or Magic-extracted; connected by
port name). Trim bits are its ports T0, T1, ...; their weights come from the cell name
(dly_trim_1_2_4 -> 1, 2, 4). A code's value is sum(weight_i * bit_i); codes are swept in
that order.

Setup (stated before any dly_trim measurement was made):
* Supplies 1.8 V and 1.2 V (the low supply), corners tt and ss, 27 C.
* IN: ideal ramp 0 <-> VDD in 100 ps * ts (ts = 1 at 1.8 V, 2 at 1.2 V); rise at 1 ns * ts,
  fall at 7 ns * ts, stop at 13 ns * ts. OUT load --cload fF (default 5 fF, 2-3 kit inputs).
  Delays at VDD/2; t_rise = IN rise -> OUT rise, t_fall = IN fall -> OUT fall; mean = average.
* ONE ngspice run per corner holds every code at every supply (one DUT copy each, each with
  its own trim sources). The kit's sky130_fd_sc_hd__dlygate4sd3_1, same input and load, is
  simulated in a second run per corner (it needs the binned library at ss, see tbench.py).
* Transient: 1 ps step, max step MAXSTEP_PS = 5 ps for the DUT runs (2 ps before issue 13). At every
  corner and supply of `make corners` and of the CI trim check (ff, sf, fs, ss@125, ff@-40, ss x
  1.8/1.2 V; tt x 1.0-1.95 V; extracted dly_trim_1_2_4, one supply a deck), 5 ps moved t_rise and
  t_fall of every code by at most 0.064 ps against 2 ps (tt 1.0 V; 0.05 ps or less elsewhere), every
  check's outcome the same, in 0.4-0.7 of the time; 10 ps moved them by up to 0.18 ps (fs 1.2 V),
  20 ps by 0.9 ps (ff 1.8 V). The kit reference keeps 2 ps.
Checks, per corner and supply (each prints PASS/FAIL <check> <cell> <corner> <vdd>):
* monotonic: t_rise, t_fall and mean strictly increase from each code to the next.
* steps: every step of the mean delay is at least 25 % of the average step
  ((mean(max code) - mean(0)) / (codes - 1)): no code is a near-duplicate of its neighbour.
* rf_mismatch: for every code |t_rise - t_fall| <= 0.03 * mean + 2 ps.  (Bound fixed before
  measuring dly_trim. The dlygate4sd3_1 gaps seen before choosing it: tt 1.8 V 6.6 ps
  = 1.6 %, tt 1.2 V 46 ps = 2.3 %, ss 1.8 V 28 ps = 5 %, ss 1.2 V 229 ps = 7 %.)
  The dlygate gap is printed beside ours (stderr, --table), not checked.
Exit 0 if every check passes, else 1.
"""
import argparse, re, sys, tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tbench as tb

BOUND_REL, BOUND_ABS = 0.03, 2e-12
STEP_FRAC = 0.25
MAXSTEP_PS = 5   # transient max step of the DUT runs (module docstring)


def no_edge(rows):
    """Codes whose OUT did not switch (rise or fall never crossed VDD/2): rows [(code, t_rise, t_fall)]."""
    return [r[0] for r in rows if r[1] is None or r[2] is None]


def trim_checks(rows):
    """The three gates of one corner and supply, rows [(code, t_rise s, t_fall s)] in code order:
      monotonic    t_rise, t_fall and mean strictly increase from each code to the next;
      steps        every step of the mean >= STEP_FRAC x the average step (mean(last) - mean(0)) / (codes - 1);
      rf_mismatch  |t_rise - t_fall| <= BOUND_REL x mean + BOUND_ABS per code.
    Returns (bad_m, bad_s, bad_r, mean, steps, avg, mism): the failing items of each and the numbers."""
    mean = [(r[1] + r[2]) / 2 for r in rows]
    bad_m = [f"{rows[i][0]}->{rows[i + 1][0]}" for i in range(len(rows) - 1)
             if not (rows[i + 1][1] > rows[i][1] and rows[i + 1][2] > rows[i][2] and mean[i + 1] > mean[i])]
    avg = (mean[-1] - mean[0]) / (len(rows) - 1)
    steps = [mean[i + 1] - mean[i] for i in range(len(rows) - 1)]
    bad_s = [f"{rows[i][0]}->{rows[i + 1][0]} {steps[i] * 1e12:.1f} ps" for i in range(len(steps))
             if steps[i] < STEP_FRAC * avg]
    mism = [abs(r[1] - r[2]) for r in rows]
    bad_r = [f"code {rows[i][0]} {mism[i] * 1e12:.1f} ps > {(BOUND_REL * mean[i] + BOUND_ABS) * 1e12:.1f}"
             for i in range(len(rows)) if mism[i] > BOUND_REL * mean[i] + BOUND_ABS]
    return bad_m, bad_s, bad_r, mean, steps, avg, mism


def tscale(v):
    return 1 if v >= 1.5 else 2 if v >= 1.1 else 8


def stim(v):
    ts = tscale(v)
    t1, t2, tr = 1000 * ts, 7000 * ts, 100 * ts
    return [(0, 0), (t1, 0), (t1 + tr, v), (t2, v), (t2 + tr, 0)], t1 + tr / 2, t2 + tr / 2, 13000 * ts


def weights_of(cell):
    w = [int(x) for x in re.findall(r"_(\d+)", cell)]
    return w


def measure(cols, tag, v, trise_in, tfall_in):
    ts, o = cols["time"], cols[f"v(o_{tag})"]
    r = tb.cross(ts, o, v / 2, True, trise_in * 1e-12)
    f = tb.cross(ts, o, v / 2, False, tfall_in * 1e-12)
    return (None if r is None else r - trise_in * 1e-12, None if f is None else f - tfall_in * 1e-12)


def sim_dut(a, sub, name, ports, weights, corner, wd):
    nb = len(weights)
    codes = sorted(range(2 ** nb), key=lambda c: (sum(w for i, w in enumerate(weights) if c >> i & 1), c))
    deck = tb.header(tb.LIB, corner) + sub + "\n"
    vecs, tstop = [], 0
    for v in a.vdds:
        vt = f"{v:g}".replace(".", "p")
        pts, tri, tfi, ts_stop = stim(v)
        tstop = max(tstop, ts_stop)
        deck += f"Vdd_{vt} vdd_{vt} 0 {v}\nVin_{vt} in_{vt} 0 {tb.pwl(pts)}\nVt1_{vt} t1_{vt} 0 {v}\n"
        vecs.append(f"v(in_{vt})")
        for c in codes:
            tag = f"{vt}_{c}"
            nets = {"IN": f"in_{vt}", "OUT": f"o_{tag}", "VPWR": f"vdd_{vt}", "VGND": "0"}
            for i in range(nb):
                nets[f"T{i}"] = f"t1_{vt}" if c >> i & 1 else "0"
            deck += tb.inst(f"d{tag}", name, ports, nets) + f"\nCl_{tag} o_{tag} 0 {a.cload}f\n"
            vecs.append(f"v(o_{tag})")
    cols = tb.run(deck, wd, f"dut_{corner}", vecs, tstop, 1, MAXSTEP_PS)
    res = {}
    for v in a.vdds:
        vt = f"{v:g}".replace(".", "p")
        _, tri, tfi, _ = stim(v)
        res[v] = [(c,) + measure(cols, f"{vt}_{c}", v, tri, tfi) for c in codes]
    return res


def sim_ref(a, corner, wd):
    out = {}
    for lib, note in ((tb.LIB, ""), (tb.LIB_LEGACY, " (binned ngspice lib)")):
        deck = tb.header(lib, corner) + f".include {tb.KIT_SPICE}\n"
        vecs, tstop = [], 0
        for v in a.vdds:
            vt = f"{v:g}".replace(".", "p")
            pts, _, _, ts_stop = stim(v)
            tstop = max(tstop, ts_stop)
            deck += (f"Vdd_{vt} vdd_{vt} 0 {v}\nVin_{vt} in_{vt} 0 {tb.pwl(pts)}\n"
                     f"Xr_{vt} in_{vt} 0 0 vdd_{vt} vdd_{vt} o_r{vt} sky130_fd_sc_hd__dlygate4sd3_1\n"
                     f"Cl_{vt} o_r{vt} 0 {a.cload}f\n")
            vecs.append(f"v(o_r{vt})")
        try:
            cols = tb.run(deck, wd, f"ref_{corner}", vecs, tstop, 1, 2)
        except RuntimeError:
            continue
        for v in a.vdds:
            vt = f"{v:g}".replace(".", "p")
            _, tri, tfi, _ = stim(v)
            out[v] = measure(cols, f"r{vt}", v, tri, tfi) + (note,)
        return out
    return {v: (None, None, " (reference failed)") for v in a.vdds}


def ps(x):
    return "-" if x is None else f"{x * 1e12:.1f}"


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--cell")
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("--vdds", default="1.8,1.2")
    ap.add_argument("--cload", type=float, default=5.0)
    ap.add_argument("--no-ref", action="store_true", help="skip the dlygate4sd3_1 reference")
    ap.add_argument("--out")
    ap.add_argument("--table", help="write the trim table (markdown) here")
    a = ap.parse_args()
    a.vdds = [float(x) for x in a.vdds.split(",")]
    corners = a.corners.split(",")
    wd = Path(a.out or tempfile.mkdtemp(prefix="ixtrim_"))
    wd.mkdir(parents=True, exist_ok=True)
    sub, subs, _ = tb.read_spice(a.netlist)
    key = (a.cell or next((k for k in subs if k.startswith("dly_trim")), "")).lower()
    if key not in subs:
        print(f"FAIL trim_bench {a.cell or 'dly_trim*'}: no such .subckt in {a.netlist}")
        return 1
    name, ports = subs[key]
    weights = weights_of(name)
    if len(weights) != sum(1 for p in ports if re.fullmatch(r"T\d+", p, re.I)):
        print(f"FAIL trim_bench {name}: weights {weights} do not match its T ports")
        return 1
    jobs = [("dut", c) for c in corners] + ([] if a.no_ref else [("ref", c) for c in corners])
    with ThreadPoolExecutor(len(jobs)) as ex:
        futs = {j: ex.submit(sim_dut, a, sub, name, ports, weights, j[1], wd) if j[0] == "dut"
                else ex.submit(sim_ref, a, j[1], wd) for j in jobs}
    lines, table, ok = [], [], True
    table.append(f"| corner | VDD | code | t_rise ps | t_fall ps | mean ps | step ps | rise-fall ps |")
    table.append("|---|---|---|---|---|---|---|---|")
    for c in corners:
        try:
            dut = futs[("dut", c)].result()
        except Exception as e:
            for v in a.vdds:
                lines.append(f"FAIL trim_bench {name} {c} {v:g}: {e}")
            ok = False
            continue
        ref = futs[("ref", c)].result() if not a.no_ref else {}
        for v in a.vdds:
            rows = dut[v]
            tag = f"{name} {c} {v:g}"
            if no_edge(rows):
                lines.append(f"FAIL trim_edges {tag}: OUT did not switch for code(s) "
                             + " ".join(str(c) for c in no_edge(rows)))
                ok = False
                continue
            bad_m, bad_s, bad_r, mean, steps, avg, mism = trim_checks(rows)
            lines.append(f"PASS trim_monotonic {tag}" if not bad_m else f"FAIL trim_monotonic {tag}: " + ", ".join(bad_m))
            lines.append(f"PASS trim_steps {tag}" if not bad_s else f"FAIL trim_steps {tag}: " + ", ".join(bad_s))
            lines.append(f"PASS rf_mismatch {tag}" if not bad_r else f"FAIL rf_mismatch {tag}: " + ", ".join(bad_r))
            ok &= not (bad_m or bad_s or bad_r)
            for i, r in enumerate(rows):
                st = "" if i == 0 else f"{steps[i - 1] * 1e12:.1f}"
                table.append(f"| {c} | {v:g} | {r[0]} | {ps(r[1])} | {ps(r[2])} | {ps(mean[i])} | {st} | "
                             f"{(r[1] - r[2]) * 1e12:+.1f} |")
            worst = max(range(len(rows)), key=lambda i: mism[i] / mean[i])
            summ = (f"{tag}: delay {mean[0] * 1e12:.1f} .. {mean[-1] * 1e12:.1f} ps, avg step {avg * 1e12:.1f} ps, "
                    f"min step {min(steps) * 1e12:.1f} ps, worst |rise-fall| {mism[worst] * 1e12:.1f} ps "
                    f"({100 * mism[worst] / mean[worst]:.1f} %, code {rows[worst][0]})")
            if v in ref and ref[v][0] is not None:
                rr, rf, note = ref[v]
                summ += (f"; dlygate4sd3_1{note}: rise {rr * 1e12:.1f} fall {rf * 1e12:.1f} ps, gap "
                         f"{abs(rr - rf) * 1e12:.1f} ps ({200 * abs(rr - rf) / (rr + rf):.1f} %)")
                table.append(f"| {c} | {v:g} | dlygate4sd3_1{note} | {ps(rr)} | {ps(rf)} | {ps((rr + rf) / 2)} | | "
                             f"{(rr - rf) * 1e12:+.1f} |")
            print("info: " + summ, file=sys.stderr)
            table.append("|  |  |  |  |  |  |  |  |")
    if a.table:
        Path(a.table).write_text("\n".join(table[:-1]) + "\n")
    return tb.finish(lines, table, ok, wd, a.out)


if __name__ == "__main__":
    sys.exit(main())
