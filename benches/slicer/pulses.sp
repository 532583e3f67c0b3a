* slicer output pulses over whole cycles of the log-law stimulus
.param freq=1k level=0.4 shape=0 phase=0
.param ibf=2n ibc=1n cycles=1
.param noise=0.4m noise_step=5u
.include stimulus.inc
.csparam pulse_period = {1/freq}
.csparam pulse_cycles = {cycles}
.csparam pulse_threshold = {vdd/2}
.csparam switch_low = {0.1*vdd}
.csparam switch_high = {0.9*vdd}
.csparam noise_rms = {noise}
.csparam noise_interval = {noise_step}
.csparam run_step = {1/(100*freq)}
.csparam run_tmax = {1/(1000*freq)}
* REF's drift is measured over the cycle from drift_from, once R and the comparator have followed
* the wave's first step: 0.2 of a period after the release, or up to 2 ms where that is under
* two periods.
.param drift_start = {0.051/freq + max(0.2/freq, min(2m, 2/freq))}
.param drift_stop = {drift_start + 1/freq}
.param hold_a = {drift_stop}
.param hold_b = {drift_stop + 1.021/freq}
.csparam drift_from = {drift_start}
.csparam drift_end = {drift_stop}
.csparam second_from = {hold_a + 0.021/freq}
.csparam second_end = {hold_b}
.csparam long_end = {drift_stop + 3.8/freq}

* STIMULUS
* IN is the log-law wave with the noise source in series. IN is held at the wave's cycle mean until
* the release at 5.1% of the period, and the wave starts there at the row's phase, so that the
* operating point puts REF and the replica node R near their periodic levels. The noise source
* stays at 0 V in nominal runs. In mismatch samples the control script gives it steps of fixed-seed
* white noise in windows around each expected edge.
VDD vdd 0 {vdd}
XWAVE wave loglaw freq={freq} level={level} shape={shape} phase={phase - 0.051}
VHOLDIN hold_in 0 pwl(0 1 {0.05/freq} 1 {0.051/freq} 0)
BSTART start 0 V = v(hold_in) * loglaw_mean + (1 - v(hold_in)) * v(wave)
VNOISE in start dc 0 pwl(0 0 1 0)

* BIAS LINES
* Each bias pin carries 1 pF to VDD, as the line that a pixel column shares would.
IBF ibf 0 {ibf}
CBF ibf vdd 1p
IBC ibc 0 {ibc}
CBC ibc vdd 1p

XDUT in ref out ibf ibc vdd 0 slicer
COUT out 0 50f

* RESTART OF REF
* Where REF drifts too far in a measured cycle, the control script sets the target and the gain,
* and REF is held at its periodic level through 100 uS for 2% of a period. The first hold follows
* the first measured cycle, and the second follows the next cycle.
VTARGET target 0 dc 0
VGAIN hold_gain 0 dc 0
VHOLDREF hold_ref 0 pwl(0 0 {hold_a} 0 {hold_a + 0.001/freq} 1 {hold_a + 0.02/freq} 1 {hold_a + 0.021/freq} 0
+ {hold_b} 0 {hold_b + 0.001/freq} 1 {hold_b + 0.02/freq} 1 {hold_b + 0.021/freq} 0)
BHOLD ref 0 I = v(hold_ref) * v(hold_gain) * (v(ref) - v(target))

* MISMATCH PROBE
* Two equal kit transistors carry equal currents only without mismatch, which tells the control
* script whether this run is a mismatch sample. signoff gives the deck no other sign of it.
VPROBEA probe_a 0 0.6
VPROBEB probe_b 0 0.6
XPROBEA probe_a probe_a 0 0 sg13_lv_nmos w=1u l=1u ng=1
XPROBEB probe_b probe_b 0 0 sg13_lv_nmos w=1u l=1u ng=1

