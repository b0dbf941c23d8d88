# Spec values under test (docs/spec.md; tests/spec/spec_check.py). Included by the top Makefile
# after checks/check.mk, checks/sim.mk, views/views.mk and checks/array.mk (uses their variables).
# Each writes build/results/<check>__<subject>.txt, its details in build/logs/<check>__<subject>.log:
#   spec__sdc, spec__derate, spec__limits, spec__corners   SDCs, ORFS configs (evaluated by make),
#                          Liberty headers and the scripts' deck writers against docs/spec.md
#   spec__orfs_outputs     the SDCs ORFS wrote for ixblk and useradd and the Liberty/RC files their logs read
#                          (after the block's flow, $(VW_FINAL)/6_final.gds)
#   spec__sim_decks        the decks the characterisation and the benches of `make check` left
#                          (after those runs), and the style line of every Magic .ext file
#   spec-dmg__<name>       a damaged copy (under build/spec/dmg) run through its subject: PASS when
#                          that subject fails on the damaged value
#   spec                   all of them
SPEC      := tests/spec
SPEC_PY   := python3 $(SPEC)/spec_check.py --build $(CHK_BUILD)
SPEC_SRC  := $(SPEC)/spec_check.py docs/spec.md
# everything the subjects read from the repo and the platform (a change reruns them; they take seconds)
SPEC_IN   := $(wildcard tests/cases/*/* lib/*.lib views/*.py views/*.tcl views/sta_top.v views/*.mk \
               checks/*.tcl checks/*.mk checks/sim/*.py compare/*.py compare/*.tcl cells/*.sch.spice) \
             $(wildcard $(FLOW_HOME)/platforms/sky130hd/config.mk)
# runs of `make check` whose decks spec__sim_decks reads (the sim rows of docs/spec.md name the folders)
SPEC_RUNS := $(VW_FRESH_LIBS) $(VW_RESIM) \
  $(foreach c,$(SIM_LEAVES),$(CHK_R)/sim-tt__$(c).txt $(CHK_R)/sim-ss__$(c).txt) \
  $(foreach c,$(SIM_MARGINS) cmmf_carry,$(foreach k,truth-tt truth-ss truth-tt-low truth-ss-low,$(CHK_R)/$(k)__$(c).txt)) \
  $(CHK_R)/trim__$(TRIM_LEAF).txt $(CHK_R)/dmg-timing__$(TRIM_LEAF).txt \
  $(foreach a,$(ARRAYS),$(CHK_R)/skew-tt__$(a).txt $(CHK_R)/skew-ss__$(a).txt $(CHK_R)/dmg-skew__$(a).txt) \
  $(foreach a,$(ADD_ARRAYS),$(foreach k,$(ADD_CHECK_CORNERS),$(CHK_R)/adder-$(k)__$(a).txt) $(CHK_R)/dmg-adder-tt__$(a).txt) \
  $(foreach a,$(TDC_ARRAYS),$(CHK_R)/tdc-tt__$(a).txt $(CHK_R)/dmg-tdc__$(a).txt)

# $(1) subject, $(2) flow outputs it reads (then an absent output is a FAIL: --require)
define SPEC_T
$(CHK_R)/spec__$(1).txt: $(SPEC_SRC) $(SPEC_IN) $(2)
	@rm -f $$@; $(SPEC_PY) --subject $(1) $(if $(2),--require) --result $$@ -v 2> $(CHK_BUILD)/logs/spec__$(1).log || true
	@test -s $$@ || echo "FAIL spec $(1): spec_check.py wrote no result (see $(CHK_BUILD)/logs/spec__$(1).log)" | tee $$@
SPEC_RESULTS += $(CHK_R)/spec__$(1).txt
endef
# $(1) damage, $(2) its subject (the undamaged result first)
define SPEC_DMG_T
$(CHK_R)/spec-dmg__$(1).txt: $(CHK_R)/spec__$(2).txt
	@rm -f $$@; $(SPEC_PY) --damage $(1) --require --result $$@ 2> $(CHK_BUILD)/logs/spec-dmg__$(1).log || true
	@test -s $$@ || echo "FAIL spec-dmg $(1): spec_check.py wrote no result (see $(CHK_BUILD)/logs/spec-dmg__$(1).log)" | tee $$@
SPEC_RESULTS += $(CHK_R)/spec-dmg__$(1).txt
endef

SPEC_RESULTS :=
$(foreach s,sdc derate limits corners,$(eval $(call SPEC_T,$(s),)))
$(eval $(call SPEC_T,orfs_outputs,$(VW_FINAL)/6_final.gds $(UA_FINAL)/6_final.gds))
$(eval $(call SPEC_T,sim_decks,$(SPEC_RUNS)))
# damaged copies, name:subject (DAMAGES in spec_check.py): the SDC clock period x10, an IO delay
# changed, a derate added, the Liberty's default_max_transition halved, the tt Liberty's extraction
# at Magic's hrhc (slow) RC, the ss Liberty characterised with the tt model section, the ORFS block
# given the ss Liberty or another RC file, the period x10 in the SDC ORFS wrote, a char ss deck
# with the tt section
SPEC_DMG  := $(shell python3 $(SPEC)/spec_check.py --list-damages)
$(foreach d,$(SPEC_DMG),$(eval $(call SPEC_DMG_T,$(word 1,$(subst :, ,$(d))),$(word 2,$(subst :, ,$(d))))))
# no damage list (spec_check.py broken): a failing result instead of silently no damaged copies
ifeq ($(strip $(SPEC_DMG)),)
$(CHK_R)/spec-dmg__list.txt: $(SPEC_SRC)
	@echo "FAIL spec-dmg list: spec_check.py --list-damages gave no damaged copies" | tee $@
SPEC_RESULTS += $(CHK_R)/spec-dmg__list.txt
endif

.PHONY: spec
spec: $(SPEC_RESULTS)
	@cat $(SPEC_RESULTS)
check-results: $(SPEC_RESULTS)
