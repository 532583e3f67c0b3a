* slicer output pulses over whole cycles of the log-law stimulus
.param freq=1k level=0.4 shape=0 phase=0
.param ibf=2n ibc=1n cycles=1
.param noise=0.4m noise_step=5u
.param truncation=1 tolerance=1
.include stimulus.inc
.csparam pulse_period = {1/freq}
.csparam pulse_cycles = {cycles}
.csparam pulse_threshold = {vdd/2}
.csparam switch_low = {0.1*vdd}
.csparam switch_high = {0.9*vdd}
.csparam noise_rms = {noise}
.csparam noise_interval = {noise_step}
.csparam run_step = {1/(100*freq)}
.csparam run_tmax = {max(1/(1000*freq), 1u)}
.csparam truncation_tolerance = {truncation}
.csparam tolerance_scale = {tolerance}

* REF is forced from force_on, and the trial level is measured over one cycle that begins once the
* replica node R and the comparator have followed the wave. R's loop takes about 2 ms to settle
* at 10 kHz, so the trial begins 2 ms after the release, or 0.2 of a period where that is longer.
* At 200 Hz, where REF swings with a fifth of the wave, a nominal run counts after one free cycle.
* At 20 Hz REF follows the wave within a few ms, so it needs none.
.param force_on = {0.02/freq}
.param trial_from = {0.051/freq + max(0.2/freq, 2m)}
.csparam force_pick = {0.01/freq}
.csparam force_on = {force_on}
.csparam trial_from = {trial_from}
.csparam trial_end = {trial_from + 1/freq}
.csparam free_cycle = {(freq > 100) && (freq < 500) ? 1 : 0}
.csparam long_end = {trial_from + (5.4 + cycles)/freq + 2m}

* STIMULUS
* IN is the log-law wave with the noise source in series. IN is held at the wave's cycle mean until
* the release at 5.1% of the period, and the wave starts there at the row's phase. The noise source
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

* FORCING SOURCES OF REF
* A conductance of 1 mS to the target holds REF within a few uV of it while forced. The control
* script sets the target and the release as the search goes on. The second source forces REF in
* the operating points that give the slope, and is off in the transient.
VTARGET target 0 pwl(0 0 1 0)
VGAIN force_gain 0 pwl(0 0 {force_on} 0 {force_on + 0.001/freq} 1m)
BFORCE ref 0 I = v(force_gain) * (v(ref) - v(target))
VSLOPETARGET slope_target 0 dc 0
VSLOPEGAIN slope_gain 0 dc 0
BSLOPE ref 0 I = v(slope_gain) * (v(ref) - v(slope_target))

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
* hundredth of REF's budget, and cap the step at a thousandth of the period, or at 1 us at 10 kHz,
* where 20 periods pass before the trial. A cap of 10 us at 200 Hz stopped the 200 Hz sine at 0.4 V
* at ss_cold at an edge.
* The control script sets the tolerances, so that tolerance below 1 tightens reltol, chgtol and
* trtol together and truncation sets trtol. abstol stays at 10 fA, because a tenth of it stopped the
* 10 kHz square at 0.9 V at ss_cold 28 ns into the run.
.options method=gear rshunt=1e13
.nodeset v(xdut.down1)=0 v(xdut.down2)=0

.control
set num_threads=1
let relative_tolerance = 1e-4 * tolerance_scale
let current_tolerance = 1e-14
let charge_tolerance = 1e-18 * tolerance_scale
let step_tolerance = truncation_tolerance * tolerance_scale
option reltol = $&relative_tolerance abstol = $&current_tolerance
option chgtol = $&charge_tolerance trtol = $&step_tolerance

* Where Newton's method fails, ngspice falls back on a pseudo-transient from the supplies up.
* Its default of 10 us leaves REF far from its level, so the fallback runs 200 ms.
optran 1 1 1 100u 200m 0

* SLOPE
* REF's current is taken in two operating points with IN at the cycle mean and REF forced 1 mV
* above and below its own operating point. A second trial under the wave does not give this
* slope at 10 kHz, because R's loop takes 2 ms to answer a step of REF, and a cycle just after the
* step gives half of it.
op
let slope_up = v(ref) + 1m
let slope_down = v(ref) - 1m
set slope_up = "$&slope_up"
set slope_down = "$&slope_down"
alter vslopegain dc = 1m
alter vslopetarget dc = $slope_up
op
let slope_current = 1m * (v(ref) - v(slope_target))
set slope_current_up = "$&slope_current"
alter vslopetarget dc = $slope_down
op
let slope_current = 1m * (v(ref) - v(slope_target))
set slope_current_down = "$&slope_current"
alter vslopegain dc = 0

