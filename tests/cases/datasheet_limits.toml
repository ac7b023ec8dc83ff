[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.08
temp = 85

[[spec]]
name = "bandwidth"
figure = "ac.bw_mhz"
min = 1.0
unit = "MHz"
about = "-3 dB bandwidth of the transimpedance, extracted core"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -15
max = 15
unit = "mV"
about = "output offset from VREF with no photocurrent, untrimmed, mean and 3 sigma of mismatch"

[[spec]]
name = "model_bandwidth"
figure = "model.bw_err_pct"
max = 10
unit = "%"
about = "Verilog-A model's -3 dB bandwidth against the transistors' at the same corner"
