#!/usr/bin/env python3
"""Copy a .mag and the subcells its `use` lines name into WORKDIR, the uses made local,
so that extraction writes every .ext into WORKDIR (Magic writes a cell's .ext next to
its .mag) and parallel checks of blocks that share leaves do not race.

  localize.py MAG WORKDIR        -> WORKDIR/<name>.mag (subcells one level deep)"""
import re, shutil, sys
from pathlib import Path

mag, work = Path(sys.argv[1]), Path(sys.argv[2])
work.mkdir(parents=True, exist_ok=True)
out = []
for line in mag.read_text().splitlines():
    m = re.match(r"use (\S+) (\S+)(?: (\S+))?$", line)
    if m:
        cell, inst, d = m.groups()
        src = (mag.parent / d if d else mag.parent) / f"{cell}.mag"  # Magic: relative to the parent's folder
        if not src.is_file():
            sys.exit(f"localize: {src} not found")
        shutil.copy(src, work / f"{cell}.mag")
        line = f"use {cell} {inst}"
    out.append(line)
(work / mag.name).write_text("\n".join(out) + "\n")
