Slicer study, step 4: pulse count, supply current and the no_hysteresis fault
============================================================================

This step brings rows 1 and 3 of the slicer to their schematic items at tt, ss_cold and ff_hot. It adds the pulses bench, which counts OUT's edges under the log-law stimulus with two counters, and the current bench. This note describes both benches, gives their figures at the three corners, and then covers REF's periodic level, mismatch and noise, the planted fault, the numerics and the CI time.

Every figure comes from ``signoff run signoff/slicer.toml`` on the committed tree unless it names another command, and all of them are on the schematic netlist build/spice/slicer.spice, since the slicer has no layout yet. Figures marked (scratch) come from runs of the same decks with other settings in a scratch folder, which are not kept.

The pulses bench
----------------

benches/slicer/pulses.sp drives IN with the log-law source of benches/slicer/stimulus.inc and loads OUT with 50 fF. Each bias pin carries 1 pF to VDD, as in the plan's section "Testbenches". One run counts one cycle at one frequency, level, shape and start phase.

- **Start.** IN is held at the wave's cycle mean until the release at 5.1% of the period, and the wave starts there at the row's phase. From 2% of the period, a conductance of 1 mS to a target holds REF at its operating point.
- **Slope.** Two operating points with IN at the cycle mean and REF forced 1 mV above and below its own give the slope of the current into REF, -1.48 pA/mV at tt and 0.4 V.
- **Trial.** One cycle with REF still forced, beginning 2 ms after the release, or 0.2 of a period where that is longer, once the replica node R and its loop have followed the wave. The mean current into the forcing source over that cycle and the slope give REF's periodic level, where the current would average zero (R39, R47).
- **Release.** The target moves to the periodic level, and REF is released one period after a time where its ripple would cross zero, taken from the charge of the trial's current less its mean.
- **Free cycle.** A mismatch sample, and a nominal run at 200 Hz, run one free cycle without noise first. Its edges place the noise windows and the window, and it lets the start error at 200 Hz decay, where REF follows a third of the wave. A nominal run at 1 kHz and 10 kHz counts from the release.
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
     - -0.174 to 0.118
     - -0.457 to 0.129
     - -0.245 to 0.151
   * - t_switch_us at 10 kHz
     - 2.15
     - 1.78
     - 4.43
   * - idd_na at 10 kHz and 1.2 V
     - 37.0 to 37.7
     - 32.8 to 35.3
     - 44.3 to 45.1
   * - idd_na at 1 kHz and 1.2 V (stretch row)
     - 34.5 to 35.1
     - 30.8 to 33.4
     - 40.6 to 40.9
   * - ref_dc_mv at 0.4 V and 0.8 V
     - 0.26 and 0.21
     - 0.27 and 1.65
     - 0.93 and 0.63

The project's rows hold at every point.

- The input range's ends (R18), rows pulse_count_range_200 at three shapes and pulse_count_range_10k with the square, at 0.3 V and 0.9 V: all 24 points count every edge.
- The starts of R7, the 10 kHz square at s(0) = -1 and the sawtooth at s(0) = +0.5, at tt and ff_hot: 0 at all eight points.
- REF's drift over the counted cycle within 0.5 mV (R17), row pulse_ref_drift: within -0.457 mV to 0.151 mV at all 54 points. The worst is the 200 Hz sine at 0.8 V at ss_cold, whose first cycle drifted by 0.48 mV, just under the restart's threshold, and which is counted in that cycle.
- OUT's switching time within 5 us at 10 kHz (R20), row pulse_switch_10k: 4.43 us at most, at ff_hot.

The supply current at 10 kHz is a sixth of row 3's 250 nA. As a second figure, the filter study's DC current at 0.4 V with IBF included, 16.1 nA at tt, plus the comparator's 21.0 nA on its trip bench with IBC included, gives 37.1 nA, against 37.0 nA here (FS dc and CS corners, doc/filter_study.rst and doc/comparator_study.rst). At ff_hot the sum is 17.5 nA plus 27.5 nA, 45.0 nA, against 44.3 nA. The comparator's switching adds little at 10 kHz, since 50 fF swung by 1.2 V at 10 kHz takes 0.6 nA.

