# ORFS sky130hd config of the 16-bit ripple adder (kit side of `ixslice compare add16`,
# run by checks/compare.mk into build/compare/add16/orfs):
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<abs>/tests/cases/add16/config.mk WORK_HOME=<abs>/build/compare/add16/orfs
# Kit cells only, no port buffers (the block is the adder alone, as the array is). The die
# follows from 30 % core utilisation (square core, 2 um margin; at 50 % the core is too narrow
# for the platform PDN: met4 straps need 28.8 um); the 5 ns virtual clock lets
# the resizer upsize the carry chain.
ADD16 := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export DESIGN_NAME = add16
export DESIGN_NICKNAME = add16
export PLATFORM = sky130hd
export VERILOG_FILES = $(ADD16)/add16.v
export SDC_FILE = $(ADD16)/add16.sdc
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.65
export DONT_BUFFER_PORTS = 1