* NUMERICS
* The comparator's output edges are stiff, and with the default trapezoidal integration some steps
* stopped with a time step too small. Gear integration and tighter charge and truncation
* tolerances let most of them finish. At ss_cold and ff_hot some runs still stopped at an edge, and
* the operating point with IN at 0.79 V at ss_cold failed, with the pull-down stack's inner nodes
* DOWN1 and DOWN2 floating on leakage while OUT is high. A reltol of 1e-4, 1e13 ohm from every node
* to ground and a nodeset on those two nodes let every point of the locked rows finish. The shunt
* leaks 40 fA from REF, 4% of the 1 pA that REF may take.
* Four points of the range rows at ss_cold still stopped or crawled. With the corner's abstol of
* 1e-15 A they crawled in steps of 1e-12 s while IN was held, and a step as long as run_step let the
* latch's inner node move 85 mV in one step as it began to flip. We raise abstol to 10 fA, a
* hundredth of REF's budget, and cap the step at a thousandth of the period.
.options method=gear chgtol=1e-18 trtol=1 rshunt=1e13 reltol=1e-4
.options abstol=1e-14
.nodeset v(xdut.down1)=0 v(xdut.down2)=0

.control
set num_threads=1

* Where Newton's method fails, ngspice falls back on a pseudo-transient from the supplies up.
* Its default of 10 us leaves REF far from its level, so the fallback runs 200 ms.
optran 1 1 1 100u 200m 0

* FIRST MEASURED CYCLE
* REF starts at its operating point with IN at the cycle mean. The run stops after the cycle from
* drift_from, which is noise-free, and goes on once the window and the noise are placed.
stop when time = $&drift_end
tran $&run_step $&long_end 0 $&run_tmax
let probe_split = abs(i(vprobea)[0] - i(vprobeb)[0]) / abs(i(vprobea)[0])
let sample = probe_split gt 1e-6
let ref_dc_mv = (v(ref)[0] - v(in)[0]) * 1000
meas tran ref_from find v(ref) at=$&drift_from
let ref_at_end = v(ref)[length(time) - 1]
let first_drift = ref_at_end - ref_from

* TIME CONSTANT
* tau dREF/dt = IN - REF + offset gives tau as the ratio of the integrals of abs(IN - REF + offset)
* and of abs(dREF) over the cycle, whatever REF's start. It is the OTA's large-signal tau, shorter
* than the one that sets how a start error decays, so the second measured cycle corrects it.
let last = length(time) - 1
let later = time[1,last]
let earlier = time[0,last - 1]
let inside = (earlier ge drift_from) * (later le drift_end)
let error = v(in) - v(ref) + ref_dc_mv / 1000
let error_area = mean(abs(error[1,last] + error[0,last - 1]) / 2 * (later - earlier) * inside)
let ref_change = mean(abs(v(ref)[1,last] - v(ref)[0,last - 1]) * inside)
let tau = error_area / ref_change
let decay = exp(-1 * pulse_period / tau)

* FIRST RESTART
* Where REF drifted by 0.5 mV or more, its start lay off its periodic level by about
* first_drift / (1 - decay). REF is held at that level's value for the end of the hold, one
* period after the same phase of the measured cycle.
let count_after = drift_end
let restarts = 0
let second_drift = 0
if abs(first_drift) ge 0.5m
  let phase_end = drift_from + 0.02 * pulse_period
  meas tran ref_phase find v(ref) at=$&phase_end
  let target = ref_phase + first_drift / (1 - decay) * exp(-0.02 * pulse_period / tau)
  alter vtarget dc = $&target
  alter vgain dc = 100u
  let restarts = 1

  * SECOND RESTART
  * The drift over the cycle after the first hold and the first drift give the decay by a secant.
  * Where that cycle still drifted by 0.1 mV or more, REF is held once more.
  stop when time = $&second_end
  resume
  meas tran ref_second find v(ref) at=$&second_from
  let second_drift = v(ref)[length(time) - 1] - ref_second
  let slope = (second_drift - first_drift) / (ref_second - ref_from)
  let count_after = second_end
  if abs(second_drift) ge 0.1m
    if slope lt -1e-3
      let phase_end = second_from + 0.02 * pulse_period
      meas tran ref_phase find v(ref) at=$&phase_end
      let target = ref_phase - second_drift / slope * exp(-0.02 * pulse_period / tau)
      alter vtarget dc = $&target
      let restarts = 2
      let count_after = second_end + 0.021 * pulse_period
    end
  end
  if restarts lt 2
    alter vgain dc = 0
  end
end

