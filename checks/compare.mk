# `ixslice compare`: the same Verilog through the kit flow (ORFS sky130hd), extracted R+C with
# Magic and simulated in ngspice beside our array. Included by the top Makefile.
#   compare-kit         ORFS -> GDS -> R+C netlist -> ngspice per corner -> build/results/compare-kit__<design>_<corner>.txt
#                       (sums of every vector checked; or "ngspice failed: <reason>") and build/compare/<design>/kit_<corner>.json
#   compare-kit-dmg     the same bench on a copy of the netlist with one full adder's COUT cut: PASS when it finds
#                       wrong sums
#   compare-array       our side: build/array/add16 (`make array-add16`: DRC, LVS, R+C, self-timed bench at
#                       tt and ss) -> build/compare/<design>/array_area.txt, array_<corner>.json
#   compare-table       the table (kit side, and our side where compare-array has run)
# CMP_DESIGN (default add16) names tests/cases/<design>/config.mk; CMP_CORNERS (default tt ss).
# Every long stage tells the terminal how it goes: a line when it starts and ends, ORFS's stage lines, and at
# least a line a minute (views/progress.sh; the ngspice runner's "progress" lines, checks/sim/spice.py).
# ORFS gets NUM_CORES = make's job count (ORFS_CORES, views/views.mk).
CMP_DESIGN  ?= add16
CMP_CORNERS ?= tt ss
FLOW_HOME   ?= /opt/orfs/flow
CMP         := build/compare/$(CMP_DESIGN)
CMP_FINAL   := $(CMP)/orfs/results/sky130hd/$(CMP_DESIGN)/base
CMP_RES     := build/results
CMP_TIME     = views/timed.sh $(abspath $(CMP)/times)
CMP_MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: compare-kit compare-kit-dmg compare-array compare-table compare-times

