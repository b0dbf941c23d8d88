#!/usr/bin/env python3
"""Hand-made top netlist of an `ixslice array` block, for LVS: the leaves' own schematics
(cells/<leaf>.sch.spice) and one .subckt of their instances, written from the slice's
description below, not from the layout.

  array_netlist.py NAME --bits N --slice enable [-o OUT.spice]

enable: ctrl_drv_16 A=EN X=ENi; per bit i an enable with EN=PC=ENi, ENO=ENO<i>.
Taps hold no devices; Magic's extraction leaves them out, so the netlist does too.
VPB/VNB are the rails (the taps tie them)."""
import argparse, sys
from pathlib import Path

CELLS = Path(__file__).resolve().parents[1] / "cells"
SUPPLY = "VPWR VGND VPWR VGND"  # VPWR VGND VPB VNB


def ports(leaf):
    for line in (CELLS / f"{leaf}.sch.spice").read_text().splitlines():
        if line.lower().startswith(".subckt"):
            return line.split()[2:]
    sys.exit(f"array_netlist: no .subckt in cells/{leaf}.sch.spice")


def inst(name, leaf, nets):
    return f"X{name} " + " ".join(nets[p] for p in ports(leaf)) + f" {leaf}"


def enable(bits):
    power = dict(zip(["VPWR", "VGND", "VPB", "VNB"], SUPPLY.split()))
    lines = [inst("drv", "ctrl_drv_16", {"A": "EN", "X": "ENi", **power})]
    lines += [inst(f"en{i}", "enable", {"EN": "ENi", "PC": "ENi", "ENO": f"ENO{i}", **power}) for i in range(bits)]
    return ["EN"] + [f"ENO{i}" for i in range(bits)] + ["VPWR", "VGND"], ["ctrl_drv_16", "enable"], lines


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("name")
    ap.add_argument("--bits", type=int, required=True)
    ap.add_argument("--slice", required=True, choices=["enable"])
    ap.add_argument("-o", "--out")
    a = ap.parse_args()
    pins, leaves, body = {"enable": enable}[a.slice](a.bits)
    text = "".join((CELLS / f"{l}.sch.spice").read_text() + "\n" for l in leaves)
    text += f".subckt {a.name} {' '.join(pins)}\n" + "\n".join(body) + f"\n.ends {a.name}\n"
    if a.out:
        Path(a.out).write_text(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
