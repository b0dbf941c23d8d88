#!/usr/bin/env python3
"""Run logic_bench.py on every ixslice leaf at tt 1.8 V and ss 1.6 V (in parallel).

  python3 checks/sim/run_all.py [--source sch|pex] [--jobs N] [--out DIR]

sch: cells/<cell>.sch.spice   pex: build/work/<cell>/pex/<cell>.rc.spice
cmmf_carry also gets --check-swing. Prints the bench lines, exit 1 if any FAIL.
"""
import argparse, subprocess, sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLS = ["tap", "fill_1", "fill_2", "endcap", "ctrl_drv_1", "ctrl_drv_4", "cmmf_carry"]
CONDS = [("tt", 1.8), ("ss", 1.6)]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--source", choices=["sch", "pex"], default="sch")
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--out")
    a = ap.parse_args()
    jobs = []
    for c in CELLS:
        f = (ROOT / "cells" / f"{c}.sch.spice" if a.source == "sch"
             else ROOT / "build" / "work" / c / "pex" / f"{c}.rc.spice")
        for corner, vdd in CONDS:
            cmd = [sys.executable, str(ROOT / "checks/sim/logic_bench.py"), "--cell", c, "--netlist", str(f),
                   "--corner", corner, "--vdd", str(vdd)]
            if c == "cmmf_carry":
                cmd.append("--check-swing")
            if a.out:
                cmd += ["--out", str(Path(a.out) / f"{c}_{corner}_{vdd}")]
            jobs.append((c, corner, vdd, f, cmd))

    def run(j):
        c, corner, vdd, f, cmd = j
        if not f.exists():
            return f"FAIL sim {c} {corner} {vdd:g}: netlist {f} not found"
        return subprocess.run(cmd, capture_output=True, text=True).stdout.strip()

    with ThreadPoolExecutor(a.jobs) as ex:
        lines = list(ex.map(run, jobs))
    for ln in lines:
        print(ln)
    return 0 if all(ln.startswith("PASS") for ln in lines) else 1


if __name__ == "__main__":
    sys.exit(main())
