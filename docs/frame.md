# The slice frame

Every ixslice leaf is a legal sky130_fd_sc_hd (unithd) row cell. These numbers are fixed here and
enforced in code (`src/rules/frame.hpp`); a leaf that breaks one is not written.

| item | value | why |
|---|---|---|
| bit pitch (row height) | 8 tracks x 0.34 um = 2.72 um | equals the unithd site height, so leaves abut kit cells and route in ORFS rows |
| horizontal grid | cell width = whole number of 0.46 um sites | unithd site width; placement legal in ORFS |
| internal column grid | 0.36 um (max of li.1+li.3 = 0.34 and ct.1+ct.2 = 0.36); content centred, first column >= 0.28 um from the edge | gate and diffusion columns alternate; 0.28 keeps diff 0.135 um (half of difftap.3) from the edge |
| gate length | 0.15 .. 0.28 um | a longer poly comes within poly.4 of a neighbour's diffusion jog |
| ground rail | VGND: met1 y -0.24..0.24 and li1 y -0.085..0.085, full width | kit convention: rails overlap half between mirrored rows |
| power rail | VPWR: met1 y 2.48..2.96 and li1 y 2.635..2.805, full width | as above |
| nwell | y 1.305..2.91, x -0.19..W+0.19 | kit edge, merges with kit neighbours |
| pwell | y -0.19..1.305 (label VNB) | body of the nfets |
| implants | mask hints NSDM y -0.19..1.015, PSDM y 1.355..2.91, NPC y 0.975..1.345 over the full width | kit bands; avoids the 0.205 um nsdm/psdm slivers next to kit cells |
| nfet region | ndiff y 0.235 .. 0.235+W, 0.42 <= W <= 0.65 per finger | polycont stays 0.19 um (licon.14) from ndiff |
| pfet region | pdiff y 2.465-W .. 2.465, 0.42 <= W <= 0.98 per finger | pdiff 0.18 um inside nwell (difftap.8) |
| gate contacts | polycont centred at y 1.16 | inside the NPC band |
| met1 tracks (inside a cell) | y 0.495, 0.865, 1.235, 1.605, 1.975 (pitch 0.37) | met1 0.23 over mcon (m1.4/m1.5) + m1.2 0.14 |
| pins | signals on li1 in their column; VPWR/VGND on met1+li1 rails; VPB on nwell; VNB on pwell | ORFS reaches li1 pins through mcon |
| tap spacing | a `tap` (or `endcap`) leaf at most every 14 um of row, as ORFS's sky130hd tapcell script places kit taps | LU.2 / LU.3: every diffusion < 15 um from a tap of its kind; Magic drc(full) checks it on every wrapper |

Pitches above 8 tracks keep the lower half (nfets, gate contacts) fixed and move the
pfets, nwell and top rail up; more met1 tracks fit in between. Below 8 tracks the tool
refuses the pitch.

## Supplies and corners

Every logic leaf is proven at tt 1.8 V and ss 1.6 V (kit corners, 27 C). The adder slices are
also proven at the project's low supply, **1.2 V**, at tt and ss, with the whole sequence run
10x slower (checks/sim.mk `SIM_LOW`). 1.2 V is the lowest round supply at which every slice
passes at both corners with margin (the floors found by sweep are in docs/cmmf_*.md and the
datasheets).
