# Tests of the checks themselves. Included by the top Makefile after checks/*.mk.
#   gate__<name>        every gate's edge cases (tests/gates/*_gates.py, table in docs/gates.md)
#   gates-doc__docs     docs/gates.md equals the registered gates
#   solve-load__<a_b>   two leaves solved on a quiet and on a busy machine: byte-identical .mag files
#   unmet-check__list   reports/unmet.md against the records of the measuring targets (run by `check`)
#   readme__<name>      the README's example commands run as typed (tests/readme.sh)
# `make unmet-check` runs the last alone (after `make corners`, `make tdc`, `make array-add16`, ...);
# `make release VERSION=x.y` tags only while reports/unmet.md holds no row.
GATE_RUN := tests/gates/run.py
GATE_DEPS := $(wildcard tests/gates/*.py) $(wildcard checks/sim/*.py) $(wildcard views/*.py) $(wildcard views/*.sh) \
  $(wildcard checks/*.py) $(wildcard checks/*.sh) $(wildcard checks/*.tcl) $(wildcard tests/cases/gates/*) \
  compare/adder_bench.py checks/sim.mk checks/array.mk views/views.mk \
  $(MAG)/ctrl_drv_1.mag $(MAG)/tap.mag
$(CHK_BUILD)/gates/.done: $(GATE_DEPS)
	@mkdir -p $(@D) $(CHK_R)
	@echo "FAIL gate-run all: tests/gates/run.py broke (see $(CHK_BUILD)/logs/gates.log)" > $(CHK_R)/gate-run__all.txt
	@GATES_BUILD=$(CHK_BUILD) python3 $(GATE_RUN) --results $(CHK_R) > $(CHK_BUILD)/logs/gates.log 2>&1; \
	 grep -c '^PASS' $(CHK_BUILD)/logs/gates.log | xargs -I{} echo "gates: {} gates pass their edge cases"; grep '^FAIL' $(CHK_BUILD)/logs/gates.log || true
	@touch $@
$(CHK_R)/gates-doc__docs.txt: $(GATE_DEPS) docs/gates.md
	@python3 $(GATE_RUN) --check-doc docs/gates.md --results $(CHK_R) || true

tests_space := $(subst ,, )
SOLVE_LOAD_LEAVES := mirror_co tdc_latch
SOLVE_LOAD_RESULT := $(CHK_R)/solve-load__$(subst $(tests_space),_,$(SOLVE_LOAD_LEAVES)).txt
$(SOLVE_LOAD_RESULT): $(TOOL) tests/solve_load.sh cells/leaves.txt $(patsubst %,$(MAG)/%.mag,$(SOLVE_LOAD_LEAVES))
	@tests/solve_load.sh $(TOOL) $(MAG) $(CHK_R) $(SOLVE_LOAD_LEAVES) || true

# The README's example commands as typed (tests/readme.sh, its rule says which run): readme__<line>_<command>
# per line run, readme__notes, readme__coverage. After the tool and the library (a copy is its build/mag).
README_RESULT := $(CHK_R)/readme__coverage.txt
$(README_RESULT): $(TOOL) tests/readme.sh README.md $(foreach c,$(LEAVES),$(MAG)/$(c).mag)
	@tests/readme.sh $(TOOL) $(MAG) $(CHK_R) || true

TEST_RESULTS := $(CHK_BUILD)/gates/.done $(CHK_R)/gates-doc__docs.txt $(SOLVE_LOAD_RESULT) $(README_RESULT)
check-results: $(TEST_RESULTS)

.PHONY: gates unmet-check release
gates:
	@python3 $(GATE_RUN)
unmet-check:
	@python3 checks/unmet.py check $(UNMET_LIST) --records $(UNMET_RECORDS)
release:
	@python3 checks/unmet.py release $(UNMET_LIST)
	@test -n "$(VERSION)" || { echo "release: give VERSION=x.y" >&2; exit 1; }
	@git tag -a v$(VERSION) -m "ixslice $(VERSION)" && echo "release: tagged v$(VERSION)"

# Generated reports against the sources named in their stamps (checks/sim/report_stamp.py); it only
# hashes files, so it runs every time, after the leaves are built.
.PHONY: report-fresh
report-fresh: library
	@python3 checks/sim/report_stamp.py check --results $(CHK_R) > $(CHK_BUILD)/logs/report-fresh.log || true
check-results: report-fresh
