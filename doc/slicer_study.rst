Slicer study, step 4: pulse count, supply current and the no_hysteresis fault
=============================================================================

This step brings rows 1 and 3 of the slicer to their schematic items at tt, ss_cold and ff_hot. It adds the pulses bench, which counts OUT's edges under the log-law stimulus with two counters, and the current bench. This note describes both benches, gives their figures at the three corners, and then covers the crossings of the ranges, REF's periodic level, mismatch and noise, the planted fault, the numerics and the CI time.

Every figure comes from ``signoff run signoff/slicer.toml`` on the committed tree unless it names another command, and all of them are on the schematic netlist build/spice/slicer.spice, since the slicer has no layout yet. Figures marked (scratch) come from runs of the same decks with other settings in a scratch folder, which are not kept. The scratch runs on sample 7 in section "Mismatch and noise" and at the 1 kHz hand point in section "REF's periodic level" used the committed slicer and stimulus. The other scratch runs, and the runs of sections "Planted fault", "Numerics" and "Time on 2 cores", used earlier versions of the slicer, before the copy of the replica loop's mirror into G was made twice its diode and before the comparator's low mirrors were shortened, and a stimulus of depth 0.742, 68.8 mV peak to peak. We have not repeated them.

The pulses bench
----------------

benches/slicer/pulses.sp drives IN with the log-law source of benches/slicer/stimulus.inc and loads OUT with 50 fF. Each bias pin carries 1 pF to VDD, as in the plan's section "Testbenches". One run counts one cycle at one frequency, level, shape and start phase, or the cycles that a row sets.

The source is level + 36 mV ln(1 + 0.505 s), where s is a unit sine, square or sawtooth. A depth of 0.505 swings IN 40 mV peak to peak, 14.7 mV above the level and 25.3 mV below it, which is the 20 mV-peak modulation of row 1.

- **Start.** IN is held at the wave's cycle mean until the release at 5.1% of the period, and the wave starts there at the row's phase. From 2% of the period, a conductance of 1 mS to a target holds REF at its operating point.
- **Slope.** Two operating points with IN at the cycle mean and REF forced 1 mV above and below its own give the slope of the current into REF, -1.48 pA/mV at tt and 0.4 V.
- **Trial.** One cycle with REF still forced, beginning 2 ms after the release, or 0.2 of a period where that is longer, once the replica node R and its loop have followed the wave. The mean current into the forcing source over that cycle and the slope give REF's periodic level, where the current would average zero (R39, R47). Where that level lies more than 1 mV from the trial level, a second cycle at the estimate gives a secant.
- **Release.** The target moves to the periodic level, and REF is released one period after a time where its ripple would cross zero, taken from the charge of the trial's current less its mean.
- **Free cycle.** A mismatch sample, and a nominal run at 200 Hz, run one free cycle without noise first. At 20 Hz, where REF follows the wave within a few ms, a run needs none. Its edges place the noise windows and the window, and it lets the start error decay at 200 Hz, where REF swings by 8.8 mV peak to peak against IN's 40 mV at tt. A nominal run at 1 kHz and 10 kHz counts from the release.
- **Window.** The window is one whole cycle. It opens in the middle of the first low phase of OUT after the release, or after the free cycle where one runs, where no edge is near, so that a small shift of an edge cannot move it across the window's boundary.
- **Counters.** benches/slicer/pulses_count.inc counts with ngspice's ``meas`` and prints miscount. python/pulses.py reads the run's raw file with spicelib's RawRead, finds the window by the same rule and prints miscount_py. Both count rising and falling edges at 10%, 50% and 90% of VDD (R38). At each level they add abs(rising edges - 1) + abs(falling edges - 1), plus one for each pulse between two edges in the window that is narrower than 5% of the period, and miscount is the sum over the three levels. OUT's pull-up is current-limited, about 24 nA into 50 fF or 0.48 V/us, so a glitch on the second stage shorter than about 1.2 us stays below mid-rail while a gate with a lower threshold still sees it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - miscount, miscount_py
     - missed or extra edges in the window and pulses under 5% of the period at the three levels, from the two counters
   * - ref_average_mv, ref_shift_mv
     - REF's average over the window, and that average less IN's
   * - ref_drift_mv
     - REF at the window's end less REF at its start
   * - ref_level_mv, ref_distance_mv
     - REF's periodic level from the trial, and the window's average less that level
   * - trial_current_pa, slope_pa_per_mv
     - the mean current into the forcing source over the trial, and the slope of the operating points
   * - ref_dc_mv
     - REF - IN at the operating point, with IN at the wave's cycle mean
   * - t_switch_us
     - the slower of OUT's first rise and fall in the window, 10% to 90% of VDD
   * - noise_steps
     - the number of 5 us noise steps, 0 in nominal runs

