# Soutia

Soutia is a photodiode transimpedance amplifier hard macro for the optical front end
of a proximity and ambient-light sensor on IHP SG13G2. It converts the photodiode
current into a voltage above a 0.45 V reference with 100 kOhm of transimpedance and
more than 1 MHz of bandwidth, from a 1.2 V supply. A power-down pin stops every
analog current, and a small sequencer wakes the macro in a fixed number of clock
cycles, so that the output is settled when the LED pulse arrives.

Every block is drawn, and the macro is a hard macro with GDS and a LEF abstract. The
analog core (amplifier, feedback network and clamp), the bias and the PD input place the
kit's devices with klayout.db (layout/), and soutia_afe joins the core and the bias with
MB in line with the core's output row. The sequencer goes through the kit's stock
OpenROAD flow (flow/) into a block of its own size, and its routed netlist, clock-tree
buffers included, runs on the kit's cell transistors. layout/soutia.py places soutia_afe,
the PD input and the routed sequencer in a macro of 175.8 um by 75.2 um and draws the
wires between them. DRC and LVS are clean on every drawn cell and on the macro, every
analog row runs on the C-only extractions of soutia_afe and soutia_pdin, and the wake's
settling is also judged on the flat extraction of the whole macro. A small digital top
in flow/integrate/ places the macro from its LEF and routes every pin with the stock
flow. A Verilog-A model of the analog part (model/soutia.va) is fitted at each corner
from block simulations of the extracted soutia_afe and carries the sequencer's own
bench.

## Block diagram

```
  +--- soutia, 175.8 um by 75.2 um -------------------------------------------------+
  |                                        +--- soutia_afe ----------------------+ |
  |                                        |  [ soutia_bias ]--- BP, sleep ---+  | |
  PD --[ soutia_pdin ]--+                  |        ^ bias_en                 |  |---- IBIAS
  |                     v                  |        |                         v  | |
  CLK ----------->[ soutia_seq ]-- bias_en -------->+      +--- soutia_core ---+ | |
  |                routed block -- clamp_en ---------------->  Rf || Cf         | | |
  READY <---------      |                  |               |  amplifier, clamp | |---- IIN
  |                                        |               |  OUT      FB      | |---- VREF
  |                                        |               +---+--------+------+ | |
  |                                        |                   +--------+---------------- VOUT
  |                                        +-------------------------------------+ |
  +--------------------------------------------------------------------------------+
```

![soutia as drawn at ecd284a, before the wider OUT-to-IIN gate](doc/soutia_layout.png)

| Block | File | Contents |
|---|---|---|
| soutia_amp | circuits/soutia_amp.spice | PMOS-input two-stage amplifier, Miller Cc, sleep pull-down on M6's gate |
| soutia_fb | circuits/soutia_fb.spice | rppd Rf of 100 kOhm with a cap_cmim Cf across it |
| soutia_clamp | circuits/soutia_clamp.spice | gate from OUT to VREF on the sleep line, gate from OUT to IIN on clamp_en |
| soutia_core | circuits/soutia_core.spice, layout/soutia_core.py | amplifier, feedback and clamp, with OUT and FB as separate pins; drawn |
| soutia_bias | circuits/soutia_bias.spice, layout/soutia_bias.py | PMOS mirror from IBIAS, its diode closed through a 65 kOhm gate resistor and, once a replica of MB sees the bias line near its level, through a bypass across it; power-down switch, sleep line; drawn |
| soutia_afe | circuits/soutia_afe.spice, layout/soutia_afe.py | core and bias, OUT and FB as separate pins; drawn |
| soutia_pdin | circuits/soutia_pdin.spice, layout/soutia_pdin.py | Schmitt input on PD, so that the sequencer and the bias act on one full-swing decision |
| soutia_seq | rtl/soutia_seq.sv, flow/ | wake sequencer, routed by the stock OpenROAD flow into sg13g2 cells |
| soutia | circuits/soutia.spice, layout/soutia.py | the macro, which joins OUT and FB to VOUT; drawn |

