* The cells of bench wake
* soutia_core, extracted by Magic
.subckt soutia_core VDD VSS IIN VREF OUT FB BP clamp_en sleep
X0 OUT sleep VREF VSS sg13_lv_nmos w=2u l=0.13u
.ends soutia_core

* soutia_seq
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends sg13g2_inv_1

.subckt soutia_seq VDD VSS PD CLK bias_en clamp_en READY
x1 bias_en PD VDD VSS sg13g2_inv_1
.ends soutia_seq

* soutia_bias
.subckt soutia_bias VDD VSS IBIAS BP bias_en sleep
.ends soutia_bias
