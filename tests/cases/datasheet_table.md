| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB bandwidth of the transimpedance, extracted core | at least 1 | 1.5173 | MHz | slow_hot | 1.5173 | 2.3002 | met on the schematic |
| output offset from VREF with no photocurrent, untrimmed, mean and 3 sigma of mismatch | at least -15, at most 15 | 8.7033 | mV | slow_cold, 3sigma of 30 samples | -7.9944 | 8.7033 | met on the schematic |
| Verilog-A model's -3 dB bandwidth against the transistors' at the same corner | at most 10 |  | % |  |  |  | not measured |
