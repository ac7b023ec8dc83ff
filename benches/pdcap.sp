soutia pdcap: largest photodiode capacitance that keeps 45 degrees of loop phase margin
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
* 1 pF to 45 pF in steps of 10%; the margin falls as the capacitance grows
let steps = 41
let cpd_list = 1p * 1.1^vector(steps)
let pm_list = vector(steps)
let target_deg = 45
let k = 0
let measured = 1
let crossings = 0
let last_above = -1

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
  * the sweep's vectors live in the constants plot, since each AC run opens a plot of its own
  while const.k lt steps
    let cpd_now = cpd_list[const.k]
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
    if (fc lt 0) or (phase_fc gt 1e8)
      let const.measured = 0
    end
    let const.pm_list[const.k] = 180 + phase_fc
    let const.k = const.k + 1
  end

  * LARGEST CAPACITANCE AT 45 DEGREES
  * interpolated between the last step above the target and the first below it;
  * the sweep must start above the target, end below it and cross it once
  let above = pm_list ge target_deg
  let const.k = 0
  while const.k lt steps - 1
    if above[const.k] ne above[const.k + 1]
      let const.crossings = const.crossings + 1
      let const.last_above = const.k
    end
    let const.k = const.k + 1
  end
  print cpd_list pm_list
  if measured and (crossings eq 1) and above[0]
    let pm_a = pm_list[last_above]
    let pm_b = pm_list[last_above + 1]
    let c_a = cpd_list[last_above]
    let c_b = cpd_list[last_above + 1]
    let cpd_max_pf = (c_a + (c_b - c_a) * (pm_a - target_deg) / (pm_a - pm_b)) * 1e12
    let pm_first_deg = pm_list[0]
    print cpd_max_pf pm_first_deg
  else
    echo no single crossing of 45 deg: measured $&measured crossings $&crossings
  end
else
  echo operating point wrong: clamp_off $&clamp_off bias_on $&bias_on stage_ok $&stage_ok
end
.endc
.end
