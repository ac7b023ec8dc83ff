* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 1.2
vref_src vref_s 0 0.45
rref vref_s vref 100
cref vref 0 10p

* BIAS CURRENT
* bench mirror draws 10 uA out of IBIAS
* L of 8 um keeps it near 10 uA as IBIAS moves 0.3 V above the diode (10.5 uA at typ)
iref vbench nref 10u
xmr1 nref nref 0 0 sg13_lv_nmos w=8u l=8u ng=1
xmr2 ibias_sink nref 0 0 sg13_lv_nmos w=8u l=8u ng=1
vibias ibias ibias_sink dc 0                  ; current out of IBIAS

* BIAS LINE
* chip-side capacitance of the line to the sink, on the pin's side of vibias, so that
* i(vibias) stays the sink's own current
.param cibias=2p
cibias ibias 0 {cibias}

* PHOTODIODE CAPACITANCE
.param cpd=2p
cpd iin 0 {cpd}

* ADC SAMPLING LOAD
rsw vout vadc 500
cadc vadc 0 1p
