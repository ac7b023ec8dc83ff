# Wake waveforms at typ and slow_cold

What the wake bench does not print, read from its waveforms on the extracted core.

## Run

The decks of the wake bench that `make corners` left in
build/signoff/soutia-corners/spec/wake/typ and .../slow_cold on 2026-12-25 (the benches
and circuits of commit 5a7227b, the core extracted) were run again with ngspice,
unchanged except for a maximum step of 1 ns, a 0 V source in the drain of the bench's
IBIAS mirror, and `wrdata` of PD, CLK, bias_en, clamp_en, READY, VOUT, IIN, VREF, BP,
the first-stage output n1, the second-stage gate n2, the tail, and the currents of VDD,
of the VREF source and into IBIAS. The scratch script and its waveforms are not part of
the project; the figures below are read from them. A second pair of runs of the same
decks wakes the macro again 0.7 us and 1.5 us after sleep entry (PD period of 6.2 us and
7 us, tran to 10.7 us and 11.5 us).

PD falls at 0.5 us with 2 uA of photocurrent, the photocurrent steps to 4 uA at 4 us,
and PD rises at 6 us.

## What was read

| Signal | typ (tt, 1.2 V, 27 C) | slow_cold (ss, 1.08 V, -20 C) |
|---|---|---|
| VDD current asleep, CLK running, mean | 0.13 uA, clock edges to 72 uA for about 1 ns | 0.086 uA, edges to 50 uA |
| VDD current awake after READY, mean (median between edges) | 84.4 uA (82.8 uA) | 78.6 uA (77.3 uA) |
| Clock charge a period awake, above the median | 0.19 pC, 1.5 uA at 8 MHz | 0.16 pC, 1.3 uA |
| IBIAS asleep | 0 | 0 |
| IBIAS at wake, peak and charge above the steady current | 165 uA, 0.089 pC, over 19 ns | 100 uA, 0.082 pC, over 19 ns |
| IBIAS awake | 10.5 uA | 10.0 uA |
| VREF current while clamped, largest | 3.4 uA | 3.1 uA |
| VOUT while clamped, peak and when | 0.722 V, 56 ns after PD falls | 0.780 V, 68 ns after PD falls |
| VOUT back within 5 mV of VREF | 124 ns after PD falls | 150 ns after PD falls |
| VOUT when the clamp opens (385 ns) | 0.451 V | 0.457 V |
| IIN after the clamp opens, lowest | 0.429 V | 0.430 V |
| VREF current at sleep entry, peak and time above 10 uA | 134 uA, 9.5 ns | 70 uA, 18 ns |
| VOUT and IIN 0.4 us after sleep entry, 4 uA flowing | 0.447 V and 0.445 V | 0.438 V and 0.428 V |
| BP, n1, n2, tail asleep before the wake | 1.20, 0.003, 0.000, 0.44 V | 1.08, 0.008, 0.000, 0.46 V |
| BP, n1, n2, tail awake | 0.80, 0.34, 0.33, 0.83 V | 0.61, 0.40, 0.40, 0.90 V |
| Tail 0.4 us after sleep entry | 0.60 V, still falling | 0.69 V, still falling |
| Settling at READY of a second wake 0.7 us after sleep entry, 4 uA | 0.00038% | 0.00048% |
| Settling at READY of a second wake 1.5 us after sleep entry, 4 uA | 0.00038% | 0.00048% |

## Findings

- **VOUT and IIN rise while clamped.** When PD falls, M7 conducts as soon as BP falls,
  while M6 waits for the first stage to charge n2. Since the OUT-to-VREF gate opens
  with the sleep line, the difference charges OUT, IIN, the 2 pF photodiode and the
  1 pF ADC load instead of VREF, and both rise by up to 0.27 V (typ) and 0.33 V
  (slow_cold) for about 100 ns. The amplifier, a follower while clamped, brings them
  back to VREF well before the clamp opens. This is the price of keeping the kick out
  of VREF (failure note "Current kick into VREF at wake"); the photodiode only sees
  more reverse bias, and READY is low. The datasheet should state it.
- **IBIAS at wake.** Asleep, the switch to IBIAS is open and the bias source's output
  falls to VSS; BP is held at VDD. At wake the switch joins them, and the source takes
  a pulse of 100 to 165 uA and 0.08 to 0.09 pC for about 19 ns before it carries its
  10 uA. The bench mirror takes it; a shared bias generator on the chip must too, or
  see its other outputs disturbed. The datasheet should state it. Since commit
  fbba7a6 MB's drain stays on IBIAS and its diode closes through a 100 kOhm gate
  resistor, so that the pin sees only what that resistor passes. The wake bench
  measures the peak through a probe in the bench mirror's drain (own row
  wake_ibias_current, at most 20 uA), which the sign-off run of 9abbe58 put at 11.2
  to 12.6 uA over the corners.
