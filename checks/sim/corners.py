#!/usr/bin/env python3
"""`make corners` (outside CI): the timing leaves at the remaining model corners and a supply sweep.

  corners.py [--work build/work] [--out reports/corners] [--corners ff,sf,fs,ss@125,ff@-40]
             [--vdds 1.8,1.2] [--sweep-corner tt] [--sweep 1.0,1.2,1.4,1.6,1.8,1.95]
             [--jobs N] [--tmp DIR] [--checks FILE]

Runs on the extracted (R+C) netlists <work>/<leaf>/pex/<leaf>.rc.spice, with the CI benches
unchanged (their bounds, loads and ramps; "C@T" = model section C at T degrees C, else 27 C):
  trim_bench.py   dly_trim_1_2_4 at --corners x --vdds, and at --sweep-corner x --sweep
  pulse_bench.py  pulsegen + enable + cmmf_carry at --corners x --vdds
  drive_bench.py  ctrl_drv_4 / ctrl_drv_16 into 16- and 64-row enable columns, same corners
Every (bench, corner, supply) is one bench invocation with one ngspice deck at a time (drive_bench:
two decks one after the other), so no deck is large; the runs share one pool of --jobs workers
(`make corners` passes make's -j): at most --jobs ngspice run at once. Longest runs first (the
times of the previous run in <tmp>/durations.json, else the simulated time of the deck).
Progress on stderr: a line when each run starts and ends (runs done of all, estimate of the time
left), the runner's `progress ngspice` lines as they come (with the run's name), and a status line
whenever a minute passes without one.
Writes <out>/timing.md (PASS/FAIL lines and summaries, as the benches print them; per run its
time and ngspice peak memory) and <out>/dly_trim_delay.png (linear delay axes: delay against code
at 1.8 and 1.2 V for every corner, delay minus code 0 per sweep supply, delay against supply);
--checks FILE gets every PASS/FAIL line (`make corners` turns them into unmet-list records).
Exit 0 when every bench ran (the report may still hold FAILs), 1 on a run error (no report then).
"""
import argparse, json, re, subprocess, sys, tempfile, threading, time
from concurrent.futures import ThreadPoolExecutor, wait
from datetime import datetime, timezone
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
import trim_bench, pulse_bench, drive_bench  # noqa: E402  (their stimulus lengths: the run weights)
from report_stamp import stamp_md, png_metadata, python_sources, leaf_mags, EXTRACTION  # noqa: E402

TRIM = "dly_trim_1_2_4"
LEAVES = [TRIM, "pulsegen", "enable", "cmmf_carry", "cmmf_sum", "ctrl_drv_4", "ctrl_drv_16"]


def sources():
    """What the report is made of (checks/sim/report_stamp.py), read before the runs start."""
    return python_sources(__file__) + leaf_mags(*LEAVES) + EXTRACTION
GROUPS = {"trim at the corners": "trim", "trim supply sweep": "sweep", "pulsegen / enable": "pulse",
          "ctrl_drv": "drive"}   # report section: short name of its runs
SILENCE_S = 50          # a status line when nothing was printed for this long (checked every 2 s)
DONE = re.compile(r"^progress ngspice \S+: done .*peak (\d+) MB")


class Run:
    """One bench invocation: one corner, one supply."""

    def __init__(self, group, corner, vdd, cmd, wd, weight, table=None):
        self.group, self.corner, self.vdd, self.cmd, self.wd = group, corner, vdd, cmd, Path(wd)
        self.weight, self.table = weight, table
        self.name = f"{GROUPS[group]} {corner} {vdd}"
        self.key = f"{group}|{corner}|{vdd}"
        self.checks, self.info, self.err = [], [], ""
        self.seconds, self.peak_mb, self.started = None, 0, None


class Log:
    """stderr lines, serialised, with the time of the last one."""

    def __init__(self):
        self.lock, self.last = threading.Lock(), time.time()

    def __call__(self, msg):
        with self.lock:
            print(msg, file=sys.stderr, flush=True)
            self.last = time.time()


