soutia overload: recovery of soutia_afe from ten times full-scale photocurrent
.include circuits/soutia_afe.spice

.include benches/fixture.sp

* CONTROLS
* held by kit inverters: bias on, clamp off
xinv_bias bias_en 0 vdd 0 sg13g2_inv_1
xinv_clamp clamp_en vdd vdd 0 sg13g2_inv_1

* PHOTOCURRENT
* 2 uA, then 40 uA (ten times the 4 uA full scale) from 1 us to 4 us, then 2 uA again,
* with 10 ns edges
ipd iin 0 pwl(0 2u 1u 2u 1.01u 40u 4u 40u 4.01u 2u)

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
let vout_2ua = v(vout)
let signal_2ua = v(vout) - v(vref)
print vout_2ua i_out_stage
if clamp_off and bias_on and stage_ok and (signal_2ua gt 0.1)
  tran 1n 7u

  * IIN DURING THE OVERLOAD
  * from the start of the overload until VOUT has left the rail again
  let iin_offset = v(iin) - v(vref)
  let iin_low = 1e9
  let iin_high = 1e9
  let vout_peak_v = 1e9
  let iin_lowest_v = 1e9
  meas tran iin_low min iin_offset from=1u to=4.5u
  meas tran iin_high max iin_offset from=1u to=4.5u
  meas tran vout_peak_v max v(vout) from=1u to=4.5u
  meas tran iin_lowest_v min v(iin) from=1u to=4.5u
  let iin_excursion_mv = max(abs(iin_low), abs(iin_high)) * 1000

  * RECOVERY
  * the last time that VOUT enters the 1% band around its settled 2 uA value,
  * counted from the middle of the falling edge of the photocurrent
  let deviation_pct = abs(v(vout) - op1.vout_2ua) / op1.signal_2ua * 100
  let t_back = -1
  let deviation_end_pct = 1e9
  meas tran t_back when deviation_pct=1 fall=last from=4.005u
  meas tran deviation_end_pct find deviation_pct at=7u
  let recovery_ns = (t_back - 4.005u) * 1e9

  * each measure must have run: a failed one keeps its starting value
  let measured = (iin_low lt 1e8) and (iin_high lt 1e8) and (vout_peak_v lt 1e8) and (iin_lowest_v lt 1e8)
  if measured and (t_back gt 4.005u) and (deviation_end_pct lt 0.2)
    print recovery_ns iin_excursion_mv iin_lowest_v vout_peak_v
  else
    echo no recovery: t_back $&t_back deviation_end_pct $&deviation_end_pct
  end
else
  echo operating point wrong: clamp_off $&clamp_off bias_on $&bias_on stage_ok $&stage_ok
end
.endc
.end
