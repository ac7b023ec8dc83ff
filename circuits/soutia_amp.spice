* soutia_amp
.subckt soutia_amp VDD VSS INP INN OUT BP sleep

* INPUT PAIR
* weak inversion at 0.17 uA/sq, L of 1 um keeps VSG below 0.5 V at ss
* two interleaved halves each for the common-centroid layout
* bulk on the tail removes body effect from the headroom
xm1a n1 INN tail tail sg13_lv_pmos w=12u l=1u ng=2
xm1b n1 INN tail tail sg13_lv_pmos w=12u l=1u ng=2
xm2a n2 INP tail tail sg13_lv_pmos w=12u l=1u ng=2
xm2b n2 INP tail tail sg13_lv_pmos w=12u l=1u ng=2

* MIRROR LOAD
* small area keeps the mirror pole above 10 GB
* two fingers of 1.25 um each, the unit of M6, for the interdigitated layout
xm3 n1 n1 VSS VSS sg13_lv_nmos w=2.5u l=1u ng=2
xm4 n2 n1 VSS VSS sg13_lv_nmos w=2.5u l=1u ng=2
* end dummies of the mirror row, held off on VSS
xm4d_l n2 VSS VSS VSS sg13_lv_nmos w=1.25u l=1u ng=1
xm4d_r n2 VSS VSS VSS sg13_lv_nmos w=1.25u l=1u ng=1

* TAIL
* 4 units of the bias PMOS against 5 in MB, 8 uA
xm5 tail BP VDD VDD sg13_lv_pmos w=32u l=1u ng=4

* SECOND STAGE
* 15 times M4, the ratio of the M7 and M4 currents, for zero systematic offset
xm6 OUT n2 VSS VSS sg13_lv_nmos w=37.5u l=1u ng=30
* 30 units of the bias PMOS give 60 uA
xm7 OUT BP VDD VDD sg13_lv_pmos w=240u l=1u ng=30

* COMPENSATION
* 1.4 pF, above 0.22 of the in-loop load, GB near 10 MHz
xcc n2 OUT cap_cmim w=30.5u l=30.5u

* SLEEP PULL-DOWN
* holds M6 off in power-down, where Cc and Cgs6 would keep it conducting from VREF
xm8 n2 sleep VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

.ends soutia_amp
