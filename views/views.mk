# ixslice views: LEF, Liberty (ngspice on extracted R+C), GDS, and the block through ORFS.
# Included by the top Makefile (include views/views.mk); also usable alone from the repo root:
#   make -f views/views.mk views | views-check | <target>
#
#   views          regenerate lef/ixslice.lef and lib/ixslice_{tt_025C_1v80,ss_100C_1v60}.lib (committed)
#   views-check    every check below; each writes build/results/<check>__<subject>.txt
#     views-diff              fresh views (build/views) against the committed ones: numbers within
#                             rel 1% + abs 2e-5 (Liberty: ns, pF, pJ, nW), LEF abs 0.0005 um; text identical
#     views-lef-pins          LEF pin rectangles on drawn geometry of their layer, at their port labels
#     views-lef-pins-dmg      per logic cell, damaged LEF (first signal pin moved 1 um off its shape), and the
#                             unclipped LEF (li1 within ct.2 of the pin's own mcon): PASS when caught
#     views-lef-gds           LEF (committed and fresh) against the Magic GDS ORFS merges: pins and OBS on drawn
#                             geometry of their GDS layer, SIZE = boundary 235/4 at ORIGIN 0 0 (views/lefgds.py)
#     views-lef-gds-dmg       fresh LEF with, per logic cell, the first rect of its first signal pin 0.005 um right,
#                             and per cell SIZE 0.005 um wider: PASS when caught (and the intact LEF passes)
#     views-pin-access        every li1-only signal pin has room for the router's mcon pad; damaged copy caught
#     views-sta               OpenSTA reads each Liberty file with no warning, reports paths through our cells
#     views-resim             per cell and corner, one arc re-simulated off the grid, within 10% of Liberty
#     views-resim-dmg         Liberty copy with ctrl_drv_1 A->X cell_rise halved: PASS when resim catches it
#     views-block             tests/cases/ixblk through ORFS sky130hd (result block-flow), cell counts, areas
#     views-block-drc-magic, views-block-drc-klayout, views-block-lvs   checks of the final GDS
#     useradd-*               tests/cases/useradd, a user's design on the platform's defaults (views/userblk.mk):
#                             the same checks of its final GDS, and every ctrl_drv kept through the flow
#   views-times    wall and CPU seconds per step (build/views/times/*.txt)

VW          := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
VW_BUILD    ?= $(or $(BUILD),build)
VW_MAG      ?= $(or $(MAG),$(VW_BUILD)/mag)
# every row cell of the library (cells/leaves.txt); the logic cells get Liberty timing
VW_CELLS    ?= $(or $(LEAVES),$(shell awk '!/^\#/ && NF {print $$1}' cells/leaves.txt))
VW_PHYS     := tap endcap fill_%
VW_LOGIC    ?= $(filter-out $(VW_PHYS),$(VW_CELLS))
VW_CORNERS  := tt ss
VW_LIBNAME_tt := ixslice_tt_025C_1v80
VW_LIBNAME_ss := ixslice_ss_100C_1v60
VW_REL      ?= 0.01
VW_ABS      ?= 2e-5
PDK_ROOT    ?= /opt/pdk
# the Python with klayout.db (views/lefgds.py)
VW_KPY      ?= $(or $(PYTHON_EXE),python3)
FLOW_HOME   ?= /opt/orfs/flow
# NUM_CORES of every ORFS run (this block, useradd, the compare's kit side): make's job count
include $(VW)/../checks/jobs.mk
ORFS_CORES  := $(JOBS)
# ORFS's stages, from the lines of its log that start them, shown on the terminal as they come (views/progress.sh)
ORFS_STAGES := s|^Running [^ ]+, stage (.+)|stage \1|p; s|.*scripts/synth[.]sh .*/([^/ ]+)[.]log$$|stage \1|p; \
  s|.*/(6_1_merge)[.]log$$|stage \1|p
