# PD pulses with READY high

One PD pulse arrives 3 us after PD fell, with READY high and 2 uA flowing, and the glitch
bench (benches/glitch.sp) prints the largest output error while READY is high
(ready_off_pct), the largest output move, BP's largest shift and how long READY was low.
The pulse has 1 ns edges, a height of 0.6 to 1 VDD and a flat width of 1 ps to 20 ns. A
pulse that crosses the Schmitt input's rising threshold restarts the wake, and READY is
then low for about 2 us. A pulse below it must move nothing.

## Run

`signoff sim char/glitch.toml glitch --corner typ,slow_cold,fast_hot --at
pulse_height=0.6,0.65,0.7,0.8,1 --at pulse_width=1p,0.3n,0.6n,1n,2n,20n -j 3`, the command
of `make glitch`, ran on a clean clone of fb69efb on 2026-12-26 and took 5478 s while other
simulations shared the 8 cores. It ended with exit status 0, and all 90 runs printed their
figures. soutia_afe and soutia_pdin ran from their extractions and the sequencer from its
routed netlist, with the bias line's 2 pF and detector and the 16 um OUT-to-IIN gate.

## Results

The counts below were read from the 90 run logs. A run counts as a restart where READY
was low for more than 1 us.

| Corner | Runs | Restarts | Largest ready_off_pct | Without a restart: READY low at most | BP shift at most | Output move at most |
|---|---|---|---|---|---|---|
| typ | 30 | 18 | 0.0000216% (0.65 VDD, 0.3 ns) | 1.65 ns | 0.000067 mV | 0.0000216% |
| slow_cold | 30 | 10 | 0.0000066% (0.8 VDD, 0.3 ns) | 2.33 ns | 0.000062 mV | 0.0000092% |
| fast_hot | 30 | 23 | 0.000028% (0.8 VDD, 1 ps) | 1.39 ns | 0.000092 mV | 0.000043% |

- Every pulse either restarted the wake or left the output alone. The largest output error
  with READY high was 0.000028% over the 90 runs, against 0.000027% in the run of cf6e70b
  before the gate resistor, the drawn PD input and the bias line's detector.
- A pulse of VDD for 1 ps restarted the wake at typ and fast_hot and not at slow_cold, and
  pulses of 0.6 VDD of 1 ns or longer restarted it only at fast_hot.
- A restart moves the output by up to about 108% and BP by up to 322 mV (full-swing 20 ns
  at fast_hot) while READY is low, as a short sleep does.
