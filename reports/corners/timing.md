# Timing leaves at the remaining corners and over supply

Made by `make corners` at commit cb148a2; `make check` fails when one of its sources changes (checks/sim/report_stamp.py).
<!-- ixslice-stamp target=make_corners commit=cb148a2 date=2026-12-17 sources: build/mag/cmmf_carry.mag:ec3246f50aaa build/mag/cmmf_sum.mag:6531b581032c build/mag/ctrl_drv_16.mag:834f1e5f6717 build/mag/ctrl_drv_4.mag:609933b013ca build/mag/dly_trim_1_2_4.mag:5dc9f7f52b0c build/mag/enable.mag:4f36a119e98b build/mag/pulsegen.mag:c691a5b60c45 checks/pex.sh:44a94963321c checks/pex.tcl:b0e4db527b78 checks/sim/corners.py:5239eec494fa checks/sim/drive_bench.py:96f5a52c517f checks/sim/pulse_bench.py:2655341fc3b3 checks/sim/report_stamp.py:5ec3c4f63d14 checks/sim/trim_bench.py:fb2fbdd212b6 -->

Run 2026-12-17 12:30 UTC by `make corners` (checks/corners.mk,
checks/sim/corners.py) from the extracted R+C netlists; not part of `make check`. Benches and
bounds as in CI (checks/sim/README.md); corners ff,sf,fs,ss@125,ff@-40 (C@T: T C, else 27 C) at
1.8 and 1.2 V; supply sweep 1.0,1.2,1.4,1.6,1.8,1.95 V at tt 27 C for dly_trim_1_2_4.
Plot: [dly_trim_delay.png](dly_trim_delay.png).

## trim at the corners: 24 of 30 checks pass

* dly_trim_1_2_4 ff 1.8: delay 107.7 .. 134.5 ps, avg step 3.8 ps, min step 3.6 ps, worst |rise-fall| 1.6 ps (1.5 %, code 0)
* dly_trim_1_2_4 ff 1.2: delay 251.0 .. 293.7 ps, avg step 6.1 ps, min step 5.7 ps, worst |rise-fall| 5.2 ps (1.9 %, code 4)
* dly_trim_1_2_4 sf 1.8: delay 125.0 .. 156.5 ps, avg step 4.5 ps, min step 4.3 ps, worst |rise-fall| 2.6 ps (1.7 %, code 7)
* dly_trim_1_2_4 sf 1.2: delay 325.6 .. 378.4 ps, avg step 7.6 ps, min step 7.0 ps, worst |rise-fall| 49.3 ps (13.0 %, code 7)
* dly_trim_1_2_4 fs 1.8: delay 130.4 .. 162.2 ps, avg step 4.6 ps, min step 4.3 ps, worst |rise-fall| 8.9 ps (5.6 %, code 6)
* dly_trim_1_2_4 fs 1.2: delay 350.5 .. 406.5 ps, avg step 8.0 ps, min step 7.3 ps, worst |rise-fall| 52.5 ps (12.9 %, code 7)
* dly_trim_1_2_4 ss@125 1.8: delay 149.2 .. 187.6 ps, avg step 5.5 ps, min step 5.1 ps, worst |rise-fall| 9.8 ps (5.2 %, code 7)
* dly_trim_1_2_4 ss@125 1.2: delay 345.2 .. 409.7 ps, avg step 9.2 ps, min step 8.6 ps, worst |rise-fall| 33.7 ps (8.2 %, code 7)
* dly_trim_1_2_4 ff@-40 1.8: delay 108.9 .. 135.1 ps, avg step 3.7 ps, min step 3.6 ps, worst |rise-fall| 2.5 ps (1.9 %, code 7)
* dly_trim_1_2_4 ff@-40 1.2: delay 290.3 .. 333.0 ps, avg step 6.1 ps, min step 5.6 ps, worst |rise-fall| 23.6 ps (7.1 %, code 7)

