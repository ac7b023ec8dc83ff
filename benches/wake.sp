soutia wake: whole macro with its sequencer, 2 uA before wake, then 4 uA
.include circuits/soutia_afe.spice
.include circuits/soutia.spice

.include benches/fixture.sp

* OPERATING POINT
* With the Schmitt input and the routed sequencer, the first plain Newton solve from
* zero at slow_cold runs away and the stepping that follows does not recover, as in
* the Monte Carlo bench. noopiter goes straight to gmin stepping.
.option noopiter

* CLOCK AND POWER-DOWN
* CLK rises at 10 ns + (k + phase) 125 ns, PD falls at 0.5 us, so at phase 0 edge 4 is at
* 0.885 us and edge 16 at 2.385 us. make clock sweeps the phase.
* PD rises again at 7.6 us to enter sleep with 4 uA flowing
* CLK is one pulse source with 1 ns edges, as an integrator drives it
.param phase=0
vclk clk_s 0 pulse(0 {vdd} {10n + phase*125n} 1n 1n 61.5n 125n)
rclk clk_s clk 1k
vpd pd_main 0 pulse({vdd} 0 0.5u 1n 1n 7.1u 40u)
rpd pd_s pd 1k

* PD GLITCHES
* pulses of a half, 0.6 and 0.7 of VDD and a full-swing one of 3 ns, with READY high at 4 uA
vpd_glitch pd_s pd_main pwl(0 0 4.6u 0 4.601u {0.5*vdd} 4.603u {0.5*vdd} 4.604u 0
+ 4.8u 0 4.801u {0.6*vdd} 4.821u {0.6*vdd} 4.822u 0
+ 5.0u 0 5.001u {0.7*vdd} 5.006u {0.7*vdd} 5.007u 0
+ 5.2u 0 5.201u {vdd} 5.204u {vdd} 5.205u 0)

* PHOTOCURRENT
* 2 uA from the start, 4 uA from 4 us
ipd iin 0 pwl(0 2u 4u 2u 4.01u 4u)

* READY LOAD
cready ready 0 5f

* SUPPLY CURRENT, FILTERED
* VDD's current through 10 ns of low-pass, 1 V for 1 mA, so that the sequencer's
* spikes at the CLK edges do not stand in for the analog current at wake
fidd 0 idd_filtered vdd 1
ridd idd_filtered 0 1k
cidd idd_filtered 0 10p

xdut vdd 0 iin vref vout ibias pd clk ready soutia

.control
* A step of 0.4 ns across a CLK edge can leave Newton without convergence in the
* clock gate, so no step is longer than 0.2 ns.
tran 5n 8u 0 0.2n
let vhalf = v(vdd)[0] / 2

* EVENTS
meas tran t_pd_fall when v(pd)=vhalf fall=1
meas tran t_clamp_open when v(xdut.clamp_en)=vhalf fall=1
meas tran t_ready when v(ready)=vhalf rise=1
let clamp_after_ns = (t_clamp_open - t_pd_fall) * 1e9
let ready_after_ns = (t_ready - t_pd_fall) * 1e9

* SETTLING AT READY
meas tran vout_ready find v(vout) at=t_ready
meas tran vref_ready find v(vref) at=t_ready
meas tran vout_2ua find v(vout) at=3.99u
meas tran vref_2ua find v(vref) at=3.99u
let out_2ua_mv = (vout_2ua - vref_2ua) * 1000
let settle_err_pct = abs(vout_ready - vout_2ua) / (vout_2ua - vref_2ua) * 100

* CLAMPED CYCLES
* current that the macro pushes into VREF while the amplifier wakes as a follower
meas tran iref_peak max i(vref_src) from=t_pd_fall to=t_clamp_open
meas tran iref_low min i(vref_src) from=t_pd_fall to=t_clamp_open
let iref_peak_ua = max(abs(iref_peak), abs(iref_low)) * 1e6

* IBIAS AT WAKE
* current out of IBIAS into the bench mirror over every wake of the run, and the pin's
* voltage settled at 2 uA
meas tran ibias_high max i(vibias) from=t_pd_fall to=7.5u
meas tran ibias_low min i(vibias) from=t_pd_fall to=7.5u
let ibias_peak_ua = max(abs(ibias_high), abs(ibias_low)) * 1e6
meas tran vibias_v find v(ibias) at=3.99u
print ibias_peak_ua vibias_v

* IBIAS AT THE CLAMP'S RELEASE
* against the pin settled at 3.99 us, 3.5 us after PD falls
meas tran vibias_open find v(ibias) at=t_clamp_open
let ibias_err_mv = abs(vibias_open - vibias_v) * 1000

* SUPPLY AT WAKE
meas tran idd_wake min v(idd_filtered) from=t_pd_fall to=t_ready
let idd_wake_peak_ua = -idd_wake * 1e3
print ibias_err_mv idd_wake_peak_ua

* OUTPUT AFTER READY
* largest error over the microsecond after READY rises, against the output at 3.99 us
let t_window_end = t_ready + 1u
let ready_window_error = abs(v(vout) - vout_2ua) / (vout_2ua - vref_2ua) * 100
meas tran ready_window_pct max ready_window_error from=t_ready to=t_window_end
print ready_window_pct

* 4 UA
meas tran out_4ua_v find v(vout) at=7.59u
meas tran vref_4ua find v(vref) at=7.59u

* READY OVER THE PD GLITCHES
* output error while READY is high, against the settled 4 uA output after the last re-wake
let ready_error = abs(v(vout) - out_4ua_v) * (v(ready) gt vhalf) / (out_4ua_v - vref_4ua) * 100
meas tran ready_off_pct max ready_error from=4.59u to=7.59u

* SLEEP ENTRY
* charge that OUT and the ADC capacitor return into VREF, above the photocurrent
* that VREF carries once asleep
meas tran t_pd_rise when v(pd)=vhalf rise=1 from=7.5u
meas tran iref_asleep find i(vref_src) at=7.95u
meas tran qref_total integ i(vref_src) from=t_pd_rise to=7.95u
let qref_sleep_pc = (qref_total - iref_asleep * (7.95u - t_pd_rise)) * 1e12

print clamp_after_ns ready_after_ns out_2ua_mv settle_err_pct iref_peak_ua out_4ua_v ready_off_pct qref_sleep_pc
.endc
.end
