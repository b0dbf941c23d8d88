# Arrays (`ixslice array`)

One bit per row. Rows are the 2.72 um frame rows (docs/frame.md); leaves abut left to right
inside a row (data flows along the row); rows stack upwards, odd rows mirrored in y so that
neighbouring rows share a rail (as checks/mkwrap.py's wrappers). The top .mag places the leaf
.mag files as subcells (`use`) and holds only the routing:

* **Control lines run vertically on met2**, at right angles to the data. A line reaches a leaf's
  li1 pin through a *landing* (src/array/landing.cpp): a via1 on a met1 pad, with an mcon onto the
  pin's li1, or on the pin's own met1 wire (lengthened along its track when the wire has no room
  between its neighbour tracks). The landing is searched in the leaf's own coordinates, read back
  from its .mag: its met1 keeps m1.2 from every met1 shape of another net (a same-net shape is
  joined, or kept m1.2 away: Magic's spacing rule is not net-aware), its mcon keeps ct.2 from the
  leaf's mcons, and its met2 keeps m2.2 from the met2 of other nets in the row. The same landing
  serves every row (mirroring in y keeps the rules).
* **Power**: two met2 straps run the height of the block, VGND over the left taps and VPWR on the
  first column clear of the signal met2, with a via1 on every rail of their net; they carry the
  block's VPWR/VGND pins. The taps tie VPB/VNB to the rails.
* Before writing, the block checks m2.2 between the met2 of different nets (a tool bug if not met).
* via1 is drawn at Magic's 0.26 um (via.1a + 2 via.4a) with met1/met2 0.03 um longer in one
  direction (via.5a / m2.5). Rules in src/rules/rules.cpp under their kit names.

## Slices
| slice | rows | pins |
|---|---|---|
| `enable` | row 0 `tap ctrl_drv_16 tap`; rows 1..N `tap enable tap` | EN (driver A), ENO0..ENO<N-1>, VPWR, VGND |

`enable` is the column of issue 4's skew proof: the driver's X jogs on met2 to one EN line that
rises through every row; in each row the line lands on the enable's EN pin and, by a met2 tie, on
its PC pin, so each enable passes EN on to its own ENO<i>. Bound and measurements:
reports/datasheet/encol.md. The CMMF adder slice (`cmmf`, carry from row i to row i+1) is not
built yet.

## Checks (checks/array.mk)
Magic drc(full); the kit KLayout deck on a GDS written with Magic's hierarchical fix-ups off
(`GDS_NOHIER=1` in checks/gds.tcl: each cell's layers as a KLayout/ORFS GDS merge sees them);
netgen LVS against a top netlist of subckt instances written from the slice description
(checks/array_netlist.py); flat R+C extraction (checks/pex.tcl `FLATTEN=1`); skew at tt 1.8 / 1.2 V
and ss 1.6 / 1.2 V. Damaged copies in `make check`: one via1 removed (LVS fails), EN line
resistors x100 (skew bound fails). `make corners-skew` runs the same checks on 64 bits.
Extraction runs on a private copy of the block and its leaves (checks/localize.py): Magic writes
a cell's .ext next to its .mag, and parallel checks must not share them.
