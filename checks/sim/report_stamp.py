#!/usr/bin/env python3
"""Generated reports name the commit they were made from and the files they were made of.

  checks/sim/report_stamp.py check [--results DIR] [--unmet reports/unmet.md]   judge every report of REPORTS
  report_stamp.py show FILE                                         print a report's stamp

A generator stamps what it writes: stamp_md(target, sources) returns the lines to put under a
Markdown report's title, png_metadata(target, sources) the metadata of a matplotlib savefig. The
stamp holds the make target, `git describe --always --dirty`, the date, and every source with the
first 12 hex digits of its sha256: the generator's own Python files and the repository's Python
files they import (python_sources), the leaf .mag files it measured (build/mag, byte-identical on
every machine) and the extraction scripts.
check (in `make check`, one result report-fresh__<report> each): a report of REPORTS must carry a
stamp, and every source it names must still hash the same. A stale report fails, unless it carries
the banner STALE_BANNER and reports/unmet.md has a row `stale <report>`; a banner on a fresh
report fails too (the row would hide nothing).
"""
import argparse, datetime, hashlib, re, struct, subprocess, sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
# report -> the make target that writes it
REPORTS = {
    "reports/corners/timing.md": "make corners",
    "reports/corners/dly_trim_delay.png": "make corners",
    "reports/datasheet/cmmf.md": "make datasheets",
    "reports/datasheet/mf5.md": "make datasheets",
    "reports/datasheet/mirror28.md": "make datasheets",
    "reports/datasheet/cmmf_evaluate.png": "make datasheets",
    "reports/datasheet/dly_trim_1_2_4.md": "make timing-datasheets",
    "reports/datasheet/pulsegen.md": "make timing-datasheets",
    "reports/datasheet/enable.md": "make timing-datasheets",
    "reports/datasheet/ctrl_drv_16.md": "make timing-datasheets",
    "reports/datasheet/tdc_latch.md": "make latch-datasheet",
    "reports/tdc_curve.png": "make tdc",
}
STALE_BANNER = "> **Stale:**"
PNG_KEY = "ixslice-stamp"
EXTRACTION = ["checks/pex.sh", "checks/pex.tcl"]
PY_DIRS = ["checks/sim", "checks", "views", "compare"]  # where the project's modules live


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def rel(p):
    p = Path(p).resolve()
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)


def python_sources(*scripts):
    """The scripts and every repository module they import, transitively (a module is a file
    <dir>/<name>.py of PY_DIRS named by an import line)."""
    seen, todo = [], [Path(s).resolve() for s in scripts]
    while todo:
        f = todo.pop()
        if f in seen or not f.exists():
            continue
        seen.append(f)
        for m in re.finditer(r"^\s*(?:from\s+(\w+)\s+import|import\s+([\w, ]+))", f.read_text(), re.M):
            for name in ([m.group(1)] if m.group(1) else [n.strip() for n in m.group(2).split(",")]):
                todo += [ROOT / d / f"{name}.py" for d in PY_DIRS if (ROOT / d / f"{name}.py").exists()]
    return sorted(rel(f) for f in seen)


def leaf_mags(*leaves):
    return [f"build/mag/{c}.mag" for c in leaves]


def stamp_text(target, sources):
    """One line: target, commit, date and source hashes (paths relative to the repository)."""
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    srcs = sorted({rel(ROOT / s) for s in sources})
    return (f"ixslice-stamp target={target.replace(' ', '_')} commit={commit} date={datetime.date.today()} "
            f"sources: " + " ".join(f"{s}:{digest(ROOT / s)}" for s in srcs))


def stamp_md(target, sources):
    """Lines for a Markdown report: the visible commit line and the hidden stamp."""
    s = stamp_text(target, sources)
    commit = re.search(r"commit=(\S+)", s).group(1)
    return [f"Made by `{target}` at commit {commit}; `make check` fails when one of its sources changes "
            f"(checks/sim/report_stamp.py).", f"<!-- {s} -->"]


def png_metadata(target, sources):
    return {PNG_KEY: stamp_text(target, sources)}


def png_text(path):
    """tEXt chunks of a PNG -> {keyword: text}."""
    data, out, i = Path(path).read_bytes(), {}, 8
    while i + 8 <= len(data):
        n, kind = struct.unpack(">I4s", data[i:i + 8])
        if kind == b"tEXt":
            k, _, v = data[i + 8:i + 8 + n].partition(b"\0")
            out[k.decode("latin-1")] = v.decode("latin-1")
        i += 12 + n
    return out


def read_stamp(path):
    """-> stamp text or None."""
    p = Path(path)
    if p.suffix == ".png":
        return png_text(p).get(PNG_KEY)
    m = re.search(r"<!-- (ixslice-stamp [^>]*) -->", p.read_text())
    return m.group(1) if m else None


def changed_sources(stamp, root=ROOT):
    """Sources of a stamp whose hash differs now (or that are gone): [(path, why)]."""
    out = []
    for item in stamp.split("sources:", 1)[1].split():
        path, _, h = item.rpartition(":")
        f = Path(root) / path
        if not f.exists():
            out.append((path, "missing"))
        elif digest(f) != h:
            out.append((path, f"{h} -> {digest(f)}"))
    return out


def verdict(report, unmet_text, root=ROOT):
    """(ok, line detail) of one report."""
    p = Path(root) / report
    if not p.exists():
        return False, "missing"
    stamp = read_stamp(p)
    if not stamp:
        return False, f"no stamp (regenerate with `{REPORTS.get(report, '?')}`)"
    commit = re.search(r"commit=(\S+)", stamp).group(1)
    changed = changed_sources(stamp, root)
    md = p.suffix == ".md"
    banner = md and any(l.startswith(STALE_BANNER) for l in p.read_text().splitlines())
    listed = re.search(rf"^\|\s*stale {re.escape(report)}\s*\|", unmet_text, re.M) is not None
    if not changed:
        if banner:
            return False, f"fresh (commit {commit}) but carries the stale banner"
        return True, f"made at {commit}, {len(stamp.split('sources:')[1].split())} sources unchanged"
    what = ", ".join(f"{s} ({w})" for s, w in changed[:4]) + (" ..." if len(changed) > 4 else "")
    if (banner or not md) and listed:
        return True, f"stale since {commit} ({what}); banner and unmet row `stale {report}`"
    return False, f"sources changed since {commit}: {what}; regenerate with `{REPORTS.get(report, '?')}`"


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("check")
    c.add_argument("--results")
    c.add_argument("--unmet", default=str(ROOT / "reports/unmet.md"))
    s = sub.add_parser("show")
    s.add_argument("file")
    a = ap.parse_args()
    if a.cmd == "show":
        print(read_stamp(a.file) or "no stamp")
        return 0
    unmet = Path(a.unmet).read_text()
    bad = 0
    for report in REPORTS:
        ok, detail = verdict(report, unmet)
        line = f"{'PASS' if ok else 'FAIL'} report-fresh {report}{': ' if not ok else ' ('}{detail}{'' if not ok else ')'}"
        bad += not ok
        print(line)
        if a.results:
            name = report.replace("/", "_")
            Path(a.results, f"report-fresh__{name}.txt").write_text(line + "\n")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
