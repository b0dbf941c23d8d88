# `ixslice compare add16`: the kit side

`ixslice compare add16 --corners tt,ss` (= `make compare-table`, checks/compare.mk) puts the same
16-bit ripple adder (tests/cases/add16/add16.v, an explicit full-adder chain) through the kit flow
and measures the routed layout. Our side (the bit-sliced array) plugs in as
build/compare/add16/array_{area.txt,tt.json,ss.json}; until then its column says "n/a (array pending)".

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

## Measured (this machine, run 2026-12-16)

| | kit: sky130_fd_sc_hd via ORFS | ixslice array |
|---|---|---|
| die area | 1345.06 um^2 | n/a (array pending) |
| core area (= all cells incl. 13 taps and fill) | 963.42 um^2 | n/a |
| logic cells (15 fa_2 + 1 fa_1) | 357.84 um^2 (ORFS report: 374 um^2 with taps) | n/a |
| tt 1.8 V: CI->CO, worst | 5939 ps (CI fall; CI rise 3692-3698 ps) | n/a |
| tt 1.8 V: CI->S15, worst | 6085 ps (CI rise 3910-3943 ps) | n/a |
| tt 1.8 V: energy per add | 783 fJ (257-1359 fJ over the 32 vectors) | n/a |
| ss 1.6 V 100 C: CI->CO, worst | 9193 ps (CI rise 6080-6087 ps) | n/a |
| ss 1.6 V 100 C: CI->S15, worst | 9441 ps | n/a |
| ss 1.6 V 100 C: energy per add | 621 fJ (204-1126 fJ) | n/a |
| all 38 vectors correct | yes (tt and ss) | n/a |

Damaged input: the extracted netlist with the COUT pin of one full adder (Xsky130_fd_sc_hd__fa_2_2)
cut off its net fails the tt bench (68 wrong output bits), so `compare-kit-dmg` passes.

## Cost, and why it is not in `make check`
One run (wall under a load average of ~30 on 8 cores; CPU): ORFS 235 s / 359 s, extraction 6 s / 6 s,
ngspice tt 866 s / 495 s, ss 1035 s / 785 s: about 27 CPU-minutes, far above the 5-minute budget.
The simulation is the long pole (~50 ms per time point on the 7.6 k-element R+C netlist; a 100 ps
step would be 4x faster but moved the delays by ~140 ps). So `compare-kit` and `compare-kit-dmg`
are separate targets, not part of `make check`.

## Weak points
- The kit's carry chain is slow on fall (CI fall 5.9 ns vs rise 3.7 ns at tt); measured, not explained.
- Energy counts only the VDD supply, not the input drivers; with ideal sources the input gate charge is
  drawn from the sources, the same rule applies to both sides.
- The ORFS result depends on the 5 ns clock (it upsized to fa_2); a relaxed clock would give fa_1 only.
- The bench has no per-corner delay bound: correctness is the check; delays and energy are reported.
