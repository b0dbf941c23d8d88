# checks/sim: logic benches (ngspice + Icarus)

- `logic_bench.py --cell C --netlist F --corner tt|ss --vdd V [--out DIR] [--check-swing] [--pw NS] [--cload FF]`.
  It prints one line, `PASS sim C corner vdd` or `FAIL sim ...: vectors`, and exits 0/1. Details go to stderr.
  It works on `cells/C.sch.spice` and on `build/work/C/pex/C.rc.spice`. The subckt is connected by port
  name, VSUBS goes to VGND, and a missing VPB/VNB is accepted (merged in extraction).
  - Loads are 5 fF on every output.
  - Cells with no logic get a DC test: |I| < 10 nA from each supply.
  - A run takes about 4-5 s, almost all of it the kit model load.
- `run_all.py [--source sch|pex]`: every leaf at tt 1.8 V and ss 1.6 V.
- `damage.py --netlist F`: runs the cmmf_carry damage variants and checks that the bench catches them.
  - Expected FAIL: precharge cut, PC<->A, EN<->PC, CO<->CON.
  - Expected PASS (controls): A<->B, permuted port order.
- `cmmf_sweep.py keeper|ratio|pulse|vdd`: the sizing sweeps quoted in docs/cmmf_carry.md.
