# ORFS sky130hd config of the useradd block: a user design that instantiates ixslice cells, on the
# platform's defaults (kit tap and fill cells, no tapcell/fill/dont_use overrides of kit cells).
# Run by views/userblk.mk (`make -f views/views.mk useradd-check`):
#   cd build/userblk/orfs && make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<abs>/tests/cases/useradd/config.mk \
#        WORK_HOME=<abs>/build/userblk/orfs IX=<repo root> [UA_LIB=<Liberty>]
# Needs lef/ixslice.lef, lib/ixslice_tt_025C_1v80.lib and build/views/gds/*.gds (Magic gds write).
IX ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../../..)
# the ixslice Liberty (UA_LIB: another copy, e.g. the damaged one of the ctrl_drv keep test)
UA_LIB ?= $(IX)/lib/ixslice_tt_025C_1v80.lib
export DESIGN_NAME = useradd
export DESIGN_NICKNAME = useradd
export PLATFORM = sky130hd
export VERILOG_FILES = $(IX)/tests/cases/useradd/useradd.v
export SDC_FILE = $(IX)/tests/cases/useradd/useradd.sdc
export ADDITIONAL_LEFS = $(IX)/lef/ixslice.lef
export ADDITIONAL_LIBS = $(UA_LIB)
export ADDITIONAL_GDS = $(wildcard $(IX)/build/views/gds/*.gds)
# our cells are instantiated by name only; synthesis and the resizer must not pick them
export DONT_USE_CELLS += $(shell awk '!/^\#/ && NF {print $$1}' $(IX)/cells/leaves.txt)
export CORE_UTILIZATION = 40
export PRE_IO_PLACEMENT_TCL = $(IX)/tests/cases/useradd/io_pre.tcl