VW_RC       := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
VW_MAGIC    := magic -dnull -noconsole -rcfile $(VW_RC)
# R+C extraction: the shared checks/pex.tcl if present, else ours (both: env CELL + MAGDIR/WORK)
VW_PEX_TCL  := $(or $(wildcard checks/pex.tcl),$(VW)/pex.tcl)
VB          := $(VW_BUILD)/views
VR          := $(VW_BUILD)/results
VT          := $(VB)/times
VW_TIME      = $(VW)/timed.sh $(VT)
VW_MAGS     := $(foreach c,$(VW_CELLS),$(VW_MAG)/$(c).mag)
VW_LIBS     := $(foreach k,$(VW_CORNERS),lib/$(VW_LIBNAME_$(k)).lib)
VW_FRESH_LIBS := $(foreach k,$(VW_CORNERS),$(VB)/lib/$(VW_LIBNAME_$(k)).lib)
# block
VW_BLK      := ixblk
VW_BLKCFG   := tests/cases/$(VW_BLK)/config.mk
VW_ORFS     := $(VB)/orfs
VW_FINAL    := $(VW_ORFS)/results/sky130hd/$(VW_BLK)/base
VW_BLKW     := $(VB)/block

.PHONY: views views-check views-times views-diff views-lef-pins views-lef-pins-dmg views-lef-gds views-lef-gds-dmg \
        views-pin-access views-sta \
        views-resim views-resim-dmg views-block views-block-drc-magic views-block-drc-klayout \
        views-block-lvs views-clean

# ---- LEF ------------------------------------------------------------------
$(VB)/lef/ixslice.lef: $(VW_MAGS) $(VW)/lef.tcl $(VW)/lefmerge.py $(VW)/lefcheck.py
	@rm -rf $(VB)/lefwork && mkdir -p $(VB)/lefwork $(VB)/lef && cp $(VW_MAGS) $(VB)/lefwork/
	@WORK=$(abspath $(VB)/lefwork) CELLS="$(VW_CELLS)" OUT=$(abspath $(VB)/lef) \
	  $(VW_TIME) lef $(VW_MAGIC) $(VW)/lef.tcl > $(VB)/lef/lef.log 2>&1
	@test $$(grep -c LEF_DONE $(VB)/lef/lef.log) -eq $(words $(VW_CELLS)) || { cat $(VB)/lef/lef.log; exit 1; }
	@python3 $(VW)/lefmerge.py $@ --mag $(VB)/lefwork $(foreach c,$(VW_CELLS),$(VB)/lef/$(c).lef)
	@python3 $(VW)/lefmerge.py $(VB)/lef/unclipped.lef $(foreach c,$(VW_CELLS),$(VB)/lef/$(c).lef)
	@echo "views: $@"

# ---- GDS (Magic gds write, one file per cell, for ORFS) ---------------------
$(VB)/gds/.done: $(VW_MAGS) $(VW)/gds.tcl
	@rm -rf $(VB)/gdswork $(VB)/gds && mkdir -p $(VB)/gdswork $(VB)/gds && cp $(VW_MAGS) $(VB)/gdswork/
	@WORK=$(abspath $(VB)/gdswork) CELLS="$(VW_CELLS)" OUT=$(abspath $(VB)/gds) \
	  $(VW_TIME) gds $(VW_MAGIC) $(VW)/gds.tcl > $(VB)/gdswork/gds.log 2>&1
	@test $$(grep -c GDS_DONE $(VB)/gdswork/gds.log) -eq $(words $(VW_CELLS)) || { cat $(VB)/gdswork/gds.log; exit 1; }
	@touch $@

# ---- R+C extraction of the logic cells ----------------------------------------
$(VB)/pex/%.rc.spice: $(VW_MAG)/%.mag $(VW_PEX_TCL)
	@rm -rf $(VB)/pex/$* && mkdir -p $(VB)/pex/$* && cp $< $(VB)/pex/$*/
	@CELL=$* MAGDIR=$(abspath $(VB)/pex/$*) WORK=$(abspath $(VB)/pex/$*) \
	  $(VW_TIME) pex_$* $(VW_MAGIC) $(VW_PEX_TCL) > $(VB)/pex/$*/pex.log 2>&1 </dev/null
	@test -s $(VB)/pex/$*/$*.rc.spice || { cat $(VB)/pex/$*/pex.log; exit 1; }
	@cp $(VB)/pex/$*/$*.rc.spice $@

