soutia model: feedback and input admittance of soutia_afe
.include circuits/soutia_afe.spice

.include benches/fixture.sp

* CONTROLS
* held by kit inverters: bias on, clamp off
xinv_bias bias_en 0 vdd 0 sg13g2_inv_1
xinv_clamp clamp_en vdd vdd 0 sg13g2_inv_1

* DRIVES
* VOUT and IIN are held at the level of VREF and driven in turn. The current is
* sensed at the IIN pin as well as at the source, whose difference is the
* photodiode capacitance of the fixture.
vdrive vout 0 dc 0.45 ac 1
vhold iin 0 dc 0.45 ac 0
vsense pin_iin iin dc 0

* OPERATING POINT HINT
* Rg in soutia_bias carries no steady current, so on the first Newton step its
* segments float with IBIAS and the matrix is singular. IBIAS starts near BP.
.nodeset v(ibias)={vdd-0.4}

xdut vdd 0 pin_iin vref vout vout ibias bias_en clamp_en soutia_afe

.control
op

* OPERATING POINT CHECK
* the output is held, so only the controls are checked
let vsup = v(vdd)
let clamp_off = v(clamp_en) lt 0.1 * vsup
let bias_on = v(bias_en) gt 0.9 * vsup
if clamp_off and bias_on
  ac dec 20 1k 10meg
  let feedback = i(vsense)
  alter vdrive ac = 0
  alter vhold ac = 1
  ac dec 20 1k 10meg
  let input = -i(vsense)
  let source = -i(vhold)
  let feedback = ac1.feedback
  wrdata admittance.txt feedback input source
else
  echo operating point wrong: clamp_off $&clamp_off bias_on $&bias_on
end
.endc
.end
