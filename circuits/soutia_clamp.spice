* soutia_clamp
.subckt soutia_clamp VDD VSS OUT IIN VREF clamp_en sleep

* GATE DRIVE
xmi_n clamp_enb clamp_en VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi_p clamp_enb clamp_en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xms_n sleepb sleep VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xms_p sleepb sleep VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* OUT TO VREF
* Held only while the bias is off. Once the amplifier is biased it runs as a
* follower through the gate below, and VREF carries no M7-M6 difference.
* NMOS carries the clamp at 0.45 V, where the PMOS has only 0.45 V of drive
xmr_n OUT sleep VREF VSS sg13_lv_nmos w=4u l=0.13u ng=2
xmr_p OUT sleepb VREF VDD sg13_lv_pmos w=4u l=0.13u ng=2

* OUT TO IIN
* closes the amplifier as a follower of VREF while clamped
* The gate's resistance with the photodiode sets a pole near the follower's
* crossover. 16 um holds the follower above 55 deg up to 5 pF at every corner
* (4 um gave 50 deg at 4 pF at slow_cold). The PMOS conducts little at 0.45 V.
xmf_n OUT clamp_en IIN VSS sg13_lv_nmos w=16u l=0.13u ng=8
xmf_p OUT clamp_enb IIN VDD sg13_lv_pmos w=4u l=0.13u ng=2

.ends soutia_clamp
