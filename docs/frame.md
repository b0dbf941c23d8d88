# The slice frame

Every ixslice leaf is a legal sky130_fd_sc_hd (unithd) row cell. These numbers are fixed here and
enforced in code (`src/rules/frame.hpp`); a leaf that breaks one is not written.

| item | value | why |
|---|---|---|
| bit pitch (row height) | 8 tracks x 0.34 um = 2.72 um | equals the unithd site height, so leaves abut kit cells and route in ORFS rows |
| horizontal grid | cell width = whole number of 0.46 um sites | unithd site width; placement legal in ORFS |
| internal column grid | 0.34 um, first column 0.28 um from the left edge | a contacted column (li1 0.17 + li.3 0.17) beside a gate column; 0.28 keeps diff 0.135 um from the edge (half of difftap.3) |
| ground rail | VGND: met1 y -0.24..0.24 and li1 y -0.085..0.085, full width | kit convention: rails overlap half between mirrored rows |
| power rail | VPWR: met1 y 2.48..2.96 and li1 y 2.635..2.805, full width | as above |
| nwell | y 1.305..2.91, x -0.19..W+0.19 | kit edge, merges with kit neighbours |
| pwell | y -0.19..1.305 (label VNB) | body of the nfets |
| implants | mask hints NSDM y -0.19..1.015, PSDM y 1.355..2.91, NPC y 0.975..1.345 over the full width | kit bands; avoids the 0.205 um nsdm/psdm slivers next to kit cells |
| nfet region | ndiff y 0.235 .. 0.235+W, W <= 0.65 per finger | polycont stays 0.19 um from ndiff |
| pfet region | pdiff y 2.465-W .. 2.465, W <= 0.98 per finger | pdiff 0.18 um inside nwell (difftap.8) |
| gate contacts | polycont centred at y 1.16 | inside the NPC band |
| met1 tracks (inside a cell) | y 0.495, 0.865, 1.235, 1.605, 1.975 (pitch 0.37) | met1 0.23 over mcon (m1.4/m1.5) + m1.2 0.14 |
| pins | signals on li1 in their column; VPWR/VGND on met1+li1 rails; VPB on nwell; VNB on pwell | ORFS reaches li1 pins through mcon |
| tap spacing | one `tap` leaf at least every 15 um of row (LU.2/LU.3 need every point within 15 um... see below) | Magic drc(full) LU rules; checked on every wrapper |
