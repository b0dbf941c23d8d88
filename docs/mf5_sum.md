# mf5_sum: sizing rationale

The static majority-function sum is S = MAJ(A,B,C,CON,CON): a 5-input majority with the inverted carry
from maj3i counted twice. A 3-of-5 term holds both CON entries or none, so SN = !S = CON.(A+B+C) + A.B.C.
- Pull-down: CON in series with A || B || C, in parallel with the 3-stack A-B-C.
- Pull-up: the same network in pfets (MAJ5 is self-dual).
- An inverter then gives S.

That is 16 T. With a consistent CON this equals A ^ B ^ C. On its own the leaf computes MAJ5 for all
16 input combinations, and the bench checks all 16.

Sizing:
- Network nfets: lvt 0.65/0.15, the widest frame finger, because of the 3-stack.
- Network pfets: 0.98/0.15.
- Output inverter: n 0.42, p 0.84.
- No hvt.

Measured with `checks/sim/margins.py`, schematic:
- Truth table (16 vectors plus the return edge): PASS at tt 1.8, ss 1.6, tt 1.2 and ss 1.2 V.
- Lowest supply (600 ns per vector): tt 0.45 V, ss 0.50 V.
- Faults (`faults.py --cell mf5_sum`): plain input A swapped with the inverted carry CON FAILs, and so does C <-> CON.
  Cutting N3 (the CON.(A+B+C) branch) FAILs. The control A <-> C passes.
- In `make check`: the A <-> CON swap FAILs the truth table (dmg-faults/mf5_sum) and, on the layout (port labels A and
  CON swapped), LVS (dmg-swap-lvs/mf5_sum). The only polycont of the inner node (the first stage output driving the
  output inverter, CHK_NODE_mf5_sum) removed: LVS fails (dmg-node-lvs/mf5_sum).

Layout: 6.44 x 2.72 um (14 sites), 8 gate columns, 6 met1 nets, solved in about 17 s (width proven minimal).
