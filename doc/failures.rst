Design failures
===============

Each failure met while building the macro, with its cause and the fix that stands
now.

M6 conducting in power-down
---------------------------

In power-down BP goes to VDD, so M5 and M7 turn off, but nothing discharged M6's
gate. Cc and Cgs6 held it, and M6 sank current from VREF through the clamp. The
supply bench, entering sleep from the awake state with no photocurrent, measured
33.9 uA from VREF at typ while the VDD current stayed at 0.12 uA.

Fix: an NMOS pull-down on the first-stage output (xm8 in soutia_amp) driven by a sleep
line, the complement of bias_en made in soutia_bias and carried by soutia_core. The
supply bench at typ then measured 0.01 uA from VREF (0.014 uA in the sign-off run). The project's row powerdown_vref_current
holds it.

Current kick into VREF at wake
------------------------------

The first cut held M6's gate at VSS in sleep, and one clamp_en tied OUT to both VREF
and IIN for the four clamped cycles. At wake M7 turned on within a few ns, while the
tail first had to charge Cc and Cgs6 before M6 conducted. With OUT pinned to VREF,
the difference between the M7 and M6 currents left through the clamp into VREF, for
about 150 ns. The wake bench of the first cut's sign-off run printed iref_peak_ua
of 39 uA at slow_cold to 65 uA at typ, about 10 pC a wake, and at slow_cold VOUT
and IIN rose to 0.70 V and 0.63 V through the 3 to 4 kOhm of the clamp gates. A
switch from M6's gate to the mirror diode would not have helped, since the joined
node still starts from VSS and charges from the tail alone.

Fix: the OUT-to-VREF gate now follows the sleep line, so it opens as soon as the
bias is enabled. Only the OUT-to-IIN gate stays on for the four clamped cycles, and
the amplifier wakes as a follower of VREF that supplies the photocurrent itself.
VREF carries gate current only. OUT overshoots while M6 comes up (to 0.71 V at typ
and 0.77 V at slow_cold in wake runs with waveforms saved, `signoff sim
signoff/soutia.toml wake`) and is back at VREF with IIN about 200 ns before the
clamp opens. On the schematic the same runs printed iref_peak_ua of 3.5 uA (typ),
3.1 uA (slow_cold) and 4.2 uA (fast_hot), most of it the 2 uA photocurrent that
VREF supplies until PD falls. The project's row wake_vref_current holds the peak at
10 uA at every corner, and follower_stability holds the follower's margin.

Bench mirror 16% high
---------------------

The bench NMOS mirror first had L of 1 um. With IBIAS about 0.3 V above the diode,
DIBL made it deliver 11.6 uA instead of 10 uA (a DC sweep of the mirror at typ), and the output stage had been
sized to 60 uA against that wrong reference. With an exact 10 uA, M7 carried only
51 uA. The bench mirror now has L of 8 um (10.4 uA at 0.7 V), and M7 and M6 went back
to the planned 30 and 15 units.

Timestep too small at clock edges
---------------------------------

The wake and supply benches stopped with "Timestep too small" 0.3 ns into a
CLK edge, rising or falling, at any corner. With ``set ngdebug`` ngspice
reported a NaN at the deck's first free node (VREF), which only shows that the
NaN had spread through the whole solve.

Attempt 1, in the first cut: estimated pin wire loads, method=gear,
reltol=1e-4 and a maximum step of 5 ns. The sign-off passed, but the supply
bench at typ still failed with ``tran 10n`` or ``tran 20n``, and the supply
bench at slow_cold failed at 1.01 us on the first extracted core.

Attempt 2: abstol, rshunt, cshunt, vntol, KLU, trapezoidal integration,
reltol=1e-3 and 2 fF on every net inside the sequencer, one at a time. Each
moved the failure to another run or edge without removing it.

Attempt 3: every PSP evaluation was logged with its node voltages and Newton
iteration, which showed the same sequence at every failure:

- ngspice puts a time point at each corner of the CLK pulse. After the corner
  at the start of an edge it steps 0.1 ns, then 0.2 ns, and then tries 0.4 ns,
  from 0.3 to 0.7 ns into the edge. Within this step CLK crosses the clock
  gate's threshold, and the clock gate, the gated clock and the clock
  inverters of the flops all switch.