* TRIAL
* REF is forced at its operating point, and the current into the forcing source is averaged over
* one cycle.
stop when time = $&force_pick
tran $&run_step $&long_end 0 $&run_tmax
let probe_split = abs(i(vprobea)[0] - i(vprobeb)[0]) / abs(i(vprobea)[0])
let sample = probe_split gt 1e-6
let ref_dc_mv = (v(ref)[0] - v(in)[0]) * 1000
let trial_level = v(ref)[length(time) - 1]
let step_old = trial_level
let step_new = trial_level
let step_time = force_on
.include step_points.inc
alter @vtarget[pwl] = step_points
stop when time = $&trial_end
resume
let force_current = v(force_gain) * (v(ref) - v(target))
meas tran trial_current avg force_current from=$&trial_from to=$&trial_end

* PERIODIC LEVEL
* REF's periodic level is where the trial current would be zero, along the slope. A slope that is
* not negative means the search failed, and the figures that use it print failed.
let slope = ($slope_current_up - $slope_current_down) / (($slope_up) - ($slope_down))
let level_found = slope lt 0
let periodic_level = trial_level
if level_found
  let periodic_level = trial_level - trial_current / slope
end

* SECOND TRIAL
* Where the estimate lies more than 1 mV from the trial level, the slope of the operating points
* can lie 40% below the slope under the wave, as at ss_cold and 0.8 V. REF moves to the
* estimate, R's loop settles again for 2 ms, or 0.2 of a period where that is longer, and a second
* cycle gives the secant through both trials.
let last_from = trial_from
let last_end = trial_end
let last_level = trial_level
let last_current = trial_current
let second_trial = level_found * (abs(periodic_level - trial_level) gt 1m)
if second_trial
  let step_old = trial_level
  let step_new = periodic_level
  let step_time = trial_end + 0.002 * pulse_period
  .include step_points.inc
  alter @vtarget[pwl] = step_points
  let last_from = trial_end + 0.003 * pulse_period + 2m
  if pulse_period gt 10m
    let last_from = trial_end + 0.203 * pulse_period
  end
  let last_end = last_from + pulse_period
  let last_level = periodic_level
  stop when time = $&last_end
  resume
  let force_current = v(force_gain) * (v(ref) - v(target))
  meas tran second_current avg force_current from=$&last_from to=$&last_end
  let last_current = second_current
  let secant = (second_current - trial_current) / (last_level - trial_level)
  let level_found = secant lt 0
  if level_found
    let periodic_level = last_level - second_current / secant
  end
end

* RELEASE
* REF is released where its ripple about the periodic level would cross zero, so that the free run
* starts near its periodic path. The ripple is the charge of the last trial's current less its
* mean. The release comes one period after such a crossing, once REF has moved to the level.
let charge = integ(force_current) - last_current * time
meas tran charge_mean avg charge from=$&last_from to=$&last_end
let crossing_from = last_from + 0.005 * pulse_period
let charge_crossing = -1
meas tran charge_crossing when charge=charge_mean cross=1 from=$&crossing_from to=$&last_end
if charge_crossing lt 0
  let level_found = 0
  let charge_crossing = crossing_from
end
let release = charge_crossing + pulse_period
let step_old = last_level
let step_new = periodic_level
let step_time = last_end + 0.002 * pulse_period
.include step_points.inc
alter @vtarget[pwl] = step_points
let step_old = 1m
let step_new = 0
let step_time = release
.include step_points.inc
alter @vgain[pwl] = step_points

* FREE CYCLE
* A nominal run counts from the release, and places its window by the last trial's edges. A
* mismatch sample, and a nominal run at 200 Hz, run one free cycle without noise first, whose edges
* place the noise windows and the window. At 200 Hz REF swings with a fifth of the wave, so the forced
* cycles' crossings lie off the free run's, and the cycle lets the start error decay.
let count_after = release + 0.001 * pulse_period
let edges_from = last_from
let edges_to = last_end
if sample + free_cycle
  let edges_from = count_after
  let count_after = count_after + pulse_period
  stop when time = $&count_after
  resume
  let edges_to = count_after
end

* EXPECTED EDGES
* The edges of the last measured cycle, repeated each period, place the window and the noise.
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

let trial_current_pa = trial_current * 1e12
let slope_pa_per_mv = slope * 1e9
let second_current_pa = 0
if second_trial
  let second_current_pa = second_current * 1e12
end
print ref_average_mv ref_shift_mv ref_drift_mv ref_dc_mv trial_current_pa slope_pa_per_mv second_trial second_current_pa sample noise_steps
if level_found
  let ref_level_mv = periodic_level * 1000
  let ref_distance_mv = (ref_window - periodic_level) * 1000
  print ref_level_mv ref_distance_mv
else
  echo "ref_level_mv = failed"
  echo "ref_distance_mv = failed"
end
.endc
.end
