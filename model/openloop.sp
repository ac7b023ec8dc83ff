soutia model: open-loop gain of the amplifier in soutia_afe, loop broken between OUT and FB
.include circuits/soutia_afe.spice

.include benches/fixture.sp

* CONTROLS
* held by kit inverters: bias on, clamp off
xinv_bias bias_en 0 vdd 0 sg13g2_inv_1
xinv_clamp clamp_en vdd vdd 0 sg13g2_inv_1

* PHOTOCURRENT
ipd iin 0 dc 0

* LOOP BREAK
* closed at DC, so the amplifier keeps its operating point; AC drives FB alone
vbreak fb vout dc 0 ac 1

* OPERATING POINT HINT
* Started from zero, the first iteration at slow_hot met a singular matrix
* between the segments of Rf, so the loop starts at the level of VREF. Rg in
* soutia_bias floats with IBIAS in the same way, so IBIAS starts near BP.
.nodeset v(vout)=0.45 v(iin)=0.45 v(fb)=0.45 v(ibias)={vdd-0.4}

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
  ac dec 20 1 1g
  let gain = (v(vout) - v(vref)) / (v(vref) - v(iin))
  wrdata openloop.txt gain
else
  echo operating point wrong: clamp_off $&clamp_off bias_on $&bias_on stage_ok $&stage_ok
end
.endc
.end
