# ixslice views: the useradd block (issue 12), a user design that instantiates our cells, through ORFS
# sky130hd on the platform's defaults (kit tap and fill cells, no dont_use of kit cells).
# Included at the end of views/views.mk (uses VW, VB, VR, VW_BUILD, VW_CELLS, VW_LIBNAME_tt, FLOW_HOME):
#   make -f views/views.mk useradd-check | <target>
#
#   useradd-flow        tests/cases/useradd through ORFS to 6_final.gds with our GDS merged (block-flow__useradd)
#   useradd-summary     instance counts and areas of the routed block (build/userblk/block/summary.txt)
#   useradd-drc-magic, useradd-drc-klayout, useradd-lvs   the views-block checks (views/block_check.sh) of its
#                       final GDS: block-drc-magic__useradd, block-drc-klayout__useradd, block-lvs__useradd
#   useradd-keep        every ctrl_drv instance of the Verilog is still in 3_place.odb (after global placement and
#                       its remove_buffers) and in 6_final.odb (keep-ctrl-drv__useradd)
#   useradd-keep-dmg    the same block with a Liberty copy in which those ctrl_drv cells have their buffer function
#                       back (tests/cases/useradd/buflib.py restore), through ORFS to 3_place: PASS when the flow
#                       lost an instance (keep-ctrl-drv-dmg__useradd_buffer_func); FAIL without running ORFS
#                       when the Liberty has no function-less ctrl_drv to damage (no protection to take away)
#   useradd-check       all of the above, then their result lines and useradd-times
#   useradd-times       wall and CPU seconds per step (build/userblk/times/*.txt)
#   useradd-clean       remove build/userblk and the useradd result lines
# Options: UA_LIB=<Liberty> (default the committed tt Liberty) for both runs; UA_NUM_CORES=<n> (ORFS NUM_CORES,
# default ORFS_CORES of views.mk: make's job count).

UA          := useradd
UA_DIR      := tests/cases/$(UA)
UA_CFG      := $(UA_DIR)/config.mk
UA_B        := $(VW_BUILD)/userblk
UA_ORFS     := $(UA_B)/orfs
UA_FINAL    := $(UA_ORFS)/results/sky130hd/$(UA)/base
UA_LOGS     := $(UA_ORFS)/logs/sky130hd/$(UA)/base
UA_DMG      := $(UA_B)/orfs_dmg
UA_T        := $(UA_B)/times
UA_LIB      ?= lib/$(VW_LIBNAME_tt).lib
UA_NUM_CORES ?= $(ORFS_CORES)
# the ctrl_drv cells the Verilog instantiates (the keep test counts their instances)
UA_KEEP     := $(sort $(shell grep -oE '^\s*ctrl_drv_[0-9]+\b' $(UA_DIR)/$(UA).v))
UA_SRC      := $(UA_CFG) $(UA_DIR)/$(UA).v $(UA_DIR)/$(UA).sdc
UA_KEEP_SH  := $(UA_DIR)/keep.sh
UA_DMG_R    := $(VR)/keep-ctrl-drv-dmg__$(UA)_buffer_func.txt

# ORFS in work dir $(1), timed as step $(2), Liberty $(3), ORFS target $(4) (empty: the whole flow); log $(1)/flow.log
# (its stage lines and a line a minute on the terminal)
UA_ORFS_RUN = echo "$(UA) $(2): ORFS sky130hd, NUM_CORES=$(UA_NUM_CORES) (log $(1)/flow.log)" && \
  cd $(1) && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(abspath $(VW))/timed.sh $(abspath $(UA_T)) $(2) \
  $(abspath $(VW))/progress.sh $(abspath $(1))/flow.log "$(UA) $(2)" '$(ORFS_STAGES)' \
  $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath $(UA_CFG)) WORK_HOME=$(abspath $(1)) IX=$(CURDIR) \
  UA_LIB=$(abspath $(3)) NUM_CORES=$(UA_NUM_CORES) $(4)

.PHONY: useradd-flow useradd-summary useradd-drc-magic useradd-drc-klayout useradd-lvs useradd-keep \
        useradd-keep-dmg useradd-check useradd-times useradd-clean

$(UA_FINAL)/6_final.gds: $(VB)/gds/.done lef/ixslice.lef $(UA_LIB) $(UA_SRC)
	@rm -rf $(UA_ORFS) && mkdir -p $(UA_ORFS) $(VR)
	@$(call UA_ORFS_RUN,$(UA_ORFS),orfs_flow,$(UA_LIB),) \
	  || { tail -30 $(abspath $(UA_ORFS))/flow.log; echo "FAIL block-flow $(UA): ORFS failed (see $(UA_ORFS)/flow.log)" \
	       > $(abspath $(VR))/block-flow__$(UA).txt; exit 1; }
	@echo "PASS block-flow $(UA)" > $(VR)/block-flow__$(UA).txt

