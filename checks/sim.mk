# Simulation checks on the extracted R+C netlists, CLI tests and the solver fault.
# Included by the top Makefile after checks/check.mk (uses CHK_* from there).
#   sim-tt/<leaf>, sim-ss/<leaf>  logic_bench.py on build/work/<leaf>/pex/<leaf>.rc.spice
#                                 against the Verilog model (tt 1.8 V, ss 1.6 V);
#                                 cells with no logic get the bench's DC test
#   dmg-sim/<leaf>                the bench must fail the damaged netlists (checks/sim/damage.py;
#                                 cmmf_carry and cmmf_sum: precharge cut, net swaps, weak keeper vs swing)
#   dmg-droprule-{magic,klayout}/<leaf>  leaf solved with --drop-rule difftap.3: DRC must catch it
#   cli                           bad input to ixslice, cell names, help, --version, make install,
#                                 the array's relative use paths (tests/cli.sh)

SIM_MARGINS ?=                      # adder slices: checks/sim/margins.py truth (EN/pulse sequences)
SIM_LEAVES  ?= $(filter-out $(SIM_MARGINS),$(CHK_LEAVES))
SIM_LOW     ?= 1.2                   # the project's low supply (docs/frame.md)
SIM_SWING   ?= cmmf_carry cmmf_sum  # reduced-swing node checked too (bound: logic_bench.py / margins.py)
SIM_DMG     ?= cmmf_carry cmmf_sum
DROP_LEAVES ?= cmmf_carry
DROP_RULE   ?= difftap.3
sim_pex = $(CHK_BUILD)/work/$(1)/pex/$(1).rc.spice

# $(1) leaf, $(2) corner, $(3) vdd
define SIM_T
$(CHK_R)/sim-$(2)__$(1).txt sim-$(2)/$(1): $(CHK_R)/pex__$(1).txt cells/$(1).v checks/sim/logic_bench.py checks/sim/spice.py
	@mkdir -p $(CHK_BUILD)/logs
	@python3 checks/sim/logic_bench.py --cell $(1) --netlist $(call sim_pex,$(1)) --corner $(2) --vdd $(3) \
	  $(if $(filter $(1),$(SIM_SWING)),--check-swing) --out $(abspath $(CHK_BUILD))/work/$(1)/sim-$(2) \
	  2> $(CHK_BUILD)/logs/sim-$(2)__$(1).log | tail -1 | sed 's/^\(PASS\|FAIL\) sim /\1 sim-$(2) /' | tee $(CHK_R)/sim-$(2)__$(1).txt
CHK_RESULTS += $(CHK_R)/sim-$(2)__$(1).txt
CHK_PHONY += sim-$(2)/$(1)
endef
$(foreach c,$(SIM_LEAVES),$(eval $(call SIM_T,$(c),tt,1.8))$(eval $(call SIM_T,$(c),ss,1.6)))

# Adder slices: full truth table on the extracted netlist at tt/ss, 1.8/1.6 V and the low supply;
# planted faults on the hand-written schematic (inner nodes keep their names there).
# At the low supply the sequence runs 10x slower (evaluate pulse 10 ns: cmmf_sum needs 4.3 ns at ss 1.2 V, extracted).
# $(1) leaf, $(2) corner, $(3) vdd, $(4) result name
define MARGINS_T
$(CHK_R)/$(4)__$(1).txt: $(CHK_R)/pex__$(1).txt cells/$(1).v checks/sim/margins.py checks/sim/spice.py
	@mkdir -p $(CHK_BUILD)/logs
	@python3 checks/sim/margins.py truth --cell $(1) --netlist $(call sim_pex,$(1)) --corner $(2) --vdd $(3) \
	  $(if $(findstring low,$(4)),--tscale 10) $(if $(filter $(1),$(SIM_SWING)),--check-swing) --out $(abspath $(CHK_BUILD))/work/$(1)/$(4) 2> $(CHK_BUILD)/logs/$(4)__$(1).log | tail -1 \
	  | sed 's/^\(PASS\|FAIL\) margins truth /\1 $(4) /' | tee $$@
CHK_RESULTS += $(CHK_R)/$(4)__$(1).txt
endef
define FAULTS_T
$(CHK_R)/dmg-faults__$(1).txt: cells/$(1).sch.spice checks/sim/faults.py checks/sim/margins.py checks/sim/spice.py
	@mkdir -p $(CHK_BUILD)/logs
	@python3 checks/sim/faults.py --cell $(1) --netlist cells/$(1).sch.spice > $(CHK_BUILD)/logs/dmg-faults__$(1).log 2>&1; \
	 line=$$$$(tail -1 $(CHK_BUILD)/logs/dmg-faults__$(1).log); \
	 case "$$$$line" in PASS*) echo "PASS dmg-faults $(1)";; *) echo "FAIL dmg-faults $(1): $$$$line";; esac | tee $$@