Failing checks:

    FAIL rf_mismatch dly_trim_1_2_4 sf 1.2: code 0 32.7 ps > 11.8, code 1 35.1 ps > 12.0, code 2 38.2 ps > 12.2, code 3 40.6 ps > 12.5, code 4 41.4 ps > 12.7, code 5 43.9 ps > 12.9, code 6 46.8 ps > 13.1, code 7 49.3 ps > 13.4
    FAIL rf_mismatch dly_trim_1_2_4 fs 1.8: code 2 6.5 ps > 6.2, code 3 6.9 ps > 6.3, code 4 8.2 ps > 6.5, code 5 8.5 ps > 6.6, code 6 8.9 ps > 6.7, code 7 9.0 ps > 6.9
    FAIL rf_mismatch dly_trim_1_2_4 fs 1.2: code 0 36.6 ps > 12.5, code 1 39.4 ps > 12.8, code 2 41.1 ps > 13.0, code 3 43.5 ps > 13.3, code 4 47.6 ps > 13.5, code 5 49.7 ps > 13.7, code 6 50.7 ps > 14.0, code 7 52.5 ps > 14.2
    FAIL rf_mismatch dly_trim_1_2_4 ss@125 1.8: code 4 8.2 ps > 7.1, code 5 8.7 ps > 7.3, code 6 9.4 ps > 7.5, code 7 9.8 ps > 7.6
    FAIL rf_mismatch dly_trim_1_2_4 ss@125 1.2: code 0 19.3 ps > 12.4, code 1 21.7 ps > 12.6, code 2 23.7 ps > 12.9, code 3 25.7 ps > 13.2, code 4 29.6 ps > 13.5, code 5 31.2 ps > 13.8, code 6 32.3 ps > 14.0, code 7 33.7 ps > 14.3
    FAIL rf_mismatch dly_trim_1_2_4 ff@-40 1.2: code 0 15.1 ps > 10.7, code 1 16.2 ps > 10.9, code 2 18.1 ps > 11.1, code 3 19.4 ps > 11.3, code 4 18.9 ps > 11.5, code 5 20.3 ps > 11.6, code 6 22.2 ps > 11.8, code 7 23.6 ps > 12.0

## trim supply sweep: 18 of 18 checks pass

* dly_trim_1_2_4 tt 1: delay 825.3 .. 903.3 ps, avg step 11.1 ps, min step 9.9 ps, worst |rise-fall| 6.8 ps (0.8 %, code 1)
* dly_trim_1_2_4 tt 1.2: delay 319.4 .. 371.9 ps, avg step 7.5 ps, min step 6.9 ps, worst |rise-fall| 4.9 ps (1.4 %, code 4)
* dly_trim_1_2_4 tt 1.4: delay 222.7 .. 264.5 ps, avg step 6.0 ps, min step 5.7 ps, worst |rise-fall| 6.6 ps (2.7 %, code 4)
* dly_trim_1_2_4 tt 1.6: delay 151.0 .. 186.6 ps, avg step 5.1 ps, min step 4.8 ps, worst |rise-fall| 5.6 ps (3.3 %, code 4)
* dly_trim_1_2_4 tt 1.8: delay 126.3 .. 157.6 ps, avg step 4.5 ps, min step 4.3 ps, worst |rise-fall| 3.8 ps (2.6 %, code 4)
* dly_trim_1_2_4 tt 1.95: delay 113.9 .. 142.9 ps, avg step 4.1 ps, min step 3.9 ps, worst |rise-fall| 2.5 ps (1.9 %, code 4)

## pulsegen / enable: 28 of 40 checks pass

