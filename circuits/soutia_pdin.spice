* soutia_pdin
.subckt soutia_pdin VDD VSS PD pd_int

* SCHMITT INPUT
* PD comes from elsewhere on the chip and can glitch part way up the supply.
* The feedback devices set thresholds of 0.65 to 0.82 V rising and 0.38 to 0.56 V
* falling over the corners, and their positive feedback drives every decision to
* a full swing, so the sequencer and, through it, the bias see one clean PD.
xmn1 mid_n PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmn2 decision PD mid_n VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmn3 VDD decision mid_n VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp1 mid_p PD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmp2 decision PD mid_p VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmp3 VSS decision mid_p VDD sg13_lv_pmos w=1u l=0.13u ng=1

* OUTPUT
xmo_n pd_int decision VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmo_p pd_int decision VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

.ends soutia_pdin
