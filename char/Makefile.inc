CHAR_JOBS  ?= 3
VDD        ?= 1.08
MC_SAMPLES ?= 100
MC_RECORD  ?= doc/montecarlo.md

.PHONY: corners mc

# EVERY BENCH AT EVERY CORNER AND CROSSING
corners: rtl layout
	$(SIGNOFF) run char/corners.toml --only spec -j $(CHAR_JOBS); \
	    status=$$?; cat build/signoff/soutia-corners/spec/table.md; exit $$status

# MONTE CARLO OF THE WAKE
mc: rtl layout
	$(PYTHON) -m soutia.montecarlo --vdd $(VDD) --samples $(MC_SAMPLES) --jobs $(CHAR_JOBS) \
	    --signoff $(SIGNOFF) --record $(MC_RECORD)
