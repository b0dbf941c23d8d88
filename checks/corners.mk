# `make corners` (outside `make check`): the timing leaves at the remaining model corners and a
# supply sweep, from the extracted R+C netlists (checks/sim/corners.py) ->
# reports/corners/timing.md and reports/corners/dly_trim_delay.png; every check line becomes an
# unmet-list record (build/unmet/corners.tsv: a FAIL must be a row of reports/unmet.md, `make unmet-check`).
# Other parts hook their own corner runs in through CORNERS_EXTRA (targets, empty by default).
# Included by the top Makefile after checks/check.mk and checks/sim.mk.
CORNERS_EXTRA ?=
CORNERS_LIST  ?= ff,sf,fs,ss@125,ff@-40
CORNERS_SWEEP ?= 1.0,1.2,1.4,1.6,1.8,1.95
CORNERS_LEAVES := dly_trim_1_2_4 pulsegen enable cmmf_carry cmmf_sum ctrl_drv_4 ctrl_drv_16
# ngspice runs at once: make's job count (JOBS, checks/jobs.mk)
CORNERS_JOBS ?= $(JOBS)

.PHONY: corners
corners: $(foreach c,$(CORNERS_LEAVES),$(CHK_R)/pex__$(c).txt) $(CORNERS_EXTRA)
	@for c in $(CORNERS_LEAVES); do grep -q '^PASS' $(CHK_R)/pex__$$c.txt || { echo "corners: pex of $$c failed" >&2; exit 1; }; done
	@python3 checks/sim/corners.py --corners $(CORNERS_LIST) --sweep $(CORNERS_SWEEP) --jobs $(CORNERS_JOBS) --out reports/corners \
	  --tmp $(abspath $(CHK_BUILD))/work/corners --checks $(CHK_BUILD)/work/corners/checks.txt
	@python3 checks/unmet.py record --out $(UNMET_RECORDS)/corners.tsv --source corners $(CHK_BUILD)/work/corners/checks.txt
