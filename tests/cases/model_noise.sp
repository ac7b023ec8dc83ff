soutia model test: input-referred noise spectrum of the model in the ac fixture
.include circuits/soutia_afe.spice

.include benches/fixture.sp

* CONTROLS
xinv_bias bias_en 0 vdd 0 sg13g2_inv_1
xinv_clamp clamp_en vdd vdd 0 sg13g2_inv_1

* PHOTOCURRENT
ipd iin 0 dc 0 ac 1

xdut vdd 0 iin vref vout vout ibias bias_en clamp_en soutia_afe

.control
op
noise v(vout) ipd dec 10 1k 1meg
setplot noise1
wrdata model_noise.txt inoise_spectrum
.endc
.end
