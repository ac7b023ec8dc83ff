soutia ac: transimpedance and bandwidth of soutia_afe
.include circuits/soutia_afe.spice

.include benches/fixture.sp

* CONTROLS
* held by kit inverters: bias on, clamp off
xinv_bias bias_en 0 vdd 0 sg13g2_inv_1
xinv_clamp clamp_en vdd vdd 0 sg13g2_inv_1

* PHOTOCURRENT
ipd iin 0 dc 0 ac 1

* OPERATING POINT HINT
* Rg in soutia_bias carries no steady current, so on the first Newton step its
* segments float with IBIAS and the matrix is singular. IBIAS starts near BP.
.nodeset v(ibias)={vdd-0.4}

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
print v(vout) i_out_stage
if clamp_off and bias_on and stage_ok
  ac dec 50 1k 100meg
  let zt = vdb(vout)
  meas ac tz_dbohm find zt at=1k
  let z3 = tz_dbohm - 3
  meas ac bw when zt=z3 fall=1
  meas ac peak_dbohm max zt
  let bw_mhz = bw / 1e6
  let peaking_db = peak_dbohm - tz_dbohm
  print tz_dbohm bw_mhz peaking_db
else
  echo operating point wrong: clamp_off $&clamp_off bias_on $&bias_on stage_ok $&stage_ok
end
.endc
.end