def plan(a, pex, tmp):
    """The runs, each (bench, corner, supply). weight: a first guess of its seconds (simulated time of
    its deck in ns x seconds per ns of that bench on one core), for the order and the time
    estimates until runs of the same bench are done."""
    runs = []

    def add(group, c, v, bench, args, ns_stop, s_per_ns):
        wd = tmp / GROUPS[group] / f"{c}_{v}"
        table = ["--table", wd / "table.md"] if bench == "trim_bench.py" else []
        runs.append(Run(group, c, v, [HERE / bench, *args, "--corners", c, "--vdds", v, "--out", wd, *table],
                        wd, ns_stop * s_per_ns, wd / "table.md" if table else None))
    trim = ["--netlist", pex(TRIM), "--no-ref"]
    pulse = ["--netlist", pex("pulsegen"), "--enable", pex("enable"), "--carry", pex("cmmf_carry")]
    drive = ["--netlist", pex("ctrl_drv_4"), "--netlist", pex("ctrl_drv_16"), "--rows", "16,64",
             "--carry", pex("cmmf_carry"), "--sum", pex("cmmf_sum"), "--pulsegen", pex("pulsegen"),
             "--enable", pex("enable")]
    for group, corners, vdds in (("trim at the corners", a.corners, a.vdds), ("trim supply sweep", [a.sweep_corner], a.sweep)):
        for c in corners:
            for v in vdds:
                add(group, c, v, "trim_bench.py", trim, trim_bench.stim(float(v))[3] / 1000, 3.0)
    for c in a.corners:
        for v in a.vdds:
            add("pulsegen / enable", c, v, "pulse_bench.py", pulse, pulse_bench.en_pwl(float(v))[2] / 1000, 1.8)
            add("ctrl_drv", c, v, "drive_bench.py", drive, 44 * drive_bench.tscale(float(v)), 0.6)
    return runs


class Estimate:
    """Seconds a run will take: its time in the previous run (durations), else its weight (a first
    guess in seconds) x the seconds per weight of the runs of its bench done so far."""

    def __init__(self, durations):
        self.prev, self.done = durations, {}

    def learn(self, run):
        sec, wt = self.done.get(run.cmd[0], (0.0, 0.0))
        self.done[run.cmd[0]] = (sec + run.seconds, wt + run.weight)

    def __call__(self, run):
        if run.key in self.prev:
            return self.prev[run.key]
        sec, wt = self.done.get(run.cmd[0], (1.0, 1.0))
        return run.weight * sec / wt

    def left(self, runs, jobs, now):
        """Minutes left: the remaining work of pending and running runs over the workers."""
        rest = 0.0
        for r in runs:
            if r.seconds is not None:
                continue
            e = self(r)
            rest += max(e - (now - r.started), 0.0) if r.started else e
        return rest / jobs / 60


def execute(run, log, tag):
    """Run one bench: stream its `progress` lines (prefixed with the run's name), keep its PASS/FAIL
    lines, info lines and the ngspice peak memory."""
    run.wd.mkdir(parents=True, exist_ok=True)
    if run.table:
        run.table.unlink(missing_ok=True)
    p = subprocess.Popen([sys.executable] + [str(c) for c in run.cmd], cwd=ROOT, stdout=subprocess.PIPE,
                         stderr=subprocess.PIPE, text=True, bufsize=1)
    err = []

    def read_err():
        for ln in p.stderr:
            ln = ln.rstrip("\n")
            err.append(ln)
            if ln.startswith("progress"):
                m = DONE.match(ln)
                if m:
                    run.peak_mb = max(run.peak_mb, int(m.group(1)))
                log(f"corners [{tag}]: {ln}")
    t = threading.Thread(target=read_err, daemon=True)
    t.start()
    out = p.stdout.read()
    p.wait()
    t.join()
    run.checks = [l for l in out.splitlines() if l.startswith(("PASS", "FAIL"))]
    run.info = [l[6:] for l in err if l.startswith("info: ")]
    if not run.checks:
        run.err = f"{run.cmd[0].name} produced nothing: " + " | ".join(err[-4:])[-400:]


