* soutia_bias
.subckt soutia_bias VDD VSS IBIAS BP bias_en sleep

* REFERENCE DIODE
* 5 units of 8u/1u, 2 uA a unit, shared by M5 and M7
* The drain stays on IBIAS. At wake the diode first closes through Rg, so that the pin
* sees only what Rg passes from BP, and then through the bypass once IBIAS has come
* up near its working level.
xmb IBIAS BP VDD VDD sg13_lv_pmos w=40u l=1u ng=5

* GATE RESISTOR
* 65 kOhm at 260 Ohm/sq limits the current into IBIAS at wake to VDD/Rg, 22.6 uA at
* 1.32 V and the low rppd corner, of which the chip's sink saw at most 15.45 uA (fast_hot,
* no line capacitance) in make ibias. It is lower than the 100 kOhm that this alone would allow, because
* Rg also sets how fast BP comes down while the line charges.
xrg gate IBIAS VSS rppd w=0.5u l=124.8u b=0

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

* LEVEL DETECTOR
* far is high while IBIAS is low, and falls once the chip's line has been charged to
* within about 0.3 V of its working level (0.32 V at slow_cold to 0.65 V at fast_hot).
* xmd sees VDD less IBIAS as MB does, so the threshold follows MB's VSG over the corners.
xmd far IBIAS VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1           ; L of MB, 1/80 of its W
xmd_p far bias_en VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1    ; far high in sleep
xmd_n far bias_en VSS VSS sg13_lv_nmos w=0.15u l=5u ng=1      ; 1.6 to 2.5 uA against xmd
* bias_en's edge, through the gates of xmd_n and xmd_p, lifted far above VDD, and xmd's
* gate passed the step on to the pin. About 50 fF on far keeps it down. Without it, and
* with 100 kOhm for Rg, the chip's sink saw 17 uA at fast_hot with no line capacitance,
* against 11.6 uA with it.
xmd_c VSS far VSS VSS sg13_lv_nmos w=2u l=2u ng=1
xmj_n near far VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmj_p near far VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* BYPASS
* Closes the diode across Rg once far has fallen. With 0.3 kOhm (fast_hot) to 7 kOhm
* (slow_cold) in place of Rg, the loop of MB's gm with BP's 4.5 pF and the line's
* capacitance no longer rings, and the pin settles with the line's capacitance on MB's
* diode. At slow_cold BP sits near 0.6 V, where both halves have little drive, so both
* are wide.
xmk_p BP far IBIAS VDD sg13_lv_pmos w=8u l=0.13u ng=4
xmk_n BP near IBIAS VSS sg13_lv_nmos w=4u l=0.13u ng=2

.ends soutia_bias