- The kit's PSP 103 model asks ngspice for no voltage limiting. After three
  iterations the clock gate's CLKBB node stood at -2.1 V, and the iterate then
  wandered between a few volts and a few tens of volts. ngspice allows at
  least 100 iterations on a transient time point (itl4=5 and itl4=10 both gave
  101), so the iterate has time to run away. Over 36 runs of the unchanged
  benches at the four corners, on the schematic and on the extracted core, 67
  of 626 such 0.4 ns steps did not converge, and 6 of 949 steps of 0.25 to
  0.35 ns. None of 5331 steps of about 0.2 ns or less across the middle of an
  edge failed, and none took more than 17 iterations.
- In some of the failed steps the iterate passed 1 MV. There PSP's source or
  drain junction current evaluates to NaN (a single sg13_lv_nmos gives a
  finite current with its drain 1.2 MV below its bulk and a NaN at 3 MV).
- After a failed step ngspice retries with an eighth of the step, but it
  starts from the last iterate and not from the last accepted point. With a
  NaN in it every retry fails until the step reaches its minimum.

Whether a run failed therefore depended on whether one of its unconverged
steps happened to reach the NaN, which is why the options of attempt 2 only
moved it. The runs that passed had unconverged steps too, for example one in
the supply bench at typ with ``tran 5n``.

Fix: the benches make CLK from two pulse sources in series, each carrying half
of every edge, which gives the same waveform with a corner at the middle of
each edge. No step across the clock gate's threshold is then longer than
about 0.2 ns. In the 42 runs of the wake and supply benches that were logged
with it, no time point failed to converge, and they took 4% to 16% fewer Newton
iterations than the same runs without it. benches/seq_cells.sp builds its
clock the same way (three unconverged time points before, none after). A new
bench that clocks the sequencer on transistors must do the same, or bound the
step across its clock edges in another way.

Maximum step of 5 ns, 10 ns and 20 ns, outside CI, on the extracted core at the four
corners of the specification: the 5 ns runs are those of the sign-off run and of
make corners; for 10 ns and 20 ns, two clones of commit 5a7227b had ``tran 10n`` or
``tran 20n`` in benches/wake.sp and benches/supply.sp and each ran
``signoff sim signoff/soutia.toml wake supply -j 1`` on 2026-12-25. All 16 runs ended
without an error, and the rows moved by little:

.. list-table::
   :header-rows: 1

   * - Figure, worst corner
     - 5 ns
     - 10 ns
     - 20 ns
   * - settling at READY, fast_hot
     - 0.001052%
     - 0.001052%
     - 0.001052%
   * - peak VREF current while clamped, fast_hot
     - 4.102 uA
     - 4.107 uA
     - 4.107 uA
   * - VREF charge at sleep entry, slow_hot
     - 0.8388 pC
     - 0.8383 pC
     - 0.8379 pC
   * - power-down current, fast_hot
     - 0.5655 uA
     - 0.5675 uA
     - 0.5720 uA
   * - active current, typ
     - 85.29 uA
     - 85.30 uA
     - 85.31 uA

Operating point of two Monte Carlo dies
---------------------------------------

The first run of make mc (commit 5a7227b, 2026-12-25, 1562 s with 7 simulations at
once) lost two dies at slow_cold, samples 1 and 69, before the wake began: dynamic
gmin stepping, true gmin stepping and source stepping all failed, the transient
operating point stopped with "timestep too small", and every node, VREF first, was a
NaN. Their yield was 98 of 100 (failure rate at most 6.16% at 95% confidence); the
other 98 dies and all 100 at slow_hot met settling and bandwidth. A transient from
zero instead of an operating point (``tran 1n 450n uic``) ran through for both dies
and left them asleep, so the failure lies in the solve and not in the circuit.

Attempt 1: benches/mc.sp gave ngspice the sleep state as a starting guess, with
``.nodeset`` on BP, VOUT, IIN, the tail, n1 and n2. An ``op`` of each of the 200 dies,
run outside the command, then converged, the two by source stepping. The second run
of make mc (commit bbd5f89, 1404 s with 8 at once) still lost sample 69 at slow_cold
(yield 99 of 100, failure rate at most 4.66%): the transient's operating point does
not take the same path as ``op``, and source stepping failed there.

Attempt 2: the transient operating point of sample 69 alone, with ``gminsteps=100``,
``srcsteps=100``, both, or ``itl1=500``: each failed as before.