benches/slicer/current.sp holds IN at the cycle mean until the release as the pulses bench does, leaves REF free, and averages the supply current over one whole cycle from 0.2 of a period after the release, or 2 ms where that is less than two periods. It prints idd_na only where OUT rose and fell once in that cycle, and "failed" otherwise, so that a slicer that stopped slicing gives no figure.

Figures at three corners
------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - miscount and miscount_py, 18 points each (edges)
     - 0 at every point
     - 0 at every point
     - 0 at every point
   * - ref_drift_mv over the counted cycle
     - -0.080 to 0.054
     - -0.074 to 0.036
     - -0.072 to 0.056
   * - ref_distance_mv, REF's window average less its periodic level
     - -0.071 to 0.127
     - -0.079 to 0.236
     - -0.093 to 0.076
   * - t_switch_us at 10 kHz
     - 2.15
     - 1.78
     - 4.51 to 4.55
   * - idd_na at 10 kHz and 1.2 V
     - 45.1 to 46.2
     - 40.7 to 43.0
     - 53.1 to 54.1
   * - idd_na at 1 kHz and 1.2 V (stretch row)
     - 42.5 to 43.4
     - 38.7 to 40.9
     - 49.2 to 49.9
   * - ref_dc_mv at 0.4 V and 0.8 V
     - -0.18 and -0.07
     - -0.29 and 0.10
     - -0.34 and -0.39

The locked rows hold at every point, and so do the project's rows but one sample of pulse_count_mismatch_10k.

- The input range's ends (R18), rows pulse_count_range_200 at three shapes and pulse_count_range_10k with the square, at 0.3 V and 0.9 V: all 24 points count every edge.
- The starts of R7, the 10 kHz square at s(0) = -1 and the sawtooth at s(0) = +0.5, at tt and ff_hot: 0 at all eight points.
- The 10 kHz sine at 0.4 V over 40 samples at tt and ss_cold, rows pulse_count_mismatch_10k and pulse_count_python_mismatch_10k: sample 7 at ss_cold misses 6 edges and stands on signoff/pending, and the other 79 count every edge (section "Mismatch and noise").
- 30 cycles of the 10 kHz sine at ss_cold, row pulse_count_cycles_10k: both levels count every edge.
- Fast transistors at -40 C and 1.08 V, row pulse_count_ff_cold: the 1 kHz sine at 0.8 V counts every edge. Section "Crossings" gives the count at every crossing of the ranges.
- REF's drift over the counted cycle within 0.5 mV (R17), row pulse_ref_drift: within -0.080 mV to 0.056 mV at all 54 points.
- REF's window average within 0.5 mV of its periodic level (R39, R47), row pulse_ref_distance: within -0.093 mV to 0.236 mV at all 54 points. The worst is the 200 Hz square at 0.4 V at ss_cold.
- OUT's switching time within 5 us at 10 kHz (R20), row pulse_switch_10k: 4.55 us at most, at ff_hot.