def run_all(runs, jobs, est, log, durations_file):
    """All runs in one pool of `jobs` workers, longest first; progress lines as they go."""
    order = sorted(runs, key=lambda r: -est(r))
    n, t0, lock = len(order), time.time(), threading.Lock()
    state = {"done": 0}

    def status(now):
        left = est.left(order, jobs, now)
        return f"{state['done']} of {n} done, {(now - t0) / 60:.1f} min elapsed, about {left:.0f} min left"

    def one(r):
        with lock:
            r.started = time.time()
            started = sum(x.started is not None for x in order)
        log(f"corners: start {r.name} ({started} of {n} started; {status(time.time())})")
        execute(r, log, r.name)
        with lock:
            r.seconds = time.time() - r.started
            est.learn(r)
            state["done"] += 1
            durations = {x.key: round(x.seconds, 1) for x in order if x.seconds is not None}
            old = json.loads(durations_file.read_text()) if durations_file.exists() else {}
            durations_file.write_text(json.dumps({**old, **durations}, indent=0))
        npass = sum(l.startswith("PASS") for l in r.checks)
        log(f"corners: done {r.name} in {r.seconds / 60:.1f} min, ngspice peak {r.peak_mb} MB, {npass} PASS "
            f"{len(r.checks) - npass} FAIL{' (' + r.err + ')' if r.err else ''}; {status(time.time())}")

    with ThreadPoolExecutor(jobs) as ex:
        futs = [ex.submit(one, r) for r in order]
        while True:
            finished, pending = wait(futs, timeout=2)
            if not pending:
                break
            if time.time() - log.last >= SILENCE_S:
                running = ", ".join(r.name for r in order if r.started and r.seconds is None)
                log(f"corners: running {running}; {status(time.time())}")
    for f in futs:
        f.result()
    return time.time() - t0


def table_rows(tables):
    """trim_bench --table rows -> [(corner, vdd, code, mean ps, rise-fall ps)] (codes only)."""
    out = []
    for md in tables:
        for ln in Path(md).read_text().splitlines() if Path(md).exists() else []:
            f = [x.strip() for x in ln.strip("|").split("|")]
            if len(f) == 8 and f[2].isdigit():
                out.append((f[0], float(f[1]), int(f[2]), float(f[5]), float(f[7])))
    return out


