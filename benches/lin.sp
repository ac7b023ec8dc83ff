soutia lin: DC transfer of soutia_afe over 0 to 4 uA
.include circuits/soutia_afe.spice

.include benches/fixture.sp

* CONTROLS
* held by kit inverters: bias on, clamp off
xinv_bias bias_en 0 vdd 0 sg13g2_inv_1
xinv_clamp clamp_en vdd vdd 0 sg13g2_inv_1

* PHOTOCURRENT
ipd iin 0 dc 0 ac 1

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
  dc ipd 0 4u 0.1u
  let y = v(vout)
  let x = vector(length(y)) * 0.1u
  let xm = mean(x)
  let ym = mean(y)
  let slope = mean((x - xm) * (y - ym)) / mean((x - xm) * (x - xm))
  let residual = y - ym - slope * (x - xm)
  let swing = vecmax(y) - vecmin(y)
  let nl_pct = vecmax(abs(residual)) / swing * 100
  let out_4ua_v = y[length(y) - 1]
  print slope out_4ua_v nl_pct
else
  echo operating point wrong: clamp_off $&clamp_off bias_on $&bias_on stage_ok $&stage_ok
end
.endc
.end