CHK_RESULTS += $(CHK_R)/dmg-faults__$(1).txt
endef
$(foreach c,$(SIM_MARGINS) cmmf_carry,\
  $(eval $(call MARGINS_T,$(c),tt,1.8,truth-tt))$(eval $(call MARGINS_T,$(c),ss,1.6,truth-ss))\
  $(eval $(call MARGINS_T,$(c),tt,$(SIM_LOW),truth-tt-low))$(eval $(call MARGINS_T,$(c),ss,$(SIM_LOW),truth-ss-low)))
$(foreach c,$(SIM_MARGINS),$(eval $(call FAULTS_T,$(c))))

define SIM_DMG_T
$(CHK_R)/dmg-sim__$(1).txt dmg-sim/$(1): $(CHK_R)/pex__$(1).txt checks/sim/damage.py checks/sim/spice.py checks/sim/logic_bench.py checks/sim/margins.py
	@python3 checks/sim/damage.py --cell $(1) --netlist $(call sim_pex,$(1)) --out $(abspath $(CHK_BUILD))/work/$(1)/dmg-sim \
	  > $(CHK_BUILD)/logs/dmg-sim__$(1).log 2>&1; \
	 line=$$$$(tail -1 $(CHK_BUILD)/logs/dmg-sim__$(1).log); \
	 case "$$$$line" in PASS*) echo "PASS dmg-sim $(1)";; *) echo "FAIL dmg-sim $(1): $$$$line";; esac | tee $$@
CHK_RESULTS += $(CHK_R)/dmg-sim__$(1).txt
endef
$(foreach c,$(SIM_DMG),$(eval $(call SIM_DMG_T,$(c))))

# The solver with one spacing rule dropped: the layout it writes must fail both DRC decks.
define DROP_T
$(CHK_D)/droprule/$(1)/$(1).mag: $(TOOL) cells/leaves.txt
	@mkdir -p $$(@D)
	@args=$$$$(awk '$$$$1 == "$(1)" {$$$$1 = ""; print}' cells/leaves.txt); \
	 $(TOOL) leaf $$$$args --drop-rule $(DROP_RULE) -o $$@ > $$@.log 2>&1 || echo DAMAGE_FAILED > $$@
	@printf 'magic \\(diff/tap\\.3\\)\nklayout ^difftap\\.3$$$$\n' > $$@.expect
# the kit deck sees the dropped spacing in abutment, between two taps
$(CHK_D)/droprule/$(1)/w_tap_$(1).mag: $(CHK_D)/droprule/$(1)/$(1).mag
	@$(CHK)/mkwrap.py -o $$@ -I $(CHK_D)/droprule/$(1) -I $(CHK_MAG) "$(CHK_TAP) $(1) $(CHK_TAP)"
	@cp $$<.expect $$@.expect
$(CHK_R)/dmg-droprule-magic__$(1).txt: $(CHK_D)/droprule/$(1)/$(1).mag $(CHK_R)/drc-magic__$(1).txt $(CHK_SRC_DRC)
	@CHK_NAME=dmg-droprule-magic $(CHK_RUN) caught-drc-magic $(1) $$< $(CHK_BUILD)/logs/drc-magic__$(1).log $(CHK_MAG) $(CHK_TAP) || true
$(CHK_R)/dmg-droprule-klayout__$(1).txt: $(CHK_D)/droprule/$(1)/w_tap_$(1).mag $(CHK_R)/drc-klayout__$(1).txt $(CHK_SRC_KL)
	@CHK_NAME=dmg-droprule-klayout $(CHK_RUN) caught-drc-klayout $(1) $$< $(CHK_BUILD)/logs/drc-klayout__$(1).log || true
CHK_RESULTS += $(CHK_R)/dmg-droprule-magic__$(1).txt $(CHK_R)/dmg-droprule-klayout__$(1).txt
endef
$(foreach c,$(DROP_LEAVES),$(eval $(call DROP_T,$(c))))

# (cli.sh copies the whole library, checks the help against cells/leaves.txt, --version against
# CMakeLists.txt, and runs `make install` into a temporary PREFIX)
$(CHK_R)/cli__unknown_leaf.txt: $(TOOL) tests/cli.sh cells/leaves.txt CMakeLists.txt Makefile $(foreach c,$(LEAVES),$(MAG)/$(c).mag)
	@tests/cli.sh $(TOOL) $(CHK_R)
CHK_RESULTS += $(CHK_R)/cli__unknown_leaf.txt