## Layout of the macro

layout/soutia.py reads soutia_afe, soutia_pdin and the sequencer's routed GDS from the
flow (build/flow/), copies each into the macro with its own hierarchy and draws the
wires between them at coordinates that it computes. The sequencer's block is 32.2 um
by 51.7 um, 13 rows of 60 sites filled to 56% after the clock tree, with a power grid
of its own (flow/pdn.tcl: Metal1 rails, Metal4 and Metal5 straps, no ring) and every
pin on its east edge (flow/io.tcl). It stands at the left of the macro, the PD input
above it and soutia_afe to the right. A channel of Metal2 columns between them carries
the sequencer's lines, and bias_en and clamp_en cross to soutia_afe's top edge on
Metal3 tracks. Two TopMetal1 straps, VSS and VDD, run the height of the macro between
the channel and soutia_afe, and a chip's TopMetal2 grid drops its vias on them. The
sequencer joins them on its Metal5 straps and soutia_afe on Metal4.

![soutia_core as drawn at f235268, before the wider OUT-to-IIN gate](doc/soutia_core_layout.png)

Every signal pin lies on the boundary on a router's track, on a layer that the stock
flow routes and that enters the macro on its preferred direction, at least two tracks
from its neighbours. The tracks start at the macro's origin (Metal2 and Metal4 every
0.42 um, Metal3 and Metal5 every 0.48 um), so the macro must be placed on a multiple
of 0.42 um in x and 0.48 um in y; flow/integrate/ places it at (40.32, 30.24).

| Pin | Edge | Layer | Centre (um) |
|---|---|---|---|
| IIN | right | Metal3 | y 43.68 |
| VREF | right | Metal3 | y 46.56 |
| VOUT | right | Metal3 | y 49.44 |
| IBIAS | right | Metal3 | y 52.32 |
| PD | top | Metal4 | x 0.84 |
| CLK | top | Metal4 | x 35.70 |
| READY | top | Metal4 | x 36.96 |
| VSS, VDD | straps | TopMetal1 | x 40.48 to 42.68 and 44.32 to 46.52, full height |

IIN's wire from its pin to soutia_afe is about 7 um long, over 140 um from CLK and
the sequencer. make pex prints 0.61 fF on IIN and 0.94 fF on VOUT for the wires from
the pins to soutia_afe (budgets 10 fF and 30 fF).

signoff/soutia_macro.toml signs off the macro whole: DRC, LVS against circuits/ and the
sequencer's routed netlist, the LEF check, the area of 13,226 um2 against 15,000 um2, a
planted wiring slip in the channel that LVS must catch, and the rows in Results. Its
settling row runs benches/macro_wake.sp, the wake bench cut at 4 us with the two
half-edge clock sources, on the macro's flat C-only extraction with the sequencer's
cells, about 5 minutes a corner. The same deck with `plain=1` drives CLK from one pulse
source with the step bound to a tenth of the edge, which make clock runs outside CI
(doc/clock.md), because it takes several times as long.

The macro is delivered as its GDS, the LEF abstract (make lef), the Verilog stub
layout/soutia.v, the flat extraction (make pex) and the Verilog-A model. The LEF blocks
Metal1 to TopMetal1 over the whole outline apart from each pin and its spacing, gives
VDD and VSS as one TopMetal1 pin each over the strap's length, and gives IIN, VREF, VOUT
and IBIAS direction INOUT, as the stub declares them. They carry current both ways and
no logic drives them.