# ---- characterisation (one ngspice process per cell and corner) ------------------
define VW_CHAR_T # $(1) cell, $(2) corner
$(VB)/char/$(1)_$(2).json: $(VB)/pex/$(1).rc.spice $(VW)/char.py
	@mkdir -p $(VB)/char
	@$(VW_TIME) char_$(1)_$(2) python3 $(VW)/char.py --cell $(1) --corner $(2) --netlist $$< --out $$@
endef
$(foreach c,$(VW_LOGIC),$(foreach k,$(VW_CORNERS),$(eval $(call VW_CHAR_T,$(c),$(k)))))

define VW_LIB_T # $(1) corner
$(VB)/lib/$(VW_LIBNAME_$(1)).lib: $(foreach c,$(VW_LOGIC),$(VB)/char/$(c)_$(1).json) $(VB)/lef/ixslice.lef $(VW)/mklib.py
	@mkdir -p $(VB)/lib
	@python3 $(VW)/mklib.py --corner $(1) --lef $(VB)/lef/ixslice.lef --json $(VB)/char \
	  --cells "$(VW_CELLS)" --out $$@
	@echo "views: $$@"
endef
$(foreach k,$(VW_CORNERS),$(eval $(call VW_LIB_T,$(k))))

# `views` refreshes the committed files from the fresh ones
views: $(VB)/lef/ixslice.lef $(VW_FRESH_LIBS)
	@mkdir -p lef lib
	@cp $(VB)/lef/ixslice.lef lef/ixslice.lef
	@$(foreach k,$(VW_CORNERS),cp $(VB)/lib/$(VW_LIBNAME_$(k)).lib lib/;)
	@echo "views: lef/ixslice.lef $(VW_LIBS) updated"

# ---- checks ------------------------------------------------------------------
views-diff: $(VB)/lef/ixslice.lef $(VW_FRESH_LIBS)
	@python3 $(VW)/numcmp.py lef/ixslice.lef $(VB)/lef/ixslice.lef --rel 0 --abs 0.0005 \
	  --check views-diff --subject lef --result $(VR)/views-diff__lef.txt || true
	@$(foreach k,$(VW_CORNERS),python3 $(VW)/numcmp.py lib/$(VW_LIBNAME_$(k)).lib $(VB)/lib/$(VW_LIBNAME_$(k)).lib \
	  --rel $(VW_REL) --abs $(VW_ABS) --check views-diff --subject lib_$(k) --result $(VR)/views-diff__lib_$(k).txt || true;)

views-lef-pins: $(VW_MAGS) $(VB)/lef/ixslice.lef
	@python3 $(VW)/lefcheck.py --lef lef/ixslice.lef --mag $(VW_MAG) --cells "$(VW_CELLS)" \
	  --subject ixslice --result $(VR)/lef-pins__ixslice.txt || true

