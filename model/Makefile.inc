OPENVAF      ?= openvaf
SIGNOFF      ?= signoff
MODEL_BUILD  := build/model
MODEL_CONFIG ?= signoff/soutia.toml

.PHONY: model

# VERILOG-A MODEL
$(MODEL_BUILD)/soutia.osdi: model/soutia.va
	mkdir -p $(MODEL_BUILD)
	$(OPENVAF) model/soutia.va -o $@

# FIT AND CLOSED LOOP AT TYPICAL
# The bench compiles its own copy of the model into its run folder, so that a
# stale build/model never stands in for the source.
model: $(MODEL_BUILD)/soutia.osdi rtl-netlists layout
	$(SIGNOFF) sim $(MODEL_CONFIG) model --corner typ
