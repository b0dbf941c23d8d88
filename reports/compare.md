# `ixslice compare add16`: the kit side and our array

> **Stale:** the table below was typed from the run at d4e361c, before issue 12's leaves. Issue 13's
> run (`ixslice compare add16 --corners tt,ss` at 05017ef, 1 h 52 min on 2 cores) gave our array
> 4444.26 um^2, tt EN->CO 18208 ps, 31490 fJ/add, ss EN->CO 34272 ps, and its tt bench failed (S13-S15
> not reset at the period's end); the kit side was unchanged (5939 / 9193 ps, 783 / 621 fJ). Issue 17
> makes this file generated (reports/unmet.md).

`ixslice compare add16 --corners tt,ss` (= `make compare-table`, checks/compare.mk) puts the same
16-bit ripple adder (tests/cases/add16/add16.v, an explicit full-adder chain) through the kit flow
and measures the routed layout. Our side is the bit-sliced self-timed array
`ixslice array add16 --bits 16 --slice cmmf --timing dly_trim` (docs/array.md), measured by `make
compare-array` (= `make array-add16`: DRC, LVS, R+C extraction, checks/sim/array_adder_bench.py) into
build/compare/add16/array_{area.txt,tt.json,ss.json}.

## Method
- **Flow**: ORFS sky130hd (FLOW_HOME=/opt/orfs/flow), no port buffers (`DONT_BUFFER_PORTS=1`),
  30 % core utilisation (at 50 % the core is too narrow for the platform's met4 straps), 5 ns virtual
  clock. Yosys maps the chain to 16 `sky130_fd_sc_hd__fa_1`; the resizer upsizes 15 of them to `fa_2`.
- **Extraction**: final GDS, Magic R+C (checks/rc_extract.tcl, the recipe checks/pex.tcl uses for the
  leaves): 76 cell instances, 4051 R, 3539 C, ports A[15:0] B[15:0] CI S[15:0] CO and VDD/VSS.
- **Simulation** (compare/adder_bench.py, one ngspice run per corner, 38 vectors): tt = 25 C 1.8 V,
  ss = 100 C 1.6 V (the Liberty views' corners); every input an ideal source with 100 ps edges,
  5 fF on every output, one vector per 8 ns (tt) / 16 ns (ss), KLU, time step <= 20 ps.
  - carry chain: A=5555 B=AAAA and A=AAAA B=5555 (every bit propagates), CI 0->1->0; 50 % to 50 %;
    the worst of the four CI edges.
  - energy per add: VDD x supply charge over each of 32 random vectors (random.Random(2026)),
    averaged; includes leakage over the period, not the energy of the input sources.
  - correctness: at the end of every period each output is < 0.2 or > 0.8 VDD and {CO,S} = A+B+CI.
- **Area**: OpenROAD on 6_final.odb (compare/kit_area.tcl); ORFS's own report line for reference.

## Measured (this machine, run 2026-12-16; our column re-run on the current leaves, 04fee64)

| | kit: sky130_fd_sc_hd via ORFS | ixslice array |
|---|---|---|
| die area | 1345.06 um^2 | 4404.22 um^2 (101.20 x 43.52 um, no IO ring) |
| core area (= all cells incl. 13 taps and fill) | 963.42 um^2 | 4404.22 um^2 (incl. 112 taps and the timing leaves) |
| logic cells (15 fa_2 + 1 fa_1) | 357.84 um^2 (ORFS report: 374 um^2 with taps) | 1141.09 um^2 (16 cmmf_carry + cmmf_sum) |
| tt 1.8 V: carry chain (kit CI->CO; array EN->CO, A = ~B, CI = 1) | 5939 ps (CI fall; CI rise 3692-3698 ps) | 16614 ps |
| tt 1.8 V: to S15 (kit CI->S15; array EN->S15) | 6085 ps (CI rise 3910-3943 ps) | 17643 ps |
| tt 1.8 V: completion (array EN->DONE) | - | 17108 ps |
| tt 1.8 V: energy per add | 783 fJ (257-1359 fJ over the 32 vectors) | 30704 fJ (8 random vectors) |
| ss 1.6 V 100 C: CI->CO / EN->CO, worst | 9193 ps (CI rise 6080-6087 ps) | 31512 ps |
| ss 1.6 V 100 C: CI->S15 / EN->S15, worst | 9441 ps | 34238 ps |
| ss 1.6 V 100 C: completion (array EN->DONE) | - | 32361 ps |
| ss 1.6 V 100 C: energy per add | 621 fJ (204-1126 fJ) | not measured (2 carry-chain vectors, no random ones) |
| all vectors correct | yes (tt and ss, 38 vectors) | yes (tt 14 vectors, ss 2) |

Our array's bench (checks/sim/array_adder_bench.py): the same vector list (compare/adder_bench.py), of
which the first 14 at tt (the 6 carry-chain vectors + 8 random) and 2 at ss; the same ideal 100 ps
inputs and 5 fF per output. The add is self-timed: A, B, CI switch while EN is low, the add starts on
EN rising (so the delays are from EN, not CI; they hardly depend on the data: every stage waits for its
replica), EN stays high 21 ns and low 9 ns at tt (period 30 ns); energy per add = VDD x supply charge
over a whole period (evaluate + reset). Every output is checked against A+B+CI before EN falls, and low
after the reset; DONE must rise. The tt bench took about 115 min of one core (ngspice, one thread), the
ss bench with 2 vectors about 30 min.

Against the kit, the array is 3.3x the die area, 2.8x the carry-chain delay and 39x the energy per add
at tt 1.8 V; at ss 100 C 1.6 V it now completes (3.4x the kit's CI->CO). Since the first run (3243
um^2, 14.6 ns, 20.2 pJ, stalled at ss) the leaves grew so that the self-timed chain works at ss:
cmmf_sum for its swing (15.18 um), the carry's pulsegen to eleven stages, and every sum got its own
pulsegen_sum (a pulse ~2.8x longer, docs/array.md). That bought the ss corner with area (+36 %), time
(+14 %) and energy (+52 %, the long sum pulse costs static current in the sums that do not flip). Where
the time goes: each stage waits for the enable's replica plus the matched delay before the next starts,
about 1.0 ns per bit at tt; the current-mode halves draw a ratioed current for the whole evaluate pulse,
and every bit runs two pulse generators, an enable and a delay line on every add, whatever the data.
The TDC of phase 2 reads add4's completion from the same leaves (docs/tdc.md).

Damaged input: the extracted netlist with the COUT pin of one full adder (Xsky130_fd_sc_hd__fa_2_2)
cut off its net fails the tt bench (68 wrong output bits), so `compare-kit-dmg` passes.

## Cost, and why it is not in `make check`
One run (wall under a load average of ~30 on 8 cores; CPU): ORFS 235 s / 359 s, extraction 6 s / 6 s,
ngspice tt 866 s / 495 s, ss 1035 s / 785 s: about 27 CPU-minutes, far above the 5-minute budget.
The simulation is the long pole (~50 ms per time point on the 7.6 k-element R+C netlist; a 100 ps
step would be 4x faster but moved the delays by ~140 ps). So `compare-kit` and `compare-kit-dmg`
are separate targets, not part of `make check`.

## Weak points
- Our array is measured on 14 (tt) of the 38 vectors (8 random for the energy, against the kit's 32).
- The kit's carry chain is slow on fall (CI fall 5.9 ns vs rise 3.7 ns at tt); measured, not explained.
- Energy counts only the VDD supply, not the input drivers; with ideal sources the input gate charge is
  drawn from the sources, the same rule applies to both sides.
- The ORFS result depends on the 5 ns clock (it upsized to fa_2); a relaxed clock would give fa_1 only.
- The bench has no per-corner delay bound: correctness is the check; delays and energy are reported.
