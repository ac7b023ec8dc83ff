# Monte Carlo of the wake at 1.08 V

The whole macro is simulated on transistors, the core from its C-only extraction and the
synthesised sequencer included, once for each die, with a mismatch draw of the kit's models
per die and the sign-off command's fixed seeds. The deck benches/mc.sp applies 2 uA before
wake and takes the settling error when READY rises, then steps the photocurrent to zero for
the output offset, then applies a 1 uA step whose 10-90% rise time gives the bandwidth by
the first-order relation 0.35 / tr.

Settling (at most 1 %) and bandwidth (at least 1 MHz) are judged die by die, and the yield
is the share of dies that meet both. A die whose simulation fails counts as failed and is
listed. The bound beside the yield is the one-sided exact binomial (Clopper-Pearson) bound
at 95% confidence. The offset limit of -15 to 15 mV applies to the mean plus and minus 3
sigma of the dies (sample standard deviation), so the offset is never counted die by die.

Each die's figures are read from its run log, because the command's values.csv holds no
value of a row once one of its dies fails. Where values.csv holds a value, it must equal the
log's.

## Run

| Item | Value |
|---|---|
| Date | 2026-12-25 |
| Command | `signoff sim char/mc.toml mc --corner slow_cold,slow_hot --samples 100 --at vdd=1.08 -j 4 --out build/mc` |
| Netlists | as the command reports them: Schematic of soutia_pdin, soutia_seq, soutia_bias |
| Commit | eda4ff4 |
| Corners | slow_cold (ss, 1.08 V, -20 C, res wcs, cap wcs, hbt wcs); slow_hot (ss, 1.08 V, 85 C, res wcs, cap wcs, hbt wcs) |
| Dies a corner | 100, seeds 1 to 100 |
| Wall time | 2907 s, 4 simulations at once |

## Yield

| Corner | Dies | Failed | Yield | Failure rate at 95% confidence | Yield at 95% confidence |
|---|---|---|---|---|---|
| slow_cold | 100 | 0 | 100.00% | at most 2.95% | at least 97.05% |
| slow_hot | 100 | 0 | 100.00% | at most 2.95% | at least 97.05% |

## Offset

| Corner | Dies | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Mean + 3 sigma (mV) | Status |
|---|---|---|---|---|---|---|
| slow_cold | 100 | 0.106 | 2.496 | -7.38 | 7.59 | met |
| slow_hot | 100 | -0.005 | 2.426 | -7.28 | 7.27 | met |

## Worst dies

| Corner | Figure | Sample | Value | Limit |
|---|---|---|---|---|
| slow_cold | settling | 53 | 4.7e-05 % | at most 1 % |
| slow_cold | bandwidth | 12 | 1.565 MHz | at least 1 MHz |
| slow_cold | offset | 88 | 7.137 mV | mean and 3 sigma only |
| slow_hot | settling | 55 | 0.0001855 % | at most 1 % |
| slow_hot | bandwidth | 29 | 1.55 MHz | at least 1 MHz |
| slow_hot | offset | 88 | 6.753 mV | mean and 3 sigma only |

## Failed dies

No die failed.
