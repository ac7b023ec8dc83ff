* soutia
.subckt soutia VDD VSS IIN VREF VOUT IBIAS PD CLK READY

xafe VDD VSS IIN VREF VOUT IBIAS bias_en clamp_en soutia_afe
xseq VDD VSS PD CLK bias_en clamp_en READY soutia_seq

* WIRE LOADS
cw_bias_en bias_en VSS 20f
cw_clamp_en clamp_en VSS 20f

.ends soutia
