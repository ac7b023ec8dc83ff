soutia mirror: output stage's current on soutia_bias against six times IBIAS
.include circuits/soutia_bias.spice

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 1.2

* BIAS CURRENT
* the mirror of benches/fixture.sp, which the deck does not include because the
* photodiode and ADC loads there would hang on nothing
iref vbench nref 10u
xmr1 nref nref 0 0 sg13_lv_nmos w=8u l=8u ng=1
xmr2 ibias_sink nref 0 0 sg13_lv_nmos w=8u l=8u ng=1
vibias ibias ibias_sink dc 0

* CONTROLS
xinv_bias bias_en 0 vdd 0 sg13g2_inv_1

* OUTPUT STAGE
* M7 of soutia_amp, its drain held where OUT sits at 2 uA
vstage stage 0 0.65
xm7 stage bp vdd vdd sg13_lv_pmos w=240u l=1u ng=30

xbias vdd 0 ibias bp bias_en sleep soutia_bias

.control
op

* OPERATING POINT CHECK
* an unbiased mirror must print no figure
let bias_on = v(bias_en) gt 0.9 * v(vdd)
let i_ibias = i(vibias)
let i_stage = i(vstage)
print v(bp) v(ibias) i_ibias i_stage
if bias_on and i_ibias gt 5u
  let ratio_err_pct = (i_stage / (6 * i_ibias) - 1) * 100
  print ratio_err_pct
else
  echo operating point wrong: bias_on $&bias_on
end
.endc
.end
