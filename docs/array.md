# Arrays (`ixslice array`)

One bit per row. Rows are the 2.72 um frame rows (docs/frame.md); leaves abut left to right
inside a row (data flows along the row); rows stack upwards, odd rows mirrored in y so that
neighbouring rows share a rail (as checks/mkwrap.py's wrappers). The top .mag places the leaf
.mag files as subcells (`use`) and holds only the routing. The leaves come from one folder,
`--leaves DIR` (default build/mag of the cwd, nothing else searched), and each `use` line names it
by a path relative to the array's own folder (`use tap r0_0_tap ../mag` for build/array/x.mag):
Magic 8.3 reads a relative `use` path from the parent .mag's folder whatever the cwd (a `use`
without a path: the parent's folder, then the cwd and the search path; a relative path that holds
no such cell: the cwd again, silently), so the array opens from anywhere while it moves with its
leaf folder. Copies that move the array alone rewrite the path (checks/damage.py), or copy the leaves
beside it (checks/localize.py):

* **Control lines run vertically on met2**, at right angles to the data. A line reaches a leaf's
  li1 pin through a *landing* (src/array/landing.cpp): a via1 on a met1 pad, with an mcon onto the
  pin's li1 (the pad may stretch up to 1 um sideways to a via beside a crowded pin column), or on the
  pin's own met1 wire (lengthened along its track when the wire has no room between its neighbour
  tracks). The frame's thin met1 wires (0.14 um between mcon pads, docs/frame.md) leave a via1 pad
  room between two tracks; with full-height 0.23 um wires the re-sized cmmf_sum and dly_trim had none. The landing is searched in the leaf's own coordinates, read back
  from its .mag: its met1 keeps m1.2 from every met1 shape of another net (a same-net shape is
  joined, or kept m1.2 away: Magic's spacing rule is not net-aware), its mcon keeps ct.2 from the
  leaf's mcons, and its met2 keeps m2.2 from the met2 of other nets in the row. The same landing
  serves every row (mirroring in y keeps the rules).
* **Power**: met2 straps run the height of the block in every column clear of the signal met2
  (a wide column split VGND left, VPWR right; each strap at most 1.5 um wide, clear of met2.3b's
  wide-metal spacing), with a via1 on every rail of their net; they carry the block's VPWR/VGND
  pins. The taps tie VPB/VNB to the rails.
* Before writing, the block checks m2.2 between the met2 of different nets (a tool bug if not met).
* via1 is drawn at Magic's 0.26 um (via.1a + 2 via.4a) with met1/met2 0.03 um longer in one
  direction (via.5a / m2.5). Rules in src/rules/rules.cpp under their kit names.

## Slices
| slice | rows | pins |
|---|---|---|
| `enable` | row 0 `tap ctrl_drv_16 tap`; rows 1..N `tap enable tap` | EN (driver A), ENO0..ENO<N-1>, VPWR, VGND |
| `cmmf` (`--timing dly_trim`) | rows 0..N-1 `tap P tap E tap D tap C tap S tap Q tap` | EN, CI, A<i>, B<i>, T0..T2 in; S<i>, CO, DONE out; VPWR, VGND |
| `tdc` (`--timing dly_trim`) | rows 0..N-1 `tap dly_trim_1_2_4 tap tdc_latch tap`; row N `tap fill.. ctrl_drv_4 fill.. tap` | START, STOP, T0..T2 in; Q<i> out; VPWR, VGND (docs/tdc.md) |

`enable` is the column of issue 4's skew proof: the driver's X jogs on met2 to one EN line that
rises through every row; in each row the line lands on the enable's EN pin and, by a met2 tie, on
its PC pin, so each enable passes EN on to its own ENO<i>. Bound and measurements:
reports/datasheet/encol.md.

### `cmmf`: the self-timed adder
One bit per row, bit 0 at the bottom; 16 bits are 101.20 x 43.52 um (4404 um^2), a row is 101.20 um
(220 sites) at the 2.72 um pitch. Leaves of row i, left to right (C, S and Q mirrored in x, so that
the carry's A/B/C pins face the sum's and the sum's PS faces Q's PC):

| leaf | pins (nets) |
|---|---|
| P `pulsegen` | EN = EN_i, PC = PC_i |
| E `enable` | EN = EN_i, PC = PC_i, ENO = ENO_i |
| D `dly_trim_1_2_4` | IN = ENO_i, OUT = EN_i+1, T0..T2 (vertical met2 lines through all rows, pins at the bottom) |
| C `cmmf_carry` | A_i, B_i, C = C_i, EN = EN_i, PC = PC_i, CO = C_i+1, CON = CON_i |
| S `cmmf_sum` | A_i, B_i, C = C_i, CON = CON_i, EN = EN_i+1, PS = PS_i, S = S_i |
| Q `pulsegen_sum` | EN = EN_i+1, PC = PS_i |

EN_0 = pin EN, C_0 = CI, EN_N = DONE, C_N = CO. The scheme is the thesis' asynchronous pipeline
(sec. 4.5, fig. 4.5.1), kept simple:
* EN_i rising starts stage i: P makes the evaluate pulse PC_i, the carry evaluates with A_i, B_i and
  C_i (valid: stage i-1 is complete), and the enable's replica of the carry's slowest evaluation
  raises ENO_i when it has flipped.
* D is the matched delay: EN_i+1 = ENO_i delayed by the trim code T0..T2 (0 = shortest). It adds
  margin to the replica's (14-23 % of the carry's EN -> CO at leaf level with 5 fF on CO; in the
  array CO also drives the next bit's carry and sum), trimmable after fabrication.
* The sum of bit i is held in precharge by EN_i+1 and evaluated by a pulse PS_i from EN_i+1 (its own
  pulsegen_sum Q): by then its inputs A_i, B_i, C_i and CON_i are all valid (the thesis'
  PS_i from EN_i+1). Q is `pulsegen --for sum`: five 3-stack inverters instead of eleven single
  ones, a pulse of 2.46 ns at tt 1.8 V and 3.75 ns at ss 1.6 V (27 and 100 C; extracted, 8 fF),
  against the carry's pulsegen (0.88 / 1.06 / 1.34 ns at tt 1.8, ss 1.8, ss 100 C 1.6 V): the sum's 3I/2.5I decision needs 0.85 ns at
  ss 27 C and 2.3-3.0 ns at ss 100 C (its Liberty min_pulse_width), the carry's far less. The long
  pulse costs no time on the carry chain (Q is off it) and ends at once when EN_i+1 falls; it
  costs static current in the sums that do not flip (energy per add below). The carry chain completes when DONE
  (= EN_N) rises; S_N-1 follows one pulse later.
* EN falling resets every stage in turn (each enable's ENO falls with its EN). The inputs must be
  stable from before EN rises until after S_N-1 is read.

Routing (src/array/route.cpp): every net is split into edges between its terminals in x order, and
each edge runs on one horizontal trunk (met3 or met4 track of one of its rows, 4 per row, or a met2
track) joined to its two terminals by vertical met2 stubs; a stub from the other row is the riser
between rows (the carry C_i+1 from C's CO, and EN_i+1, which meets row i+1's part on a riser in a tap
column). A met4 edge may put one terminal's via stack on another track and join it by met4. z3
chooses one option per edge so that no metal breaks a spacing rule, between nets or between edges
of one net that come close without joining (Magic's rules are not net-aware); met3 is preferred.
It solves bottom up in windows of four rows, two rows apart: the edges whose lowest row is in the
window together, keeping the choices of the first two rows' edges (all of them in the window that
reaches the top row), and an option that clashes with a kept choice is out. Up to four rows (add4)
that is the one problem over every row it was before; one problem over more rows grew too fast for
z3 (add6 37 s, add16 not done after 35 CPU-minutes; now add16 is built in about 35 s, add4 in 5 s).
Landings: each pin's landing keeps clear of the vertical band of the pins landed before it (so
every stub is free to run up or down) and of their met1 and mcon; a pin that finds no room is
landed first on a retry. The carry's CO has a second landing for odd rows, so a riser never meets
the same pin's landing in the mirrored row above. Nothing is placed by coordinate: landings come
from the leaves' .mag (pins, met1, mcon), tracks from the rule table. A re-solved dly_trim (without
`--balance`) routes and passes DRC and LVS unchanged; the 13.80 um cmmf_sum of the wt-sum worktree
(2026-12-16) does not: its PS pin column is crossed by met1 on every track and no via1 pad fits
(the placer's pin access has to leave room there).

Measured (extracted R+C, 5 fF per output, trim code 0), add4:

| corner | EN->CO | EN->DONE | EN->S3 | energy per add | in `make check` |
|---|---|---|---|---|---|
| tt 25 C 1.8 V | 3.64 ns | 4.14 ns | 4.71 ns | 7.48 pJ | yes |
| ss 27 C 1.6 V | 6.07 ns | 6.86 ns | 7.90 ns | 6.17 pJ | yes |
| ss 100 C 1.6 V | 7.00 ns | 7.90 ns | 10.33 ns | 7.27 pJ | `make array-add16` (add16) |

Two leaf changes made the ss corners work: Q became pulsegen_sum (with the carry's pulse the sums
with only A and CON at 1 stayed 0 at ss 27 C), and the carry's pulsegen went from seven to eleven
stages (at ss 100 C the enable's replica, slower than the carry on purpose, did not flip within
the seven-stage pulse and the chain stalled in bit 0; checks/sim/pulse_bench.py at ss@100 1.6 V now
passes: PC 1.34 ns, ENO 1.31 ns after EN). The tt bench had no margin at 1 ns per bit; it now
allows 1.25 ns per bit (the chain takes ~1.0). add16 (`make compare-array`, 2026-12-16): tt EN->CO 16.6 ns,
EN->DONE 17.1 ns, 30.7 pJ per add; ss 100 C 1.6 V EN->CO 31.5 ns, EN->DONE 32.4 ns, every vector
correct (reports/compare.md; before these changes tt was 14.6 ns and 20.2 pJ, and ss stalled).

## Checks (checks/array.mk)
Magic drc(full); the kit KLayout deck on a GDS written with Magic's hierarchical fix-ups off
(`GDS_NOHIER=1` in checks/gds.tcl: each cell's layers as a KLayout/ORFS GDS merge sees them);
netgen LVS against a top netlist of subckt instances written from the slice description
(checks/array_netlist.py); flat R+C extraction (checks/pex.tcl `FLATTEN=1`); skew at tt 1.8 / 1.2 V
and ss 1.6 / 1.2 V. Damaged copies in `make check`: one via1 removed (LVS fails), EN line
resistors x100 (skew bound fails). `make corners-skew` runs the same checks on 64 bits.
For the adders (add4 in `make check`, add16 by `make array-add16`): the same DRC, LVS, flat R+C
extraction, the self-timed bench (checks/sim/array_adder_bench.py: EN pulses over compare/adder_bench.py's
vectors, every output checked against A+B+CI after evaluate and for reset; EN -> CO on the full-ripple
vectors, EN -> DONE, energy per add) at tt 1.8 V and ss 27 C 1.6 V (add16: tt and the compare's ss, 100 C 1.6 V), and
one damaged copy: the via1 where the carry leaves bit 1 removed (the tool records it as the
property ixslice_carry_via1), which LVS must fail, and whose extracted netlist must fail the adder
bench (`dmg-adder-tt`, first two vectors: the carry ripples through bit 1 in the second).
`resolve-drc-magic` / `resolve-lvs`: add4 rebuilt from dly_trim_1_2_4_nb (`--balance none`, its pins in
other columns), put in its own leaf folder under the library name, must pass Magic DRC and LVS.
Extraction runs on a private copy of the block and its leaves (checks/localize.py): Magic writes
a cell's .ext next to its .mag, and parallel checks must not share them.
