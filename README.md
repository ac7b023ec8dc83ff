# Soutia

Soutia is a photodiode transimpedance amplifier hard macro for the optical front end
of a proximity and ambient-light sensor on IHP SG13G2. It converts the photodiode
current into a voltage above a 0.45 V reference with 100 kOhm of transimpedance and
more than 1 MHz of bandwidth, from a 1.2 V supply. A power-down pin stops every
analog current, and a small sequencer wakes the macro in a fixed number of clock
cycles, so that the output is settled when the LED pulse arrives.

This is the first cut: every block is on transistors and the macro works at every
corner of the specification, but nothing is drawn yet.

## Block diagram

```
                 VDD
                  |
  IBIAS ---[ soutia_bias ]--- BP ------------------+
               |   sleep                            |
               |                                    |
          +----|------ soutia_fb: Rf || Cf --------+------+
          |    |                                    |      |
  IIN ----+----|------ INN                          |      |
          |    +------ sleep  [ soutia_amp ] OUT ---+------+--- VOUT
  VREF ---|----------- INP    PMOS pair, Miller     |
          |                                         |
          +--------- [ soutia_clamp ] --------------+
                      OUT and IIN to VREF on clamp_en

  PD, CLK ---[ soutia_seq ]--- bias_en, clamp_en ---> bias, clamp
                           \-- READY
```

| Block | File | Contents |
|---|---|---|
| soutia_amp | circuits/soutia_amp.spice | PMOS-input two-stage amplifier, Miller Cc, sleep pull-down on M6's gate |
| soutia_fb | circuits/soutia_fb.spice | rppd Rf of 100 kOhm with a cap_cmim Cf across it |
| soutia_clamp | circuits/soutia_clamp.spice | transmission gates from OUT to VREF and to IIN |
| soutia_bias | circuits/soutia_bias.spice | PMOS mirror from IBIAS, power-down switches, sleep line |
| soutia_core | circuits/soutia_core.spice | amplifier, feedback and clamp, with OUT and FB as separate pins |
| soutia_afe | circuits/soutia_afe.spice | core and bias, OUT and FB joined |
| soutia_seq | rtl/soutia_seq.sv | wake sequencer, synthesised to sg13g2 cells |
| soutia | circuits/soutia.spice | the macro |

## Results

Figures from the sign-off run `signoff run signoff/soutia.toml` that .ci/run made
on a clean clone on 2026-12-25, on the schematic (transistors with estimated wire loads, nothing extracted). Worst is
the worst value over the corners that the row names. The corners are typ (tt,
1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C), slow_hot (ss, 1.08 V, 85 C) and fast_hot
(ff, 1.32 V, 85 C).

| Row | Limit | Worst | Where | Range over the corners |
|---|---|---|---|---|
| transimpedance | 98 to 102 dBOhm | 99.05 dBOhm | fast_hot | 99.05 to 100.79 |
| bandwidth | at least 1 MHz | 1.52 MHz | slow_hot | 1.52 to 2.30 |
| noise, 1 kHz to 1 MHz | at most 1.0 nA rms | 0.78 nA | fast_hot | 0.57 to 0.78 |
| settling at READY, 2 uA | at most 1% | 0.0010% | slow_cold | 0.0003 to 0.0010 |
| offset, mean and 3 sigma of 30 samples | within 15 mV | 9.19 mV | slow_cold | -9.18 to 9.19 (slow_hot -8.91 to 8.78) |
| active current | at most 120 uA | 85.3 uA | typ | |
| power-down current | at most 2 uA | 0.56 uA | fast_hot | sequencer 0.50 uA |
| phase margin | at least 50 deg | 63.1 deg | fast_hot | 63.1 to 70.6 |
| output at 4 uA after wake | 0.83 to 0.87 V | 0.844 V | typ | |
| output above VREF at 2 uA after wake | 158.9 to 251.7 mV | 179.1 mV | fast_hot | 179.1 to 219.1 |
| VREF current in power-down (own row) | at most 1 uA | 0.28 uA | fast_hot | 0.005 to 0.28 |
| nonlinearity at 1.08 V (stretch) | at most 1% | 0.0023% | slow_hot | |
| phase margin, 30 samples at 1.08 V (stretch) | at least 50 deg | 62.3 deg | fast_hot | 62.3 to 70.8 |

