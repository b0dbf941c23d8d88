#!/usr/bin/env python3
"""Our pfets stay pfet_01v8 beside the HVTP band (docs/frame.md): no HVTP over a pfet gate,
and every pfet gate at least hvtp.4 (0.18 um) from HVTP. The kit's sky130A_mr deck has no hvtp.4,
Magic's DRC sees no mask-hint HVTP, and LVS of the .mag never sees HVTP: this check does.

  $PYTHON_EXE checks/hvtp_gate.py [--kit] CELL.gds   prints HVTP_GATE_RULE <n> <rule> ... HVTP_GATE_TOTAL <n>

A leaf of the library has no hvt device (no schematic names one): a gate under HVTP is an error.
With --kit (a wrapper with kit cells) a gate wholly inside HVTP is the kit's pfet_01v8_hvt and
allowed; a gate partly under HVTP or nearer than hvtp.4 is an error either way.
Exit 0 even with errors: run.sh judges.
"""
import sys

import klayout.db as db

SPACE_UM = 0.18  # hvtp.4
L_DIFF, L_POLY, L_NWELL, L_PSDM, L_HVTP = (65, 20), (66, 20), (64, 20), (94, 20), (78, 44)


def pfet_gates(layout, top):
    reg = lambda ld: db.Region(top.begin_shapes_rec(layout.layer(*ld))).merged()
    return reg(L_POLY) & reg(L_DIFF) & reg(L_NWELL) & reg(L_PSDM), reg(L_HVTP)


def violations(gates, hvtp, dbu, kit=False):
    """-> {rule: count} for pfet gates and HVTP given as Regions (database units)."""
    hvt = gates.inside(hvtp)
    partial = gates.interacting(hvtp) - hvt
    plain = gates.not_interacting(hvtp)
    near = hvtp.separation_check(plain, int(round(SPACE_UM / dbu)), False, db.Metrics.Euclidian)
    return {"pfet gate wholly under hvtp (pfet_01v8_hvt)": 0 if kit else hvt.count(),
            "pfet gate partly under hvtp": partial.count(),
            f"hvtp.4 pfet gate to hvtp < {SPACE_UM} um": near.count()}


def main():
    args = sys.argv[1:]
    kit = "--kit" in args
    args = [a for a in args if a != "--kit"]
    if len(args) != 1:
        sys.exit(__doc__)
    ly = db.Layout()
    ly.read(args[0])
    gates, hvtp = pfet_gates(ly, ly.top_cell())
    counts = violations(gates, hvtp, ly.dbu, kit)
    for rule, n in counts.items():
        if n:
            print(f"HVTP_GATE_RULE {n} {rule}")
    print(f"HVTP_GATE_PFETS {gates.count()}")
    print(f"HVTP_GATE_TOTAL {sum(counts.values())}")


if __name__ == "__main__":
    main()
