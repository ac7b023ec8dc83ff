soutia track: ADC track time from a sampling capacitor reset to ground, 4 uA
.include circuits/soutia_afe.spice

.include benches/fixture.sp

* CONTROLS
* held by kit inverters: bias on, clamp off
xinv_bias bias_en 0 vdd 0 sg13g2_inv_1
xinv_clamp clamp_en vdd vdd 0 sg13g2_inv_1

* PHOTOCURRENT
ipd iin 0 dc 4u

xdut vdd 0 iin vref vout vout ibias bias_en clamp_en soutia_afe

* ADC SAMPLING SWITCH
* A transmission gate of kit devices takes the place of the fixture's 500 Ohm, which is
* opened in the control section, so that the fixture's 1 pF on vadc is the sampling
* capacitor. The reset switch holds it at ground until 0.5 us, and the gate closes at
* 0.6 us, each with 1 ns edges through 1 kOhm.
vsample_s sample_s 0 pulse(0 {vdd} 0.6u 1n 1n 10u 20u)
rsample sample_s sample 1k
xinv_sample sample_b sample vdd 0 sg13g2_inv_1
xsw_n vout sample vadc 0 sg13_lv_nmos w=4u l=0.13u ng=2
xsw_p vout sample_b vadc vdd sg13_lv_pmos w=10u l=0.13u ng=4
vreset_s reset_s 0 pulse({vdd} 0 0.5u 1n 1n 10u 20u)
rreset reset_s reset 1k
xreset vadc reset 0 0 sg13_lv_nmos w=2u l=0.13u ng=1

.control
alter rsw = 1g
op

* OPERATING POINT CHECK
* a clamped or unbiased amplifier must print no figure, and the capacitor starts at ground
let vsup = v(vdd)
let i_out_stage = -i(vdd) + i(vbench)
let clamp_off = v(clamp_en) lt 0.1 * vsup
let bias_on = v(bias_en) gt 0.9 * vsup
let stage_ok = abs(i_out_stage / 68u - 1) lt 0.25
let reset_ok = abs(v(vadc)) lt 1m
let vout_settled = v(vout)
print vout_settled i_out_stage
if clamp_off and bias_on and stage_ok and reset_ok
  tran 0.2n 2.7u

  * SWITCH CLOSING
  let vhalf = op1.vsup / 2
  let t_close = -1
  let t_open_reset = -1
  meas tran t_open_reset when v(reset)=vhalf fall=1
  meas tran t_close when v(sample)=vhalf rise=1

  * TRACK TIME
  * the last time that the capacitor enters the band of 1% of its final value
  let v_final = 1e9
  meas tran v_final find v(vadc) at=2.6u
  let deviation_pct = abs(v(vadc) - v_final) / v_final * 100
  let t_tracked = -1
  meas tran t_tracked when deviation_pct=1 fall=last from=0.6u
  let track_ns = (t_tracked - t_close) * 1e9

  * DISTURBANCE OF VOUT
  let vout_low = 1e9
  let vout_high = 1e9
  meas tran vout_low min v(vout) from=0.6u to=2.6u
  meas tran vout_high max v(vout) from=0.6u to=2.6u
  let vout_dip_mv = (op1.vout_settled - vout_low) * 1000
  let vout_rise_mv = (vout_high - op1.vout_settled) * 1000

  * each measure must have run, and the capacitor must end at the settled output
  let measured = (t_open_reset gt 0) and (t_close gt t_open_reset) and (v_final lt 1e8)
  let measured = measured and (vout_low lt 1e8) and (vout_high lt 1e8) and (t_tracked gt t_close)
  let final_ok = abs(v_final - op1.vout_settled) lt 0.001 * op1.vout_settled
  if measured and final_ok
    print track_ns vout_dip_mv vout_rise_mv v_final
  else
    echo no track time: measured $&measured final_ok $&final_ok
  end
else
  echo operating point wrong: clamp_off $&clamp_off bias_on $&bias_on stage_ok $&stage_ok reset_ok $&reset_ok
end
.endc
.end
