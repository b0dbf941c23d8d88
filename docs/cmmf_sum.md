# cmmf_sum: sizing rationale (schematic, ngspice-45, sky130A, 27 C)

Sum half of the current-mode majority-function adder (thesis sec. 4.4.2, table 4.4.3).
Schematic `cells/cmmf_sum.sch.spice`, model `cells/cmmf_sum.v`, recipe `src/cells/cmmf_sum.cpp`.
Bench: `checks/sim/margins.py` (truth / pulse / vmin, one ngspice run per sweep), faults: `checks/sim/faults.py`.
Low supply chosen: **1.2 V**.

Structure is that of cmmf_carry. EN low precharges X (= SN), so S = 0. With EN high, a PS pulse joins X
to five equal unit nfets: A, B, C once and CON twice, giving Iy = (A+B+C+2 CON) I. The keeper (INV2's pfet,
fully on while S = 0) supplies the reference current. At 3 I or more the latch flips to S = 1.
With CON = !MAJ(A,B,C), Iy is 2 I when S = 0 and 3 I when S = 1. The threshold therefore has to sit at 2.5 I.
The window spans 2 I to 3 I, a ratio of only 1.5 (the carry has 1 I to 2 I, ratio 2).

| device | size (W/L um) | role |
|---|---|---|
| MPC0-1 (EN) | pfet 2 x 0.98/0.15 | precharge; overpowers INV2's nfet on reset (checked down to the vmin below) |
| MEV0-4 (PS) | nfet 5 x 0.65/0.15 | evaluate switch; 5 fingers keep its drop small at 3 I (4 fingers: window 1.094 instead of 1.11) |
| MA MB MC MD0 MD1 | nfet 0.42/0.15 each | unit currents; CON drives MD0 and MD1 (m = 2) |
| INV1 X->S | n 0.42, p 2 x 0.98 | sense inverter |
| INV2 S->X, pfet | 3 x 0.93/0.15 | keeper, the 2.5 I reference |
| INV2 S->X, nfet | 0.42/0.15 | holds X low after a flip; shares a column with a keeper finger |

**Why standard-Vt nfets (nfet_01v8), not lvt.** The threshold is a pfet-to-nfet ratio. A DC check
(pfet 0.98 vs nfet 0.42, |Vgs| = VDD, Vds = VDD/2) gives these ratios:

| | tt 1.8 V | tt 1.2 V | ss 1.6 V |
|---|---|---|---|
| pfet / nfet_01v8_lvt | 0.73 | 0.50 | 0.75 |
| pfet / nfet_01v8 | 0.86 | 0.72 | 0.92 |

With lvt inputs the keeper window was found by transient, in um of keeper W:
tt 1.8 [2.9, 3.9], ss 1.6 [2.6, 3.5], tt 1.2 [3.7, 5.0], ss 1.2 [3.3, 4.5].
The intersection is **empty**, so no lvt sizing covers tt 1.8, ss 1.6 and 1.2 V together.
All nfets are therefore standard Vt. One Vt in the cell also means no lvtn edges inside it.

**Keeper window** (single keeper device of total W, 8 vectors, 3-10 ns pulse, explore script only):

| condition | passes for keeper W (um) |
|---|---|
| tt 1.8 V | 2.52 .. 3.48 |
| ss 1.6 V | 2.10 .. 2.94 |
| tt 1.2 V | 2.64 .. 3.60 |
| ss 1.2 V | 2.22 .. 3.12 |
| all four | **2.64 .. 2.94**, centre 2.79 |

The design uses 3 x 0.93 = 2.79 um, about 5 % from each edge. The binding edges are these:
- at tt 1.2 V, below 2.64 the keeper is too weak and two units flip the latch;
- at ss 1.6 V, above 2.94 the keeper is too strong and three units do not flip it.

ss shifts the window by about 0.85x against tt. That is the pfet/nfet skew, and a keeper-referenced
threshold cannot cancel it. A threshold from an nfet reference branch would track the inputs.

**Current ratio** I_keeper / I_unit: DC, X at VDD/2, S = 0, one unit nfet in series with the 5 MEV fingers.

| | tt 1.8 | ss 1.6 | tt 1.2 | ss 1.2 |
|---|---|---|---|---|
| I_unit (uA) | 156 | 88 | 44 | 29 |
| ratio | 2.58 | 2.81 | 2.44 | 2.77 |

The effective trip is lower than the DC ratio, because S rising cuts the keeper (regeneration).
The keeper window above is the measure that counts.

X with two units on (no flip), minimum during evaluation: 0.70 VDD at tt 1.8, 0.75 at ss 1.6,
0.73 at tt 1.2, 0.79 at ss 1.2 (schematic).

## Reduced swing of X (stated before measuring)

**What swing means here.** X (= SN) is the current-summing node. It is precharged to VDD; during evaluation
it sits at the level where the keeper current equals the pulled-down current. In the vectors the latch must
NOT flip, Iy = 2 I (with CON = !MAJ(A,B,C) every S = 0 vector has exactly two units on: 000 with CON = 1,
and 011, 101, 110 with CON = 0). The swing is the lowest X from EN rise to the end-of-cycle sample in those
four vectors (evaluate pulse and hold phase included), and the highest X over the same windows.
This is the same definition as cmmf_carry's (there: the one-input vectors, the ones that must not flip).

