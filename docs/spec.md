# Spec values under test

The values every flow run must use: the timing constraints of the routed block and of the
compare's kit side, derates, limits, and which Liberty corner goes with which RC/extraction
corner and which SPICE model file and section. `tests/spec/spec_check.py` reads the table below
(it is the reference: the test takes every value from it) and compares it with what the flows
read and write: the SDC files, the ORFS configs as ORFS's make evaluates them (design
`config.mk`, then `$FLOW_HOME/scripts/variables.mk` with `$FLOW_HOME/platforms/sky130hd/config.mk`),
the Liberty headers, the SDCs ORFS wrote, the Magic `.ext` files and the ngspice decks of the runs.

Files: `$PDK_ROOT` = /opt/pdk by default, `$FLOW_HOME` = /opt/orfs/flow; "platform" =
`$FLOW_HOME/platforms/sky130hd`. Model files: **combined** =
`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, **ngspice** =
`$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice` (the binned library). Units: ns, pF, V, C.

## How the table is read

* One row per (subject, item). The **value** is the first `code` span of the value column:
  `key=value` tokens (a bare token is a plain value: `none`, `1.5`); a comma list is a set;
  numbers compare as numbers (`5.0` = `5`); ` + ` separates groups (an SDC item with two values).
* SDC port lists: `all_inputs` / `all_outputs` when the ports are exactly the design's inputs or
  outputs (from its Verilog header: ixblk.v, add16.v, useradd.v with buses as bits at the
  parameters' defaults, views/sta_top.v), else the port names. `all_inputs` includes the clock
  ports (SDC's `all_inputs` does); `all_inputs -no_clocks` does not. ORFS's updated_clks.sdc (a
  reference period for one-clock designs, not a constraint of the run) is not read.
* `sim` rows: the read-from column names the deck writer the test calls (`writer name(corner[, vdd])`,
  the script's own function, with the ngspice call replaced by one that hands the deck back) and
  the decks the run leaves in the build folder (`build/...`, globs). The writer gives the model
  file, section and temperature (and the supply where the script owns it: a corner table); the
  supply of the other benches is the `--vdd` the make rule passes and is read from the run decks.
  A deck with no kit device and no `.lib` (the DC bench of tap/fill/endcap) is skipped. A deck
  that sets no temperature runs at ngspice's 27 C.
* Rows marked "outside make check" are checked by the writer, and on decks only where that run
  has left them.

Test subjects (`build/results/spec__<subject>.txt`): `sdc`, `derate`, `limits`, `corners` (no flow
output needed), `orfs_outputs` (after the ORFS block run) and `sim_decks` (after the
characterisation and the benches); damaged copies `spec-dmg__<name>` (tests/spec/spec.mk, `make spec`).
Alone: `python3 tests/spec/spec_check.py --all [--build DIR --work SCRATCH] [--require]`; a subject
whose flow output is absent says NOT READ (a FAIL with `--require`, as make runs it after the flow).

## The table

| subject | item | value | read from |
|---|---|---|---|
| sdc | ixblk file | `tests/cases/ixblk/ixblk.sdc` | SDC_FILE of tests/cases/ixblk/config.mk |
| sdc | ixblk clock clk | `period=5.0 source=clk` | ixblk.sdc; the SDCs ORFS wrote |
| sdc | ixblk clock pcclk | `period=5.0 source=pc` | the PC evaluate pulse of cmmf_carry (its Liberty clock pin) |
| sdc | ixblk input_delay | `value=0.5 clock=pcclk ports=a,b,c,en,t0,t1,t2` | every data input, against pcclk (none on clk, pc) |
| sdc | ixblk output_delay | `value=0.5 clock=pcclk ports=all_outputs` | all 12 outputs against pcclk (q too, although its flop is on clk) |
| sdc | ixblk input_transition | `value=0.1 ports=all_inputs` | set_input_transition (no driving cell) |
| sdc | ixblk load | `value=0.005 ports=all_outputs` | set_load |
| sdc | ixblk driving_cell | `none` | no set_driving_cell / set_drive |
| sdc | ixblk propagated_clock | `none` | ideal clocks in the SDC we give ORFS |
| sdc | ixblk other | `none` | no other SDC command (uncertainty, latency, false/multicycle paths, case analysis, units) |
| sdc | ixblk orfs added | `commands=set_propagated_clock` | the only command the SDCs ORFS wrote may add (from CTS on ORFS propagates every clock); all other ixblk rows hold for them unchanged |
| sdc | add16 file | `tests/cases/add16/add16.sdc` | SDC_FILE of tests/cases/add16/config.mk (compare kit side; its ORFS run is outside make check) |
| sdc | add16 clock vclk | `period=5.0 source=virtual` | virtual clock: bounds the input-to-output paths |
| sdc | add16 input_delay | `value=0.0 clock=vclk ports=all_inputs` | add16.sdc |
| sdc | add16 output_delay | `value=0.0 clock=vclk ports=all_outputs` | add16.sdc |
| sdc | add16 input_transition | `value=0.1 ports=all_inputs` | add16.sdc |
| sdc | add16 load | `value=0.01 ports=all_outputs` | add16.sdc |
| sdc | add16 driving_cell | `none` | add16.sdc |
| sdc | add16 propagated_clock | `none` | add16.sdc |
| sdc | add16 other | `none` | add16.sdc |
| sdc | useradd file | `tests/cases/useradd/useradd.sdc` | SDC_FILE of tests/cases/useradd/config.mk (the user's block, views/userblk.mk) |
| sdc | useradd clock clk | `period=5.0 source=clk` | useradd.sdc; the SDCs ORFS wrote |
| sdc | useradd input_delay | `value=1.0 clock=clk ports=a[0],a[1],a[2],a[3],a[4],a[5],a[6],a[7],b[0],b[1],b[2],b[3],b[4],b[5],b[6],b[7],cin,clr,stb` | `[all_inputs -no_clocks]`: every input but clk |
| sdc | useradd output_delay | `value=1.0 clock=clk ports=all_outputs` | useradd.sdc |
| sdc | useradd input_transition | `value=0.1 ports=all_inputs` | useradd.sdc |
| sdc | useradd load | `value=0.005 ports=all_outputs` | useradd.sdc |
| sdc | useradd driving_cell | `none` | useradd.sdc |
| sdc | useradd propagated_clock | `none` | ideal clock in the SDC we give ORFS |
| sdc | useradd other | `none` | useradd.sdc |
| sdc | useradd orfs added | `commands=set_propagated_clock` | as ixblk: the only command the SDCs ORFS wrote may add |
| sdc | sta clock pcclk | `period=5.0 source=pc` | views/sta.tcl (views-sta, OpenSTA on each Liberty file alone) |
| sdc | sta input_delay | `value=0.2 clock=pcclk ports=a,b,c,en,t0,t1,t2` | views/sta.tcl |
| sdc | sta output_delay | `value=0.2 clock=pcclk ports=all_outputs` | views/sta.tcl |
| sdc | sta input_transition | `value=0.05 ports=all_inputs` | views/sta.tcl |
| sdc | sta load | `value=0.004 ports=all_outputs` | views/sta.tcl |
| sdc | sta driving_cell | `none` | views/sta.tcl |
| sdc | sta propagated_clock | `clocks=pcclk` | views/sta.tcl |
| sdc | sta other | `none` | views/sta.tcl (its non-SDC commands are not constraints) |
| derate | set_timing_derate | `none` | ixblk.sdc, add16.sdc, views/sta.tcl, every SDC ORFS wrote: no derate, no OCV |
| derate | flow scripts | `none` | no `set_timing_derate` in the repo's *.tcl, *.mk, tests/cases/*, the platform's *.tcl/*.mk, ORFS scripts/*.tcl |
| derate | orfs derate.tcl | `absent` | platform/derate.tcl (ORFS load.tcl sources it when present) |
| derate | ixslice slew_derate_from_library | `1` | lib/*.lib: table slews are 20-80 % times, used unscaled |
| derate | kit slew_derate_from_library | `1` | platform/lib/sky130_fd_sc_hd__tt_025C_1v80.lib |
| limits | ixslice default_max_transition | `1.5` | lib/ixslice_tt_025C_1v80.lib, lib/ixslice_ss_100C_1v60.lib headers |
| limits | ixslice default_max_capacitance | `none` | lib/*.lib headers (the pins carry their own, below) |
| limits | ixslice default_max_fanout | `none` | lib/*.lib headers |
| limits | ixslice default_fanout_load | `none` | lib/*.lib headers |
| limits | ixslice pin max_transition | `value=1.5` | every input pin of both files (the slowest table slew) |
| limits | ixslice pin max_capacitance | `ctrl_drv_1=0.07 ctrl_drv_4=0.25 ctrl_drv_16=1.0 cmmf_carry=0.06 cmmf_sum=0.06 pulsegen=0.025 pulsegen_sum=0.025 maj3i=0.03 mirror_co=0.03 mf5_sum=0.03 mirror_s=0.03 dly_trim_1_2_4=0.03 enable=0.03 tdc_latch=0.03` | every output pin of both files: the largest load of its table (views/char.py LOADS) |
| limits | kit default_max_transition | `1.5` | platform/lib/sky130_fd_sc_hd__tt_025C_1v80.lib |
| limits | kit default_max_capacitance | `none` | kit Liberty header (per-pin max_capacitance in the cells) |
| limits | kit default_max_fanout | `none` | kit Liberty header |
| limits | kit default_fanout_load | `1.0` | kit Liberty header |
| limits | sdc max_transition | `none` | ixblk.sdc, add16.sdc, views/sta.tcl, the SDCs ORFS wrote |
| limits | sdc max_capacitance | `none` | the same SDCs |
| limits | sdc max_fanout | `none` | the same SDCs: no fanout limit anywhere (neither Liberty default nor SDC nor platform) |
| limits | orfs CAP_MARGIN | `unset` | ixblk and add16 config.mk with the platform's: repair_design uses the Liberty limits as they are |
| limits | orfs SLEW_MARGIN | `unset` | the same |
| corners | liberty tt | `name=ixslice_tt_025C_1v80 process=1 temperature=25 voltage=1.8` | library(), nom_process/temperature/voltage; operating_conditions, default_operating_conditions, voltage_map VPWR/VPB, the header comment and the file name must agree |
| corners | liberty ss | `name=ixslice_ss_100C_1v60 process=1 temperature=100 voltage=1.6` | the same, lib/ixslice_ss_100C_1v60.lib |
| corners | liberty header models | `models=none` | the header comment of lib/*.lib names no SPICE model file (views/mklib.py writes none; the model file is char-tt / char-ss below). When mklib.py names it, this row becomes `models=combined` |
| corners | kit liberty | `name=sky130_fd_sc_hd__tt_025C_1v80 process=1 temperature=25 voltage=1.8` | the platform's only Liberty (LIB_FILES) |
| corners | pair ixslice_tt_025C_1v80 | `extraction=ngspice() sim=char-tt` | tt Liberty = Magic R+C netlist (the one style) simulated by the char-tt decks: their section, temperature and supply must be the Liberty's corner |
| corners | pair ixslice_ss_100C_1v60 | `extraction=ngspice() sim=char-ss` | ss Liberty = the same R+C netlist with the ss section, 100 C, 1.6 V |
| corners | magic extraction style | `style=ngspice()` | the only Magic extraction style used: no script runs `extract style`, so Magic takes sky130A.tech's default (first) style; the tech's variants (orig) (si) (hrhc) (lrhc) (hrlc) (lrlc) are never selected, so there is no RC corner on the Magic side (both Liberty corners, every bench and the compare's kit netlist use the nominal R and C). Run check: the `style` line of every .ext file in the build |
| corners | orfs ixblk | `liberty=sky130_fd_sc_hd__tt_025C_1v80,ixslice_tt_025C_1v80 rc=setRC.tcl rcx=rcx_patterns.rules` | LIB_FILES (platform tt + ADDITIONAL_LIBS), LAYER_PARASITICS_FILE (unset: platform/setRC.tcl, the estimates from floorplan to route), RCX_RULES (final SPEF); after the flow also from its logs |
| corners | orfs useradd | `liberty=sky130_fd_sc_hd__tt_025C_1v80,ixslice_tt_025C_1v80 rc=setRC.tcl rcx=rcx_patterns.rules` | as ixblk, for the user's block (platform defaults); after its flow also from its logs |
| corners | orfs add16 | `liberty=sky130_fd_sc_hd__tt_025C_1v80 rc=setRC.tcl rcx=rcx_patterns.rules` | the same for the compare's kit side (kit cells only) |
| corners | orfs rcx models | `count=1` | `DensityRate` of platform/rcx_patterns.rules: one model, so one RC corner |
| corners | orfs rcx corner | `index=0` | the model the final SPEF uses: `define_process_corner -ext_model_index 0` in ORFS scripts/final_report.tcl; after the flow also from 6_report.log (RCX-0431) |
| corners | writer views/char.py | `models=combined` | every Python file that writes a `.lib` line must have a row; the model constants its `.lib` lines use |
| corners | writer checks/sim/logic_bench.py | `models=combined` | LIB |
| corners | writer checks/sim/margins.py | `models=combined` | LIB |
| corners | writer checks/sim/tbench.py | `models=combined,ngspice` | LIB; LIB_LEGACY only where combined stops ngspice (the kit's dlygate4sd3_1 at ss, trim reference) |
| corners | writer checks/sim/datasheet.py | `models=combined` | LIB (make datasheets, outside make check) |
| corners | writer checks/sim/cmmf_sweep.py | `models=combined` | LIB (from $PDK_ROOT): sizing sweeps for docs/, outside make check |
| corners | writer checks/sim/array_adder_bench.py | `models=combined` | tbench.LIB |
| corners | writer checks/sim/tdc_bench.py | `models=combined` | tbench.LIB |
| corners | writer compare/adder_bench.py | `models=combined` | tbench.LIB |
| sim | char-tt | `models=combined section=tt temp=25 vdd=1.8` | views/char.py CORNERS tt (views-diff, the tt Liberty): writer `char(tt)`; decks `build/views/char/*_tt_spice/*.sp` |
| sim | char-ss | `models=combined section=ss temp=100 vdd=1.6` | views/char.py CORNERS ss (the ss Liberty): writer `char(ss)`; decks `build/views/char/*_ss_spice/*.sp` |
| sim | resim-tt | `models=combined section=tt temp=25 vdd=1.8` | views/resim.py runs char.py --points: writer `char(tt)`; decks `build/views/resim/*_tt_spice/*.sp` |
| sim | resim-ss | `models=combined section=ss temp=100 vdd=1.6` | writer `char(ss)`; decks `build/views/resim/*_ss_spice/*.sp` |
| sim | sim-tt | `models=combined section=tt temp=27 vdd=1.8` | checks/sim/logic_bench.py, sim.mk `--corner tt --vdd 1.8`: writer `logic_bench(tt, 1.8)`; decks `build/work/*/sim-tt/bench.sp` |
| sim | sim-ss | `models=combined section=ss temp=27 vdd=1.6` | logic bench at ss models, 27 C (not the ss Liberty's 100 C): writer `logic_bench(ss, 1.6)`; decks `build/work/*/sim-ss/bench.sp` |
| sim | truth-tt | `models=combined section=tt temp=27 vdd=1.8` | checks/sim/margins.py truth: writer `margins(tt, 1.8)`; decks `build/work/*/truth-tt/bench.sp` |
| sim | truth-ss | `models=combined section=ss temp=27 vdd=1.6` | writer `margins(ss, 1.6)`; decks `build/work/*/truth-ss/bench.sp` |
| sim | truth-tt-low | `models=combined section=tt temp=27 vdd=1.2` | the low supply SIM_LOW: writer `margins(tt, 1.2)`; decks `build/work/*/truth-tt-low/bench.sp` |
| sim | truth-ss-low | `models=combined section=ss temp=27 vdd=1.2` | writer `margins(ss, 1.2)`; decks `build/work/*/truth-ss-low/bench.sp` |
| sim | trim-tt | `models=combined section=tt temp=27 vdd=1.8,1.2` | checks/sim/trim_bench.py (tbench.header), one deck per corner with both supplies: writer `tbench(tt)`; decks `build/work/dly_trim_1_2_4/trim/dut_tt.sp` |
| sim | trim-ss | `models=combined section=ss temp=27 vdd=1.8,1.2` | ss models at 1.8 V and 1.2 V: writer `tbench(ss)`; decks `build/work/dly_trim_1_2_4/trim/dut_ss.sp` |
| sim | trim-ref-tt | `models=combined section=tt temp=27 vdd=1.8,1.2` | the kit's dlygate4sd3_1 beside it: writer `tbench(tt)`; decks `build/work/dly_trim_1_2_4/trim/ref_tt.sp` |
| sim | trim-ref-ss | `models=ngspice section=ss temp=27 vdd=1.8,1.2` | combined stops ngspice on the kit cell at ss (pfet_01v8_hvt bin 46), the bench falls back to the binned library: writer `tbench_legacy(ss)`; decks `build/work/dly_trim_1_2_4/trim/ref_ss.sp` |
| sim | skew-tt-1.8 | `models=combined section=tt temp=27 vdd=1.8` | checks/sim/skew_bench.py on encol16, one deck a supply: writer `tbench(tt)`; decks `build/work/encol16/skew-tt/skew_tt_1p8.sp` |
| sim | skew-tt-1.2 | `models=combined section=tt temp=27 vdd=1.2` | writer `tbench(tt)`; decks `build/work/encol16/skew-tt/skew_tt_1p2.sp` |
| sim | skew-ss-1.6 | `models=combined section=ss temp=27 vdd=1.6` | writer `tbench(ss)`; decks `build/work/encol16/skew-ss/skew_ss_1p6.sp` |
| sim | skew-ss-1.2 | `models=combined section=ss temp=27 vdd=1.2` | writer `tbench(ss)`; decks `build/work/encol16/skew-ss/skew_ss_1p2.sp` |
| sim | adder-tt | `models=combined section=tt temp=25 vdd=1.8` | checks/sim/array_adder_bench.py CORNERS tt (= char.py's) on add4: writer `array_adder_bench(tt)`; decks `build/work/add4/adder-tt/*.sp` |
| sim | adder-ss27 | `models=combined section=ss temp=27 vdd=1.6` | CORNERS ss27, the leaves' own ss corner: writer `array_adder_bench(ss27)`; decks `build/work/add4/adder-ss27/*.sp` |
| sim | tdc-tt | `models=combined section=tt temp=25 vdd=1.8` | checks/sim/tdc_bench.py (array_adder_bench CORNERS) on tdc48 + add4: writer `tdc_bench(tt)`; decks `build/work/tdc48/tdc-tt/*.sp` |
| sim | dmg-sim | `models=combined section=tt temp=27 vdd=1.8` | checks/sim/damage.py runs logic_bench / margins at their defaults tt 1.8 V (decks in a temp folder): writer `logic_bench(tt, 1.8)` |
| sim | dmg-faults | `models=combined section=tt temp=27 vdd=1.8` | checks/sim/faults.py, margins at tt 1.8 V on the schematics (temp folder): writer `margins(tt, 1.8)` |
| sim | dmg-timing | `models=combined section=tt temp=27 vdd=1.8,1.2` | checks/sim/timing_faults.py: trim_bench and pulse_bench at tt: writer `tbench(tt)`; decks `build/work/dly_trim_1_2_4/dmg-timing/*/*.sp` |
| sim | dmg-skew | `models=combined section=tt temp=27 vdd=1.8` | skew_bench, resistive EN line, 1.8 V only: writer `tbench(tt)`; decks `build/work/encol16/dmg-skew/*.sp` |
| sim | dmg-adder-tt | `models=combined section=tt temp=25 vdd=1.8` | array_adder_bench on the cut add4: writer `array_adder_bench(tt)`; decks `build/work/add4/dmg-adder-tt/*.sp` |
| sim | dmg-tdc | `models=combined section=tt temp=25 vdd=1.8` | tdc_bench with Q5/Q9 swapped: writer `tdc_bench(tt)`; decks `build/work/tdc48/dmg-tdc/*.sp` |
| sim | array-add16-tt | `models=combined section=tt temp=25 vdd=1.8` | make array-add16, outside make check: writer `array_adder_bench(tt)`; decks `build/corners/work/add16/adder-tt/*.sp` |
| sim | array-add16-ss | `models=combined section=ss temp=100 vdd=1.6` | make array-add16 at the ss Liberty corner, outside make check: writer `array_adder_bench(ss)`; decks `build/corners/work/add16/adder-ss/*.sp` |
| sim | tdc-ss27 | `models=combined section=ss temp=27 vdd=1.6` | make tdc, outside make check: writer `tdc_bench(ss27)`; decks `build/corners/work/tdc48/tdc-ss27/*.sp` |
| sim | tdc-ss | `models=combined section=ss temp=100 vdd=1.6` | make tdc, outside make check: writer `tdc_bench(ss)`; decks `build/corners/work/tdc48/tdc-ss/*.sp` |
| sim | compare-tt | `models=combined section=tt temp=25 vdd=1.8` | compare/adder_bench.py (char.py CORNERS), kit add16 R+C, outside make check: writer `adder_bench(tt)`; decks `build/compare/add16/sim/*_tt.sp` |
| sim | compare-ss | `models=combined section=ss temp=100 vdd=1.6` | the same at ss, outside make check: writer `adder_bench(ss)`; decks `build/compare/add16/sim/*_ss.sp` |
| sim | datasheet-tt | `models=combined section=tt temp=27 vdd=1.8` | checks/sim/datasheet.py CONDS (also tt 1.2 V), outside make check: writer `datasheet(tt, 1.8)` |
| sim | datasheet-ss | `models=combined section=ss temp=27 vdd=1.6` | CONDS (also ss 1.2 V), outside make check: writer `datasheet(ss, 1.6)` |
| sim | corners-ss125 | `models=combined section=ss temp=125` | checks/sim/corners.py (make corners: ff, sf, fs at 27 C, ss@125, ff@-40; supply sweep 1.0-1.95 V), outside make check: writer `tbench(ss@125)` |
| sim | corners-ff-40 | `models=combined section=ff temp=-40` | make corners, outside make check: writer `tbench(ff@-40)` |

## Notes

* **Derates**: none. No SDC or script sets `set_timing_derate`, the platform has no derate.tcl,
  and ORFS's scripts set none; STA on the block is single-corner, no OCV. The Liberty files'
  `slew_derate_from_library : 1` is the slew-threshold convention (20-80 % measured and used as
  is), not a timing derate.
* **Limits**: the only limits are the Liberty ones (default_max_transition 1.5 ns in ours and the
  kit's; per-pin max_transition 1.5 ns on our inputs and max_capacitance = the largest
  characterised load on our outputs; the kit's per-pin limits). No SDC limit, no fanout limit
  anywhere, no CAP_MARGIN / SLEW_MARGIN.
* **Corner pairs**: ORFS (ixblk and add16) times with the kit's tt_025C_1v80 Liberty (plus our
  tt Liberty for ixblk) against the platform's single RC: setRC.tcl for the estimates and
  rcx_patterns.rules (one model) for the final SPEF; our ss Liberty is never given to ORFS.
  Our two Liberty corners differ only in the SPICE section, temperature and supply; both are
  characterised on the same nominal Magic R+C netlist (one extraction style, ngspice()).
* **Temperatures**: the characterisation and the adder/TDC/compare benches at tt run at 25 C
  (`.temp 25`, the Liberty's); the logic, truth, trim, skew and datasheet benches run at ngspice's
  27 C for every section (`.option temp=27`), so their "ss" is ss models at 27 C and 1.6 V (or
  1.8/1.2 V), not the ss Liberty's 100 C; the ss 100 C simulations are the characterisation,
  array-add16 at ss, make tdc at ss and the compare at ss.
