soutia size_offset: output offset of soutia_core and soutia_bias with no photocurrent

* PHOTOCURRENT
ipd iin 0 dc 0

xcore vdd 0 iin vref vout vout bp clamp_en sleep soutia_core
xbias vdd 0 ibias bp bias_en sleep soutia_bias

* BENCH
* The fixture and the inverters follow the core and the bias because instances draw their
* mismatch in the order of the deck. Placed first, their devices would change the draws that
* a seed gives the core.
.include benches/fixture.sp
xinv_bias bias_en 0 vdd 0 sg13g2_inv_1
xinv_clamp clamp_en vdd vdd 0 sg13g2_inv_1

.control
op
let offset_mv = (v(vout) - v(vref)) * 1000
print offset_mv
.endc
.end
