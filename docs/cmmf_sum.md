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
| MEV0-5 (PS) | nfet 6 x 0.65/0.15 | evaluate switch; 6 fingers: a smaller drop at 3 I makes the flip faster (ss 1.6 V, below) |
| MA MB MC MD0 MD1 | nfet 0.42/**0.25** each | unit currents; CON drives MD0 and MD1 (m = 2); L 0.25 so they track the keeper (below) |
| INV1 X->S | n 0.42/0.15, p 3 x 0.98 | sense inverter; the third pfet finger speeds the flip (S rises sooner) |
| INV2 S->X, pfet | 4 x 0.65/0.15 | keeper, the 2.5 I reference |
| INV2 S->X, nfet | 0.42/0.15 | holds X low after a flip; shares a column with a keeper finger |

Cell: 15.18 x 2.72 um (33 sites, 20 gate columns; the previous sizing was 12.88 um). Ports unchanged.

**Why standard-Vt nfets (nfet_01v8), not lvt.** The threshold is a pfet-to-nfet ratio. A DC check
(pfet 0.98 vs nfet 0.42, |Vgs| = VDD, Vds = VDD/2) gives these ratios:

| | tt 1.8 V | tt 1.2 V | ss 1.6 V |
|---|---|---|---|
| pfet / nfet_01v8_lvt | 0.73 | 0.50 | 0.75 |
| pfet / nfet_01v8 | 0.86 | 0.72 | 0.92 |

With lvt the keeper that flips at 1.8 V is too weak at 1.2 V: with lvt units of L 0.25 (5 MEV fingers,
schematic, keeper 4 x W) X with two units on is 0.72-0.73 VDD at 1.8/1.6 V for W = 0.65 um but the latch
flips at 1.2 V, and for W = 0.75 um three units no longer flip it at ss 1.6 V. No lvt keeper covers all four
conditions, so all nfets are standard Vt. One Vt in the cell also means no lvtn edges inside it.
No hvt device is used.

**Unit length: a threshold that tracks over tt/ss.** With L 0.15 units the keeper (pfet) gets stronger
against the units at ss than at tt: for the same keeper, X with two units on is 0.06-0.09 VDD higher at
ss 1.6 / ss 1.2 than at tt 1.8, so a keeper large enough for a high X at tt 1.8 V no longer lets three units
flip the latch at ss 1.6 V. The kit's L 0.25 nfet tracks the L 0.15 pfet much better (model bins).
`python3 checks/sim/cmmf_sweep.py sum` (schematic with the present MEV/INV1, 40 ns of PS high, so X is
the settled level; "flip" = three units flip the latch):

| units L, keeper | X (2 units) tt 1.8 | ss 1.6 | tt 1.2 | ss 1.2 | 3 units flip |
|---|---|---|---|---|---|
| 0.15, 3 x 0.93 (old keeper) | 0.693 | 0.752 | 0.714 | 0.787 | all four |
| 0.15, 3 x 1.05 | 0.745 | 0.792 | 0.764 | 0.823 | all four |
| 0.25, 4 x 0.60 | 0.690 | 0.696 | 0.707 | 0.656 | all four |
| **0.25, 4 x 0.65** | **0.727** | **0.738** | **0.746** | **0.732** | all four |
| 0.25, 4 x 0.70 | 0.755 | 0.769 | 0.773 | 0.771 | all four |
| 0.25, 4 x 0.75 | 0.776 | 0.792 | 0.794 | 0.797 | not at ss 1.6 |

With L 0.25 the spread over the four conditions drops from 0.09 to 0.02 VDD. (A pfet-mirror reference from
an nfet branch was tried first: to source 2.5 I in saturation the mirror pfets need 6-8 um at these unit
currents; a series bias pfet doubles the keeper area. Neither fits the row.)

**What binds: the flip time at ss 1.6 V.** In DC the keeper could grow to about 4 x 0.72 um. But three units
beat a keeper near that edge only slowly: X first drops to about 0.6 VDD, then creeps until INV1 starts
to regenerate. The CI bench gives the evaluate pulse 1 ns at ss 1.6 V. On the extracted netlist (widths
scaled in the netlist; "S at" = S crosses VDD/2 after PS rises, vector 1110, ss 1.6 V; "X" = settled X
with two units on, tt 1.8 V):

| variant (extracted) | X tt 1.8 | S at, ss 1.6 |
|---|---|---|
| 5 MEV, 2 INV1 pfets, keeper 4 x 0.59 | 0.687 VDD | 0.78 ns |
| 5 MEV, 2 INV1 pfets, keeper 4 x 0.63 | 0.718 VDD | 1.16 ns |
| 6 MEV, 3 INV1 pfets, keeper 4 x 0.63 | 0.703 VDD | 0.67 ns |
| **6 MEV, 3 INV1 pfets, keeper 4 x 0.65 (drawn)** | **0.715 VDD** | **0.77 ns** |
| 6 MEV, 3 INV1 pfets, keeper 4 x 0.67 | 0.725 VDD | 0.92 ns |
| 6 MEV, 3 INV1 pfets, keeper 4 x 0.69 | 0.734 VDD | 1.15 ns |

The sixth MEV finger and the third INV1 pfet buy about 0.02 VDD at the same flip time (two columns).
The keeper stays at 4 x 0.65 um: the CI bench's X min is 0.706 VDD there, and the ss 1.6 V pulse still has
about 20 % margin to the bench's 1 ns. Lower edge: the keeper 15 % weaker (4 x 0.55) still gives the right
logic at tt 1.8 V but X sinks to 0.59 VDD; 20 % weaker and two units flip the latch.

**Layout matters.** The placement follows the widths (z3 search), and the parasitics of a placement move
X by up to 0.02 VDD and the ss pulse by 0.2 ns: the same circuit drawn with a 4 x 0.66 keeper placed PS and
SN on neighbouring met1 (1.5 fF instead of 0.4 fF): X min 0.690 VDD (the PS fall couples X down) and
min pulse 1.0 ns at ss 1.6 V; 4 x 0.67: 0.689 VDD. The numbers here are for the drawn cell (4 x 0.65).
The placer now removes this lottery: cmmf_sum names SN and Y (the evaluate tail) as critical nets
(`solve::Options::critical`), whose li1 + met1 wiring is minimised right after the width. It mattered
when the pin-access rule (issue 5) re-solved the cell: without the objective the new placement needed
a 1.041 ns pulse at ss 1.6 V (PS parasitic 5.1 fF) and failed the 1 ns bench; with it 0.853 ns
(PS 3.0 fF), same 15.18 um width.
The drawn placement also runs EN further: the EN pin load is 5.4 fF at tt 1.8 V (was 3.0 fF), which adds
2.3 fF to every row of the EN line (reports/datasheet/ctrl_drv_16.md, row 22.7 fF instead of 20.4 fF).

## Reduced swing of X (stated before measuring)

**What swing means here.** X (= SN) is the current-summing node. It is precharged to VDD; during evaluation
it sits at the level where the keeper current equals the pulled-down current. In the vectors the latch must
NOT flip, Iy = 2 I (with CON = !MAJ(A,B,C) every S = 0 vector has exactly two units on: 000 with CON = 1,
and 011, 101, 110 with CON = 0). The swing is the lowest X from EN rise to the end-of-cycle sample in those
four vectors (evaluate pulse and hold phase included), and the highest X over the same windows.
This is the same definition as cmmf_carry's (there: the one-input vectors, the ones that must not flip).

**Bound** (the same numbers as cmmf_carry, `checks/sim/logic_bench.py` SWING_*):
**X min >= 0.65 VDD, X max <= VDD + 0.15 V.** Why it fits cmmf_sum: the sense inverter INV1
(n 0.42/0.15 standard Vt, p 3 x 0.98) trips at 0.534 VDD at tt 1.8 V, 0.531 at ss 1.6, 0.544 at tt 1.2 and
0.555 at ss 1.2 V (DC, kit models, inverter with input tied to output). 0.65 VDD keeps X at least 0.095 VDD
above the trip at every condition; the measured X min below is 0.17-0.21 VDD above it
(the previous sizing: 0.651 - 0.515 = 0.136 VDD at tt 1.8 V). cmmf_carry's inverter trips lower (0.486 VDD).

**Checked in `make check`:** `margins.py truth --check-swing` on the extracted netlist at tt 1.8, ss 1.6,
tt 1.2 and ss 1.2 V (results truth-*__cmmf_sum). Damaged input that proves it bites (`make dmg-sim/cmmf_sum`,
checks/sim/damage.py): the four keeper fingers 15 % narrower leave the truth table right at tt 1.8 V
(the same netlist PASSES without --check-swing) but X falls to 0.594 VDD, and the check FAILs.
(The previous cell used 10 %; with the wider window of this sizing 10 % still keeps X at 0.687 VDD.)

**Measured** (extracted R+C, drawn cell):

| | tt 1.8 | ss 1.6 | tt 1.2 | ss 1.2 |
|---|---|---|---|---|
| CI bench (margins.py truth, 1 ns pulse at 1.8/1.6 V, 10 ns at 1.2 V): X min (A B C CON) | 0.706 VDD (1010) | 0.714 VDD (1010) | 0.750 VDD (0110) | 0.739 VDD (0110) |
| CI bench: X max | 1.873 V | 1.684 V | 1.219 V | 1.220 V |
| datasheet bench (the slice's own carry drives CON; reports/datasheet/cmmf.md): X min | 0.703 VDD | 0.709 VDD | 0.745 VDD | 0.739 VDD |
| narrowest PS pulse (datasheet / margins.py pulse; 1.2 V: `--tscale 10`) | 0.371 ns | 0.804 ns | 2.36 ns | 4.26 ns |
| lowest supply (datasheet, margins.py vmin, timing x30, 30 ns pulse) | 0.90 V (tt) | 0.96 V (ss) | | |

Previous sizing, same benches: 0.651 / 0.720 / 0.718 / 0.785 VDD (CI) and 0.649 VDD at tt 1.8 V in the datasheet
bench (out of bound there). Now the bound holds in both benches with 0.05 VDD to spare, the aim of 0.70 VDD is
met, but only just at tt 1.8 V (0.703 in the datasheet bench): the flip time at ss 1.6 V caps it (see above).
The slower L 0.25 units cost pulse width at 1.2 V: 2.36 ns at tt (the datasheet bench gives 3 ns there,
20 % margin) and 4.26 ns at ss (the CI and datasheet benches give 10 ns).

**Measured** (`margins.py`, schematic; pulse widths at 50 %, bisection over all 8 vectors, one run per round):

| | tt 1.8 | ss 1.6 | tt 1.2 | ss 1.2 |
|---|---|---|---|---|
| truth table (8 vectors, hold test) | PASS (1 ns) | PASS (1 ns) | PASS (10 ns) | PASS (10 ns) |
| narrowest PS pulse | 0.183 ns | 0.388 ns | 0.98 ns | 1.61 ns (was 4.1 ns) |

- All 16 A B C CON combinations (`--all`) also pass at all four conditions.
- Lowest supply, 30 ns pulse, timing x100, one run for 0.6-1.9 V in 0.05 V steps: tt 0.75 V; at ss the
  schematic fails 0.90-1.05 V (two units flip the latch: the keeper is weakest against the units there) and
  passes 0.75-0.85 V and from 1.10 V up. The extracted netlist, same run: tt 0.85 V, ss 0.90 V, no gap
  (the wiring R weakens the units); the datasheet (timing x30, 0.02 V steps) gives tt 0.90 V, ss 0.96 V.
  The low-supply floor at ss is the keeper window's lower edge, not the flip.

**Faults** (`faults.py --cell cmmf_sum`). The bench FAILs on each of these:
- precharge node cut (the MPC drains leave X);
- inner node Y cut at MEV;
- A <-> CON (CON weighs 2);
- PS <-> B.

The control A <-> B passes. On the extracted netlist (`checks/sim/damage.py --cell cmmf_sum`, in `make check`
as dmg-sim/cmmf_sum) the precharge cut, PS <-> A and the weak keeper (swing) also FAIL. On the layout,
`checks/damage.py node` removes the only licon (ndiffc) of one unit's drain on the inner node Y (at 1.110 0.465 um,
CHK_NODE_cmmf_sum; `checks/damage.py nodes build/mag/cmmf_sum.mag` lists them): LVS fails (dmg-node-lvs/cmmf_sum).
EN <-> PS is *not* detectable with an EN-then-PS sequence, because the swapped cell still computes S.