The stretch row pulse_count_20hz gives no figure at 8 of its 18 points, because ngspice stops at an edge there (section "Numerics"). It gates nothing and is printed as it stands.

REF's periodic level
--------------------

At 1 kHz and 10 kHz REF drifted by at most 0.294 mV over the first measured cycle, so no run restarted, and REF's drift over the counted cycle stayed within -0.245 mV to 0.151 mV. At 200 Hz the operating point lies off the periodic level at the window's phase by the ripple, and REF drifted by up to 3.8 mV over the first cycle. 17 of those 18 runs restarted REF twice.

The first hold alone left REF drifting by 0.4 mV to 0.8 mV a cycle at 200 Hz at tt, because the large-signal tau of 3.2 ms to 3.8 ms there is shorter than the one that sets how a start error decays. The second hold takes the decay from a secant through the two measured cycles, and brings the drift to the figures above (scratch runs before and after the second hold).

We compare REF's average with a hand figure and a second simulation at one point, the 200 Hz sine at 0.4 V at tt (R42). The hand figure holds REF constant over one cycle of the log-law wave and solves the filter's large-signal law for a zero mean current. The law is the sum of the two input pairs' laws, each tail current times tanh((IN - REF) / (2 n UT)), with n from the process facts and the tails from an operating point with IN at the level. The DC offset of that operating point is added. The second simulation, benches/slicer/free_run.sp, runs the same slicer with nothing held for 10 cycles, 10.6 times the filter's tau at tt, and gives REF's average over its last cycle. ``make test`` runs it through ``signoff sim`` after the sign-off run, and ``python3 python/pulses.py hand`` compares the three.

.. list-table::
   :header-rows: 1

   * - Figure at the hand point
     - Value (mV)
   * - IN's cycle mean
     - 393.517
   * - rectification shift of the tanh law, tails of 1.995 nA pmos and 1.996 nA nmos
     - +0.476
   * - DC offset with IN at 0.4 V
     - +0.260
   * - hand figure
     - 394.253
   * - free run, last of 10 cycles, moved -0.0038 mV from the cycle before
     - 394.196
   * - bench's window average
     - 394.218

The bench lies 0.035 mV below the hand figure and 0.022 mV above the free run. The check fails beyond half the rectification shift, 0.238 mV. That allows for REF's ripple over the cycle, which cut the shift by about 5% in a scratch integration of the same law with tau = 4.7 ms, and for the slope factor, which moves the shift by about 6% between n = 1.22 and 1.30. A filter with no rectification, or a REF that followed a cycle mean of the wrong sign or twice its size, misses by 0.48 mV, 13 mV and 6.5 mV. The earlier check took the DC offset with IN at the cycle mean, so its hand figure was REF's operating point and it compared REF with itself.

Mismatch and noise
------------------

pulse_count_mismatch runs the 200 Hz sine at 0.4 V and 0.8 V over 40 fixed-seed samples at tt. A mismatch sample adds 0.4 mV rms of white noise at IN in 5 us steps, in windows from 1% of a period before IN crosses REF to 1% after the noise-free edge that follows, around each edge expected in the counted window. The bench tells a sample from a nominal run by two equal kit transistors in the deck, whose currents differ only under mismatch, because signoff gives the deck no other sign of it.

The plan and the issue name a trrandom source for the noise. We measured that a trrandom source sets a breakpoint at every step from the start of the run to its end, and that ngspice's alter of its step at a stop did not take effect, while its amplitude did. In 5 us steps it cost 4.4 time points a step, about 50 s of one core for a sample. The bench therefore builds a piecewise-linear source of 5 us steps in the windows only, each step a gaussian value drawn by ngspice's sgauss, whose generator starts from the run's seed. A run repeats exactly, as trrandom's would, and its noise sets no breakpoint outside the windows.

