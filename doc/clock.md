# Wake with a plain clock source

An integrator's testbench drives CLK from one pulse source with 1 ns edges. With the
default step control of ngspice such a source can stop the whole macro's simulation with
"Timestep too small" at a CLK edge, because the kit's PSP model gives Newton no voltage
limiting and a long step across the clock gate's threshold can run away
(doc/failures.rst, "Timestep too small at clock edges"). We keep the source as it is and
bound the transient step instead:

```
tran 5n 8u 0 0.2n
```

No step across an edge is then longer than 0.2 ns. The macro's circuits are unchanged.
The bound costs run time. The 16 runs below, two at a time, took 48 min 50 s with it and
16 min 55 s without it, so a run takes about three times as long. The wake and supply
benches now use the same plain source and the same bound, and at typ they took 419 s and
393 s, side by side, and met every row that they carry.

## Attempts

Every attempt ran benches/wake.sp with its two half-edge sources replaced by one pulse
source, `pulse(0 {vdd} {10n + phase*125n} 1n 1n 61.5n 125n)` through 1 kOhm, on the
extracted core with the bias, the Schmitt input and the routed sequencer from their
netlists. PD falls at 0.5 us, and phase moves the first rising CLK edge from 10 ns by a
quarter period at a time.

| Attempt | Change | Runs | Outcome |
|---|---|---|---|
| 1 | none (`tran 5n 8u`, so steps of up to 5 ns) | 16, four corners and four phases | 15 ran. fast_hot at phase 0.5 stopped with "Timestep too small" at 572.5 ns, the start of the first rising CLK edge after PD falls |
| 2 | an idle triangle source with a corner at the middle of every CLK edge, which places a time point there as the two half-edge sources do | fast_hot at phase 0.5 | stopped at 572.5 ns, as in attempt 1 |
| 3 | step bound of 0.2 ns on the tran line | fast_hot at phase 0.5 | ran, 5 min 35 s |
| 3 | the same | 16, four corners and four phases (make clock) | all 16 ran |

Attempt 1 was `signoff sim char/clock.toml wake_clock --corner
typ,slow_cold,slow_hot,fast_hot --at phase=0,0.25,0.5,0.75 -j 2` on the deck without the
bound (16 min 55 s). Attempts 2 and 3 on the single run were the same command at
`--corner fast_hot --at phase=0.5`, from scratch copies of the configuration and the deck
in build/.

Attempt 2 shows that a time point in the middle of each edge is not enough at this phase.
The failure of attempt 1 comes at the start of the edge, so the step into that edge
matters as well as the steps across it. The old benches' two half-edge sources, moved to
phase 0.5 in a scratch copy, did run this case (2 min 8 s), although they place their
time points at the same instants as attempt 2. We did not find out why, and the step
bound does not depend on it. We did not try step bounds between 0.2 ns and
5 ns. In the record of doc/failures.rst steps of 0.25 to 0.35 ns across an edge still
failed now and then, and none of 0.2 ns or less did.

## Runs of make clock

`make clock CHAR_JOBS=2`, which runs `signoff sim char/clock.toml wake_clock --corner
typ,slow_cold,slow_hot,fast_hot --at phase=0,0.25,0.5,0.75 -j 2` on benches/wake_clock.sp,
ran on 2026-12-26 in a work tree at commit bd81c8e with this change in place and took
48 min 50 s. benches/wake_clock.sp was then a copy of the wake bench with the phase
parameter and without the IBIAS measure. The wake bench now carries the phase parameter
itself (0 in the sign-off run), and make clock runs it as `signoff sim char/clock.toml wake`
with the same corners and phases. Of the 16 runs only typ at phase 0.25 was repeated with
it (`signoff sim char/clock.toml wake --corner typ --at phase=0.25` at 5d421ee), and it gave
the same clamp and READY times as the table (416.9 ns and 1917.0 ns) and 0% settling.
Settling is the wake bench's settle_err_pct, the output error when READY rises.
The clamp and READY times are from PD falling.

| Corner | Phase | Outcome | Settling (%) | Clamp opens (ns) | READY (ns) |
|---|---|---|---|---|---|
| typ | 0 | ran | 0 | 385.68 | 1885.8 |
| typ | 0.25 | ran | 0 | 416.93 | 1917.0 |
| typ | 0.5 | ran | 0 | 448.18 | 1948.3 |
| typ | 0.75 | ran | 0 | 479.43 | 1979.5 |
| slow_cold | 0 | ran | 0 | 386.12 | 1886.2 |
| slow_cold | 0.25 | ran | 0 | 417.37 | 1917.5 |
| slow_cold | 0.5 | ran | 0 | 448.62 | 1948.7 |
| slow_cold | 0.75 | ran | 0 | 479.87 | 1980.0 |
| slow_hot | 0 | ran | 0.000091 | 386.07 | 1886.2 |
| slow_hot | 0.25 | ran | 0.000091 | 417.32 | 1917.4 |
| slow_hot | 0.5 | ran | 0.000091 | 448.57 | 1948.7 |
| slow_hot | 0.75 | ran | 0.000091 | 479.82 | 1979.9 |
| fast_hot | 0 | ran | 0 | 385.47 | 1885.5 |
| fast_hot | 0.25 | ran | 0 | 416.72 | 1916.8 |
| fast_hot | 0.5 | ran | 0 | 447.97 | 1948.0 |
| fast_hot | 0.75 | ran | 0 | 479.22 | 1979.3 |

The clamp opens on the 4th and READY rises on the 16th rising CLK edge after PD falls in
every run. Over the 16 runs the other figures of the wake bench stayed inside their rows:
the peak VREF current while clamped was 3.23 to 4.21 uA, the output error while READY is
high over the PD pulses 0.07 to 0.39%, and the VREF charge at sleep entry 0.68 to 0.86 pC.
