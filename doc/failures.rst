Design failures
===============

Each failure met while building the first cut, with its cause and the fix that
stands now.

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

The pull-down above holds M6's gate at VSS until wake. At wake M7 turns on within a
few ns, while the tail must first charge the first-stage output through Cc before M6
conducts. For about 150 ns M7's current goes through the clamp into VREF. The wake
bench prints it as iref_peak_ua (64.7 uA at typ in the sign-off run).
The kick ends more than 200 ns before the clamp opens, and the settling row is met at
every corner. We keep it and state it in the VREF port description, since a
reference with a high output resistance would move with it.

Bench mirror 16% high
---------------------

The bench NMOS mirror first had L of 1 um. With IBIAS about 0.3 V above the diode,
DIBL made it deliver 11.6 uA instead of 10 uA (a DC sweep of the mirror at typ), and the output stage had been
sized to 60 uA against that wrong reference. With an exact 10 uA, M7 carried only
51 uA. The bench mirror now has L of 8 um (10.4 uA at 0.7 V), and M7 and M6 went back
to the planned 30 and 15 units.

Timestep too small at clock edges
---------------------------------

The wake and supply benches stopped with "Timestep too small", always 0.3 to 0.4 ns
into a rising CLK edge, with CLK between 0.3 and 0.4 V, at any corner. With
``set ngdebug`` ngspice reports a NaN in the solution. The node that it names is the
first free node of the deck (VREF, or the bench mirror's diode when VREF was tied to
its source), so the NaN spreads through the whole solve and does not point at its
source. We have not found the device that returns it. The clock gate alone, driven
the same way, ran 160 edges without a failure.

Which corner and edge failed moved with every change of step control. Over the eight
wake and supply runs, abstol=1e-11, rshunt=1e12, cshunt, vntol, KLU, trapezoidal
integration and reltol=1e-3 each left one to three runs failing, and 2 fF on every
net inside the sequencer left three.

The CLK pin net had only the clock gate's input, a few fF, behind the bench's
1 kOhm. The macro now carries estimated wire loads from its PD, CLK and READY pins to
the sequencer (20 fF, 20 fF and 10 fF in soutia). With these, all eight runs of the
sign-off passed with method=gear and reltol=1e-4 alone. This is not a fix at the
cause. The supply bench at typ still failed with a maximum step of 10 ns or 20 ns
instead of 5 ns, so the benches keep 5 ns and any change to them must be run at all
four corners.

Comparisons in ngspice control blocks
-------------------------------------

Inside .control, ``<`` and ``>`` are output redirections. An early operating-point
guard written with them created files instead of comparing, and the figure was
printed anyway. The benches use ``lt``, ``gt`` and ``and``.

DC gain below the plan
----------------------

The plan budgets more than 60 dB of open-loop gain so that the transimpedance error
stays below 0.1%. The first cut has 57 dB at typ and 56 dB at slow_hot (make size),
an error of 0.14% to 0.16%. The transimpedance row allows 98 to 102 dBOhm, so we keep
the L of 1 um that holds the mirror pole and Cgs6 and note the miss here.

Sequencer sleep current above the plan
--------------------------------------

The plan budgets 0.2 uA for the sequencer in power-down. The supply bench measures
0.50 uA at fast_hot (idd_pd_seq_ua in the sign-off run). A run of the same deck at
fast_hot with CLK stopped after its 35th edge left 0.25 uA, so half is the leakage of the 28 cells at 85 C and 1.32 V and half
is the clock gate's own latch toggling at 8 MHz. The power-down row is met at
0.56 uA against 2 uA, so we keep the cells as synthesised.

