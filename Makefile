# ixslice: `make` builds the tool and the leaf library; `make check` proves it.
SHELL := /bin/bash
# Checks run in parallel on every core unless -j is given.
ifeq ($(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS += -j$(shell nproc)
endif
export PDK_ROOT ?= /opt/pdk
BUILD := build
TOOL := $(BUILD)/tool/ixslice
MAG := $(BUILD)/mag
LEAVES := $(shell awk '!/^\#/ && NF {print $$1}' cells/leaves.txt)

include checks/jobs.mk
PREFIX ?= $(HOME)/.local

.PHONY: all setup tool library install check bench clean
all: setup tool library

setup:
	@scripts/setup.sh

tool: $(TOOL)
$(TOOL): CMakeLists.txt src/version.hpp.in $(shell find src -name '*.cpp' -o -name '*.hpp')
	@cmake -S . -B $(BUILD)/tool -DCMAKE_BUILD_TYPE=Release >/dev/null
	@MAKEFLAGS= cmake --build $(BUILD)/tool -j$(JOBS) >/dev/null
	@echo "built $@ (-j$(JOBS))"

# ixslice on PATH: a symlink $(PREFIX)/bin/ixslice -> this repository's tool (`ixslice compare`
# finds the repository from the tool's real path).
install: $(TOOL)
	@mkdir -p $(PREFIX)/bin && ln -sfn $(abspath $(TOOL)) $(PREFIX)/bin/ixslice
	@echo "installed $(PREFIX)/bin/ixslice -> $(abspath $(TOOL))"

library: $(foreach c,$(LEAVES),$(MAG)/$(c).mag)

# Leaf name and options from cells/leaves.txt.
$(MAG)/%.mag: $(TOOL) cells/leaves.txt
	@mkdir -p $(MAG) $(BUILD)/log
	@args=$$(awk '$$1 == "$*" {$$1 = ""; print}' cells/leaves.txt); \
	 [ -n "$$args" ] || { echo "no leaf $* in cells/leaves.txt" >&2; exit 1; }; \
	 $(TOOL) leaf $$args -o $@ | tee $(BUILD)/log/leaf_$*.txt

bench: library
	@scripts/bench.sh $(TOOL) reports/bench.md

# Check lists (defaults in checks/check.mk): damaged copies and their swapped pins
# (two pins the circuit is not symmetric in), and a row of adder slices.
ADDERS := cmmf_carry cmmf_sum maj3i mf5_sum mirror_co mirror_s
CHK_DMG := ctrl_drv_1 ctrl_drv_4 $(ADDERS) tdc_latch
CHK_SWAP_cmmf_sum := A CON
CHK_SWAP_mf5_sum := A CON
CHK_SWAP_mirror_s := A CON
CHK_SWAP_maj3i := A CON
CHK_SWAP_mirror_co := A CO
CHK_SWAP_tdc_latch := D STOP
CHK_CONTACT_LABEL_tdc_latch := D
# the only contact of an internal node (um; `checks/damage.py nodes build/mag/<leaf>.mag` lists them)
CHK_NODE_cmmf_carry := 4.670 1.605
CHK_NODE_cmmf_sum := 8.310 0.580
CHK_NODE_maj3i := 4.690 0.515
CHK_NODE_mf5_sum := 5.740 1.160
CHK_NODE_mirror_co := 4.690 0.515
CHK_NODE_mirror_s := 0.700 1.160
CHK_NODE_tdc_latch := 2.830 1.160
CHK_WRAPS := w_taps w_row w_block3 w_kit w_adders
# three rows: the mirrored middle row shares VPWR with the first and VGND with the third
CHK_ROWS_w_block3 := tap ctrl_drv_1 cmmf_carry ctrl_drv_4 tap | tap ctrl_drv_4 fill_2 cmmf_carry fill_1 ctrl_drv_1 tap | \
                     tap cmmf_carry ctrl_drv_1 fill_1 ctrl_drv_4 tap
CHK_ROWS_w_adders := tap cmmf_carry cmmf_sum tap maj3i mf5_sum tap mirror_co mirror_s tap | \
                     tap mirror_s mf5_sum tap cmmf_sum maj3i tap cmmf_carry mirror_co tap | \
                     tap maj3i mirror_co tap mf5_sum cmmf_carry tap mirror_s cmmf_sum tap
SIM_MARGINS := $(filter-out cmmf_carry,$(ADDERS))

CORNERS_EXTRA := corners-skew   # 64-bit enable column (checks/array.mk)
include checks/check.mk
include checks/sim.mk
include checks/datasheet.mk
include checks/corners.mk
include views/views.mk
include checks/array.mk
include checks/compare.mk
include tests/tests.mk
include tests/spec/spec.mk

# Row-cell views (LEF, Liberty, STA, the routed block) are checked with the rest.
check-results: views-check

# `make check` first builds what it checks.
check-results: all

clean:
	rm -rf $(BUILD)