The supply current at 10 kHz is under a quarter of row 3's 250 nA. As a second figure, the filter's DC current at 0.4 V with IBF included, 16.4 nA at tt, plus the comparator's 28.4 nA on its trip bench with IBC included, gives 44.8 nA, against 45.1 nA here (CS corners, doc/comparator_study.rst). The filter's figure comes from FS dc on a copy of the slicer's netlist without the comparator's devices, with 1 Mohm from IBC to VDD for the bench's IBC source and its 1 nA taken off (scratch). At ff_hot the sum is 18.0 nA plus 35.5 nA, 53.5 nA, against 53.1 nA. The stretch row current_1k holds with 49.9 nA at most, at ff_hot, against its 50 nA. The comparator's switching adds little at 10 kHz, since 50 fF swung by 1.2 V at 10 kHz takes 0.6 nA.

The stretch row pulse_count_20hz gives no figure at 8 of its 18 points, because ngspice stops at an edge there (section "Numerics"), and the 20 Hz sawtooth at ff_hot miscounts 3 edges at both levels. It gates nothing and is printed as it stands.

Crossings
---------

The specification's corners span ss, tt and ff transistors, -40 C to 85 C and 1.08 V to 1.32 V. ``make pulses-crossings`` runs the 1 kHz sine at 0.4 V and 0.8 V with each corner's transistors and passives at every temperature of -40 C, 27 C and 85 C and every supply of 1.08 V, 1.2 V and 1.32 V, 54 points. It runs outside CI, at 1 kHz because those are the count bench's shortest runs. ``signoff sim`` also runs the start phases 0.5 and 0.75 of the rows of R7 at every point, 162 runs in all, and then the 30-cycle runs of pulse_count_cycles_10k, which we stopped once the 162 runs had finished, in the run of this step. The project row pulse_count_ff_cold keeps one crossing in CI, the 0.8 V level with ff transistors at -40 C and 1.08 V, where the replica loop once lost R.

.. list-table::
   :header-rows: 1

   * - Figure over the 162 runs
     - Value
   * - miscount and miscount_py
     - 0 in every run
   * - ref_dc_mv, REF - IN at the operating point
     - -0.74 (ss, 85 C, 1.32 V, 0.4 V) to 0.56 (ff, -40 C, 1.32 V, 0.4 V)
   * - ref_distance_mv
     - -0.131 to 0.175
   * - ref_drift_mv
     - -0.095 to 0.108
   * - t_switch_us
     - 1.77 to 4.56
   * - runs with a second trial
     - none

REF's periodic level
--------------------

The bench before this step started REF at its operating point and judged REF's drift over one cycle, restarting REF where it drifted by 0.5 mV or more. At 10 kHz, with T / tau about 0.017, a drift of 0.5 mV a cycle means REF lies about 30 mV from its periodic level, and the review's runs of the 10 kHz sine at 0.4 V at tt from three start phases gave window averages of 394.04 mV, 393.66 mV and 393.82 mV (R39). The drift that marks 0.5 mV of distance there is as small as the drift figure's own change between reltol 1e-3 and 1e-4 (R47). The bench now finds the periodic level directly, as the level at which the current into a source that holds REF averages zero over one cycle.

