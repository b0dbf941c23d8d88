# checks/sim: logic benches (ngspice + Icarus)

- `logic_bench.py --cell C --netlist F --corner tt|ss --vdd V [--out DIR] [--check-swing] [--pw NS] [--cload FF]`.
  It prints one line, `PASS sim C corner vdd` or `FAIL sim ...: vectors`, and exits 0/1. Details go to stderr.
  It works on `cells/C.sch.spice` and on `build/work/C/pex/C.rc.spice`. The subckt is connected by port
  name, VSUBS goes to VGND, and a missing VPB/VNB is accepted (merged in extraction).
  - Loads are 5 fF on every output.
  - Cells with no logic get a DC test: |I| < 10 nA from each supply.
  - A run takes about 4-5 s, almost all of it the kit model load.
- `run_all.py [--source sch|pex]`: every leaf at tt 1.8 V and ss 1.6 V.
- `spice.ngspice`: the one ngspice runner, used by every bench. It writes `.spiceinit` (one OpenMP
  thread), adds a `save` line of the vectors the deck's `.control` block reads (`save_measured`: every
  `v(node)`/`i(source)` of its meas, let, print and wrdata lines; a deck with its own `save` is left
  alone), kills a run that passes 4096 MB of resident memory, prints
  `progress ngspice <tag>: N min, t = x of y ns (p %), about m min left, MB` on stderr every minute,
  and returns the run with `reason()`: the exit signal or code, the runner's kill, ngspice's last
  error line and the peak memory, which every failure line quotes.
- `report_stamp.py`: the stamp of every generated report (make target, commit, source hashes) and
  `check`, the `report-fresh__<report>` results of `make check` (docs/gates.md, gate report-fresh).
- `spice.py`: the one SPICE reader (`read_spice`: continuation lines, .subckt ports), port-to-bench
  connection by name (`connect`: VPB/VNB and merged rails, VSUBS, unknown ports left open) and the net
  edits inside one .subckt (`swap_nets`, `cut_net`, `swap_gates`, `scale_width`, `reverse_ports`).
  logic_bench, margins, datasheet, damage, faults and tbench use it.
- `margins.py truth --check-swing`: also bounds the current-summing node (cmmf_carry CON, cmmf_sum SN) in the
  evaluate phases that must not flip: min >= 0.65 VDD, max <= VDD + 0.15 V (docs/cmmf_sum.md).
- `damage.py --cell cmmf_carry|cmmf_sum --netlist F`: runs the damage variants on the extracted netlist and
  checks that the bench catches them.
  - cmmf_carry (logic_bench): FAIL expected for precharge cut, PC<->A, EN<->PC, CO<->CON; PASS for A<->B, permuted ports.
  - cmmf_sum (margins truth --check-swing): FAIL for precharge cut, PS<->A, keeper 15 % narrower (swing only);
    PASS for the same keeper netlist without --check-swing, A<->B, permuted ports.
- `cmmf_sweep.py keeper|ratio|pulse|vdd`: the sizing sweeps quoted in docs/cmmf_carry.md.
- `trim_bench.py --netlist F`: dly_trim, every trim code at tt/ss x 1.8/1.2 V (one ngspice run per
  corner), kit dlygate4sd3_1 beside it; strictly monotonic delay, even steps, |rise-fall| <= 3 % of the
  mean + 2 ps. In `make check` (`trim__dly_trim_1_2_4`); the swapped-bits fault is `timing_faults.py`.
- `wiring_balance.py --log LOG --bound UM [--expect-fail]`: the rise/fall li1 balance the tool prints for
  dly_trim; in `make check` for the library leaf (`wiring__`) and for the leaf solved without
  `--balance` (`dmg-wiring__`, must exceed the bound).
- `corners.py`: `make corners` (outside CI; checks/corners.mk): trim, pulse and drive benches at
  ff/sf/fs and other temperatures ("ss@125"), and a supply sweep -> reports/corners/.
  Corner names "C@T" set `.option temp=T` (tbench.header). One bench run per corner and supply, all
  in one pool of `--jobs` (make's -j) so at most that many ngspice run at once; it streams the
  runner's `progress` lines and prints each run's start and end with an estimate of the time left.
