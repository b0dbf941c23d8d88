#!/usr/bin/env python3
"""The unmet list (reports/unmet.md): every figure not met, every check outside `make check`, and
every row, cell, view and fault that an open issue asks for and that is not built yet.

  unmet.py print   [LIST]                         the list as CI prints it (after the results)
  unmet.py check   [LIST] --records DIR [--result FILE]
        every row well formed (id unique, each column filled, issue #N); and against the records
        that figure-measuring targets write (DIR/*.tsv): a MISS whose id is not a row fails, and so
        does a row whose id a target now records as MET
  unmet.py record  --out OUT --source NAME [RESULT_FILES...]   (result lines on stdin when no files)
        result lines -> records: "PASS <check> <subject>" is MET, "FAIL <check> <subject>: why" a MISS,
        with the id "<check> <subject>"; OUT is rewritten (one file per measuring target)
  unmet.py release [LIST]                         exit 1 while the list holds a row

Record file lines: KIND<TAB>ID<TAB>MEASURED, KIND = MISS | MET.
"""
import argparse, re, sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIST = ROOT / "reports" / "unmet.md"
COLUMNS = ["id", "what", "bound or goal", "measured", "command", "issue"]
RESULT = re.compile(r"^(PASS|FAIL) ([^:(]+?)\s*(?::\s*(.*)|\((.*)\)\s*)?$")


def read_rows(path):
    """-> (rows as dicts, problems). The table is the one whose header is COLUMNS."""
    rows, problems, in_table, found = [], [], False, False
    for n, ln in enumerate(Path(path).read_text().splitlines(), 1):
        if not ln.startswith("|"):
            in_table = False   # a table ends at its first line that is not a row
            continue
        cells = [c.strip() for c in re.split(r"(?<!\\)\|", ln.strip())[1:-1]]
        if not in_table:
            if [c.lower() for c in cells] == COLUMNS:
                in_table = found = True
            continue
        if set("".join(cells)) <= set("-: "):
            continue
        if len(cells) != len(COLUMNS):
            problems.append(f"line {n}: {len(cells)} columns, want {len(COLUMNS)}")
            continue
        rows.append(dict(zip(COLUMNS, cells), line=n))
    if not found:
        problems.append(f"no table with the columns {' | '.join(COLUMNS)}")
    return rows, problems


def row_problems(rows):
    out, seen = [], set()
    for r in rows:
        for c in COLUMNS:
            if not r[c].replace("-", "").strip():
                out.append(f"line {r['line']}: {c} is empty")
        if r["id"] in seen:
            out.append(f"line {r['line']}: id '{r['id']}' twice")
        seen.add(r["id"])
        if not re.fullmatch(r"#\d+", r["issue"]):
            out.append(f"line {r['line']}: issue '{r['issue']}' is not #N")
    return out


def read_records(d):
    recs = []
    for f in sorted(Path(d).glob("*.tsv")) if Path(d).is_dir() else []:
        for ln in f.read_text().splitlines():
            if not ln.strip():
                continue
            t = ln.split("\t") if "\t" in ln else ln.split(None, 2)
            t += [""] * (3 - len(t))
            if t[0] not in ("MISS", "MET"):
                recs.append(("BAD", f"{f.name}: {ln[:80]}", ""))
                continue
            recs.append((t[0], t[1].strip(), t[2].strip(), f.name))
    return recs


def record_problems(rows, records):
    ids = {r["id"] for r in rows}
    out = []
    for rec in records:
        if rec[0] == "BAD":
            out.append(f"unreadable record {rec[1]}")
        elif rec[0] == "MISS" and rec[1] not in ids:
            out.append(f"miss not on the list: '{rec[1]}' ({rec[2][:80]}; {rec[3]})")
        elif rec[0] == "MET" and rec[1] in ids:
            out.append(f"row '{rec[1]}' is met now ({rec[2][:60]}; {rec[3]}): take it off the list")
    return out


def to_records(lines):
    out = []
    for ln in lines:
        m = RESULT.match(ln.strip())
        if m:
            out.append(("MET" if m.group(1) == "PASS" else "MISS", m.group(2), (m.group(3) or m.group(4) or "").strip()))
    return out


def release_allowed(rows, problems):
    """A release is tagged only on a well-formed, empty list."""
    return not rows and not problems


def show(rows):
    if not rows:
        return ["Unmet list (reports/unmet.md): empty - all built and met."]
    out = [f"Unmet list (reports/unmet.md): {len(rows)} rows"]
    for r in rows:
        out.append(f"  [{r['issue']}] {r['id']}: {r['what']}; goal {r['bound or goal']}; "
                   f"measured {r['measured']} ({r['command']})")
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    for c in ("print", "check", "release"):
        p = sub.add_parser(c)
        p.add_argument("list", nargs="?", default=str(LIST))
        if c == "check":
            p.add_argument("--records", required=True)
            p.add_argument("--result")
    p = sub.add_parser("record")
    p.add_argument("--out", required=True)
    p.add_argument("--source", required=True)
    p.add_argument("files", nargs="*")
    a = ap.parse_args()

    if a.cmd == "record":
        lines = [l for f in a.files for l in Path(f).read_text().splitlines()] if a.files else sys.stdin.read().splitlines()
        recs = to_records(lines)
        Path(a.out).parent.mkdir(parents=True, exist_ok=True)
        Path(a.out).write_text("".join(f"{k}\t{i}\t{v}\n" for k, i, v in recs))
        print(f"unmet: {a.source}: {sum(k == 'MISS' for k, _, _ in recs)} misses, "
              f"{sum(k == 'MET' for k, _, _ in recs)} met -> {a.out}")
        return 0
    if not Path(a.list).exists():
        print(f"FAIL unmet-check list: no {a.list}")
        return 1
    rows, problems = read_rows(a.list)
    if a.cmd == "print":
        print("\n".join(show(rows)))
        return 0
    if a.cmd == "release":
        if not release_allowed(rows, problems):
            print(f"release refused: {a.list} holds {len(rows)} rows" + (f" ({problems[0]})" if problems else ""))
            return 1
        print("release: the unmet list is empty")
        return 0
    problems += row_problems(rows)
    records = read_records(a.records)
    problems += record_problems(rows, records)
    line = (f"PASS unmet-check list ({len(rows)} rows, {len(records)} records)" if not problems
            else f"FAIL unmet-check list: {'; '.join(problems[:6])}" + (f" (+{len(problems) - 6} more)" if len(problems) > 6 else ""))
    print(line)
    if a.result:
        Path(a.result).parent.mkdir(parents=True, exist_ok=True)
        Path(a.result).write_text(line + "\n")
    return 0 if not problems else 1


if __name__ == "__main__":
    sys.exit(main())