In the integrator's run (flow/integrate/, make integrate) a small top reads the stub,
drives PD from a flop, samples READY, and brings the analog pins out as inout ports,
with no DONT_BUFFER_PORTS and no set_dont_touch. A relay of flops fixed on every side
of the macro makes nets cross it. The run prints the router's violations, the pins
left open, the top's signal wires on Metal1 to Metal5 inside the macro's outline and the
cells other than the macro on the analog nets, each held at 0 by a row of
signoff/soutia_macro.toml. A top port declared output got a logic buffer on VOUT from
the stock flow's port buffering, whatever the stub said, and the flow's repair after
global routing stops with RSZ-0074 on nets that an inout macro pin drives, so the run
sets SKIP_INCREMENTAL_REPAIR = 1 (doc/failures.rst). The top's grid is the platform's
with TopMetal2 straps every 24 um, which drop their vias on the macro's TopMetal1
straps, and OpenROAD's check_power_grid finds both supply nets in one piece with the
macro on them.

## Results

.ci/run on a clean clone of 0338692 with an empty HOME on 2026-12-26 ended SIGNOFF PASS
for all six configurations, with every planted fault caught (six), and took 1014 s
(soutia 891 s on six cores, soutia_macro 596 s on two), while make clock and make glitch
shared the 8 cores. signoff/pending is empty. The figures below are from that run. Its
values.csv equals that of the run on ad772a8 (1681 s, with more runs sharing the cores)
but for the model's bandwidth error, which moved by less than 0.01 points once the IBIAS
nodeset was back in the model's decks. .ci/run on a clean clone of 3bc7b70, whose later commits change
documents only, gave the same values.csv in 933 s with nothing else running (soutia
816 s, soutia_macro 512 s), a little over the aim of 900 s. Worst is the worst
value over the corners that the row names. The corners are typ (tt, 1.2 V, 27 C),
slow_cold (ss, 1.08 V, -20 C), slow_hot (ss, 1.08 V, 85 C) and fast_hot (ff, 1.32 V,
85 C). The last column says what each row's bench simulated. signoff's status column
says "met on the schematic" for the rows of signoff/soutia.toml, because those benches
also hold the kit's inverter that drives bias_en and clamp_en, or the sequencer's routed
netlist, from their schematics. doc/datasheet.md was not made again from this run,
because make mc's run folder, whose offsets its histogram reads, was not at hand and make
mc was not rerun. Its head says which of its parts give the macro as it stands, from these
Results, doc/clock.md and doc/ibias.md, and which keep the run of 16881f4.

