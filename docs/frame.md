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
| met1 tracks (inside a cell) | y 0.495, 0.865, 1.235, 1.605, 1.975 (pitch 0.37); a wire is 0.23 um pads over its mcons (pads closer than m1.2 merge) joined at m1.1 = 0.14 um | pad (m1.4/m1.5) + m1.2 0.14; the thin wire leaves 0.32 um between two tracks for a via1 pad (0.26 um), where `ixslice array` lands its met2 lines |
| pins | signals on li1 in their column (with the net's met1 wire, if it has one); VPWR/VGND on met1+li1 rails; VPB on nwell; VNB on pwell | ORFS reaches li1 pins through mcon, met1 pins directly (pin access below) |
| tap spacing | a `tap` (or `endcap`) leaf at most every 14 um of row, as ORFS's sky130hd tapcell script places kit taps | LU.2 / LU.3: every diffusion < 15 um from a tap of its kind; Magic drc(full) checks it on every wrapper |

## Pin access (router side)

ORFS sky130hd routes on met1 tracks at y = 0.17 + 0.34k (platform make_tracks.tcl); the frame's
met1 tracks (0.495 + 0.37k, 0.23 um wires at 0.37 pitch) are not on that grid and stay so: the
wires need 0.23 + m1.2 = 0.37 um, and a 0.34 um pitch would need staggered mcon pads. The router
reaches a pin of ours by an mcon of its own on the pin's li1 (L1M1 via, met1 pad ct.1 + 2 x 0.06
by a wire's height) or on the pin's met1. Two rules keep that legal wherever it lands:

* **No router cut near our cuts.** Magic's LEF names a pin's li1 and met1 but no mcon, so a router
  mcon on the pin's li1 could land 15 nm off our own mcon (seen once: ct.1 and Magic's partial
  overlap error). `views/lefmerge.py` leaves the li1 within ct.2 (0.19 um) of the pin's own mcons
  out of the LEF pin; that part of the net is reached through the pin's met1 above it.
  `views-lef-pins` checks it (the unclipped LEF is its damaged copy).
* **Every li1-only pin has a free pad where the router looks.** TritonRoute tries an li1 pin's
  mcon only at a few heights: on its met1 grid (0.17 + 0.34k), at the shape's centre, and flush
  with either end of the shape. A port without a met1 wire of its own (a single gate or drain
  column) needs one of those heights where no other net's met1 runs on a frame track closer than
  one track pitch (0.37 um = pad half + m1.2 + wire half), over its column and the next column
  each side (the model's m1_gap). A port of gate pads only may instead have its li1 extended to a
  free frame track outside the pad, ending flush with that track's cut (the router's "flush"
  height is then the track). The placer enforces it (src/solve/placer.cpp, "Pin access"), only
  for a leaf whose free solution breaks it, so leaves that already kept it keep their layout.
  Such a re-solved leaf gets the stronger form: a port with met1 also keeps a router height on
  the li1 of one of its pins (clear of other nets' met1, a cut pitch from its own mcons), and two
  ports without met1 stay m1_gap columns apart (their pads on neighbouring columns are 0.07 um
  apart: maj3i's C and CON gave "no valid access pattern", DRT-0085, until then);
  `views/pinaccess.py` checks the LEF with the same router heights (`views-pin-access`, with a
  damaged copy). Before this rule it named exactly the three pins the router refused
  (DRT-0073: maj3i C, mf5_sum CON, mirror_s CON; a first rule that only kept the frame track
  free missed them by 2-5 nm: the router never tries the frame track's height).

Pitches above 8 tracks keep the lower half (nfets, gate contacts) fixed and move the
pfets, nwell and top rail up; more met1 tracks fit in between. Below 8 tracks the tool
refuses the pitch.

## Supplies and corners

Every logic leaf is proven at tt 1.8 V and ss 1.6 V (kit corners, 27 C). The adder slices are
also proven at the project's low supply, **1.2 V**, at tt and ss, with the whole sequence run
10x slower (checks/sim.mk `SIM_LOW`). 1.2 V is the lowest round supply at which every slice
passes at both corners with margin (the floors found by sweep are in docs/cmmf_*.md and the
datasheets).
