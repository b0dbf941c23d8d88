# ORFS sky130hd config of the ixblk test block (run by `make views-block`, views/views.mk):
#   cd build/views/orfs && make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<abs>/tests/cases/ixblk/config.mk \
#        WORK_HOME=<abs>/build/views/orfs IX=<repo root> TAP_CELL_NAME=tap
# Needs lef/ixslice.lef, lib/ixslice_tt_025C_1v80.lib and build/views/gds/*.gds (Magic gds write).
IX ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../../..)
export DESIGN_NAME = ixblk
export DESIGN_NICKNAME = ixblk
export PLATFORM = sky130hd
export VERILOG_FILES = $(IX)/tests/cases/ixblk/ixblk.v
export SDC_FILE = $(IX)/tests/cases/ixblk/ixblk.sdc
export ADDITIONAL_LEFS = $(IX)/lef/ixslice.lef
export ADDITIONAL_LIBS = $(IX)/lib/ixslice_tt_025C_1v80.lib
export ADDITIONAL_GDS = $(wildcard $(IX)/build/views/gds/*.gds)
# every ixslice row cell (cells/leaves.txt): only instantiated, never chosen by synthesis
export DONT_USE_CELLS += $(shell awk '!/^\#/ && NF {print $$1}' $(IX)/cells/leaves.txt)
# the kit clkdlybuf4s* carry HVTP that the KLayout deck flags (hvtp.1/hvtp.2) where the flow placed one
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s*
export TAPCELL_TCL = $(IX)/tests/cases/ixblk/tapcell.tcl
export FILL_CELLS = fill_1 fill_2
export DIE_AREA = 0 0 60 60
export CORE_AREA = 8.28 8.16 51.52 51.68
export PLACE_DENSITY = 0.5
export PRE_IO_PLACEMENT_TCL = $(IX)/tests/cases/ixblk/io_pre.tcl
export PRE_FLOORPLAN_TCL = $(IX)/tests/cases/ixblk/pre_floorplan.tcl
export PRE_PDN_TCL = $(IX)/tests/cases/ixblk/pre_pdn.tcl
export POST_PDN_TCL = $(IX)/tests/cases/ixblk/post_pdn.tcl