| Row | Limit | Worst | Where | Range | Extracted in the run |
|---|---|---|---|---|---|
| transimpedance | 98 to 102 dBOhm | 99.12 dBOhm | fast_hot | 99.12 to 100.85 | soutia_afe |
| bandwidth | at least 1 MHz | 1.51 MHz | slow_hot | 1.51 to 2.29 | soutia_afe |
| noise, 1 kHz to 1 MHz | at most 1.0 nA rms | 0.77 nA | fast_hot | 0.56 to 0.77 | soutia_afe |
| settling at READY, 2 uA | at most 1% | 0.00005% | slow_hot | 0 to 0.00005 | soutia_afe, soutia_pdin; sequencer's routed netlist |
| offset, mean and 3 sigma of 30 samples | within 15 mV | 10.57 mV | slow_cold | -9.25 to 10.57 | soutia_afe |
| active current | at most 120 uA | 84.4 uA | typ | | soutia_afe, soutia_pdin; sequencer's routed netlist |
| power-down current | at most 2 uA | 0.75 uA | fast_hot | | soutia_afe, soutia_pdin; sequencer's routed netlist |
| phase margin | at least 50 deg | 63.5 deg | fast_hot | 63.5 to 71.0 | soutia_afe |
| output at 4 uA after wake | 0.83 to 0.87 V | 0.847 V | typ | | soutia_afe, soutia_pdin; sequencer's routed netlist |
| output above VREF at 2 uA after wake | 158.9 to 251.7 mV | 180.8 mV | fast_hot | 180.8 to 220.6 | soutia_afe, soutia_pdin; sequencer's routed netlist |
| model bandwidth against the transistors | at most 10% | 1.32% | fast_hot | 0.65 to 1.32 | soutia_afe |
| sequencer's bench around the model, failures | 0 | 0 | typ | 34 checks | the model fitted to soutia_afe |
| reset test, unknown outputs | 0 | 0 | | RTL and routed netlist | none, logic |
| router violations of the sequencer's flow | 0 | 0 | | | none, flow |
| setup slack, slow and fast, 5% derate | at least 0 ns | 10.33 ns | | | routed sequencer |
| hold slack, slow and fast, 5% derate | at least 0 ns | 0.073 ns | | | routed sequencer |
| nonlinearity at 1.08 V (stretch) | at most 1% | 0.0025% | slow_hot | | soutia_afe |
| phase margin, 30 samples at 1.08 V (stretch) | at least 50 deg | 62.9 deg | fast_hot | 62.9 to 71.2 | soutia_afe |
| VREF current in power-down (own row) | at most 1 uA | 0.26 uA | fast_hot | 0.005 to 0.26 | soutia_afe, soutia_pdin; sequencer's routed netlist |
| peak current of the benches' VREF source while clamped at wake, 2 uA (own row) | at most 10 uA | 3.95 uA | fast_hot | 3.05 to 3.95 | soutia_afe, soutia_pdin; sequencer's routed netlist |
| peak current into the chip's sink at wake, 2 pF line (own row) | at most 20 uA | 11.7 uA | fast_hot | 10.4 to 11.7 | soutia_afe, soutia_pdin; sequencer's routed netlist |
| IBIAS at the clamp's release against settled, 2 pF line (own row) | at most 3 mV | 0.056 mV | fast_hot | 0.030 to 0.056 | soutia_afe, soutia_pdin; sequencer's routed netlist |
| output error from READY to 1 us after it, 2 uA (own row) | at most 1% | 0.00007% | slow_hot | 0 to 0.00007 | soutia_afe, soutia_pdin; sequencer's routed netlist |
| VREF charge at sleep entry, 4 uA (own row) | at most 1 pC | 0.85 pC | slow_hot | 0.69 to 0.85 | soutia_afe, soutia_pdin; sequencer's routed netlist |
| output error while READY is high over PD pulses (own row) | at most 1% | 0.35% | slow_hot | 0.04 to 0.35 | soutia_afe, soutia_pdin; sequencer's routed netlist |
| phase margin of the clamped follower, loop gain (own row) | at least 50 deg | 66.4 deg | slow_cold | 66.4 to 68.6 | soutia_afe, its input pair's IIN gates cut for the probe |
| phase margin with a 4.5 pF photodiode (own row) | at least 50 deg | 52.5 deg | fast_hot | 52.5 to 61.9 | soutia_afe |
| phase margin of the clamped follower with a 4.5 pF photodiode (own row) | at least 50 deg | 57.0 deg | slow_cold | 57.0 to 60.7 | soutia_afe, probed as above |
| settling at READY on the whole macro (signoff/soutia_macro.toml) | at most 1% | 0.025% | fast_hot | 0.011 to 0.025, typ, slow_cold, fast_hot | soutia, flat, the sequencer's cells included |
| router violations in the integrator's top (soutia_macro) | 0 | 0 | | | LEF, GDS and stub of soutia |
| pins left open in the integrator's top (soutia_macro) | 0 | 0 | | | LEF, GDS and stub of soutia |
| the top's wires on Metal1 to Metal5 over the macro (soutia_macro) | 0 | 0 | | | LEF, GDS and stub of soutia |
| cells other than the macro on the analog nets (soutia_macro) | 0 | 0 | | | LEF, GDS and stub of soutia |
| bandwidth of soutia_afe alone (soutia_afe) | at least 1 MHz | 1.51 MHz | slow_hot | 1.51 to 2.29, typ, slow_hot, fast_hot | soutia_afe |
| M7 copy against six times IBIAS (soutia_bias) | within 5% | 2.79% | fast_hot | -0.50 to 2.79, typ, slow_cold, fast_hot | soutia_bias |
| Schmitt hysteresis (soutia_pdin) | at least 150 mV | 218 mV | fast_hot | 218 to 286, typ, slow_cold, fast_hot | soutia_pdin |
| phase margin of the core alone (soutia_core) | at least 50 deg | 63.5 deg | fast_hot | 63.5 to 71.0, typ, slow_cold, fast_hot | soutia_core, with soutia_bias's schematic |

