* soutia
.subckt soutia VDD VSS IIN VREF VOUT IBIAS PD CLK READY

xafe VDD VSS IIN VREF VOUT IBIAS bias_en clamp_en soutia_afe
xpdin VDD VSS PD pd_int soutia_pdin
xseq VDD VSS pd_int CLK bias_en clamp_en READY soutia_seq

* WIRE LOADS
* pins to the sequencer along the macro's edge
cw_pd PD VSS 20f
cw_clk CLK VSS 20f
cw_ready READY VSS 10f
cw_bias_en bias_en VSS 20f
cw_clamp_en clamp_en VSS 20f

.ends soutia
