* small_amp
.subckt small_amp VDD VSS INP OUT

* PAIR
xm1 n1 INP tail tail sg13_lv_pmos w=12u
+ l=1u ng=2
xm2 OUT n1 VSS VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 ; second stage

* LOADS
cw_out OUT VSS 10f
rload OUT VSS 1meg

.ends small_amp

.subckt other A B
r1 A B 1k
.ends other
