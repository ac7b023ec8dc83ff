* no_ends
.subckt small_amp VDD VSS INP OUT
xm1 OUT INP VSS VSS sg13_lv_nmos w=1u l=1u ng=1
