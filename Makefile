SHELL   := /bin/bash
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all typ size check test

all: rtl

include rtl/Makefile.inc
include layout/Makefile.inc
include flow/Makefile.inc
include char/Makefile.inc
include model/Makefile.inc
include doc/Makefile.inc

# WHOLE MACRO AT TYPICAL
typ: rtl-netlists layout
	$(SIGNOFF) sim signoff/soutia.toml wake --corner typ

# SIZING PROCEDURE
size:
	$(PYTHON) -m soutia.size

# MEASUREMENT TESTS
test:
	$(PYTHON) -m pytest -q tests

# EVERYTHING FROM SOURCE, THEN SIGN-OFF
# The configurations run side by side, each into its own log, which is printed
# whole with its run time once every run has ended. soutia and soutia_macro hold
# the long transient benches, so they take most of the cores, and the drawn cells'
# own configurations, a few short runs each, take one.
CHECK_JOBS_soutia       ?= 6
CHECK_JOBS_soutia_macro ?= 2
check_jobs = $(or $(CHECK_JOBS_$(1)),1)
CHECK_NAMES := $(basename $(notdir $(CONFIGS)))
CHECK_RUNS  := $(foreach name,$(CHECK_NAMES),$(name):$(call check_jobs,$(name)))

check: rtl layout lef test
	@mkdir -p build; pids=""; for run in $(CHECK_RUNS); do \
	    name=$${run%%:*}; jobs=$${run##*:}; config=signoff/$$name.toml; \
	    ( start=$$(date +%s); status=0; \
	      $(SIGNOFF) run $$config -j $$jobs > build/signoff-$$name.log 2>&1 || status=$$?; \
	      echo "$$name $$jobs $$(( $$(date +%s) - start )) $$status" > build/signoff-$$name.time; \
	      exit $$status ) & pids="$$pids $$!"; \
	done; \
	failed=0; for pid in $$pids; do wait $$pid || failed=1; done; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; cat build/signoff-$$name.log; \
	done; \
	echo "Sign-off run times (configuration, cores, seconds, exit status):"; \
	cat $(foreach name,$(CHECK_NAMES),build/signoff-$(name).time); \
	exit $$failed
