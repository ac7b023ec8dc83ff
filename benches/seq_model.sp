soutia seq_model: the sequencer in Icarus around the Verilog-A model, wake, sleep, stopped clock and PD glitches
.include benches/fixture.sp
.include circuits/soutia_pdin.spice

* ANALOG PART
* The fit_* parameters come from the model bench's fit of the extracted core and the
* bias, which soutia/rtlbench.py runs at the same corner just before this deck. The
* deck gives them no values of its own, so it cannot run on a stale fit.
.model soutia_fit soutia a0={fit_a0} p1={fit_p1} p2={fit_p2} rf={fit_rf} cf={fit_cf}
+ cin={fit_cin} en={fit_en} fc={fit_fc} vos={fit_vos} idd={fit_idd}
.csparam fit_rf={fit_rf}
nafe vdd 0 iin vref vout ibias bias_en clamp_en soutia_fit

* POWER-DOWN INPUT
xpdin vdd 0 pd pd_int soutia_pdin

* SEQUENCER
* Icarus runs soutia_seq inside benches/soutia_seq_cosim.sv. d_cosim takes the bits
* of each vector most significant first. The input bridge stands for a kit
* inverter at half the supply, the output bridge for a cell output behind its
* driver resistance.
abridge_in [pd_int clk] [pd_logic clk_logic] logic_in
asequencer [pd_logic clk_logic] [bias_en_logic clamp_en_logic ready_logic] sequencer
abridge_out [bias_en_logic clamp_en_logic ready_logic] [bias_en_drive clamp_en_drive ready_drive] logic_out
rbias_en bias_en_drive bias_en 2k
rclamp_en clamp_en_drive clamp_en 2k
rready ready_drive ready 2k
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model sequencer d_cosim simulation="ivlng" sim_args=["soutia_seq_cosim.vvp"] delay=100p
* The output edges are 200 ps, a cell's edge into a long wire. With 50 ps, ngspice
* rejected a step just after the shim had run on the fits of the drawn front end,
* and Icarus stopped on a time reversal.
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

* WIRE LOADS
cw_pd pd 0 20f
cw_clk clk 0 20f
cw_ready ready 0 10f
cw_bias_en bias_en 0 20f
cw_clamp_en clamp_en 0 20f
cready ready 0 5f

* CLOCK
* CLK rises through half the supply at 10.5 ns + k 125 ns. It stops low after
* edge 42 and starts again at edge 48, in the middle of the second wake.
* Each run is two pulse sources in series with half of every 1 ns edge, as in the
* wake bench, so that a time point falls in the middle of each edge.
vclk_run1 clk_s clk_run1_mid pulse(0 {vdd/2} 10.5n 0.5n 0.5n 62n 125n 43)
vclk_run1_mid clk_run1_mid clk_run2 pulse(0 {vdd/2} 10n 0.5n 0.5n 62n 125n 43)
vclk_run2 clk_run2 clk_run2_mid pulse(0 {vdd/2} 6010.5n 0.5n 0.5n 62n 125n)
vclk_run2_mid clk_run2_mid 0 pulse(0 {vdd/2} 6010n 0.5n 0.5n 62n 125n)
rclk clk_s clk 1k

* POWER-DOWN
* high from power-up, wake at 0.5 us, sleep at 4 us, wake about 1.3 ns before edge 37
* (4.6355 us), where the counts may come one edge late, sleep at 15.2 us
vpd pd_main 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 4u 0 4.001u {vdd} 4.6334u {vdd} 4.6344u 0
+ 15.2u 0 15.201u {vdd})

* PD GLITCHES
* after READY: 0.3, 0.5 and 0.7 of the supply for 5 ns, then full-swing pulses of
* 3 ns and 30 ns, each late enough for the sequencer to finish a wake that it causes
vpd_glitch pd_s pd_main pwl(0 0
+ 7.55u 0 7.551u {0.3*vdd} 7.556u {0.3*vdd} 7.557u 0
+ 7.8u 0 7.801u {0.5*vdd} 7.806u {0.5*vdd} 7.807u 0
+ 8.05u 0 8.051u {0.7*vdd} 8.056u {0.7*vdd} 8.057u 0
+ 10.55u 0 10.551u {vdd} 10.554u {vdd} 10.555u 0
+ 12.8u 0 12.801u {vdd} 12.831u {vdd} 12.832u 0)
rpd pd_s pd 1k