* ff 1.8 V: t_eval 264 ps, PC delay 125 ps, PC width 731/731 ps, C2 CO 90 % 546/546 ps, ENO 554/554 ps (times from EN 50 %, per cycle)
* ff 1.2 V: t_eval 551 ps, PC delay 275 ps, PC width 2036/2036 ps, C2 CO 90 % 1137/1137 ps, ENO 1164/1164 ps (times from EN 50 %, per cycle)
* sf 1.8 V: t_eval 278 ps, PC delay 155 ps, PC width 886/886 ps, C2 CO 90 % 606/606 ps, ENO 673/673 ps (times from EN 50 %, per cycle)
* sf 1.2 V: t_eval 589 ps, PC delay 424 ps, PC width 3329/3330 ps, C2 CO 90 % 1458/1458 ps, ENO 1828/1828 ps (times from EN 50 %, per cycle)
* fs 1.8 V: t_eval 603 ps, PC delay 137 ps, PC width 856/856 ps, C2 CO 90 % 939/939 ps, ENO 902/901 ps (times from EN 50 %, per cycle)
* fs 1.2 V: t_eval - ps, PC delay 319 ps, PC width 2242/2242 ps, C2 CO 90 %  ps, ENO  ps (times from EN 50 %, per cycle)
* ss@125 1.8 V: t_eval 835 ps, PC delay 167 ps, PC width 1083/1083 ps, C2 CO 90 % 1235/1235 ps, ENO 1231/1229 ps (times from EN 50 %, per cycle)
* ss@125 1.2 V: t_eval - ps, PC delay 366 ps, PC width 2422/2422 ps, C2 CO 90 %  ps, ENO  ps (times from EN 50 %, per cycle)
* ff@-40 1.8 V: t_eval 238 ps, PC delay 128 ps, PC width 703/703 ps, C2 CO 90 % 522/522 ps, ENO 531/531 ps (times from EN 50 %, per cycle)
* ff@-40 1.2 V: t_eval 521 ps, PC delay 327 ps, PC width 2858/2858 ps, C2 CO 90 % 1237/1237 ps, ENO 1284/1284 ps (times from EN 50 %, per cycle)

Failing checks:

    FAIL pc_width pulsegen sf 1.2: cycle 0: width 3329 ps vs t_eval 589 ps; cycle 1: width 3330 ps vs t_eval 589 ps
    FAIL carry pulsegen sf 1.2: cycle 0: C2 CO 1.20 V, C1 CO 1.20 V; cycle 1: C2 CO 1.20 V, C1 CO 1.20 V
    FAIL eno enable fs 1.8: cycle 0: ENO at 902 ps before carry CO 90 % 939 ps; cycle 1: ENO at 901 ps before carry CO 90 % 939 ps
    FAIL pc_width pulsegen fs 1.2: cycle 0: width 2242 ps vs t_eval - ps; cycle 1: width 2242 ps vs t_eval - ps
    FAIL carry pulsegen fs 1.2: cycle 0: C2 CO 0.00 V, C1 CO 0.00 V; cycle 1: C2 CO 0.00 V, C1 CO 0.00 V
    FAIL eno enable fs 1.2: cycle 0: ENO does not rise; cycle 0: ENO 0.00 V at EN fall; cycle 1: ENO does not rise; cycle 1: ENO 0.00 V at EN fall
    FAIL eno enable ss@125 1.8: cycle 0: ENO at 1231 ps before carry CO 90 % 1235 ps; cycle 1: ENO at 1229 ps before carry CO 90 % 1235 ps
    FAIL pc_width pulsegen ss@125 1.2: cycle 0: width 2422 ps vs t_eval - ps; cycle 1: width 2422 ps vs t_eval - ps
    FAIL carry pulsegen ss@125 1.2: cycle 0: C2 CO 0.00 V, C1 CO 0.00 V; cycle 1: C2 CO 0.00 V, C1 CO 0.00 V
    FAIL eno enable ss@125 1.2: cycle 0: ENO does not rise; cycle 0: ENO 0.00 V at EN fall; cycle 1: ENO does not rise; cycle 1: ENO 0.00 V at EN fall
    FAIL pc_width pulsegen ff@-40 1.2: cycle 0: width 2858 ps vs t_eval 521 ps; cycle 1: width 2858 ps vs t_eval 521 ps
    FAIL carry pulsegen ff@-40 1.2: cycle 0: C2 CO 1.20 V, C1 CO 1.20 V; cycle 1: C2 CO 1.20 V, C1 CO 1.20 V

