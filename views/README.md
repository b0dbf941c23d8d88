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
| `views-lef-pins` | `views/lefcheck.py`: every LEF pin RECT lies on drawn geometry of its layer in the .mag, every port label is covered by its pin, DIRECTION/USE match the port, SIZE = FIXED_BBOX |
| `views-lef-pins-dmg` | damaged LEF (ctrl_drv_1 pin A moved 1 um right, `views/damage.py`): PASS when `lefcheck` fails on it |
| `views-sta` | OpenSTA reads each Liberty file alone (`views/sta.tcl`, netlist `views/sta_top.v`), PASS when there is no warning/error line and the reports show the paths a->u1->u2->u4/A (setup), pc->u3->u4/PC->CO->u5, PC->CON->u6 and EN->CON (preset) |
| `views-resim` | per logic cell and corner, one arc re-simulated on the extracted netlist at an off-grid point (slew sqrt(s3*s4), load (l3+l4)/2) and compared with the bilinear Liberty value; limit 10% |
| `views-resim-dmg` | Liberty copy with ctrl_drv_1 A->X cell_rise halved: PASS when `resim` fails on it |
| `views-block` | tests/cases/ixblk through ORFS sky130hd; prints instance counts and areas |
| `views-block-drc-magic`, `views-block-drc-klayout`, `views-block-lvs` | final GDS: Magic drc(full) (sum of `drc listall why`), kit deck sky130A_mr.drc feol+beol+offgrid, netgen LVS of the extracted GDS against `write_verilog -include_pwr_gnd` + kit spice + cells/*.sch.spice |
| `views-times` | wall and CPU seconds per step (`build/views/times/`) |

## LEF (views/lef.tcl, views/lefmerge.py)

Magic `lef write` without `-hide`, one cell at a time, merged into one file. The generator stores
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
  C_load*VDD^2/2. Max time step 2 ps (< 1% against 0.25 ps at the fastest point). Every point
  checks that its output settled to within 5% of the rail (else the run fails).
* Tables 6x6: slews 0.01 0.04 0.1 0.25 0.6 1.5 ns; loads per cell (ctrl_drv_1 0.0005-0.07 pF,
  ctrl_drv_4 0.001-0.25 pF, cmmf_carry 0.0005-0.06 pF). Pin capacitance from the input charge
  (rise/fall). Leakage per input state (`when`), cell_leakage_power = their mean.
* Number formats fixed (ns %.5f, pF %.6f, pJ %.6f, nW %.5f); cells in a fixed order.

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

## The block (tests/cases/ixblk)

`ixblk.v` uses ctrl_drv_1 (x2), ctrl_drv_4 (x2) and cmmf_carry with every input driven; ORFS
places our `tap` and `endcap` (TAPCELL_TCL -> `tapcell -tapcell_master tap -endcap_master endcap`,
and TAP_CELL_NAME=tap on the command line) and our `fill_1`/`fill_2` (FILL_CELLS). Our cells are
DONT_USE; `pre_floorplan.tcl` sets dont_touch on our instances (the flow's remove_buffers deleted
the ctrl_drv buffers otherwise), `pre_pdn.tcl`/`post_pdn.tcl` lift it around the PDN step (odb does
not global-connect the power pins of dont_touch instances: LVS then failed on unconnected VPWR).
`io_pre.tcl` sets IO pins to 1.0 um (met3 0.30 um^2 > 0.24 um^2 of m3.6; the default pin is 0.8 um,
exactly 0.240 um^2). GDS from Magic `gds write` of our cells (ADDITIONAL_GDS).

## Status (last run)

All checks PASS except `block-drc-klayout`: **lvtn.2 (6 items)**, a cell problem, not a view
problem. Our logic cells use nfet_01v8_lvt; Magic grows LVTN from the device, so it stops 0.055 um
inside the cell's bottom edge. Two such cells in vertically mirrored rows (sharing VGND) leave a
0.11 um LVTN gap (< 0.38 um). Fix in the generator, like the NSDM/PSDM bands: a mask hint over the
nfet band, e.g. `string MASKHINTS_LVTN 0 -38 <W> 203` (y -0.19..1.015). Checked: with that hint
added to copies of ctrl_drv_1/ctrl_drv_4/cmmf_carry, the same block gave KLayout 0, Magic 0, LVS
match.

Block (tests/cases/ixblk, last run): 746 instances = cmmf_carry 1, ctrl_drv_1 2, ctrl_drv_4 2,
tap 27, endcap 32, fill_1 30, fill_2 649, kit 3 (dfxtp_1, xor2_1, one port buffer). Die 60 x 60 um
(3600 um^2), core 1881.8 um^2, standard-cell area without fill 220 um^2 (12%).

Worst re-simulation error: -1.62% (ctrl_drv_1 tt, A->X cell_rise at 0.158 ns / 8.5 fF).

## Time (views-check from clean, -j2; wall measured on a shared, loaded 8-core machine)

| step | wall s | CPU s |
|---|---|---|
| char cmmf_carry ss / tt | 196 / 154 | 310 / 264 |
| char ctrl_drv_4 ss / tt | 31 / 24 | 47 / 36 |
| char ctrl_drv_1 ss / tt | 14 / 13 | 19 / 17 |
| ORFS flow (Verilog -> 6_final.gds) | 90 | 199 |
| block extraction / netgen | 6.8 / 0.5 | |
| block KLayout deck / Magic DRC | 3.7 / 0.8 | |
| resim, 6 runs | ~4 each | |
| LEF, GDS, 3 x PEX, STA x 2 | < 0.5 each | |
| **total** | 4 min 51 s wall (-j2) | **930 CPU s** |

On 2 cores that is about 8 min (CPU-bound ngspice; no step needs more than one core except the
ORFS flow).
