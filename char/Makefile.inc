CHAR_JOBS  ?= 3
VDD        ?= 1.08
MC_SAMPLES ?= 100
MC_RECORD  ?= doc/montecarlo.md

.PHONY: corners mc

# EVERY BENCH AT EVERY CORNER AND CROSSING
corners: rtl layout
	start=$$(date +%s); $(SIGNOFF) run char/corners.toml --only spec -j $(CHAR_JOBS); \
	    status=$$?; cat build/signoff/soutia-corners/spec/table.md; \
	    $(PYTHON) -m soutia.corners --status $$status --seconds $$(( $$(date +%s) - start )) \
	        --command "signoff run char/corners.toml --only spec -j $(CHAR_JOBS)" || exit 2; \
	    exit $$status

# MONTE CARLO OF THE WAKE
mc: rtl layout
	$(PYTHON) -m soutia.montecarlo --vdd $(VDD) --samples $(MC_SAMPLES) --jobs $(CHAR_JOBS) \
	    --signoff $(SIGNOFF) --record $(MC_RECORD)
