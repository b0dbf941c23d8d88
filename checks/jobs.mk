# JOBS: the job count make was given, for the tools that run their own jobs (the cmake build, ORFS's
# NUM_CORES, corners.py's ngspice pool): -jN gives N (GNU make 4.4 puts it in MAKEFLAGS; the top
# Makefile adds -j`nproc` when none is given), a bare -j every core, no -j 1. Included by the top
# Makefile and by views/views.mk (which also runs alone).
ifndef JOBS
JOBS := $(or $(patsubst -j%,%,$(lastword $(filter -j%,$(MAKEFLAGS)))),$(if $(filter -j,$(MAKEFLAGS)),$(shell nproc),1))
endif
