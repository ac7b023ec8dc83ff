* soutia_core
.subckt soutia_core VDD VSS IIN VREF OUT FB BP clamp_en sleep

xamp VDD VSS VREF IIN OUT BP sleep soutia_amp
xfb FB IIN VSS soutia_fb
xclamp VDD VSS OUT IIN VREF clamp_en soutia_clamp

* WIRE LOADS
* estimates for the drawn core, removed once it is extracted
cw_iin IIN VSS 30f
cw_out OUT VSS 30f
cw_fb FB VSS 20f

.ends soutia_core
