#!/usr/bin/env python3
"""Planted faults for the adder slices: generate broken netlist variants and check that
margins.py (truth table) FAILS on each, and PASSES on the controls.

  faults.py --cell C --netlist F [--corner tt --vdd 1.8] [--keep DIR] [--only NAME]
  faults.py --cell C --netlist F --write NAME OUT.spice     (just write one variant)

Operations (checks/sim/spice.py, applied to the text of the .subckt, nothing hand-copied):
  cut NET GATE   every device whose gate net is GATE gets its channel terminal NET moved
                 to a new floating net NET_cut (the node is cut between those devices
                 and the rest)
  swap A B       nets A and B exchanged inside the subckt body (every element node, R and C
                 of extracted netlists included); the .subckt line is kept, so the pin
                 called A now reaches what was net B. (Reordering the .subckt line alone
                 would change nothing: the bench connects by port name.)
  gates D1 D2    the gate nets of devices D1 and D2 exchanged (schematic device names;
                 for cells whose inputs are all interchangeable at the pins)
Gate nets of extracted netlists may carry suffixes (EN.n1); a net matches by its part
before the first '.' or '#'. Port-line and gate-net operations work on extracted netlists;
`gates` needs the schematic's device names.
Stdout: one line per variant, then "PASS faults <cell>" (every verdict as expected) or
"FAIL faults <cell>: ...". Exit 0/1.
"""
import argparse, subprocess, sys, tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import spice  # noqa: E402

# cell -> [(name, op, args, expected margins verdict)]
FAULTS = {
    "cmmf_sum": [
        ("precharge_cut", "cut", ("SN", "EN"), "FAIL"),    # precharge pfets no longer reach X
        ("inner_cut_Y", "cut", ("Y", "PS"), "FAIL"),       # evaluate switch cut from the sources
        ("swap_A_CON", "swap", ("A", "CON"), "FAIL"),      # CON counts twice, A once
        # EN <-> PS is not listed: with the bench's EN-then-PS sequence the swapped cell still
        # computes S (evaluation starts when PS rises and the precharge opens), so no truth
        # table can see it.
        ("swap_PS_B", "swap", ("PS", "B"), "FAIL"),
        ("ctrl_swap_A_B", "swap", ("A", "B"), "PASS"),     # A, B interchangeable: must pass
    ],
    "cmmf_carry": [
        ("precharge_cut", "cut", ("CON", "EN"), "FAIL"),
        ("inner_cut_S", "cut", ("S", "PC"), "FAIL"),       # common source node cut at MEV
        ("swap_EN_PC", "swap", ("EN", "PC"), "FAIL"),
        ("swap_A_PC", "swap", ("A", "PC"), "FAIL"),
        ("ctrl_swap_A_C", "swap", ("A", "C"), "PASS"),
    ],
    "maj3i": [
        ("inner_cut_N2", "cut", ("N2", "C"), "FAIL"),      # C.(A+B) branch cut
        ("swap_gates_MN3_MN4", "gates", ("XMN3", "XMN4"), "FAIL"),  # A, B, C symmetric at the pins
        ("ctrl_swap_B_C", "swap", ("B", "C"), "PASS"),
    ],
    "mf5_sum": [
        ("swap_A_CON", "swap", ("A", "CON"), "FAIL"),      # plain input <-> inverted carry
        ("inner_cut_N3", "cut", ("N3", "CON"), "FAIL"),    # CON.(A+B+C) branch cut
        ("swap_C_CON", "swap", ("C", "CON"), "FAIL"),
        ("ctrl_swap_A_C", "swap", ("A", "C"), "PASS"),
    ],
    "mirror_co": [
        ("inner_cut_N2", "cut", ("N2", "C"), "FAIL"),      # carry mirror: C.(A+B) branch cut
        ("swap_gates_MN3_MN4", "gates", ("XMN3", "XMN4"), "FAIL"),  # C <-> A on one nfet
        ("ctrl_swap_A_B", "swap", ("A", "B"), "PASS"),
    ],
    "mirror_s": [
        ("inner_cut_N3", "cut", ("N3", "CON"), "FAIL"),    # sum mirror: CON.(A+B+C) branch cut
        ("swap_A_CON", "swap", ("A", "CON"), "FAIL"),      # plain input <-> inverted carry
        ("swap_gates_MN6_MN7", "gates", ("XMN6", "XMN7"), "FAIL"),  # CON <-> A on one nfet
        ("ctrl_swap_A_B", "swap", ("A", "B"), "PASS"),
    ],
}


EDITS = {"cut": spice.cut_net, "swap": spice.swap_nets, "gates": spice.swap_gates}


def apply(text, cell, op, args):
    out, hit = EDITS[op](text, cell, *args)
    if not hit:
        raise SystemExit(f"fault {op} {args} changed nothing in {cell}")
    return out, hit


def verdict_of(line):
    """"PASS" / "FAIL" from the bench's last line; None when it printed no verdict (a broken
    bench is neither: it never counts as catching a fault)."""
    return "PASS" if line.startswith("PASS") else "FAIL" if line.startswith("FAIL") else None


def run_one(cell, netlist, corner, vdd, name, op, args, exp, wd):
    text = Path(netlist).read_text()
    var, hit = apply(text, cell, op, args)
    f = wd / f"{cell}__{name}.spice"
    f.write_text(var)
    r = subprocess.run([sys.executable, str(HERE / "margins.py"), "truth", "--cell", cell, "--netlist", str(f),
                        "--corner", corner, "--vdd", str(vdd)], capture_output=True, text=True)
    line = (r.stdout.strip().splitlines() or ["(no output)"])[-1]
    got = verdict_of(line)
    return name, op, args, hit, exp, got, line


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", required=True, choices=sorted(FAULTS))
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--vdd", type=float, default=1.8)
    ap.add_argument("--keep", help="write the variants here")
    ap.add_argument("--only")
    ap.add_argument("--write", nargs=2, metavar=("NAME", "OUT"))
    ap.add_argument("--jobs", type=int, default=4)
    a = ap.parse_args()
    table = FAULTS[a.cell]
    if a.write:
        name, outp = a.write
        row = [t for t in table if t[0] == name]
        if not row:
            raise SystemExit(f"no fault {name} for {a.cell}: " + " ".join(t[0] for t in table))
        Path(outp).write_text(apply(Path(a.netlist).read_text(), a.cell, row[0][1], row[0][2])[0])
        return 0
    wd = Path(a.keep) if a.keep else Path(tempfile.mkdtemp(prefix="ixfaults_"))
    wd.mkdir(parents=True, exist_ok=True)
    rows = [t for t in table if not a.only or t[0] == a.only]
    with ThreadPoolExecutor(a.jobs) as ex:
        res = list(ex.map(lambda t: run_one(a.cell, a.netlist, a.corner, a.vdd, *t, wd), rows))
    bad = []
    for name, op, args, hit, exp, got, line in res:
        ok = exp == got
        print(f"{'ok ' if ok else 'BAD'} {name:20s} {op} {' '.join(args)} ({hit} edits): expect {exp}, got {line[:160]}")
        if not ok:
            bad.append(name)
    print(f"PASS faults {a.cell}" if not bad else f"FAIL faults {a.cell}: " + ", ".join(bad))
    return 0 if not bad else 1


if __name__ == "__main__":
    sys.exit(main())
