RTL_BUILD       := build/rtl
RTL_CELL_DIR     = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
RTL_CELL_MODELS  = $(RTL_CELL_DIR)/verilog/sg13g2_udp.v $(RTL_CELL_DIR)/verilog/sg13g2_stdcell.v
RTL_NEED_PDK     = $(if $(PDK_ROOT),,$(error PDK_ROOT is not set))

# The kit's cell models use edge-sensitive ifnone paths, which Icarus only warns about.
RTL_IVERILOG_NOISE := ifnone with an edge-sensitive path is not supported

.PHONY: rtl rtl-sim rtl-gate-sim rtl-cells

# SYNTHESIS AND NETLIST
rtl: $(RTL_BUILD)/soutia_seq.v $(RTL_BUILD)/soutia_seq.spice

$(RTL_BUILD)/soutia_seq.v $(RTL_BUILD)/soutia_seq.json &: rtl/soutia_seq.sv rtl/synth.tcl
	$(RTL_NEED_PDK)
	mkdir -p $(RTL_BUILD)
	TMPDIR=/tmp yosys -q -l $(RTL_BUILD)/synth.log -c rtl/synth.tcl

$(RTL_BUILD)/soutia_seq.spice: $(RTL_BUILD)/soutia_seq.json soutia/seqnet.py
	$(RTL_NEED_PDK)
	python3 soutia/seqnet.py $(RTL_BUILD)/soutia_seq.json -o $@

# LOGIC SIMULATION
# Both runs pass only with a zero exit code and a final line reporting no failure.
rtl-sim: rtl/soutia_seq.sv benches/soutia_seq_tb.sv
	$(RTL_NEED_PDK)
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s soutia_seq_tb -o $(RTL_BUILD)/soutia_seq_tb.vvp \
	    benches/soutia_seq_tb.sv rtl/soutia_seq.sv $(RTL_CELL_MODELS) \
	    > $(RTL_BUILD)/soutia_seq_tb.compile.log 2>&1 \
	    || { cat $(RTL_BUILD)/soutia_seq_tb.compile.log; exit 1; }
	grep -v '$(RTL_IVERILOG_NOISE)' $(RTL_BUILD)/soutia_seq_tb.compile.log || true
	vvp -n $(RTL_BUILD)/soutia_seq_tb.vvp > $(RTL_BUILD)/soutia_seq_tb.log; \
	    status=$$?; cat $(RTL_BUILD)/soutia_seq_tb.log; test $$status -eq 0
	tail -n 1 $(RTL_BUILD)/soutia_seq_tb.log | grep -Eqx '[0-9]+ passed, 0 failed'

rtl-gate-sim: $(RTL_BUILD)/soutia_seq.v benches/soutia_seq_tb.sv
	$(RTL_NEED_PDK)
	iverilog -g2012 -s soutia_seq_tb -o $(RTL_BUILD)/soutia_seq_gate_tb.vvp \
	    benches/soutia_seq_tb.sv $(RTL_BUILD)/soutia_seq.v $(RTL_CELL_MODELS) \
	    > $(RTL_BUILD)/soutia_seq_gate_tb.compile.log 2>&1 \
	    || { cat $(RTL_BUILD)/soutia_seq_gate_tb.compile.log; exit 1; }
	grep -v '$(RTL_IVERILOG_NOISE)' $(RTL_BUILD)/soutia_seq_gate_tb.compile.log || true
	vvp -n $(RTL_BUILD)/soutia_seq_gate_tb.vvp > $(RTL_BUILD)/soutia_seq_gate_tb.log; \
	    status=$$?; cat $(RTL_BUILD)/soutia_seq_gate_tb.log; test $$status -eq 0
	tail -n 1 $(RTL_BUILD)/soutia_seq_gate_tb.log | grep -Eqx '[0-9]+ passed, 0 failed'

# TRANSISTOR-LEVEL CHECK
# ngspice does not expand environment variables in .lib and .include lines,
# so the deck is copied into the build folder with the kit path written out.
rtl-cells: $(RTL_BUILD)/soutia_seq.spice benches/seq_cells.sp
	$(RTL_NEED_PDK)
	sed 's|@PDK_ROOT@|$(PDK_ROOT)|g' benches/seq_cells.sp > $(RTL_BUILD)/seq_cells.sp
	cd $(RTL_BUILD) && ngspice -b seq_cells.sp > seq_cells.log 2>&1; \
	    status=$$?; grep -E '^RESULT|analysis time|rror|too small' seq_cells.log; test $$status -eq 0
	awk -f benches/seq_cells.awk $(RTL_BUILD)/seq_cells.log
