# Cores (included by the Makefile and by flow/selftest/jobslots.mk, the check of this file):
# `make -jN` bounds every process of every recipe together. N defaults to nproc, added only
# when no -j was given: make 4.4 lets a -j set here override the command line's and a
# sub-make's (`make -j2 check` then ran its stages at -j8, "resetting jobserver mode").
# JOBS (exported) is N: the thread count of our parallel tools, which take each further
# worker's slot from make's jobserver (crossfinger's par_map in src/jobs.rs, flow/jobslots.py
# for every Python bench); without a jobserver they run JOBS at a time. The fifo style reaches
# every recipe, not only those marked recursive (make < 4.4 has pipes only: there a recipe not
# marked `+` is bounded by JOBS alone).
NPROC := $(shell nproc)
ifeq ($(filter -j%,$(MAKEFLAGS)),)
JOBS ?= $(NPROC)
MAKEFLAGS += -j$(JOBS)
else
JOBS := $(or $(patsubst -j%,%,$(lastword $(filter -j%,$(MAKEFLAGS)))),$(NPROC))
endif
ifneq ($(filter jobserver-fifo,$(.FEATURES)),)
MAKEFLAGS += --jobserver-style=fifo
endif
export JOBS
