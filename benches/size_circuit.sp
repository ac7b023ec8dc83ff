soutia size_circuit: operating point, loops and noise of soutia_core and soutia_bias

.include benches/fixture.sp

* CONTROLS
* held by kit inverters: bias on, clamp off
xinv_bias bias_en 0 vdd 0 sg13g2_inv_1
xinv_clamp clamp_en vdd vdd 0 sg13g2_inv_1

* PHOTOCURRENT
ipd iin 0 dc 0 ac 0

* TIAN PROBE
* voltage injection sets FB - OUT, current injection goes into OUT
vprobe fb vout dc 0 ac 0
iprobe 0 vout dc 0 ac 0

xcore vdd 0 iin vref vout fb bp clamp_en sleep soutia_core
xbias vdd 0 ibias bp bias_en sleep soutia_bias

.control
save v(vout) v(fb) v(iin) v(vdd) v(xcore.xamp.tail) i(vdd) i(vprobe) onoise_spectrum
save @n.xbias.xmb.nsg13_lv_pmos[ids] @n.xcore.xamp.xm5.nsg13_lv_pmos[ids] @n.xcore.xamp.xm7.nsg13_lv_pmos[ids]
save @n.xcore.xamp.xm1a.nsg13_lv_pmos[gm] @n.xcore.xamp.xm1b.nsg13_lv_pmos[gm]
save @n.xcore.xamp.xm1a.nsg13_lv_pmos[cdd] @n.xcore.xamp.xm1a.nsg13_lv_pmos[cjd] @n.xcore.xamp.xm1a.nsg13_lv_pmos[cgdol]
save @n.xcore.xamp.xm1b.nsg13_lv_pmos[cdd] @n.xcore.xamp.xm1b.nsg13_lv_pmos[cjd] @n.xcore.xamp.xm1b.nsg13_lv_pmos[cgdol]
save @n.xcore.xamp.xm3.nsg13_lv_nmos[gm] @n.xcore.xamp.xm3.nsg13_lv_nmos[cgg] @n.xcore.xamp.xm3.nsg13_lv_nmos[cgsol]
save @n.xcore.xamp.xm3.nsg13_lv_nmos[cgdol] @n.xcore.xamp.xm3.nsg13_lv_nmos[cdd] @n.xcore.xamp.xm3.nsg13_lv_nmos[cjd]
save @n.xcore.xamp.xm4.nsg13_lv_nmos[cgg] @n.xcore.xamp.xm4.nsg13_lv_nmos[cgsol] @n.xcore.xamp.xm4.nsg13_lv_nmos[cgdol]
save @n.xcore.xamp.xm6.nsg13_lv_nmos[gm] @n.xcore.xamp.xm6.nsg13_lv_nmos[cgd] @n.xcore.xamp.xm6.nsg13_lv_nmos[cgdol]

* OPERATING POINT AT 0 UA
op
let ibias = @n.xbias.xmb.nsg13_lv_pmos[ids]
let i5 = @n.xcore.xamp.xm5.nsg13_lv_pmos[ids]
let i7 = @n.xcore.xamp.xm7.nsg13_lv_pmos[ids]
let total = -i(vdd)
let gm1 = @n.xcore.xamp.xm1a.nsg13_lv_pmos[gm] + @n.xcore.xamp.xm1b.nsg13_lv_pmos[gm]
let gm6 = @n.xcore.xamp.xm6.nsg13_lv_nmos[gm]
let cgd6 = @n.xcore.xamp.xm6.nsg13_lv_nmos[cgd] + @n.xcore.xamp.xm6.nsg13_lv_nmos[cgdol]

* MIRROR POLE
* capacitance at n1: gates of M3 and M4, drains of M1, junction of M3
let c_m1a = @n.xcore.xamp.xm1a.nsg13_lv_pmos[cdd] + @n.xcore.xamp.xm1a.nsg13_lv_pmos[cjd] + @n.xcore.xamp.xm1a.nsg13_lv_pmos[cgdol]
let c_m1b = @n.xcore.xamp.xm1b.nsg13_lv_pmos[cdd] + @n.xcore.xamp.xm1b.nsg13_lv_pmos[cjd] + @n.xcore.xamp.xm1b.nsg13_lv_pmos[cgdol]
let c_m3 = @n.xcore.xamp.xm3.nsg13_lv_nmos[cgg] + @n.xcore.xamp.xm3.nsg13_lv_nmos[cgsol] + @n.xcore.xamp.xm3.nsg13_lv_nmos[cgdol] + @n.xcore.xamp.xm3.nsg13_lv_nmos[cdd] + @n.xcore.xamp.xm3.nsg13_lv_nmos[cjd]
let c_m4 = @n.xcore.xamp.xm4.nsg13_lv_nmos[cgg] + @n.xcore.xamp.xm4.nsg13_lv_nmos[cgsol] + @n.xcore.xamp.xm4.nsg13_lv_nmos[cgdol]
let mirror_pole = @n.xcore.xamp.xm3.nsg13_lv_nmos[gm] / (2 * pi * (c_m1a + c_m1b + c_m3 + c_m4))
print ibias i5 i7 total gm1 gm6 cgd6 mirror_pole

* TRANSIMPEDANCE AND NOISE
alter ipd ac = 1
ac dec 50 1 1g
wrdata {$run_name}_tz.txt v(vout)
noise v(vout) ipd dec 50 1k 1meg
setplot previous
wrdata {$run_name}_noise.txt onoise_spectrum
alter ipd ac = 0

* LOOP GAIN BY THE TIAN PROBE
alter vprobe ac = 1
ac dec 50 1 1g
wrdata {$run_name}_tianv.txt v(vout) v(fb) v(iin)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 50 1 1g
wrdata {$run_name}_tiani.txt i(vprobe)
alter iprobe ac = 0

* HEADROOM AT 4 UA
alter ipd dc = 4u
op
let vout_4ua = v(vout)
let vsd5_4ua = v(vdd) - v(xcore.xamp.tail)
let vsd7_4ua = v(vdd) - v(vout)
print vout_4ua vsd5_4ua vsd7_4ua
.endc
.end
