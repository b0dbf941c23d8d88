# Adder-slice datasheets (not part of `make check`).  Included by the top Makefile after checks/check.mk.
#   datasheets   reports/datasheet/{cmmf,mf5,mirror28}.md + cmmf_evaluate.png, from the extracted R+C
#                netlists of the six adder leaves, beside sky130_fd_sc_hd__fa_1 / maj3_1
#                (checks/sim/datasheet.py; about 3 min on 2 cores)
DS_LEAVES ?= cmmf_carry cmmf_sum maj3i mf5_sum mirror_co mirror_s
DS_OUT    ?= reports/datasheet
DS_JOBS   ?= 2
DS_R      := $(or $(CHK_R),build/results)

.PHONY: datasheets
datasheets: $(foreach c,$(DS_LEAVES),$(DS_R)/pex__$(c).txt)
	@for c in $(DS_LEAVES); do grep -q '^PASS' $(DS_R)/pex__$$c.txt || { echo "datasheets: pex of $$c failed" >&2; exit 1; }; done
	@python3 checks/sim/datasheet.py --out $(DS_OUT) --jobs $(DS_JOBS)

# Timing-leaf datasheets: reports/datasheet/{dly_trim_1_2_4,pulsegen,enable,ctrl_drv_16}.md beside
# sky130_fd_sc_hd__dlygate4sd3_1 (checks/sim/timing_datasheet.py, extracted R+C netlists).
TDS_LEAVES ?= dly_trim_1_2_4 pulsegen enable cmmf_carry cmmf_sum ctrl_drv_4 ctrl_drv_16
.PHONY: timing-datasheets
timing-datasheets: $(foreach c,$(TDS_LEAVES),$(DS_R)/pex__$(c).txt)
	@for c in $(TDS_LEAVES); do grep -q '^PASS' $(DS_R)/pex__$$c.txt || { echo "timing-datasheets: pex of $$c failed" >&2; exit 1; }; done
	@python3 checks/sim/timing_datasheet.py --out $(DS_OUT)