* A nominal run whose REF held its level counts from the measured cycle's start, since no noise
* has to be placed before its window.
if (restarts eq 0) * (sample eq 0)
  let count_after = drift_from
end

* EXPECTED EDGES
* The edges of the last measured cycle, repeated each period, place the window and the noise.
let edges_from = drift_from
let edges_to = drift_end
if restarts gt 0
  let edges_from = second_from
  let edges_to = second_end
end
let edge_rise = -1
let edge_fall = -1
meas tran edge_rise when v(out)=$&pulse_threshold rise=1 from=$&edges_from to=$&edges_to
meas tran edge_fall when v(out)=$&pulse_threshold fall=1 from=$&edges_from to=$&edges_to
let cross_up = -1
let cross_down = -1
meas tran cross_up when v(in)=v(ref) rise=1 from=$&edges_from to=$&edges_to
meas tran cross_down when v(in)=v(ref) fall=1 from=$&edges_from to=$&edges_to
let edges_found = (edge_rise gt 0) * (edge_fall gt 0)

* RUN LENGTH
* The run ends a tenth of a period after the window that the counters are expected to open.
let expected_start = count_after
if edges_found
  let expected_fall = edge_fall
  while expected_fall lt count_after
    let expected_fall = expected_fall + pulse_period
  end
  let expected_rise = edge_rise
  while expected_rise lt expected_fall
    let expected_rise = expected_rise + pulse_period
  end
  let expected_start = (expected_fall + expected_rise) / 2
end
let run_end = expected_start + (pulse_cycles + 0.1) * pulse_period
if run_end gt long_end
  let run_end = long_end
end

* NOISE WINDOWS
* Chatter can only start where IN - REF nears a trip point, between IN crossing REF and the
* noise-free output edge that follows. Each expected edge in the window that the counters are
* expected to open gets a window from 1% of the period before that crossing to 1% after the edge.
* Where two windows would overlap, or no edges were found, the noise stays on through the rest of
* the run.
let margin = 0.01 * pulse_period
let lead_rise = 0
let lead_fall = 0
if cross_up gt 0
  let lead_rise = edge_rise - cross_up
  if lead_rise lt 0
    let lead_rise = lead_rise + pulse_period
  end
end
if cross_down gt 0
  let lead_fall = edge_fall - cross_down
  if lead_fall lt 0
    let lead_fall = lead_fall + pulse_period
  end
end
let first_edge = edge_rise
let first_lead = lead_rise
let second_edge = edge_fall
let second_lead = lead_fall
if edge_fall lt edge_rise
  let first_edge = edge_fall
  let first_lead = lead_fall
  let second_edge = edge_rise
  let second_lead = lead_rise
end
let gap_inner = (second_edge - second_lead) - first_edge - 2 * margin
let gap_outer = (first_edge + pulse_period - first_lead) - second_edge - 2 * margin
let separate = edges_found * (gap_inner gt 0) * (gap_outer gt 0)
let window_open = vector(2 * pulse_cycles + 8)
let window_close = vector(2 * pulse_cycles + 8)
let windows = 0
if sample
  if separate
    let cycle_shift = 0
    let window_end = expected_start + pulse_cycles * pulse_period
    while cycle_shift le pulse_cycles + 3
      let edge_time = first_edge + cycle_shift * pulse_period
      let opening = edge_time - first_lead - margin
      let closing = edge_time + margin
      if (edge_time gt expected_start) * (edge_time lt window_end) * (opening gt count_after) * (closing lt run_end)
        let window_open[windows] = opening
        let window_close[windows] = closing
        let windows = windows + 1
      end
      let edge_time = second_edge + cycle_shift * pulse_period
      let opening = edge_time - second_lead - margin
      let closing = edge_time + margin
      if (edge_time gt expected_start) * (edge_time lt window_end) * (opening gt count_after) * (closing lt run_end)
        let window_open[windows] = opening
        let window_close[windows] = closing
        let windows = windows + 1
      end
      let cycle_shift = cycle_shift + 1
    end
  else
    let window_open[0] = count_after + 0.001 * pulse_period
    let window_close[0] = run_end - 0.001 * pulse_period
    let windows = 1
  end
end