* PHOTOCURRENT
ipd iin 0 2u

.control
save v(vdd) v(pd_int) v(clk) v(bias_en) v(clamp_en) v(ready) v(vout) v(vref)
tran 1n 15.5u

* LIMITS
let vhalf = v(vdd)[0] / 2
let settle = 2n                     $ outputs follow a PD decision within this time
let edge_window = 2n                $ clamp_en and READY follow their CLK edge within this time
let near_edge = 5n                  $ a wake this close to a CLK edge may count one edge late
let expected_out = fit_rf * 2e-6    $ rf of the fit times the photocurrent
let failures = 0
let checks = 0

* CROSSINGS
* +1 where a signal rises through half the supply, -1 where it falls, at the later point
let points = length(time)
let t_after = time[1, points - 1]
let level = v(pd_int) gt vhalf
let pd_step = level[1, points - 1] - level[0, points - 2]
let level = v(clk) gt vhalf
let clk_step = level[1, points - 1] - level[0, points - 2]
let level = v(bias_en) gt vhalf
let bias_step = level[1, points - 1] - level[0, points - 2]
let level = v(clamp_en) gt vhalf
let clamp_step = level[1, points - 1] - level[0, points - 2]
let level = v(ready) gt vhalf
let ready_step = level[1, points - 1] - level[0, points - 2]
define crossings(step, direction, start, stop) floor(mean((step * direction gt 0) * (t_after gt start) * (t_after le stop)) * (points - 1) + 0.5)
let t_end = time[points - 1]

* SETTLED OUTPUT
* long after the first READY, with the same photocurrent as every later wake
meas tran out_settled find v(vout) at=3.99u
meas tran ref_settled find v(vref) at=3.99u
let settled = out_settled - ref_settled
let ready_error = abs(v(vout) - v(vref) - settled) / settled * 100 * (v(ready) gt vhalf)
let checks = checks + 1
if abs(settled / expected_out - 1) gt 0.02
  let failures = failures + 1
  echo "FAIL settled output $&settled V, expected $&expected_out V"
end

* PHASES
* Phase k runs from the k-th fall of the PD decision (0: power-up) to the next one.
* It is awake up to the next rise of the decision and asleep after it.
let wakes = crossings(pd_step, -1, 0, t_end)
let checks = checks + 1
if wakes lt 4
  let failures = failures + 1
  echo "FAIL $&wakes wakes, expected two from PD and one from each full-swing pulse"
