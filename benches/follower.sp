soutia follower: the clamped amplifier as a follower of VREF while it wakes
.include circuits/soutia_afe.spice

.include benches/fixture.sp

* CONTROLS
* held by kit inverters: bias on, clamp on, as in the four clamped cycles
xinv_bias bias_en 0 vdd 0 sg13g2_inv_1
xinv_clamp clamp_en 0 vdd 0 sg13g2_inv_1

* PHOTOCURRENT
* 2 uA, as applied before wake, flows through the OUT-to-IIN gate
ipd iin 0 dc 2u

xdut vdd 0 iin vref vout vout ibias bias_en clamp_en soutia_afe

.control
alter vref_src ac = 1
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
  let gain_db = vdb(vout) - vdb(vref)
  meas ac gain_low_db find gain_db at=1k
  meas ac peak_db max gain_db
  let peaking_db = peak_db - gain_low_db
  let z3 = gain_low_db - 3
  meas ac f3 when gain_db=z3 fall=1
  let f3_mhz = f3 / 1e6

  * PHASE MARGIN FROM PEAKING
  * second-order estimate: peaking gives the damping, the damping the margin
  let mp = 10^(max(peaking_db, 1e-6) / 20)
  let zeta2 = (1 - sqrt(1 - 1 / (mp * mp))) / 2
  let zeta = sqrt(zeta2)
  if peaking_db lt 0.01
    let zeta = 0.7071
  end
  let pm_deg = atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2)) * 180 / pi
  print gain_low_db peaking_db f3_mhz pm_deg
else
  echo operating point wrong: clamp_on $&clamp_on bias_on $&bias_on iref_ua $&iref_ua
end
.endc
.end
