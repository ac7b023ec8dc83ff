* soutia_afe
.subckt soutia_afe VDD VSS IIN VREF OUT FB IBIAS bias_en clamp_en

xcore VDD VSS IIN VREF OUT FB BP clamp_en sleep soutia_core
xbias VDD VSS IBIAS BP bias_en sleep soutia_bias

.ends soutia_afe
