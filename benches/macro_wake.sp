soutia macro wake: settling at READY with 2 uA before wake, for the extracted macro
.include circuits/soutia_afe.spice
.include circuits/soutia.spice

.include benches/fixture.sp

* OPERATING POINT
* As in the wake bench, the first plain Newton solve from zero can run away at
* slow_cold, so noopiter goes straight to gmin stepping.
.option noopiter

* CLOCK AND POWER-DOWN
* CLK rises at 10 ns + (k + phase) 125 ns and PD falls at 0.5 us, so at phase 0 READY
* rises near 2.39 us. The run stops at 4 us: the flat extraction carries every wire of
* the sequencer, and the wake bench's PD pulses and sleep entry are judged in
* signoff/soutia.toml.
.param plain=0 edge=1n phase=0
.if (plain == 1)
* One pulse source, as an integrator's testbench drives CLK. No transient step may
* exceed a tenth of the edge, or a step across the clock gate's threshold can leave
* Newton without convergence. A fifth of a 1 ns edge stopped a run at slow_cold.
vclk clk_s 0 pulse(0 {vdd} {10n + phase*125n} {edge} {edge} {62.5n - edge} 125n)
.else
* Two half-edge sources in series put a time point in the middle of every edge, which
* runs in a third of the time of the plain source with its step bound.
vclk clk_s clk_mid pulse(0 {vdd/2} {10n + edge/2 + phase*125n} {edge/2} {edge/2} {62.5n - edge/2} 125n)
vclk_mid clk_mid 0 pulse(0 {vdd/2} {10n + phase*125n} {edge/2} {edge/2} {62.5n - edge/2} 125n)
.endif
.csparam max_step = {plain ? edge/10 : 5n}
rclk clk_s clk 1k
vpd pd_s 0 pulse({vdd} 0 0.5u 1n 1n 7.1u 40u)
rpd pd_s pd 1k

* PHOTOCURRENT
ipd iin 0 dc 2u

* READY LOAD
cready ready 0 5f

xdut vdd 0 iin vref vout ibias pd clk ready soutia

.control
tran 5n 4u 0 $&max_step
let vhalf = v(vdd)[0] / 2

* EVENTS
meas tran t_pd_fall when v(pd)=vhalf fall=1
meas tran t_clamp_open when v(xdut.clamp_en)=vhalf fall=1
meas tran t_ready when v(ready)=vhalf rise=1
let clamp_after_ns = (t_clamp_open - t_pd_fall) * 1e9
let ready_after_ns = (t_ready - t_pd_fall) * 1e9

* SETTLING AT READY
meas tran vout_ready find v(vout) at=t_ready
meas tran vout_2ua find v(vout) at=3.99u
meas tran vref_2ua find v(vref) at=3.99u
let out_2ua_mv = (vout_2ua - vref_2ua) * 1000
let settle_err_pct = abs(vout_ready - vout_2ua) / (vout_2ua - vref_2ua) * 100

print clamp_after_ns ready_after_ns out_2ua_mv settle_err_pct
.endc
.end