The offset's 3 sigma rose from 7.14 mV in the run of 16881f4 to 10.57 mV. The 30 samples
draw their mismatch by device, and the extraction of the wider OUT-to-IIN gate and the
bias's new devices numbers the devices differently. On the schematic the offset of 30
samples at typ did not change with the gate's width. make mc's 100 dies gave 9.64 mV at
slow_cold before these changes.

The areas are 13,226 um2 for the macro (at most 15,000 um2). The core is 98.9 um by
62.4 um and soutia_afe 119.7 um by 70.4 um. make pex was not run again in this round, so
the pin wires' 0.61 fF on IIN and 0.94 fF on VOUT are from the clone of f235268.

The wake takes the clamp off on the 4th and raises READY on the 16th rising CLK edge
after PD falls at every corner. make clock ran the wake of the flat extraction with a
plain CLK pulse source and a step bound of a tenth of the edge (doc/clock.md): all eight
runs with 1 ns edges ran and settled with the same counts, and the runs with 0.5 ns edges
did not end in this round. make ibias swept the bias line from 0 to 10 pF
(doc/ibias.md). make corners and make glitch ran again on a clean clone of fb69efb
(doc/corners.md, doc/glitch.md). In make corners every row was met at every corner and
crossing but the two follower rows, whose bench stopped at slow_hot_fast_passives on a
singular matrix. That clone lacked the IBIAS nodeset, which is now back in the decks, and
the follower bench then gave 65.4 deg (2 pF) and 56.3 deg (4.5 pF) there
(doc/failures.rst, "Singular matrix with the gate resistor").

make mc at 1.08 V on a clean clone of 983d1d8 met settling and bandwidth in 100 of 100
dies at slow_cold and at slow_hot, a yield of at least 97.05% at 95% confidence, with the
offset's mean and 3 sigma at -8.23 to 9.64 mV (slow_cold) and -8.08 to 9.25 mV
(slow_hot) (doc/montecarlo.md, 4135 s with 3 simulations at once). It predates the bias
line's detector and the wider follower gate and was not run again.
doc/wake_waveforms.md records what the wake's waveforms show beyond the printed figures.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| IIN | inout, analog | photodiode cathode, current into the macro; held at VREF by the loop. While clamped at wake it rises up to 0.30 V (typ) and 0.32 V (slow_cold) above VREF for about 100 ns (doc/wake_waveforms.md). Both the main loop and the clamped follower keep 50 deg of phase margin up to 4.5 pF at every corner (rows stability_cpd_max and follower_stability_cpd_max). At 4.5 pF the wake bench at slow_cold gave 1.56% of output error while READY is high over its PD pulses, above the 1% that the row holds at 2 pF (doc/design_review.rst, R7-2) |
| VREF | inout, analog | 0.45 V reference. While clamped at wake, a reference with 10 pF on VREF behind 100 Ohm, as in the benches, supplies at most 4.2 uA over every corner and crossing (make corners on fb69efb, doc/corners.md). That RC low-passes the pin's current with a time constant of 1 ns, so the pin's own peak is at least the source's and larger for shorter pulses; the benches do not measure it, and a reference without that decoupling must supply it. At sleep entry OUT and the ADC load return at most 0.86 pC into VREF (sign-off run of cf6e70b), which the benches' source supplied as a pulse of 134 uA for 10 ns at typ and 70 uA for 18 ns at slow_cold in the runs of doc/wake_waveforms.md. Asleep VREF carries the photocurrent |
| VOUT | inout, analog | VREF plus 100 kOhm times the photocurrent, drives the ADC's 1 pF sampling load |
| IBIAS | inout, analog | 10 uA drawn out of the macro by an NMOS mirror, stopped in power-down, through a bias line of 2 pF in the benches. Awake the pin sits at BP, 0.80 V at typ, 0.61 V at slow_cold, 0.66 V at slow_hot and 1.00 V at fast_hot. At wake MB charges the line through its 65 kOhm gate resistor until a replica of MB closes a bypass across it, and IBIAS is within 0.04 mV of its final voltage when the clamp opens (row wake_ibias_settled, at most 3 mV). make ibias held that row, the output after READY and the sink's current within 20 uA from 0 to 10 pF on the line (doc/ibias.md) |
| PD | input | power-down, active high, asynchronous, through a Schmitt input (0.65 to 0.82 V rising, 0.38 to 0.56 V falling over the corners). It must be high while VDD comes up. A pulse that crosses the rising threshold restarts the wake, and READY falls before the output moves |
| CLK | input | 8 MHz wake clock, may run in power-down |
| READY | output | rises on the 16th rising CLK edge after PD falls (17th where PD falls near an edge), falls at once when PD rises |