- **R's loop.** With REF held at its operating point on the 10 kHz sine at 0.4 V at tt, the current into the source over each cycle moved from 6.5 pA, -0.15 pA and 3.6 pA in the first cycle after the release, for the start phases 0, 0.5 and 0.75, to 0.67 pA to 0.72 pA 2 ms later and 0.69 pA to 0.70 pA 2.8 ms later, while the cycle average of the replica node R moved by 0.7 mV to 1.9 mV (scratch runs of 30 cycles with REF held). The loop that sets the sinks' gate G from R and IN settles over about 2 ms, so the trial begins 2 ms after the release, or 0.2 of a period where that is longer. At 200 Hz and 1 kHz that is the start of the bench before.
- **Slope.** A second trial just after a step of REF does not give the slope, because the loop answers the step over the same 2 ms. On the same sine, a 1 mV step gave -0.67 pA/mV in the cycle after it and -1.34 pA/mV once settled 2 ms later (scratch, with trtol 7). The bench takes the slope from two operating points with IN at the cycle mean and REF forced 1 mV either side of its own, -1.48 pA/mV there, 10% steeper than the settled slope under the wave, which puts the level 0.05 mV low.
- **Second trial.** At ss_cold and 0.8 V the operating points' slope lies far from the slope under the wave. On the 200 Hz sawtooth at 0.8 V the operating points gave -0.72 pA/mV and a settled step of 2.6 mV under the wave gave -1.21 pA/mV (scratch), so the first estimate lay 1.05 mV high and REF's window average 0.93 mV below it. Where the estimate lies more than 1 mV from the trial level, REF moves to the estimate, the loop settles again for 2 ms, and a second cycle gives the secant. That happens at 4 of the 87 nominal points, the 10 kHz square at 0.3 V and the 1 kHz square at 0.8 V at ss_cold, and the square at 0.9 V at tt at 200 Hz and 10 kHz. No point at ff_hot and no mismatch sample needs it.
- **Release.** REF is released where its ripple about the level would cross zero, from the charge of the last trial's current less its mean, so that REF starts near its periodic path. At 200 Hz the free ripple is no longer the held one's charge over the capacitor, and the run counts after one more free cycle.

At 10 kHz and tt, the 0.4 V sine started at phases 0, 0.5 and 0.75 gives window averages of 397.223 mV, 397.363 mV and 397.291 mV, within 0.140 mV of each other, and periodic levels of 397.224 mV, 397.363 mV and 397.290 mV (``signoff sim signoff/slicer.toml pulses --corner tt --samples 0 --at freq=10000 --at level=0.4 --at shape=0``, which also runs the phases of the rows of R7). The spread comes from the loop, whose trial current 2 ms after the release still differs by 0.21 pA between the phases, -0.07 pA to 0.14 pA.

The distance needs less resolution than the level (R47). We ran the review's point, the 10 kHz square at 0.9 V at ss_cold, from the run folder of ``signoff sim`` with reltol, chgtol and trtol ten times tighter, 1e-5, 1e-19 and 0.1, by the deck's parameter tolerance. The distance moved from +0.0432 mV to +0.0436 mV, and from -0.0634 mV to -0.0605 mV for the start at phase 0.5. REF's level moved by 0.32 mV and 0.33 mV, from 892.366 mV to 892.047 mV at phase 0, because the trial's mean current of 4.35 pA fell to 4.10 pA. The move comes from the trial, and REF released at the level carries it into the window, so the distance does not see it. The level itself is uncertain by about 0.3 mV at the 10 kHz square. The tight run took 1660 s of one core against about 100 s.

We compare REF's average with a hand figure and a second simulation at one point, the 200 Hz sine at 0.4 V at tt (R42). The hand figure holds REF constant over one cycle of the log-law wave and solves the filter's large-signal law for a zero mean current. The law is the sum of the two input pairs' laws, each tail current times tanh((IN - REF) / (2 n UT)), with n from the process facts and the tails from an operating point with IN at the level. The DC offset of that operating point is added. The second simulation, benches/slicer/free_run.sp, runs the same slicer with nothing held for 10 cycles, 10.6 times the filter's tau at tt, and gives REF's average over its last cycle. ``make test`` runs it through ``signoff sim`` after the sign-off run, and ``python3 python/pulses.py hand`` compares the three.

.. list-table::
   :header-rows: 1

   * - Figure at the hand point
     - Value (mV)
   * - IN's cycle mean
     - 397.448
   * - rectification shift of the tanh law, tails of 1.995 nA pmos and 1.996 nA nmos
     - +0.063
   * - DC offset with IN at 0.4 V
     - -0.184
   * - hand figure
     - 397.327
   * - free run, last of 10 cycles, moved -0.0013 mV from the cycle before
     - 397.295
   * - bench's periodic level
     - 397.313
   * - bench's window average
     - 397.365