# one damaged LEF per logic cell: its first signal pin moved 1 um right (ctrl_drv_1: pin A)
views-lef-pins-dmg: $(VW_MAGS) $(VB)/lef/ixslice.lef
	@mkdir -p $(VB)/dmg $(VR)
	@$(foreach c,$(VW_LOGIC),python3 $(VW)/damage.py lef-pin-shift lef/ixslice.lef $(VB)/dmg/pin_shift_$(c).lef $(c) - 1.0 && \
	  if python3 $(VW)/lefcheck.py --lef $(VB)/dmg/pin_shift_$(c).lef --mag $(VW_MAG) --cells "$(VW_CELLS)" \
	    --subject dmg --check lef-pins-dmg-raw > $(VB)/dmg/pin_shift_$(c).txt; then \
	  echo "FAIL lef-pins-dmg $(c)_pin_shift: damage not caught" > $(VR)/lef-pins-dmg__$(c)_pin_shift.txt; \
	else echo "PASS lef-pins-dmg $(c)_pin_shift" > $(VR)/lef-pins-dmg__$(c)_pin_shift.txt; fi; \
	  sed -n "s/^FAIL [^:]*: /  lefcheck on the damaged copy: /p" $(VB)/dmg/pin_shift_$(c).txt | cut -c1-160; cat $(VR)/lef-pins-dmg__$(c)_pin_shift.txt;)
	@if python3 $(VW)/lefcheck.py --lef $(VB)/lef/unclipped.lef --mag $(VW_MAG) --cells "$(VW_CELLS)" \
	    --subject dmg --check lef-pins-dmg-raw > $(VB)/dmg/unclipped.txt; then \
	  echo "FAIL lef-pins-dmg unclipped: li1 over own mcons not caught" > $(VR)/lef-pins-dmg__unclipped.txt; \
	else echo "PASS lef-pins-dmg unclipped" > $(VR)/lef-pins-dmg__unclipped.txt; fi; cat $(VR)/lef-pins-dmg__unclipped.txt

# LEF against the GDS ORFS merges (build/views/gds, Magic gds write): the committed LEF and the fresh one
views-lef-gds: $(VB)/gds/.done $(VB)/lef/ixslice.lef
	@rm -f $(VR)/lef-gds__*.txt
	@$(VW_KPY) $(VW)/lefgds.py --lef lef/ixslice.lef --gds $(VB)/gds --cells "$(VW_CELLS)" \
	  --subject ixslice --result $(VR)/lef-gds__ixslice.txt || true
	@$(VW_KPY) $(VW)/lefgds.py --lef $(VB)/lef/ixslice.lef --gds $(VB)/gds --cells "$(VW_CELLS)" \
	  --subject fresh --result $(VR)/lef-gds__fresh.txt || true

# damaged copies of the fresh LEF (written from the same .mag as the GDS): $(1) subject, $(2) damage.py arguments
# (mode, then cell and values; the copy is $(VB)/dmg/lefgds_$(1).lef), $(3) text the FAIL line must hold (the damage,
# not something else, was caught). Judged only when the intact fresh LEF passes.
define VW_LEFGDS_CAUGHT
if [ "$$base" != 0 ]; then echo "FAIL lef-gds-dmg $(1): the intact fresh LEF does not pass lefgds, cannot judge"; \
elif ! python3 $(VW)/damage.py $(word 1,$(2)) $(VB)/lef/ixslice.lef $(VB)/dmg/lefgds_$(1).lef $(wordlist 2,9,$(2)); then \
  echo "FAIL lef-gds-dmg $(1): damage.py $(2) could not damage the LEF"; \
elif $(VW_KPY) $(VW)/lefgds.py --lef $(VB)/dmg/lefgds_$(1).lef --gds $(VB)/gds --check lef-gds-dmg-raw --subject $(1) \
     > $(VB)/dmg/lefgds_$(1).txt; then echo "FAIL lef-gds-dmg $(1): damage not caught"; \
elif ! grep -q "^FAIL .*$(3)" $(VB)/dmg/lefgds_$(1).txt; then echo "FAIL lef-gds-dmg $(1): lefgds failed, but not on '$(3)'"; \
else echo "PASS lef-gds-dmg $(1)"; fi > $(VR)/lef-gds-dmg__$(1).txt; \
sed -n "s/^FAIL [^:]*: /  lefgds on the damaged copy: /p" $(VB)/dmg/lefgds_$(1).txt 2>/dev/null | cut -c1-160; \
cat $(VR)/lef-gds-dmg__$(1).txt;
endef