def plot(rows, sweep_corner, vdds, png, meta):
    """Linear delay axes, so the ~4 ps trim steps show: (1, 2) mean delay against code at each
    corner supply, every corner (the sweep corner's points from the sweep); (3) delay minus the
    code-0 delay against code, one line per sweep supply; (4) code 0 and the top code against supply."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axs = plt.subplots(2, 2, figsize=(11, 8))
    corners = list(dict.fromkeys(r[0] for r in rows))
    for ax, v in zip(axs[0], vdds[:2]):
        for c in corners:
            pts = sorted((r[2], r[3]) for r in rows if r[0] == c and r[1] == v)
            if pts:
                ax.plot([p[0] for p in pts], [p[1] for p in pts], "o-", ms=3, label=c)
        ax.set(xlabel="trim code", ylabel="mean delay (ps)", title=f"{TRIM} at {v:g} V, every corner")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=8, ncol=2, loc="best")
    sw = [r for r in rows if r[0] == sweep_corner]
    svdds = sorted({r[1] for r in sw})
    a3, a4 = axs[1]
    for v in svdds:
        pts = sorted((r[2], r[3]) for r in sw if r[1] == v)
        a3.plot([p[0] for p in pts], [p[1] - pts[0][1] for p in pts], "o-", ms=3,
                label=f"{v:g} V (code 0: {pts[0][1]:.0f} ps)")
    a3.set(xlabel="trim code", ylabel="mean delay - code 0 delay (ps)", title=f"trim range, {sweep_corner} 27 C")
    a3.grid(alpha=0.3)
    a3.legend(fontsize=8)
    codes = sorted({r[2] for r in sw})
    for c in (codes[0], codes[-1]) if codes else ():
        pts = sorted((r[1], r[3]) for r in sw if r[2] == c)
        a4.plot([p[0] for p in pts], [p[1] for p in pts], "o-", ms=3, label=f"code {c}")
    a4.set(xlabel="VDD (V)", ylabel="mean delay (ps)", title=f"delay against supply, {sweep_corner} 27 C")
    a4.grid(alpha=0.3)
    a4.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(png, dpi=100, metadata=meta)


def report(a, runs, png, wall, stamp):
    now = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    txt = ["# Timing leaves at the remaining corners and over supply", ""] + stamp + [
           "",
           f"Run {now} by `make corners` (checks/corners.mk,",
           "checks/sim/corners.py) from the extracted R+C netlists; not part of `make check`. Benches and",
           f"bounds as in CI (checks/sim/README.md); corners {','.join(a.corners)} (C@T: T C, else 27 C) at",
           f"{' and '.join(a.vdds)} V; supply sweep {','.join(a.sweep)} V at {a.sweep_corner} 27 C for {TRIM}.",
           f"Plot: [{png.name}]({png.name}).", ""]
    for g in GROUPS:
        rs = [r for r in runs if r.group == g]
        checks = [l for r in rs for l in r.checks]
        npass = sum(l.startswith("PASS") for l in checks)
        txt += [f"## {g}: {npass} of {len(checks)} checks pass", ""]
        txt += [f"* {l}" for r in rs for l in r.info] + [""]
        fails = [l for l in checks if l.startswith("FAIL")]
        txt += (["Failing checks:", ""] + [f"    {l[:300]}" for l in fails] + [""]) if fails else []
    txt += [f"## Runs: {len(runs)} in {wall / 60:.1f} min with {a.jobs} at a time, "
            f"ngspice peak {max(r.peak_mb for r in runs)} MB", "",
            "| bench | corner | VDD | minutes | ngspice peak MB |", "|---|---|---|---|---|"]
    txt += [f"| {r.group} | {r.corner} | {r.vdd} | {r.seconds / 60:.1f} | {r.peak_mb} |" for r in runs]
    return "\n".join(txt) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--work", default=str(ROOT / "build/work"))
    ap.add_argument("--out", default=str(ROOT / "reports/corners"))
    ap.add_argument("--corners", default="ff,sf,fs,ss@125,ff@-40")
    ap.add_argument("--vdds", default="1.8,1.2")
    ap.add_argument("--sweep-corner", default="tt")
    ap.add_argument("--sweep", default="1.0,1.2,1.4,1.6,1.8,1.95")
    ap.add_argument("--jobs", type=int, default=1, help="ngspice runs at once (make's -j)")
    ap.add_argument("--tmp")
    ap.add_argument("--checks")
    a = ap.parse_args()
    a.corners, a.vdds, a.sweep = a.corners.split(","), a.vdds.split(","), a.sweep.split(",")
    a.jobs = max(a.jobs, 1)
    W, out = Path(a.work), Path(a.out)
    tmp = Path(a.tmp or tempfile.mkdtemp(prefix="ixcorners_"))
    tmp.mkdir(parents=True, exist_ok=True)
    out.mkdir(parents=True, exist_ok=True)
    pex = lambda c: W / c / "pex" / f"{c}.rc.spice"
    for c in LEAVES:
        if not pex(c).exists():
            print(f"corners: missing {pex(c)} (make pex/{c})", file=sys.stderr)
            return 1
    stamp, png_meta = stamp_md("make corners", sources()), png_metadata("make corners", sources())
    runs = plan(a, pex, tmp)
    dfile = tmp / "durations.json"
    est = Estimate(json.loads(dfile.read_text()) if dfile.exists() else {})
    log = Log()
    log(f"corners: {len(runs)} runs (bench x corner x supply), {a.jobs} at a time")
    wall = run_all(runs, a.jobs, est, log, dfile)
    errs = [r for r in runs if r.err]
    for g in GROUPS:
        checks = [l for r in runs if r.group == g for l in r.checks]
        log(f"corners: {g}: {sum(l.startswith('PASS') for l in checks)} PASS, "
            f"{sum(l.startswith('FAIL') for l in checks)} FAIL")
    log(f"corners: {len(runs)} runs in {wall / 60:.1f} min, ngspice peak {max(r.peak_mb for r in runs)} MB "
        f"(run {max(runs, key=lambda r: r.peak_mb).name}), longest run "
        f"{max(runs, key=lambda r: r.seconds).name} {max(r.seconds for r in runs) / 60:.1f} min")
    if errs:
        for r in errs:
            log(f"corners: {r.name}: {r.err}")
        return 1
    png = out / "dly_trim_delay.png"
    plot(table_rows(r.table for r in runs if r.table), a.sweep_corner, [float(v) for v in a.vdds], png, png_meta)
    (out / "timing.md").write_text(report(a, runs, png, wall, stamp))
    if a.checks:
        Path(a.checks).parent.mkdir(parents=True, exist_ok=True)
        Path(a.checks).write_text("".join(l + "\n" for r in runs for l in r.checks))
    print(f"corners: wrote {out / 'timing.md'} and {png} (work files {tmp})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
