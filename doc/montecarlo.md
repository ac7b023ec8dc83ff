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
| Date | 2026-12-26 |
| Command | `signoff sim char/mc.toml mc --corner slow_cold,slow_hot --samples 100 --at vdd=1.08 -j 3 --out build/mc` |
| Netlists | as the command reports them: Schematic of soutia_seq |
| Commit | 983d1d8 |
| Corners | slow_cold (ss, 1.08 V, -20 C, res wcs, cap wcs, hbt wcs); slow_hot (ss, 1.08 V, 85 C, res wcs, cap wcs, hbt wcs) |
| Dies a corner | 100, seeds 1 to 100 |
| Wall time | 4135 s, 3 simulations at once |

## Yield

| Corner | Dies | Failed | Yield | Failure rate at 95% confidence | Yield at 95% confidence |
|---|---|---|---|---|---|
| slow_cold | 100 | 0 | 100.00% | at most 2.95% | at least 97.05% |
| slow_hot | 100 | 0 | 100.00% | at most 2.95% | at least 97.05% |

## Offset

| Corner | Dies | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Mean + 3 sigma (mV) | Status |
|---|---|---|---|---|---|---|
| slow_cold | 100 | 0.709 | 2.978 | -8.23 | 9.64 | met |
| slow_hot | 100 | 0.587 | 2.889 | -8.08 | 9.25 | met |

## Worst dies

| Corner | Figure | Sample | Value | Limit |
|---|---|---|---|---|
| slow_cold | settling | 66 | 4.556e-05 % | at most 1 % |
| slow_cold | bandwidth | 19 | 1.556 MHz | at least 1 MHz |
| slow_cold | offset | 94 | 7.623 mV | mean and 3 sigma only |
| slow_hot | settling | 75 | 0.0001863 % | at most 1 % |
| slow_hot | bandwidth | 57 | 1.548 MHz | at least 1 MHz |
| slow_hot | offset | 94 | 7.173 mV | mean and 3 sigma only |

## Failed dies

No die failed.
