soutia model test: sleep, clamped wake and release with 2 uA of photocurrent
.include circuits/soutia_afe.spice

.include benches/fixture.sp

* CONTROLS
* 1 ns edges through 100 Ohm: wake at 1 us, clamp released at 1.5 us, sleep at 4 us
vbias_en bias_en_src 0 pwl(0 0 1u 0 1.001u {vdd} 4u {vdd} 4.001u 0)
rbias_en bias_en_src bias_en 100
vclamp_en clamp_en_src 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0 4u 0 4.001u {vdd})
rclamp_en clamp_en_src clamp_en 100

* PHOTOCURRENT
ipd iin 0 dc 2u

xdut vdd 0 iin vref vout vout ibias bias_en clamp_en soutia_afe

.control
op
let sleep_out_v = v(vout) - v(vref)
let sleep_vdd_a = -i(vdd)
print sleep_out_v sleep_vdd_a
tran 2n 6u
meas tran clamped_v find v(vout) at=1.45u
meas tran awake_v find v(vout) at=3.95u
meas tran asleep_v find v(vout) at=5.95u
meas tran vref_v find v(vref) at=3.95u
meas tran asleep_vref_v find v(vref) at=5.95u
meas tran awake_vdd_a find i(vdd) at=3.95u
meas tran awake_bench_a find i(vbench) at=3.95u
let awake_out_v = awake_v - vref_v
let clamped_out_v = clamped_v - vref_v
let asleep_out_v = asleep_v - asleep_vref_v
let awake_supply_a = -awake_vdd_a + awake_bench_a
print clamped_out_v awake_out_v asleep_out_v awake_supply_a
.endc
.end
