#!/usr/bin/env python3
"""Compare a regenerated view with the committed one, numbers within a tolerance.

  python3 views/numcmp.py COMMITTED NEW --rel 0.01 --abs 2e-5 --check NAME --subject S [--result FILE]

Both files are split into tokens (numbers and everything else). Non-numeric tokens must be
equal and the token streams must have the same length; two numbers a, b pass when
|a - b| <= rel * max(|a|, |b|) + abs. One line PASS/FAIL, exit 0/1.
"""
import argparse, re, sys
from pathlib import Path

NUM = re.compile(r"[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?")


def tokens(text):
    out, pos = [], 0
    for m in NUM.finditer(text):
        pre = text[pos:m.start()]
        if pre.strip():
            out += [("s", t) for t in pre.split()]
        out.append(("n", float(m.group())))
        pos = m.end()
    if text[pos:].strip():
        out += [("s", t) for t in text[pos:].split()]
    return out


def within(x, y, rel, abs_):
    """Two numbers agree: |x - y| <= rel * max(|x|, |y|) + abs_. Returns (ok, limit)."""
    lim = rel * max(abs(x), abs(y)) + abs_
    return abs(x - y) <= lim, lim


def compare(ref_text, new_text, rel, abs_):
    """The gate: None when the texts agree (same token structure, equal words, numbers within
    `within`), else the first difference. Returns (error or None, numbers compared, worst rel diff)."""
    err, worst, nnum = None, 0.0, 0
    ta, tb = tokens(ref_text), tokens(new_text)
    if len(ta) != len(tb):
        return f"structure differs ({len(ta)} vs {len(tb)} tokens)", nnum, worst
    for k, (x, y) in enumerate(zip(ta, tb)):
        if x[0] != y[0] or (x[0] == "s" and x[1] != y[1]):
            err = f"token {k}: {x[1]!r} vs {y[1]!r}"
            break
        if x[0] == "n":
            nnum += 1
            d = abs(x[1] - y[1])
            ok, lim = within(x[1], y[1], rel, abs_)
            if d > 0:
                worst = max(worst, d / max(abs(x[1]), abs(y[1]), 1e-30))
            if not ok:
                err = f"number {k}: {x[1]} vs {y[1]} (limit {lim:.3g})"
                break
    return err, nnum, worst


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("ref")
    ap.add_argument("new")
    ap.add_argument("--rel", type=float, default=0.01)
    ap.add_argument("--abs", type=float, default=2e-5)
    ap.add_argument("--check", default="views_diff")
    ap.add_argument("--subject", required=True)
    ap.add_argument("--result")
    a = ap.parse_args()
    err, worst, nnum = None, 0.0, 0
    if not Path(a.ref).exists() or not Path(a.new).exists():
        err = f"missing {a.ref if not Path(a.ref).exists() else a.new}"
    else:
        err, nnum, worst = compare(Path(a.ref).read_text(), Path(a.new).read_text(), a.rel, a.abs)
    line = (f"PASS {a.check} {a.subject}" if err is None
            else f"FAIL {a.check} {a.subject}: {err}")
    print(line + (f"  [{nnum} numbers, worst rel diff {worst:.2e}]" if err is None else ""))
    if a.result:
        Path(a.result).parent.mkdir(parents=True, exist_ok=True)
        Path(a.result).write_text(line + "\n")
    sys.exit(0 if err is None else 1)


if __name__ == "__main__":
    main()