$(CMP_FINAL)/6_final.gds: $(wildcard tests/cases/$(CMP_DESIGN)/*)
	@echo "compare: ORFS sky130hd flow on $(CMP_DESIGN), NUM_CORES=$(ORFS_CORES) (log $(CMP)/orfs/flow.log)"
	@rm -rf $(CMP)/orfs && mkdir -p $(CMP)/orfs
	@cd $(CMP)/orfs && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(abspath views/timed.sh) $(abspath $(CMP)/times) orfs_flow \
	  $(abspath views/progress.sh) $(abspath $(CMP)/orfs/flow.log) "compare: ORFS" '$(ORFS_STAGES)' \
	  $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath tests/cases/$(CMP_DESIGN)/config.mk) \
	  WORK_HOME=$(abspath $(CMP)/orfs) NUM_CORES=$(ORFS_CORES) || { tail -20 flow.log; exit 1; }

$(CMP)/area.txt: $(CMP_FINAL)/6_final.gds compare/kit_area.tcl
	@ODB=$(CMP_FINAL)/6_final.odb openroad -no_init -no_splash -exit compare/kit_area.tcl > $(CMP)/area.log 2>&1 </dev/null \
	  || { cat $(CMP)/area.log; exit 1; }
	@grep "^AREA" $(CMP)/area.log > $@
	@grep -h "^Design area" $(CMP)/orfs/logs/sky130hd/$(CMP_DESIGN)/base/6_report.log | tail -1 | sed 's/^/AREA orfs_report /' >> $@

$(CMP)/pex/$(CMP_DESIGN).rc.spice: $(CMP_FINAL)/6_final.gds compare/kit_pex.tcl checks/rc_extract.tcl
	@echo "compare: Magic R+C extraction of the final GDS"
	@rm -rf $(CMP)/pex && mkdir -p $(CMP)/pex
	@GDS=$(abspath $<) TOP=$(CMP_DESIGN) WORK=$(abspath $(CMP)/pex) \
	  $(CMP_TIME) pex views/progress.sh $(CMP)/pex/pex.log "compare: Magic R+C" '' $(CMP_MAGIC) compare/kit_pex.tcl </dev/null
	@grep -q PEX_OK $(CMP)/pex/pex.log || { tail -20 $(CMP)/pex/pex.log; rm -f $@; exit 1; }

# The result line is the target (a FAIL is made again on the next run, checks/check.mk); kit_<corner>.json
# comes with it (with "failed" when ngspice failed; none when the bench broke).
cmp_kit_res = $(CMP_RES)/compare-kit__$(CMP_DESIGN)_$(1).txt
define CMP_SIM_T # $(1) corner
$(call cmp_kit_res,$(1)): $(CMP)/pex/$(CMP_DESIGN).rc.spice compare/adder_bench.py checks/sim/tbench.py checks/sim/spice.py
	@echo "compare: ngspice $(1) (carry chain, 32 random vectors; log $(CMP)/sim/$(CMP_DESIGN)_$(1).log)"
	@mkdir -p $(CMP_RES) && rm -f $$@ $(CMP)/kit_$(1).json
	@$(CMP_TIME) sim_$(1) python3 compare/adder_bench.py --netlist $$< --top $(CMP_DESIGN) --corner $(1) \
	  --work $(CMP)/sim --out $(CMP)/kit_$(1).json --result $$@ || true
	@test -s $$@ || echo "FAIL compare-kit $(CMP_DESIGN)_$(1): bench broke (no result line; see the lines above)" | tee $$@
endef
$(foreach k,$(CMP_CORNERS),$(eval $(call CMP_SIM_T,$(k))))

compare-kit: $(foreach k,$(CMP_CORNERS),$(call cmp_kit_res,$(k))) $(CMP)/area.txt
	@cat $(foreach k,$(CMP_CORNERS),$(call cmp_kit_res,$(k)))

# Damaged copy: one kit full adder's COUT net cut from the chain; the bench must find wrong sums (tt only;
# a run that failed, or broke, does not count as caught).
compare-kit-dmg: $(CMP)/pex/$(CMP_DESIGN).rc.spice compare/adder_bench.py
	@mkdir -p $(CMP)/dmg $(CMP_RES) && rm -f $(CMP)/dmg/result.txt
	@python3 compare/adder_bench.py --cut-output COUT --netlist $< --damaged $(CMP)/dmg/cut.rc.spice
	@python3 compare/adder_bench.py --netlist $(CMP)/dmg/cut.rc.spice --top $(CMP_DESIGN) --corner tt \
	  --work $(CMP)/dmg --out $(CMP)/dmg/kit_tt.json --result $(CMP)/dmg/result.txt || true
	@if grep -q '^FAIL .*[0-9] wrong: ' $(CMP)/dmg/result.txt 2>/dev/null; \
	then echo "PASS compare-kit-dmg $(CMP_DESIGN)_cout_cut ($$(cut -c1-160 $(CMP)/dmg/result.txt))"; \
	else echo "FAIL compare-kit-dmg $(CMP_DESIGN)_cout_cut: damage not caught: $$(cat $(CMP)/dmg/result.txt 2>/dev/null || echo no result line)"; \
	fi > $(CMP_RES)/compare-kit-dmg__$(CMP_DESIGN)_cout_cut.txt
	@cat $(CMP_RES)/compare-kit-dmg__$(CMP_DESIGN)_cout_cut.txt

# our array: area from its FIXED_BBOX (die = core = all cells), logic = the cmmf_carry + cmmf_sum leaves
$(CMP)/array_area.txt: $(ARR)/$(CMP_DESIGN).mag $(MAG)/cmmf_carry.mag $(MAG)/cmmf_sum.mag
	@mkdir -p $(CMP)
	@bbox() { awk '$$2 == "FIXED_BBOX" {print ($$5 - $$3) * ($$6 - $$4) / 40000}' $$1; }; \
	 all=$$(bbox $<); bits=$(call arr_bits,$(CMP_DESIGN)); \
	 logic=$$(echo "$$bits * ($$(bbox $(MAG)/cmmf_carry.mag) + $$(bbox $(MAG)/cmmf_sum.mag))" | bc -l); \
	 printf 'AREA die_um2 %.2f\nAREA core_um2 %.2f\nAREA cells_all_um2 %.2f\nAREA cells_logic_um2 %.2f\n' $$all $$all $$all $$logic > $@
# (no JSON when the bench broke: the table shows the corner pending, compare() prints the FAIL line)
$(foreach k,$(CMP_CORNERS),$(eval $(CMP)/array_$(k).json: $(ARR_CORNERS)/results/adder-$(k)__$(CMP_DESIGN).txt ; \
  @cp $(ARR_CORNERS)/work/$(CMP_DESIGN)/adder-$(k).json $$@ 2>/dev/null || rm -f $$@))
compare-array: $(CMP)/array_area.txt $(foreach k,$(CMP_CORNERS),$(CMP)/array_$(k).json)
	@cat $(foreach k,$(CMP_CORNERS),$(ARR_CORNERS)/results/adder-$(k)__$(CMP_DESIGN).txt)

compare-table: compare-kit compare-array
	@python3 compare/table.py --design $(CMP_DESIGN) --dir $(CMP) --corners "$(CMP_CORNERS)" \
	  --records $(UNMET_RECORDS)/compare-$(CMP_DESIGN).tsv

compare-times:
	@cat $(CMP)/times/*.txt 2>/dev/null | awk 'BEGIN {print "step wall_s cpu_s"} {w+=$$2; c+=$$3; print} END {printf "sum %.1f %.1f\n", w, c}'
