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
check: rtl layout lef test
	@failed=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; mkdir -p build; \
	    $(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	    test $${PIPESTATUS[0]} -eq 0 || failed=1; \
	done; exit $$failed
