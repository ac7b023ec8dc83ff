* soutia_core
.subckt soutia_core VDD VSS IIN VREF OUT FB BP clamp_en sleep

xamp VDD VSS VREF IIN OUT BP sleep soutia_amp
xfb FB IIN VSS soutia_fb
xclamp VDD VSS OUT IIN VREF clamp_en sleep soutia_clamp

.ends soutia_core
