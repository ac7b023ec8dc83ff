DATASHEET_RUN    ?= build/signoff/soutia
DATASHEET_CONFIG ?= signoff/soutia.toml
DATASHEET_JOBS   ?= 2
DATASHEET_LIMITS := $(SIGNOFF) sim char/datasheet.toml overload pdcap track -j $(DATASHEET_JOBS) \
                    --out build/datasheet/limits

.PHONY: datasheet datasheet-limits datasheet-plots

# DATASHEET FROM THE LAST SIGN-OFF RUN AND MAKE MC
datasheet: datasheet-limits datasheet-plots
	$(PYTHON) -m soutia.datasheet --run $(DATASHEET_RUN) --config $(DATASHEET_CONFIG) \
	    --limits build/datasheet/limits --limits-command "$(DATASHEET_LIMITS)"

# OPERATING LIMITS
datasheet-limits:
	$(DATASHEET_LIMITS)

# CURVES FROM THE SIGN-OFF RUN'S OWN DECKS
datasheet-plots:
	$(PYTHON) -m soutia.plots --run $(DATASHEET_RUN) --config $(DATASHEET_CONFIG)
