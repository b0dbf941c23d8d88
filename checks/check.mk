# ixslice sign-off checks.  Included by the top Makefile:   include checks/check.mk
#
# One target per check per subject; each writes build/results/<check>__<subject>.txt
# ("PASS <check> <subject>" or "FAIL <check> <subject>: reason"):
#   drc-magic/<s>   Magic drc(full); a leaf is checked between two taps (w_tap_<leaf>), the tap alone
#   drc-klayout/<s> kit deck sky130A_mr.drc, feol+beol+offgrid, on the leaf or wrapper GDS
#   lvs/<leaf>      Magic extraction + netgen against cells/<leaf>.sch.spice
#   pex/<leaf>      R+C netlist build/work/<leaf>/pex/<leaf>.rc.spice with the ports
#   xor/<leaf>      not a copy of a same-size sky130_fd_sc_hd cell (xor-all: all leaves in one run)
#   wrap/<w>        wrapper .mag only (no result line)
#   dmg-space-<layer>-magic/<leaf>, dmg-space-<layer>-klayout/<leaf>, dmg-contact-lvs/<leaf>,
#   dmg-swap-lvs/<leaf>   damaged copies; PASS when the checker catches the damage
#   dmg-node-lvs/<leaf>   the only contact of an internal node removed (leaves with CHK_NODE_<leaf>)
# `check` runs everything and prints the summary; `check-clean` removes the check outputs.
# The `<check>/<subject>` targets always rerun; the result files rerun only when out of date.

CHK        := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
CHK_BUILD  ?= build
CHK_MAG    ?= $(CHK_BUILD)/mag
CHK_SCH    ?= cells
CHK_PYTHON ?= $(or $(PYTHON_EXE),python3)
CHK_KITMAG ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

CHK_LEAVES ?= $(or $(LEAVES),tap fill_1 fill_2 endcap ctrl_drv_1 ctrl_drv_4 cmmf_carry)
CHK_TAP    ?= tap
# nets a device-less leaf must merge (lvs_nodev.py): tap and endcap tie rails to wells
CHK_LVS_SHORTS_tap ?= VPWR=VPB VGND=VNB
CHK_LVS_SHORTS_endcap ?= VPWR=VPB VGND=VNB
CHK_DMG    ?= ctrl_drv_1 ctrl_drv_4 cmmf_carry
# layers damaged for the spacing test (per leaf: CHK_SPACE_LAYERS_<leaf>)
CHK_SPACE_LAYERS ?= metal1 poly
# net whose polycont is removed, and the two port labels swapped (must not be symmetric)
CHK_CONTACT_LABEL ?= A
CHK_SWAP          ?= A X
CHK_SWAP_cmmf_carry ?= A EN
# point (um) on an internal node's contact whose removal splits that node (damage.py nodes lists them)
CHK_NODE_cmmf_carry ?= 1.200 0.495
# wrappers: rows separated by |, odd rows mirrored
CHK_WRAPS ?= w_taps w_row w_block2 w_kit
CHK_ROWS_w_taps   ?= tap tap tap tap
CHK_ROWS_w_row    ?= endcap tap ctrl_drv_1 cmmf_carry fill_1 ctrl_drv_4 fill_2 tap endcap
CHK_ROWS_w_block2 ?= tap ctrl_drv_1 cmmf_carry ctrl_drv_4 tap | tap ctrl_drv_4 fill_2 cmmf_carry fill_1 ctrl_drv_1 tap
CHK_ROWS_w_kit    ?= tap ctrl_drv_1 sky130_fd_sc_hd__inv_1 cmmf_carry sky130_fd_sc_hd__nand2_1 \
                     sky130_fd_sc_hd__tapvpwrvgnd_1 ctrl_drv_4 sky130_fd_sc_hd__decap_3 fill_1 sky130_fd_sc_hd__fill_1 tap