* NOISE
* A trrandom source sets a breakpoint at every step from the start of the run to its end, which
* cost 4.4 time points a step and about 50 s of one core a sample. The noise is therefore a
* piecewise-linear source of steps of noise_step with 1% of a step to change, each step a
* gaussian value of noise_rms drawn by sgauss, whose generator starts from the run's seed. It is
* 0 V outside the windows, where it sets no breakpoint.
let steps = 0
let window_index = 0
while window_index lt windows
  let steps = steps + floor((window_close[window_index] - window_open[window_index]) / noise_interval) + 1
  let window_index = window_index + 1
end
if windows gt 0
  let gauss = sgauss(vector(steps))
  let noise_points = vector(4 * steps + 4 * windows + 4)
  let noise_points[0] = 0
  let noise_points[1] = 0
  let point = 2
  let drawn = 0
  let window_index = 0
  while window_index lt windows
    let step_time = window_open[window_index]
    let noise_points[point] = step_time
    let noise_points[point + 1] = 0
    let point = point + 2
    while step_time lt window_close[window_index]
      let noise_points[point] = step_time + 0.01 * noise_interval
      let noise_points[point + 1] = noise_rms * gauss[drawn]
      let noise_points[point + 2] = step_time + noise_interval
      let noise_points[point + 3] = noise_rms * gauss[drawn]
      let point = point + 4
      let drawn = drawn + 1
      let step_time = step_time + noise_interval
    end
    let noise_points[point] = step_time + 0.01 * noise_interval
    let noise_points[point + 1] = 0
    let point = point + 2
    let window_index = window_index + 1
  end
  let noise_points[point] = long_end + pulse_period
  let noise_points[point + 1] = 0
  let noise_pwl = noise_points[0, point + 1]
  alter @vnoise[pwl] = noise_pwl
end
let noise_steps = steps

* COUNTED PART
stop when time = $&run_end
resume
write pulses.raw v(out) v(in) v(ref)
echo "count plan: period $&pulse_period cycles $&pulse_cycles after $&count_after levels $&switch_low $&pulse_threshold $&switch_high"
set count_period = "$&pulse_period"
set count_cycles = "$&pulse_cycles"
set count_after = "$&count_after"
set count_low = "$&switch_low"
set count_middle = "$&pulse_threshold"
set count_high = "$&switch_high"
.include pulses_count.inc

* REF IN THE WINDOW
meas tran ref_window avg v(ref) from=$&window_start to=$&window_stop
meas tran in_window avg v(in) from=$&window_start to=$&window_stop
meas tran ref_open find v(ref) at=$&window_start
meas tran ref_close find v(ref) at=$&window_stop
let ref_average_mv = ref_window * 1000
let ref_shift_mv = (ref_window - in_window) * 1000
let ref_drift_mv = (ref_close - ref_open) * 1000 / pulse_cycles

* SWITCHING TIME
* The first rising and falling edges in the window, from 10% to 90% of VDD and back, into 50 fF.
* A window without both edges prints the figure as failed.
let switch_rise_low = -1
let switch_rise_high = -1
let switch_fall_high = -1
let switch_fall_low = -1
meas tran switch_rise_low when v(out)=$&switch_low rise=1 from=$&window_start
meas tran switch_rise_high when v(out)=$&switch_high rise=1 from=$&window_start
meas tran switch_fall_high when v(out)=$&switch_high fall=1 from=$&window_start
meas tran switch_fall_low when v(out)=$&switch_low fall=1 from=$&window_start
if (switch_rise_low gt 0) * (switch_rise_high gt 0) * (switch_fall_high gt 0) * (switch_fall_low gt 0)
  let t_rise_us = (switch_rise_high - switch_rise_low) * 1e6
  let t_fall_us = (switch_fall_low - switch_fall_high) * 1e6
  let t_switch_us = t_rise_us
  if t_fall_us gt t_rise_us
    let t_switch_us = t_fall_us
  end
  print t_switch_us
else
  echo "t_switch_us = failed"
end

let first_drift_mv = first_drift * 1000
let second_drift_mv = second_drift * 1000
let tau_ms = tau * 1000
print ref_average_mv ref_shift_mv ref_drift_mv ref_dc_mv first_drift_mv second_drift_mv tau_ms restarts sample noise_steps
.endc
.end
