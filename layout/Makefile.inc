KLAYOUT     ?= klayout
SIGNOFF     ?= signoff
PYTHON      ?= python3
KLAYOUT_KIT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout pex layout-plot

# The kit's PCell library writes its preprocessed modules into the temporary folder
# under fixed names, so two drawings at once (planted faults are built side by side)
# can remove each other's files. Each run gets a folder of its own. klayout exits 0
# when that library fails to load, so the drawing is removed first and must exist
# afterwards.
KLAYOUT_RUN = tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT_KIT) $(KLAYOUT) -zz -r

# DRAWN CORE AND PD INPUT
layout:
	rm -f build/layout/soutia_core.gds
	$(KLAYOUT_RUN) layout/soutia_core.py; status=$$?; rm -rf $$tmp; exit $$status
	test -s build/layout/soutia_core.gds || { echo "layout: klayout drew no build/layout/soutia_core.gds"; exit 1; }
	$(PYTHON) layout/check_rules.py build/layout/soutia_core.gds
	rm -f build/layout/soutia_pdin.gds
	$(KLAYOUT_RUN) layout/soutia_pdin.py; status=$$?; rm -rf $$tmp; exit $$status
	test -s build/layout/soutia_pdin.gds || { echo "layout: klayout drew no build/layout/soutia_pdin.gds"; exit 1; }
	$(PYTHON) layout/check_rules.py build/layout/soutia_pdin.gds

# C-ONLY EXTRACTION
pex: layout
	$(SIGNOFF) extract signoff/soutia_core.toml soutia_core

# PICTURE FOR THE DOCUMENTS
layout-plot: layout
	$(KLAYOUT_RUN) layout/plot.py; status=$$?; rm -rf $$tmp; exit $$status
