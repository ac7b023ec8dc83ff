KLAYOUT     ?= klayout
SIGNOFF     ?= signoff
PYTHON      ?= python3
KLAYOUT_KIT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout pex layout-plot

# DRAWN CORE
layout:
	$(KLAYOUT_KIT) $(KLAYOUT) -zz -r layout/soutia_core.py
	$(PYTHON) layout/check_rules.py build/layout/soutia_core.gds

# C-ONLY EXTRACTION
pex: layout
	$(SIGNOFF) extract signoff/soutia_core.toml soutia_core

# PICTURE FOR THE DOCUMENTS
layout-plot: layout
	$(KLAYOUT_KIT) $(KLAYOUT) -zz -r layout/plot.py
