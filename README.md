# ixslice

A C++17 tool that draws its own SKY130 leaf cells (Magic .mag), solves their
layout with z3, and proves them with the real sign-off tools: Magic and KLayout
DRC, netgen LVS against hand-written schematics, ngspice on the extracted R+C
netlist against Verilog models, and a KLayout XOR against the kit.

## Two commands

```
make            # installs missing system packages (idempotent), builds the tool and every leaf
make check      # every check and every damaged copy; ends with the unmet list and "N passed, N failed"
```

Needs `PDK_ROOT` (default /opt/pdk) with sky130A, and magic, netgen, klayout,
ngspice, iverilog, z3 (libz3-dev) on the machine. `make check` runs its checks
in parallel on all cores; one check reruns alone by its target (see checks/check.mk).

What is not met or not built yet is in one table, reports/unmet.md, which `make check` prints
before its last line. The targets outside `make check` below write what they measure to
build/unmet/; `make unmet-check` then fails on a miss that is not in the table and on a row that
is met now. `make release VERSION=x.y` tags only while the table is empty. Every gate of the
checks and its edge cases are listed in docs/gates.md; the values every flow run uses (SDC,
limits, corners, model files) in docs/spec.md.

Outside `make check` (longer, or not yet passing; each is a row of reports/unmet.md):

```
make corners            # timing leaves at ff/sf/fs/ss@125/ff@-40, supply sweep, 64-bit enable column -> reports/corners/
make datasheets         # adder datasheets beside fa_1 / maj3_1 -> reports/datasheet/
make timing-datasheets  # timing-leaf datasheets beside dlygate4sd3_1
make latch-datasheet    # tdc_latch beside dlxtn_1, from the Liberty files
make trim               # dly_trim code sweep with the rise/fall bound alone (also in make check)
make array-add16        # the 16-bit adder array: DRC, LVS, R+C, self-timed bench at tt and ss
make tdc                # the TDC bench at tt (also in make check), ss 27 C and ss 100 C (docs/tdc.md)
make compare-array      # our column of the compare table (runs array-add16)
make compare-table      # = ixslice compare add16 (kit side), ~27 CPU-min
make bench              # solver time per leaf -> reports/bench.md
make views              # regenerate lef/ixslice.lef and lib/*.lib (make check compares fresh ones with them)
```

## Use

```
ixslice leaf cmmf_carry --pitch 8 -o slices/cmmf_carry.mag
ixslice leaf ctrl_drv --drive 4 -o ctrl_drv_4.mag
ixslice leaf --help          # leaves and options
```

The tool prints the solved width and solve time. The solver's limits are counts (z3 resource
units, `--rlimit`), never seconds, so a busy machine writes the same cell byte for byte. Bad input
(unknown leaf, a pitch that is not a whole number of 0.34 um tracks or is too small, an
unsatisfiable model or one whose first placement exceeds its budget, an unwritable path, no PDK
or another kit than sky130A) gives a one-line error, a non-zero exit and no file. `--drop-rule NAME` is a fault-injection flag: the model reads
that rule as 0, and the checks must catch the result.

```
ixslice array encol16 --bits 16 --slice enable -o build/array/encol16.mag   # leaves from build/mag
```

```
ixslice array add16 --bits 16 --slice cmmf --timing dly_trim -o build/array/add16.mag
```

```
ixslice array tdc48 --bits 48 --slice tdc --timing dly_trim -o build/array/tdc48.mag
```

`ixslice array` tiles leaves into one-bit-per-row blocks with vertical met2 control lines
(docs/array.md): the `enable` column (issue 4's skew proof), the self-timed `cmmf` adder, and the
delay-line `tdc` (phase 2, docs/tdc.md: dly_trim_1_2_4 taps sampled by tdc_latch leaves, measuring
add4's completion time after extraction).

```
ixslice compare add16 --corners tt,ss   # needs PDK_ROOT and FLOW_HOME (ORFS); run from the repo
```
runs `make compare-table` (checks/compare.mk): tests/cases/add16/add16.v through ORFS sky130hd, the final
GDS extracted R+C with Magic, ngspice per corner (carry-chain delay, energy per add, every output checked
against A+B+CI), and prints the table beside our column (`make compare-array`: build/array/add16 through
`make array-add16`, the same kind of bench on its R+C netlist, docs/array.md). The kit side takes
about 27 CPU-minutes (ngspice on the R+C netlist is most of it), so it is not part of `make check` (reports/compare.md).
Each long stage says when it starts and ends and prints at least a line a minute (ORFS's stages, the
extraction, each ngspice run's simulated time, time left and memory). A corner whose ngspice failed (killed at
the 4 GB bound, stopped early) ends in its FAIL line with the reason, and the next run makes it again. ORFS gets
NUM_CORES = make's job count (`MAKEFLAGS=-j2 ixslice compare add16`: 2 make jobs, ORFS on 2 threads).

## Using the cells in your own ORFS block

Add `lef/ixslice.lef`, `lib/ixslice_tt_025C_1v80.lib` and the cells' GDS (`make views`, build/views/gds)
as ADDITIONAL_LEFS / ADDITIONAL_LIBS / ADDITIONAL_GDS, instantiate the cells by name and put them in
DONT_USE_CELLS; kit tap and fill cells are fine beside them (docs/frame.md, "HVTP band").
tests/cases/useradd is such a block (`make -f views/views.mk useradd-check`).

**ctrl_drv survives the flow.** The Liberty gives ctrl_drv_1/4/16 their timing arcs (A -> X,
positive_unate) but no `function`: with X = A, OpenROAD takes a cell for a buffer, and the resizer
(`remove_buffers` in global placement, RSZ-0026; repair_timing's unbuffering) deletes its instances
whatever DONT_USE says. A Liberty `dont_touch` is ignored there, and `set_dont_touch` on the
instances also stops the PDN's global connections. `keep-ctrl-drv__useradd` shows the instance kept
through placement and routing; its damaged copy (the function put back) loses it.

## Layout

| path | what |
|---|---|
| src/rules | rule table (kit rule names) and the slice frame |
| src/geom | rectangles, ports, .mag writer |
| src/solve | the z3 layout model (prose account at the top of placer.cpp) |
| src/cells | one file per leaf recipe; row.cpp draws placed circuits |
| src/array | `ixslice array`: rows of leaves as subcells, met2 landings and lines |
| cells/ | hand-written SPICE schematics and Verilog models |
| checks/ | Magic/KLayout/netgen/ngspice scripts and the check Makefile |
| docs/ | frame.md (pitch, rails, wells, taps), per-leaf rationale |
| compare/ | kit side of `ixslice compare`: extraction, adder bench, table |
| views/ | LEF, Liberty (ngspice characterisation of the R+C netlists), the ORFS block and its checks (views/README.md) |
| lef/, lib/ | committed LEF and Liberty (tt_025C_1v80, ss_100C_1v60); `make views` regenerates them |
| tests/cases/ | test inputs we wrote (ixblk: the routed block with every row cell; useradd: a user's design on the platform's defaults; add16: the compare Verilog) |
| reports/ | benchmark and short reports |

Generated layouts, GDS, extraction output and waveforms live under build/ (git-ignored).

## Tools used in place of those named in the brief

None so far: z3's C++ API is linked directly (`libz3-dev`).
