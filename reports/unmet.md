# Unmet list

Every figure not yet met (a bound missed, a corner failing, a number worse than its stated goal),
every check that is not in `make check`, and every row, cell, view and fault that an open issue
asks for and that is not built yet. `make check` prints this table after its results, before the
`N passed, N failed` line. Targets outside `make check` that measure a figure (`make corners`,
`make array-add16`, `make tdc`, `make compare-table`) write records to build/unmet/; `make
unmet-check` (also run by `make check`) fails on a miss that is not a row here and on a row whose
figure is now met. `make release` refuses while this table holds a row. Ids of measured rows are
the result line's check and subject (`FAIL <id>: ...`). Figure misses that no open issue takes on
yet carry #11, the issue that listed them. The `make corners` rows are from the run of 2026-12-17 12:16 UTC (issue 13)
(checks/sim/corners.py with --checks, reports/corners/timing.md names its commit), with the leaves of issue 12 (the HVTP
band, docs/frame.md); `make unmet-check` flags rows now met and new misses after the next run.

| id | what | bound or goal | measured | command | issue |
|---|---|---|---|---|---|
| ci-time 2-cores | `CI=true bash .ci/run` on a clean clone pinned to 2 cores | < 45 min (brief) | 46 min 24 s, 86 CPU-min (user), 612 passed and 1 failed (9867bd4, issue 13, taskset -c 0,1, empty HOME, 2026-12-17 12:57-13:43; the failure, a spec deck name, fixed in 2dc0ef2); 53 min 38 s at 73e76d6 (issue 12) that morning: the machine's speed varies by day (reports/bench.md) | taskset -c 0,1 bash .ci/run | #11 |
| outside-check corners | timing leaves at ff, sf, fs, ss@125, ff@-40 and the supply sweep are not in `make check` (their misses are the rows with command `make corners`) | in `make check`, or each miss listed | outside CI: 16.8 min on 2 cores from a clean build (corners-skew 4.9 min, corners.py 9.9 min; 10.1 min when the pex results exist), ngspice peak 1.5 GB (8d3f5c7, issue 13) | make corners | #11 |
| outside-check array-add16 | add16 (cmmf) DRC, LVS, R+C and the adder bench at tt and ss 100 C are not in `make check` | in `make check` | tt bench ~115 min of one core, ss ~30 min (reports/compare.md) | make array-add16 | #17 |
| outside-check tdc-ss | the TDC bench at ss 27 C and ss 100 C is not in `make check` (tt is, with its per-code DNL) | in `make check` | outside CI: `make tdc` 438 s on 2 cores, tt, ss27 and ss all pass (2026-12-17, issue 13) | make tdc | #11 |
| cmmf done-before-sum | the cmmf array's DONE rises before its last sum settles (S<n-1> follows DONE by one pulse, docs/array.md) | DONE after the last output | add4 tt: EN->S3 4707 ps, EN->DONE 4139 ps (S3 568 ps late); ss27 1047 ps late; add16 tt S15 535 ps late | make check (adder-tt add4, adder-ss27 add4) | #16 |
| outside-check compare | the kit side of the compare (ORFS add16, R+C, ngspice tt/ss) is not in `make check` | in `make check` (a cheap form) | ~27 CPU-min kit side plus the array benches | make compare-table | #17 |
| outside-check encol64 | the 64-bit enable column checks are not in `make check` | in `make check` | outside CI: in `make corners` (corners-skew, 4.9 min on 2 cores, one deck a supply, 1.5 GB) | make corners-skew | #11 |
| compare add16 area | cmmf add16 array area against the kit's fa chain through ORFS | <= kit 963.42 um^2 (cells incl. taps) | 4444.26 um^2 (4.6x) | ixslice compare add16 (issue 13's run at 05017ef, 2026-12-17) | #17 |
| compare add16 tt delay | cmmf add16 EN->CO against the kit's CI->CO at tt 1.8 V | <= kit 5939 ps | 18208 ps (3.1x) | ixslice compare add16 (issue 13's run at 05017ef, 2026-12-17) | #17 |
| compare add16 tt energy | cmmf add16 energy per add at tt 1.8 V | <= kit 783 fJ | 31490 fJ (40x) | ixslice compare add16 (issue 13's run at 05017ef, 2026-12-17) | #17 |
| compare add16 ss delay | cmmf add16 EN->CO at ss 100 C 1.6 V | <= kit 9193 ps | 34272 ps (3.7x) | ixslice compare add16 (issue 13's run at 05017ef, 2026-12-17) | #17 |
| compare add16 ss energy | cmmf add16 energy per add at ss 100 C 1.6 V | measured, <= kit 621 fJ | not measured (2 carry-chain vectors, no random ones) | make array-add16 | #17 |
| compare kit-best | the kit's best adder (`a + b + ci` through Yosys/ABC at 1 ns and 10 ns clocks) is not a row of the compare | rows: Kogge-Stone 1.50 ns / 1306 um^2, Han-Carlson 2.33 ns / 791 um^2 | not built (only the fa chain, 3.09 ns / 843 um^2) | ixslice compare add16 | #17 |
| compare slices | mf5 and mirror add16 are not rows of the compare | every slice a row | not built | ixslice compare add16 | #17 |
| compare generated | reports/compare.md is typed from table.py's output, with no ratios at the top and no delay-area plot | written by the command | hand-typed | ixslice compare add16 | #17 |
| compare time | the whole compare (both corners, all rows) | <= 30 min on 2 cores | 1 h 52 min wall on 2 cores (taskset -c 6,7, issue 13's run at 05017ef; another compare shared the cores for its first 18 min); our add16's tt bench alone 107 min | ixslice compare add16 --corners tt,ss | #17 |
| compare gates | a damaged copy (one cell's output cut) for every kind of compare row | caught in each row kind | kit fa chain only (compare-kit-dmg, outside `make check`) | make compare-kit-dmg | #17 |
| adder-tt add16 | the cmmf add16 array's tt bench: every output right before EN falls and reset at the period's end | all 14 vectors right | 46 wrong: S13-S15 not reset at the end of the period (reset window 1 ns + 0.5 ns a bit; EN->CO now 18.2 ns, 16.6 ns at d4e361c) | make array-add16 (issue 13's compare run, 05017ef) | #17 |
| library one-description | one library file (recipe, class, function, characterisation kind, resim arc, damage parameters, bench tiers) that generates the Makefile lists | a new cell = recipe + schematic + .v + one entry | about 14 files touched for tdc_latch | cells/ | #14 |
| library probe-points | damage probe points written by the tool into the .mag, none in Makefiles | no coordinates in Makefiles | CHK_NODE_* and ARR_VIA_NTH in Makefiles | make check | #14 |
| library corner-table | one corner table with full names (tt_025C_1v80, ss_027C_1v60, ss_100C_1v60) read by every script | one table | corners defined in eight places; "ss" means 27 C and 100 C | make check | #14 |
| library python-package | one Python package for units, PDK paths, readers, ngspice runner, PWL; no sys.path.insert across folders; char.py and datasheet.py split | one package | 7 SPICE readers, 8 .mag readers, 4 LEF readers, 4 ngspice runners; char.py 995 lines | make check | #14 |
| library rules-json | `ixslice rules --json`; solve_once as a model class; the netlist type below solve/; the pitch carried to LEF site, arrays, wrappers or refused | built | not built (solve_once 367 lines) | ixslice rules --json | #14 |
| liberty side-state | every input's arc at its worst sensitising side state (or `when` arcs) | within 10 % of the worst state | mf5_sum/mirror_s A->S 2.4x at 1.5 ns slew (tt 0.180 vs 0.074 ns), 1.17x tt / 1.34x ss in table; maj3i/mirror_co C->CON 1.5x | independent characterisation at 97c6907 | #15 |
| liberty dly_trim-codes | dly_trim arcs for every trim code (when arcs or the worst code) | worst code within 10 % | code 000 only; codes up to 111 1.29x (tt) / 1.58x (ss) slower | independent characterisation at 97c6907 | #15 |
| liberty pulse-arcs | EN->PC of pulsegen/pulsegen_sum as real edges (positive_unate rise, negative_unate fall) | report_edges shows only real edges | combinational_rise non_unate: a false EN fall -> PC rise edge; the pulse end (~1.03 ns) never used | OpenSTA report_edges | #15 |
| liberty cmmf-power | CMMF clock-pin internal power per `when` state at the nominal pulse width | within 15 % of simulation | 0.00265 / 0.0064 pJ scalar; 0.276 pJ (carry, one input on) and 0.89 pJ (sum no-flip) simulated: 50-150x | independent characterisation at 97c6907 | #15 |
| liberty pin-cap-max | dly_trim T0/T1/T2 capacitance as the maximum over states | max over states | minimum taken; the other state 1.28x / 1.35x / 1.79x | independent characterisation at 97c6907 | #15 |
| liberty missing-power | internal power of tdc_latch STOP, the CMMF EN pins, the enable's EN/PC pins | present | missing (tdc_latch STOP 0.012 pJ per fall simulated) | independent characterisation at 97c6907 | #15 |
| liberty model-file | the SPICE model file named in the Liberty header, docs/spec.md and the README, used by every bench | stated and one file | libs.tech/combined in char.py, not stated in the Liberty | lib/*.lib | #15 |
| liberty ngspice-models | cmmf_carry, cmmf_sum, enable truth tables on libs.tech/ngspice models at tt and ss | pass | cmmf_sum never flips in its four 3-unit states at ss 100 C 1.6 V (S stays 0 through an 11-14 ns pulse) | independent characterisation at 97c6907 | #15 |
| liberty second-char | a second, independent characterisation in `make check` (own extraction, own decks, two points per arc, every entry type) with its damaged copies | in `make check`, catches x2, swapped edges, flipped sense, min for max, swapped leakage state, dropped parasitic C | not built (an extraction without parasitic C passes 332 of 333 checks) | make check | #15 |
| static mf5-mirror-arrays | `ixslice array add16 --slice mf5` and `--slice mirror`: bit-sliced static adders with alternating carry polarity and a bundled-data completion | built, DRC/LVS/R+C, every vector right at tt and ss, DONE after the last output | not built | ixslice array add16 --slice mf5 | #16 |
| static add4-checks | add4 of mf5 and mirror in `make check` with damaged copies (carry via removed, completion one code short) | in `make check` | not built | make check | #16 |
| static figures | area, CI->CO, last sum, DONE, energy, leakage of each slice at tt_025C_1v80 and ss_100C_1v60, with a second estimate | written by a make target | not built | make target | #16 |
| static carry-target | best static slice carry chain at tt 1.8 V, extracted | < 1.50 ns (kit Kogge-Stone) | not built | make array-add16 | #16 |
| static area-target | best static slice area | < 791 um^2 (kit Han-Carlson) | not built | make array-add16 | #16 |
| static energy-target | best static slice energy per add | < 0.78 pJ (kit fa chain) | not built | make array-add16 | #16 |
| rf_mismatch dly_trim_1_2_4 sf 1.2 | rise/fall mismatch of dly_trim_1_2_4 at sf 1.2 V | abs(t_rise - t_fall) <= 0.03 x mean + 2 ps at every code | code 0 32.7 ps > 11.8, code 1 35.1 ps > 12.0, code 2 38.2 ps > 12.2, code 3 40.6 ps > 12.5, code 4 41.4 ps > 12.7, code 5 43.9 ps > 12.9, code 6 46.8 ps > 13... | make corners | #11 |
| rf_mismatch dly_trim_1_2_4 fs 1.8 | rise/fall mismatch of dly_trim_1_2_4 at fs 1.8 V | abs(t_rise - t_fall) <= 0.03 x mean + 2 ps at every code | code 2 6.5 ps > 6.2, code 3 6.9 ps > 6.3, code 4 8.2 ps > 6.5, code 5 8.5 ps > 6.6, code 6 8.9 ps > 6.7, code 7 9.0 ps > 6.9 | make corners | #11 |
| rf_mismatch dly_trim_1_2_4 fs 1.2 | rise/fall mismatch of dly_trim_1_2_4 at fs 1.2 V | abs(t_rise - t_fall) <= 0.03 x mean + 2 ps at every code | code 0 36.6 ps > 12.5, code 1 39.4 ps > 12.8, code 2 41.1 ps > 13.0, code 3 43.5 ps > 13.3, code 4 47.6 ps > 13.5, code 5 49.7 ps > 13.7, code 6 50.7 ps > 14... | make corners | #11 |
| rf_mismatch dly_trim_1_2_4 ss@125 1.8 | rise/fall mismatch of dly_trim_1_2_4 at ss@125 1.8 V | abs(t_rise - t_fall) <= 0.03 x mean + 2 ps at every code | code 4 8.2 ps > 7.1, code 5 8.7 ps > 7.3, code 6 9.4 ps > 7.5, code 7 9.8 ps > 7.6 | make corners | #11 |
| rf_mismatch dly_trim_1_2_4 ss@125 1.2 | rise/fall mismatch of dly_trim_1_2_4 at ss@125 1.2 V | abs(t_rise - t_fall) <= 0.03 x mean + 2 ps at every code | code 0 19.3 ps > 12.4, code 1 21.7 ps > 12.6, code 2 23.7 ps > 12.9, code 3 25.7 ps > 13.2, code 4 29.6 ps > 13.5, code 5 31.2 ps > 13.8, code 6 32.3 ps > 14... | make corners | #11 |
| rf_mismatch dly_trim_1_2_4 ff@-40 1.2 | rise/fall mismatch of dly_trim_1_2_4 at ff@-40 1.2 V | abs(t_rise - t_fall) <= 0.03 x mean + 2 ps at every code | code 0 15.1 ps > 10.7, code 1 16.2 ps > 10.9, code 2 18.1 ps > 11.1, code 3 19.4 ps > 11.3, code 4 18.9 ps > 11.5, code 5 20.3 ps > 11.6, code 6 22.2 ps > 11... | make corners | #11 |
| pc_width pulsegen sf 1.2 | PC pulse width of pulsegen at sf 1.2 V | 1.25-4 x t_eval | cycle 0: width 3329 ps vs t_eval 589 ps; cycle 1: width 3330 ps vs t_eval 589 ps | make corners | #11 |
| carry pulsegen sf 1.2 | cmmf_carry evaluated by pulsegen's pulse at sf 1.2 V | C2 CO >= 0.9 VDD, C1 CO <= 0.1 VDD | cycle 0: C2 CO 1.20 V, C1 CO 1.20 V; cycle 1: C2 CO 1.20 V, C1 CO 1.20 V | make corners | #11 |
| pc_width pulsegen fs 1.2 | PC pulse width of pulsegen at fs 1.2 V | 1.25-4 x t_eval | cycle 0: width 2242 ps vs t_eval - ps; cycle 1: width 2242 ps vs t_eval - ps | make corners | #11 |
| carry pulsegen fs 1.2 | cmmf_carry evaluated by pulsegen's pulse at fs 1.2 V | C2 CO >= 0.9 VDD, C1 CO <= 0.1 VDD | cycle 0: C2 CO 0.00 V, C1 CO 0.00 V; cycle 1: C2 CO 0.00 V, C1 CO 0.00 V | make corners | #11 |
| eno enable fs 1.8 | ENO of enable at fs 1.8 V | rises after the carry's CO 90 %, within 3x, before EN falls | cycle 0: ENO at 902 ps before carry CO 90 % 939 ps; cycle 1: ENO at 901 ps before carry CO 90 % 939 ps | make corners | #11 |
| eno enable fs 1.2 | ENO of enable at fs 1.2 V | rises after the carry's CO 90 %, within 3x, before EN falls | cycle 0: ENO does not rise; cycle 0: ENO 0.00 V at EN fall; cycle 1: ENO does not rise; cycle 1: ENO 0.00 V at EN fall | make corners | #11 |
| eno enable ss@125 1.8 | ENO of enable at ss@125 1.8 V | rises after the carry's CO 90 %, within 3x, before EN falls | cycle 0: ENO at 1231 ps before carry CO 90 % 1235 ps; cycle 1: ENO at 1229 ps before carry CO 90 % 1235 ps | make corners | #11 |
| pc_width pulsegen ss@125 1.2 | PC pulse width of pulsegen at ss@125 1.2 V | 1.25-4 x t_eval | cycle 0: width 2422 ps vs t_eval - ps; cycle 1: width 2422 ps vs t_eval - ps | make corners | #11 |
| carry pulsegen ss@125 1.2 | cmmf_carry evaluated by pulsegen's pulse at ss@125 1.2 V | C2 CO >= 0.9 VDD, C1 CO <= 0.1 VDD | cycle 0: C2 CO 0.00 V, C1 CO 0.00 V; cycle 1: C2 CO 0.00 V, C1 CO 0.00 V | make corners | #11 |
| eno enable ss@125 1.2 | ENO of enable at ss@125 1.2 V | rises after the carry's CO 90 %, within 3x, before EN falls | cycle 0: ENO does not rise; cycle 0: ENO 0.00 V at EN fall; cycle 1: ENO does not rise; cycle 1: ENO 0.00 V at EN fall | make corners | #11 |
| pc_width pulsegen ff@-40 1.2 | PC pulse width of pulsegen at ff@-40 1.2 V | 1.25-4 x t_eval | cycle 0: width 2858 ps vs t_eval 521 ps; cycle 1: width 2858 ps vs t_eval 521 ps | make corners | #11 |
| carry pulsegen ff@-40 1.2 | cmmf_carry evaluated by pulsegen's pulse at ff@-40 1.2 V | C2 CO >= 0.9 VDD, C1 CO <= 0.1 VDD | cycle 0: C2 CO 1.20 V, C1 CO 1.20 V; cycle 1: C2 CO 1.20 V, C1 CO 1.20 V | make corners | #11 |
| drive ctrl_drv_4 16 ff 1.8 | far-end EN transition of ctrl_drv_4 at ff 1.8 V into 16 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 1239 fall 496 ps > 250 ps | make corners | #11 |
| drive ctrl_drv_4 64 ff 1.8 | far-end EN transition of ctrl_drv_4 at ff 1.8 V into 64 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 4965 fall 1986 ps > 250 ps | make corners | #11 |
| drive ctrl_drv_16 16 ff 1.8 | far-end EN transition of ctrl_drv_16 at ff 1.8 V into 16 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 385 fall 201 ps > 250 ps | make corners | #11 |
| drive ctrl_drv_16 64 ff 1.8 | far-end EN transition of ctrl_drv_16 at ff 1.8 V into 64 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 1550 fall 797 ps > 250 ps | make corners | #11 |
| drive ctrl_drv_4 16 ff 1.2 | far-end EN transition of ctrl_drv_4 at ff 1.2 V into 16 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 2211 fall 691 ps > 750 ps | make corners | #11 |
| drive ctrl_drv_4 64 ff 1.2 | far-end EN transition of ctrl_drv_4 at ff 1.2 V into 64 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 8782 fall 2679 ps > 750 ps | make corners | #11 |
| drive ctrl_drv_16 64 ff 1.2 | far-end EN transition of ctrl_drv_16 at ff 1.2 V into 64 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 2487 fall 952 ps > 750 ps | make corners | #11 |
| drive ctrl_drv_4 16 sf 1.8 | far-end EN transition of ctrl_drv_4 at sf 1.8 V into 16 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 1481 fall 510 ps > 250 ps | make corners | #11 |
| drive ctrl_drv_4 64 sf 1.8 | far-end EN transition of ctrl_drv_4 at sf 1.8 V into 64 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 5911 fall 2016 ps > 250 ps | make corners | #11 |
| drive ctrl_drv_16 16 sf 1.8 | far-end EN transition of ctrl_drv_16 at sf 1.8 V into 16 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 447 fall 208 ps > 250 ps | make corners | #11 |
| drive ctrl_drv_16 64 sf 1.8 | far-end EN transition of ctrl_drv_16 at sf 1.8 V into 64 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 1773 fall 795 ps > 250 ps | make corners | #11 |
| drive ctrl_drv_4 16 sf 1.2 | far-end EN transition of ctrl_drv_4 at sf 1.2 V into 16 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 3532 fall 718 ps > 750 ps | make corners | #11 |
| drive ctrl_drv_4 64 sf 1.2 | far-end EN transition of ctrl_drv_4 at sf 1.2 V into 64 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 13969 fall 2673 ps > 750 ps | make corners | #11 |
| drive ctrl_drv_16 16 sf 1.2 | far-end EN transition of ctrl_drv_16 at sf 1.2 V into 16 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 997 fall 310 ps > 750 ps | make corners | #11 |
| drive ctrl_drv_16 64 sf 1.2 | far-end EN transition of ctrl_drv_16 at sf 1.2 V into 64 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 3790 fall 962 ps > 750 ps | make corners | #11 |
| drive ctrl_drv_4 16 fs 1.8 | far-end EN transition of ctrl_drv_4 at fs 1.8 V into 16 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 1232 fall 600 ps > 250 ps | make corners | #11 |
| drive ctrl_drv_4 64 fs 1.8 | far-end EN transition of ctrl_drv_4 at fs 1.8 V into 64 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 4933 fall 2395 ps > 250 ps | make corners | #11 |
| drive ctrl_drv_16 16 fs 1.8 | far-end EN transition of ctrl_drv_16 at fs 1.8 V into 16 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 386 fall 227 ps > 250 ps | make corners | #11 |
| drive ctrl_drv_16 64 fs 1.8 | far-end EN transition of ctrl_drv_16 at fs 1.8 V into 64 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 1549 fall 884 ps > 250 ps | make corners | #11 |
| drive ctrl_drv_4 16 fs 1.2 | far-end EN transition of ctrl_drv_4 at fs 1.2 V into 16 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 2168 fall 995 ps > 750 ps | make corners | #11 |
| drive ctrl_drv_4 64 fs 1.2 | far-end EN transition of ctrl_drv_4 at fs 1.2 V into 64 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 8599 fall 3883 ps > 750 ps | make corners | #11 |
| drive ctrl_drv_16 64 fs 1.2 | far-end EN transition of ctrl_drv_16 at fs 1.2 V into 64 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 2444 fall 1240 ps > 750 ps | make corners | #11 |
| drive ctrl_drv_4 16 ss@125 1.8 | far-end EN transition of ctrl_drv_4 at ss@125 1.8 V into 16 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 1448 fall 737 ps > 250 ps | make corners | #11 |
| drive ctrl_drv_4 64 ss@125 1.8 | far-end EN transition of ctrl_drv_4 at ss@125 1.8 V into 64 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 5779 fall 2929 ps > 250 ps | make corners | #11 |
| drive ctrl_drv_16 16 ss@125 1.8 | far-end EN transition of ctrl_drv_16 at ss@125 1.8 V into 16 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 447 fall 268 ps > 250 ps | make corners | #11 |
| drive ctrl_drv_16 64 ss@125 1.8 | far-end EN transition of ctrl_drv_16 at ss@125 1.8 V into 64 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 1762 fall 1021 ps > 250 ps | make corners | #11 |
| drive ctrl_drv_4 16 ss@125 1.2 | far-end EN transition of ctrl_drv_4 at ss@125 1.2 V into 16 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 2472 fall 1147 ps > 750 ps | make corners | #11 |
| drive ctrl_drv_4 64 ss@125 1.2 | far-end EN transition of ctrl_drv_4 at ss@125 1.2 V into 64 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 9784 fall 4476 ps > 750 ps | make corners | #11 |
| drive ctrl_drv_16 64 ss@125 1.2 | far-end EN transition of ctrl_drv_16 at ss@125 1.2 V into 64 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 2749 fall 1402 ps > 750 ps | make corners | #11 |
| drive ctrl_drv_4 16 ff@-40 1.8 | far-end EN transition of ctrl_drv_4 at ff@-40 1.8 V into 16 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 1265 fall 446 ps > 250 ps | make corners | #11 |
| drive ctrl_drv_4 64 ff@-40 1.8 | far-end EN transition of ctrl_drv_4 at ff@-40 1.8 V into 64 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 5063 fall 1780 ps > 250 ps | make corners | #11 |
| drive ctrl_drv_16 16 ff@-40 1.8 | far-end EN transition of ctrl_drv_16 at ff@-40 1.8 V into 16 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 388 fall 187 ps > 250 ps | make corners | #11 |
| drive ctrl_drv_16 64 ff@-40 1.8 | far-end EN transition of ctrl_drv_16 at ff@-40 1.8 V into 64 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 1560 fall 737 ps > 250 ps | make corners | #11 |
| drive ctrl_drv_4 16 ff@-40 1.2 | far-end EN transition of ctrl_drv_4 at ff@-40 1.2 V into 16 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 2767 fall 629 ps > 750 ps | make corners | #11 |
| drive ctrl_drv_4 64 ff@-40 1.2 | far-end EN transition of ctrl_drv_4 at ff@-40 1.2 V into 64 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 10970 fall 2384 ps > 750 ps | make corners | #11 |
| drive ctrl_drv_16 16 ff@-40 1.2 | far-end EN transition of ctrl_drv_16 at ff@-40 1.2 V into 16 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 787 fall 267 ps > 750 ps | make corners | #11 |
| drive ctrl_drv_16 64 ff@-40 1.2 | far-end EN transition of ctrl_drv_16 at ff@-40 1.2 V into 64 rows | 10-90 % <= 250 ps x ts (ts = 1 at 1.8 V, 3 at 1.2 V) | far-end transition rise 3030 fall 873 ps > 750 ps | make corners | #11 |
