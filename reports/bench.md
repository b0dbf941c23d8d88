# Benchmark

Machine: 8 cores, x86_64; 2026-12-16. Wall time of each `ixslice leaf` run (solve + write).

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
| ctrl_drv_1 | 8 | 2.30 | 5 | 2 | 0.023 | yes |
| ctrl_drv_1 | 10 | 2.30 | 5 | 2 | 0.022 | yes |
| ctrl_drv_4 | 8 | 4.60 | 10 | 5 | 0.090 | yes |
| ctrl_drv_4 | 10 | 4.60 | 10 | 5 | 0.070 | yes |
| cmmf_carry | 8 | 11.04 | 24 | 14 | 22.146 | best in budget |
| cmmf_carry | 10 | 11.04 | 24 | 14 | 10.616 | best in budget |
| cmmf_sum | 8 | 15.18 | 33 | 20 | 28.376 | best in budget |
| cmmf_sum | 10 | 15.18 | 33 | 20 | 34.538 | best in budget |
| maj3i | 8 | 5.06 | 11 | 5 | 0.872 | yes |
| maj3i | 10 | 4.60 | 10 | 5 | 0.341 | yes |
| mf5_sum | 8 | 6.44 | 14 | 8 | 11.944 | yes |
| mf5_sum | 10 | 6.44 | 14 | 8 | 13.681 | yes |
| mirror_co | 8 | 5.06 | 11 | 6 | 1.251 | yes |
| mirror_co | 10 | 5.06 | 11 | 6 | 1.396 | yes |
| mirror_s | 8 | 6.44 | 14 | 8 | 11.926 | yes |
| mirror_s | 10 | 6.44 | 14 | 8 | 10.045 | yes |
| dly_trim_1_2_4 | 8 | 16.56 | 36 | 16 | 11.861 | best in budget |
| dly_trim_1_2_4 | 10 | 16.10 | 35 | 16 | 32.851 | best in budget |
| pulsegen | 8 | 11.04 | 24 | 10 | 13.527 | best in budget |
| pulsegen | 10 | 11.04 | 24 | 10 | 11.090 | best in budget |
| pulsegen_sum | 8 | 23.92 | 52 | 18 | 9.962 | best in budget |
| pulsegen_sum | 10 | 23.00 | 50 | 18 | 26.218 | best in budget |
| enable | 8 | 13.80 | 30 | 17 | 7.219 | best in budget |
| enable | 10 | 13.80 | 30 | 17 | 10.013 | best in budget |
| ctrl_drv_16 | 8 | 15.18 | 33 | 20 | 15.041 | best in budget |
| ctrl_drv_16 | 10 | 15.18 | 33 | 20 | 13.763 | best in budget |

No `make check` time recorded yet (build/log/check_time.txt).

Whole library, clean clone + `CI=true .ci/run` (2026-12-16, this machine has 8 cores):
* 02c2777 (first 7 row cells' views): 8 cores idle, 10 min 41 s wall, 78.6 CPU-min, 251 passed, 0 failed.
* cc03871 (all row cells' views, cmmf adder array): 8 cores idle, 12 min 33 s wall, 81.4 CPU-min, 296 passed, 0 failed.
* 1c3502c (+ pulsegen_sum, add4 at ss 27 C): 6 cores shared with other jobs, 33 min 45 s wall;
  pinned to 2 cores (taskset -c 0,1), 82 min 45 s wall, 155 CPU-min, 308 passed, 0 failed.
  Over the 60 min the brief wants on 2 cores. Longest single jobs there: Liberty characterisation of
  cmmf_sum ss 639 s and tt 375 s, pulsegen_sum ss 218 s, ORFS block 154 s.

