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
| HVTP band | mask hint HVTP y 2.53..2.91 (hvtp.1 = 0.38 um centred on the VPWR edge), x -0.46..W+0.46 | joins the kit cells' HVTP at every corner and side (below, "HVTP band"); no pfet of ours under it |
| nfet region | ndiff y 0.235 .. 0.235+W, 0.42 <= W <= 0.65 per finger | polycont stays 0.19 um (licon.14) from ndiff |
| pfet region | pdiff y 2.35-W .. 2.35, 0.42 <= W <= 0.865 per finger | gate 0.18 um below the HVTP band (hvtp.4); pdiff 0.18 um inside nwell (difftap.8) |
| gate contacts | polycont centred at y 1.16 | inside the NPC band |
| met1 tracks (inside a cell) | y 0.495, 0.865, 1.235, 1.605, 1.975 (pitch 0.37); a wire is 0.23 um pads over its mcons (pads closer than m1.2 merge) joined at m1.1 = 0.14 um | pad (m1.4/m1.5) + m1.2 0.14; the thin wire leaves 0.32 um between two tracks for a via1 pad (0.26 um), where `ixslice array` lands its met2 lines |
| pins | signals on li1 in their column (with the net's met1 wire, if it has one); VPWR/VGND on met1+li1 rails; VPB on nwell; VNB on pwell | ORFS reaches li1 pins through mcon, met1 pins directly (pin access below) |
| tap spacing | a `tap` (or `endcap`) leaf at most every 14 um of row, as ORFS's sky130hd tapcell script places kit taps | LU.2 / LU.3: every diffusion < 15 um from a tap of its kind; Magic drc(full) checks it on every wrapper |

## HVTP band

Every kit cell, fills and taps included, carries HVTP (78/44) over y 1.25..2.72 across its whole
width, ending at its cell edge; its pfets are pfet_01v8_hvt. Ours are pfet_01v8 (the brief), so no
HVTP may cover or come within hvtp.4 (0.18 um) of one of our pfet gates. Before this band our
leaves had no HVTP at all. In a row that was clean, but where two kit cells meet diagonally at a
corner of a leaf (mirrored rows sharing VPWR: kit lower-left and upper-right, leaves on the other
diagonal), their two bands touch at one point: hvtp.1 and hvtp.2 in the kit deck (Magic does not
check mask-hint HVTP). A routed block with kit fill showed it.

**Why a band and not corner patches.** A patch of HVTP at each top corner of a leaf would join the
two kit bands at that corner, but two of *our* leaves in neighbouring rows can then meet the same
way: the end of one leaf's patch and the start of the other's lie on the 0.46 um site grid plus a
fixed offset, and for some placement they come within 0.38 um of each other (any two x positions
whose difference is a multiple of 0.46 um plus a constant get within 0.23 um). Only HVTP that is
continuous along the VPWR edge, in every cell, is safe wherever the placer puts things.

**The band.** Every leaf draws HVTP y 2.53..2.91: hvtp.1 wide and centred on its VPWR edge, half in
the cell and half in the row above (the nwell overhangs the same 0.19 um). Then at every x of a
VPWR edge there is HVTP over y 2.53..2.91 at least (ours) or 1.25..2.72 / 2.72..4.19 (the kit's):

* two mirrored rows of ours share one band (the upper row's band is the same rectangle);
* a kit cell beside, above or on the diagonal overlaps the band by 0.19 um or more and merges with it;
* a row with no row above (the top row of a core) still has a 0.38 um band.

The band runs one site (0.46 um) past each side edge of the leaf, over y 2.53..2.91. Over a kit
neighbour that lies inside the kit band or the row above (no change); it matters where the row above
is empty. There a kit band (1.25..2.72) ending at our edge would meet our band (2.53..2.91) at a
0.19 um neck; with the overhang the two corners are sqrt(0.46^2 + 0.19^2) = 0.50 um apart. One site,
not the 0.33 um that would do for the neck: two leaves' overhangs either side of a 0.46 or 0.92 um
kit cell then meet, and leave 0.46 um or more beside wider ones (hvtp.2 counts notches).

Our pfet gates stay 0.18 um (hvtp.4) below the band: the pfet diffusion now ends at y 2.35 (was
2.465), and the widest pfet finger is 0.865 um (was 0.98). That is the band's cost, in drive more
than in area: the recipes' 0.98 um pfets became 0.86 um (12 % less pull-up per finger), and the leaves
were characterised again (lib/, reports/datasheet/). Where a ratio mattered the recipe was resized:
the CMMF keeper (cmmf_carry, and enable, its replica) is 3 x 0.65 um, the 1.95 um of the former
2 x 0.98 (with 2 x 0.86 one input unit flipped the carry latch at tt 1.2 V), and dly_trim's nfets
were scaled with its pfets (docs/dly_trim.md). Widths (the solve of every leaf was redone): 14 of 18
leaves are unchanged; cmmf_carry +1 site and enable +3 sites for the keeper finger; pulsegen and
pulsegen_sum solved to -3 and +1 sites. All 18 leaves together: 154.56 um of row, was 153.64 um
(+0.6 %). Pitches above 8 tracks keep the band on their top edge.

**Tested** (checks/check.mk, "corners"), for every leaf:

* `w_corner_<leaf>` (checks/corner_rows.py): a 4-row checkerboard between our taps, rows 0/2 "kit
  leaf kit", rows 1/3 (mirrored) "leaf kit leaf", each kit block as wide as the leaf, so that at each
  of the leaf's four corners, in mirrored and unmirrored rows, two kit cells meet diagonally. The
  kit cells at the corners are fills, inv_1 and clkdlybuf4s50_1 as the leaf's width allows (a leaf of
  1-2 sites sits between fills), with kit taps beside them. Magic drc(full) on the .mag, the kit
  deck on the GDS that a flow would merge (checks/merge_gds.py: each of our cells' Magic GDS and the
  kit's GDS); both must give 0.
* `dmg-nohvtp-klayout/<leaf>`: the same wrapper on the leaf without its band (the leaves before
  it) must show hvtp.1/hvtp.2 (4-16 errors each).
* `hvtp-gate/<leaf>` and `hvtp-gate/corner_<leaf>` (checks/hvtp_gate.py): no HVTP over or within
  0.18 um of one of our pfet gates; the kit deck has no hvtp.4, and LVS of the .mag never sees HVTP.

Writing the whole wrapper with Magic instead (`gds write` of the hierarchy) adds Magic's own
interaction shapes where a leaf's bounding box, now with the band, overlaps kit cells: implant
bridges (nsdm.1/psdm.1, 1-4 per wrapper) that no flow's merged GDS contains.

| leaf | width before (um) | width with the band (um) |
|---|---|---|
| cmmf_carry | 11.04 | 11.50 (+0.46, +4.2 %) |
| cmmf_sum | 15.18 | 15.18 |
| ctrl_drv_1 | 2.30 | 2.30 |
| ctrl_drv_16 | 15.18 | 15.18 |
| ctrl_drv_4 | 4.60 | 4.60 |
| dly_trim_1_2_4 | 16.56 | 16.56 |
| enable | 13.80 | 15.18 (+1.38, +10.0 %) |
| endcap | 0.92 | 0.92 |
| fill_1 | 0.46 | 0.46 |
| fill_2 | 0.92 | 0.92 |
| maj3i | 5.06 | 5.06 |
| mf5_sum | 6.44 | 6.44 |
| mirror_co | 5.06 | 5.06 |
| mirror_s | 6.44 | 6.44 |
| pulsegen | 17.48 | 16.10 (-1.38, -7.9 %) |
| pulsegen_sum | 23.92 | 24.38 (+0.46, +1.9 %) |
| tap | 0.46 | 0.46 |
| tdc_latch | 7.82 | 7.82 |

The cost in delay (reports/datasheet/, extracted, tt 1.8 V, before -> with the band): maj3i
123 -> 159 ps, mf5 sum slice 153 -> 195 ps, mirror_co 170 -> 177 ps, mirror28 210 -> 218 ps,
cmmf_carry 250 -> 331 ps, the cmmf slice 272 -> 361 ps (kit maj3_1 387 ps, fa_1 390 ps); energy per
add within 1-10 %; add4's EN -> DONE 4125 -> 4494 ps (docs/tdc.md). The static leaves whose output
stage is a 2-stack of 0.86 um pfets lose most (about 30 %); a second pfet finger would buy it back
at one or two sites per leaf.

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
pfets, nwell and top rail up; more met1 tracks fit in between. The devices do not grow (the widest
nfet is set by the gate contacts, the widest pfet by the nwell edge and the HVTP band, both fixed
distances), so a taller pitch only adds met1 tracks. Eight leaves (maj3i, mirror_co, mirror_s,
mf5_sum, tdc_latch, enable, ctrl_drv_4, ctrl_drv_16) solved at 8 to 14, 16 and 20 tracks gain only at
9-10 tracks (enable 3 sites from 9, maj3i 1 site at 10) and are nowhere narrower above 10; at 10,
dly_trim and pulsegen solve wider within their budget (reports/bench.md). The tool draws 8 to 16 tracks (16 = 5.44 um,
unithddbl, the kit's tallest row) and refuses the rest; a pitch other than 8 names the cell
<cell>_p<N>. Only 8 abuts the kit's cells: the library, the arrays, the LEF and the Liberty use it.

## Supplies and corners

Every logic leaf is proven at tt 1.8 V and ss 1.6 V (kit corners, 27 C). The adder slices are
also proven at the project's low supply, **1.2 V**, at tt and ss, with the whole sequence run
10x slower (checks/sim.mk `SIM_LOW`). 1.2 V is the lowest round supply at which every slice
passes at both corners with margin (the floors found by sweep are in docs/cmmf_*.md and the
datasheets).
