#!/usr/bin/env python3
"""LVS for cells without devices (tap, fill, endcap), where netgen says "Not checked".
  lvs_nodev.py EXTRACTED.spice SCHEMATIC.spice CELL
PASS if the extracted cell has no devices and has every schematic port, except that
for each group of nets that must be merged in the layout (a tap: VPWR=VPB VGND=VNB),
exactly one of the names is a port.  Exit 0 pass, 1 mismatch, 2 broken.  Groups come from schematic comments
"* lvs-short: P Q ..." and from the environment, LVS_SHORTS="VPWR=VPB VGND=VNB".  Prints LVS_PASS or "LVS_FAIL reason"."""
import re, sys


def subckt(path, cell):
    ports, devs, shorts, inside = None, [], [], False
    for line in open(path):
        s = line.strip()
        m = re.match(r"\*\s*lvs-short:\s*(.*)", s, re.I)
        if m:
            shorts.append(m.group(1).split())
        low = s.lower()
        if low.startswith(".subckt") and s.split()[1] == cell:
            ports, inside = s.split()[2:], True
        elif low.startswith(".ends"):
            inside = False
        elif inside and s and s[0] not in "*+.":
            devs.append(s)
    return ports, devs, shorts


ext, sch, cell = sys.argv[1:4]
lp, ld, _ = subckt(ext, cell)
sp, sd, shorts = subckt(sch, cell)
import os
shorts += [g.split("=") for g in os.environ.get("LVS_SHORTS", "").split()]
if lp is None or sp is None:
    sys.exit(print("LVS_FAIL subckt %s missing" % cell) or 2)
if sd:
    sys.exit(print("LVS_FAIL Netlists do not match: layout has no devices, schematic %d" % len(sd)) or 1)
if ld:
    sys.exit(print("LVS_FAIL layout has %d devices, schematic none" % len(ld)) or 1)
errs, grouped = [], set()
for g in shorts:
    grouped |= set(g)
    hit = [p for p in g if p in lp]
    if len(hit) != 1:
        errs.append("short %s: layout ports %s" % ("/".join(g), hit))
for p in sp:
    if p not in grouped and p not in lp:
        errs.append("port %s missing" % p)
print("LVS_FAIL " + "; ".join(errs) if errs else "LVS_PASS (no devices)")
sys.exit(1 if errs else 0)
