#!/usr/bin/env python3
"""Planted faults for the timing benches: each damaged netlist must FAIL its bench.

  python3 checks/sim/timing_faults.py [--trim NETLIST] [--pulsegen NETLIST] [--out DIR]
  python3 checks/sim/timing_faults.py --kind KIND --netlist FILE --write OUT.spice   (one variant)

Kinds (the bench and the check that must fail):
  trim_swap02  dly_trim: inside the subckt the nets T0 and T2 are exchanged on every device
               (ports unchanged), so code 1 switches the weight-4 caps and code 4 the
               weight-1 cap -> trim_bench.py must report FAIL trim_monotonic.
  pulse_cut    pulsegen: the inner delay node D4 is cut: the gates it drives (stage 5) move to a
               new, undriven node -> pulse_bench.py must report FAIL pc_pulse or pc_width.
Nets are matched by name (also Magic's "T0.t3" sub-node names), so trim_swap02 works on
schematic and extracted netlists; pulse_cut needs the named inner node (the hand-written
schematic, default cells/pulsegen.sch.spice).
The benches run at tt, 1.8 V and 1.2 V here (one ngspice run each).
stdout: one line per fault and "PASS timing_faults" / "FAIL timing_faults: ..."; exit 0/1.
"""
import argparse, re, subprocess, sys, tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
CELLS = HERE.parents[1] / "cells"
CUT_NODE = "D4"


def is_net(node, net):
    return re.match(rf"^{re.escape(net)}(\.|$)", node, re.I) is not None


def joined(text):
    out = []
    for ln in text.splitlines():
        if ln.lstrip().startswith("+") and out:
            out[-1] += " " + ln.lstrip()[1:]
        else:
            out.append(ln)
    return out


def mutate(text, kind):
    res, insub, hits = [], False, 0
    for ln in joined(text):
        tok = ln.split()
        low = ln.strip().lower()
        if low.startswith(".subckt"):
            insub = (kind == "trim_swap02" and tok[1].lower().startswith("dly_trim")) or \
                    (kind == "pulse_cut" and tok[1].lower() == "pulsegen")
            res.append(ln)
            continue
        if low.startswith(".ends"):
            insub = False
        if insub and tok and tok[0][0] in "xXmMrRcC":
            nn = 4 if tok[0][0] in "xXmM" else 2           # node fields of the element
            if kind == "trim_swap02":
                for j in range(1, min(nn, len(tok) - 1) + 1):
                    if is_net(tok[j], "T0"):
                        tok[j] = "T2" + tok[j][2:]; hits += 1
                    elif is_net(tok[j], "T2"):
                        tok[j] = "T0" + tok[j][2:]; hits += 1
            elif kind == "pulse_cut" and tok[0][0] in "xXmM" and is_net(tok[2], CUT_NODE):
                tok[2] = "dmg_cut"; hits += 1                  # gate terminal
            res.append(" ".join(tok))
            continue
        res.append(ln)
    if hits == 0:
        raise SystemExit(f"{kind}: nothing to change in the netlist")
    return "\n".join(res) + "\n"


def caught(rc, out, prefixes):
    """A planted fault is caught when its bench exits non-zero AND prints a line of the check that
    must see it (prefixes, e.g. "FAIL trim_monotonic"): a bench that breaks or fails another check
    does not count. Returns (caught, the matching lines)."""
    hit = [l for l in out.splitlines() if any(l.startswith(p) for p in prefixes)]
    return rc != 0 and bool(hit), hit


def run(cmd):
    r = subprocess.run([sys.executable] + cmd, capture_output=True, text=True)
    return r.returncode, r.stdout


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--trim", default=str(CELLS / "dly_trim_1_2_4.sch.spice"))
    ap.add_argument("--pulsegen", default=str(CELLS / "pulsegen.sch.spice"))
    ap.add_argument("--kind", choices=["trim_swap02", "pulse_cut"])
    ap.add_argument("--netlist")
    ap.add_argument("--write")
    ap.add_argument("--out")
    a = ap.parse_args()
    if a.kind:
        Path(a.write).write_text(mutate(Path(a.netlist).read_text(), a.kind))
        return 0
    wd = Path(a.out or tempfile.mkdtemp(prefix="ixfaults_"))
    wd.mkdir(parents=True, exist_ok=True)
    ft = wd / "dly_trim.trim_swap02.spice"
    ft.write_text(mutate(Path(a.trim).read_text(), "trim_swap02"))
    fp = wd / "pulsegen.pulse_cut.spice"
    fp.write_text(mutate(Path(a.pulsegen).read_text(), "pulse_cut"))
    jobs = {
        "trim_swap02": ([str(HERE / "trim_bench.py"), "--netlist", str(ft), "--corners", "tt", "--no-ref",
                         "--out", str(wd / "trim")], ["FAIL trim_monotonic"]),
        "pulse_cut": ([str(HERE / "pulse_bench.py"), "--netlist", str(fp), "--corners", "tt",
                       "--out", str(wd / "pulse")], ["FAIL pc_pulse", "FAIL pc_width"]),
    }
    with ThreadPoolExecutor(len(jobs)) as ex:
        res = dict(zip(jobs, ex.map(lambda k: run(jobs[k][0]), jobs)))
    bad = []
    for k, (rc, out) in res.items():
        ok, hit = caught(rc, out, jobs[k][1])
        print(f"{'PASS' if ok else 'FAIL'} fault-{k}: bench " + (hit[0][:150] if hit else f"did not fail (rc {rc})"))
        if not ok:
            bad.append(k)
    print("PASS timing_faults" if not bad else "FAIL timing_faults: " + " ".join(bad))
    return 0 if not bad else 1


if __name__ == "__main__":
    sys.exit(main())
