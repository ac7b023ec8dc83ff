* soutia
.subckt soutia VDD VSS IIN VREF VOUT IBIAS PD CLK READY

* OUT and FB leave soutia_afe apart, so that the stab bench can break the loop there
xafe VDD VSS IIN VREF VOUT VOUT IBIAS bias_en clamp_en soutia_afe
xpdin VDD VSS PD pd_int soutia_pdin
xseq VDD VSS pd_int CLK bias_en clamp_en READY soutia_seq

.ends soutia
