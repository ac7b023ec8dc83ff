soutia stab: loop phase margin by a Tian probe between OUT and FB
.include circuits/soutia_afe.spice
.include circuits/soutia_bias.spice

.include benches/fixture.sp

* CONTROLS
xinv_bias bias_en 0 vdd 0 sg13g2_inv_1
xinv_clamp clamp_en vdd vdd 0 sg13g2_inv_1

* PHOTOCURRENT
ipd iin 0 dc 0

* TIAN PROBE
* voltage injection sets FB - OUT, current injection goes into OUT
vprobe fb vout dc 0 ac 1
iprobe 0 vout dc 0 ac 0

xdut vdd 0 iin vref vout fb ibias bias_en clamp_en soutia_afe

.control
op

* OPERATING POINT CHECK
let vsup = v(vdd)
let i_out_stage = -i(vdd) + i(vbench)
let clamp_off = v(clamp_en) lt 0.1 * vsup
let bias_on = v(bias_en) gt 0.9 * vsup
let stage_ok = abs(i_out_stage / 68u - 1) lt 0.25
print v(vout) i_out_stage
if clamp_off and bias_on and stage_ok
  ac dec 50 1k 1g
  let v_out_v = v(vout)
  let v_fb_v = v(fb)
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 50 1k 1g
  let tv = -ac1.v_out_v / ac1.v_fb_v
  let i_fb = -i(vprobe)
  let ti = (1 - i_fb) / i_fb
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = cph(loop) * 180 / pi
  meas ac loop_dc_db find loop_db at=1k
  meas ac fc when loop_db=0 fall=1
  meas ac phase_fc find loop_deg at=fc
  let pm_deg = 180 + phase_fc
  let fc_mhz = fc / 1e6
  print loop_dc_db fc_mhz pm_deg
else
  echo operating point wrong: clamp_off $&clamp_off bias_on $&bias_on stage_ok $&stage_ok
end
.endc
.end
