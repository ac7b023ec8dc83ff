* soutia_afe
.subckt soutia_afe VDD VSS IIN VREF VOUT IBIAS bias_en clamp_en

xcore VDD VSS IIN VREF VOUT VOUT BP clamp_en sleep soutia_core
xbias VDD VSS IBIAS BP bias_en sleep soutia_bias

* WIRE LOADS
* top-level routing between the core, the bias and the macro's pins
cw_bp BP VSS 40f
cw_vout VOUT VSS 50f
cw_iin IIN VSS 50f
cw_vref VREF VSS 30f

.ends soutia_afe
