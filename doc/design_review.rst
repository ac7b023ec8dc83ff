Design review
=============

The findings come from reading the specification and the plan before any design work
and working concrete cases through them (DR), from a second reading of the plan
(R2-1 and R2-2), from the first cut and its waveforms (R3-1 to R3-7), and from
reading the plan for the drawn core (R4-1 to R4-7). The table keeps each finding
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