Cause and fix: ngspice first tries a plain Newton solve from zero. PSP 103 asks for
no voltage limiting, as in the failure at the clock edges, and for these two mismatch
draws that first solve ran away, after which neither gmin nor source stepping
recovered. ``.option noopiter`` skips that first solve and starts with gmin stepping.
With it the transient operating points of all 200 dies (``tran 5n 20n``, run outside
the command) converged by dynamic gmin stepping, with or without the starting guess,
and the 198 that converged before moved by at most 37 uV. benches/mc.sp now has
``noopiter`` and no starting guess. The wake and supply benches, which run no
mismatch, converge at the four corners without it and are left as they are. The
third run of make mc is the one in doc/montecarlo.md: commit 61676a9 (the uncommitted
change that its record names was an edit of doc/wake_waveforms.md alone), 1421 s with 8
at once, 100 of 100 dies at each corner met settling and bandwidth (failure rate at most
2.95% at 95% confidence), and no die's simulation failed.

Comparisons in ngspice control blocks
-------------------------------------

Inside .control, ``<`` and ``>`` are output redirections. An early operating-point
guard written with them created files instead of comparing, and the figure was
printed anyway. The benches use ``lt``, ``gt`` and ``and``.

DC gain below the plan
----------------------

The plan budgets more than 60 dB of open-loop gain so that the transimpedance error
stays below 0.1%. The first cut has 57 dB at typ and 56 dB at slow_hot (make size),
an error of 0.14% to 0.16%. The transimpedance row allows 98 to 102 dBOhm, so the L of 1 um that holds the mirror pole and Cgs6
stays and the miss is noted here.

Sequencer sleep current above the plan
--------------------------------------

The plan budgets 0.2 uA for the sequencer in power-down. The supply bench measures
0.50 uA at fast_hot (idd_pd_seq_ua in the sign-off run). A run of the same deck at
fast_hot with CLK stopped after its 35th edge left 0.25 uA, so half is the leakage of the 28 cells at 85 C and 1.32 V and half
is the clock gate's own latch toggling at 8 MHz. The power-down row is met at
0.56 uA against 2 uA, so the cells stay as synthesised.


Layout of soutia_core
---------------------

The drawing script met these while the core was brought to zero DRC errors and an
LVS match (`signoff run signoff/soutia_core.toml --only drc,lvs`):

- M1.b. A via's Metal1 pad, 0.155 um either side of the wire, sat between gate pads
  of 0.16 um on a bar of 0.15 um and left notches of 0.14 um. Bars and pads now
  share one half-height of 0.16 um.
- TM1.b. The FB tab on TopMetal1 left a notch 1.1 um below the corner of Cf's top
  plate. The tab now leaves flush with the plate's edge.
- TM1.a. The cmim PCell insets its top plate by 0.07 to 0.53 um, depending on where
  its via grid falls. The script reads the plate's edge from the PCell instead of
  computing it.
- pSD.b. Separate PMOS PCells 0.6 um apart left a pSD gap of 0.24 um. They are now
  0.8 um apart.
- LU.a. A wider input pair was more than 20 um from its one-sided well tie. The
  pair's well now has ties on both sides.
- LVS, VSS shorted to IIN. In one arrangement Rf's IIN riser and the clamp's VSS
  riser landed on the same track on Metal3. The clamp's substrate tie moved above
  the switches.
- LVS, extra devices. Mirror dummies with their gate on VSS and one side on n2 were
  kept as devices. They now have gate, source and drain on n2, so LVS drops them as
  shorted dummies. They stay in the extracted netlist and add their gate
  capacitance to n2, beside Cc's 1.4 pF.
- The PCells draw no gate contact, and Cnt.j forbids one over the active area, so
  the script draws its own gate heads outside it. ntap1 also draws a buried N layer,
  which sets the 4 um gap between the pair's well and the VDD well (NBL.d).

READY over a disturbed output after a PD pulse
----------------------------------------------

