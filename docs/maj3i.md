# maj3i: sizing rationale

Inverting majority CON = !MAJ(A,B,C), the carry of the static mf5 adder. The output is inverted on purpose.
CON is the value mf5_sum needs, and the next bit can take the inverted polarity. This leaf has no output inverter.

The topology is a mirror: the pull-down is A.B + C.(A+B), and the pull-up is the same network in pfets
(MAJ is self-dual). That gives 10 T, every path a 2-stack.
- nfets: nfet_01v8_lvt 0.52/0.15.
- pfets: pfet_01v8 0.98/0.15, the widest finger the frame allows, for pfet/nfet mobility (about 2.5x).
- No hvt: leakage is not the limit of a static gate at these supplies.

Measured with `checks/sim/margins.py`, schematic, 5 fF load:
- Truth table (8 vectors plus the return edge): PASS at tt 1.8, ss 1.6, tt 1.2 and ss 1.2 V.
- Lowest supply (600 ns per vector): tt 0.45 V, ss 0.55 V.
- Faults: an inner-node cut (N2, the C.(A+B) branch) FAILs. Gates A <-> C on MN3/MN4 FAIL.
- Layout faults (`make check`): the only ndiffc of an inner nfet node (checks/damage.py node, CHK_NODE_maj3i) removed: LVS fails; ports A <-> CON swapped: LVS fails.
  A, B and C are interchangeable at the pins, so the asymmetric swap is inside the network.
  The control B <-> C at the pins passes.

Layout: 4.60 x 2.72 um (10 sites), 5 gate columns, solved in about 1 s (width proven minimal).
