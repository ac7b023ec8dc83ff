# Monte Carlo of the wake at 1.08 V

The whole macro is simulated on transistors once for each die.

## Run

| Item | Value |
|---|---|
| Date | 2026-12-25 |
| Command | `signoff sim char/mc.toml mc --corner slow_cold,slow_hot --samples 100 --at vdd=1.08 -j 8 --out build/mc` |
| Netlists | as the command reports them: Schematic of soutia_seq, soutia_bias |
| Commit | 61676a9 with uncommitted changes |
| Dies a corner | 100, seeds 1 to 100 |
| Wall time | 1421 s, 8 simulations at once |

## Yield

| Corner | Dies | Failed | Yield | Failure rate at 95% confidence | Yield at 95% confidence |
|---|---|---|---|---|---|
| slow_cold | 100 | 0 | 100.00% | at most 2.95% | at least 97.05% |
| slow_hot | 100 | 2 | 98.00% | at most 6.16% | at least 93.84% |

## Offset

| Corner | Dies | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Mean + 3 sigma (mV) | Status |
|---|---|---|---|---|---|---|
| slow_cold | 100 | 0.106 | 2.496 | -7.38 | 7.59 | met |
| slow_hot | 98 | -0.006 | 2.426 | -7.28 | 7.27 | met |

## Failed dies

| Corner | Sample | Reason |
|---|---|---|
| slow_hot | 7 | bandwidth 0.95 MHz, limit at least 1 MHz |
| slow_hot | 9 | bandwidth 0.97 MHz, limit at least 1 MHz |
