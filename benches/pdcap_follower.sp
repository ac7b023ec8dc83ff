soutia pdcap_follower: clamped follower's phase margin against the photodiode capacitance
.include benches/fixture.sp

* CONTROLS
* bias on, clamp on, as in the four clamped cycles
xinv_bias bias_en 0 vdd 0 sg13g2_inv_1
xinv_clamp clamp_en 0 vdd 0 sg13g2_inv_1

* PHOTOCURRENT
ipd iin 0 dc 2u

* TIAN PROBE
* at the input pair's IIN gates, in the probed copy of soutia_afe that
* soutia/follower.py writes, as in the follower bench
vprobe iin_gate iin dc 0 ac 1
iprobe 0 iin dc 0 ac 0

* OPERATING POINT HINT
* IBIAS starts near BP, since Rg in soutia_bias carries no steady current
.nodeset v(ibias)={vdd-0.4}

xdut vdd 0 iin vref vout vout ibias bias_en clamp_en iin_gate soutia_afe_probed

.control
* PHOTODIODE CAPACITANCES
* 1 pF to 45 pF in steps of 10%, as in the main loop's sweep
let steps = 41
let cpd_list = 1p * 1.1^vector(steps)
let k = 0

op

* OPERATING POINT CHECK
let vsup = v(vdd)
let clamp_on = v(clamp_en) gt 0.9 * vsup
let bias_on = v(bias_en) gt 0.9 * vsup
let iref_ua = abs(i(vref_src)) * 1e6
print v(vout) v(iin) iref_ua
if clamp_on and bias_on and (iref_ua lt 1)

  * PHASE MARGIN AT EACH CAPACITANCE
  while const.k lt steps
    let cpd_now = const.cpd_list[const.k]
    alter cpd = $&cpd_now
    alter vprobe ac = 1
    alter iprobe ac = 0
    ac dec 50 1k 1g
    let v_iin_v = v(iin)
    let v_gate_v = v(iin_gate)
    set voltage_plot = $curplot
    alter vprobe ac = 0
    alter iprobe ac = 1
    ac dec 50 1k 1g
    let tv = -{$voltage_plot}.v_iin_v / {$voltage_plot}.v_gate_v
    let i_gate = -i(vprobe)
    let ti = (1 - i_gate) / i_gate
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
  echo operating point wrong: clamp_on $&clamp_on bias_on $&bias_on iref_ua $&iref_ua
end
.endc
.end
