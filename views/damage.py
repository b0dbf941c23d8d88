#!/usr/bin/env python3
"""Damaged copies of the views, for the expected-failure checks.

  damage.py lef-pin-shift IN.lef OUT.lef CELL PIN DX_UM   move every RECT of PIN in CELL by DX
                                                          (PIN "-": the first signal pin)
  damage.py lef-rect-shift IN.lef OUT.lef CELL PIN DX_UM  move only the first RECT of PIN in CELL by DX
  damage.py lef-size IN.lef OUT.lef CELL DW_UM           SIZE of CELL DW wider
  damage.py lef-obs-over-pin IN.lef OUT.lef CELL PIN     an OBS met1 rectangle over PIN's first li1 rect
  damage.py lib-halve IN.lib OUT.lib CELL PIN RELATED TABLE   halve one delay table
"""
import re, sys
from pathlib import Path


def first_signal_pin(lines, cell):
    in_cell = False
    for k, ln in enumerate(lines):
        t = ln.split()
        if t[:1] == ["MACRO"]:
            in_cell = t[1] == cell
        elif in_cell and t[:1] == ["PIN"] and "USE SIGNAL ;" in " ".join(lines[k + 1:k + 4]):
            return t[1]
    sys.exit(f"damage: no signal pin in {cell}")


def lef_pin_shift(src, dst, cell, pin, dx, first_only=False):
    """pin "-": the cell's first signal pin; first_only: only its first RECT."""
    lines = Path(src).read_text().splitlines()
    if pin == "-":
        pin = first_signal_pin(lines, cell)
    out, in_cell, in_pin, n = [], False, False, 0
    for ln in lines:
        t = ln.split()
        if t[:1] == ["MACRO"]:
            in_cell = t[1] == cell
        elif in_cell and t[:2] == ["PIN", pin]:
            in_pin = True
        elif in_pin and t[:2] == ["END", pin]:
            in_pin = False
        elif in_pin and t[:1] == ["RECT"] and not (first_only and n):
            x0, y0, x1, y1 = (float(v) for v in t[1:5])
            ln = re.sub(r"RECT .*;", f"RECT {x0 + dx:.3f} {y0:.3f} {x1 + dx:.3f} {y1:.3f} ;", ln)
            n += 1
        out.append(ln)
    if not n:
        sys.exit(f"damage: no RECT of {cell}/{pin}")
    Path(dst).write_text("\n".join(out) + "\n")


def lef_size(src, dst, cell, dw):
    text = Path(src).read_text()
    m = re.search(rf"^MACRO {re.escape(cell)}\n(?:(?!^END {re.escape(cell)}\n).)*?^  SIZE ([-\d.]+) BY", text, re.M | re.S)
    if not m:
        sys.exit(f"damage: no SIZE of {cell}")
    Path(dst).write_text(text[:m.start(1)] + f"{float(m.group(1)) + dw:.3f}" + text[m.end(1):])


def lef_obs_over_pin(src, dst, cell, pin):
    text = Path(src).read_text()
    m = re.search(rf"MACRO {cell}\n.*?  PIN {pin}\n.*?LAYER li1 ;\n\s+RECT ([^;]+);.*?\n(  OBS\n)", text, re.S)
    if not m:
        sys.exit(f"damage: no li1 pin {cell}/{pin} before an OBS")
    obs = f"  OBS\n      LAYER met1 ;\n        RECT {m.group(1).strip()} ;\n"
    Path(dst).write_text(text[:m.start(2)] + obs + text[m.end(2):])


def lib_halve(src, dst, cell, pin, related, table):
    lines = Path(src).read_text().splitlines()
    out, state, n = [], "", 0
    cur_cell = cur_pin = cur_rel = None
    in_values = False
    for ln in lines:
        s = ln.strip()
        m = re.match(r"cell \((\S+)\) \{", s)
        if m:
            cur_cell = m.group(1)
        m = re.match(r"pin \((\S+)\) \{", s)
        if m:
            cur_pin = m.group(1)
        m = re.match(r'related_pin : "(\S+)";', s)
        if m:
            cur_rel = m.group(1)
        if s.startswith("timing ()"):
            cur_rel = None
        hit = (cur_cell, cur_pin, cur_rel) == (cell, pin, related)
        if hit and s.startswith(f"{table} ("):
            state = "table"
        if state == "table" and s.startswith("values ("):
            in_values = True
        if in_values:
            def half(mm):
                return f"{float(mm.group()) / 2:.5f}"
            ln = re.sub(r"-?\d+\.\d+", half, ln)
            n += 1
            if s.endswith(");"):
                in_values = False
                state = ""
        out.append(ln)
    if not n:
        sys.exit(f"damage: no {table} of {cell} {related}->{pin}")
    Path(dst).write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    if sys.argv[1] == "lef-pin-shift":
        lef_pin_shift(sys.argv[2], sys.argv[3], sys.argv[4], sys.argv[5], float(sys.argv[6]))
    elif sys.argv[1] == "lef-rect-shift":
        lef_pin_shift(sys.argv[2], sys.argv[3], sys.argv[4], sys.argv[5], float(sys.argv[6]), first_only=True)
    elif sys.argv[1] == "lef-size":
        lef_size(sys.argv[2], sys.argv[3], sys.argv[4], float(sys.argv[5]))
    elif sys.argv[1] == "lef-obs-over-pin":
        lef_obs_over_pin(*sys.argv[2:6])
    elif sys.argv[1] == "lib-halve":
        lib_halve(*sys.argv[2:8])
    else:
        sys.exit("damage: unknown mode")
