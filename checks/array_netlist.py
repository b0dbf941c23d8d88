#!/usr/bin/env python3
"""Hand-made top netlist of an `ixslice array` block, for LVS: the leaves' own schematics
(cells/<leaf>.sch.spice) and one .subckt of their instances, written from the slice's
description below, not from the layout.

  array_netlist.py NAME --bits N --slice enable|cmmf|tdc [-o OUT.spice]

enable: ctrl_drv_16 A=EN X=ENi; per bit i an enable with EN=PC=ENi, ENO=ENO<i>.
cmmf (self-timed adder, docs/array.md), per bit i with E0 = EN, E<N> = DONE, C0 = CI, C<N> = CO:
  pulsegen P EN=E<i> PC=PC<i>;  enable EN=E<i> PC=PC<i> ENO=ENO<i>;
  dly_trim_1_2_4 IN=ENO<i> OUT=E<i+1> T0..T2;  cmmf_carry A<i> B<i> C=C<i> EN=E<i> PC=PC<i> CO=C<i+1> CON=CON<i>;
  cmmf_sum A<i> B<i> C=C<i> CON=CON<i> EN=E<i+1> PS=PS<i> S=S<i> SN=SN<i>;  pulsegen_sum Q EN=E<i+1> PC=PS<i>.
tdc (delay-line TDC, docs/tdc.md): ctrl_drv_4 A=STOP X=STOPi; per tap i
  dly_trim_1_2_4 IN=TAP<i-1> (TAP<-1> = START) OUT=TAP<i> T0..T2;  tdc_latch D=TAP<i> STOP=STOPi Q=Q<i>.
Taps and fill hold no devices; Magic's extraction leaves them out, so the netlist does too.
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


def cmmf(bits):
    power = dict(zip(["VPWR", "VGND", "VPB", "VNB"], SUPPLY.split()))
    e = lambda i: "EN" if i == 0 else "DONE" if i == bits else f"E{i}"
    c = lambda i: "CI" if i == 0 else "CO" if i == bits else f"C{i}"
    lines = []
    for i in range(bits):
        lines += [
            inst(f"p{i}", "pulsegen", {"EN": e(i), "PC": f"PC{i}", **power}),
            inst(f"e{i}", "enable", {"EN": e(i), "PC": f"PC{i}", "ENO": f"ENO{i}", **power}),
            inst(f"d{i}", "dly_trim_1_2_4", {"IN": f"ENO{i}", "OUT": e(i + 1), "T0": "T0", "T1": "T1", "T2": "T2", **power}),
            inst(f"c{i}", "cmmf_carry", {"A": f"A{i}", "B": f"B{i}", "C": c(i), "EN": e(i), "PC": f"PC{i}",
                                         "CO": c(i + 1), "CON": f"CON{i}", **power}),
            inst(f"s{i}", "cmmf_sum", {"A": f"A{i}", "B": f"B{i}", "C": c(i), "CON": f"CON{i}", "EN": e(i + 1),
                                       "PS": f"PS{i}", "S": f"S{i}", "SN": f"SN{i}", **power}),
            inst(f"q{i}", "pulsegen_sum", {"EN": e(i + 1), "PC": f"PS{i}", **power}),
        ]
    pins = ["EN", "CI"] + [f"{x}{i}" for x in "AB" for i in range(bits)] + ["T0", "T1", "T2", "DONE", "CO"]
    pins += [f"S{i}" for i in range(bits)] + ["VPWR", "VGND"]
    return pins, ["pulsegen", "pulsegen_sum", "enable", "dly_trim_1_2_4", "cmmf_carry", "cmmf_sum"], lines


def tdc(bits):
    power = dict(zip(["VPWR", "VGND", "VPB", "VNB"], SUPPLY.split()))
    tap = lambda i: "START" if i < 0 else f"TAP{i}"
    lines = [inst("drv", "ctrl_drv_4", {"A": "STOP", "X": "STOPi", **power})]
    for i in range(bits):
        lines += [
            inst(f"d{i}", "dly_trim_1_2_4", {"IN": tap(i - 1), "OUT": tap(i), "T0": "T0", "T1": "T1", "T2": "T2", **power}),
            inst(f"l{i}", "tdc_latch", {"D": tap(i), "STOP": "STOPi", "Q": f"Q{i}", **power}),
        ]
    pins = ["START", "STOP", "T0", "T1", "T2"] + [f"Q{i}" for i in range(bits)] + ["VPWR", "VGND"]
    return pins, ["ctrl_drv_4", "dly_trim_1_2_4", "tdc_latch"], lines


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("name")
    ap.add_argument("--bits", type=int, required=True)
    ap.add_argument("--slice", required=True, choices=["enable", "cmmf", "tdc"])
    ap.add_argument("--timing", default="none")
    ap.add_argument("-o", "--out")
    a = ap.parse_args()
    pins, leaves, body = {"enable": enable, "cmmf": cmmf, "tdc": tdc}[a.slice](a.bits)
    text = "".join((CELLS / f"{l}.sch.spice").read_text() + "\n" for l in leaves)
    text += f".subckt {a.name} {' '.join(pins)}\n" + "\n".join(body) + f"\n.ends {a.name}\n"
    if a.out:
        Path(a.out).write_text(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
