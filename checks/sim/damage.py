#!/usr/bin/env python3
"""Damage tests for the CMMF benches on the extracted netlist: is a broken netlist caught?

Make one variant:
  python3 checks/sim/damage.py --cell C --netlist FILE --kind KIND --write OUT.spice
Run all variants of the cell through its bench and check each verdict:
  python3 checks/sim/damage.py --cell C --netlist FILE [--corner tt --vdd 1.8] [--out DIR]

cmmf_carry (bench: logic_bench.py --check-swing), expected verdict:
  precharge_cut   FAIL  the precharge pfets (gate EN) no longer reach X (= CON)
  swap_pc_a       FAIL  nets PC and A exchanged inside the subckt
  swap_outputs    FAIL  nets CO and CON exchanged (the pin called CO is now the latch input X)
  swap_en_pc      FAIL  nets EN and PC exchanged
  swap_ab         PASS  nets A and B exchanged (majority is symmetric: must still pass)
  permute_ports   PASS  .subckt port order reversed (the bench connects by name)
cmmf_sum (bench: margins.py truth --check-swing):
  precharge_cut   FAIL  the precharge pfets (gate EN) no longer reach X (= SN)
  swap_ps_a       FAIL  nets PS and A exchanged
  keeper_weak     FAIL  keeper pfets (gate S, on X) 12 % narrower: logic still right at tt 1.8 V,
                        X falls below the swing bound
  keeper_weak_noswing PASS  the same netlist without --check-swing: only the swing check sees it
  swap_ab         PASS  control
  permute_ports   PASS  control
Net edits: checks/sim/spice.py (nets of extracted netlists match by their part before '.').
Stdout: one line per kind and a final "PASS damage ..." / "FAIL damage ..."; exit 0/1.
"""
import argparse, subprocess, sys, tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import spice  # noqa: E402

# cell -> kind -> (edit, args, bench, expected verdict)
KINDS = {
    "cmmf_carry": {
        "precharge_cut": ("cut", ("CON", "EN"), "logic", "FAIL"),
        "swap_pc_a": ("swap", ("PC", "A"), "logic", "FAIL"),
        "swap_outputs": ("swap", ("CO", "CON"), "logic", "FAIL"),
        "swap_en_pc": ("swap", ("EN", "PC"), "logic", "FAIL"),
        "swap_ab": ("swap", ("A", "B"), "logic", "PASS"),
        "permute_ports": ("ports", (), "logic", "PASS"),
    },
    "cmmf_sum": {
        "precharge_cut": ("cut", ("SN", "EN"), "truth", "FAIL"),
        "swap_ps_a": ("swap", ("PS", "A"), "truth", "FAIL"),
        "keeper_weak": ("width", ("S", "SN", 0.88), "truth", "FAIL"),
        "keeper_weak_noswing": ("width", ("S", "SN", 0.88), "truth-noswing", "PASS"),
        "swap_ab": ("swap", ("A", "B"), "truth", "PASS"),
        "permute_ports": ("ports", (), "truth", "PASS"),
    },
}
EDITS = {"cut": spice.cut_net, "swap": spice.swap_nets, "width": spice.scale_width,
         "ports": spice.reverse_ports}


def mutate(text, cell, kind):
    op, args, _, _ = KINDS[cell][kind]
    out, hits = EDITS[op](text, cell, *args)
    if hits == 0:
        raise SystemExit(f"damage {kind}: nothing to change in the netlist")
    return out


def as_expected(line, exp):
    """The bench's last line gives the expected verdict: it starts with exp ("PASS" / "FAIL"); no
    output never counts as a FAIL."""
    return line.startswith(exp)


def run_bench(cell, bench, f, corner, vdd):
    if bench == "logic":
        cmd = [str(HERE / "logic_bench.py"), "--cell", cell, "--check-swing"]
    else:
        cmd = [str(HERE / "margins.py"), "truth", "--cell", cell] + ([] if bench.endswith("noswing") else ["--check-swing"])
    r = subprocess.run([sys.executable] + cmd + ["--netlist", str(f), "--corner", corner, "--vdd", str(vdd)],
                       capture_output=True, text=True)
    return (r.stdout.strip().splitlines() or ["(no output)"])[-1]


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", default="cmmf_carry", choices=sorted(KINDS))
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--kind")
    ap.add_argument("--write")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--vdd", type=float, default=1.8)
    ap.add_argument("--out")
    a = ap.parse_args()
    kinds = KINDS[a.cell]
    text = Path(a.netlist).read_text()
    if a.kind:
        if a.kind not in kinds:
            raise SystemExit(f"no kind {a.kind} for {a.cell}: {' '.join(kinds)}")
        Path(a.write or f"{a.cell}.{a.kind}.spice").write_text(mutate(text, a.cell, a.kind))
        return 0
    wd = Path(a.out or tempfile.mkdtemp(prefix="ixdamage_")).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    files = {}
    for k in kinds:
        files[k] = wd / f"{a.cell}.{k}.spice"
        files[k].write_text(mutate(text, a.cell, k))
    with ThreadPoolExecutor(3) as ex:
        res = dict(zip(files, ex.map(lambda k: run_bench(a.cell, kinds[k][2], files[k], a.corner, a.vdd), files)))
    bad = []
    for k, line in res.items():
        exp = kinds[k][3]
        ok = as_expected(line, exp)
        print(f"{k:20s} expect {exp}  {'ok ' if ok else 'BAD'}  {line[:200]}")
        if not ok:
            bad.append(k)
    tag = f"{a.cell} {a.corner} {a.vdd:g}"
    print(f"PASS damage {tag}" if not bad else f"FAIL damage {tag}: " + " ".join(bad))
    return 0 if not bad else 1


if __name__ == "__main__":
    sys.exit(main())
