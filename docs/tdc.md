# The delay-line TDC (phase 2)

A time-to-digital converter built from the adder's own matched-delay leaf, measuring the
self-timed adder's completion time (EN -> DONE) after extraction.

```
ixslice leaf tdc_latch -o build/mag/tdc_latch.mag
ixslice array tdc48 --bits 48 --slice tdc --timing dly_trim -o build/array/tdc48.mag
make tdc            # the bench at tt (also in make check), ss27 (ss 27 C 1.6 V) and ss (100 C 1.6 V), reports/tdc_curve.png
```

## Structure (src/array/tdc.cpp)

One tap per row, 2.72 um rows as every array (docs/array.md), 48 rows + one driver row:

| row | leaves | nets |
|---|---|---|
| 0 .. N-1 | `tap dly_trim_1_2_4 tap tdc_latch tap` | D: IN = TAP<i-1> (TAP<-1> = pin START), OUT = TAP<i>, T0..T2; L: D = TAP<i>, STOP = STOPi, Q = pin Q<i> |
| N | `tap fill.. ctrl_drv_4 fill.. tap` (the driver mirrored in x) | A = pin STOP, X = STOPi |

* **Data runs up the column**: TAP<i> leaves row i by a riser in a tap column (the tap left of the
  latch above even rows, the leftmost tap above odd rows) to the next row's IN, routed by the
  array's track router like the adder's EN chain.
* **Control at right angles**: STOPi is one vertical met2 line from the driver's X down through
  every row, landing on each latch's STOP pin; T0..T2 are vertical lines through every delay leaf
  (pins at the bottom), as in the adder. START, STOP, T0..T2 and Q0..Q47 are met2 pins.
* tdc48 is 25.76 x 133.28 um (3433 um^2). The latch is landed after the STOP line: its D and Q landings keep
  m2.2 from the line itself (0.2 um), not from a stub's band.

The delay leaf is dly_trim_1_2_4 unchanged (trim code 0 in the benches): the TDC's step is the
adder's matched delay plus the latch's D load and the array wiring, and the same trim bits move it.

## tdc_latch (src/cells/tdc_latch.cpp, cells/tdc_latch.sch.spice)

Transparent while STOP is low, holds from STOP rising. 14 transistors (nfet_01v8_lvt, pfet_01v8,
L 0.15): INVS STOP -> SB; clocked inverter D -> XB (pfet stack D/STOP, nfet stack SB/D); INVF
XB -> QF; clocked feedback QF -> XB; INVO XB -> Q. 7.82 x 2.72 um (17 sites), width proven minimal.

The first version (12T) fed back from Q itself: with Q's 5 fF in the regenerative loop, a tap that
switched as STOP rose took ~450 ps to resolve in the array and the bench read such bits between
0.2 and 0.8 VDD. INVO takes the output out of the loop.

