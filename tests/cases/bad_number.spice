* bad_number
.subckt small_amp VDD VSS INP OUT
xm1 OUT INP VSS VSS sg13_lv_nmos w=1uu l=1u ng=1
.ends small_amp