The figures come from ``make test``'s commands on the sign-off run of this step. The bench's periodic level answers the hand figure's own question, REF held constant over the cycle, and lies 0.013 mV below it. The window average lies 0.038 mV above the hand figure and 0.071 mV above the free run, since REF at 200 Hz still carries part of its start error in the counted cycle (ref_distance_mv +0.052 mV). The check holds the periodic level within half the rectification shift of the hand figure, 0.032 mV here, so a filter with no rectification fails. It holds the window average within half the shift or 0.1 mV, whichever is greater, of the hand figure and of the free run, because the window average carries part of REF's start error. A REF that followed a cycle mean of the wrong sign or twice its size misses by 5.1 mV and 2.6 mV. The earlier check took the DC offset with IN at the cycle mean, so its hand figure was REF's operating point and it compared REF with itself.

A hand point at 1 kHz would not allow a tighter check. At the 1 kHz sine at 0.4 V at tt the start phases 0, 0.5 and 0.75 give periodic levels of 397.167 mV, 397.521 mV and 397.223 mV, against 397.348 mV from a free run of 50 cycles and the hand figure of 397.327 mV (scratch). The spread follows the trial currents of -0.15 pA, 0.38 pA and -0.07 pA, so that point would need a tolerance of about 0.2 mV.

Mismatch and noise
------------------

pulse_count_mismatch runs the 200 Hz sine at 0.4 V and 0.8 V over 40 fixed-seed samples at tt. A mismatch sample adds 0.4 mV rms of white noise at IN in 5 us steps, in windows from 1% of a period before IN crosses REF to 1% after the noise-free edge that follows, around each edge expected in the counted window. The bench tells a sample from a nominal run by two equal kit transistors in the deck, whose currents differ only under mismatch, because signoff gives the deck no other sign of it.

The plan and the issue name a trrandom source for the noise. We measured that a trrandom source sets a breakpoint at every step from the start of the run to its end, and that ngspice's alter of its step at a stop did not take effect, while its amplitude did. In 5 us steps it cost 4.4 time points a step, about 50 s of one core for a sample. The bench therefore builds a piecewise-linear source of 5 us steps in the windows only, each step a gaussian value drawn by ngspice's sgauss, whose generator starts from the run's seed. A run repeats exactly, as trrandom's would, and its noise sets no breakpoint outside the windows.

All 80 samples count every edge at the three levels with both counters, with 133 to 199 noise steps a sample. The project row pulse_count_python_mismatch holds the Python count of the same runs, which was printed and judged by nothing before (R40). REF drifts by -0.069 mV to -0.055 mV over the counted cycle and lies 0.023 mV to 0.093 mV above its periodic level, and ref_dc_mv spreads from -4.85 mV to 3.61 mV over the samples, the filter's mismatch offset at the operating point. No sample needs the second trial.

pulse_count_mismatch_10k runs the 10 kHz sine at 0.4 V over the same 40 seeds at tt and ss_cold, with the same noise, and pulse_count_python_mismatch_10k holds the Python count of its runs. All 40 samples at tt count every edge, with REF - IN over the window from -5.17 mV to 3.41 mV. At ss_cold it spreads from -8.09 mV to 9.57 mV, and 39 samples count every edge. Sample 7 misses 6 edges with both counters. Its REF lies 7.48 mV above IN, and its comparator's trip points are centred 3.05 mV above REF with 7.87 mV of hysteresis (scratch, a slow triangle of IN about REF held at 405 mV on the sample's own deck), so the rising trip point lies 14.46 mV above IN's cycle mean, 2.8 mV under the sine's peak. Sample 10, with REF 9.57 mV above IN, counts, since its comparator's trip points are centred 2.17 mV below REF. doc/comparator_study.rst, section "Speed at 10 kHz", gives the comparator's margins. No sample needs the second trial, and REF lies within 0.010 mV of its periodic level in every sample.

pulse_count_cycles_10k counts 30 cycles of the 10 kHz sine at ss_cold, where the latch has the least drive at 0.8 V. Both levels count all 30 cycles, with REF 0.28 mV below IN at 0.4 V and 0.20 mV above it at 0.8 V.

