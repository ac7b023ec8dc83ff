Design review
=============

The findings come from reading the specification and the plan before any design work
and working concrete cases through them (DR), from a second reading of the plan
(R2-1 and R2-2), from the first cut and its waveforms (R3-1 to R3-7), from
reading the plan for the drawn core (R4-1 to R4-7), from reading the drawn core, the
model and the sequencer as they landed (R5-1 to R5-8), from reading the plan for
the hard macro and the second range with the offset trim (R6-1 to R6-9), and from
using the landed hard macro as a chip team would, in its own flow and testbench
(R7-1 to R7-11). R6-1 to R6-7 and R6-9 belong to the second range and the trim, which
are not built yet, so their tests come with those parts. The table keeps each finding
with its failing case, its severity, what changed and the test or run that covers
it. Where a case was simulated here, the run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - A small-signal bench on the whole macro linearises the sequencer at an
       undefined state. A clamped amplifier still lands inside the rows.
     - serious
     - Only wake and supply run the sequencer. The small-signal benches simulate
       soutia_afe (stab: soutia_core with soutia_bias) with bias_en and clamp_en held
       by kit inverters, and print no figure unless the clamp is off, the bias is on
       and the output stage draws within 25% of 68 uA (M5, M7 and MB less the 10 uA
       reference). The plan asked for M7 within 10%, but DIBL at 1.32 V puts M7
       about 12% above 60 uA at fast_hot, so a 10% gate would drop a working die.
       A clamped or unbiased amplifier is caught by the clamp and bias terms.
     - The operating-point guard in ac, noise, offset, lin and stab. pytest
       ``tests/test_benches.py`` holds the clamp on, then the bias off, and the ac
       bench must print no figure.
   * - DR-2
     - With CLK running in power-down, eight flops in reset burn their clock energy,
       about 2 uA at fast_hot against the 2 uA limit.
     - serious
     - sg13g2_lgcp_1 is instantiated in the RTL and stops the clock before every flop
       while PD is high.
     - supply.idd_pd_ua at fast_hot with CLK running, with the sequencer's share
       printed (idd_pd_seq_ua). ``make rtl-sim`` counts flop clock edges in sleep and
       checks edges 4 and 16.
   * - DR-3
     - p2 = 2.2 fc, the textbook rule, leaves about 48 deg once the feedback
       network's phase is counted.
     - serious
     - make size computes the margin from A(s) beta(s) with the mirror pair, the
       right-half-plane zero and p2 with Cgs6 in C1. The hand rule is p2 of at least
       4 fc.
     - pytest case with p2 = 2.2 fc, which must give less than 50 deg. stab.pm_deg at
       every corner, printed beside the hand figure by make size.
   * - DR-4
     - A clamp to VREF alone lets the waking amplifier push its 60 uA into VREF for
       four cycles and saturates the first stage.
     - serious
     - One clamp_en ties OUT to VREF and to IIN, so the waking amplifier is a
       follower of VREF and IIN is at VREF when the clamp opens.
     - wake.iref_peak_ua and the settling row. See the wake kick in the failure notes.
   * - DR-5
     - A short-channel input pair at slow_cold leaves the tail 0.11 V, and 4 uA
       takes VOUT to 0.89 V with rppd 11% high.
     - serious
     - Input pair with L of 1 um in weak inversion. M7 sized for a saturation
       voltage of at most 0.12 V.
     - make size's VSD5 and VSD7 lines at slow_cold with 4 uA. The function and
       nonlinearity rows at 1.08 V.
   * - DR-6
     - The mirror pole caps M3 and M4 near 5 um2, so the mirror adds about 1.7 mV of
       offset sigma.
     - minor
     - Budget corrected. make size uses the kit's mismatch coefficients.
     - The offset row, 30 samples at slow_cold and slow_hot.
   * - DR-7
     - Rf noise peaks at fast_hot and the pair's flicker noise is about 0.35 nA.
     - minor
     - Budget corrected to about 0.75 nA.
     - The noise row at every corner. rppd noise was checked in a standalone .noise
       run (40.4 uV over 1 MHz for 100 kOhm, 4kTR).
   * - DR-8
     - gm6/CL without Cgs6 puts p2 near 80 MHz instead of 45 MHz.
     - minor
     - Full p2 formula in make size.
     - DR-3's pytest case and the stability row.
   * - DR-9
     - PD is the only reset, so a power-up with PD low leaves READY and clamp_en
       arbitrary.
     - minor
     - PD must be high while VDD comes up, written in the port table.
     - The Icarus reset test (rtl.reset_unknowns), not built yet and listed pending.
   * - DR-10
     - A mismatch sample of the whole wake bench costs about 2 minutes, 120 CPU
       minutes for the offset row.
     - minor
     - An offset sample is an operating point of soutia_afe.
     - The CI time printed at the end of .ci/run.
   * - R2-1
     - In power-down nothing pulls M6's gate down. Cc and Cgs6 hold it, and M6 sinks
       tens of uA from VREF through the clamp, a current that idd_pd_ua does not count.
     - serious
     - NMOS pull-down on M6's gate, driven by a sleep line that soutia_bias makes
       from bias_en and passes through soutia_core. A run of the supply bench at
       typ before the pull-down was added measured 33.9 uA from VREF, with the VDD
       current unchanged.
     - The project's row powerdown_vref_current (supply.iref_pd_ua, at most 1 uA), with
       sleep entered from the awake state and no photocurrent.
   * - R2-2
     - The Monte Carlo yield at 1.08 V would come from the linear model, which has no
       headroom, slewing, clamp, bias wake-up or mismatch, so a die whose M5 leaves
       saturation still counts as good.
     - serious
     - make mc VDD=1.08 runs the whole macro's wake on transistors, with the
       extracted core, for 100 dies at slow_cold and at slow_hot, and judges
       settling and bandwidth die by die.
     - make mc and its record, doc/montecarlo.md.
   * - R3-1
     - tests/test_measure.py imported scipy, which requirements.txt did not list.
       CI passed only where scipy happened to be installed.
     - serious
     - requirements.txt lists every package that the project imports, and .ci/run
       installs them into a fresh environment under build/ without the machine's
       site packages.
     - .ci/run itself.
   * - R3-2
     - At wake M7 pushed up to 65 uA into VREF through the clamp for about 150 ns
       while M6's gate charged from the tail.
     - serious
     - The OUT-to-VREF gate follows the sleep line and opens with the bias. The
       amplifier wakes as a follower through the OUT-to-IIN gate. See the failure
       note on the wake kick.
     - The project's row wake_vref_current (wake.iref_peak_ua, at most 10 uA at
       every corner), and follower_stability for the follower's margin.
   * - R3-3
     - The wake and supply benches passed only by luck of the step control. A NaN
       appeared 0.3 to 0.4 ns into a rising CLK edge.
     - serious
     - See the failure note on the timestep at clock edges.
     - The wake and supply benches at every corner with the maximum step at 5 ns,
       10 ns and 20 ns, run outside CI on the extracted core, all without error,
       recorded in that note.
   * - R3-4
     - The sequencer draws 0.50 uA in sleep at fast_hot against its 0.2 uA budget.
     - minor
     - None. The power-down row is met with a wide margin.
     - supply.idd_pd_seq_ua, printed by the supply bench.
   * - R3-5
     - The DC gain is 56 to 58 dB against the 60 dB budget.
     - minor
     - None. The transimpedance error of 0.15% is far inside the row.
     - The transimpedance row and make size.
   * - R3-6
     - soutia/size.py holds the procedure, the circuit reader, the deck writers, the
       mismatch reader and the loop model in one file.
     - minor
     - Split by concern: the procedure and its report in soutia/size.py, the loop
       model in soutia/loop.py, the simulations in soutia/sizesim.py with their decks
       benches/size_passives.sp, size_circuit.sp and size_offset.sp on the shared
       bench fixture, and the circuit and mismatch readers in soutia/netlist.py.
       The simulated figures of make size now include the bench mirror's real
       current (10.5 uA at typ) and moved by up to 5%; the hand figures did not move.
     - Reading, and the pytest cases of each module.
   * - R3-7
     - A partial-swing PD pulse can disturb the bias while the count, the clamp and
       READY stay as they were.
     - serious
     - PD enters through a Schmitt input (soutia_pdin, thresholds 0.65 to 0.82 V
       rising and 0.38 to 0.56 V falling over the corners), so every PD decision is
       a full swing. READY is gated by that decision and falls at once. The bias,
       the clamp and the counter act on it two kit delay cells later, so READY is low
       before the output moves. While READY's flop is set it holds the bias on and
       the clamp open, so a pulse that resets only some flops cannot move the output
       under a high READY. A skewed receiver in the bias alone was tried first
       and missed the sleep-entry charge row (doc/failures.rst).
     - The project's row ready_over_glitches on the wake bench (pulses of 0.5, 0.6
       and 0.7 VDD and a full-swing 3 ns pulse, every corner), the sequencer's bench
       around the model (rtl.failures), and make glitch outside CI (single pulses of
       several heights and widths at typ, slow_cold and fast_hot).
   * - R4-1
     - A switch from M6's gate to the mirror diode leaves the wake kick near 55 uA,
       since the joined node still charges from the tail alone.
     - serious
     - Not used. The fix of R3-2 takes OUT off VREF once the amplifier is biased.
     - wake_vref_current at every corner.
   * - R4-2
     - Entering sleep, the clamp returns the charge of OUT and the ADC capacitor
       into VREF, where no bench looked.
     - serious
     - Inherent to a clamp to VREF. The wake bench enters sleep at 6 us with 4 uA
       flowing and prints the charge above the photocurrent that VREF then carries.
     - The project's row sleep_vref_charge (wake.qref_sleep_pc, at most 1 pC at
       every corner).
   * - R4-3
     - The input pair cannot share M5's N-well, since its bulk is the tail.
     - serious
     - The pair and its dummies sit in a well of their own on the tail, 4 um from
       the VDD well.
     - LVS in signoff/soutia_core.toml.
   * - R4-4
     - Counting the offset die by die would report 99% for a population that fails
       the 3-sigma limit.
     - serious
     - make mc judges settling and bandwidth die by die, prints the offset as the
       mean and 3 sigma of the dies, and prints the confidence bound beside the
       yield.
     - soutia/montecarlo.py with its tests, and the record in doc/montecarlo.md.
   * - R4-5
     - Two M3 and M4 fingers of 1.25 um against M6 units of 2.5 um would break the
       15 to 1 ratio.
     - minor
     - M3 and M4 have two fingers and M6 has 30, all of 1.25 um. The drawing script
       stops if the three finger widths differ.
     - LVS in signoff/soutia_core.toml.
   * - R4-6
     - A linear model reads 0% nonlinearity by construction.
     - minor
     - Linearity stays on the transistors' lin bench.
     - The nonlinearity row.
   * - R4-7
     - A clamped amplifier at 1.32 V lets M7 and M6 differ by about 5 uA.
     - minor
     - Part of R3-2. OUT is no longer pinned to VREF while the amplifier is biased.
     - wake_vref_current at fast_hot.
   * - R5-1
     - The follower's margin row could not fail. Where nothing peaked, the deck
       set the damping to 0.7071 and printed 65.53 deg whatever the loop did.
     - serious
     - benches/follower.sp, run by soutia/follower.py, cuts the extracted
       soutia_afe's input pair gates on IIN off to a port of their own and puts a
       Tian probe there, with the clamp and the bias on and 2 uA flowing. It
       prints pm_deg and crossover_mhz, and no figure where the loop gain does not
       cross 0 dB. `signoff sim signoff/soutia.toml follower` in a work tree at c83320f gave
       65.24, 60.35, 63.46 and 64.85 deg at typ, slow_cold, slow_hot and
       fast_hot. Scratch copies of the extracted core at typ, outside CI, gave
       57.10 deg with 3 pF more on OUT (a slower second stage), 62.08 deg with
       1 pF, and 50.45 deg with Cc halved. Doubling Cc raised the margin to
       74.5 deg at 4.44 MHz, as pole splitting predicts, so Cc doubled is not a
       slower amplifier in this sense.
     - follower_stability on the measured margin at every corner.
   * - R5-2
     - Every wake slammed the chip's bias source: IBIAS went from 0 V to 1.14 V
       in 0.3 ns and the bench sink's current peaked at 286 uA.
     - serious
     - MB's drain stays on IBIAS and its diode closes through a 100 kOhm rppd
       gate resistor, with the power-down switch on BP's side. The fixture has a
       0 V source in the bench sink's drain.
     - The project's row wake_ibias_current (wake.ibias_peak_ua, at most 20 uA at
       every corner).
   * - R5-3
     - An integrator's plain CLK pulse source with 1 ns edges stopped the whole
       macro's simulation with "Timestep too small".
     - serious
     - A step bound of 0.2 ns on the tran line. Without it, 15 of 16 runs of a
       plain-clock wake bench ran and fast_hot at a phase of 0.5 stopped. A time
       point in the middle of each edge did not cure that run, the bound did.
       The wake and supply benches now drive CLK from one pulse source with the
       bound, at about three times the run time.
     - make clock, 16 runs at four corners and four phases of CLK, all ran,
       recorded in doc/clock.md.
   * - R5-4
     - Cf's Metal5 bottom plate was on IIN, 13.2 fF to VSS.
     - minor
     - The top plate is on IIN and the bottom plate on FB. The extraction of
       b8cb11b has 7.8 fF from IIN to VSS and 10.3 fF from FB to VSS.
     - The extracted netlist and the stability row (63.03 to 70.55 deg in
       `signoff run signoff/soutia_core.toml` on b8cb11b).
   * - R5-5
     - The mirror's end dummies had gate, source and drain on n2, the Miller
       node.
     - minor
     - The dummies are off devices with gate and outer stripe on VSS, and
       soutia_amp lists them.
     - LVS and the stability row in signoff/soutia_core.toml.
   * - R5-6
     - The sequencer's bench around the model carried the typical fit as typed
       numbers.
     - minor
     - soutia/rtlbench.py fits the model on the extracted soutia_afe at typ in
       the same run and passes every parameter to benches/seq_model.sp. With the
       fitted Rf halved in a scratch run, the settled output halved.
     - rtl_bench, with the fitted a0 and Rf printed beside the counts.
   * - R5-7
     - The IBIAS pin's voltage was not stated (0.46 V at slow_cold).
     - minor
     - With the gate resistor the pin sits at BP once awake. The wake bench
       prints it (wake.vibias_v) and the datasheet gives it at each corner with
       the peak current at wake.
     - The datasheet's integration notes.
   * - R5-8
     - The stock flow's router could not reach the core's pins (FB on TopMetal1,
       three Metal2 pins at a 0.8 um pitch entering across their direction).
     - serious
     - Every signal pin of the macro is on Metal3 (right edge) or Metal4 (top
       edge), on a routing track, at least two tracks from its neighbour, with
       its last 2 um alone under the label. A top of three flops in
       flow/integrate/ places the macro from its LEF and routes it.
     - integrate_routing and integrate_connected (0 each) in
       signoff/soutia_macro.toml, and the LEF check there.
   * - R6-1
     - Range 2's noise at fast_hot is set by the amplifier's input noise over
       R2 (2.23 nA in all against 2.0 nA), not by R2 alone.
     - serious
     - Belongs to the second range, which is not built yet. The plan budgets the
       amplifier term and cuts the first stage's input noise by at least 14% at
       fast_hot.
     - range2_noise at every corner, with the second range.
   * - R6-2
     - Five trim bits cannot give both +12 mV of reach at slow_cold and a step
       below 1 mV at slow_hot, since the step follows gm1.
     - serious
     - Belongs to the offset trim, not built yet. TRIM[5:0] in two's complement,
       unit about 45 nA, at most 32 units flowing.
     - trim_range and trim_step at every corner, with the trim.
   * - R6-3
     - Latches that follow the raw PD decision pass a new RANGE under an open
       clamp on a 0.5 ns PD pulse, a 75% error while READY returns.
     - serious
     - Belongs to the second range. The latches are transparent only while
       bias_en is low.
     - The sequencer's bench and the wake bench pulsing PD after a mode change,
       with the second range.
   * - R6-4
     - Range 2 with Cf unchanged leaves 49.2 deg of margin at fast_hot (about
       47 deg at 16 uA).
     - serious
     - Belongs to the second range. Cf2 of about 1.06 pF is switched in with R2.
     - range2_stability with no photocurrent and at 16 uA, with the second range.
   * - R6-5
     - The range switch cannot be both 250 Ohm at slow_cold and within 50 fF on
       IIN.
     - minor
     - Belongs to the second range. The budget on IIN becomes 200 fF.
     - The extracted netlist and the range 2 rows, with the second range.
   * - R6-6
     - The core cannot stay as drawn once the DAC, R2 and Cf2 are added.
     - minor
     - Belongs to the second range and the trim. The core's schematic, pins, area
       and configuration change with them.
     - signoff/soutia_core.toml, with the second range.
   * - R6-7
     - No window was given for RANGE and TRIM against PD.
     - minor
     - Belongs to the second range and the trim. The datasheet will give the
       window from the latch closing on bias_en.
     - The sequencer's bench and the datasheet, with the second range.
   * - R6-8
     - With soutia_afe undrawn, the estimated wire loads would have to leave the
       schematics for LVS and the small-signal rows would see no wire between
       core and bias.
     - minor
     - soutia_afe is drawn and is the leaf of the stab and model benches. The
       wire-load capacitors are gone from the schematics, and only the pin wires
       are left to the macro, within 10 fF on IIN and 30 fF on VOUT.
     - signoff/soutia_afe.toml, and the macro's extraction in
       signoff/soutia_macro.toml.
   * - R6-9
     - With a 20% PTAT swing of a tail-tracking trim unit, a die trimmed by more
       than about 7.5 mV drifts past the 3 mV temperature row.
     - minor, inferred
     - Belongs to the trim. No change to the row. A unit that tracks gm1 is the
       designer's option.
     - trimmed_offset_temp, with the trim.
   * - R7-1
     - Magic's ``lef write -hide`` blocked only the bounding box of each layer's
       shapes. Metal5 was open in a 10 um band across the macro above the IBIAS wire,
       Metal4 over the analog pin wires, and each supply strap left 1.46 um pieces at
       its vias that were neither pin nor obstruction.
     - serious
     - layout/soutia_lef.tcl flattens a copy in memory, replaces the strap vias by
       plain TopMetal1 so that each strap is one pin, and adds a dot of every metal
       at two corners, so that the blockage is the whole outline on Metal1 to
       TopMetal1 less each pin and its spacing. The integrator's top gains a relay of
       flops fixed on every side of the macro, whose nets must go around it.
     - integrate_wires_over_macro in signoff/soutia_macro.toml (0). The same top with
       the old LEF routed 33 wires over the macro with no router violation.
   * - R7-2
     - The clamped follower fell to 50.2 deg at 4 pF and 48.3 deg at 4.5 pF
       (slow_cold), from the pole of the OUT-to-IIN gate with the photodiode.
     - serious
     - The gate's NMOS goes from 4 um to 16 um. The follower then keeps 57.0 deg at
       4.5 pF at slow_cold, and the main loop sets the photodiode limit (50 deg at
       5.24 pF, fast_hot).
     - stability_cpd_max and follower_stability_cpd_max at 4.5 pF, every corner. The
       planted narrow_follower_gate (the 4 um gate) fails the second. The pdcap bench
       of make datasheet sweeps both loops. Open: the wake bench with a 4.5 pF
       photodiode at slow_cold (fb69efb) gave 1.56% of output error while READY is high
       over its PD pulses, against 0.04% at 2 pF, so the wake's rows do not yet hold
       at the datasheet's largest photodiode. No row runs the wake there yet.
   * - R7-3
     - With the chip's line capacitance on IBIAS the bias loop through the gate
       resistor took 839 ns (1 pF) to 1604 ns (3 pF) to settle at slow_cold, past
       the clamp's release.
     - serious
     - A replica of MB closes a bypass across the gate resistor (now 65 kOhm) once the
       line is near its working level. The fixture gives the line 2 pF. IBIAS at the
       release moved from 52 to 101 mV off to at most 0.034 mV at 2 pF.
     - wake_ibias_settled and settling_after_ready at every corner, wake_ibias_current
       as before. make ibias swept 0 to 10 pF at three corners (doc/ibias.md), and
       both rows held up to 10 pF.
   * - R7-4
     - The 0.2 ns step bound had been run only on the hierarchical netlist with 1 ns
       edges, and a bound in ns does not scale with the edge.
     - serious
     - The rule is a step of at most a tenth of the CLK edge. A fifth stopped a run of
       the flat extraction (slow_cold, 1 ns, phase 0.5) at a CLK edge. A Schmitt stage
       at CLK, tried on the hierarchical netlist without the bound, stopped a run
       where the unchanged macro went through, so it was not taken.
     - make clock on the flat extraction, recorded in doc/clock.md. Every run with
       1 ns edges that ended met the rule. The runs with 0.5 ns edges take more than
       an hour each and did not end in this round, so the rule is open for them.
   * - R7-5
     - A stub with VOUT as an output let the stock flow's port buffering put a logic
       buffer on VOUT, and the integrator's run hid it with DONT_BUFFER_PORTS and
       set_dont_touch.
     - serious
     - layout/soutia.v is delivered with IIN, VREF, VOUT and IBIAS inout, the LEF
       gives them direction INOUT, and the integrator's top brings them out as inout
       ports without either setting. A top port declared output still got the buffer
       with the inout stub. The flow's repair after global routing stops with
       RSZ-0074 on nets that an inout macro pin drives, so the integrator's run skips
       it, and the datasheet says so.
     - integrate_analog_cells in signoff/soutia_macro.toml (0). The old stub with an
       output port and no DONT_BUFFER_PORTS gave 1.
   * - R7-6
     - doc/corners.md and the glitch record came from before the gate resistor and
       the drawn PD input.
     - minor
     - make corners and make glitch ran again on a clean clone of fb69efb. make glitch
       printed at most 0.000028% of output error with READY high in 90 runs. make
       corners met every row at every corner and crossing but the follower rows,
       whose bench stopped on a singular matrix at slow_hot_fast_passives without the
       IBIAS nodeset (see R7-8), now mended.
     - doc/corners.md and doc/glitch.md.
   * - R7-7
     - tests/test_follower.py tested only the netlist edit.
     - minor
     - The test runs the follower deck at typ on the schematic with the second stage
       at half its current, which must lower the margin by 8 deg or more (68.1 to
       55.7 deg), and with a larger photodiode.
     - tests/test_follower.py.
   * - R7-8
     - Integrators were not told about the ``.nodeset v(ibias)`` that the benches
       needed.
     - minor
     - The datasheet's section on simulating the macro gives the nodeset and its
       reason. The benches were run without it once the bypass was added, and the
       follower bench at slow_hot_fast_passives found a singular matrix in make
       corners, so they keep it.
     - The datasheet, and make corners with the follower bench at the crossings.
   * - R7-9
     - The mirror bench checks the drawn bias against a schematic copy of M7.
     - minor
     - None needed while soutia_afe's rows pass on its extraction.
     - soutia_afe's rows.
   * - R7-10
     - CI took 1355 s, with six configurations each using every core.
     - minor
     - make check gives soutia six cores, soutia_macro two and the drawn cells one each,
       and prints each configuration's run time.
     - .ci/run's printed times.
   * - R7-11
     - The VREF figures at wake were the benches' source behind 100 Ohm and 10 pF,
       not the pin; the datasheet showed 16881f4's circuit.
     - minor
     - README and datasheet name the condition and each run.
     - The datasheet's head.
