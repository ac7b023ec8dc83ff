soutia size_passives: feedback network and Cc on their own

* FEEDBACK AT 4 UA
vin4 iin4 0 0.45
ifb4 0 fb4 4u
xfb4 fb4 iin4 0 soutia_fb

* FEEDBACK SMALL SIGNAL AT 0 UA
vfb0 fb0 0 0.45 ac 1
vin0 iin0 0 0.45
xfb0 fb0 iin0 0 soutia_fb

* COMPENSATION CAPACITOR
vcc cc 0 0 ac 1
xcc cc 0 cap_cmim w={cc_w} l={cc_l}

.control
op
let vout_4ua = v(fb4)
print vout_4ua

ac lin 1 100k 100k
let rf_ohm = 1 / real(i(vin0))
let cf_farad = imag(i(vin0)) / (2 * pi * 100k)
let cc_farad = abs(imag(i(vcc))) / (2 * pi * 100k)
print rf_ohm cf_farad cc_farad
.endc
.end