**Bound** (the same numbers as cmmf_carry, `checks/sim/logic_bench.py` SWING_*):
**X min >= 0.65 VDD, X max <= VDD + 0.15 V.** Why it fits cmmf_sum: the sense inverter INV1
(n 0.42/0.15 standard Vt, p 2 x 0.98) trips at 0.515 VDD at tt 1.8 V, 0.526 at tt 1.2, 0.516 at ss 1.8 and
0.539 at ss 1.2 V (DC, kit models). 0.65 VDD keeps X at least 0.11 VDD above the trip at every condition;
cmmf_carry's inverter trips lower (0.486 VDD), so for it the same bound leaves 0.16 VDD.

**Checked in `make check`:** `margins.py truth --check-swing` on the extracted netlist at tt 1.8, ss 1.6,
tt 1.2 and ss 1.2 V (results truth-*__cmmf_sum). Damaged input that proves it bites (`make dmg-sim/cmmf_sum`,
checks/sim/damage.py): the three keeper fingers 10 % narrower leave the truth table right at tt 1.8 V
(the same netlist PASSES without --check-swing) but X falls to 0.454 VDD, and the check FAILs.

**Measured** (extracted R+C, margins.py truth bench, 1 ns pulse at 1.8/1.6 V, 10 ns at 1.2 V):

| | tt 1.8 | ss 1.6 | tt 1.2 | ss 1.2 |
|---|---|---|---|---|
| X min (vector A B C CON) | 0.651 VDD (1010) | 0.720 VDD (1010) | 0.718 VDD (1100) | 0.785 VDD (1010) |
| X max | 1.852 V | 1.665 V | 1.214 V | 1.215 V |

The datasheet bench (other timing, the slice's own carry driving CON) gives 0.649 VDD at tt 1.8 V:
**the circuit meets the bound with no margin at tt 1.8 V** (the X level there is a DC level, 1.183 V, while PS is high).
Sizing tried on the extracted netlist (widths scaled in the netlist, not re-drawn), all at the bench above:

| change | X min tt 1.8 | ss 1.6 (1 ns) | ss 1.2 (10 ns) |
|---|---|---|---|
| keeper x0.90 | 0.454 VDD (logic still right) | | |
| keeper x1.03 (3 x 0.96 um) | 0.665 | FAIL: 3 units do not flip in 1 ns (x1.06 still flips with a 3 ns pulse) | |
| keeper x1.10 | 0.690 | FAIL | |
| units x1.2, keeper x1.06 | two units flip the latch | | |
| keeper x1.06, MEV x1.2, INV1 pfet x1.5 | 0.663 | PASS | PASS |
| keeper x1.08, MEV x1.4, INV1 pfet x1.5 | 0.662 | PASS | PASS |

The keeper cannot grow: at ss the keeper-referenced threshold moves up (pfet/nfet skew) and three units no longer
flip the latch within the 1 ns pulse. The best combination found gains 0.012 VDD for two more device columns,
so the layout was **not** changed. A real fix needs a threshold that tracks the nfet units (an nfet reference
branch instead of the pfet keeper); that is open.

**Measured** (`margins.py`, schematic; pulse widths at 50 %, bisection over all 8 vectors, one run per round):

| | tt 1.8 | ss 1.6 | tt 1.2 | ss 1.2 |
|---|---|---|---|---|
| truth table (8 vectors, hold test) | PASS (1 ns) | PASS (1 ns) | PASS (10 ns) | PASS (10 ns) |
| narrowest PS pulse | 0.158 ns | 0.504 ns | 0.84 ns | 4.1 ns |

- All 16 A B C CON combinations (`--all`) also pass at all four conditions.
- Lowest supply, 30 ns pulse, one run for 0.6-1.9 V in 0.05 V steps: **tt 0.90 V, ss 1.05 V**.
  Everything up to 1.9 V passes. Below the floor, three units no longer flip the latch.
- The pulse is slow at ss 1.2 V because three units beat the keeper by only about 0.3 I there.
  The bench's default 3 ns at 1.2 V is too short at ss, so use `--pw 10`.

**Faults** (`faults.py --cell cmmf_sum`). The bench FAILs on each of these:
- precharge node cut (the MPC drains leave X);
- inner node Y cut at MEV;
- A <-> CON (CON weighs 2);
- PS <-> B.

The control A <-> B passes. On the extracted netlist (`checks/sim/damage.py --cell cmmf_sum`, in `make check`
as dmg-sim/cmmf_sum) the precharge cut, PS <-> A and the weak keeper (swing) also FAIL. On the layout,
`checks/damage.py node` removes the only licon (ndiffc) of the inner node Y: LVS fails (dmg-node-lvs/cmmf_sum).
EN <-> PS is *not* detectable with an EN-then-PS sequence, because the swapped cell still computes S.
