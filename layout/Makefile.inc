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
# soutia_afe places the core and the bias from their GDS, and the macro places
# soutia_afe, soutia_pdin and the routed sequencer, so the flow runs first and
# the macro is drawn last.
LAYOUT_CELLS := soutia_core soutia_pdin soutia_bias soutia_afe soutia

layout: $(FLOW_RESULTS)/6_final.v
	@for cell in $(LAYOUT_CELLS); do \
	    rm -f build/layout/$$cell.gds; \
	    $(KLAYOUT_RUN) layout/$$cell.py; status=$$?; rm -rf $$tmp; \
	    test $$status -eq 0 || exit $$status; \
	    test -s build/layout/$$cell.gds || { echo "layout: klayout drew no build/layout/$$cell.gds"; exit 1; }; \
	    echo "$(PYTHON) layout/check_rules.py build/layout/$$cell.gds"; \
	    $(PYTHON) layout/check_rules.py build/layout/$$cell.gds || exit 1; \
	done

# LEF ABSTRACT
lef: layout
	mkdir -p build/lef
	rm -f build/lef/soutia.lef
	LEF_GDS=build/layout/soutia.gds LEF_OUT=build/lef/soutia.lef \
	    $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/soutia_lef.tcl > build/lef/soutia.log 2>&1 \
	    || { cat build/lef/soutia.log; exit 1; }
	test -s build/lef/soutia.lef || { cat build/lef/soutia.log; echo "lef: Magic wrote no build/lef/soutia.lef"; exit 1; }

# C-ONLY EXTRACTION
# The macro's schematic holds the sequencer's transistor netlist. Its pin wires
# are the difference between the two outer extractions.
pex: layout $(RTL_BUILD)/soutia_seq.spice
	$(SIGNOFF) extract signoff/soutia_core.toml soutia_core
	$(SIGNOFF) extract signoff/soutia_afe.toml soutia_afe
	$(SIGNOFF) extract signoff/soutia_macro.toml soutia
	$(PYTHON) -m soutia.pinwires build/extracted/soutia.spice build/extracted/soutia_afe.spice

# PICTURE FOR THE DOCUMENTS
layout-plot: layout
	$(KLAYOUT_RUN) layout/plot.py; status=$$?; rm -rf $$tmp; exit $$status
