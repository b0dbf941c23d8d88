# ixslice views: LEF, Liberty, GDS, and a routed block (issue 5)

Everything here is generated from the Magic layouts in `build/mag` (`make library`) and checked
against them. Committed outputs: `lef/ixslice.lef`, `lib/ixslice_tt_025C_1v80.lib`,
`lib/ixslice_ss_100C_1v60.lib`. Scratch and routed results: `build/views/`, results lines:
`build/results/<check>__<subject>.txt`.

## Make targets (views/views.mk, included by the top Makefile or `make -f views/views.mk ...`)

| target | does |
|---|---|
| `views` | regenerate LEF, GDS, R+C netlists, characterisation and both Liberty files into `build/views/`, then copy LEF and Liberty over the committed files |
| `views-check` | all checks below, then `views-times` |
| `views-diff` | fresh views against the committed ones (`views/numcmp.py`): every non-numeric token identical, numbers within **rel 1% + abs 2e-5** (Liberty: ns, pF, pJ, nW) and **abs 0.0005 um** (LEF). Re-runs on this machine are bit-identical; the tolerance is for other CPUs/ngspice builds |
| `views-lef-pins` | `views/lefcheck.py`: every LEF pin RECT lies on drawn geometry of its layer in the .mag, every port label touches its pin (li1, or the met1 above it), a signal pin's li1 keeps ct.2 from the pin's own mcons, DIRECTION/USE match the port, SIZE = FIXED_BBOX |
| `views-lef-pins-dmg` | one damaged LEF per logic cell (its first signal pin moved 1 um right, `views/damage.py`), and the unclipped LEF (`build/views/lef/unclipped.lef`): PASS when `lefcheck` fails on each |
| `views-lef-gds` | `views/lefgds.py` (KLayout Python, `$PYTHON_EXE`): `lef/ixslice.lef` (result `lef-gds__ixslice`) and the fresh LEF (`lef-gds__fresh`) against the Magic GDS that ORFS merges (`build/views/gds/<cell>.gds`), in nm: every PIN and OBS RECT/POLYGON lies on GDS drawing of its layer (li1 67/20, met1 68/20, met2 69/20, nwell 64/20; pin purposes 67/16, 68/16, 64/16 never count); pwell has no GDS drawing (Magic writes only the VNB label 64/59 and port box 122/16), so a pwell rectangle must lie in the substrate (boundary x span, y span of boundary and drawn layers) clear of nwell 64/20 and cover every 122/16 box; SIZE at ORIGIN 0 0 = the one boundary box 235/4 (Magic's FIXED_BBOX); FOREIGN = the GDS top cell |
| `views-lef-gds-dmg` | damaged copies of the fresh LEF (`views/damage.py`): per logic cell the first rectangle of its first signal pin 0.005 um right, per cell SIZE 0.005 um wider. PASS when `lefgds` fails on the copy naming that cell's pin / SIZE, and only when the intact fresh LEF passes |
| `views-pin-access` | `views/pinaccess.py`: every li1-only signal pin has an mcon position whose met1 pad keeps m1.2 from all other met1 of the cell; damaged copy (OBS met1 over cmmf_carry A) must fail |
| `views-sta` | OpenSTA reads each Liberty file alone (`views/sta.tcl`, netlist `views/sta_top.v` with every logic cell), PASS when there is no warning/error line and the reports show the paths a->u1->u2->u4/A (setup), pc->u3->u4/PC->CO->u5, PC->CON->u6, EN->CON (preset), pc->u3->u10 (dly_trim)->u11/PS->S (cmmf_sum), and paths through pulsegen, pulsegen_sum, ctrl_drv_16, enable, maj3i, mf5_sum, mirror_co (CO and CON) and mirror_s |
| `views-resim` | per logic cell (all 13) and corner, one arc (`ARCS` in `views/resim.py`) re-simulated on the extracted netlist at an off-grid point (slew sqrt(s3*s4), load (l3+l4)/2) and compared with the bilinear Liberty value; limit 10% |
| `views-resim-dmg` | Liberty copy with ctrl_drv_1 A->X cell_rise halved: PASS when `resim` fails on it |
| `views-block` | tests/cases/ixblk through ORFS sky130hd; prints instance counts and areas |
| `views-block-drc-magic`, `views-block-drc-klayout`, `views-block-lvs` | final GDS: Magic drc(full) (sum of `drc listall why`), kit deck sky130A_mr.drc feol+beol+offgrid, netgen LVS of the extracted GDS against `write_verilog -include_pwr_gnd` + kit spice + cells/*.sch.spice |
| `views-times` | wall and CPU seconds per step (`build/views/times/`) |

## LEF (views/lef.tcl, views/lefmerge.py)

Magic `lef write` without `-hide`, one cell at a time, merged into one file. Every cell of
cells/leaves.txt (`VW_CELLS`; the logic cells `VW_LOGIC` are those that are not tap, endcap or
fill). Pin access rules (docs/frame.md): `lefmerge.py --mag` leaves the li1 within ct.2 of a
signal pin's own mcons out of the pin (Magic's LEF has no cut layer, so the router could drop an
mcon partly over ours); the placer keeps a free track for every li1-only pin
(`views/pinaccess.py`). The generator stores
`LEFclass CORE` for every cell; the script sets the class by role: `tap` CORE WELLTAP, `endcap`
ENDCAP PRE, `fill_*` CORE SPACER, logic CORE. SITE unithd, SYMMETRY X Y come from the .mag.
In `tap` and `endcap` Magic merges VPB into VPWR and VNB into VGND (one net through the tap
diffusion), so their LEF has two power pins (like the kit's tapvpwrvgnd_1); their Liberty cells
take the pg_pins from the LEF.

## Liberty (views/char.py, views/mklib.py)

* Netlist: Magic R+C extraction (`checks/pex.tcl` if present, else `views/pex.tcl`, recipe section 5).
* ngspice, one process per cell and corner: the models load once, then a `.control` loop runs one
  short transient per point (`alter` of PWL sources and caps). 50 parallel copies in one transient
  were tried and are much slower (staggered edges multiply the time steps: 16 s against 0.12 s).
* Corners: tt 1.80 V 25 C (`tt` models), ss 1.60 V 100 C (`ss` models, `.temp 100`).
* Conventions as the kit Liberty: delay 50%-50%, transition 20%-80% (slew derate 1), linear input
  ramps whose 20-80% time is the table slew, internal energy = supply energy of the event minus
  C_load*VDD^2/2. Max time step 5 ps (against 2 ps: delays within 0.1%, transitions 0.5%, energies 0.6%; `STEP` in char.py);
  the CMMF setup and pulse-width searches 10 ps (`SEARCH_STEP`: against 5 ps every searched value of cmmf_sum
  at tt and ss was identical, at half the time). Each ngspice runs one OpenMP thread (`.spiceinit` in its
  work directory; ngspice's default of 2 threads oversubscribes `make -j` and cost ~40% more CPU). Every point
  checks that its output settled to within 5% of the rail (else the run fails).
* Tables 5x5 for every cell (the issue's minimum; CI time): slews 0.01 0.05 0.2 0.6 1.5 ns; loads
  per cell (ctrl_drv_1 0.0005-0.07 pF, ctrl_drv_4 0.001-0.25 pF, ctrl_drv_16 0.004-1.0 pF,
  cmmf_carry/cmmf_sum 0.0005-0.06 pF, pulsegen 0.0005-0.025 pF: at 60 fF its pulse no longer
  reaches 80% of VDD, PC is meant to stay local and drive a ctrl_drv_16; the other cells
  0.0005-0.03 pF, local nets). Pin capacitance from the input
  charge (rise/fall). Leakage per input state (`when`, every input state by `op` for the
  combinational cells), cell_leakage_power = their mean.
* Settling: each point's window is (base + K x load) x corner factor (`SETTLE_K`); a point whose
  output has not settled within 5% of its rail at the window's end is simulated once more with
  4x the window (`SETTLE_RETRY`, one extra ngspice run with only those points), so a slower
  re-sized cell still characterises; a point that fails again stops the run.
* Combinational cells (`COMB` in views/char.py): one arc per input; the other inputs sit at
  values that make the output follow (or invert) that input: maj3i / mirror_co A: B=1 C=0,
  B: A=1 C=0, C: A=1 B=0; mf5_sum / mirror_s A, B, C: CON=1 (others 0), CON: A=1 B=C=0.
  One transient per (arc, output, slew, load): the input rises, settles, falls. mirror_co has
  two outputs; the swept load sits on the measured output, 2 fF on the other; the event energy
  is booked once, on CO. Each input drives the output through one worst case only (e.g. A with
  B=1 C=0, not B=0 C=1); the other side-input cases are not characterised.
* dly_trim_1_2_4: IN -> OUT at **trim code T2 T1 T0 = 000 (the fastest delay)**; T0..T2 are
  static inputs with pin capacitance only and no timing arc. Each trim unit adds about 12 ps
  (tt 1.8 V, reports/datasheet/dly_trim_1_2_4.md); a design that uses another code must add
  that delay (or the recipe must be re-run with other side values in `COMB`). The recipe
  only names the ports, so a new dly_trim circuit only needs `make views` again.
* pulsegen and pulsegen_sum (the same recipe; pulsegen_sum's pulse is ~2.8x longer, loads as pulsegen's,
  settle window 4.5 ns x corner): EN rising -> PC pulse. One `combinational_rise` arc, `non_unate`: cell_rise =
  EN rise -> PC rise, cell_fall = EN rise -> PC fall (the self-timed end of the pulse); the pulse
  energy (minus C*VDD^2) is split over both PC edges; an EN fall (no PC event) is EN pin power.
* enable: PC -> ENO `combinational_rise` (EN high before, PC held high; the replica evaluation
  needs only the PC start) and EN -> ENO `combinational_fall` (the reset).

* tdc_latch (`LATCH` in views/char.py): a `latch (IQ, IQN) { enable : "!STOP"; data_in : "D"; }` as
  the kit's dlxtn. D -> Q `combinational` (positive_unate, STOP held low: the COMB recipe), STOP -> Q
  `falling_edge` (the opening edge: D differs from the held Q; 5x5 tables), `setup_rising` and
  `hold_rising` of D to STOP, 3x3 (STOP slew x D slew), found by bisection (7 steps, 16 ps):
  setup = the latest D change whose new value is held (Q ends beyond 0.8 / 0.2 VDD); hold = the
  earliest D change after the edge that leaves the held value undisturbed (Q stays below 0.2 /
  above 0.8 VDD). Leakage in the kit's six states (transparent: `op`; hold: a 1 us transient,
  averaged over its last 0.2 us: the stacks' inner nodes settle by leakage, and 5 ns after the
  edge the current was still 60x the final one). `min_pulse_width` of STOP low (fall_constraint,
  per STOP slew): the narrowest low pulse that passes a new D through to a held Q, the wider of D = 0
  and D = 1 (bisection to 3 ns, 23 ps; at the slowest slew the ramp time itself passes and is written).
  No high-pulse limit: a short high pulse only holds the latch shorter. The TDC bench (docs/tdc.md)
  holds STOP high 900 ps and low 600 ps.

### pulsegen, enable and cmmf_sum in Liberty: what it can and cannot say

* pulsegen's PC width is only the difference of the two arcs; Liberty cannot state that the
  width must stay above the carry's evaluation time (checked by checks/sim, pulse bench), nor
  that a second EN edge inside the pulse is forbidden. No arc from EN falling exists (no PC event).
* enable: ENO rises only if EN is still high after the replica evaluation; Liberty has no
  "EN before PC" requirement (no setup arc written) and no state: the `when`-less arcs assume
  the protocol EN high -> PC pulse -> EN low. Leakage is given only for EN low (the EN high
  states depend on the replica's state).
* cmmf_sum is characterised with the cmmf_carry recipe (below) with PS as the evaluate pulse:
  `ff` with `next_state : "IQ | (CON & (A | B | C)) | (A & B & C)"`, S = IQ, SN = IQN. Delay
  tables with A=1, CON=1, B=C=0 (pull-down 3 I against the 2.5 I keeper: the slowest flip).
  Setup: full 3x3 table for A (side CON=1), B, C and CON at the centre point and shifted from A
  (CON's two unit nfets differ from A's one: the shift is measured, the shape is A's). The same
  limits as cmmf_carry apply; in addition S is valid only with a consistent CON
  (= !MAJ(A,B,C)): the 2I/3I threshold is a current ratio, Liberty sees a Boolean function.
* Both CMMF cells: the next_state function is what the latch computes at the characterised
  corners only; at low VDD the current ratio and thus the function itself can fail (docs/).
* ctrl_drv_1/4/16 have no `function` (views/mklib.py writes none for a one-input cell whose output
  equals its input): with X = A OpenSTA calls the cell a buffer, and OpenROAD's resizer
  (remove_buffers, RSZ-0026; repair_timing's unbuffering) deletes its instances in a user's flow.
  The arcs and their `timing_sense : positive_unate` stay; STA timing is the same, but STA cannot
  propagate a constant or an activity through X (README, "ctrl_drv survives the flow").

### cmmf_carry in Liberty: what it can and cannot say

Model: `ff (IQ, IQN) { clocked_on : PC; next_state : "IQ | MAJ(A,B,C)"; clear : "!EN"; }`,
CO = IQ, CON = IQN, PC is the clock pin (`clock : true`).

Expressed:
* PC -> CO (`rising_edge`, cell_rise/rise_transition) and PC -> CON (cell_fall/fall_transition):
  the evaluate delay, with A=B=1, C=0 (two inputs on: the slowest flipping case is not
  separated from the three-input case).
* EN -> CO `clear` (positive_unate, cell_fall) and EN -> CON `preset` (negative_unate, cell_rise):
  the precharge. OpenSTA reports these only with `set sta_preset_clear_arcs_enabled 1`.
* `setup_rising` of A, B, C to PC, 3x3 (PC slew x data slew): rise_constraint = latest data rise
  for which the PC->CO delay stays within 110% of its value with early data; fall_constraint =
  latest data fall for which CO stays below 0.2 VDD (no false flip). Found by bisection
  (7 steps, 16-23 ps). Negative values are real: the latch needs time to flip, so data may
  arrive after PC. The full table is simulated for A; B and C are simulated at the centre point
  and use A's table shifted by their offset (three equal parallel nfets on node S).
* `min_pulse_width` of PC high (the shortest pulse that still flips the latch within 110% of the
  long-pulse delay); at the slowest PC slew the result is clamped to the ramp time (no shorter
  pulse exists).
* Internal energy of evaluate (on CO, related PC) and precharge (on CO, related EN); a PC pulse
  that does not flip (MAJ = 0) as PC pin power.

Not expressible (the user must keep these by protocol):
* The evaluation is level-sensitive: while PC is high, a late rising input still flips CO.
  Liberty's edge model has no "transparent only 0 -> 1" latch; no hold check is written, so
  **inputs must stay stable from the setup time until PC falls**.
* EN must be high before PC rises (precharge off) and PC low before EN falls; no
  recovery/removal arc is characterised.
* CO/CON delays depend on the load of the *other* output (CON is the latch node X): the tables
  use 2 fF on the other output.
* The keeper/evaluate current ratio (the function itself) depends on VDD and corner; the
  tables are valid only at the two characterised corners.

## The user's block (tests/cases/useradd, views/userblk.mk)

An 8-bit registered adder as a user would write it: the carry through maj3i (the polarity
alternating bit by bit: odd bits take inverted operands and carry, no inverter in the carry
chain), the sums from mf5_sum, 29 kit dfxtp_1, one ctrl_drv_4 buffering the registered clear (fanout
9), one dly_trim_1_2_4 delaying a registered strobe (trim 000). ORFS runs on the platform's
defaults: kit tap and fill cells, no TAPCELL_TCL or FILL_CELLS, no DONT_USE of kit cells (only our
cells, which are instantiated by name), IO pins 1.0 um for m3.6. Results: block-flow, block-drc-magic,
block-drc-klayout, block-lvs `__useradd`; keep-ctrl-drv__useradd (every ctrl_drv of the Verilog in
3_place.odb and 6_final.odb) and keep-ctrl-drv-dmg__useradd_buffer_func (the Liberty with the buffer
function put back: global placement must lose it, "Removed 1 buffers").

## The block (tests/cases/ixblk)

`ixblk.v` instantiates every logic row cell (ctrl_drv_1/4/16, cmmf_carry, cmmf_sum, maj3i,
mf5_sum, mirror_co, mirror_s, dly_trim_1_2_4, pulsegen, pulsegen_sum, enable, tdc_latch); ORFS places our `tap` and
`endcap` (TAPCELL_TCL -> `tapcell -tapcell_master tap -endcap_master endcap`, and
TAP_CELL_NAME=tap on the command line) and our `fill_1`/`fill_2` (FILL_CELLS). Our cells are
DONT_USE; `pre_floorplan.tcl` sets dont_touch on our instances (`ix_insts.tcl`; the flow's
remove_buffers deleted the ctrl_drv buffers otherwise), `pre_pdn.tcl`/`post_pdn.tcl` lift it
around the PDN step (odb does not global-connect the power pins of dont_touch instances: LVS then
failed on unconnected VPWR). `io_pre.tcl` sets IO pins to 1.0 um (met3 0.30 um^2 > 0.24 um^2 of
m3.6; the default pin is 0.8 um, exactly 0.240 um^2). GDS from Magic `gds write` of our cells
(ADDITIONAL_GDS).

Every input pin is connected. The previous run left five open (DRT-0073, no access point on
dly_trim IN, maj3i C, mirror_co C, mf5_sum CON, mirror_s CON: a met1 wire of another net over or
0.10 um beside the gate pad), and one run had a router mcon 15 nm off a cell's own mcon. The pin
access rules of docs/frame.md fix both (placer + LEF); `views/pinaccess.py` models the heights
TritonRoute tries and named exactly the pins it refused.

Mixed standard-Vt cells (cmmf_sum, dly_trim: nfet_01v8 without LVTN) abut lvt cells (LVTN band
over the nfet half, src/cells/row.cpp) in the block: Magic DRC, the KLayout deck on the merged
GDS (including lvtn.*) and LVS all pass, so no frame change was needed.

## Status (last run, 2026-12-16, 8-core machine)

* Block: 613 instances, every logic row cell at least once (ctrl_drv_1 x3, ctrl_drv_4 x2, and one
  each of ctrl_drv_16, cmmf_carry, cmmf_sum, maj3i, mf5_sum, mirror_co, mirror_s, dly_trim_1_2_4,
  pulsegen, pulsegen_sum, enable, tdc_latch), tap 27, endcap 32, fill_1 29, fill_2 505, kit 3. Die 3600 um^2,
  core 1881.8 um^2, our logic cells 467.9 um^2. ORFS Verilog -> 6_final.gds 78 s wall (212 CPU s)
  with tdc_latch (2026-12-16); 118 s wall before on an idle machine, 183 s when it shared the cores
  with another `make check`.
  Magic DRC 0, KLayout feol+beol+offgrid 0, netgen LVS match.
* Re-simulation (off-grid point, limit 10%), 26 arcs (13 logic cells x tt/ss): worst maj3i A->CON
  cell_fall tt -5.25%; all others within -3.4%..+0.5%. Damaged Liberty (ctrl_drv_1 cell_rise
  halved): -50.9%, caught.
* OpenSTA: tt and ss Liberty, no warning, paths through every cell.
* All views steps (build/views/times): 36 CPU-min on an idle machine (55 when sharing the cores), most of it characterisation (one ngspice thread
  per job); cmmf_sum ss 445 s is the longest job (its PS->S is 2.3-3.4 ns at ss 100 C 1.6 V, so its
  setup searches run long windows).

## Regenerating after a circuit change (e.g. cmmf_sum re-sized, dly_trim re-designed)

Everything is derived from `build/mag` (the leaves of cells/leaves.txt):

    make                      # tool + leaves (build/mag)
    make -j3 views            # LEF, R+C netlists, characterisation, both Liberty files -> lef/, lib/
    make -j3 views-check      # views-diff, LEF/pin checks, STA, re-simulation, the ORFS block + DRC/LVS
    git add lef/ixslice.lef lib/ixslice_*.lib && git commit

A cell's characterisation re-runs when its .mag (through its R+C netlist) or views/char.py
changes; the others are kept. If a cell's ports change, also edit its recipe in views/char.py
(`COMB` / `COMB_STATIC` / `COMB_FUNC`, `CMMF`, or `LATCH`), its arc in views/resim.py (`ARCS`),
views/sta_top.v and tests/cases/ixblk/ixblk.v. A slower circuit needs no edit: points that do
not settle are re-run with a longer window, and the CMMF setup/min-pulse searches scale their
windows and ranges with the measured evaluation delay.

## Time

`make views-times` lists wall and CPU seconds per step (build/views/times). Measured on this
shared machine at load average 15-20 on 8 cores (the CPU time is inflated by the load: the same
mirror_s tt run took 72 CPU s in one run and 30 s in another):

| step (CPU s, loaded machine) | |
|---|---|
| characterisation, 12 cells x 2 corners | 6138 (cmmf_sum ss 2130, cmmf_sum tt 1005, cmmf_carry ss/tt 811/775, the other 20 runs 30-190 each) |
| re-simulation, 24 runs + damaged copy | 152 |
| ORFS flow (Verilog -> 6_final.gds) | 407 (113 s wall) |
| block extraction, KLayout, Magic DRC, netgen | 18 |
| LEF, GDS, 12 R+C extractions, STA | 8 |
| **total** | **about 6700** |

This is over the CI share (about 80 CPU-min for everything that is not the rest of `make check`,
on 2 cores in 60 min): the two CMMF latches are 80% of it, mostly their setup/min-pulse
bisections (25 searches x 7-11 transients) and, for cmmf_sum at ss, the slow evaluation. Cheaper
options not taken: a 2x2 setup table, B/C/CON setup shifted without their own search, fewer
bisection steps with a bracket from the neighbouring table point; and cmmf_sum's re-sizing
should bring its ss run back to the cmmf_carry cost (~800 CPU s).