end
let phase = 0
let t_start = 0
while phase le wakes
  let t_stop = t_end
  if phase lt wakes
    let next = phase + 1
    meas tran t_stop when v(pd_int)=vhalf fall=$&next
  end
  let t_sleep = t_start
  let asleep = 1

  * AWAKE
  if phase gt 0
    let t_wake = t_start
    let t_sleep = t_stop
    let asleep = 0
    if crossings(pd_step, 1, t_wake, t_stop) gt 0
      meas tran t_sleep when v(pd_int)=vhalf rise=1 td=t_wake
      let asleep = 1
    end

    * clock edges of this wake and the distance to the nearest one
    let edges = crossings(clk_step, 1, t_wake, t_sleep)
    let before = crossings(clk_step, 1, 0, t_wake)
    let near = 0
    if edges ge 1
      meas tran t_next when v(clk)=vhalf rise=1 td=t_wake
      let near = near + ((t_next - t_wake) lt near_edge)
    end
    if before ge 1
      meas tran t_previous when v(clk)=vhalf rise=$&before
      let near = near + ((t_wake - t_previous) lt near_edge)
    end
    let near = near gt 0
    let edge_4 = t_end + 1
    let edge_5 = t_end + 1
    let edge_16 = t_end + 1
    let edge_17 = t_end + 1
    if edges ge 4
      meas tran edge_4 when v(clk)=vhalf rise=4 td=t_wake
    end
    if edges ge 5
      meas tran edge_5 when v(clk)=vhalf rise=5 td=t_wake
    end
    if edges ge 16
      meas tran edge_16 when v(clk)=vhalf rise=16 td=t_wake
    end
    if edges ge 17
      meas tran edge_17 when v(clk)=vhalf rise=17 td=t_wake
    end

    * bias on at once and through the wake
    let checks = checks + 1
    if (t_sleep - t_wake) gt settle
      let t_check = t_wake + settle
      meas tran bias_level find v(bias_en) at=t_check
      let drops = crossings(bias_step, -1, t_check, t_sleep)
      if ((bias_level le vhalf) + drops) gt 0
        let failures = failures + 1
        echo "FAIL phase $&phase: bias_en not high through the wake from $&t_wake s"
      end
    end

    * clamp release on edge 4, or 5 near an edge
    let releases = crossings(clamp_step, -1, t_wake, t_sleep)
    let closes = crossings(clamp_step, 1, t_wake, t_sleep)
    let due = ((edges ge 5) + (edges ge 4) * (near eq 0)) gt 0
    let checks = checks + 1
    if ((releases gt 1) + (closes gt 0) + (releases lt due)) gt 0
      let failures = failures + 1
      echo "FAIL phase $&phase: clamp_en fell $&releases and rose $&closes times over $&edges edges"
    else
      if releases eq 1
        meas tran t_release when v(clamp_en)=vhalf fall=1 td=t_wake
        let on_edge = (t_release gt edge_4) * (t_release lt (edge_4 + edge_window))
        let late = near * (t_release gt edge_5) * (t_release lt (edge_5 + edge_window))
        if (on_edge + late) eq 0
          let failures = failures + 1
          echo "FAIL phase $&phase: clamp_en fell at $&t_release s, edge 4 at $&edge_4 s"
        end
      end
    end

    * READY on edge 16, or 17 near an edge
    let rises = crossings(ready_step, 1, t_wake, t_sleep)
    let falls = crossings(ready_step, -1, t_wake, t_sleep)
    let due = ((edges ge 17) + (edges ge 16) * (near eq 0)) gt 0
    let checks = checks + 1
    if ((rises gt 1) + (falls gt 0) + (rises lt due)) gt 0
      let failures = failures + 1
      echo "FAIL phase $&phase: READY rose $&rises and fell $&falls times over $&edges edges"
    else
      if rises eq 1
        meas tran t_ready when v(ready)=vhalf rise=1 td=t_wake
        let on_edge = (t_ready gt edge_16) * (t_ready lt (edge_16 + edge_window))
        let late = near * (t_ready gt edge_17) * (t_ready lt (edge_17 + edge_window))
        if (on_edge + late) eq 0
          let failures = failures + 1
          echo "FAIL phase $&phase: READY rose at $&t_ready s, edge 16 at $&edge_16 s"
        end
      end
    end

    * output while READY is high, up to the next wake
    let checks = checks + 1
    meas tran off_max max ready_error from=t_wake to=t_stop
    if off_max gt 1
      let failures = failures + 1
      echo "FAIL phase $&phase: output $&off_max % off its settled value while READY is high"
    end
  end

  * ASLEEP
  * every output in its sleep state once the decision has settled, and no edge after
  if asleep
    if (t_stop - t_sleep) gt settle
      let t_check = t_sleep + settle
      meas tran ready_level find v(ready) at=t_check
      meas tran clamp_level find v(clamp_en) at=t_check
      meas tran bias_level find v(bias_en) at=t_check
      let wrong = (ready_level ge vhalf) + (clamp_level le vhalf) + (bias_level ge vhalf)
      let moves = crossings(ready_step, 1, t_check, t_stop) + crossings(ready_step, -1, t_check, t_stop)
      let moves = moves + crossings(clamp_step, 1, t_check, t_stop) + crossings(clamp_step, -1, t_check, t_stop)
      let moves = moves + crossings(bias_step, 1, t_check, t_stop) + crossings(bias_step, -1, t_check, t_stop)
      let checks = checks + 2
      if wrong gt 0
        let failures = failures + 1
        echo "FAIL phase $&phase: $&wrong outputs not asleep $&settle s after PD rose at $&t_sleep s"
      end
      if moves gt 0
        let failures = failures + 1
        echo "FAIL phase $&phase: $&moves output edges while asleep"
      end
    end
  end

  let t_start = t_stop
  let phase = phase + 1
end

print wakes checks
print failures
.endc
.end