## ctrl_drv: 3 of 40 checks pass

* ff 1.8 V: EN pin C cmmf_carry 4.93 fF, cmmf_sum 3.68 fF, pulsegen 4.13 fF, enable 5.79 fF; row 19.1 fF with wire
* ff 1.8 V ctrl_drv_4 x 16 rows: far end rise 1239 ps, fall 496 ps (10-90 %), delay 586 ps
* ff 1.8 V ctrl_drv_4 x 64 rows: far end rise 4965 ps, fall 1986 ps (10-90 %), delay 2173 ps
* ff 1.8 V ctrl_drv_16 x 16 rows: far end rise 385 ps, fall 201 ps (10-90 %), delay 215 ps
* ff 1.8 V ctrl_drv_16 x 64 rows: far end rise 1550 ps, fall 797 ps (10-90 %), delay 688 ps
* ff 1.2 V: EN pin C cmmf_carry 4.64 fF, cmmf_sum 3.49 fF, pulsegen 3.93 fF, enable 5.44 fF; row 18.0 fF with wire
* ff 1.2 V ctrl_drv_4 x 16 rows: far end rise 2211 ps, fall 691 ps (10-90 %), delay 1132 ps
* ff 1.2 V ctrl_drv_4 x 64 rows: far end rise 8782 ps, fall 2679 ps (10-90 %), delay 4129 ps
* ff 1.2 V ctrl_drv_16 x 16 rows: far end rise 641 ps, fall 272 ps (10-90 %), delay 409 ps
* ff 1.2 V ctrl_drv_16 x 64 rows: far end rise 2487 ps, fall 952 ps (10-90 %), delay 1232 ps
* sf 1.8 V: EN pin C cmmf_carry 4.72 fF, cmmf_sum 3.55 fF, pulsegen 3.98 fF, enable 5.58 fF; row 18.4 fF with wire
* sf 1.8 V ctrl_drv_4 x 16 rows: far end rise 1481 ps, fall 510 ps (10-90 %), delay 716 ps
* sf 1.8 V ctrl_drv_4 x 64 rows: far end rise 5911 ps, fall 2016 ps (10-90 %), delay 2666 ps
* sf 1.8 V ctrl_drv_16 x 16 rows: far end rise 447 ps, fall 208 ps (10-90 %), delay 253 ps
* sf 1.8 V ctrl_drv_16 x 64 rows: far end rise 1773 ps, fall 795 ps (10-90 %), delay 812 ps
* sf 1.2 V: EN pin C cmmf_carry 4.35 fF, cmmf_sum 3.30 fF, pulsegen 3.73 fF, enable 5.15 fF; row 17.1 fF with wire
* sf 1.2 V ctrl_drv_4 x 16 rows: far end rise 3532 ps, fall 718 ps (10-90 %), delay 1837 ps
* sf 1.2 V ctrl_drv_4 x 64 rows: far end rise 13969 ps, fall 2673 ps (10-90 %), delay 6855 ps
* sf 1.2 V ctrl_drv_16 x 16 rows: far end rise 997 ps, fall 310 ps (10-90 %), delay 610 ps
* sf 1.2 V ctrl_drv_16 x 64 rows: far end rise 3790 ps, fall 962 ps (10-90 %), delay 1946 ps
* fs 1.8 V: EN pin C cmmf_carry 4.95 fF, cmmf_sum 3.70 fF, pulsegen 4.13 fF, enable 5.74 fF; row 19.1 fF with wire
* fs 1.8 V ctrl_drv_4 x 16 rows: far end rise 1232 ps, fall 600 ps (10-90 %), delay 588 ps
* fs 1.8 V ctrl_drv_4 x 64 rows: far end rise 4933 ps, fall 2395 ps (10-90 %), delay 2136 ps
* fs 1.8 V ctrl_drv_16 x 16 rows: far end rise 386 ps, fall 227 ps (10-90 %), delay 227 ps
* fs 1.8 V ctrl_drv_16 x 64 rows: far end rise 1549 ps, fall 884 ps (10-90 %), delay 691 ps
* fs 1.2 V: EN pin C cmmf_carry 4.68 fF, cmmf_sum 3.52 fF, pulsegen 3.93 fF, enable 5.38 fF; row 18.1 fF with wire
* fs 1.2 V ctrl_drv_4 x 16 rows: far end rise 2168 ps, fall 995 ps (10-90 %), delay 1160 ps
* fs 1.2 V ctrl_drv_4 x 64 rows: far end rise 8599 ps, fall 3883 ps (10-90 %), delay 4098 ps
* fs 1.2 V ctrl_drv_16 x 16 rows: far end rise 635 ps, fall 352 ps (10-90 %), delay 451 ps
* fs 1.2 V ctrl_drv_16 x 64 rows: far end rise 2444 ps, fall 1240 ps (10-90 %), delay 1254 ps
* ss@125 1.8 V: EN pin C cmmf_carry 4.94 fF, cmmf_sum 3.69 fF, pulsegen 4.10 fF, enable 5.75 fF; row 19.0 fF with wire
* ss@125 1.8 V ctrl_drv_4 x 16 rows: far end rise 1448 ps, fall 737 ps (10-90 %), delay 696 ps
* ss@125 1.8 V ctrl_drv_4 x 64 rows: far end rise 5779 ps, fall 2929 ps (10-90 %), delay 2518 ps
* ss@125 1.8 V ctrl_drv_16 x 16 rows: far end rise 447 ps, fall 268 ps (10-90 %), delay 266 ps
* ss@125 1.8 V ctrl_drv_16 x 64 rows: far end rise 1762 ps, fall 1021 ps (10-90 %), delay 796 ps
* ss@125 1.2 V: EN pin C cmmf_carry 4.68 fF, cmmf_sum 3.52 fF, pulsegen 3.92 fF, enable 5.42 fF; row 18.1 fF with wire
* ss@125 1.2 V ctrl_drv_4 x 16 rows: far end rise 2472 ps, fall 1147 ps (10-90 %), delay 1315 ps
* ss@125 1.2 V ctrl_drv_4 x 64 rows: far end rise 9784 ps, fall 4476 ps (10-90 %), delay 4655 ps
* ss@125 1.2 V ctrl_drv_16 x 16 rows: far end rise 721 ps, fall 401 ps (10-90 %), delay 503 ps
* ss@125 1.2 V ctrl_drv_16 x 64 rows: far end rise 2749 ps, fall 1402 ps (10-90 %), delay 1405 ps
* ff@-40 1.8 V: EN pin C cmmf_carry 4.79 fF, cmmf_sum 3.59 fF, pulsegen 4.04 fF, enable 5.63 fF; row 18.6 fF with wire
* ff@-40 1.8 V ctrl_drv_4 x 16 rows: far end rise 1265 ps, fall 446 ps (10-90 %), delay 610 ps
* ff@-40 1.8 V ctrl_drv_4 x 64 rows: far end rise 5063 ps, fall 1780 ps (10-90 %), delay 2276 ps
* ff@-40 1.8 V ctrl_drv_16 x 16 rows: far end rise 388 ps, fall 187 ps (10-90 %), delay 219 ps
* ff@-40 1.8 V ctrl_drv_16 x 64 rows: far end rise 1560 ps, fall 737 ps (10-90 %), delay 707 ps
* ff@-40 1.2 V: EN pin C cmmf_carry 4.42 fF, cmmf_sum 3.35 fF, pulsegen 3.79 fF, enable 5.19 fF; row 17.3 fF with wire
* ff@-40 1.2 V ctrl_drv_4 x 16 rows: far end rise 2767 ps, fall 629 ps (10-90 %), delay 1417 ps
* ff@-40 1.2 V ctrl_drv_4 x 64 rows: far end rise 10970 ps, fall 2384 ps (10-90 %), delay 5247 ps
* ff@-40 1.2 V ctrl_drv_16 x 16 rows: far end rise 787 ps, fall 267 ps (10-90 %), delay 487 ps
* ff@-40 1.2 V ctrl_drv_16 x 64 rows: far end rise 3030 ps, fall 873 ps (10-90 %), delay 1527 ps