All 80 samples count every edge at the three levels with both counters, with 108 to 146 noise steps a sample. The project row pulse_count_python_mismatch holds the Python count of the same runs, which was printed and judged by nothing before (R40). REF drifts by -0.027 mV to -0.011 mV over the counted cycle, and ref_dc_mv spreads from -4.42 mV to 3.90 mV over the samples, the filter's mismatch offset at the operating point.

Two cases outside CI run the same bench over CI's 40 seeds at 10 kHz and 0.8 V, each in about 4 minutes on 8 cores. ``make pulses-ss-cold`` runs the sine at ss_cold, where 7 samples lose the counted cycle (R43). ``make pulses-ff-hot`` runs the sawtooth at ff_hot, where OUT's switching time reaches 5.03 us and sample 30 makes only runts (R49). Both stand on signoff/pending with their figures, and doc/design_review.rst gives them in full.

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

The bench therefore sets abstol to 1e-14 A, 10 fA and a hundredth of the 1 pA that REF may take, and caps the step at a thousandth of the period. The sign-off run with both counts every edge at all 24 points of the range rows, and the figures of the other rows moved by at most 0.005 mV of drift and 0.001 us of switching time against the run before the change. ref_shift_mv moved by up to 0.66 mV, because ngspice's average of IN over the window follows the time grid. At the hand point IN's average is now 393.554 mV against the cycle mean of 393.517 mV, where the coarser grid gave 393.797 mV. The 20 Hz stretch row still stops at 8 of its 18 points, where the cap is 50 us. A cap of 5 us let three of the failing points finish, in 105 s to 115 s each, and two still stopped (scratch).

Time on 2 cores
---------------

The table gives the wall time of each bench point, from the start and end times of its run folder, in the CI run on a clean clone with the run held to 2 cores by taskset. signoff runs two points at a time there.

.. list-table::
   :header-rows: 1

   * - Bench and rows
     - Points
     - Time a point (s)
     - Total on 2 cores (min)
     - Plan's allowance (min)
   * - settle, row settle
     - 12
     - 6.0
     - 0.6
     - 1
   * - pulses at 200 Hz, 1 kHz and 10 kHz, rows pulse_count, pulse_count_python, pulse_ref_drift and pulse_switch_10k
     - 54
     - 18.4
     - 8.3
     - 9, with the next two
   * - pulses at 0.3 V and 0.9 V, rows pulse_count_range_200 and pulse_count_range_10k
     - 24
     - 19.2
     - 3.8
     -
   * - pulses with the starts of R7
     - 8
     - 18.1
     - 1.2
     -
   * - pulse_count_mismatch and pulse_ref_drift_mismatch
     - 80
     - 24.4
     - 16.3
     - 8
   * - current_10k
     - 18
     - 9.6
     - 1.4
     - 2
   * - stretch row pulse_count_20hz
     - 18
     - 13.8
     - 2.1
     - 4, with the next
   * - stretch row current_1k
     - 18
     - 11.5
     - 1.7
     -
   * - fault no_hysteresis
     - 1
     - 30
     - 0.5
     - 8
   * - the whole spec check
     - 232
     -
     - 35.6
     -

The points of one sign-off run take 70.9 minutes of one core, and the spec check took 2137 s. Two benches overrun their allowance. The pulses part takes 13.3 minutes against 9, and pulse_count_mismatch 16.3 minutes against 8. A 200 Hz sample simulates about five cycles, the start, two holds of REF and the counted cycle, and its noise steps add a time point every 5 us in the windows. The plan's order for an overrun is already applied: REF starts at its periodic level, one whole cycle is counted, and the noise sits only in windows. We left the locked samples and corners as they are, and the overruns stand here with their figures. The whole CI run stays within 60 minutes (README, section "CI").
