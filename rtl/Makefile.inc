RTL_BUILD       := build/rtl
FLOW_BUILD      := build/flow
FLOW_RESULTS    := $(FLOW_BUILD)/results/ihp-sg13g2/soutia_seq/base
RTL_CELL_DIR     = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
RTL_CELL_MODELS  = $(RTL_CELL_DIR)/verilog/sg13g2_udp.v $(RTL_CELL_DIR)/verilog/sg13g2_stdcell.v
RTL_CELL_LIBERTY = $(RTL_CELL_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
RTL_NEED_PDK     = $(if $(PDK_ROOT),,$(error PDK_ROOT is not set))
RTL_NEED_FLOW    = $(if $(FLOW_HOME),,$(error FLOW_HOME is not set))

# The kit's cell models use edge-sensitive ifnone paths, which Icarus only warns about.
RTL_IVERILOG_NOISE := ifnone with an edge-sensitive path is not supported

.PHONY: rtl rtl-netlists rtl-sim rtl-gate-sim rtl-cells rtl-bench

# EVERY LOGIC CHECK
rtl: rtl-netlists rtl-sim rtl-gate-sim rtl-cells rtl-bench

# SYNTHESIS, FLOW AND NETLIST
rtl-netlists: $(RTL_BUILD)/soutia_seq.v $(RTL_BUILD)/soutia_seq_routed.v $(RTL_BUILD)/soutia_seq.spice

$(RTL_BUILD)/soutia_seq.v $(RTL_BUILD)/soutia_seq.json &: rtl/soutia_seq.sv rtl/synth.tcl
	$(RTL_NEED_PDK)
	mkdir -p $(RTL_BUILD)
	TMPDIR=/tmp yosys -q -l $(RTL_BUILD)/synth.log -c rtl/synth.tcl

$(FLOW_RESULTS)/6_final.v: rtl/soutia_seq.sv flow/config.mk flow/soutia_seq.sdc flow/run.sh flow/keep_delays.tcl \
                           flow/pdn.tcl flow/io.tcl
	$(RTL_NEED_PDK)
	$(RTL_NEED_FLOW)
	bash flow/run.sh $(FLOW_BUILD)

$(RTL_BUILD)/soutia_seq_routed.v: $(FLOW_RESULTS)/6_final.v soutia/routed.py
	mkdir -p $(RTL_BUILD)
	python3 soutia/routed.py $< -o $@

RTL_ROUTED_READ = read_liberty -lib $(RTL_CELL_LIBERTY); read_verilog $<; \
                  hierarchy -check -top soutia_seq; write_json $@

$(RTL_BUILD)/soutia_seq_routed.json: $(RTL_BUILD)/soutia_seq_routed.v
	$(RTL_NEED_PDK)
	yosys -q -l $(RTL_BUILD)/routed.log -p '$(RTL_ROUTED_READ)'

$(RTL_BUILD)/soutia_seq.spice: $(RTL_BUILD)/soutia_seq_routed.json soutia/seqnet.py
	$(RTL_NEED_PDK)
	python3 soutia/seqnet.py $< -o $@

# LOGIC SIMULATION
# Each run passes only with a zero exit code and a final line reporting no failure.
# $(1) is the design, $(2) the name of the run.
define rtl_icarus
	$(RTL_NEED_PDK)
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s soutia_seq_tb -o $(RTL_BUILD)/$(2).vvp \
	    benches/soutia_seq_tb.sv $(1) $(RTL_CELL_MODELS) \
	    > $(RTL_BUILD)/$(2).compile.log 2>&1 \
	    || { cat $(RTL_BUILD)/$(2).compile.log; exit 1; }
	grep -v '$(RTL_IVERILOG_NOISE)' $(RTL_BUILD)/$(2).compile.log || true
	vvp -n $(RTL_BUILD)/$(2).vvp > $(RTL_BUILD)/$(2).log; \
	    status=$$?; cat $(RTL_BUILD)/$(2).log; test $$status -eq 0
	tail -n 1 $(RTL_BUILD)/$(2).log | grep -Eqx '[0-9]+ passed, 0 failed'
endef

rtl-sim: rtl/soutia_seq.sv benches/soutia_seq_tb.sv
	$(call rtl_icarus,rtl/soutia_seq.sv,soutia_seq_tb)

rtl-gate-sim: $(RTL_BUILD)/soutia_seq.v $(RTL_BUILD)/soutia_seq_routed.v benches/soutia_seq_tb.sv
	$(call rtl_icarus,$(RTL_BUILD)/soutia_seq.v,soutia_seq_gate_tb)
	$(call rtl_icarus,$(RTL_BUILD)/soutia_seq_routed.v,soutia_seq_routed_tb)

# TRANSISTOR-LEVEL CHECK
# ngspice does not expand environment variables in .lib and .include lines,
# so the deck is copied into the build folder with the kit path written out.
rtl-cells: $(RTL_BUILD)/soutia_seq.spice benches/seq_cells.sp
	$(RTL_NEED_PDK)
	sed 's|@PDK_ROOT@|$(PDK_ROOT)|g' benches/seq_cells.sp > $(RTL_BUILD)/seq_cells.sp
	cd $(RTL_BUILD) && ngspice -b seq_cells.sp > seq_cells.log 2>&1; \
	    status=$$?; grep -E '^RESULT|analysis time|rror|too small' seq_cells.log; test $$status -eq 0
	awk -f benches/seq_cells.awk $(RTL_BUILD)/seq_cells.log

# BENCH AROUND THE MODEL AND RESET TEST
# The rtl command bench of signoff/soutia.toml. It fits the model on the extracted core
# and the bias first, so it runs through signoff, and here fails on any failed check or
# unknown output.
rtl-bench: $(RTL_BUILD)/soutia_seq_routed.v layout
	$(RTL_NEED_PDK)
	mkdir -p $(RTL_BUILD)
	$(SIGNOFF) sim signoff/soutia.toml rtl --corner typ | tee $(RTL_BUILD)/bench.log; test $${PIPESTATUS[0]} -eq 0
	grep -Eq '^rtl typ: .* failures=0, reset_unknowns=0,' $(RTL_BUILD)/bench.log