The clamp opens on the 4th rising CLK edge after PD falls.

## Use

```
make typ     # the whole macro on transistors at typical, the wake bench's figures
make check   # builds from source, runs pytest, the logic checks and signoff run
```

Those that simulate build what they need first (the sequencer's netlists and the drawn
cells). In this round make layout, lef and check ran in .ci/run on clean clones of
5817d9b, ad772a8 and 0338692, make integrate in the work tree at a593e03, make clock on a
clean clone of 1c8a3a9 (doc/clock.md), make ibias on dd87474 (doc/ibias.md), and make
corners and make glitch's command on a clean clone of fb69efb. make typ, size, pex, mc,
model, rtl and datasheet were last run in earlier rounds (Results names those runs
where their figures are used).

| Target | What it does and prints |
|---|---|
| `make typ` | `signoff sim signoff/soutia.toml wake --corner typ`: the wake bench's figures (clamp and READY timing, settling at READY, output at 2 and 4 uA, VREF current and charge, the output error over PD pulses) and its rows |
| `make corners` | every bench at every corner and at three crossings, from char/corners.toml, outside CI; prints signoff's table and writes doc/corners.md |
| `make mc VDD=1.08` | the whole macro's wake with mismatch, 100 dies at slow_cold and at slow_hot, outside CI; prints the yield with its 95% bound and the offset's mean and 3 sigma, and writes doc/montecarlo.md. CHAR_JOBS sets the simulations run at once |
| `make size` | the sizing procedure; prints each hand figure beside the simulated one at typ, slow_cold and slow_hot, and the device sizes |
| `make layout` | runs the sequencer's flow where its result is out of date, draws soutia_core, soutia_pdin, soutia_bias, soutia_afe and the macro soutia into build/layout/ and runs layout/check_rules.py on each (LU.b and the wide-line spacing rules); prints each rule's violations |
| `make lef` | the macro's LEF abstract build/lef/soutia.lef, written by Magic from a flat copy of build/layout/soutia.gds, with Metal1 to TopMetal1 blocked over the whole outline apart from the pins and each supply strap one pin |
| `make pex` | the C-only extractions of soutia_core, soutia_afe and the macro (`signoff extract`), then the capacitance of the wires from the IIN and VOUT pins to soutia_afe (soutia/pinwires.py) |
| `make integrate` | places the macro from its LEF and GDS in the small digital top of flow/integrate/ and routes it with the stock flow in build/integrate/; prints route_violations, unconnected_pins, wires_over_macro and analog_net_cells (soutia/integrate.py) |
| `make model` | compiles model/soutia.va with OpenVAF into build/model/ and runs the model bench at typ: the fitted parameters, both bandwidths, bw_err_pct and both run times |
| `make rtl` | builds the sequencer's netlists (`make rtl-netlists`: Yosys, the OpenROAD flow into build/flow/ and the transistor netlist) and runs every logic check: the Icarus bench on the RTL and both netlists, the check on the cells' transistors, and the bench around the model with the reset test; prints the counts of passed checks, failures and unknown outputs |
| `make datasheet` | doc/datasheet.md and its plots from the last `signoff run signoff/soutia.toml` (as make check leaves it) and from make mc's record and run folder build/mc, and fails with a message where either is missing; runs the overload, pdcap and track benches of char/datasheet.toml at every corner first |
| `make glitch` | single PD pulses of several heights and widths with READY high, at typ, slow_cold and fast_hot, from char/glitch.toml, outside CI; prints each run's figures |
| `make clock` | the wake of the macro's flat extraction with CLK from one plain pulse source and the step bound to a tenth of the edge, at the four corners, edges of 1 and 0.5 ns (CLOCK_EDGES) and phases 0 and 0.5 of CLK against PD (CLOCK_PHASES), from char/clock.toml, outside CI; prints each run's figures |
| `make ibias` | the wake bench with 0, 0.3, 1, 2, 5 and 10 pF on the bias line (IBIAS_LINE) at slow_cold, slow_hot and fast_hot, from char/ibias.toml, outside CI; prints each run's figures, recorded in doc/ibias.md |
| `make layout-plot` | the pictures of soutia_core and of the macro in doc/ |

