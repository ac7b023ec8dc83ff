soutia model: input noise and output offset of soutia_afe
.include circuits/soutia_afe.spice

.include benches/fixture.sp

* CONTROLS
* held by kit inverters: bias on, clamp off
xinv_bias bias_en 0 vdd 0 sg13g2_inv_1
xinv_clamp clamp_en vdd vdd 0 sg13g2_inv_1

* PHOTOCURRENT
ipd iin 0 dc 0 ac 1

* OPERATING POINT HINT
* the loop starts at the level of VREF, as in the open-loop deck
.nodeset v(vout)=0.45 v(iin)=0.45

* OPERATING POINT HINT
* Rg in soutia_bias carries no steady current, so on the first Newton step its
* segments float with IBIAS and the matrix is singular. IBIAS starts near BP.
.nodeset v(ibias)={vdd-0.4}

xdut vdd 0 iin vref vout vout ibias bias_en clamp_en soutia_afe

.control
op

* OPERATING POINT CHECK
let vsup = v(vdd)
let i_out_stage = -i(vdd) + i(vbench)
let clamp_off = v(clamp_en) lt 0.1 * vsup
let bias_on = v(bias_en) gt 0.9 * vsup
let stage_ok = abs(i_out_stage / 68u - 1) lt 0.25
if clamp_off and bias_on and stage_ok
  let offset_v = v(vout) - v(vref)
  let supply_a = i_out_stage
  print offset_v supply_a
  ac lin 1 1k 1k
  let tz_ohm = mag(v(vout))
  print tz_ohm
  noise v(vout) ipd dec 20 1k 1meg
  setplot noise1
  wrdata noise.txt inoise_spectrum
  setplot noise2
  let noise_rms_a = onoise_total / ac1.tz_ohm
  print noise_rms_a
else
  echo operating point wrong: clamp_off $&clamp_off bias_on $&bias_on stage_ok $&stage_ok
end
.endc
.end
