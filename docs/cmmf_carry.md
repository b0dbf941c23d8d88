# cmmf_carry: sizing rationale (schematic, ngspice-45, sky130A, 27 C)

Carry half of the current-mode majority-function full adder (thesis sec. 4.4.1).
Schematic: `cells/cmmf_carry.sch.spice`. Model: `cells/cmmf_carry.v`. Sweeps: `checks/sim/cmmf_sweep.py`.
All numbers come from `checks/sim/logic_bench.py`: a full 8-vector precharge/EN/PC/hold
sequence, 5 fF on CO and CON, 50 ps input edges.

| device | size (W/L um, fingers) | role |
|---|---|---|
| MPC (gate EN) | pfet 3 x 0.98/0.15 | precharges X (= CON). Must overpower INV2's nfet on reset |
| MEV (gate PC) | nfet_lvt 3 x 0.65/0.15 | evaluate switch. Wide, so the summed current is not limited here |
| MA, MB, MC | nfet_lvt 0.42/0.15 each | the three equal unit currents I |
| INV1 X->CO | n 0.42/0.15, p 2 x 0.98/0.15 | sense inverter (DC threshold 0.46 VDD at tt 1.8) |
| INV2 CO->X, pfet | 2 x 0.98/0.15 | keeper = the reference current, about 1.5 I |
| INV2 CO->X, nfet | 0.42/0.28 | weak on purpose: holds X low, and lets MPC reset (0.28 um is the longest gate the frame allows; first sized at 0.35, re-checked at 0.28: tt 1.8/1.2 V and ss 1.6/1.1 V still pass with swing) |

**How it works.** The circuit is ratioed, not timed. While PC is high, the keeper (fully on, since CO = 0)
fights the input nfets. With one input on, X settles at a DC level above the latch's trip point.
With two or more, the latch regenerates. So a pulse that is too long cannot flip the one-input case
(a 20 ns PC passes). Only a minimum pulse width exists.

**Threshold ratio.** The DC ratio I_keeper/I_unit is measured with X at VDD/2, where I_unit is one input nfet
in series with MEV:

| condition | I_unit | I_keeper / I_unit |
|---|---|---|
| tt 1.8 V | 182 uA | **1.55** |
| ss 1.6 V | 107 uA | 1.63 |
| tt 1.2 V | 63 uA | 1.19 |

The tt 1.8 V value is the thesis' 1.5 I.

**Keeper width window.** This is a transient sweep of the total keeper W with the inputs fixed. The trip point
is not INV1's DC threshold: CO drives the keeper's gate, so the latch regenerates well above 0.46 VDD.
For that reason the window was found by transient simulation, not by DC.

| condition | W where the logic is correct | edge cases |
|---|---|---|
| tt 1.8 V | 1.52 .. 2.70 um | 1.40 um: one input flips. 2.94 um: two inputs do not flip |
| ss 1.6 V | 1.48 .. 2.34 um | 2.46 um: two inputs do not flip |

With the swing bound also applied, the window is 1.60 .. 2.34 um. Its geometric centre is 1.94 um, so the design
uses 2 x 0.98 = 1.96 um. That is about -18 % / +19 % from the edges. In current ratio the window is
roughly 1.2 .. 2.0 I.

**Swing of X (one input on, PC high), minimum X:**

| condition | X min |
|---|---|
| tt 1.8 V | 1.36 V (0.75 VDD) |
| ss 1.6 V | 1.26 V (0.79 VDD) |
| ff 1.8 V | 0.68 VDD |
| fs 1.8 V | 0.82 VDD |
| sf 1.8 V | 0.62 VDD (logic still correct) |

Maximum X is 1.87 V at tt: EN feeds through MPC and overshoots. The bench bound is min >= 0.65 VDD
and max <= VDD + 0.15 V.

**Narrowest PC pulse.** The width is measured at 50 %, and the two-input case is the slowest:

| condition | passes | fails |
|---|---|---|
| tt 1.8 V | 0.14 ns | 0.13 ns |
| ss 1.6 V | 0.28 ns | 0.26 ns |
| tt 1.2 V | 0.4 ns | 0.3 ns |
| ss 1.1 V | 1.0 ns | 0.7 ns |

Delay from PC (50 %) to CO (50 %):

| inputs on | tt 1.8 V | ss 1.6 V |
|---|---|---|
| two | 175 ps | 315 ps |
| three | 115 ps | 195 ps |

A 1 ns pulse at 1.8 V gives more than 3x margin.

**Lowest supply.** The bench uses stretched timing below 1.4 V.

| corner | full PASS (logic + swing bound) | logic correct, swing bound missed | fails |
|---|---|---|---|
| tt | down to **1.2 V** | 1.1 V (X min 0.56 VDD) | 1.0 V: one input flips the latch |
| ss | down to **1.1 V** | 1.0 V (0.59 VDD) | 0.9 V: MPC can no longer reset the latch, and one input flips |

The limit comes from the pfet keeper against the lvt nfets. The keeper's relative strength drops with VDD
(ratio 1.55 at 1.8 V, 1.19 at 1.2 V), so no single keeper size covers both 1.8 V and below about 1.1 V.
The thesis' sub-threshold operation would need a timed (pulse-width) design or a keeper that tracks the nfets.
With 2 MPC fingers, reset already failed at ss 1.0 V. The third finger fixed that.

**Layout fault.** The only mcon of the common source node S (checks/damage.py node, CHK_NODE_cmmf_carry) removed:
LVS fails (dmg-node-lvs/cmmf_carry, in `make check`).
