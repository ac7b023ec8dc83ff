soutia noise: input-referred noise of soutia_afe over 1 kHz to 1 MHz
.include circuits/soutia_afe.spice

.include benches/fixture.sp

* CONTROLS
* held by kit inverters: bias on, clamp off
xinv_bias bias_en 0 vdd 0 sg13g2_inv_1
xinv_clamp clamp_en vdd vdd 0 sg13g2_inv_1

* PHOTOCURRENT
ipd iin 0 dc 0 ac 1

* TEMPERATURE
* for the resistor noise floor below
btemp tkelvin 0 v = temper + 273.15

xdut vdd 0 iin vref vout vout ibias bias_en clamp_en soutia_afe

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
