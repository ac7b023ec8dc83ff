soutia mc: one die's wake at 2 uA, offset with no photocurrent, then a 1 uA step
.include circuits/soutia_afe.spice
.include circuits/soutia.spice

.include benches/fixture.sp

* CLOCK AND POWER-DOWN
* CLK rises at 10 ns + k 125 ns, PD falls at 0.5 us, so edge 16 is at 2.385 us
* CLK is made of two half-swing sources, as in the wake bench, so that each edge has a
* time point at its middle
vclk clk_s clk_mid pulse(0 {vdd/2} 10.5n 0.5n 0.5n 62n 125n)
vclk_mid clk_mid 0 pulse(0 {vdd/2} 10n 0.5n 0.5n 62n 125n)
rclk clk_s clk 1k
vpd pd_s 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
rpd pd_s pd 1k

* PHOTOCURRENT
* 2 uA through the wake, none from 3.5 us, 1 uA from 4.5 us
ipd iin 0 pwl(0 2u 3.5u 2u 3.501u 0 4.5u 0 4.501u 1u)

* READY LOAD
cready ready 0 5f

xdut vdd 0 iin vref vout ibias pd clk ready soutia

* OPERATING POINT
* The kit's PSP model asks for no voltage limiting. ngspice's first plain Newton solve
* from zero ran away to a NaN in 2 of 200 dies, and the gmin and source stepping that
* followed did not recover. noopiter goes straight to gmin stepping, which found the
* sleep state of all 200 dies, within 37 uV of the others' plain solution.
.option noopiter

.control
tran 5n 5.5u
let vhalf = v(vdd)[0] / 2

* EVENTS
meas tran t_pd_fall when v(pd)=vhalf fall=1
meas tran t_ready when v(ready)=vhalf rise=1
let ready_after_ns = (t_ready - t_pd_fall) * 1e9

* SETTLING AT READY
meas tran vout_ready find v(vout) at=t_ready
meas tran vout_2ua find v(vout) at=3.49u
meas tran vref_2ua find v(vref) at=3.49u
let out_2ua_mv = (vout_2ua - vref_2ua) * 1000
let settle_err_pct = abs(vout_ready - vout_2ua) / (vout_2ua - vref_2ua) * 100

* OFFSET
* averaged over two whole clock periods, so that clock feedthrough cancels
meas tran vout_dark avg v(vout) from=4.25u to=4.5u
meas tran vref_dark avg v(vref) from=4.25u to=4.5u
let vos_mv = (vout_dark - vref_dark) * 1000

* STEP RESPONSE
* bandwidth from the 10-90% rise time by the first-order relation 0.35 / tr
meas tran vout_start find v(vout) at=4.5u
meas tran vout_end find v(vout) at=5.49u
let level_low = vout_start + 0.1 * (vout_end - vout_start)
let level_high = vout_start + 0.9 * (vout_end - vout_start)
meas tran t_low when v(vout)=level_low rise=1 td=4.5u
meas tran t_high when v(vout)=level_high rise=1 td=4.5u
let rise_ns = (t_high - t_low) * 1e9
let bw_mhz = 0.35 / (t_high - t_low) / 1e6

print ready_after_ns out_2ua_mv settle_err_pct vos_mv rise_ns bw_mhz
.endc
.end
