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
| ctrl_drv_1 | 8 | 2.30 | 5 | 2 | 0.031 | yes |
| ctrl_drv_1 | 10 | 2.30 | 5 | 2 | 0.031 | yes |
| ctrl_drv_4 | 8 | 4.60 | 10 | 5 | 0.111 | yes |
| ctrl_drv_4 | 10 | 4.60 | 10 | 5 | 0.066 | yes |
| cmmf_carry | 8 | 11.04 | 24 | 14 | 25.256 | best in budget |
| cmmf_carry | 10 | 11.04 | 24 | 14 | 12.387 | best in budget |
| cmmf_sum | 8 | 15.18 | 33 | 20 | 18.477 | best in budget |
| cmmf_sum | 10 | 15.18 | 33 | 20 | 17.498 | best in budget |
| maj3i | 8 | 4.60 | 10 | 5 | 0.234 | yes |
| maj3i | 10 | 4.60 | 10 | 5 | 0.220 | yes |
| mf5_sum | 8 | 6.44 | 14 | 8 | 7.884 | yes |
| mf5_sum | 10 | 6.44 | 14 | 8 | 5.899 | yes |
| mirror_co | 8 | 5.06 | 11 | 6 | 0.706 | yes |
| mirror_co | 10 | 5.06 | 11 | 6 | 0.502 | yes |
| mirror_s | 8 | 6.44 | 14 | 8 | 5.083 | yes |
| mirror_s | 10 | 6.44 | 14 | 8 | 5.181 | yes |

Last `make check`: 8m4.613s wall for `make check` from built leaves on 8 cores (load from a parallel session; CPU 31m31.664s user); from a clean clone at 01:5x with the first 7 leaves only: 3m35s

Whole library, clean build + `make check` (CI=true `.ci/run`, commit 02c2777, 2026-12-16, 8 cores, unloaded):
10 min 41 s wall, 78.6 CPU-min user, 251 passed, 0 failed. A 2-core run is estimated at ~40 min (CPU/2); not measured.
