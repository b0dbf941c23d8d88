#!/usr/bin/env python3
"""Rise/fall wiring balance of a delay leaf, from the tool's own printout.

  wiring_balance.py --log LEAF_LOG [--nets D1,OUT] --bound UM [--expect-fail]

`ixslice leaf dly_trim ...` prints, for the two nodes a -> b of the delay,
"wiring <net> li1 <um> um (pull-down <um>, pull-up <um>), met1 <um> um". One output edge is
driven through a's pull-down and b's pull-up drains, the other through a's pull-up and b's
pull-down; mismatch = |(down(a) + up(b)) - (up(a) + down(b))| in um of li1 (the solver's
--balance rf objective). PASS when mismatch <= bound; with --expect-fail (the leaf solved
without --balance: the damaged input) PASS only when the mismatch exceeds the bound.
stdout: one line "PASS|FAIL wiring_balance <leaf>: ..."; exit 0 on PASS.
"""
import argparse, re, sys
from pathlib import Path

LINE = r"wiring\s+(\S+)\s+li1 ([\d.]+) um \(pull-down ([\d.]+), pull-up ([\d.]+)\), met1 ([\d.]+) um"


def parse(text):
    """{net: (pull-down um, pull-up um)} from the tool's wiring lines."""
    return {m[1]: (float(m[3]), float(m[4])) for m in re.finditer(LINE, text)}


def balance(w, na, nb, bound, expect_fail=False):
    """The gate. w: parse(); edge 1 = down(na) + up(nb), edge 2 = up(na) + down(nb) (um of li1).
    within = |edge 1 - edge 2| <= bound (+1e-9 for the printed decimals); the line passes when
    within, or with expect_fail (the leaf solved without --balance) when not within.
    Returns (ok, within, e1, e2, mismatch), or None when a net has no wiring line (a FAIL)."""
    if na not in w or nb not in w:
        return None
    e1, e2 = w[na][0] + w[nb][1], w[na][1] + w[nb][0]
    mis = abs(e1 - e2)
    within = mis <= bound + 1e-9
    return within != expect_fail, within, e1, e2, mis


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--log", required=True)
    ap.add_argument("--nets", default="D1,OUT")
    ap.add_argument("--bound", type=float, required=True)
    ap.add_argument("--expect-fail", action="store_true")
    a = ap.parse_args()
    text = Path(a.log).read_text()
    m = re.search(r"^(\S+):", text, re.M)
    leaf = m[1] if m else Path(a.log).stem
    w = parse(text)
    na, nb = a.nets.split(",")
    b = balance(w, na, nb, a.bound, a.expect_fail)
    if b is None:
        print(f"FAIL wiring_balance {leaf}: no wiring lines for {na}/{nb} in {a.log}")
        return 1
    ok, within, e1, e2, mis = b
    print(f"{'PASS' if ok else 'FAIL'} wiring_balance {leaf}{' (solved without --balance)' if a.expect_fail else ''}: "
          f"li1 {na} pull-down + {nb} pull-up {e1:.2f} um, {na} pull-up + {nb} pull-down {e2:.2f} um: "
          f"mismatch {mis:.2f} um {'<=' if within else '>'} {a.bound:g} um")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
