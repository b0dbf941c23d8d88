# Arrays built by `ixslice array` and their checks. Included by the top Makefile after
# checks/check.mk and checks/sim.mk (uses CHK_* and TOOL from there).
#   build/array/<a>.mag          the array (leaves from build/mag)
#   build/array/<a>.sch.spice    hand-made top netlist (checks/array_netlist.py)
# Enable columns (ARRAYS) and cmmf adders (ADD_ARRAYS) share drc-magic, drc-klayout, lvs, pex and
# the damaged via; the columns add the skew bench, the adders the self-timed adder bench
# (checks/sim/array_adder_bench.py: adder-tt, tt 1.8 V 25 C, and adder-ss27, ss 1.6 V 27 C - the leaves'
# own ss corner; ADD_VECTORS_<a>_<corner> vectors). `make array-add16`:
# the 16-bit adder with the bench at tt and ss, results in build/corners/results.
#   drc-magic, drc-klayout  Magic drc(full); kit deck on the GDS written without Magic's
#                                hierarchical fix-ups (GDS_NOHIER: each cell as a GDS merge sees it)
#   lvs, pex                    netgen against the top netlist; flat R+C netlist
#   skew-tt, skew-ss            enable-column skew (checks/sim/skew_bench.py, bound in
#                                reports/datasheet/encol.md): tt 1.8 + 1.2 V, ss 1.6 + 1.2 V
#                                (the runner's minute progress lines on stderr, the rest in the log)
#   dmg-via-lvs                 one via1 removed (row 8's PC landing): LVS must fail
#   dmg-skew                    the EN line's resistors x100: the skew bound must fail
# results in build/results/<check>__<array>.txt. The array's build, its R+C and the adder benches say when
# they start and end and print a line a minute (views/progress.sh, the ngspice runner's progress lines);
# an ngspice failure's reason is in the adder bench's result line. `make corners-skew`: the same checks of the
# 64-bit column, results in build/corners/results (outside `make check`).

comma := ,
ARR := $(CHK_BUILD)/array
ARRAYS := encol16
ARR_ARGS_encol16 := --bits 16 --slice enable
ARR_ARGS_encol64 := --bits 64 --slice enable
ARR_SKEW_BOUND_encol16 := 20
ARR_SKEW_BOUND_encol64 := 100
ARR_VIA_NTH := 24   # via1 rects in file order: driver A, X, then EN, PC, ENO per row: row 8's PC
ADD_ARRAYS := add4
ARR_ARGS_add4 := --bits 4 --slice cmmf --timing dly_trim
ARR_ARGS_add16 := --bits 16 --slice cmmf --timing dly_trim
# adder-bench vectors per corner: the 6 carry-chain vectors + random ones (energy). add16 at ss
# (100 C) only 2: the timing leaves stall there (the chain never completes, docs/array.md)
ADD_VECTORS_add4_tt := 8
ADD_VECTORS_add4_ss27 := 8
ADD_VECTORS_add16_tt := 14
ADD_VECTORS_add16_ss := 2
# damaged copy: the via1 where the carry leaves bit 1 (property ixslice_carry_via1 of the .mag)
ADD_CUT_add4 := 1
arr_bits = $(word 2,$(ARR_ARGS_$(1)))
arr_slice = $(word 4,$(ARR_ARGS_$(1)))
ARR_CELLS_enable := tap enable ctrl_drv_16
ARR_CELLS_cmmf := tap pulsegen pulsegen_sum enable dly_trim_1_2_4 cmmf_carry cmmf_sum
ARR_CELLS_tdc := tap fill_1 fill_2 ctrl_drv_4 dly_trim_1_2_4 tdc_latch
arr_leaves = $(patsubst %,$(MAG)/%.mag,$(ARR_CELLS_$(call arr_slice,$(1))))
arr_sch = $(patsubst %,cells/%.sch.spice,$(filter-out tap fill_%,$(ARR_CELLS_$(call arr_slice,$(1)))))

