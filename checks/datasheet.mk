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

# The TDC's latch beside sky130_fd_sc_hd__dlxtn_1, from the committed Liberty files and the kit's
# (views/libsheet.py): reports/datasheet/tdc_latch.md.
.PHONY: latch-datasheet
latch-datasheet: lib/ixslice_tt_025C_1v80.lib lib/ixslice_ss_100C_1v60.lib views/libsheet.py
	@python3 views/libsheet.py --cell tdc_latch --en STOP --kit sky130_fd_sc_hd__dlxtn_1 --kit-en GATE_N \
	  --out $(DS_OUT)/tdc_latch.md