Leaf checks as every leaf (Magic and KLayout DRC between taps, LVS, R+C, XOR against the kit:
nearest dlrbn_1), logic bench at tt 1.8 V and ss 1.6 V (checks/sim/logic_bench.py: transparent both
ways, and a hold of each value against a D change while STOP is high), damaged copies (spacing,
D's contact, D and STOP swapped, the SB node cut). Views: LEF, and Liberty with a `latch` group
(as the kit's dlxtn: D -> Q combinational, STOP -> Q falling_edge, setup/hold of D to STOP rising,
3x3, min_pulse_width of STOP low; views/README.md); in the ixblk block it samples the delayed enable on the carry's CO.

## Bench (checks/sim/tdc_bench.py, bounds stated there before measuring)

Extracted R+C netlist of tdc48 (flat: 2074 devices, 20586 resistors), 5 fF on every Q.

* **Transfer curve**, one transient: START rises once (100 ps edge, as the adder's EN); STOP samples
  the running line every 1.5 ns (x1.4 at ss27; 250 ps edges, about the 20-80 % time of the adder's
  DONE), the word read 850 ps after STOP's 50 % point, before it falls and the latches follow their
  taps again. Every word must be a thermometer code, the code must not fall, the sweep must reach
  N - 2, and the codes inside the range must lie within 1.0 LSB of their linear fit.
* **Completion**: the extracted add4 and tdc48 in one deck; EN drives START, DONE drives STOP
  (through the TDC's ctrl_drv_4), one full-ripple vector (A = 0101, B = ~A, CI = 1). The TDC's
  reading offset + code x LSB must lie within 1.0 LSB of the EN -> DONE time on the waveform, and
  the adder's sum must be right. (The fit runs through the sampled codes, which are the floor of
  the time in steps, so its offset lies half a step after the first threshold already: offset +
  code x LSB is the middle of the code's interval. A first version added another half step and
  read +0.89 / +0.54 LSB high.)
* **Damaged copy** (`dmg-tdc`, in make check): Q5 and Q9 swapped on the netlist; one sample at
  7.3 steps must show the bubble (it reads 1111101111000..).

Measured (2026-12-17, make tdc, the leaves with the HVTP band of issue 12: pfets 0.86 um, dly_trim
nfets 0.50/0.48 um, so every tap is slower than before, 157.9 -> 196.6 ps at tt):

| corner | LSB | offset | INL | range | add4 EN -> DONE: TDC | waveform | error |
|---|---|---|---|---|---|---|---|
| tt 25 C 1.8 V | 196.6 ps | -286.4 ps | 0.39 LSB | 9.44 ns | code 24 = 4433 ps | 4494 ps | -0.31 LSB |
| ss 27 C 1.6 V | 300.0 ps | -504.0 ps | 0.00 LSB | 14.40 ns | code 26 = 7296 ps | 7250 ps | +0.15 LSB |
| ss 100 C 1.6 V | 291.7 ps | -533.5 ps | 0.37 LSB | 14.00 ns | code 31 = 8508 ps | 8452 ps | +0.19 LSB |

Before the band (2026-12-16): tt LSB 157.9 ps, add4 EN -> DONE 4125 ps; ss 27 C 233.3 ps / 6824 ps;
ss 100 C 225.7 ps / 7839 ps. The bench's nominal tap delay (the sweep's span, not a bound) went
165/270/225 -> 200/305/320 ps with it: the sweep must reach code 46.

![transfer curves and the completion readings](../reports/tdc_curve.png)

The offset is negative: the latches close about 0.3-0.5 ns after STOP's 50 % point (the driver
and the line). The step at tt is 197 ps against the bare leaf's 126 ps (datasheet): the latch's
D and the array wiring load every tap.

## What is weak

* The curve has 6 samples (every ~9 codes): it proves monotonic thermometer codes and the linear
  fit there. The DNL of every step comes from the same transient instead: the 50 % crossing of
  each tap (the latch's D node, found by walking the delay line from START), DNL_k = W_k / mean - 1
  for codes 1..47, goal |DNL| <= 0.5 LSB (DNL_GOAL in checks/sim/tdc_bench.py; a miss goes to the
  unmet list through `--unmet`). tt: codes 1-46 within -0.009..+0.017 LSB, code 47 -0.22 LSB (the
  last tap drives only its latch). The waveform is saved every 20 ps at most, so steps below
  ~0.02 LSB are at the limit of what this resolves.
* The calibration uses a linear STOP edge with DONE's 20-80 % time; DONE's edge is not linear, and
  the tt reading is +0.39 LSB high (ss27 +0.04). One vector only: EN -> DONE hardly depends on the
  data in this self-timed adder (every stage waits for its replica), so more vectors would show
  the same time.
* No low-supply (1.2 V) or ff run of the TDC, no trim-code sweep of the TDC step (the leaf's trim is
  characterised alone, reports/datasheet/dly_trim_1_2_4.md). At ss the step is smaller at 100 C
  (225.7 ps) than at 27 C (233.3 ps): measured, not explained.
* The latch's datasheet (reports/datasheet/tdc_latch.md, `make latch-datasheet`) compares Liberty
  tables, ours against the kit's dlxtn_1, not one bench: it is 42 % larger, its D -> Q rise is
  faster (190 against 354 ps at tt) and it leaks 0.34 nW against 0.008 nW at tt (lvt nfets); at
  ss 100 C the kit's leaks more (12.8 against 2.4 nW).
