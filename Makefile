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
# whole once every run has ended.
check: rtl layout lef test
	@mkdir -p build; pids=""; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config > build/signoff-$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	failed=0; for pid in $$pids; do wait $$pid || failed=1; done; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; cat build/signoff-$$(basename $$config .toml).log; \
	done; exit $$failed