- **VREF at sleep entry.** The charge is within the project's row (at most 1 pC), but
  it arrives as a pulse of 70 to 134 uA for 10 to 20 ns, from OUT and the ADC load
  discharging through the OUT-to-VREF gate. The reference buffer must take it.
- **The clock gate stays open while awake.** The sequencer's flops are clocked on
  every edge after READY, which costs 1.3 to 1.5 uA of the active current (about 2%).
  Closing the gate with READY would save it; it belongs with the sequencer's
  self-checking bench, which must then show that READY and clamp_en hold. Since
  commit 3fc96af the gate closes with READY. The transistor check of make rtl then
  measured 0.12 uA for the routed sequencer after READY (idd_awake_ua, against
  2.02 uA before), and the bench around the model checks that READY and clamp_en
  hold.
- **A short sleep does not upset the next wake.** The tail and n1 decay slowly after
  sleep entry (the tail is still at 0.60 to 0.69 V 0.4 us later), so a wake soon after
  sleep starts from another state than the bench's. A second wake 0.7 us or 1.5 us
  after sleep entry settled to 0.0005% or better at READY at both corners.

## The drawn front end with the gate resistor

The wake decks that `signoff run signoff/soutia.toml -j 4` left in
build/signoff/soutia/spec/wake/typ and .../slow_cold in a work tree at c83320f (the
circuits and drawings of f235268, soutia_afe and soutia_pdin extracted, CLK from one
pulse source with the 0.2 ns step bound) were run again with ngspice, unchanged except
for `wrdata` of the same signals and of MB's gate node between the power-down switch and
the gate resistor. As before, the scratch copies and their waveforms are not part of the
project. Means of the supply current are taken over time, not over samples.

| Signal | typ | slow_cold |
|---|---|---|
| VDD current asleep, CLK running, mean | 0.12 uA | 0.085 uA |
| VDD current awake after READY, mean (median) | 83.1 uA (83.0 uA) | 79.3 uA (79.2 uA) |
| IBIAS asleep, pin voltage | 0, 0 V | 0, 0 V |
| IBIAS at wake, largest current | 10.8 uA at 48 ns, no overshoot above the steady current | 10.5 uA at 128 ns |
| IBIAS awake, pin voltage | 10.5 uA, 0.795 V | 10.3 uA, 0.608 V |
| BP within 1 mV of its final value | 142 ns after PD falls | 202 ns after PD falls |
| VREF current while clamped, largest | 3.4 uA | 3.2 uA |
| VOUT while clamped, peak and when | 0.721 V, 68 ns after PD falls | 0.771 V, 104 ns after PD falls |
| VOUT and IIN when the clamp opens (386 ns) | 0.449 V and 0.449 V | 0.455 V and 0.449 V |
| IIN after the clamp opens, lowest | 0.429 V | 0.430 V |
| VREF current at sleep entry, peak | 124 uA | 60 uA |
| IBIAS at sleep entry, largest | 11.9 uA | 11.2 uA |
| VOUT and IIN 0.4 us after sleep entry, 4 uA flowing | 0.447 V and 0.445 V | 0.438 V and 0.428 V |
| BP, n1, n2, tail awake | 0.795, 0.338, 0.327, 0.832 V | 0.608, 0.404, 0.397, 0.901 V |
| Tail 0.4 us after sleep entry | 0.60 V | 0.69 V |

- **The pulse into the bias source is gone.** At wake the current out of IBIAS rises to
  its steady 10.5 uA without overshoot, and at sleep entry it stays below 12 uA. BP
  settles about 180 ns before the clamp opens at both corners.
- **Everything else is as before.** The follower's rise of VOUT and IIN while clamped,
  the VREF pulse at sleep entry and the slow decay of the tail after it match the first
  table within a few mV, so the findings above still hold. The 6 mV between VOUT and
  IIN at slow_cold when the clamp opens is the 2 uA across the OUT-to-IIN gate.

## PD pulses with READY high

The wake decks of the CI run of 55c6347 (typ and slow_cold) were rerun with the
supply and reference currents, BP and both amplifier stages saved, from PD falling to
sleep entry at 7.6 us. The 0.5 and 0.6 VDD pulses move nothing: bias_en, clamp_en and
READY stay put and VREF carries no current. The 0.7 VDD pulse and the full-swing pulse
restart the wake.

- **A restart is a short sleep entry.** READY falls first, and then the clamp returns
  OUT's charge into VREF as a pulse of up to 127 uA (typ) and 63 uA (slow_cold), as at
  sleep entry.