The model bandwidth, the sequencer's self-checking bench and reset test, and the
OpenROAD flow rows are not built yet and stand in signoff/pending. The wake bench
also prints the timing: the clamp opens 385.4 to 385.9 ns and READY rises 1885.4 to
1885.9 ns after PD falls, and the current into VREF while clamped peaks at 39 to
65 uA.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| IIN | input | photodiode cathode, current into the macro; held at VREF by the loop |
| VREF | input | 0.45 V reference. It must absorb a pulse of about 65 uA for 150 ns at wake (see doc/failures.rst, "Current kick into VREF at wake") |
| VOUT | output | VREF plus 100 kOhm times the photocurrent, drives the ADC's 1 pF sampling load |
| IBIAS | input | 10 uA drawn out of the macro by an NMOS mirror, stopped in power-down |
| PD | input | power-down, active high, asynchronous. It must be high while VDD comes up |
| CLK | input | 8 MHz wake clock, may run in power-down |
| READY | output | rises on the 16th rising CLK edge after PD falls (17th where PD falls near an edge) |

The clamp opens on the 4th rising CLK edge after PD falls.

## Use

```
make typ     # the whole macro on transistors at typical, the wake bench's figures
make check   # builds from source, runs pytest, the logic benches and signoff run
```

Other targets: `make size` runs the sizing procedure and prints each hand figure
beside the simulated one at typ, slow_cold and slow_hot. `make rtl` synthesises the
sequencer with Yosys and writes its SPICE netlist to build/rtl/, and `make rtl-sim`
runs its Icarus bench.

The project needs `signoff`, the sign-off command, on PATH, with ngspice, Yosys,
Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the list of
open items, signoff/pending, which CI prints.

## Benches

Each bench is a plain ngspice deck in benches/. The small-signal benches simulate
soutia_afe (stab: soutia_core with soutia_bias, its Tian probe between OUT and FB)
with bias_en and clamp_en held by kit inverters, and print no figure unless the clamp
is off and the bias on. wake and supply run the whole macro with the synthesised
sequencer on the kit's cell transistors.

Run times of one run at typ on this machine, one ngspice thread, measured with
`signoff sim signoff/soutia.toml BENCH --corner typ --samples 0` (wake and supply
without the flag, as they have no mismatch rows):

| Bench | Analysis | Wall time |
|---|---|---|
| ac | AC of soutia_afe | 1.8 s |
| stab | Tian probe, two AC runs | 1.5 s |
| noise | .noise of soutia_afe | 1.2 s |
| offset | one operating point a mismatch sample | 1.2 s |
| lin | DC sweep of 0 to 4 uA | 1.2 s |
| wake | 6 us transient of the macro | 57 s |
| supply | 3.85 us transient of the macro and a second sequencer | 112 s |

The supply bench carries a second copy of the sequencer on its own supply to give
the sequencer's share, and the logic dominates the device evaluation time, so it is
the slowest bench although its transient is the shorter one. The whole of .ci/run,
with the sign-off run on 8 cores, took 216 s and 219 s in two runs.

## Sizing

`make size` (package soutia/) sweeps sg13_lv_nmos and sg13_lv_pmos in ngspice at
each corner and interpolates the gm/ID, current density and capacitance tables with
NumPy. pygmid was not used. The procedure keeps the classic rules (Cc above 0.22 of
the load, gm6 at least 10 gm1, mirror pole above 10 GB) with the load taken inside
the loop, phase margin computed from A(s) beta(s) with p2 of at least 4 fc, a
long-channel input pair and the kit's mismatch coefficients.

## Documents

- doc/design_review.rst: the review of the plan, with the test or run that covers
  each finding.
- doc/failures.rst: design failures met here, with cause and fix.
