KLAYOUT     ?= klayout
SIGNOFF     ?= signoff
PYTHON      ?= python3
MAGIC       ?= magic
KLAYOUT_KIT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
MAGIC_RC     = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout pex lef layout-plot

# The kit's PCell library writes its preprocessed modules into the temporary folder
# under fixed names, so two drawings at once (planted faults are built side by side)
# can remove each other's files. Each run gets a folder of its own. klayout exits 0
# when that library fails to load, so the drawing is removed first and must exist
# afterwards.
KLAYOUT_RUN = tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT_KIT) $(KLAYOUT) -zz -r

# DRAWN CELLS, THEN THE MACRO
# The macro places the routed sequencer, so the flow runs first.
layout: $(FLOW_RESULTS)/6_final.v
	rm -f build/layout/soutia_core.gds
	$(KLAYOUT_RUN) layout/soutia_core.py; status=$$?; rm -rf $$tmp; exit $$status
	test -s build/layout/soutia_core.gds || { echo "layout: klayout drew no build/layout/soutia_core.gds"; exit 1; }
	$(PYTHON) layout/check_rules.py build/layout/soutia_core.gds
	rm -f build/layout/soutia_pdin.gds
	$(KLAYOUT_RUN) layout/soutia_pdin.py; status=$$?; rm -rf $$tmp; exit $$status
	test -s build/layout/soutia_pdin.gds || { echo "layout: klayout drew no build/layout/soutia_pdin.gds"; exit 1; }
	$(PYTHON) layout/check_rules.py build/layout/soutia_pdin.gds
	rm -f build/layout/soutia.gds
	$(KLAYOUT_RUN) layout/soutia.py; status=$$?; rm -rf $$tmp; exit $$status
	test -s build/layout/soutia.gds || { echo "layout: klayout drew no build/layout/soutia.gds"; exit 1; }
	$(PYTHON) layout/check_rules.py build/layout/soutia.gds

# LEF ABSTRACT
lef: layout
	mkdir -p build/lef
	rm -f build/lef/soutia.lef
	LEF_GDS=build/layout/soutia.gds LEF_OUT=build/lef/soutia.lef \
	    $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/soutia_lef.tcl > build/lef/soutia.log 2>&1 \
	    || { cat build/lef/soutia.log; exit 1; }
	test -s build/lef/soutia.lef || { cat build/lef/soutia.log; echo "lef: Magic wrote no build/lef/soutia.lef"; exit 1; }

# C-ONLY EXTRACTION
pex: layout
	$(SIGNOFF) extract signoff/soutia_core.toml soutia_core
	$(SIGNOFF) extract signoff/soutia_macro.toml soutia

# PICTURE FOR THE DOCUMENTS
layout-plot: layout
	$(KLAYOUT_RUN) layout/plot.py; status=$$?; rm -rf $$tmp; exit $$status
