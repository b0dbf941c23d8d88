# Benchmark

Machine: 1 cores, x86_64; 2026-12-17. Wall time of each `ixslice leaf` run (solve + write).

| leaf | pitch (tracks) | width (um) | sites | gate columns | solve (s) | width minimal |
|---|---|---|---|---|---|---|
| tap | 8 | 0.46 | 1 | - | - | - |
| tap | 10 | 0.46 | 1 | - | - | - |
| fill_1 | 8 | 0.46 | 1 | - | - | - |
| fill_1 | 10 | 0.46 | 1 | - | - | - |
| fill_2 | 8 | 0.92 | 2 | - | - | - |
| fill_2 | 10 | 0.92 | 2 | - | - | - |
| endcap | 8 | 0.92 | 2 | - | - | - |
| endcap | 10 | 0.92 | 2 | - | - | - |
| ctrl_drv_1 | 8 | 2.30 | 5 | 2 | 0.056 | yes |
| ctrl_drv_1 | 10 | 2.30 | 5 | 2 | 0.044 | yes |
| ctrl_drv_4 | 8 | 4.60 | 10 | 5 | 0.116 | yes |
| ctrl_drv_4 | 10 | 4.60 | 10 | 5 | 0.115 | yes |
| cmmf_carry | 8 | 11.50 | 25 | 15 | 41.875 | best in budget |
| cmmf_carry | 10 | 11.50 | 25 | 15 | 34.826 | best in budget |
| cmmf_sum | 8 | 15.18 | 33 | 20 | 40.490 | best in budget |
| cmmf_sum | 10 | 15.18 | 33 | 20 | 40.049 | best in budget |
| maj3i | 8 | 5.06 | 11 | 5 | 1.311 | yes |
| maj3i | 10 | 4.60 | 10 | 5 | 0.421 | yes |
| mf5_sum | 8 | 6.44 | 14 | 8 | 15.172 | yes |
| mf5_sum | 10 | 6.44 | 14 | 8 | 10.608 | yes |
| mirror_co | 8 | 5.06 | 11 | 6 | 1.839 | yes |
| mirror_co | 10 | 5.06 | 11 | 6 | 1.293 | yes |
| mirror_s | 8 | 6.44 | 14 | 8 | 17.801 | yes |
| mirror_s | 10 | 6.44 | 14 | 8 | 11.020 | yes |
| dly_trim_1_2_4 | 8 | 16.56 | 36 | 16 | 21.496 | best in budget |
| dly_trim_1_2_4 | 10 | 17.48 | 38 | 16 | 13.613 | best in budget |
| pulsegen | 8 | 16.10 | 35 | 14 | 15.347 | best in budget |
| pulsegen | 10 | 17.94 | 39 | 14 | 21.278 | best in budget |
| pulsegen_sum | 8 | 24.38 | 53 | 18 | 13.389 | best in budget |
| pulsegen_sum | 10 | 24.38 | 53 | 18 | 21.738 | best in budget |
| enable | 8 | 15.18 | 33 | 18 | 10.654 | best in budget |
| enable | 10 | 13.80 | 30 | 18 | 7.296 | best in budget |
| ctrl_drv_16 | 8 | 15.18 | 33 | 20 | 9.032 | best in budget |
| ctrl_drv_16 | 10 | 15.18 | 33 | 20 | 7.149 | best in budget |
| tdc_latch | 8 | 7.82 | 17 | 7 | 8.184 | yes |
| tdc_latch | 10 | 7.82 | 17 | 7 | 15.740 | best in budget |

