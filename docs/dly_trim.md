# dly_trim: why the circuit looks the way it does

`ixslice leaf dly_trim --weights W0,W1,.. --balance rf` (src/cells/dly_trim.cpp,
cells/dly_trim_1_2_4.sch.spice). IN -> INV1 -> D1 -> INV2 -> OUT; the trim load sits on D1.
Bound (checks/sim/trim_bench.py, fixed before any measurement): |t_rise - t_fall| <= 3 % of the
mean delay + 2 ps for every code at tt/ss x 1.8/1.2 V on the extracted netlist.

## Rise and fall paths

The rising output edge is INV1's pull-down on D1 then INV2's pull-up on OUT; the falling one is
INV1's pull-up then INV2's pull-down. Their difference is a1 - a2, where a_k = t_HL - t_LH of stage
k. Each a_k has a load term (pull-down against pull-up resistance times the node's capacitance) and
an input-slope term (where the switching threshold lies on the input edge). Both move with corner
and supply; they only cancel if the two stages move together.

## Three things that broke that, and the fix for each

1. **Asymmetric trim cap.** A pfet gate cap with source/drain on Ti is inverted only while
   D1 < VDD - |Vtp|: it loads D1's rising edge (the output's falling path) much more than its
   falling edge, and the share changes with supply (at 1.2 V it is inverted over little of the
   upper half of the swing). Fix: each weight unit is a complementary pair on D1, the pfet on Ti
   plus an nfet (inverted while D1 > Vtn) on TBi = !Ti from a minimum inverter per bit. The pair
   loads both D1 edges alike, so a code adds about the same delay to both output edges.
   (Schematic model with lumped wiring, tt 1.8 V, code 0 -> 7: pfet-only caps move the mismatch by
   about -4 to -7 ps, the pair by -1 to +1 ps with the 0.42 um nfet.)
2. **Narrow nfets.** Width-dependent corner shifts in the sky130 models make a 0.42 um nfet far
   slower at ss than a 0.6 um one. With INV1's pull-down as 2 x 0.42 um the extracted leaf passed at
   tt but missed by far at ss (+17 ps at ss 1.8 V, +52 ps at ss 1.2 V). Every switching device is
   now >= 0.6 um (INV1 2 x 0.60 / 4 x 0.98, INV2 0.65 / 2 x 0.98) so both stages' nfet/pfet ratios
   track. The bit inverters only hold TBi, their size does not matter.
3. **Offset.** With 1 and 2 fixed the remaining offset is set by the P/N ratios; INV2's nfet moves
   it by about +4 ps per +0.05 um at 1.8 V and +8 ps at 1.2 V. A fixed OUT cap (the other candidate
   knob) moved 1.8 V and 1.2 V alike and was not needed; low/high-Vt mixes made 1.2 V worse.
4. **The HVTP band (issue 12).** The frame's pfets are at most 0.865 um now (docs/frame.md), so
   every 0.98 um pfet became 0.86 um, the trim cap pfets too. With the nfets unchanged, D1's rise
   (INV1's pfets) grew slower with the code than its fall: at ss 1.2 V the offset ran from -5.5 ps
   (code 0) to -14.8 ps (code 7), just past the 14.8 ps bound. Scaling INV1's nfets with the pfets
   (2 x 0.50) flattened it over the codes (+3.0 to +4.7 ps), and INV2's nfet 0.48 sets the offset.
   Four sizings were solved, extracted and run through the bench (INV1 n / INV2 n: 0.53/0.57,
   0.50/0.53, 0.50/0.48, 0.50/0.46 um); two passed nowhere near, one missed by 2 ps, 0.50/0.48 passed
   at all four corner/supply points. The same sizes solved to a different layout moved the offset
   by up to 15 ps (the wiring the solver picks matters as much as a 0.05 um nfet step), so the leaf
   is kept as solved. The nfets are now 0.48-0.50 um, below the 0.6 um of point 2: they track less
   well at ss, which the bench's ss bounds check.

## Result (extracted, checks/sim/trim_bench.py)

Worst |rise - fall| over the 8 codes: tt 1.8 V 3.5 ps, tt 1.2 V 3.6 ps, ss 1.8 V 7.1 ps,
ss 1.2 V 4.7 ps (bounds 5.8-6.7, 11.6-13.2, 6.5-7.6, 14.7-16.6 ps; ss 1.8 V code 7 is within 0.5 ps
of its bound); with the 0.98 um pfets it was 2.1, 3.8, 2.5, 2.1 ps.
Table: reports/datasheet/dly_trim_1_2_4.md.

Cost: 36 sites (was 25): 7 nfet caps share the cap columns, plus one column per trim bit for its
inverter and one more INV1 pfet column. The ports are unchanged.

Not covered: ff (outside the stated check, `make corners` only). ff 1.8 V runs -0.4 ps (code 0) to
-7.1 ps (code 7) and misses the bound at codes 6 and 7 (5.9 > 5.6, 7.1 > 5.7 ps); ff 1.2 V -2.7 to
-9.6 ps is within it. A wider nfet cap (0.5, 0.55 um, tried on the extracted netlist) moved the
ff code-7 figure only to -6.3 / -5.9 ps while pushing ss 1.8 V up, so it was left at 0.42 um.
