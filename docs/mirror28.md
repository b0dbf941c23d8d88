# mirror28 (mirror_co + mirror_s): sizing rationale

This is the conventional 28-transistor mirror adder in one leaf.
- Carry mirror: COB = !(A.B + C.(A+B)), 10 T, n 0.52 / p 0.98, 2-stacks.
- Sum mirror: SB = !(A.B.C + COB.(A+B+C)), 14 T, n 0.65 / p 0.98 (3-stacks).
- Inverters for CO and S: n 0.42 / p 0.84.

nfets are lvt and pfets are pfet_01v8. No hvt.

Measured with `checks/sim/margins.py`, schematic:
- Truth table: PASS at tt 1.8, ss 1.6, tt 1.2 and ss 1.2 V.
- Lowest supply (600 ns per vector): tt 0.45 V, ss 0.55 V.
- Faults (`faults.py --cell mirror28`):
  - Cutting N2 (carry C.(A+B) branch) FAILs, and cutting N3 (sum COB.(A+B+C) branch) FAILs.
  - The gates of MN6/MN7 (COB <-> A on one nfet) FAIL.
  - The control A <-> B passes. A, B and C are logically interchangeable at the pins.
- Layout faults (`make check`): the only contact of an internal node removed (mirror_co: an nfet-stack ndiffc,
  mirror_s: the polycont of the sum node into its inverter; CHK_NODE_* in the Makefile): LVS fails (dmg-node-lvs/*).

**Layout: two leaves.** As one leaf it does not fit the 8-track pitch: A, B and C each gate 4
columns and six internal nets join 3-4 terminals, more nets than the 5 met1 tracks hold over one
x range (`unsatisfiable` in about 3 s). The slice is therefore two abutting row cells with the same
28 transistors: `mirror_co` (carry mirror + CO inverter, 12 T, exports CON = !CO) and `mirror_s`
(sum mirror + S inverter, 16 T, takes CON). Their widths and solve times are in reports/bench.md.