Failing checks:

    FAIL drive ctrl_drv_4 16 ff 1.8: far-end transition rise 1239 fall 496 ps > 250 ps
    FAIL drive ctrl_drv_4 64 ff 1.8: far-end transition rise 4965 fall 1986 ps > 250 ps
    FAIL drive ctrl_drv_16 16 ff 1.8: far-end transition rise 385 fall 201 ps > 250 ps
    FAIL drive ctrl_drv_16 64 ff 1.8: far-end transition rise 1550 fall 797 ps > 250 ps
    FAIL drive ctrl_drv_4 16 ff 1.2: far-end transition rise 2211 fall 691 ps > 750 ps
    FAIL drive ctrl_drv_4 64 ff 1.2: far-end transition rise 8782 fall 2679 ps > 750 ps
    FAIL drive ctrl_drv_16 64 ff 1.2: far-end transition rise 2487 fall 952 ps > 750 ps
    FAIL drive ctrl_drv_4 16 sf 1.8: far-end transition rise 1481 fall 510 ps > 250 ps
    FAIL drive ctrl_drv_4 64 sf 1.8: far-end transition rise 5911 fall 2016 ps > 250 ps
    FAIL drive ctrl_drv_16 16 sf 1.8: far-end transition rise 447 fall 208 ps > 250 ps
    FAIL drive ctrl_drv_16 64 sf 1.8: far-end transition rise 1773 fall 795 ps > 250 ps
    FAIL drive ctrl_drv_4 16 sf 1.2: far-end transition rise 3532 fall 718 ps > 750 ps
    FAIL drive ctrl_drv_4 64 sf 1.2: far-end transition rise 13969 fall 2673 ps > 750 ps
    FAIL drive ctrl_drv_16 16 sf 1.2: far-end transition rise 997 fall 310 ps > 750 ps
    FAIL drive ctrl_drv_16 64 sf 1.2: far-end transition rise 3790 fall 962 ps > 750 ps
    FAIL drive ctrl_drv_4 16 fs 1.8: far-end transition rise 1232 fall 600 ps > 250 ps
    FAIL drive ctrl_drv_4 64 fs 1.8: far-end transition rise 4933 fall 2395 ps > 250 ps
    FAIL drive ctrl_drv_16 16 fs 1.8: far-end transition rise 386 fall 227 ps > 250 ps
    FAIL drive ctrl_drv_16 64 fs 1.8: far-end transition rise 1549 fall 884 ps > 250 ps
    FAIL drive ctrl_drv_4 16 fs 1.2: far-end transition rise 2168 fall 995 ps > 750 ps
    FAIL drive ctrl_drv_4 64 fs 1.2: far-end transition rise 8599 fall 3883 ps > 750 ps
    FAIL drive ctrl_drv_16 64 fs 1.2: far-end transition rise 2444 fall 1240 ps > 750 ps
    FAIL drive ctrl_drv_4 16 ss@125 1.8: far-end transition rise 1448 fall 737 ps > 250 ps
    FAIL drive ctrl_drv_4 64 ss@125 1.8: far-end transition rise 5779 fall 2929 ps > 250 ps
    FAIL drive ctrl_drv_16 16 ss@125 1.8: far-end transition rise 447 fall 268 ps > 250 ps
    FAIL drive ctrl_drv_16 64 ss@125 1.8: far-end transition rise 1762 fall 1021 ps > 250 ps
    FAIL drive ctrl_drv_4 16 ss@125 1.2: far-end transition rise 2472 fall 1147 ps > 750 ps
    FAIL drive ctrl_drv_4 64 ss@125 1.2: far-end transition rise 9784 fall 4476 ps > 750 ps
    FAIL drive ctrl_drv_16 64 ss@125 1.2: far-end transition rise 2749 fall 1402 ps > 750 ps
    FAIL drive ctrl_drv_4 16 ff@-40 1.8: far-end transition rise 1265 fall 446 ps > 250 ps
    FAIL drive ctrl_drv_4 64 ff@-40 1.8: far-end transition rise 5063 fall 1780 ps > 250 ps
    FAIL drive ctrl_drv_16 16 ff@-40 1.8: far-end transition rise 388 fall 187 ps > 250 ps
    FAIL drive ctrl_drv_16 64 ff@-40 1.8: far-end transition rise 1560 fall 737 ps > 250 ps
    FAIL drive ctrl_drv_4 16 ff@-40 1.2: far-end transition rise 2767 fall 629 ps > 750 ps
    FAIL drive ctrl_drv_4 64 ff@-40 1.2: far-end transition rise 10970 fall 2384 ps > 750 ps
    FAIL drive ctrl_drv_16 16 ff@-40 1.2: far-end transition rise 787 fall 267 ps > 750 ps
    FAIL drive ctrl_drv_16 64 ff@-40 1.2: far-end transition rise 3030 fall 873 ps > 750 ps