# $(1) array name, $(2) build root of its results, logs and work files ($(CHK_BUILD), or
# $(ARR_CORNERS) for the arrays outside `make check`)
ARR_CORNERS := $(CHK_BUILD)/corners
define ARR_BASE_T
$(ARR)/$(1).mag: $(TOOL) $(call arr_leaves,$(1))
	@echo "ixslice array $(1): tiling the leaves and routing (log $$@.log)"
	@mkdir -p $(ARR) && views/progress.sh $$@.log "ixslice array $(1)" '' $(TOOL) array $(1) $(ARR_ARGS_$(1)) \
	  --leaves $(MAG) -o $$@; rc=$$$$?; cat $$@.log; exit $$$$rc
$(ARR)/$(1).sch.spice: $(CHK)/array_netlist.py $(call arr_sch,$(1))
	@mkdir -p $(ARR) && python3 $(CHK)/array_netlist.py $(1) $(ARR_ARGS_$(1)) -o $$@
$(2)/results/drc-magic__$(1).txt: $(ARR)/$(1).mag $(CHK_SRC_DRC)
	@CHK_BUILD=$(2) $(CHK_RUN) drc-magic $(1) $(ARR) $(1) || true
$(2)/gds/$(1).gds: $(ARR)/$(1).mag $(CHK)/gds.tcl
	@GDS_NOHIER=1 CHK_BUILD=$(2) $(CHK_RUN) gds $(1) $(ARR) $$@
$(2)/results/drc-klayout__$(1).txt: $(2)/gds/$(1).gds $(CHK_SRC_KL)
	@CHK_BUILD=$(2) $(CHK_RUN) drc-klayout $(1) $$< || true
$(2)/results/lvs__$(1).txt: $(ARR)/$(1).mag $(ARR)/$(1).sch.spice $(CHK_SRC_LVS) $(CHK)/localize.py
	@CHK_BUILD=$(2) $(CHK_RUN) lvs $(1) $(ARR)/$(1).mag $(ARR)/$(1).sch.spice || true
$(2)/results/pex__$(1).txt: $(ARR)/$(1).mag $(ARR)/$(1).sch.spice $(CHK)/run.sh $(CHK)/pex.sh $(CHK)/pex.tcl $(CHK)/localize.py
	@echo "pex $(1): flat R+C extraction (Magic)"
	@FLATTEN=1 CHK_BUILD=$(2) $(CHK_RUN) pex $(1) $(ARR)/$(1).mag $(ARR)/$(1).sch.spice || true
endef
define ARR_T
$(call ARR_BASE_T,$(1),$(2))
$(foreach c,tt ss,
$(2)/results/skew-$(c)__$(1).txt: $(2)/results/pex__$(1).txt checks/sim/skew_bench.py checks/sim/tbench.py
	@mkdir -p $(2)/logs
	@python3 checks/sim/skew_bench.py --netlist $(2)/work/$(1)/pex/$(1).rc.spice --bits $(call arr_bits,$(1)) \
	  --corner $(c) --vdds $(ARR_VDDS_$(c)) --bound $(ARR_SKEW_BOUND_$(1)) --out $(abspath $(2))/work/$(1)/skew-$(c) \
	  2>&1 | tee $(2)/logs/skew-$(c)__$(1).log | sed -un 's/^progress ngspice [^:]*: [0-9]/skew-$(c) $(1): &/p' >&2; \
	 log=$(2)/logs/skew-$(c)__$(1).log; \
	 if grep -q '^FAIL' $$$$log || ! grep -q '^PASS' $$$$log; \
	 then echo "FAIL skew-$(c) $(1): $$$$(grep -E '^(FAIL|PASS)' $$$$log | paste -sd';') $$$$(tail -1 $$$$log)"; \
	 else echo "PASS skew-$(c) $(1): $$$$(sed -n 's/^PASS skew //; s/ .bound.*//p' $$$$log | paste -sd';')"; fi | tee $$@
)
endef
ARR_VDDS_tt := 1.8$(comma)1.2
ARR_VDDS_ss := 1.6$(comma)1.2
arr_checks = $(foreach c,drc-magic drc-klayout lvs pex skew-tt skew-ss,$(2)/results/$(c)__$(1).txt)
$(foreach a,$(ARRAYS),$(eval $(call ARR_T,$(a),$(CHK_BUILD))))
$(eval $(call ARR_T,encol64,$(ARR_CORNERS)))
CHK_RESULTS += $(foreach a,$(ARRAYS),$(call arr_checks,$(a),$(CHK_BUILD)))

