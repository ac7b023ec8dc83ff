soutia glitch: one PD pulse with READY high, 2 uA flowing
.include circuits/soutia_afe.spice
.include circuits/soutia.spice

.include benches/fixture.sp

* OPERATING POINT
* as in the wake bench
.option noopiter

* PULSE
* height as a share of VDD, flat width, 1 ns edges, at 3 us with READY high
* ngspice reads a width of 0 as the whole run, so the shortest pulse is given 1 ps
.param pulse_height=1 pulse_width=3n

* CLOCK AND POWER-DOWN
* CLK as in the wake bench: edge 16 after PD falls at 0.5 us is at 2.385 us
vclk clk_s clk_mid pulse(0 {vdd/2} 10.5n 0.5n 0.5n 62n 125n)
vclk_mid clk_mid 0 pulse(0 {vdd/2} 10n 0.5n 0.5n 62n 125n)
rclk clk_s clk 1k
vpd pd_main 0 pulse({vdd} 0 0.5u 1n 1n 40u 80u)
vpd_pulse pd_s pd_main pulse(0 {pulse_height*vdd} 3u 1n 1n {pulse_width} 80u)
rpd pd_s pd 1k

* PHOTOCURRENT
ipd iin 0 2u

* READY LOAD
cready ready 0 5f

xdut vdd 0 iin vref vout ibias pd clk ready soutia

.control
tran 5n 5.6u
let vhalf = v(vdd)[0] / 2

* SETTLED BEFORE THE PULSE
meas tran vout_settled find v(vout) at=2.99u
meas tran vref_settled find v(vref) at=2.99u
meas tran bp_settled find v(xdut.xafe.bp) at=2.99u

* AFTER THE PULSE
let ready_error = abs(v(vout) - vout_settled) * (v(ready) gt vhalf) / (vout_settled - vref_settled) * 100
meas tran ready_off_pct max ready_error from=3u to=5.6u
let out_error = abs(v(vout) - vout_settled) / (vout_settled - vref_settled) * 100
meas tran out_moved_pct max out_error from=3u to=5.6u
let bp_shift = abs(v(xdut.xafe.bp) - bp_settled) * 1000
meas tran bp_shift_mv max bp_shift from=3u to=5.6u
let ready_low = (v(ready) lt vhalf)
meas tran ready_low_time integ ready_low from=3u to=5.6u
let ready_low_ns = ready_low_time * 1e9

print ready_off_pct out_moved_pct bp_shift_mv ready_low_ns
.endc
.end
