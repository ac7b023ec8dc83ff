* soutia_bias
.subckt soutia_bias VDD VSS IBIAS BP bias_en sleep

* REFERENCE DIODE
* 5 units of 8u/1u, 2 uA a unit, shared by M5 and M7
* The drain stays on IBIAS and the diode closes through Rg, so that at wake the
* pin sees only what Rg passes from BP, never BP's charge at once.
xmb IBIAS BP VDD VDD sg13_lv_pmos w=40u l=1u ng=5

* GATE RESISTOR
* 100 kOhm at 260 Ohm/sq limits the current out of IBIAS at wake to VDD/Rg, 14.7 uA
* at 1.32 V and the low rppd corner. Settled, it carries no current and IBIAS sits at BP.
* With the pin's capacitance it closes a loop that rings more as that grows. In a
* single deck of the bias and the core, not kept, BP settled to 1 mV in 330 ns at
* slow_cold with 300 fF added on the pin, before the clamp opens at 385 ns.
xrg gate IBIAS VSS rppd w=0.5u l=192u b=0

* SWITCH TO THE DIODE
* Placed on BP's side of Rg, so that the node left floating in sleep follows IBIAS
* down and is charged from BP at wake. It carries no steady current, so it is small.
xms_n BP bias_en gate VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xms_p BP sleep gate VDD sg13_lv_pmos w=1u l=0.13u ng=1

* PULL-UP
* turns MB, M5 and M7 off in power-down
xmu BP bias_en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* SLEEP LINE
* complement of bias_en for the switch and the amplifier's pull-down
xmi_n sleep bias_en VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi_p sleep bias_en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

.ends soutia_bias
