#!/usr/bin/env python3
"""Damage tests for the cmmf_carry bench: does logic_bench.py catch a broken netlist?

Make one variant:
  python3 checks/sim/damage.py --netlist FILE --kind KIND --write OUT.spice
Run all variants through the bench and check each verdict:
  python3 checks/sim/damage.py --netlist FILE [--corner tt --vdd 1.8] [--out DIR]

Kinds (expected bench verdict):
  precharge_cut   FAIL  every device gated by EN gets its non-VPWR channel terminal on a
                        new floating node (the precharge pfet no longer reaches X)
  swap_pc_a       FAIL  nets PC and A exchanged inside the subckt (X-[A]-S-[PC|B|C])
  swap_outputs    FAIL  nets CO and CON exchanged inside the subckt (port names kept, so the
                        pin called CO is now the latch input X)
  swap_en_pc      FAIL  nets EN and PC exchanged inside the subckt
  swap_ab         PASS  nets A and B exchanged (majority is symmetric: must still pass)
  permute_ports   PASS  .subckt port order reversed (the bench connects by name)
Works on schematic and Magic-extracted netlists (gate nets may be named EN or EN.n1 etc).
Stdout: one line per kind and a final "PASS damage ..." / "FAIL damage ..."; exit 0/1.
"""
import argparse, re, subprocess, sys, tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
EXPECT = {"precharge_cut": "FAIL", "swap_pc_a": "FAIL", "swap_outputs": "FAIL",
          "swap_en_pc": "FAIL", "swap_ab": "PASS", "permute_ports": "PASS"}
CELL = "cmmf_carry"
# net exchanges inside the subckt (every element node, R and C included, so the
# parasitic networks of extracted netlists move with their net); port line kept
SWAPS = {"swap_pc_a": ("PC", "A"), "swap_en_pc": ("EN", "PC"), "swap_ab": ("A", "B"),
         "swap_outputs": ("CO", "CON")}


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
    lines, res, insub, hits = joined(text), [], False, 0
    for ln in lines:
        tok = ln.split()
        low = ln.strip().lower()
        if low.startswith(".subckt") and tok[1].lower() == CELL:
            insub = True
            ports = tok[2:]
            if kind == "permute_ports":
                ports = ports[::-1]
                hits += 1
            res.append(" ".join(tok[:2] + ports))
            continue
        if low.startswith(".ends"):
            insub = False
        if insub and kind in SWAPS and tok and tok[0][0] in "xXmMrRcC":
            a, b = SWAPS[kind]
            nn = 4 if tok[0][0] in "xXmM" else 2         # node fields of the element
            for j in range(1, min(nn, len(tok) - 1) + 1):
                if is_net(tok[j], a):
                    tok[j] = b + tok[j][len(a):]; hits += 1
                elif is_net(tok[j], b):
                    tok[j] = a + tok[j][len(b):]; hits += 1
            res.append(" ".join(tok))
            continue
        if insub and kind == "precharge_cut" and tok and tok[0][0] in "xXmM" and len(tok) >= 6:
            if is_net(tok[2], "EN"):
                if is_net(tok[3], "VPWR"):
                    tok[1] = "dmg_cut"
                else:
                    tok[3] = "dmg_cut"
                hits += 1
            res.append(" ".join(tok))
            continue
        res.append(ln)
    if hits == 0:
        raise SystemExit(f"damage {kind}: nothing to change in the netlist")
    return "\n".join(res) + "\n"


def run_bench(f, corner, vdd):
    r = subprocess.run([sys.executable, str(HERE / "logic_bench.py"), "--cell", CELL, "--netlist", str(f),
                        "--corner", corner, "--vdd", str(vdd)], capture_output=True, text=True)
    return r.stdout.strip()


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--kind", choices=sorted(EXPECT))
    ap.add_argument("--write")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--vdd", type=float, default=1.8)
    ap.add_argument("--out")
    a = ap.parse_args()
    text = Path(a.netlist).read_text()
    if a.kind:
        Path(a.write or f"{CELL}.{a.kind}.spice").write_text(mutate(text, a.kind))
        return 0
    wd = Path(a.out or tempfile.mkdtemp(prefix="ixdamage_")).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    files = {}
    for k in EXPECT:
        files[k] = wd / f"{CELL}.{k}.spice"
        files[k].write_text(mutate(text, k))
    with ThreadPoolExecutor(len(files)) as ex:
        res = dict(zip(files, ex.map(lambda k: run_bench(files[k], a.corner, a.vdd), files)))
    bad = []
    for k, line in res.items():
        ok = line.startswith(EXPECT[k])
        print(f"{k:14s} expect {EXPECT[k]}  {'ok ' if ok else 'BAD'}  {line[:160]}")
        if not ok:
            bad.append(k)
    tag = f"{CELL} {a.corner} {a.vdd:g}"
    print(f"PASS damage {tag}" if not bad else f"FAIL damage {tag}: " + " ".join(bad))
    return 0 if not bad else 1


if __name__ == "__main__":
    sys.exit(main())