# cmmf adders: $(1) array, $(2) results root, $(3) corners of the adder bench
define ADD_T
$(call ARR_BASE_T,$(1),$(2))
$(foreach c,$(3),
$(2)/results/adder-$(c)__$(1).txt: $(2)/results/pex__$(1).txt checks/sim/array_adder_bench.py checks/sim/tbench.py compare/adder_bench.py
	@mkdir -p $(2)/logs $(2)/work/$(1)/adder-$(c) && rm -f $(2)/work/$(1)/adder-$(c).json
	@echo "adder-$(c) $(1): ngspice, $(ADD_VECTORS_$(1)_$(c)) vectors (log $(2)/logs/adder-$(c)__$(1).log)"
	@python3 checks/sim/array_adder_bench.py --netlist $(2)/work/$(1)/pex/$(1).rc.spice --bits $(call arr_bits,$(1)) \
	  --name $(1) --corner $(c) --vectors $(ADD_VECTORS_$(1)_$(c)) --work $(2)/work/$(1)/adder-$(c) \
	  --out $(2)/work/$(1)/adder-$(c).json 2>&1 | tee $(2)/logs/adder-$(c)__$(1).log | grep --line-buffered '^progress' >&2; \
	 line=$$$$(grep -E '^(PASS|FAIL)' $(2)/logs/adder-$(c)__$(1).log | tail -1); \
	 echo "$$$${line:-FAIL adder-$(c) $(1): bench broke: $$$$(tail -1 $(2)/logs/adder-$(c)__$(1).log)}" | tee $$@
)
endef
add_checks = $(foreach c,drc-magic drc-klayout lvs pex $(foreach k,$(3),adder-$(k)),$(2)/results/$(c)__$(1).txt)
ADD_CHECK_CORNERS := tt ss27
$(foreach a,$(ADD_ARRAYS),$(eval $(call ADD_T,$(a),$(CHK_BUILD),$(ADD_CHECK_CORNERS))))
$(eval $(call ADD_T,add16,$(ARR_CORNERS),tt ss))
CHK_RESULTS += $(foreach a,$(ADD_ARRAYS),$(call add_checks,$(a),$(CHK_BUILD),$(ADD_CHECK_CORNERS)))

# damaged copies of the arrays in `make check`
define ARR_DMG_T
$(CHK_D)/via/$(1)/$(1).mag: $(ARR)/$(1).mag $(CHK)/damage.py
	$$(call CHK_DAMAGE,contact $$< $$@ --layer via1 --nth $(ARR_VIA_NTH))
$(CHK_R)/dmg-via-lvs__$(1).txt: $(CHK_D)/via/$(1)/$(1).mag $(ARR)/$(1).sch.spice $(CHK_R)/lvs__$(1).txt $(CHK_SRC_LVS)
	@CHK_NAME=dmg-via-lvs $(CHK_RUN) caught-lvs $(1) $$< $(ARR)/$(1).sch.spice $(CHK_R)/lvs__$(1).txt || true
