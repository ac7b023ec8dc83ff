soutia_seq on the kit's cell transistors, tt, 1.2 V, 27 C

.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include @PDK_ROOT@/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include soutia_seq.spice

.temp 27
.option method=gear reltol=1e-4 noinit

* SUPPLY AND STIMULUS
vdd vdd 0 1.2
vss vss 0 0
vpd pd_source 0 pulse(1.2 0 1u 1n 1n 10u 20u)
* CLK is two pulse sources in series, each with half of every 1 ns edge, so that ngspice
* places a time point at the middle of each edge. Without it a 0.4 ns step crosses the
* clock gate's threshold, Newton does not converge, and a runaway iterate can stop the
* run with a NaN.
vclk clk_source clk_mid pulse(0 0.6 31.75n 0.5n 0.5n 62n 125n)
vclk_mid clk_mid 0 pulse(0 0.6 31.25n 0.5n 0.5n 62n 125n)
rpd pd_source pd 1k
rclk clk_source clk 1k

* SEQUENCER AND LOADS
xseq vdd vss pd clk bias_en clamp_en ready soutia_seq
cbias bias_en 0 5f
cclamp clamp_en 0 5f
cready ready 0 5f

.control
set num_threads=1
pre_osdi @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi

save v(pd) v(bias_en) v(clamp_en) v(ready) v(xseq.gated_clock) i(vdd)
tran 5n 3.6u

* EDGES
meas tran t_pd when v(pd)=0.6 fall=1
meas tran t_bias when v(bias_en)=0.6 rise=1
meas tran t_clamp when v(clamp_en)=0.6 fall=1
meas tran t_ready when v(ready)=0.6 rise=1
let bias_delay_ns = (t_bias - t_pd) * 1e9
let clamp_delay_ns = (t_clamp - t_pd) * 1e9
let ready_delay_ns = (t_ready - t_pd) * 1e9

* SUPPLY CURRENT OVER WHOLE CLOCK PERIODS
* Sleep is taken from 250 ns, after the start-up transient, and awake from two
* periods after READY, when only the clock tree and the idle flops toggle.
meas tran i_sleep avg i(vdd) from=250n to=1000n
meas tran i_awake avg i(vdd) from=3156.25n to=3531.25n
meas tran gated_sleep_max max v(xseq.gated_clock) from=250n to=1000n
let idd_sleep_na = -i_sleep * 1e9
let idd_awake_ua = -i_awake * 1e6

echo RESULT bias_delay_ns $&bias_delay_ns
echo RESULT clamp_delay_ns $&clamp_delay_ns
echo RESULT ready_delay_ns $&ready_delay_ns
echo RESULT idd_sleep_na $&idd_sleep_na
echo RESULT idd_awake_ua $&idd_awake_ua
echo RESULT gated_sleep_max_v $&gated_sleep_max
rusage time
.endc

.end
