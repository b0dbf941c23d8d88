#!/usr/bin/env python3
"""Merge per-cell Magic LEF files into one library LEF (one header, cells in the given order).
  python3 views/lefmerge.py OUT.lef A.lef B.lef ..."""
import sys
from pathlib import Path

out, files = sys.argv[1], sys.argv[2:]
head = ["VERSION 5.7 ;", "  NOWIREEXTENSIONATPIN ON ;", '  DIVIDERCHAR "/" ;', '  BUSBITCHARS "[]" ;', ""]
body = []
for f in files:
    lines = Path(f).read_text().splitlines()
    try:
        s = next(i for i, l in enumerate(lines) if l.startswith("MACRO "))
        e = max(i for i, l in enumerate(lines) if l.startswith("END ") and not l.startswith("END LIBRARY"))
    except (StopIteration, ValueError):
        sys.exit(f"lefmerge: no MACRO in {f}")
    body += [l.rstrip() for l in lines[s:e + 1]] + [""]
Path(out).write_text("\n".join(head + body + ["END LIBRARY"]) + "\n")
