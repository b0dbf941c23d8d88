# Arrays built by `ixslice array` and their checks. Included by the top Makefile after
# checks/check.mk and checks/sim.mk (uses CHK_* and TOOL from there).
#   build/array/<a>.mag          the array (leaves from build/mag)
#   build/array/<a>.sch.spice    hand-made top netlist (checks/array_netlist.py)
#   drc-magic, drc-klayout  Magic drc(full); kit deck on the GDS written without Magic's
#                                hierarchical fix-ups (GDS_NOHIER: each cell as a GDS merge sees it)
#   lvs, pex                    netgen against the top netlist; flat R+C netlist
#   skew-tt, skew-ss            enable-column skew (checks/sim/skew_bench.py, bound in
#                                reports/datasheet/encol.md): tt 1.8 + 1.2 V, ss 1.6 + 1.2 V
#   dmg-via-lvs                 one via1 removed (row 8's PC landing): LVS must fail
#   dmg-skew                    the EN line's resistors x100: the skew bound must fail
# results in build/results/<check>__<array>.txt. `make corners-skew`: the same checks of the
# 64-bit column, results in build/corners/results (outside `make check`).

comma := ,
ARR := $(CHK_BUILD)/array
ARRAYS := encol16
ARR_ARGS_encol16 := --bits 16 --slice enable
ARR_ARGS_encol64 := --bits 64 --slice enable
ARR_SKEW_BOUND_encol16 := 20
ARR_SKEW_BOUND_encol64 := 100
ARR_VIA_NTH := 24   # via1 rects in file order: driver A, X, then EN, PC, ENO per row: row 8's PC
arr_bits = $(word 2,$(ARR_ARGS_$(1)))
ARR_LEAVES := $(MAG)/tap.mag $(MAG)/enable.mag $(MAG)/ctrl_drv_16.mag

# $(1) array name, $(2) build root of its results, logs and work files ($(CHK_BUILD), or
# $(ARR_CORNERS) for the arrays outside `make check`)
ARR_CORNERS := $(CHK_BUILD)/corners
define ARR_T
$(ARR)/$(1).mag: $(TOOL) $(ARR_LEAVES)
	@mkdir -p $(ARR) && $(TOOL) array $(1) $(ARR_ARGS_$(1)) --leaves $(MAG) -o $$@
$(ARR)/$(1).sch.spice: $(CHK)/array_netlist.py cells/enable.sch.spice cells/ctrl_drv_16.sch.spice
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
	@FLATTEN=1 CHK_BUILD=$(2) $(CHK_RUN) pex $(1) $(ARR)/$(1).mag $(ARR)/$(1).sch.spice || true
$(foreach c,tt ss,
$(2)/results/skew-$(c)__$(1).txt: $(2)/results/pex__$(1).txt checks/sim/skew_bench.py checks/sim/tbench.py
	@mkdir -p $(2)/logs
	@python3 checks/sim/skew_bench.py --netlist $(2)/work/$(1)/pex/$(1).rc.spice --bits $(call arr_bits,$(1)) \
	  --corner $(c) --vdds $(ARR_VDDS_$(c)) --bound $(ARR_SKEW_BOUND_$(1)) --out $(abspath $(2))/work/$(1)/skew-$(c) \
	  > $(2)/logs/skew-$(c)__$(1).log 2>&1; \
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

.PHONY: corners-skew
corners-skew: $(call arr_checks,encol64,$(ARR_CORNERS))
	@cat $^

check-results: $(CHK_RESULTS)
