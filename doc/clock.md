# Wake with a plain clock source

An integrator's testbench drives CLK from one pulse source with plain edges. The kit's PSP
model gives Newton no voltage limiting, so a long time step across a CLK edge can leave the
clock gate without convergence and stop the run with "Timestep too small" (doc/failures.rst,
"Timestep too small at clock edges"). We keep the source as it is and bound the transient
step to a tenth of the CLK edge:

```
tran 5n 4u 0 0.1n      (1 ns edges)
tran 5n 4u 0 0.05n     (0.5 ns edges)
```

The macro's circuits are unchanged by the rule. A bound of a fifth of the edge, which had
let every run of the hierarchical netlist through with 1 ns edges, stopped one run of the
macro's flat extraction, and a Schmitt stage at CLK did not remove the need for a bound
(below). The bound costs run time. On the 8 cores shared with other simulations, a run of
the flat extraction with 1 ns edges took about 25 minutes with it, against about 5 minutes
for the sign-off deck with its two half-edge sources, and no run with 0.5 ns edges ended
within 94 minutes.

## Bench

`make clock` runs benches/macro_wake.sp, the wake of the sign-off configuration
signoff/soutia_macro.toml cut at 4 us, on the macro's flat C-only extraction with the
sequencer's cells, with `plain=1`:

- CLK is `pulse(0 {vdd} {10n + phase*125n} {edge} {edge} {62.5n - edge} 125n)` through
  1 kOhm, so each half period lasts 62.5 ns between the middles of its edges.
- The tran line's step bound is `edge/10`.
- PD falls at 0.5 us with 2 uA of photocurrent, and settling is the output error when
  READY rises (settle_err_pct). The clamp and READY times are from PD falling.

The sign-off run keeps `plain=0`, the two half-edge sources in series, which put a time
point in the middle of every edge and run the deck in a few minutes a corner.

## Attempts

| Attempt | Rule | Runs | Outcome |
|---|---|---|---|
| 1 | step of at most a fifth of the edge (0.2 ns, 0.1 ns) | the 16 of make clock, three at a time, commit d1ea7c8 | 4 ran. slow_cold with 1 ns edges at phase 0.5 stopped with "Timestep too small" at 948.03 ns, in the middle of a rising CLK edge (trouble with node clk). typ with 0.5 ns edges at phase 0 was stopped after 30 minutes by the bench's time limit, and the set was stopped with three runs under way and seven not started |
| 2 | a Schmitt stage at CLK (a second soutia_pdin in front of the sequencer), no step bound | the hierarchical wake bench at fast_hot, phase 0.5, scratch copy | stopped with "Timestep too small" at 5.64 us. The same deck without the stage ran to its end |
| 3 | step of at most a tenth of the edge (0.1 ns, 0.05 ns) | the 16 of make clock, commit 1c8a3a9 | the table below |

Attempt 1 was `make clock CHAR_JOBS=3` on a clean clone of d1ea7c8. Copies of its
failing deck cut at 1.2 us went through the failing edge with bounds of 0.15 ns and
0.1 ns. Attempt 2 was a scratch copy of the wake bench's deck from `signoff sim
signoff/soutia.toml wake --corner fast_hot --at phase=0.5` at commit d1ea7c8, once
unchanged and once with the stage, both with `tran 5n 8u`. Neither copy is kept.

## Runs of make clock

Attempt 3 ran on a clean clone of 1c8a3a9, whose macro is that of the sign-off before the
wider OUT-to-IIN gate and the bias line's detector (the CLK path, the PD input and the
sequencer are the same as today). It was started as `make clock CHAR_JOBS=4`, and the runs
with 0.5 ns edges ran into the 30 minutes that a bench run gets by default. The bench
macro_clock of char/clock.toml (commit cb8fbda), the same deck with 150 minutes a run, then
ran the rest with `signoff sim char/clock.toml macro_clock --corner ... --at plain=1 --at
edge=... --at phase=0,0.5`. Other design simulations and the characterisation runs shared
the 8 cores throughout, so the run times are long and vary.

| Corner | Edge | Phase | Outcome | Settling (%) | Clamp opens (ns) | READY (ns) | Run time |
|---|---|---|---|---|---|---|---|
| typ | 1 ns | 0 | ran | 0.0106 | 385.72 | 1885.8 | 26 min |
| typ | 1 ns | 0.5 | ran | 0.0106 | 448.22 | 1948.3 | 25 min |
| slow_cold | 1 ns | 0 | ran | 0.0060 | 386.19 | 1886.3 | 25 min |
| slow_cold | 1 ns | 0.5 | ran | 0.0060 | 448.69 | 1948.8 | 25 min |
| slow_hot | 1 ns | 0 | ran | 0.0067 | 386.14 | 1886.3 | 71 min |
| slow_hot | 1 ns | 0.5 | ran | 0.0067 | 448.64 | 1948.8 | 71 min |
| fast_hot | 1 ns | 0 | ran | 0.0165 | 385.50 | 1885.6 | 52 min |
| fast_hot | 1 ns | 0.5 | ran | 0.0165 | 448.00 | 1948.1 | 52 min |
| typ | 0.5 ns | 0, 0.5 | no figure: stopped by the 30-minute limit, then again after 94 minutes to free the cores for CI | | | | |
| slow_cold | 0.5 ns | 0, 0.5 | no figure: as typ | | | | |
| slow_hot, fast_hot | 0.5 ns | 0, 0.5 | not started | | | | |

The runs with 0.5 ns edges have therefore not been shown under the rule. The one run with
0.5 ns edges that ended, typ at phase 0.5 in attempt 1 with a bound of 0.1 ns, settled to
0.0105% with the clamp at 447.92 ns and READY at 1948.0 ns. The eight runs with 0.5 ns edges under the
rule are still to be run, on a quiet machine. The slow_hot and fast_hot runs took 71 and
52 minutes because they ran at a low priority beside the continuous-integration runs and
the characterisation.

The clamp opens on the 4th and READY rises on the 16th rising CLK edge after PD falls in
every run that ended.