Two cases outside CI run the same bench over CI's 40 seeds at 10 kHz and 0.8 V, each in about 4 minutes on 8 cores with the bench before REF's forced search. ``make pulses-ss-cold`` runs the sine at ss_cold, where 7 samples lose the counted cycle (R43). ``make pulses-ff-hot`` runs the sawtooth at ff_hot, where OUT's switching time reaches 5.03 us and sample 30 makes only runts (R49). Both stand on signoff/pending with their figures, and doc/design_review.rst gives them in full. Their figures come from the bench before REF's forced search, the stimulus of depth 0.742 and the comparator before its low mirrors were shortened, and we did not run the two cases again.

Planted fault
-------------

tests/faults/no_hysteresis.patch sets the comparator's feedback devices as long as the latch's diodes, so the feedback ratio is 1. On the trip bench the faulted comparator keeps 0.46 mV and 1.11 mV of hysteresis in two samples at tt, against 10.3 mV and 11.8 mV without the fault (``python3 python/comparator_study.py floor --samples 2 --corners tt`` in a faulted copy and in the tree).

The plan's table names pulse_count_mismatch as the row that this fault must fail. It does not. In 51 samples of the faulted slicer at tt, with the noise above, no sample miscounted. That run used an earlier version of the bench, which also put noise around the edge before the window (``signoff sim signoff/slicer.toml pulses --schematic --corner tt`` in a faulted copy, stopped after 58 of its 80 samples had started, two of which stopped with a time step too small). The noise in 5 us steps did not flip the faulted comparator at any crossing. We did not make the noise larger than the plan's 0.4 mV rms to catch it.

The [[fault]] no_hysteresis of signoff/slicer.toml therefore plants the patch and runs the hysteresis floor on two samples of the trip bench, which fails with "below the floor of 2.5". signoff/pending keeps lassotile:fault:no_hysteresis open for the row that the plan names.

Numerics
--------

The slicer's edges are stiff, and some runs stopped with a time step too small. The bench uses these settings, each found on the runs that failed without it.

- Gear integration with a charge tolerance of 1e-18 C and trtol of 1, as the settle and trip benches use.
- reltol of 1e-4. With the default of 1e-3, the 200 Hz sine and sawtooth at ss_cold and the 200 Hz sawtooth at ff_hot stopped at an edge, blamed on node ibf, and so did 8 of the 80 mismatch samples at tt, with the noise's steps (scratch). The tighter tolerance costs time: 17.3 s of one core for the 1 kHz sine at 0.4 V at tt, against 10.2 s with the default (scratch).
- 1e13 ohm from every node to ground, and a nodeset of 0 V on DOWN1 and DOWN2. With IN at 0.79 V at ss_cold the operating point failed, and the inner nodes of the pull-down stack float on leakage while OUT is high. The shunt leaks 40 fA from REF, 4% of the 1 pA that REF may take.

With these settings every point of the locked rows ran, and so did the 80 samples, but four points of the range rows at ss_cold did not.

- The 200 Hz sawtooth at 0.3 V and 0.9 V stopped at an edge, blamed on node ibf or on IN's source. In the failing runs the step had grown to run_step, 50 us at 200 Hz, and the latch's inner node PLUS moved 85 mV in one step as it began to flip. Every shorter retry then failed. In a run that passes, IBF moves less than 1 uV, so the blame on ibf is numerical.
- The square at 0.9 V at 200 Hz and at 10 kHz crawled in steps of 1e-12 s to 1e-11 s, with up to 303 Newton iterations at one time point, while IN was held, and ran out of the bench's 2 minutes. Raising the corner's abstol of 1e-15 A ends the crawl.