PD comes from elsewhere on the chip. In the first cut it reached the sequencer's
input inverter directly, and that inverter's output drove bias_en and every flop's
reset. A pulse that stopped part way up the supply left bias_en part way down. The
bias's pull-up and switch respond from about 0.8 V, while the flops reset only below
0.53 to 0.65 V (a slow ramp of RESET_B on one sg13g2_dfrbpq_1 at each corner). Single
pulses of 2 ns on the wake deck at typ, after READY, showed it. A pulse of 0.66 V
moved BP by 7.2 mV and VOUT by 2.3% with READY high. A pulse of 0.62 V lasting 20 ns
moved VOUT by 14.6% before READY fell.

Three attempts were run.

- A skewed receiver in soutia_bias (NMOS 4u/0.13u against PMOS 0.3u/4u) switched the
  bias only below 0.25 to 0.43 V, under the flops' threshold at every corner. It
  needs about 3 ns to switch, so at sleep entry the OUT-to-IIN gate closed before the
  OUT-to-VREF gate. OUT then charged IIN's 2 pF before both went to VREF, and the wake
  bench printed qref_sleep_pc of 1.03 pC at slow_hot against the 1 pC row. Dropped.
- A Schmitt input (soutia_pdin) in front of the sequencer, so that every PD decision
  is a full swing. Partial pulses below the Schmitt's rising threshold then moved
  nothing, and every pulse above it reset the count. But READY fell in the same
  nanosecond as the clamp and the sleep line started to move VOUT, and single-pulse
  runs at typ printed 10.8% of output error at time points where READY was still
  above VDD/2.
- Kept: the Schmitt input, with READY gated by the decision itself and the bias, the
  clamp and the counter acting on it two kit delay cells (sg13g2_dlygate4sd3_1) later
  on a falling edge. READY is then low before anything analog moves. The stock flow
  removed the two delay cells as buffers until they were marked dont_touch in
  flow/keep_delays.tcl.

- Mended after the first run of make glitch (single pulses of 0.55 to 1 VDD, 1 ps to
  20 ns flat, at typ, slow_cold and fast_hot, commit 3fc96af). A full-swing pulse of
  2 ns at typ lowered the decision for 0.8 ns, about the length of the two delay
  cells, so the delayed decision fell for only 0.3 ns. READY, gated by the decision
  alone, rose again for 0.2 ns before the flops' reset acted, while the short dip of
  bias_en had moved VOUT by 1.5%, and the run printed ready_off_pct of 2.98. The
  other 53 runs printed at most 0.0033%. READY now also waits for the delayed
  decision, so it stays low until the delay after PD falls again.
- Mended after the second run of make glitch (0.6 to 1 VDD, 1 ps to 20 ns, the
  three corners, commit eda4ff4). At slow_cold, pulses of 0.8 VDD for 0.6 ns and of
  VDD for 0.3 ns left a runt on the delayed decision that reset the clamp's flop
  and not READY's. The clamp closed under a high READY (ready_off_pct of 100.9) and
  stayed closed, since the counter holds once READY is set. The other 88 runs
  printed at most 0.0033%. The flop behind READY now holds the bias on and the
  clamp open while it is set, and READY is set only with the clamp's flop set. A
  partial reset then either leaves the output alone under READY or clears READY
  and runs the count again.

make glitch at cf6e70b (90 runs: 0.6, 0.65, 0.7, 0.8 and 1 VDD, flat for 1 ps, 0.3,
0.6, 1, 2 and 20 ns, at typ, slow_cold and fast_hot) printed a largest ready_off_pct
of 0.000027. 50 pulses restarted the wake, and in the other 40 READY dipped for at
most 2.3 ns while BP moved by less than 0.1 mV.

The wake bench now applies pulses of 0.5, 0.6 and 0.7 VDD and a full-swing pulse of
3 ns with READY high and 4 uA flowing, and the project's row ready_over_glitches
holds the output error while READY is high to 1%. At 3fc96af it printed 0.07 to
0.38% at the four corners (`signoff sim` of the wake bench at every corner); the
largest value is the 4 uA output still settling when the first pulse arrives.

Operating point with the Schmitt input
--------------------------------------

With soutia_pdin and the routed sequencer in the macro, the wake deck at slow_cold
stopped at its first operating point ("Transient op failed, timestep too small")
after the first plain Newton solve and both gmin steppings. The same deck with
`.option noopiter`, which goes straight to gmin stepping, found the sleep state, as
in the Monte Carlo bench. The wake and supply benches carry the option.

Setup slack of the PD path to READY
-----------------------------------

