soutia follower: loop gain of the clamped amplifier as a follower of VREF, Tian probe at the pair's IIN gates
.include benches/fixture.sp

* CONTROLS
* held by kit inverters: bias on, clamp on, as in the four clamped cycles
xinv_bias bias_en 0 vdd 0 sg13g2_inv_1
xinv_clamp clamp_en 0 vdd 0 sg13g2_inv_1

* PHOTOCURRENT
* 2 uA, as applied before wake, flows through the OUT-to-IIN gate
ipd iin 0 dc 2u

* TIAN PROBE
* The follower closes inside the core, through the OUT-to-IIN gate, so the probe
* sits in a copy of soutia_afe whose input pair takes its IIN gates from a port of
* their own. Voltage injection sets the gates' side less IIN, current goes into IIN.
vprobe iin_gate iin dc 0 ac 1
iprobe 0 iin dc 0 ac 0

* OPERATING POINT HINT
* Rg in soutia_bias carries no steady current, so on the first Newton step its
* segments float with IBIAS and the matrix is singular. IBIAS starts near BP.
.nodeset v(ibias)={vdd-0.4}

xdut vdd 0 iin vref vout vout ibias bias_en clamp_en iin_gate soutia_afe_probed

.control
op

* OPERATING POINT CHECK
* clamped and biased, with the photocurrent carried by the amplifier, not VREF
let vsup = v(vdd)
let clamp_on = v(clamp_en) gt 0.9 * vsup
let bias_on = v(bias_en) gt 0.9 * vsup
let iref_ua = abs(i(vref_src)) * 1e6
print v(vout) v(iin) iref_ua
if clamp_on and bias_on and (iref_ua lt 1)
  ac dec 50 1k 1g
  let v_iin_v = v(iin)
  let v_gate_v = v(iin_gate)
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 50 1k 1g
  let tv = -ac1.v_iin_v / ac1.v_gate_v
  let i_gate = -i(vprobe)
  let ti = (1 - i_gate) / i_gate
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = cph(loop) * 180 / pi
  meas ac loop_dc_db find loop_db at=1k

  * CROSSOVER AND MARGIN
  * A loop that never falls through 0 dB leaves crossover_mhz and pm_deg unprinted.
  meas ac fc when loop_db=0 fall=1
  meas ac phase_fc find loop_deg at=fc
  let pm_deg = 180 + phase_fc
  let crossover_mhz = fc / 1e6
  print loop_dc_db crossover_mhz pm_deg
else
  echo operating point wrong: clamp_on $&clamp_on bias_on $&bias_on iref_ua $&iref_ua
end
.endc
.end