# the skew bench on the resistive EN line must report its bound FAIL (not a stuck row) (only the 1.8 V point, to save time)
$(CHK_R)/dmg-skew__$(1).txt: $(CHK_R)/pex__$(1).txt checks/sim/skew_bench.py
	@mkdir -p $(CHK_BUILD)/logs
	@python3 checks/sim/skew_bench.py --netlist $(CHK_BUILD)/work/$(1)/pex/$(1).rc.spice --bits $(call arr_bits,$(1)) --corner tt \
	  --vdds 1.8 --bound $(ARR_SKEW_BOUND_$(1)) --scale-r 100 --out $(abspath $(CHK_BUILD))/work/$(1)/dmg-skew \
	  > $(CHK_BUILD)/logs/dmg-skew__$(1).log 2>&1; \
	 if grep -q '^FAIL skew.*[(]bound' $(CHK_BUILD)/logs/dmg-skew__$(1).log; then echo "PASS dmg-skew $(1)"; \
	 else echo "FAIL dmg-skew $(1): not caught: $$$$(tail -1 $(CHK_BUILD)/logs/dmg-skew__$(1).log)"; fi | tee $$@
CHK_RESULTS += $(CHK_R)/dmg-via-lvs__$(1).txt $(CHK_R)/dmg-skew__$(1).txt
endef
$(foreach a,$(ARRAYS),$(eval $(call ARR_DMG_T,$(a))))

# damaged adder: the via1 where the carry leaves bit ADD_CUT (found by the property the tool writes)
define ADD_DMG_T
$(CHK_D)/via/$(1)/$(1).mag: $(ARR)/$(1).mag $(CHK)/damage.py
	$$(call CHK_DAMAGE,contact $$< $$@ --layer via1 --at $$$$(awk '$$$$2 == "ixslice_carry_via$(ADD_CUT_$(1))" {print $$$$3, $$$$4}' $$<))
$(CHK_R)/dmg-via-lvs__$(1).txt: $(CHK_D)/via/$(1)/$(1).mag $(ARR)/$(1).sch.spice $(CHK_R)/lvs__$(1).txt $(CHK_SRC_LVS)
	@CHK_NAME=dmg-via-lvs $(CHK_RUN) caught-lvs $(1) $$< $(ARR)/$(1).sch.spice $(CHK_R)/lvs__$(1).txt || true
# the adder bench on the damaged copy, extracted (first 2 vectors: the carry ripples through bit 1 in
# the second) must FAIL
$(CHK_R)/dmg-pex__$(1).txt: $(CHK_D)/via/$(1)/$(1).mag $(ARR)/$(1).sch.spice $(CHK)/pex.sh $(CHK)/pex.tcl
	@CHK_NAME=dmg-pex FLATTEN=1 $(CHK_RUN) pex $(1) $$< $(ARR)/$(1).sch.spice || true
$(CHK_R)/dmg-adder-tt__$(1).txt: $(CHK_R)/dmg-pex__$(1).txt checks/sim/array_adder_bench.py
	@mkdir -p $(CHK_BUILD)/logs
	@python3 checks/sim/array_adder_bench.py --netlist $(CHK_BUILD)/work/$(1)/dmg-pex/$(1).rc.spice --bits $(call arr_bits,$(1)) \
	  --corner tt --vectors 2 --work $(CHK_BUILD)/work/$(1)/dmg-adder-tt > $(CHK_BUILD)/logs/dmg-adder-tt__$(1).log 2>&1; \
	 if grep -q '^FAIL adder-tt.*wrong' $(CHK_BUILD)/logs/dmg-adder-tt__$(1).log; \
	 then echo "PASS dmg-adder-tt $(1) (caught: $$$$(grep '^FAIL' $(CHK_BUILD)/logs/dmg-adder-tt__$(1).log | cut -d: -f2- | cut -c1-100))"; \
	 else echo "FAIL dmg-adder-tt $(1): not caught: $$$$(tail -1 $(CHK_BUILD)/logs/dmg-adder-tt__$(1).log)"; fi | tee $$@
CHK_RESULTS += $(CHK_R)/dmg-via-lvs__$(1).txt $(CHK_R)/dmg-adder-tt__$(1).txt
endef
$(foreach a,$(ADD_ARRAYS),$(eval $(call ADD_DMG_T,$(a))))

