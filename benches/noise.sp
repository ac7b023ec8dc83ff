soutia noise: input-referred noise of soutia_afe over 1 kHz to 1 MHz
.include circuits/soutia_core.spice
.include circuits/soutia_afe.spice

* SUPPLIES
vdd vdd 0 {vdd}
vref_src vref_s 0 0.45
rref vref_s vref 100
cref vref 0 10p

* BIAS CURRENT
* bench mirror draws 10 uA out of IBIAS
* L of 8 um keeps it within 5% as IBIAS moves 0.3 V above the diode
vbench vbench 0 1.2
iref vbench nref 10u
xmr1 nref nref 0 0 sg13_lv_nmos w=8u l=8u ng=1
xmr2 ibias nref 0 0 sg13_lv_nmos w=8u l=8u ng=1

* CONTROLS
* held by kit inverters: bias on, clamp off
xinv_bias bias_en 0 vdd 0 sg13g2_inv_1
xinv_clamp clamp_en vdd vdd 0 sg13g2_inv_1

* PHOTODIODE
cpd iin 0 2p
ipd iin 0 dc 0 ac 1

* ADC SAMPLING LOAD
rsw vout vadc 500
cadc vadc 0 1p

* TEMPERATURE
* for the resistor noise floor below
btemp tkelvin 0 v = temper + 273.15

xdut vdd 0 iin vref vout ibias bias_en clamp_en soutia_afe

.control
op

* OPERATING POINT CHECK
* a clamped or unbiased amplifier must print no figure
let vsup = v(vdd)
let i_out_stage = -i(vdd) + i(vbench)
let clamp_off = v(clamp_en) lt 0.1 * vsup
let bias_on = v(bias_en) gt 0.9 * vsup
let stage_ok = abs(i_out_stage / 68u - 1) lt 0.25
print v(vout) i_out_stage
if clamp_off and bias_on and stage_ok
  ac lin 1 1k 1k
  let tz_ohm = mag(v(vout))
  print tz_ohm
  noise v(vout) ipd dec 50 1k 1meg
  setplot noise2
  let in_rms_na = onoise_total / ac1.tz_ohm * 1e9

  * RESISTOR NOISE CHECK
  * Rf alone gives sqrt(4kT/Rf) over the band; less means the rppd model is silent
  let rf_floor_na = sqrt(4 * 1.380649e-23 * op1.v(tkelvin) / ac1.tz_ohm * (1meg - 1k)) * 1e9
  print rf_floor_na
  if in_rms_na gt rf_floor_na
    print in_rms_na
  else
    echo noise below the Rf floor: resistor noise missing
  end
else
  echo operating point wrong: clamp_off $&clamp_off bias_on $&bias_on stage_ok $&stage_ok
end
.endc
.end