Once READY was gated by the PD decision, the flow bench printed a setup slack of
-50.3 ns. The path from PD to READY had the tenth-of-a-period bound of every PD path
and also READY's output delay of half a period, which is meant for its flop. The
constraint file now bounds PD to READY by both together, and the bench printed
10.2 ns.

Planted fault missed while two drawings ran at once
---------------------------------------------------

.ci/run on a clean clone of 27bc51d ended SIGNOFF FAIL: cf_side_typo was not caught,
although it was at 55c6347. signoff builds the planted faults side by side, and both
layout faults ran make layout at the same moment. The kit's PCell library writes its
preprocessed modules into the temporary folder under fixed names and removes them
after loading, so one klayout run lost the module rfpmos_code_pre.py to the other. klayout
printed the error and exited 0 without drawing, make layout went on with the old,
unpatched drawing in the fault's copy, and the stability row passed on it.

Fix: make layout gives each klayout run a temporary folder of its own, removes the
drawing first and fails unless klayout wrote a new one. `make layout KLAYOUT=true`
(a klayout that draws nothing and exits 0) now stops with "klayout drew no
build/layout/soutia_core.gds".

Bias source slammed at every wake
---------------------------------

In sleep the pull-up held BP at VDD while the chip's sink pulled IBIAS to 0 V. At wake
the power-down switch joined the two, and about 1.5 pF of gate (MB, M5 and M7) drove
the pin from 0 V to 1.14 V in 0.3 ns. The sink's channel charge and the kick on its
gate gave a peak of 286 uA in the wake bench at typ, and 320 uA in a deck of the bias
alone.

Fix: MB's drain stays on IBIAS and its diode closes through a 100 kOhm rppd gate
resistor, with the power-down switch on BP's side of it. At wake the pin can only
receive what the resistor passes, at most VDD over 100 kOhm, and settled the resistor
carries no current, so IBIAS sits at BP. The sign-off run of 9abbe58 printed peaks of
11.2 to 12.6 uA over the four corners, and the project's row wake_ibias_current holds
them at 20 uA. A precharge of the pin in sleep was not taken, because the chip's sink
pulls the pin to 0 V whatever the macro does, nor a slow switch, whose RC would spread
over the corners.

Singular matrix with the gate resistor
--------------------------------------

With the gate resistor, the first Newton step of an operating point finds the
resistor's segments floating together with IBIAS, since no current flows in it. ngspice
warned of a singular matrix, and the model bench's runner counts that warning as a
failure, so the model bench at typ failed on cb7b529.