export CHK_BUILD
CHK_R := $(CHK_BUILD)/results
# every rule may write its result and log at once, in any -j order
$(shell mkdir -p $(CHK_R) $(CHK_BUILD)/logs)
# A result that failed is made again on the next run: its file is dated to 1970, older than any
# source, so make does not count it as up to date (the compare's, the corners' and the arrays' too).
$(shell grep -l -s '^FAIL' $(CHK_R)/*.txt $(CHK_BUILD)/corners/results/*.txt | xargs -r touch -d @0)
CHK_W := $(CHK_BUILD)/wrap
CHK_G := $(CHK_BUILD)/gds
CHK_D := $(CHK_BUILD)/dmg
CHK_RUN = $(CHK)/run.sh
# result files keep going on FAIL (summary decides); the <check>/<subject> targets fail
CHK_OK = $(if $(filter $(CHK_R)/%,$@),|| true)
CHK_SRC_DRC := $(CHK)/run.sh $(CHK)/magic_drc.tcl
CHK_SRC_KL  := $(CHK)/run.sh $(CHK)/klayout_drc.sh $(CHK)/lyrdb_count.py
CHK_SRC_LVS := $(CHK)/run.sh $(CHK)/lvs.sh $(CHK)/ext_lvs.tcl $(CHK)/lvs_nodev.py $(CHK)/netgen_setup.tcl
chk_swap = $(or $(CHK_SWAP_$(1)),$(CHK_SWAP))
chk_label = $(or $(CHK_CONTACT_LABEL_$(1)),$(CHK_CONTACT_LABEL))
chk_ours = $(filter-out sky130_%,$(subst |, ,$(1)))

CHK_RESULTS :=
CHK_PHONY :=

# ---- wrappers -------------------------------------------------------------
define CHK_WRAP_T # $(1) wrapper name, $(2) rows
$(CHK_W)/$(1).mag wrap/$(1): $(patsubst %,$(CHK_MAG)/%.mag,$(call chk_ours,$(2))) $(CHK)/mkwrap.py
	@$(CHK)/mkwrap.py -o $(CHK_W)/$(1).mag -I $(CHK_MAG) -I $(CHK_KITMAG) "$(2)"
CHK_PHONY += wrap/$(1)
endef
$(foreach w,$(CHK_WRAPS),$(eval $(call CHK_WRAP_T,$(w),$(CHK_ROWS_$(w)))))
$(foreach c,$(filter-out $(CHK_TAP),$(CHK_LEAVES)),$(eval $(call CHK_WRAP_T,w_tap_$(c),$(CHK_TAP) $(c) $(CHK_TAP))))

# ---- DRC of a subject: $(1) subject, $(2) dir of the .mag, $(3) top cell --------------
define CHK_DRC_T
$(CHK_R)/drc-magic__$(1).txt drc-magic/$(1): $(2)/$(3).mag $(CHK_SRC_DRC)
	@$(CHK_RUN) drc-magic $(1) $(2) $(3) $$(CHK_OK)
$(CHK_G)/$(1).gds: $(2)/$(3).mag $(CHK)/gds.tcl
	@$(CHK_RUN) gds $(3) $(2) $$@
$(CHK_R)/drc-klayout__$(1).txt drc-klayout/$(1): $(CHK_G)/$(1).gds $(CHK_SRC_KL)
	@$(CHK_RUN) drc-klayout $(1) $(CHK_G)/$(1).gds $$(CHK_OK)
CHK_RESULTS += $(CHK_R)/drc-magic__$(1).txt $(CHK_R)/drc-klayout__$(1).txt
CHK_PHONY += drc-magic/$(1) drc-klayout/$(1)
endef
$(foreach w,$(CHK_WRAPS),$(eval $(call CHK_DRC_T,$(w),$(CHK_W),$(w))))

# ---- per leaf ----------------------------------------------------------------
define CHK_LEAF_T # $(1) leaf
$(CHK_R)/drc-magic__$(1).txt drc-magic/$(1): \
    $(if $(filter $(1),$(CHK_TAP)),$(CHK_MAG)/$(1).mag,$(CHK_W)/w_tap_$(1).mag) $(CHK_SRC_DRC)
	@$(CHK_RUN) drc-magic $(1) $(if $(filter $(1),$(CHK_TAP)),$(CHK_MAG) $(1),$(CHK_W) w_tap_$(1)) $$(CHK_OK)
$(CHK_G)/$(1).gds: $(CHK_MAG)/$(1).mag $(CHK)/gds.tcl
	@$(CHK_RUN) gds $(1) $(CHK_MAG) $$@
$(CHK_R)/drc-klayout__$(1).txt drc-klayout/$(1): $(CHK_G)/$(1).gds $(CHK_SRC_KL)
	@$(CHK_RUN) drc-klayout $(1) $(CHK_G)/$(1).gds $$(CHK_OK)
$(CHK_R)/lvs__$(1).txt lvs/$(1): $(CHK_MAG)/$(1).mag $(CHK_SCH)/$(1).sch.spice $(CHK_SRC_LVS)
	@LVS_SHORTS='$(CHK_LVS_SHORTS_$(1))' $(CHK_RUN) lvs $(1) $(CHK_MAG)/$(1).mag $(CHK_SCH)/$(1).sch.spice $$(CHK_OK)
$(CHK_R)/pex__$(1).txt pex/$(1): $(CHK_MAG)/$(1).mag $(CHK_SCH)/$(1).sch.spice $(CHK)/run.sh $(CHK)/pex.sh $(CHK)/pex.tcl $(CHK)/rc_extract.tcl
	@$(CHK_RUN) pex $(1) $(CHK_MAG)/$(1).mag $(CHK_SCH)/$(1).sch.spice $$(CHK_OK)
$(CHK_R)/xor__$(1).txt xor/$(1): $(CHK_G)/$(1).gds $(CHK)/xor_kit.py
	@rm -f $(CHK_R)/xor__$(1).txt; $(CHK_PYTHON) $(CHK)/xor_kit.py --results $(CHK_R) $(CHK_G)/$(1).gds \
	  || { test -s $(CHK_R)/xor__$(1).txt || echo "FAIL xor $(1): xor_kit.py broke" | tee $(CHK_R)/xor__$(1).txt; } $$(CHK_OK)
CHK_RESULTS += $(foreach c,drc-magic drc-klayout lvs pex xor,$(CHK_R)/$(c)__$(1).txt)
CHK_PHONY += $(foreach c,drc-magic drc-klayout lvs pex xor,$(c)/$(1))
endef
$(foreach c,$(CHK_LEAVES),$(eval $(call CHK_LEAF_T,$(c))))

# ---- damaged copies: build/dmg/<kind>/<leaf>/<leaf>.mag (same cell name) ---------
# A damage that cannot be applied leaves a DAMAGE_FAILED marker; the check then FAILs.
CHK_DAMAGE = @mkdir -p $(@D); $(CHK)/damage.py $(1) > $@.log 2>&1 \
	  || { echo DAMAGE_FAILED > $@; tail -1 $@.log >> $@; }
define CHK_DMG_T # $(1) leaf
$(foreach l,$(or $(CHK_SPACE_LAYERS_$(1)),$(CHK_SPACE_LAYERS)),
$(CHK_D)/space-$(l)/$(1)/$(1).mag: $(CHK_MAG)/$(1).mag $(CHK)/damage.py
	$$(call CHK_DAMAGE,space $$< $$@ --layer $(l))
$(CHK_R)/dmg-space-$(l)-magic__$(1).txt dmg-space-$(l)-magic/$(1): $(CHK_D)/space-$(l)/$(1)/$(1).mag $(CHK_R)/drc-magic__$(1).txt $(CHK_SRC_DRC)
	@CHK_NAME=dmg-space-$(l)-magic $(CHK_RUN) caught-drc-magic $(1) $$< $(CHK_BUILD)/logs/drc-magic__$(1).log $(CHK_MAG) \
	  $(if $(filter $(1),$(CHK_TAP)),,$(CHK_TAP)) $$(CHK_OK)
$(CHK_R)/dmg-space-$(l)-klayout__$(1).txt dmg-space-$(l)-klayout/$(1): $(CHK_D)/space-$(l)/$(1)/$(1).mag $(CHK_R)/drc-klayout__$(1).txt $(CHK_SRC_KL)
	@CHK_NAME=dmg-space-$(l)-klayout $(CHK_RUN) caught-drc-klayout $(1) $$< $(CHK_BUILD)/logs/drc-klayout__$(1).log $$(CHK_OK)
CHK_RESULTS += $(CHK_R)/dmg-space-$(l)-magic__$(1).txt $(CHK_R)/dmg-space-$(l)-klayout__$(1).txt
CHK_PHONY += dmg-space-$(l)-magic/$(1) dmg-space-$(l)-klayout/$(1)
)
$(CHK_D)/contact/$(1)/$(1).mag: $(CHK_MAG)/$(1).mag $(CHK)/damage.py
	$$(call CHK_DAMAGE,contact $$< $$@ --label $(call chk_label,$(1)))
$(CHK_D)/swap/$(1)/$(1).mag: $(CHK_MAG)/$(1).mag $(CHK)/damage.py
	$$(call CHK_DAMAGE,swap $$< $$@ $(call chk_swap,$(1)))
$(CHK_R)/dmg-contact-lvs__$(1).txt dmg-contact-lvs/$(1): $(CHK_D)/contact/$(1)/$(1).mag $(CHK_SCH)/$(1).sch.spice $(CHK_R)/lvs__$(1).txt $(CHK_SRC_LVS)
	@CHK_NAME=dmg-contact-lvs $(CHK_RUN) caught-lvs $(1) $$< $(CHK_SCH)/$(1).sch.spice $(CHK_R)/lvs__$(1).txt $$(CHK_OK)
$(CHK_R)/dmg-swap-lvs__$(1).txt dmg-swap-lvs/$(1): $(CHK_D)/swap/$(1)/$(1).mag $(CHK_SCH)/$(1).sch.spice $(CHK_R)/lvs__$(1).txt $(CHK_SRC_LVS)
	@CHK_NAME=dmg-swap-lvs $(CHK_RUN) caught-lvs $(1) $$< $(CHK_SCH)/$(1).sch.spice $(CHK_R)/lvs__$(1).txt $$(CHK_OK)
CHK_RESULTS += $(CHK_R)/dmg-contact-lvs__$(1).txt $(CHK_R)/dmg-swap-lvs__$(1).txt
CHK_PHONY += dmg-contact-lvs/$(1) dmg-swap-lvs/$(1)
$(if $(CHK_NODE_$(1)),
$(CHK_D)/node/$(1)/$(1).mag: $(CHK_MAG)/$(1).mag $(CHK)/damage.py
	$$(call CHK_DAMAGE,node $$< $$@ --at $(CHK_NODE_$(1)))
$(CHK_R)/dmg-node-lvs__$(1).txt dmg-node-lvs/$(1): $(CHK_D)/node/$(1)/$(1).mag $(CHK_SCH)/$(1).sch.spice $(CHK_R)/lvs__$(1).txt $(CHK_SRC_LVS)
	@CHK_NAME=dmg-node-lvs $(CHK_RUN) caught-lvs $(1) $$< $(CHK_SCH)/$(1).sch.spice $(CHK_R)/lvs__$(1).txt $$(CHK_OK)
CHK_RESULTS += $(CHK_R)/dmg-node-lvs__$(1).txt
CHK_PHONY += dmg-node-lvs/$(1)
)
endef
$(foreach c,$(CHK_DMG),$(eval $(call CHK_DMG_T,$(c))))

# ---- corners: kit cells meet diagonally at every corner of each leaf (docs/frame.md, "HVTP band") ----
# w_corner_<leaf>: 4-row checkerboard (checks/corner_rows.py). Magic drc(full) on the .mag; the kit
# deck on the GDS a flow would merge (checks/merge_gds.py: our cells' Magic GDS beside the kit's GDS).
# hvtp-gate: no HVTP over or within hvtp.4 of our pfet gates (the leaf alone; the wrapper, where the
# kit's hvt gates are allowed). dmg-nohvtp-klayout: the wrapper on the leaf without its band (the
# leaves before it) must show hvtp.1/hvtp.2.
CHK_CORNER_LEAVES ?= $(CHK_LEAVES)
CHK_CORNER_ROWS = $(CHK)/corner_rows.py $(CHK)/mkwrap.py
CHK_MERGE = $(CHK_PYTHON) $(CHK)/merge_gds.py
define CHK_CORNER_T # $(1) leaf
$(CHK_W)/w_corner_$(1).mag wrap/w_corner_$(1): $(CHK_MAG)/$(1).mag $(CHK_MAG)/$(CHK_TAP).mag $(CHK_CORNER_ROWS)
	@rows=$$$$($(CHK)/corner_rows.py $(CHK_MAG)/$(1).mag) && \
	 $(CHK)/mkwrap.py -o $(CHK_W)/w_corner_$(1).mag -I $(CHK_MAG) -I $(CHK_KITMAG) "$$$$rows"
$(CHK_R)/drc-magic__corner_$(1).txt drc-magic/corner_$(1): $(CHK_W)/w_corner_$(1).mag $(CHK_SRC_DRC)
	@$(CHK_RUN) drc-magic corner_$(1) $(CHK_W) w_corner_$(1) $$(CHK_OK)
$(CHK_G)/corner_$(1).gds: $(CHK_W)/w_corner_$(1).mag $(CHK_G)/$(1).gds $(CHK_G)/$(CHK_TAP).gds $(CHK)/merge_gds.py
	@$(CHK_MERGE) $$< $$@ -I $(CHK_G)
$(CHK_R)/drc-klayout__corner_$(1).txt drc-klayout/corner_$(1): $(CHK_G)/corner_$(1).gds $(CHK_SRC_KL)
	@$(CHK_RUN) drc-klayout corner_$(1) $(CHK_G)/corner_$(1).gds $$(CHK_OK)
$(CHK_R)/hvtp-gate__$(1).txt hvtp-gate/$(1): $(CHK_G)/$(1).gds $(CHK)/run.sh $(CHK)/hvtp_gate.py
	@$(CHK_RUN) hvtp-gate $(1) $(CHK_G)/$(1).gds $$(CHK_OK)
$(CHK_R)/hvtp-gate__corner_$(1).txt hvtp-gate/corner_$(1): $(CHK_G)/corner_$(1).gds $(CHK)/run.sh $(CHK)/hvtp_gate.py
	@$(CHK_RUN) hvtp-gate corner_$(1) $(CHK_G)/corner_$(1).gds --kit $$(CHK_OK)
$(CHK_D)/nohvtp/$(1)/$(1).mag: $(CHK_MAG)/$(1).mag $(CHK)/damage.py
	$$(call CHK_DAMAGE,nohvtp $$< $$@)
$(CHK_D)/nohvtp/$(1)/corner_$(1).gds: $(CHK_D)/nohvtp/$(1)/$(1).mag $(CHK_W)/w_corner_$(1).mag $(CHK_G)/$(CHK_TAP).gds \
    $(CHK)/merge_gds.py $(CHK)/gds.tcl
	@if grep -q '^DAMAGE_FAILED' $$<; then cp $$< $$@; else $(CHK_RUN) gds $(1) $$(@D) $$(@D)/$(1).gds && \
	 $(CHK_MERGE) $(CHK_W)/w_corner_$(1).mag $$@ -I $$(@D) -I $(CHK_G) && cp $$<.expect $$@.expect; fi
$(CHK_R)/dmg-nohvtp-klayout__$(1).txt dmg-nohvtp-klayout/$(1): $(CHK_D)/nohvtp/$(1)/corner_$(1).gds \
    $(CHK_R)/drc-klayout__corner_$(1).txt $(CHK_SRC_KL)
	@CHK_NAME=dmg-nohvtp-klayout $(CHK_RUN) caught-drc-klayout $(1) $$< $(CHK_BUILD)/logs/drc-klayout__corner_$(1).log $$(CHK_OK)
CHK_RESULTS += $(foreach c,drc-magic__corner_$(1) drc-klayout__corner_$(1) hvtp-gate__$(1) hvtp-gate__corner_$(1) \
    dmg-nohvtp-klayout__$(1),$(CHK_R)/$(c).txt)
CHK_PHONY += wrap/w_corner_$(1) drc-magic/corner_$(1) drc-klayout/corner_$(1) hvtp-gate/$(1) hvtp-gate/corner_$(1) \
    dmg-nohvtp-klayout/$(1)
endef
$(foreach c,$(CHK_CORNER_LEAVES),$(eval $(call CHK_CORNER_T,$(c))))

# ---- aggregate -----------------------------------------------------------------
.PHONY: check check-results check-summary check-clean xor-all $(CHK_PHONY)
check-results: $(CHK_RESULTS)
# after the results: the unmet list checked against the records of the measuring targets, then
# printed, then "N passed, N failed" last
UNMET_LIST    ?= reports/unmet.md
UNMET_RECORDS ?= $(CHK_BUILD)/unmet
check: check-results
	@python3 $(CHK)/unmet.py check $(UNMET_LIST) --records $(UNMET_RECORDS) --result $(CHK_R)/unmet-check__list.txt > /dev/null || true
	@$(CHK)/heartbeat.sh $(CHK_R) check done
	@$(CHK)/summary.sh $(CHK_R) $(UNMET_LIST)
# a progress line a minute while the results are made (stops with make)
.PHONY: check-progress
check-progress:
	@$(CHK)/heartbeat.sh $(CHK_R) check $$PPID &
check-results: | check-progress
# the same for the long targets outside `make check`: $(1) target, $(2) its results dir or -
define PROGRESS_T
.PHONY: progress-$(1)
progress-$(1):
	@$(CHK)/heartbeat.sh $(2) $(1) $$$$PPID &
$(1): | progress-$(1)
endef
$(foreach t,array-add16 corners-skew tdc,$(eval $(call PROGRESS_T,$(t),$(CHK_BUILD)/corners/results)))
$(foreach t,datasheets timing-datasheets views,$(eval $(call PROGRESS_T,$(t),-)))
check-summary:
	@$(CHK)/summary.sh $(CHK_R) $(UNMET_LIST)
xor-all: $(patsubst %,$(CHK_G)/%.gds,$(CHK_LEAVES))
	@$(CHK_PYTHON) $(CHK)/xor_kit.py --results $(CHK_R) $^
check-clean:
	rm -rf $(CHK_R) $(CHK_BUILD)/logs $(CHK_BUILD)/work $(CHK_W) $(CHK_G) $(CHK_D)