## Runs: 36 in 10.5 min with 2 at a time, ngspice peak 263 MB

| bench | corner | VDD | minutes | ngspice peak MB |
|---|---|---|---|---|
| trim at the corners | ff | 1.8 | 0.5 | 262 |
| trim at the corners | ff | 1.2 | 0.9 | 262 |
| trim at the corners | sf | 1.8 | 0.4 | 262 |
| trim at the corners | sf | 1.2 | 0.8 | 262 |
| trim at the corners | fs | 1.8 | 0.6 | 262 |
| trim at the corners | fs | 1.2 | 0.7 | 262 |
| trim at the corners | ss@125 | 1.8 | 0.5 | 262 |
| trim at the corners | ss@125 | 1.2 | 0.6 | 262 |
| trim at the corners | ff@-40 | 1.8 | 0.6 | 262 |
| trim at the corners | ff@-40 | 1.2 | 0.7 | 262 |
| trim supply sweep | tt | 1.0 | 2.7 | 263 |
| trim supply sweep | tt | 1.2 | 0.7 | 262 |
| trim supply sweep | tt | 1.4 | 0.7 | 262 |
| trim supply sweep | tt | 1.6 | 0.5 | 262 |
| trim supply sweep | tt | 1.8 | 0.6 | 262 |
| trim supply sweep | tt | 1.95 | 0.5 | 262 |
| pulsegen / enable | ff | 1.8 | 0.3 | 113 |
| ctrl_drv | ff | 1.8 | 0.4 | 110 |
| pulsegen / enable | ff | 1.2 | 0.5 | 113 |
| ctrl_drv | ff | 1.2 | 0.6 | 110 |
| pulsegen / enable | sf | 1.8 | 0.3 | 113 |
| ctrl_drv | sf | 1.8 | 0.4 | 110 |
| pulsegen / enable | sf | 1.2 | 0.6 | 113 |
| ctrl_drv | sf | 1.2 | 0.7 | 110 |
| pulsegen / enable | fs | 1.8 | 0.2 | 112 |
| ctrl_drv | fs | 1.8 | 0.4 | 110 |
| pulsegen / enable | fs | 1.2 | 0.5 | 113 |
| ctrl_drv | fs | 1.2 | 0.6 | 110 |
| pulsegen / enable | ss@125 | 1.8 | 0.3 | 113 |
| ctrl_drv | ss@125 | 1.8 | 0.4 | 110 |
| pulsegen / enable | ss@125 | 1.2 | 0.5 | 113 |
| ctrl_drv | ss@125 | 1.2 | 0.6 | 110 |
| pulsegen / enable | ff@-40 | 1.8 | 0.3 | 113 |
| ctrl_drv | ff@-40 | 1.8 | 0.4 | 110 |
| pulsegen / enable | ff@-40 | 1.2 | 0.5 | 113 |
| ctrl_drv | ff@-40 | 1.2 | 0.7 | 110 |