(The table above: issue 12's leaves, `scripts/bench.sh` on core 7 while a CI run held cores 0,1.)

Whole library, clean clone + `CI=true .ci/run` (2026-12-16, this machine has 8 cores):
* 02c2777 (first 7 row cells' views): 8 cores idle, 10 min 41 s wall, 78.6 CPU-min, 251 passed, 0 failed.
* cc03871 (all row cells' views, cmmf adder array): 8 cores idle, 12 min 33 s wall, 81.4 CPU-min, 296 passed, 0 failed.
* 1c3502c (+ pulsegen_sum, add4 at ss 27 C): 6 cores shared with other jobs, 33 min 45 s wall;
  pinned to 2 cores (taskset -c 0,1), 82 min 45 s wall, 155 CPU-min, 308 passed, 0 failed.
  Over the 60 min the brief wants on 2 cores. Longest single jobs there: Liberty characterisation of
  cmmf_sum ss 639 s and tt 375 s, pulsegen_sum ss 218 s, ORFS block 154 s.
* f49e20a (every ngspice of the check benches on one OpenMP thread; it started 2 by default and two
  parallel jobs on 2 cores spun against each other): pinned to 2 cores, 31 min 38 s wall, 62.5 CPU-min,
  308 passed, 0 failed (the 155 CPU-min above was mostly that spinning).
* 13e854b (+ tdc_latch and its views, tdc48 with its bench and damaged copy): 6 cores (taskset -c 2-7),
  14 min 26 s wall, 68 CPU-min, 333 passed, 0 failed; pinned to 2 cores (taskset -c 0,1, while other
  jobs ran on the other six), 37 min 38 s wall, 71 CPU-min, 333 passed, 0 failed. Longest jobs there:
  trim_bench 389 s wall (563 CPU s, its own parallel ngspice), timing_faults 369 s, cmmf_sum ss
  characterisation 287 s, ixslice array add4 112 s and its re-solved copy 102 s, tdc-tt ~6 min.
  The next commit's landing search (a candidate that cannot beat the best is not drawn) makes
  `ixslice array add4` 85 -> 9 s and tdc48 43 -> 6 s with the same layouts (compared file by file).
* 04fee64 (final of the session: + min_pulse_width of tdc_latch, the faster landing search): pinned to
  2 cores (taskset -c 0,1; one ngspice of `make compare-table` ran on another core), 41 min 39 s wall,
  77 CPU-min, 333 passed, 0 failed. The TDC bench (tdc-tt, ~6-9 min) is the last job to finish.

Issue 11 (the unmet list, gate edge cases, spec test, solver limits by count), 2026-12-17. This
machine ran about 2x slower per job than on 2026-12-16 (a clean clone of the unchanged 97c6907
took 37 min 55 s and 149 CPU-min on 8 cores, against 15 min 49 s before), so the times below are
compared with the unchanged commit run beside them, not with the figures above:
* fa36b7e, clean clone, empty HOME, `CI=true taskset -c 0,1 bash .ci/run`, while a `make corners`
  ngspice ran on another core: 78 min 43 s wall, 147 CPU-min, 420 passed, 0 failed.
* Side by side, both started at once from clean clones with an empty HOME, nothing else running:
  c472f32 (this issue) `taskset -c 4,5`: 73 min 37 s wall, 137 CPU-min, 421 passed, 0 failed;
  97c6907 (unchanged) `taskset -c 2,3`: 70 min 21 s wall, 132 CPU-min, 333 passed, 0 failed.
  The 88 new results (63 gates, the gate table, 16 spec results, solve-load, unmet-check, the new
  cli cases) cost +3 min 16 s (+4.6 %) and +5 CPU-min; at the 2026-12-16 speed that is about
  41 min 39 s x 1.046 = 43.6 min. The phys gates take ~60 CPU-s, spec ~30 CPU-s, solve-load ~45 s
  wall (two leaves twice, nproc `yes` jobs during the second solve).
* `make corners` (checks/sim/corners.py) on 8 shared cores: 123 min, the tt supply sweep's single
  ngspice (48 instances, no .save, 1 ps steps) grew to 8.6 GB and was killed; the other three
  benches finished (reports/unmet.md has their 62 misses).

Issue 12 (the HVTP band, corner wrappers, the user's block, ctrl_drv kept, LEF/GDS check), 2026-12-17:
* 73e76d6, clean clone, empty HOME, `CI=true taskset -c 0,1 bash .ci/run` (the datasheets and
  `make tdc` ran on cores 2-7 part of the time): 53 min 38 s wall, 99 CPU-min (user), 557 passed,
  0 failed. The 136 new results (18 leaves x 5 corner results, the useradd block's 6, lef-gds and
  its 32 damaged copies, the hvtp gate, one spec damage) add about 6 CPU-min: corner wrappers
  47 s wall on 4 cores (2.6 CPU-min), the useradd flow ~1 min ORFS + 18 s extraction + 24 s for the
  damaged copy's placement, lef-gds-dmg 12 s. The machine ran faster than for c472f32 earlier that
  day (73 min 37 s), so the two are not comparable; no unchanged commit was run beside it.
* `make check` on 8 cores (incremental build dir, all results stale): 18 min 51 s wall, 557 passed.
* cebb772 (final of the issue), clean clone, empty HOME, `CI=true bash .ci/run` on all 8 cores, nothing
  else running: 19 min 50 s wall, 103 CPU-min (user), 557 passed, 0 failed.

Issue 13 (a new user's first hour), 2026-12-17:
* `ixslice array add16`: the router's one z3 problem over all 16 rows had not finished after
  44 CPU-min (killed); with windows of four rows (two kept per window), on one core (`taskset -c 4`,
  CI on two others): add16 29.0 s, add4 4.8 s (four rows: one window, the same layout as before),
  tdc48 0.9 s, encol16 0.02 s. The landing search reads its rule values once (add4's landings
  20 s -> 2 s, the same landings).
* ngspice set-up with `set skywaterpdk` (the runner's .spiceinit): tdc48's completion deck (2708
  instances) with a 300 ps transient, one core: 199.9 s -> 89.9 s, peak 2.66 GB either way, the
  wrdata output identical; the cmmf_sum ss resim point and every number of the adder and latch
  datasheets identical.
* `make corners` on 2 cores (`taskset -c 4,5 make -j2 corners`, tool and leaf pex in place, the
  64-row enable column built, checked and simulated in the run): 837 s wall; corners.py 36 runs in
  10.5 min, 2 at a time, ngspice peak 263 MB; the 64-row skew decks 1.5 GB. The helper's run from an
  empty build dir (`rm -rf build && taskset -c 4,5 make -j2 corners`): 16.8 min, peak 1508 MB.
  Before: not finished in 60 min, 6 ngspice at once, the sweep deck 4-8.6 GB.
  | corners.py bench | runs | run-minutes | longest run | ngspice peak |
  |---|---|---|---|---|
  | trim at the corners | 10 | 6.1 | sf 1.2 V 0.8 min | 262 MB |
  | trim supply sweep | 6 | 4.9 | tt 1.0 V 2.0 min | 263 MB |
  | pulsegen / enable | 10 | 4.4 | ff 1.2 V 0.6 min | 113 MB |
  | ctrl_drv | 10 | 4.9 | ff 1.2 V 0.7 min | 110 MB |
  (the helper's run; trim max step 5 ps instead of 2 ps moves no delay by more than 0.064 ps)
* `ixslice compare add16 --corners tt,ss` on 2 cores (`/usr/bin/time -v taskset -c 6,7 ixslice compare
  add16 --corners tt,ss`, a clone at 05017ef with the tool and leaves built, 12:10-14:02; for its
  first 18 minutes a second compare shared the two cores): 1 h 52 min wall, largest process 2.36 GB
  (before: an ngspice killed at 6.3 GB without `save`). Our ss bench 31.0 min and our tt bench
  (14 vectors, 420 ns) 110.9 min, ngspice peak 2.3 GB each; beside them ORFS 249 s wall, the kit's
  R+C 13 s, its tt bench 276 s and ss bench 554 s (`make compare-times`). In the other run, from a
  fresh clone: ORFS 173 s, `ixslice array add16` 27 s, its R+C under a minute. The table came out;
  our tt bench failed (S13-S15 not reset at the period's end), a row of reports/unmet.md. The
  compare's 30-minute goal is #17's.
* 9867bd4, clean clone, empty HOME, `CI=true taskset -c 0,1 bash .ci/run` (another session's
  compare ngspice on cores 6,7, nothing else heavy): 46 min 24 s wall, 86 CPU-min (user), 612 passed,
  1 failed (spec sim_decks: the skew bench's decks now one a supply, docs/spec.md named the old file;
  fixed in 2dc0ef2). Issue 12's 73e76d6 took 53 min 38 s and 99 CPU-min that morning. Cheaper now:
  the trim bench's 5 ps max step, `set skywaterpdk`, `ixslice array` (add4 and its re-solved copy
  about 20 s -> 5 s each). Added: tests/readme.sh 35 s, report-fresh under a second, 30 more cli cases.
* `make check` on main, 4 cores (`taskset -c 2-5 make -j4 check`, all results stale): 21 min 47 s wall,
  81 CPU-min, 612 passed, 1 failed (docs/gates.md after the merges; regenerated).
* 2dc0ef2 (final code of the issue), clean clone, empty HOME, `CI=true taskset -c 0-5 bash .ci/run`
  (the compare on cores 6,7): 18 min 18 s wall, 88 CPU-min (user), 613 passed, 0 failed.
