# ixslice: `make` builds the tool and the leaf library; `make check` proves it.
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
BUILD := build
TOOL := $(BUILD)/tool/ixslice
MAG := $(BUILD)/mag
LEAVES := tap fill_1 fill_2 endcap ctrl_drv_1 ctrl_drv_4 cmmf_carry
LOGIC_LEAVES := ctrl_drv_1 ctrl_drv_4 cmmf_carry

.PHONY: all setup tool library check bench clean
all: setup tool library

setup:
	@scripts/setup.sh

tool: $(TOOL)
$(TOOL): CMakeLists.txt $(shell find src -name '*.cpp' -o -name '*.hpp')
	@cmake -S . -B $(BUILD)/tool -DCMAKE_BUILD_TYPE=Release >/dev/null
	@cmake --build $(BUILD)/tool -j$$(nproc) >/dev/null
	@echo "built $@"

library: $(foreach c,$(LEAVES),$(MAG)/$(c).mag)

# Leaf name and options from the cell name.
$(MAG)/fill_%.mag: $(TOOL)
	@mkdir -p $(MAG) $(BUILD)/log && $(TOOL) leaf fill --sites $* -o $@ | tee $(BUILD)/log/leaf_fill_$*.txt
$(MAG)/ctrl_drv_%.mag: $(TOOL)
	@mkdir -p $(MAG) $(BUILD)/log && $(TOOL) leaf ctrl_drv --drive $* -o $@ | tee $(BUILD)/log/leaf_ctrl_drv_$*.txt
$(MAG)/%.mag: $(TOOL)
	@mkdir -p $(MAG) $(BUILD)/log && $(TOOL) leaf $* -o $@ | tee $(BUILD)/log/leaf_$*.txt

include checks/check.mk

clean:
	rm -rf $(BUILD)