Earlier tries of a reltol of 3e-4, series resistors on VDD and IN, and other charge and truncation tolerances each fixed some of these points and broke others (scratch). A fourth try took each failure apart on copies of the sign-off run folders (scratch). Alone, an abstol of 1e-12 A fixed the two crawling points, and a maximum step of a thousandth of the period fixed the sawtooth at 0.3 V. An iteration limit of 100 a time point and a vntol of 10 uV did not fix the set, and first-order Gear took 214 s for one point. An abstol of 1e-12 A, 1e-13 A or 1e-14 A with the maximum step fixed all four points, in 16 s to 31 s each.

The bench therefore sets abstol to 1e-14 A, 10 fA and a hundredth of the 1 pA that REF may take, and caps the step at a thousandth of the period. The sign-off run with both counts every edge at all 24 points of the range rows, and the figures of the other rows moved by at most 0.005 mV of drift and 0.001 us of switching time against the run before the change. ref_shift_mv moved by up to 0.66 mV, because ngspice's average of IN over the window follows the time grid. At the hand point IN's average is now 393.554 mV against the cycle mean of 393.517 mV, where the coarser grid gave 393.797 mV. The 20 Hz stretch row stopped at 8 of its 18 points then, where the cap is 50 us, and stops at 9 with the forced search and the present slicer. A cap of 5 us let three of the failing points finish, in 105 s to 115 s each, and two still stopped (scratch).

The forced search adds three settings of its own.

- The control script sets reltol, abstol, chgtol and trtol before the run. The deck's parameter tolerance scales reltol, chgtol and trtol together, and truncation sets trtol, for the studies below. abstol stays at 10 fA, because 1 fA stopped the 10 kHz square at 0.9 V at ss_cold 28 ns into the run, blamed on IN's source (scratch).
- At 10 kHz the step is capped at 1 us rather than at a thousandth of the period, because 20 periods pass before the trial. With the cap of 0.1 us, three start phases of the 10 kHz sine at 0.4 V at tt took 98 s to 107 s a run against 42 s to 43 s, and their levels lay up to 0.040 mV apart from those with 1 us (scratch, trtol 7, three runs at a time). A cap of a five-hundredth of the period at 200 Hz and 1 kHz, which would have cut the time points of a cycle there by about a third, stopped the 200 Hz sine at 0.4 V at ss_cold 5.24 ms into the run, blamed on node ibf, in a CI run of commit 3076042, and we went back to a thousandth.
- Each run is held to 4 minutes rather than 2, since the 10 kHz points with a second trial take up to 120 s with eight runs sharing the machine.

We ran every point of the pulses rows, the 80 mismatch samples and the 20 Hz stretch row once with trtol 1 and once with trtol 7, with reltol kept at 1e-4, to test the plan's looser truncation tolerance. The two sign-off runs used the bench before the second trial was added, each on 4 cores with 4 runs at a time and other runs sharing the machine. A point passes where every count is the same and REF's average, level, distance and drift move by at most 0.01 mV and t_switch by at most 0.02 us.

.. list-table::
   :header-rows: 1

   * - Points
     - Runs
     - Time a run, trtol 1 (s)
     - Time a run, trtol 7 (s)
     - Runs past a bound
     - Largest move of a level
   * - 200 Hz, locked and range rows
     - 36, of which 32 finished with trtol 7
     - 22.6
     - 20.3
     - 10, one of which stopped
     - 0.024 mV
   * - 1 kHz
     - 18
     - 25.5
     - 21.8
     - 3
     - 0.010 mV
   * - 10 kHz, locked, range and start rows
     - 32
     - 58.6
     - 41.6
     - 28
     - 0.54 mV
   * - mismatch samples at 200 Hz
     - 80
     - 32.5
     - 21.0
     - 17
     - 0.014 mV

trtol 7 fails the test. The 10 kHz square and sawtooth move REF's level by 0.15 mV to 0.54 mV, since the trial's mean current follows the time grid at the square's edges, and with trtol 7 the 200 Hz sawtooth at 0.8 V at ss_cold stopped 14 us after the release, blamed on node ibf. At 200 Hz, at 1 kHz and in the samples the levels stay within 0.024 mV, but 30 of those 134 runs still move past a bound, while trtol 7 saves 10% to 35% of their time. The bench keeps trtol 1 at every frequency. Four 200 Hz points of the range rows did not finish with trtol 7, because we stopped that sign-off run while they were still running. t_switch moved by at most 0.020 us, and ref_shift_mv by up to 0.41 mV, since ngspice's average of IN follows the time grid as before.