useradd-flow: $(UA_FINAL)/6_final.gds
	@cat $(VR)/block-flow__$(UA).txt

useradd-summary: $(UA_FINAL)/6_final.gds
	@mkdir -p $(UA_B)/block
	@ODB=$(UA_FINAL)/6_final.odb IX_CELLS="$(VW_CELLS)" $(VW)/timed.sh $(UA_T) block_summary \
	  openroad -no_init -no_splash -exit $(VW)/block_summary.tcl > $(UA_B)/block/summary.log 2>&1 </dev/null \
	  || { cat $(UA_B)/block/summary.log; exit 1; }
	@grep "^BLOCK" $(UA_B)/block/summary.log | tee $(UA_B)/block/summary.txt

useradd-drc-magic: $(UA_FINAL)/6_final.gds
	@BLOCK_TIMES=$(UA_T) $(VW)/block_check.sh drc-magic $< $(UA) $(UA_B)/block $(VR)

useradd-drc-klayout: $(UA_FINAL)/6_final.gds
	@BLOCK_TIMES=$(UA_T) $(VW)/block_check.sh drc-klayout $< $(UA) $(UA_B)/block $(VR)

useradd-lvs: $(UA_FINAL)/6_final.gds
	@BLOCK_TIMES=$(UA_T) $(VW)/block_check.sh lvs $< $(UA) $(UA_B)/block $(VR)

useradd-keep: $(UA_FINAL)/6_final.gds $(UA_KEEP_SH)
	@$(VW)/timed.sh $(UA_T) keep_count $(UA_KEEP_SH) keep-ctrl-drv $(UA) $(VR)/keep-ctrl-drv__$(UA).txt \
	  $(UA_DIR)/$(UA).v $(UA_LOGS)/3_3_place_gp.log $(UA_FINAL)/3_place.odb $(UA_FINAL)/6_final.odb || true

useradd-keep-dmg: $(VB)/gds/.done lef/ixslice.lef $(UA_LIB) $(UA_SRC) $(UA_KEEP_SH) $(UA_DIR)/buflib.py
	@rm -rf $(UA_DMG) && mkdir -p $(UA_DMG) $(VR)
	@if ! python3 $(UA_DIR)/buflib.py restore $(UA_LIB) $(UA_DMG)/buffer_func.lib $(UA_KEEP) > $(UA_DMG)/buflib.log 2>&1; then \
	  echo "FAIL keep-ctrl-drv-dmg $(UA)_buffer_func: cannot damage $(UA_LIB): $(UA_KEEP) not function-less there (no protection to take away)" > $(UA_DMG_R); \
	elif ! ( $(call UA_ORFS_RUN,$(UA_DMG),orfs_place_dmg,$(UA_DMG)/buffer_func.lib,place) ); then \
	  echo "FAIL keep-ctrl-drv-dmg $(UA)_buffer_func: ORFS failed (see $(UA_DMG)/flow.log)" > $(UA_DMG_R); \
	else $(UA_KEEP_SH) --expect-lost keep-ctrl-drv-dmg $(UA)_buffer_func $(UA_DMG_R) $(UA_DIR)/$(UA).v \
	  $(UA_DMG)/logs/sky130hd/$(UA)/base/3_3_place_gp.log $(UA_DMG)/results/sky130hd/$(UA)/base/3_place.odb \
	  > $(UA_DMG)/keep.log; fi
	@cat $(UA_DMG)/buflib.log; if [ -f $(UA_DMG)/keep.log ]; then head -1 $(UA_DMG)/keep.log; fi; cat $(UA_DMG_R)

useradd-check: useradd-summary useradd-drc-magic useradd-drc-klayout useradd-lvs useradd-keep useradd-keep-dmg
	@cat $(VR)/block-flow__$(UA).txt $(VR)/block-drc-magic__$(UA).txt $(VR)/block-drc-klayout__$(UA).txt \
	  $(VR)/block-lvs__$(UA).txt $(VR)/keep-ctrl-drv__$(UA).txt $(UA_DMG_R)
	@$(MAKE) --no-print-directory -f $(VW)/views.mk useradd-times

useradd-times:
	@$(call VW_TIMES_SUM,$(UA_T))

useradd-clean:
	rm -rf $(UA_B)/orfs $(UA_B)/orfs_dmg $(UA_B)/block $(UA_T) $(VR)/block-*__$(UA).txt $(VR)/keep-ctrl-drv*__$(UA)*.txt
