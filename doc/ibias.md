# Capacitance on the bias line

The chip's sink draws 10 uA out of IBIAS and pulls the pin to 0 V while the macro sleeps.
At every wake the line from the sink must therefore be charged back to MB's working
level, 0.61 V at slow_cold to 1.00 V at fast_hot, before the clamp opens 375 to 500 ns
after PD falls. The line's capacitance sits on MB's diode. With the 100 kOhm gate
resistor alone, it closed a loop with MB's gm and BP's 4.5 pF that rang and took
microseconds to settle with a few pF on the line.

soutia_bias now closes MB's diode in two steps:

- From wake until the line is within about 0.3 V of its working level, through Rg of
  65 kOhm, which limits the current into the pin while the chip's sink is still in its
  linear region.
- Then through a bypass of 0.3 kOhm (fast_hot) to 7 kOhm (slow_cold) across Rg. A replica
  of MB, xmd, sees VDD less IBIAS and switches the bypass, so the threshold follows MB's
  VSG over the corners. With the bypass closed the loop no longer rings, and the pin
  settles with the line's capacitance on MB's diode.

The fixture gives the line 2 pF on the pin's side of vibias, as `.param cibias=2p`, so
that i(vibias) stays the sink's own current. With it the wake bench judges two rows of
the project's own at every corner:

| Row | Figure | Limit |
|---|---|---|
| wake_ibias_settled | IBIAS when the clamp opens against IBIAS at 3.99 us, 3.5 us after PD falls | at most 3 mV |
| settling_after_ready | largest output error from READY's rise to 1 us after it, as a share of the output above VREF at 3.99 us | at most 1% |

The existing row wake_ibias_current still holds the peak current into the chip's sink at
20 uA.

## Sweep of the line's capacitance

`make ibias CHAR_JOBS=2` ran `signoff sim char/ibias.toml wake --corner
slow_cold,slow_hot,fast_hot --at cibias=0,0.3p,1p,2p,5p,10p -j 2` on commit dd87474 on
2026-12-26 and took 53 min 18 s, nearly all of it in the 18 runs, two at a time. Each ran
the whole wake bench on the extracted soutia_afe and soutia_pdin with the sequencer's
routed netlist. The last
column is VDD's current through 10 ns of low-pass, which leaves out the sequencer's
spikes at the CLK edges. It has no row.

| Corner | Line (pF) | IBIAS error at release (mV) | Output error after READY (%) | Peak into the sink (uA) | VDD at wake, low-passed (uA) |
|---|---|---|---|---|---|
| slow_cold | 0 | 0.774 | 6.7e-06 | 11.92 | 102 |
| slow_cold | 0.3 | 0.136 | 6.7e-06 | 10.57 | 112 |
| slow_cold | 1 | 0.046 | 6.7e-06 | 10.41 | 172 |
| slow_cold | 2 | 0.024 | 6.7e-06 | 10.39 | 245 |
| slow_cold | 5 | 0.011 | 6.8e-06 | 10.34 | 368 |
| slow_cold | 10 | 0.726 | 7.2e-06 | 10.30 | 519 |
| slow_hot | 0 | 0.673 | 9.1e-05 | 11.62 | 103 |
| slow_hot | 0.3 | 0.135 | 9.1e-05 | 10.58 | 111 |
| slow_hot | 1 | 0.047 | 9.1e-05 | 10.45 | 171 |
| slow_hot | 2 | 0.024 | 9.2e-05 | 10.46 | 236 |
| slow_hot | 5 | 0.063 | 9.5e-05 | 10.43 | 372 |
| slow_hot | 10 | 2.144 | 1.0e-04 | 10.34 | 510 |
| fast_hot | 0 | 0.641 | 1.1e-05 | 15.45 | 119 |
| fast_hot | 0.3 | 0.174 | 1.1e-05 | 12.42 | 142 |
| fast_hot | 1 | 0.064 | 1.1e-05 | 11.90 | 277 |
| fast_hot | 2 | 0.034 | 1.1e-05 | 11.71 | 429 |
| fast_hot | 5 | 0.057 | 1.1e-05 | 11.54 | 748 |
| fast_hot | 10 | 1.539 | 1.1e-05 | 11.34 | 1107 |

Every run met both rows, and the chip's sink never saw more than 15.45 uA (fast_hot with
no line capacitance). Both rows therefore hold at every corner up to 10 pF, the largest
capacitance swept, which is the datasheet's limit. The IBIAS error grows again at 10 pF,
because charging the line takes most of the time before the clamp opens, and the pin's
last approach runs with the line and BP on MB's gm. Without line capacitance the error is
a few tenths of a mV. The sweep did not look into its cause.

The command exited with status 1, and make with status 2. The table of rows that it
printed marks function_typ as missed, because `signoff sim` judges that row, which the
specification gives at typ alone, at the three corners of the sweep. Every other row of
the wake bench was met in all 18 runs.

## Before and after at 2 pF

Both sets ran `signoff sim signoff/soutia.toml wake --corner typ,slow_cold,slow_hot,fast_hot
-j 2` and the same command on the supply bench. Before is the bias and layout of 4d2ee1d
with the fixture of 32cf882, and the wake bench of 32cf882 as it was before VDD's current
was low-passed. After is 32cf882. VDD's peak at wake before the change is not in the
table, because that run took the unfiltered current, in which the sequencer's spikes at
the CLK edges stood in for the analog current.

| Corner | IBIAS error at release (mV), before / after | Output error after READY (%), before / after | Peak into the sink (uA), before / after | Active current (uA), before / after | Power-down current (uA), before / after | VDD at wake, low-passed (uA), after |
|---|---|---|---|---|---|---|
| typ | 99.2 / 0.029 | 0.013 / 2.2e-05 | 10.90 / 10.68 | 84.22 / 84.39 | 0.126 / 0.128 | 334 |
| slow_cold | 92.5 / 0.024 | 0.070 / 6.7e-06 | 10.65 / 10.39 | 80.86 / 81.00 | 0.080 / 0.080 | 245 |
| slow_hot | 101.1 / 0.024 | 0.042 / 9.2e-05 | 10.57 / 10.46 | 81.21 / 81.37 | 0.096 / 0.097 | 236 |
| fast_hot | 52.5 / 0.034 | 0.0076 / 1.1e-05 | 11.24 / 11.71 | 87.16 / 87.37 | 0.685 / 0.749 | 429 |

The detector adds 0.14 to 0.21 uA of active current, which xmd passes into xmd_n once the
line has settled, and 64 nA of power-down current at fast_hot.
