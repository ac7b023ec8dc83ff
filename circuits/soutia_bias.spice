* soutia_bias
.subckt soutia_bias VDD VSS IBIAS BP bias_en sleep

* REFERENCE DIODE
* 5 units of 8u/1u, 2 uA a unit, shared by M5 and M7
xmb BP BP VDD VDD sg13_lv_pmos w=40u l=1u ng=5

* SWITCH TO IBIAS
* IBIAS sits near VDD - 0.45 V, so both devices of the gate are needed at 1.08 V
xms_n BP bias_en IBIAS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xms_p BP sleep IBIAS VDD sg13_lv_pmos w=4u l=0.13u ng=1

* PULL-UP
* turns MB, M5 and M7 off in power-down
xmu BP bias_en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* SLEEP LINE
* complement of bias_en for the switch and the amplifier's pull-down
xmi_n sleep bias_en VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi_p sleep bias_en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

.ends soutia_bias