# Leaves re-solved (the landings and the routing must follow them): add4 rebuilt with dly_trim_1_2_4
# solved with --balance none (other pin columns: T0 moves from 4.6 to 0.35 um), Magic DRC and LVS.
# The tool names that layout dly_trim_1_2_4_nb; it is put in the resolve folder under the library
# name, which the array takes (same circuit and pins, another layout).
RESOLVE := $(CHK_BUILD)/resolve
$(RESOLVE)/mag/dly_trim_1_2_4.mag: $(TOOL)
	@mkdir -p $(@D) && $(TOOL) leaf dly_trim --weights 1,2,4 --balance none -o $(@D)/dly_trim_1_2_4_nb.mag > $@.log \
	 && mv $(@D)/dly_trim_1_2_4_nb.mag $@
$(foreach c,$(filter-out dly_trim_1_2_4,$(ARR_CELLS_cmmf)),$(eval $(RESOLVE)/mag/$(c).mag: $(MAG)/$(c).mag ; @mkdir -p $$(@D) && cp $$< $$@))
$(RESOLVE)/array/add4.mag: $(TOOL) $(patsubst %,$(RESOLVE)/mag/%.mag,$(ARR_CELLS_cmmf))
	@mkdir -p $(@D) && $(TOOL) array add4 $(ARR_ARGS_add4) --leaves $(RESOLVE)/mag -o $@ > $@.log
$(CHK_R)/resolve-drc-magic__add4.txt: $(RESOLVE)/array/add4.mag $(CHK_SRC_DRC)
	@CHK_NAME=resolve-drc-magic $(CHK_RUN) drc-magic add4 $(RESOLVE)/array add4 || true
$(CHK_R)/resolve-lvs__add4.txt: $(RESOLVE)/array/add4.mag $(ARR)/add4.sch.spice $(CHK_SRC_LVS)
	@CHK_NAME=resolve-lvs $(CHK_RUN) lvs add4 $< $(ARR)/add4.sch.spice || true
CHK_RESULTS += $(CHK_R)/resolve-drc-magic__add4.txt $(CHK_R)/resolve-lvs__add4.txt

.PHONY: corners-skew array-add16
corners-skew: $(call arr_checks,encol64,$(ARR_CORNERS))
	@cat $^
	@python3 checks/unmet.py record --out $(UNMET_RECORDS)/corners-skew.tsv --source corners-skew $^
array-add16: $(call add_checks,add16,$(ARR_CORNERS),tt ss)
	@cat $^
	@python3 checks/unmet.py record --out $(UNMET_RECORDS)/array-add16.tsv --source array-add16 $^

check-results: $(CHK_RESULTS)