views-lef-gds-dmg: $(VB)/gds/.done $(VB)/lef/ixslice.lef
	@mkdir -p $(VB)/dmg $(VR) && rm -f $(VB)/dmg/lefgds_* $(VR)/lef-gds-dmg__*
	@$(VW_KPY) $(VW)/lefgds.py --lef $(VB)/lef/ixslice.lef --gds $(VB)/gds --subject fresh > $(VB)/dmg/lefgds_intact.txt; base=$$?; \
	$(foreach c,$(VW_LOGIC),$(call VW_LEFGDS_CAUGHT,$(c)_pin_shift,lef-rect-shift $(c) - 0.005,$(c): pin )) \
	$(foreach c,$(VW_CELLS),$(call VW_LEFGDS_CAUGHT,$(c)_size,lef-size $(c) 0.005,$(c): SIZE )) true

# li1-only signal pins: room for the router's mcon pad (views/pinaccess.py); damaged: met1 over cmmf_carry A
views-pin-access: $(VB)/lef/ixslice.lef
	@python3 $(VW)/pinaccess.py lef/ixslice.lef --subject ixslice --result $(VR)/pin-access__ixslice.txt || true
	@mkdir -p $(VB)/dmg && python3 $(VW)/damage.py lef-obs-over-pin lef/ixslice.lef $(VB)/dmg/obs_over_pin.lef cmmf_carry A
	@if python3 $(VW)/pinaccess.py $(VB)/dmg/obs_over_pin.lef > $(VB)/dmg/obs_over_pin.txt; then \
	  echo "FAIL pin-access-dmg cmmf_carry_A_covered: damage not caught" > $(VR)/pin-access-dmg__cmmf_carry_A_covered.txt; \
	else echo "PASS pin-access-dmg cmmf_carry_A_covered" > $(VR)/pin-access-dmg__cmmf_carry_A_covered.txt; fi
	@cat $(VR)/pin-access__ixslice.txt $(VR)/pin-access-dmg__cmmf_carry_A_covered.txt

views-sta:
	@mkdir -p $(VB)/sta $(VR)
	@$(foreach k,$(VW_CORNERS),LIB=lib/$(VW_LIBNAME_$(k)).lib $(VW_TIME) sta_$(k) \
	  $(VW)/sta_check.sh lib/$(VW_LIBNAME_$(k)).lib $(VB)/sta/$(k).log lib_$(k) $(VR)/sta__lib_$(k).txt || true;)

define VW_RESIM_T # $(1) cell, $(2) corner
$(VR)/resim__$(1)_$(2).txt: $(VB)/pex/$(1).rc.spice lib/$(VW_LIBNAME_$(2)).lib $(VW)/resim.py $(VW)/char.py
	@$(VW_TIME) resim_$(1)_$(2) python3 $(VW)/resim.py --lib lib/$(VW_LIBNAME_$(2)).lib --corner $(2) --cell $(1) \
	  --netlist $(VB)/pex/$(1).rc.spice --work $(VB)/resim --result $$@ || true
VW_RESIM += $(VR)/resim__$(1)_$(2).txt
endef
VW_RESIM :=
$(foreach c,$(VW_LOGIC),$(foreach k,$(VW_CORNERS),$(eval $(call VW_RESIM_T,$(c),$(k)))))
views-resim: $(VW_RESIM)

views-resim-dmg: $(VR)/resim__ctrl_drv_1_tt.txt
	@mkdir -p $(VB)/dmg
	@python3 $(VW)/damage.py lib-halve lib/$(VW_LIBNAME_tt).lib $(VB)/dmg/halved.lib ctrl_drv_1 X A cell_rise
	@python3 $(VW)/resim.py --lib $(VB)/dmg/halved.lib --corner tt --cell ctrl_drv_1 \
	  --netlist $(VB)/pex/ctrl_drv_1.rc.spice --work $(VB)/resim --sim-json $(VB)/resim/resim_ctrl_drv_1_tt.json \
	  --check resim-dmg --subject ctrl_drv_1_tt_halved --expect-fail \
	  --result $(VR)/resim-dmg__ctrl_drv_1_tt_halved.txt || true