Fix: `.nodeset v(ibias)={vdd-0.4}` in the ac, follower and model decks, which start
the pin near its operating point. Once the bypass across the gate resistor was added (below, "Bias line
settling after the clamp opened"), the nodeset was taken out of the ac, follower and
model decks, and these benches ran at all four corners with no singular-matrix warning
on a copy of 32cf882. make corners on fb69efb then stopped the follower bench at
slow_hot_fast_passives, with 2 pF and with 4.5 pF, on "singular matrix: check node
xdut.net_3_45_34_55", a node of the extraction. The nodeset went back into the five
decks, and `signoff sim char/corners.toml follower --corner slow_hot_fast_passives,typ
--at cpd=2p,4.5p` then printed 56.3 to 68.4 deg.

Mirror dummies and Cf's plate on the high-impedance nodes
---------------------------------------------------------

The extraction of the first drawn core showed 13.2 fF from IIN to VSS through Cf's
Metal5 bottom plate, and the mirror's end dummies with gate, source and drain on n2,
the Miller node. Cf is now drawn with its top plate on IIN and its Metal5 plate on FB,
and the dummies are off devices with gate and outer stripe on VSS, listed in
soutia_amp as xm4d_l and xm4d_r. `signoff run signoff/soutia_core.toml` on b8cb11b
extracted 7.8 fF from IIN to VSS and 10.3 fF from FB to VSS, and the core's phase
margin moved from 62.95 to 70.49 deg to 63.03 to 70.55 deg.

Sequencer above soutia_afe too large
------------------------------------

The first floorplan of the macro stacked the sequencer's block on top of soutia_afe.
With soutia_afe at 139.1 um by 70.4 um that gave about 18,000 um2 against the 15,000
um2 budget. Fix: a tall and narrow sequencer block (32.2 um by 51.7 um, its own power
grid and pins on its east edge) beside soutia_afe, and Rg moved under the bias's
devices, which narrowed soutia_afe to 119.7 um.

Integrator's global routing failed at CLK and READY
---------------------------------------------------

Magic makes a LEF pin of the whole tile under a label, so each pin on the top edge
was a Metal2 column about 58 um long that reached under the macro's blockage, and the
stock flow's global router stopped with GRT-0116 at CLK and READY. Fix: the last 2 um
of each top pin is on Metal4, alone under its label.

Integrator's macro placement failed
-----------------------------------

The stock flow runs its macro placer after MACRO_PLACEMENT_TCL, with the platform's
halo of 40 um, and stopped with MPL-0006 on a top of this size. Fix: MACRO_PLACE_HALO
of 2 um by 2 um in flow/integrate/.

Small pads in the macro's via stacks
------------------------------------

A 1 by 1 via_stack of the kit from Metal2 to Metal5 leaves Metal3 and Metal4 pads
below the minimum area (M3.d, M4.d). Fix: the macro's wires use the drawing module's
via, which adds a pad on every level.

Supply pins on a part of each strap
-----------------------------------

Every via stack splits a TopMetal1 strap into separate tiles in Magic, and only the
labelled tile became a LEF pin. Fix: each stretch of strap between vias carries its
own label.

Time reversal in the sequencer's bench around the model
-------------------------------------------------------

Once the model was fitted to the drawn soutia_afe, the sequencer's bench around the
model stopped at every corner but slow_cold with "time reversal in Icarus Shim VPI" at
a PD rising edge (4.0, 10.55 or 12.8 us). ngspice rejected a step a few ps behind a
time at which the shim had already run Icarus, which cannot go back. A step bound of
2 ns or 0.5 ns on the tran line only moved the failure to another PD edge. Fix: the
bridge from the logic to the analog side drives 200 ps edges instead of 50 ps, close
to a cell's edge into a long wire. `signoff sim signoff/soutia.toml rtl` then passed
at all four corners with 34 checks and no failure.

Plain clock source stopped a wake
---------------------------------

With CLK from one pulse source with 1 ns edges and ngspice's own step control, 15 of
16 wake runs at four corners and four phases of CLK ran, and fast_hot at a phase of
0.5 stopped with "Timestep too small" at 572.5 ns, the start of the first rising CLK
edge after PD fell. An idle source that placed a time point in the middle of every CLK
edge did not cure that run. Fix: a step bound of 0.2 ns on the tran line, with which
all 16 runs of make clock ran, at about three times the run time (doc/clock.md).

Follower margin read from peaking
---------------------------------

The first follower bench estimated the margin from the closed-loop peaking with a
second-order model. Where nothing peaked it printed 65.53 deg by construction, and at
slow_cold it read 56.35 deg where the loop gain gives 60.3 deg. Fix: a Tian probe at
the input pair's IIN gates, cut off to a port of their own in a copy of the extracted
netlist, so that the row judges the loop gain itself.

Step bound of a fifth of the edge on the flat extraction
--------------------------------------------------------

make clock first ran the flat extraction of the macro with the plain CLK source and a
step bound of a fifth of the edge (0.2 ns on 1 ns edges, 0.1 ns on 0.5 ns edges), on
commit d1ea7c8. slow_cold with 1 ns edges at phase 0.5 stopped with "Timestep too small"
at 948.03 ns, in the middle of a rising CLK edge (trouble with node clk). No recorded run
of the hierarchical netlist had failed with 0.2 ns steps. Copies of that run's deck cut at 1.2 us went
through the same edge with 0.15 ns and with 0.1 ns. A Schmitt stage at CLK (a second
soutia_pdin in front of the sequencer) was tried on the hierarchical wake deck at
fast_hot, phase 0.5, without any step bound. It stopped with "Timestep too small" at
5.64 us, while the same deck without the stage ran to its end, so the stage was not
taken. Fix: the bound is a tenth of the edge (doc/clock.md).

Plain-clock runs stopped by the bench's time limit
--------------------------------------------------

The runs with 0.5 ns edges and a 0.05 ns bound take more than 30 minutes each on the
flat extraction, the time that signoff gives a bench run by default, and the first runs
at typ and slow_cold were stopped without a figure. Fix: char/clock.toml runs the same
deck as its own bench, macro_clock, with 150 minutes a run.

LEF blockage and supply pins
----------------------------

Painting Magic's obstruction layers over the outline before `lef write -hide` left the
LEF unchanged, and renaming the flattened children failed on the read-only cells, so the
strap pieces at the vias stayed out of the pins. Fix: layout/soutia_lef.tcl flattens
every child in place in memory, replaces each strap's TopVia1 by TopMetal1 over the
strap's labelled span, and paints a 0.01 um dot of every metal at two corners of the
outline, so that `-hide` blocks the whole outline. The GDS is not changed. Magic's
`setlabel layer` returned a shorter list than `setlabel text`, so each strap label is
checked to sit on TopMetal1 instead.

Buffer on VOUT with the inout stub
----------------------------------

With the stub's VOUT inout but the integrator's top port VOUT an output, the stock
flow's port buffering still put an sg13g2_buf_1 between the macro's VOUT and the port.
With the top's analog ports inout, no buffer was put in, even with the old stub. Fix:
the integrator's top brings IIN, VREF, VOUT and IBIAS out as inout, as a chip's top must,
and the datasheet says so.

Repair after global routing on inout pins
-----------------------------------------

Once the analog pins were inout, the stock flow stopped after global routing with
RSZ-0074 ("found route to 2 pins, expected 1") on the net of each, because an inout
macro pin is counted both as the net's driver and as a load. Fix: the integrator's run
sets SKIP_INCREMENTAL_REPAIR = 1. Port buffering and the repair after placement still
run on every net, so integrate_analog_cells still sees a buffer on an analog net.

Relay flops inside the wider macro
----------------------------------

After the OUT-to-IIN gate widened, the macro grew by 3.06 um, and the integrator's run
in .ci/run on a clean clone of 5817d9b stopped with DPL-0033, because the east relay
stages were fixed at x 215.52 um, under the macro's halo. Fix: flow/integrate/relay.tcl
places the east stages 5 um beyond the macro's right edge, read from the placed macro.

Bias line settling after the clamp opened
-----------------------------------------

With 2 pF on the bias line, IBIAS was still 52 to 101 mV from its settled voltage when
the clamp opened (wake bench on 4d2ee1d's bias with the new fixture), because the line's
capacitance sat on MB's diode behind the 100 kOhm gate resistor. A smaller resistor alone
(30 or 10 kOhm) let 26 to 101 uA into the chip's sink with no line capacitance, and a
0.5 pF capacitor from BP to the pin left 46 to 160 mV at the release. Fix: a replica of MB
(xmd) detects the line within about 0.3 V of its working level and closes a bypass across
the gate resistor, now 65 kOhm. On the way there:

- With nothing holding the detector's output in sleep, the sleep operating point settled
  with the bypass on and the pin at 1.17 V, fed from BP's pull-up. xmd_p now holds it
  high in sleep.
- The detector's pull-down, switched by bias_en, kicked its output to 1.75 to 2.1 V, and
  xmd's gate carried the step to the pin (24.6 to 53 uA into the sink at fast_hot, no line
  capacitance). The pull-down became a 0.15 um by 5 um device, with about 50 fF on the
  output.
- A first detector, a NAND with its NMOS gate on IBIAS, tripped at 0.35 V at fast_hot,
  where the pin settles at 1.0 V, and the bypass then joined points 0.65 V apart
  (24.4 uA into the sink).
- The 50 fF device was drawn with its drain and gate swapped, and the bias's LVS caught it.
- The 0.15 um wide NMOS of the PCell widens at its ends, which left its stripe off the
  contact (M1.b, M1.d) and its gate head too close to the active area (Gat.d).
  layout/soutia_bias.py draws it from the PCell's real geometry.

These came from short decks of the bias and core that are not kept, apart from the
LVS and DRC runs. The wake bench's rows wake_ibias_settled and settling_after_ready now
hold the fix, and make ibias records the line from 0 to 10 pF (doc/ibias.md).

Photodiode value as a deck parameter
------------------------------------

Once the photodiode became `.param cpd`, the photodiode sweep could not echo its value
with `$&const.cpd_now`, because `$&` takes no plot prefix, and tests/test_sizesim.py
failed on `{cpd}`, which is no SPICE number. The sweep copies the value into the current
plot first, and the test reads the parameter.