# ---- the delay-line TDC (phase 2, docs/tdc.md) -------------------------------------------
# tdc48: 48 rows `tap dly_trim_1_2_4 tap tdc_latch tap` and a ctrl_drv_4 row for STOP. Besides the
# checks of every array (drc-magic, drc-klayout, lvs, pex): tdc-tt, the transfer curve of the extracted
# TDC and the TDC reading add4's completion (EN -> DONE, both extracted; checks/sim/tdc_bench.py, bounds
# there); dmg-tdc, Q5 and Q9 swapped on the netlist: one sample at 7.3 steps must show the bubble.
# `make tdc`: the same bench at ss27 and ss (100 C) too (results in build/corners/results), plot
# reports/tdc_curve.png.
TDC_ARRAYS := tdc48
ARR_ARGS_tdc48 := --bits 48 --slice tdc --timing dly_trim
TDC_ADDER := add4
TDC_DMG_SWAP := 5,9
TDC_DMG_TAU := 7.3
tdc_pex = $(CHK_BUILD)/work/$(1)/pex/$(1).rc.spice
$(foreach a,$(TDC_ARRAYS),$(eval $(call ARR_BASE_T,$(a),$(CHK_BUILD))))
# $(1) array, $(2) corner, $(3) results root
define TDC_T
$(3)/results/tdc-$(2)__$(1).txt: $(CHK_R)/pex__$(1).txt $(CHK_R)/pex__$(TDC_ADDER).txt checks/sim/tdc_bench.py checks/sim/tbench.py
	@mkdir -p $(3)/results $(3)/logs $(3)/work/$(1) $(UNMET_RECORDS)
	@rm -f $(UNMET_RECORDS)/tdc-dnl-$(2)__$(1).tsv
	@python3 checks/sim/tdc_bench.py --netlist $(call tdc_pex,$(1)) --bits $(call arr_bits,$(1)) --corner $(2) \
	  --adder $(call tdc_pex,$(TDC_ADDER)) --adder-bits $(call arr_bits,$(TDC_ADDER)) --name $(1) \
	  --unmet $(UNMET_RECORDS)/tdc-dnl-$(2)__$(1).tsv --work $(3)/work/$(1)/tdc-$(2) --out $(3)/work/$(1)/tdc-$(2).json --result $$@ > $(3)/logs/tdc-$(2)__$(1).log 2>&1; \
	 test -s $$@ || echo "FAIL tdc-$(2) $(1): bench broke: $$$$(tail -1 $(3)/logs/tdc-$(2)__$(1).log)" > $$@; cat $$@
endef
define TDC_DMG_T
$(CHK_R)/dmg-tdc__$(1).txt: $(CHK_R)/pex__$(1).txt checks/sim/tdc_bench.py checks/sim/tbench.py
	@mkdir -p $(CHK_BUILD)/logs
	@python3 checks/sim/tdc_bench.py --netlist $(call tdc_pex,$(1)) --bits $(call arr_bits,$(1)) --corner tt \
	  --swap-q $(TDC_DMG_SWAP) --taus $(TDC_DMG_TAU) --work $(CHK_BUILD)/work/$(1)/dmg-tdc > $(CHK_BUILD)/logs/dmg-tdc__$(1).log 2>&1; \
	 if grep -q '^FAIL tdc-tt.*no thermometer code' $(CHK_BUILD)/logs/dmg-tdc__$(1).log; \
	 then echo "PASS dmg-tdc $(1) (Q$(subst $(comma), and Q,$(TDC_DMG_SWAP)) swapped: caught)"; \
	 else echo "FAIL dmg-tdc $(1): not caught: $$$$(tail -1 $(CHK_BUILD)/logs/dmg-tdc__$(1).log)"; fi | tee $$@
endef
$(foreach a,$(TDC_ARRAYS),$(eval $(call TDC_T,$(a),tt,$(CHK_BUILD)))$(eval $(call TDC_T,$(a),ss27,$(ARR_CORNERS)))\
  $(eval $(call TDC_T,$(a),ss,$(ARR_CORNERS)))$(eval $(call TDC_DMG_T,$(a))))
CHK_RESULTS += $(foreach a,$(TDC_ARRAYS),$(foreach c,drc-magic drc-klayout lvs pex tdc-tt dmg-tdc,$(CHK_R)/$(c)__$(a).txt))
.PHONY: tdc
tdc: $(foreach a,$(TDC_ARRAYS),$(CHK_R)/tdc-tt__$(a).txt $(foreach c,ss27 ss,$(ARR_CORNERS)/results/tdc-$(c)__$(a).txt))
	@cat $^
	@python3 checks/unmet.py record --out $(UNMET_RECORDS)/tdc.tsv --source tdc $^
	@python3 checks/sim/tdc_plot.py $(foreach a,$(TDC_ARRAYS),$(CHK_BUILD)/work/$(a)/tdc-tt.json \
	  $(foreach c,ss27 ss,$(ARR_CORNERS)/work/$(a)/tdc-$(c).json)) -o reports/tdc_curve.png
check-results: $(CHK_RESULTS)