# ---- the block through ORFS ------------------------------------------------------
$(VW_FINAL)/6_final.gds: $(VB)/gds/.done lef/ixslice.lef lib/$(VW_LIBNAME_tt).lib \
                         $(wildcard tests/cases/$(VW_BLK)/*)
	@rm -rf $(VW_ORFS) && mkdir -p $(VW_ORFS) $(VR)
	@echo "block-flow $(VW_BLK): ORFS sky130hd, NUM_CORES=$(ORFS_CORES) (log $(VW_ORFS)/flow.log)"
	@cd $(VW_ORFS) && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(abspath $(VW))/timed.sh $(abspath $(VT)) orfs_flow \
	  $(abspath $(VW))/progress.sh $(abspath $(VW_ORFS))/flow.log "block-flow $(VW_BLK)" '$(ORFS_STAGES)' \
	  $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath $(VW_BLKCFG)) WORK_HOME=$(abspath $(VW_ORFS)) \
	  IX=$(CURDIR) TAP_CELL_NAME=tap NUM_CORES=$(ORFS_CORES) \
	  || { tail -30 $(abspath $(VW_ORFS))/flow.log; echo "FAIL block-flow $(VW_BLK): ORFS failed (see $(VW_ORFS)/flow.log)" > $(abspath $(VR))/block-flow__$(VW_BLK).txt; exit 1; }
	@echo "PASS block-flow $(VW_BLK)" > $(VR)/block-flow__$(VW_BLK).txt

views-block: $(VW_FINAL)/6_final.gds
	@mkdir -p $(VW_BLKW)
	@IX_CELLS="$(VW_CELLS)" $(VW_TIME) block_summary openroad -no_init -no_splash -exit $(VW)/block_summary.tcl \
	  > $(VW_BLKW)/summary.log 2>&1 </dev/null || { cat $(VW_BLKW)/summary.log; exit 1; }
	@grep "^BLOCK" $(VW_BLKW)/summary.log | tee $(VW_BLKW)/summary.txt

views-block-drc-magic: $(VW_FINAL)/6_final.gds
	@$(VW)/block_check.sh drc-magic $(VW_FINAL)/6_final.gds $(VW_BLK) $(VB)/block $(VR)

views-block-drc-klayout: $(VW_FINAL)/6_final.gds
	@$(VW)/block_check.sh drc-klayout $(VW_FINAL)/6_final.gds $(VW_BLK) $(VB)/block $(VR)

views-block-lvs: $(VW_FINAL)/6_final.gds
	@$(VW)/block_check.sh lvs $(VW_FINAL)/6_final.gds $(VW_BLK) $(VB)/block $(VR)

views-check: views-diff views-lef-pins views-lef-pins-dmg views-lef-gds views-lef-gds-dmg views-pin-access views-sta \
             views-resim views-resim-dmg \
             views-block views-block-drc-magic views-block-drc-klayout views-block-lvs \
             useradd-summary useradd-drc-magic useradd-drc-klayout useradd-lvs useradd-keep useradd-keep-dmg
	@cat $(VR)/views-diff__*.txt $(VR)/lef-pins*__*.txt $(VR)/lef-gds*__*.txt $(VR)/pin-access*__*.txt $(VR)/sta__*.txt $(VR)/resim*__*.txt $(VR)/block-*__*.txt \
	  $(VR)/keep-ctrl-drv*__*.txt
	@$(MAKE) --no-print-directory -f $(VW)/views.mk views-times

# the step times in directory $(1) (views/timed.sh writes one file a step), longest first, and their sum
VW_TIMES_SUM = cat $(1)/*.txt 2>/dev/null | sort -k2 -n -r | \
  awk 'BEGIN {print "step wall_s cpu_s"} {w+=$$2; c+=$$3; print} END {printf "sum %.1f %.1f\n", w, c}'
views-times:
	@$(call VW_TIMES_SUM,$(VT))

views-clean:
	rm -rf $(VB) $(VR)/views-diff__* $(VR)/lef-pins* $(VR)/lef-gds* $(VR)/pin-access* $(VR)/sta__* $(VR)/resim* $(VR)/block-*
include $(VW)/userblk.mk
