soutia pdin: thresholds and hysteresis of the Schmitt input, PD swept up and down

* SUPPLY
vdd vdd 0 {vdd}

* PD RAMP
* 10 us each way, slow enough that the decision follows the input
vpd pd 0 pwl(0 0 10u {vdd} 20u 0)

* SEQUENCER INPUT LOAD
cload pd_int 0 5f

xdut vdd 0 pd pd_int soutia_pdin

.control
tran 2n 20u
let vhalf = v(vdd)[0] / 2
meas tran t_rise when v(pd_int)=vhalf rise=1
meas tran t_fall when v(pd_int)=vhalf fall=1
meas tran rise_v find v(pd) at=t_rise
meas tran fall_v find v(pd) at=t_fall
let rise_mv = rise_v * 1000
let fall_mv = fall_v * 1000
let hysteresis_mv = rise_mv - fall_mv
print rise_mv fall_mv hysteresis_mv
.endc
.end