Time on 2 cores
---------------

The table gives the wall time of each bench point, from the start and end times of its run folder, in two CI runs on clean clones held to 2 cores by taskset, where signoff runs two points at a time. The column before this step repeats the figures that this section gave for the bench that started REF at its operating point. The column of this step is the run of commit ca1e462, which left out the comparator's corner and floor studies. Another CI run shared the machine on six other cores for its first 23 minutes. Its bench is the one committed here, with trtol 1.

.. list-table::
   :header-rows: 1

   * - Bench and rows
     - Points
     - Before this step (s a point)
     - This step (s a point)
     - Total on 2 cores (min)
     - Plan's allowance (min)
   * - pulses at 200 Hz, 1 kHz and 10 kHz, rows pulse_count, pulse_count_python, pulse_ref_drift, pulse_ref_distance and pulse_switch_10k
     - 54
     - 18.4
     - 41.9
     - 18.8
     - 9, with the next two
   * - pulses at 0.3 V and 0.9 V, rows pulse_count_range_200 and pulse_count_range_10k
     - 24
     - 19.2
     - 49.3
     - 9.9
     -
   * - pulses with the starts of R7
     - 8
     - 18.1
     - 72.2
     - 4.8
     -
   * - pulse_count_mismatch and pulse_ref_drift_mismatch
     - 80
     - 24.4
     - 34.0
     - 22.7
     - 8
   * - current_10k
     - 18
     - 9.6
     - 11.8
     - 1.8
     - 2
   * - stretch row pulse_count_20hz
     - 18
     - 13.8
     - 15.5
     - 2.3
     - 4, with the next
   * - stretch row current_1k
     - 18
     - 11.5
     - 14.7
     - 2.2
     -
   * - settle
     - 12
     - 6.0
     - 7.4
     - 0.7
     - 1

The spec check took 3854 s, against 1973 s before this step, and ``make test`` took 4083 s without the comparator's corner and floor studies, which took 603 s and 160 s with two jobs in the CI run of commit ebc5b72 on 6 cores. The committed ``make test`` runs both studies, so CI now takes about 80 minutes on 2 cores, over the 60 minutes that it may take. signoff/pending lists that overrun.

- **Where the time went.** A 10 kHz point costs about 690 time points a cycle, 585 of them in steps under 0.2 us at the comparator's two edges, and it now simulates about 24 cycles, 20 of them while R's loop settles, against about 4 before. That triples the 10 kHz points. A mismatch sample simulates the trial, the wait for the release, the free cycle and the counted cycle, about 22 ms at 200 Hz.
- **What we tried.** trtol 7 saved 10% to 35% a run and failed the test of section "Numerics", so the bench keeps trtol 1. A step cap of a five-hundredth of the period at 200 Hz and 1 kHz stopped a locked point. Holding IN 1 mV or 2 mV above the cycle mean before the release, to start R's loop nearer its periodic state, did not shorten its settling (scratch, 10 kHz sine at 0.4 V at tt started at phase 0.5).
- **Rows added since.** pulse_count_mismatch_10k takes 80 runs of 91 s to 150 s, 117 s on average, and pulse_count_cycles_10k two runs of 206 s and 219 s, in the sign-off run of 8 cores shared with study runs. That is about 80 minutes more on 2 cores by hand, which we did not time.
- **What is left.** The plan's order for an overrun is applied, and the locked samples and corners stay as they are. The choices left are the team's: a shorter loop settle at 10 kHz, which gives up the three start phases' agreement within 0.1 mV, the comparator's floor moved into the offset_dc rows as the plan intends, or a looser truncation tolerance against the test that the issue set.
