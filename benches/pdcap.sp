soutia pdcap: main loop's phase margin against the photodiode capacitance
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
* PHOTODIODE CAPACITANCES
* 1 pF to 45 pF in steps of 10%
let steps = 41
let cpd_list = 1p * 1.1^vector(steps)
let k = 0

op

* OPERATING POINT CHECK
let vsup = v(vdd)
let i_out_stage = -i(vdd) + i(vbench)
let clamp_off = v(clamp_en) lt 0.1 * vsup
let bias_on = v(bias_en) gt 0.9 * vsup
let stage_ok = abs(i_out_stage / 68u - 1) lt 0.25
print v(vout) i_out_stage
if clamp_off and bias_on and stage_ok

  * PHASE MARGIN AT EACH CAPACITANCE
  * The sweep's vectors live in the constants plot, since each AC run opens a
  * plot of its own. Each step echoes "sweep_point CPD PM" for soutia/pdcap.py.
  while const.k lt steps
    let cpd_now = const.cpd_list[const.k]
    alter cpd = $&cpd_now
    alter vprobe ac = 1
    alter iprobe ac = 0
    ac dec 50 1k 1g
    let v_out_v = v(vout)
    let v_fb_v = v(fb)
    set voltage_plot = $curplot
    alter vprobe ac = 0
    alter iprobe ac = 1
    ac dec 50 1k 1g
    let tv = -{$voltage_plot}.v_out_v / {$voltage_plot}.v_fb_v
    let i_fb = -i(vprobe)
    let ti = (1 - i_fb) / i_fb
    let loop = (tv * ti - 1) / (tv + ti + 2)
    let loop_db = db(loop)
    let loop_deg = cph(loop) * 180 / pi
    let fc = -1
    let phase_fc = 1e9
    meas ac fc when loop_db=0 fall=1
    meas ac phase_fc find loop_deg at=fc
    let cpd_now = const.cpd_list[const.k]
    if (fc lt 0) or (phase_fc gt 1e8)
      echo sweep_point $&cpd_now unmeasured
    else
      let pm_now = 180 + phase_fc
      echo sweep_point $&cpd_now $&pm_now
    end
    let const.k = const.k + 1
  end
else
  echo operating point wrong: clamp_off $&clamp_off bias_on $&bias_on stage_ok $&stage_ok
end
.endc
.end
