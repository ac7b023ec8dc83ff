soutia supply: active and power-down current of the whole macro, CLK running throughout
.include circuits/soutia_afe.spice
.include circuits/soutia.spice

.include benches/fixture.sp

* OPERATING POINT
* With the Schmitt input and the routed sequencer, the first plain Newton solve from
* zero at slow_cold runs away and the stepping that follows does not recover, as in
* the Monte Carlo bench. noopiter goes straight to gmin stepping.
.option noopiter

* CLOCK AND POWER-DOWN
* CLK rises at 10 ns + k 125 ns, PD falls at 0.3 us and rises again at 2.85 us
* CLK is one pulse source with 1 ns edges, as an integrator drives it
vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n 61.5n 125n)
rclk clk_s clk 1k
vpd pd_s 0 pulse({vdd} 0 0.3u 1n 1n 2.55u 40u)
rpd pd_s pd 1k

* PHOTOCURRENT
* dark, so that any current into VREF in sleep is the macro's own
ipd iin 0 dc 0

* READY LOAD
cready ready 0 5f

xdut vdd 0 iin vref vout ibias pd clk ready soutia

* SEQUENCER ALONE
* a second copy on its own supply gives the sequencer's share
vdd_seq vdd_seq 0 {vdd}
xseq vdd_seq 0 pd clk bias_seq clamp_seq ready_seq soutia_seq
cseq_bias bias_seq 0 20f
cseq_clamp clamp_seq 0 20f
cseq_ready ready_seq 0 5f

.control
* A step of 0.4 ns across a CLK edge can leave Newton without convergence in the
* clock gate, so no step is longer than 0.2 ns.
tran 5n 3.85u 0 0.2n
let vhalf = v(vdd)[0] / 2
meas tran t_ready when v(ready)=vhalf rise=1
meas tran t_sleep when v(pd)=vhalf rise=1

* ACTIVE
* four whole clock periods after READY
meas tran idd_active avg i(vdd) from=2.3u to=2.8u
meas tran idd_active_seq avg i(vdd_seq) from=2.3u to=2.8u
let idd_active_ua = -idd_active * 1e6
let idd_active_seq_ua = -idd_active_seq * 1e6

* POWER-DOWN
* entered from the awake state, four whole clock periods from 0.45 us after PD rises
meas tran idd_pd avg i(vdd) from=3.3u to=3.8u
meas tran idd_pd_seq avg i(vdd_seq) from=3.3u to=3.8u
meas tran iref_pd avg i(vref_src) from=3.3u to=3.8u
let idd_pd_ua = -idd_pd * 1e6
let idd_pd_seq_ua = -idd_pd_seq * 1e6
let iref_pd_ua = abs(iref_pd) * 1e6

if (t_ready lt 2.3u) and (t_sleep gt 2.8u) and (t_sleep lt 3.3u)
  print idd_active_ua idd_active_seq_ua idd_pd_ua idd_pd_seq_ua iref_pd_ua
else
  echo sequence wrong: READY at $&t_ready, sleep at $&t_sleep
end
.endc
.end