The project needs `signoff`, the sign-off command, on PATH, with ngspice, OpenVAF,
KLayout, Magic (for the LEF), Yosys, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`,
and the IHP SG13G2 kit under `$PDK_ROOT`. The Python packages are in requirements.txt
(matplotlib for the datasheet's plots), which .ci/run installs into a fresh virtual
environment in build/venv. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that all that failed is on the list of open items, signoff/pending, which
CI prints. signoff/soutia_core.toml signs off the drawn core alone (DRC, LVS, its
phase margin at typ, slow_cold and fast_hot, and a planted layout slip),
signoff/soutia_pdin.toml the drawn PD input alone (DRC, LVS and the Schmitt input's
hysteresis at the same corners, from benches/pdin.sp), signoff/soutia_bias.toml the
drawn bias alone (DRC, LVS, and the current of a copy of M7 on BP against six times
IBIAS, from benches/mirror.sp), signoff/soutia_afe.toml the drawn front end alone (DRC,
LVS, and the bandwidth at typ, slow_hot and fast_hot), signoff/soutia_macro.toml the
drawn macro (DRC, LVS, the LEF check, the wake's settling at READY on its flat
extraction at typ, slow_cold and fast_hot, the integrator's run and a planted wiring
slip), and signoff/soutia.toml the macro's rows on the drawn leaves.

## Benches

Each bench is a plain ngspice deck in benches/, and the fixture that they share
(supplies, VREF, the bench's IBIAS mirror, the photodiode, the ADC load) is in
benches/fixture.sp. The small-signal benches simulate soutia_afe (stab with its Tian
probe between the separate OUT and FB pins, the others with both on VOUT) with bias_en
and clamp_en held by kit inverters, and print no figure unless the clamp is off and the
bias on. wake and supply run the whole macro, the Schmitt input and the routed
sequencer included, on transistors. CLK is one pulse source with 1 ns edges, as an
integrator drives it, and the tran line bounds the step to 0.2 ns, with which no run of
the hierarchical netlist has failed. On the macro's flat extraction a tenth of the edge
is needed (doc/clock.md and doc/failures.rst, "Timestep too small at clock edges"). The
fixture gives the bias line 2 pF (`.param cibias`) and the photodiode 2 pF (`.param cpd`),
which make ibias and the rows at the photodiode limit change. The wake bench
also applies PD pulses of 0.5, 0.6 and 0.7 VDD and a full-swing pulse of 3 ns with
READY high, and prints the largest output error while READY is high.

Four benches are commands rather than decks:

- follower (soutia/follower.py) measures the loop gain of the clamped amplifier as a
  follower of VREF, bias on and 2 uA through the OUT-to-IIN gate. That loop closes
  inside the core, so the command copies the core from signoff's netlist with the input
  pair's IIN gates on a port of their own and runs benches/follower.sp, whose Tian probe
  sits between IIN and that port. It prints the low-frequency loop gain, crossover_mhz
  and pm_deg, and prints no margin where the loop gain never crosses 0 dB.

- model (model/fit.py) simulates the extracted soutia_afe at the corner it is
  given (open loop broken between OUT and FB, the feedback admittance, noise and
  offset), fits the Verilog-A model's parameters, and runs the ac bench's fixture on
  the model and on the transistors. It prints the fitted parameters, both bandwidths,
  bw_err_pct and both run times.
- rtl (soutia/rtlbench.py) first fits the Verilog-A model as the model bench does, on
  the extracted soutia_afe at typ, and passes the fitted parameters to
  benches/seq_model.sp, which has no values of its own. It then runs the sequencer in
  Icarus through ngspice's d_cosim around that model and the Schmitt input (two wakes, a
  clock that stops, full-swing and partial PD pulses; clamp and READY edges, and the
  output within 1% of the fitted Rf times 2 uA whenever READY is high), and the reset
  test (benches/soutia_seq_reset_tb.sv, PD high from power-up, on the RTL and the routed
  netlist). It prints the fit's a0 and Rf, failures and reset_unknowns. make rtl-bench
  runs it through `signoff sim`, since the fit needs signoff's netlists.
- flow (soutia/flowcheck.py) runs flow/run.sh, the stock OpenROAD flow, in its own
  folder, takes the detailed router's violation count, and times the routed design
  with its parasitics at the slow and the fast corner, one corner a session, with 5%
  early and late derates.

Run times of one run at typ, one ngspice thread, while other simulations shared the
8 cores (`signoff sim` of each bench on 2026-12-25): ac, stab, noise, offset and lin
about 2 s each, wake 88 s, supply 99 s, model about 5 s, rtl 4 s, flow about 50 s.
With the 0.2 ns step bound of the plain clock source, wake took 419 s and supply 393 s
at typ on 2026-12-26, run side by side.
The supply bench carries a second copy of the sequencer on its own supply to give the
sequencer's share, and the logic dominates the device evaluation time.

## Sizing

`make size` (package soutia/) sweeps sg13_lv_nmos and sg13_lv_pmos in ngspice at
each corner and interpolates the gm/ID, current density and capacitance tables with
NumPy. pygmid was not used. Its wire loads are estimates at the macro's top level; it
does not read the extraction. The procedure keeps the classic rules (Cc above 0.22 of
the load, gm6 at least 10 gm1, mirror pole above 10 GB) with the load taken inside
the loop, phase margin computed from A(s) beta(s) with p2 of at least 4 fc, a
long-channel input pair and the kit's mismatch coefficients. The procedure and its report are in
soutia/size.py, the loop model in soutia/loop.py, the simulations in soutia/sizesim.py
with their decks benches/size_*.sp on the shared fixture, and the circuit and mismatch
readers in soutia/netlist.py. The simulated currents include the bench mirror's error
(10.5 uA out of IBIAS at typ).

## Documents

- doc/design_review.rst: the review of the plan, with the test or run that covers
  each finding.
- doc/failures.rst: design failures met here, with cause and fix, and the attempts
  behind each.
- doc/corners.md: every row at every corner and crossing, from make corners.
- doc/montecarlo.md: yield, offset and worst dies of the wake with mismatch, from
  make mc.
- doc/clock.md: the wake of the flat extraction with a plain CLK pulse source, from make
  clock, with the attempts that found the step bound.
- doc/ibias.md: the wake with 0 to 10 pF on the bias line, from make ibias.
- doc/glitch.md: single PD pulses with READY high, from make glitch.
- doc/datasheet.md: the datasheet, generated by make datasheet from the sign-off run
  and make mc's record, with its plots, and edited since where the macro changed (its
  head says which parts).
- doc/wake_waveforms.md: supply, reference and output waveforms through the wake and
  sleep entry at typ and slow_cold.
