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

# DRAWN CELLS
# soutia_afe places the core and the bias from their GDS, so it is drawn last.
LAYOUT_CELLS := soutia_core soutia_pdin soutia_bias soutia_afe

layout:
	@for cell in $(LAYOUT_CELLS); do \
	    rm -f build/layout/$$cell.gds; \
	    $(KLAYOUT_RUN) layout/$$cell.py; status=$$?; rm -rf $$tmp; \
	    test $$status -eq 0 || exit $$status; \
	    test -s build/layout/$$cell.gds || { echo "layout: klayout drew no build/layout/$$cell.gds"; exit 1; }; \
	    echo "$(PYTHON) layout/check_rules.py build/layout/$$cell.gds"; \
	    $(PYTHON) layout/check_rules.py build/layout/$$cell.gds || exit 1; \
	done

# C-ONLY EXTRACTION
pex: layout
	$(SIGNOFF) extract signoff/soutia_core.toml soutia_core

# PICTURE FOR THE DOCUMENTS
layout-plot: layout
	$(KLAYOUT_RUN) layout/plot.py; status=$$?; rm -rf $$tmp; exit $$status