- **The restarted follower overshoots more than a first wake.** The bias was off for
  only a few ns, so the first stage restarts half discharged (n1 down to 0.13 V at typ
  and 0.17 V at slow_cold). While clamped, VOUT and IIN rise to 0.74 V (typ) and
  0.84 V (slow_cold), 0.29 and 0.39 V above VREF, for about 100 ns, against 0.27 and
  0.33 V at a first wake. After the last restart (the full-swing pulse at 5.2 us)
  they are settled about 280 ns before the clamp opens, IIN at VREF and VOUT above it
  by the 4 uA across the OUT-to-IIN gate (2 mV at typ, 14 mV at slow_cold). READY
  rises on the 16th edge with the output settled.
- **Supply current.** The lowest current from VDD while awake at typ is 76 to 78 uA,
  and during a restart's short sleep it falls to 6 uA (typ) and 9 uA (slow_cold). The
  highest samples, at the cells' switching edges, reach 1.4 mA (typ) and 0.8 mA
  (slow_cold); their width was not measured.

## The bias line and the wider follower gate

The wake decks that `make corners` left in build/signoff/soutia-corners/spec/wake/typ and
.../slow_cold on a clean clone of fb69efb (soutia_afe and soutia_pdin extracted, 2 pF on
the bias line, the bias with its detector and bypass, the 16 um OUT-to-IIN gate) were run
again with ngspice, unchanged except for `wrdata` of the signals above and of the bias's
detector nodes (far, near) and MB's gate node. The scratch copies and their waveforms are
not part of the project. Means of the supply current are taken over time.

| Signal | typ | slow_cold |
|---|---|---|
| VDD current asleep before the wake, CLK running, mean over 0.3 to 0.5 us | 0.13 uA | 0.091 uA |
| VDD current awake after READY, mean | 85.3 uA | 80.7 uA |
| VDD current at wake, through the bench's 10 ns low-pass, peak | 332 uA | 244 uA |
| IBIAS asleep, pin voltage | 0 V | 0 V |
| The detector closes the bypass (far falls) | 80 ns after PD falls, IBIAS at 0.64 V | 127 ns, IBIAS at 0.46 V |
| Current into the chip's sink at wake, largest | 10.7 uA | 10.4 uA |
| BP after the bypass closes, lowest | 0.693 V at 84 ns, 103 mV below its final value | 0.540 V at 136 ns, 68 mV below |
| IBIAS after the bypass closes, highest | no overshoot | 0.641 V at 149 ns, 33 mV above |
| IBIAS and BP within 1 mV of their final values | 161 ns after PD falls | 209 ns after PD falls |
| IBIAS when the clamp opens (386 ns), against its final value | 0.7953 V, the same to 0.1 mV | 0.6078 V, the same to 0.1 mV |
| VREF current while clamped, largest | 3.7 uA | 3.1 uA |
| VOUT while clamped, peak and when | 0.763 V, 49 ns after PD falls | 0.787 V, 81 ns after PD falls |
| VOUT and IIN when the clamp opens | 0.444 V and 0.446 V | 0.447 V and 0.447 V |
| IIN after the clamp opens, lowest | 0.429 V | 0.430 V |
| VREF current at sleep entry, peak | 104 uA | 57 uA |
| VOUT and IIN 0.4 us after sleep entry, 4 uA flowing | 0.447 V and 0.447 V | 0.438 V and 0.435 V |
| BP, n1, n2, tail awake | 0.795, 0.338, 0.327, 0.832 V | 0.608, 0.404, 0.397, 0.901 V |

- **The line is charged before the clamp opens.** MB charges the 2 pF line through the
  gate resistor until the detector closes the bypass, 80 to 127 ns after PD falls. BP then
  dips 68 to 103 mV below its final value for a few tens of ns, which lifts M7's current
  for that time, and both BP and IBIAS are within 1 mV about 180 ns before the clamp
  opens. The chip's sink never carries more than its steady current.
- **VDD takes the line's charge.** Charging 2 pF to 0.6 to 0.8 V at every wake draws
  244 to 332 uA from VDD for a few tens of ns through the 10 ns low-pass (429 uA at
  fast_hot in doc/ibias.md). No kept run gives the same figure for the old bias. The
  supply must take it.
- **The follower rises a little more while clamped.** VOUT peaks 40 mV higher at typ than
  with the old bias (0.763 V against 0.721 V), from BP's dip, and is back at VREF long
  before the clamp opens. With the 16 um gate, VOUT and IIN are within 1 mV of each other
  when the clamp opens at slow_cold, where 2 uA across the 4 um gate left 6 mV.
- **Sleep.** Asleep, the detector's output is held at VDD, its inverter's output at VSS
  and MB's gate node at VSS, so the bypass is off and draws nothing. The VDD current
  asleep is as before the change.
