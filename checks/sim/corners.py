#!/usr/bin/env python3
"""`make corners` (outside CI): the timing leaves at the remaining model corners and a supply sweep.

  corners.py [--work build/work] [--out reports/corners] [--corners ff,sf,fs,ss@125,ff@-40]
             [--sweep-corner tt] [--sweep 1.0,1.2,1.4,1.6,1.8,1.95] [--tmp DIR] [--checks FILE]

Runs on the extracted (R+C) netlists <work>/<leaf>/pex/<leaf>.rc.spice, with the CI benches
unchanged (their bounds, loads and ramps; "C@T" = model section C at T degrees C, else 27 C):
  trim_bench.py   dly_trim_1_2_4 at --corners x 1.8/1.2 V, and at --sweep-corner x --sweep
  pulse_bench.py  pulsegen + enable + cmmf_carry at --corners x 1.8/1.2 V
  drive_bench.py  ctrl_drv_4 / ctrl_drv_16 into 16- and 64-row enable columns, same corners
Two benches run at a time (each runs its corners in parallel).
Writes <out>/timing.md (PASS/FAIL lines and summaries, as the benches print them) and
<out>/dly_trim_delay.png (mean delay against code per supply, and against supply per code);
--checks FILE gets every PASS/FAIL line (`make corners` turns them into unmet-list records).
Exit 0 when every bench ran (the report may still hold FAILs), 1 on a run error.
"""
import argparse, subprocess, sys, tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
TRIM = "dly_trim_1_2_4"


def bench(cmd):
    r = subprocess.run([sys.executable] + [str(c) for c in cmd], capture_output=True, text=True, cwd=ROOT)
    checks = [l for l in r.stdout.splitlines() if l.startswith(("PASS", "FAIL"))]
    info = [l[6:] for l in r.stderr.splitlines() if l.startswith("info: ")]
    if not checks:
        raise RuntimeError(f"{cmd[0].name} produced nothing: {r.stderr.strip()[-300:]}")
    return checks, info


def table_rows(md):
    """trim_bench --table rows -> [(corner, vdd, code, mean ps, rise-fall ps)] (codes only)."""
    out = []
    for ln in Path(md).read_text().splitlines():
        f = [x.strip() for x in ln.strip("|").split("|")]
        if len(f) == 8 and f[2].isdigit():
            out.append((f[0], float(f[1]), int(f[2]), float(f[5]), float(f[7])))
    return out


def plot(rows, sweep_corner, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    sw = [r for r in rows if r[0] == sweep_corner]
    vdds = sorted({r[1] for r in sw})
    codes = sorted({r[2] for r in sw})
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(10, 4))
    for v in vdds:
        pts = sorted((r[2], r[3]) for r in sw if r[1] == v)
        a1.plot([p[0] for p in pts], [p[1] for p in pts], "o-", label=f"{v:g} V")
    a1.set(xlabel="trim code", ylabel="mean delay (ps)", yscale="log", title=f"{TRIM}, {sweep_corner}, 27 C")
    a1.legend(fontsize=8)
    for c in codes:
        pts = sorted((r[1], r[3]) for r in sw if r[2] == c)
        a2.plot([p[0] for p in pts], [p[1] for p in pts], ".-", label=f"code {c}")
    a2.set(xlabel="VDD (V)", ylabel="mean delay (ps)", yscale="log", title="delay against supply")
    a2.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(png, dpi=110)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--work", default=str(ROOT / "build/work"))
    ap.add_argument("--out", default=str(ROOT / "reports/corners"))
    ap.add_argument("--corners", default="ff,sf,fs,ss@125,ff@-40")
    ap.add_argument("--sweep-corner", default="tt")
    ap.add_argument("--sweep", default="1.0,1.2,1.4,1.6,1.8,1.95")
    ap.add_argument("--tmp")
    ap.add_argument("--checks")
    a = ap.parse_args()
    W, out = Path(a.work), Path(a.out)
    tmp = Path(a.tmp or tempfile.mkdtemp(prefix="ixcorners_"))
    out.mkdir(parents=True, exist_ok=True)
    pex = lambda c: W / c / "pex" / f"{c}.rc.spice"
    for c in (TRIM, "pulsegen", "enable", "cmmf_carry", "cmmf_sum", "ctrl_drv_4", "ctrl_drv_16"):
        if not pex(c).exists():
            print(f"corners: missing {pex(c)} (make pex/{c})", file=sys.stderr)
            return 1
    runs = {
        "trim at the corners": [HERE / "trim_bench.py", "--netlist", pex(TRIM), "--corners", a.corners, "--no-ref",
                                "--out", tmp / "trim", "--table", tmp / "trim.md"],
        "trim supply sweep": [HERE / "trim_bench.py", "--netlist", pex(TRIM), "--corners", a.sweep_corner,
                              "--vdds", a.sweep, "--no-ref", "--out", tmp / "sweep", "--table", tmp / "sweep.md"],
        "pulsegen / enable": [HERE / "pulse_bench.py", "--netlist", pex("pulsegen"), "--enable", pex("enable"),
                              "--carry", pex("cmmf_carry"), "--corners", a.corners, "--out", tmp / "pulse"],
        "ctrl_drv": [HERE / "drive_bench.py", "--netlist", pex("ctrl_drv_4"), "--netlist", pex("ctrl_drv_16"),
                     "--rows", "16,64", "--carry", pex("cmmf_carry"), "--sum", pex("cmmf_sum"),
                     "--pulsegen", pex("pulsegen"), "--enable", pex("enable"), "--corners", a.corners,
                     "--out", tmp / "drive"],
    }
    with ThreadPoolExecutor(2) as ex:
        futs = {k: ex.submit(bench, cmd) for k, cmd in runs.items()}
    res = {}
    for k, f in futs.items():
        try:
            res[k] = f.result()
        except RuntimeError as e:
            print(f"corners: {k}: {e}", file=sys.stderr)
            return 1
        print(f"corners: {k}: {sum(l.startswith('PASS') for l in res[k][0])} PASS, "
              f"{sum(l.startswith('FAIL') for l in res[k][0])} FAIL", file=sys.stderr)
    png = out / "dly_trim_delay.png"
    plot(table_rows(tmp / "sweep.md"), a.sweep_corner, png)
    txt = ["# Timing leaves at the remaining corners and over supply",
           "",
           "Generated by `make corners` (checks/corners.mk, checks/sim/corners.py) from the extracted R+C",
           "netlists; not part of `make check`. Benches and bounds as in CI (checks/sim/README.md);",
           f"corners {a.corners} (C@T: T C, else 27 C) at 1.8 and 1.2 V; supply sweep {a.sweep} V",
           f"at {a.sweep_corner} 27 C for {TRIM}. Plot: [{png.name}]({png.name}).", ""]
    for k, (checks, info) in res.items():
        npass = sum(l.startswith("PASS") for l in checks)
        txt += [f"## {k}: {npass} of {len(checks)} checks pass", ""]
        txt += [f"* {l}" for l in info] + [""]
        fails = [l for l in checks if l.startswith("FAIL")]
        txt += (["Failing checks:", ""] + [f"    {l[:300]}" for l in fails] + [""]) if fails else []
    (out / "timing.md").write_text("\n".join(txt))
    if a.checks:
        Path(a.checks).parent.mkdir(parents=True, exist_ok=True)
        Path(a.checks).write_text("".join(l + "\n" for checks, _ in res.values() for l in checks))
    print(f"corners: wrote {out / 'timing.md'} and {png} (work files {tmp})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