# check.mk's aggregate rule was read before these results were added.
check-results: $(CHK_RESULTS)

# Timing leaves: trim codes strictly monotonic with even steps and rise/fall mismatch within the
# stated bound (tt/ss, 1.8/1.2 V) on the extracted netlist (in check; alone: `make trim`); planted faults (trim bits
# 0 and 2 swapped, pulse generator's inner delay node cut) must fail their benches (in check).
TRIM_LEAF ?= dly_trim_1_2_4
$(CHK_R)/trim__$(TRIM_LEAF).txt: $(CHK_R)/pex__$(TRIM_LEAF).txt checks/sim/trim_bench.py checks/sim/tbench.py
	@mkdir -p $(CHK_BUILD)/logs
	@python3 checks/sim/trim_bench.py --netlist $(call sim_pex,$(TRIM_LEAF)) --out $(abspath $(CHK_BUILD))/work/$(TRIM_LEAF)/trim \
	  > $(CHK_BUILD)/logs/trim__$(TRIM_LEAF).log 2>&1 \
	  && echo "PASS trim $(TRIM_LEAF)" | tee $@ \
	  || echo "FAIL trim $(TRIM_LEAF): $$(grep '^FAIL' $(CHK_BUILD)/logs/trim__$(TRIM_LEAF).log | head -2 | paste -sd';')" | tee $@
$(CHK_R)/dmg-timing__$(TRIM_LEAF).txt: $(CHK_R)/pex__$(TRIM_LEAF).txt cells/pulsegen.sch.spice checks/sim/timing_faults.py checks/sim/trim_bench.py
	@mkdir -p $(CHK_BUILD)/logs
	@python3 checks/sim/timing_faults.py --trim $(call sim_pex,$(TRIM_LEAF)) --out $(abspath $(CHK_BUILD))/work/$(TRIM_LEAF)/dmg-timing \
	  > $(CHK_BUILD)/logs/dmg-timing__$(TRIM_LEAF).log 2>&1; \
	 line=$$(tail -1 $(CHK_BUILD)/logs/dmg-timing__$(TRIM_LEAF).log); \
	 case "$$line" in PASS*) echo "PASS dmg-timing $(TRIM_LEAF)";; *) echo "FAIL dmg-timing $(TRIM_LEAF): $$line";; esac | tee $@

# Rise/fall wiring balance (--balance rf): the li1 mismatch between the two output edges' drain
# stubs (D1 pull-down + OUT pull-up against D1 pull-up + OUT pull-down) that the tool prints for
# the library leaf must be within TRIM_WIRE_BOUND um (stated in reports/datasheet/dly_trim_1_2_4.md);
# the same leaf solved with --balance none (cell <leaf>_nb; balancing constraint removed: the damaged input) must
# exceed it -> PASS when caught.
TRIM_WIRE_BOUND ?= 0.5
TRIM_WIRE_CHECK = python3 checks/sim/wiring_balance.py --nets D1,OUT --bound $(TRIM_WIRE_BOUND)
$(CHK_R)/wiring__$(TRIM_LEAF).txt: $(MAG)/$(TRIM_LEAF).mag checks/sim/wiring_balance.py
	@$(TRIM_WIRE_CHECK) --log $(BUILD)/log/leaf_$(TRIM_LEAF).txt | tee $@
$(CHK_D)/nobalance/$(TRIM_LEAF).log: $(TOOL) cells/leaves.txt
	@mkdir -p $(@D)
	@args=$$(awk '$$1 == "$(TRIM_LEAF)" {$$1 = ""; print}' cells/leaves.txt | sed 's/--balance *[a-z]*//'); \
	 $(TOOL) leaf $$args --balance none -o $(@D)/$(TRIM_LEAF)_nb.mag > $@ 2>&1 || echo "DAMAGE_FAILED" >> $@
$(CHK_R)/dmg-wiring__$(TRIM_LEAF).txt: $(CHK_D)/nobalance/$(TRIM_LEAF).log checks/sim/wiring_balance.py
	@$(TRIM_WIRE_CHECK) --expect-fail --log $< | sed 's/^\(PASS\|FAIL\) wiring_balance/\1 dmg-wiring/' | tee $@

# The trim sweep is in `make check`; `make trim` runs it alone.
TRIM_RESULTS := $(addprefix $(CHK_R)/,trim__$(TRIM_LEAF).txt dmg-timing__$(TRIM_LEAF).txt wiring__$(TRIM_LEAF).txt \
  dmg-wiring__$(TRIM_LEAF).txt)
CHK_RESULTS += $(TRIM_RESULTS)
check-results: $(TRIM_RESULTS)
.PHONY: trim
trim: $(CHK_R)/trim__$(TRIM_LEAF).txt
