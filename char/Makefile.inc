CHAR_JOBS  ?= 3
VDD        ?= 1.08
MC_SAMPLES ?= 100
MC_RECORD  ?= doc/montecarlo.md

.PHONY: corners mc

# EVERY BENCH AT EVERY CORNER AND CROSSING
corners: rtl-netlists layout
	start=$$(date +%s); $(SIGNOFF) run char/corners.toml --only spec -j $(CHAR_JOBS); \
	    status=$$?; cat build/signoff/soutia-corners/spec/table.md; \
	    $(PYTHON) -m soutia.corners --status $$status --seconds $$(( $$(date +%s) - start )) \
	        --command "signoff run char/corners.toml --only spec -j $(CHAR_JOBS)" || exit 2; \
	    exit $$status

# MONTE CARLO OF THE WAKE
mc: rtl-netlists layout
	$(PYTHON) -m soutia.montecarlo --vdd $(VDD) --samples $(MC_SAMPLES) --jobs $(CHAR_JOBS) \
	    --signoff $(SIGNOFF) --record $(MC_RECORD)

# PD PULSES WITH READY HIGH
GLITCH_HEIGHTS ?= 0.6,0.65,0.7,0.8,1
GLITCH_WIDTHS  ?= 1p,0.3n,0.6n,1n,2n,20n

.PHONY: glitch
glitch: rtl-netlists layout
	$(SIGNOFF) sim char/glitch.toml glitch --corner typ,slow_cold,fast_hot \
	    --at pulse_height=$(GLITCH_HEIGHTS) --at pulse_width=$(GLITCH_WIDTHS) -j $(CHAR_JOBS)

# WAKE WITH A PLAIN CLOCK SOURCE
# The whole macro's flat extraction, CLK from one pulse source and the step bound of a
# tenth of the edge.
CLOCK_EDGES  ?= 1n,0.5n
CLOCK_PHASES ?= 0,0.5

.PHONY: clock
clock: rtl-netlists lef
	$(SIGNOFF) sim char/clock.toml macro_clock --corner typ,slow_cold,slow_hot,fast_hot \
	    --at plain=1 --at edge=$(CLOCK_EDGES) --at phase=$(CLOCK_PHASES) -j $(CHAR_JOBS)

# CAPACITANCE ON THE BIAS LINE
IBIAS_LINE ?= 0,0.3p,1p,2p,5p,10p

.PHONY: ibias
ibias: rtl-netlists layout
	$(SIGNOFF) sim char/ibias.toml wake --corner slow_cold,slow_hot,fast_hot \
	    --at cibias=$(IBIAS_LINE) -j $(CHAR_JOBS)
