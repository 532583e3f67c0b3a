Slicer design review
====================

This is the project's own table of review findings for the slicer. The first section holds the findings R1 to R16 of the plan's first two review rounds, and the second the cases from the second reading of the plan. The plan's third review round numbers those five cases R17 to R21, and adds R22 to R24 from faults we found in the plan's own figures while checking them.

Findings of the plan's first two review rounds
----------------------------------------------

Each row gives the failing case in our words, how much it would cost us if it went unseen, the fix or the reason for none, and the test or run that covers it with its state. A state is one of run and passing, run and failing, or not built yet with the step of the slicer study that builds it. Step 1 built the devices bench, the stimulus and the sizing code. Step 2 built the filter with its REF leakage table, its headroom table and the settle bench, and doc/filter_study.rst gives its figures. Step 3 built the comparator and joined it to the filter in the slicer cell, and doc/comparator_study.rst gives its figures. The benches of the remaining rows follow. Severity is high where a locked row fails silently, medium where a row would fail visibly, and low where only a figure or the CI time is at stake.

Commands named below run from the project's root. ``lassotile size slicer`` prints the sizing of the slicer's starting point from the facts file, and refuses a design that breaks a rule.

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 22 25 20

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - State
   * - R1
     - offset_dc over 40 samples at tt. Counting only two matched pairs in the filter's current path puts abs(mean) + 3 sigma over 8 mV.
     - high
     - Every matched pair of both stages is budgeted by name, and the schematic aims at 6 mV so that a 40-sample sigma reading up to 1.18 times low still fits.
     - ``lassotile size slicer`` lists each pair with its share, the area it needs and its sigma as drawn, and the sigma of each stage. offset_dc over 40 samples at three corners, compared with that prediction.
     - Sizing run and printing, with sizing tests passing. offset_dc not built yet, step 2 and the comparator step.
   * - R2
     - Any bench at ff_hot near 0.4 V. The gates on REF leak more than the budget, and REF moves by about 1 mV per pA.
     - high
     - Every gate on REF is listed with its area and its bias at ff_hot, and the sum stays within 1.0 pA.
     - The devices bench measures gate current per um2 at the biases of REF's gates. The sizing code sums REF's list against 1.0 pA. REF - IN at ff_hot against the sum over gm_eff by hand.
     - Run and passing. The sizing code still gives 3.75 pA on REF in the plan's starting point (section "Sizing of the starting point"). In the slicer every gate and diffusion on REF has a partner on the replica node R, which follows IN. python/filter_study.py leakage lists both nodes at ff_hot, with the comparator's two REF gates and their partners on R, and what reaches REF, the signed sum on REF minus that on R, is -0.49 pA at 0.4 V and -0.62 pA at 0.8 V. Over gm_eff that is -0.24 mV and -0.31 mV by hand, against -0.33 mV and -0.38 mV of REF - IN (doc/filter_study.rst, section "REF leakage").
   * - R3
     - Any bench at ff_hot. A mirror near its own Vgs = 0 current loses its ratio, and a pmos mirror of W/L near 1 pulls REF to VDD.
     - high
     - One rule for both types. A bias mirror carries five times its diode's Vgs = 0 current at ff 85 C, and a signal-path mirror twenty-five times or is Vds-matched and shown at ff_hot.
     - Sizing tests at 4.9 and 5.1 times and at 24.9 and 25.1 times. pulses and settle at ff_hot on the schematic.
     - Sizing tests run and passing. settle holds at ff_hot on the schematic, 12.7 ms to 12.9 ms. The nmos branch mirrors carry about 2.4 times their Vgs = 0 current at ff 85 C and run 1.47 times their drawn ratio there, the two within 1%, so the sizing code treats them as twins (doc/filter_study.rst and ``lassotile size slicer``).
   * - R4
     - settle from 0.8 V to 0.9 V at ss_cold, and pulses at 0.8 V at ff 85 C with 1.08 V. An input pair runs out of headroom at the top of IN's range.
     - high
     - A headroom table for both input pairs over IN's whole range at ss_cold and at ff 85 C with 1.08 V, and pairs sized from it.
     - The headroom table, settle at ss_cold from 0.8 V to 0.9 V, and pulses at 0.8 V in the crossing run.
     - Run. Complementary pairs cover IN from 0.25 V to 0.92 V. Every input device keeps 4 UT over the span at ss_cold and at ff 85 C with 1.08 V, and each tail drops below 4 UT only where the other pair takes over, which stands on signoff/pending. settle from 0.8 V to 0.9 V at ss_cold holds at 40.1 ms (doc/filter_study.rst, section "Input range").
   * - R5
     - offset_dc against offset_ramp. A one-way sweep and a closed-loop ramp measure different things, and the two rows disagree.
     - medium
     - Both benches force REF for the comparator's trip and take the midpoint of the up and down trips. The filter's offset is added from REF - IN.
     - A project test comparing the two methods at one point within 0.5 mV, where an up-only value must fail.
     - Not built yet, with the offset benches after the comparator step.
   * - R6
     - pulses with a 200 Hz sine at tt under mismatch. Without noise a transient cannot chatter, and a small hysteresis is lost in some samples.
     - high
     - Hysteresis is mandatory, and a locked row runs the 200 Hz sine over 40 samples with fixed-seed trrandom noise. The tau floor it once set is now 2.2 ms (R22).
     - pulse_count_mismatch, and the no_hysteresis fault.
     - pulse_count_mismatch run and passing on the schematic: all 80 samples at tt count every edge with 0.4 mV rms of noise at IN (doc/slicer_study.rst). The noise is a piecewise-linear source of fixed-seed gaussian steps rather than trrandom, for the CI time. The no_hysteresis fault is built and not caught by that row, since 51 faulted samples did not chatter. The hysteresis floor catches it instead, and lassotile:fault:no_hysteresis stays on signoff/pending.
   * - R7
     - pulses at 10 kHz with the square or the sawtooth. REF starts at IN(0), 14 mV away from the wave's mean, and the count opens before REF has moved.
     - high
     - The stimulus uses a = 36 mV, REF starts at the computed cycle mean by .ic, and the count opens after REF holds its periodic level (R17, C1).
     - python/stimulus.py computes the cycle means and its tests compare them with hand values. pulses at 10 kHz, square and sawtooth, with s(0) of both signs, at tt and ff_hot.
     - Run and passing on the schematic. The rows pulse_count_square_low_start and pulse_count_sawtooth_high_start count every edge at 0.4 V and 0.8 V at tt and ff_hot, and the locked rows cover s(0) = +1 for the square and -1 for the sawtooth (doc/slicer_study.rst).
   * - R8
     - The geometry checker on mirror_m, a capacitor array or a ladder. It cannot tell the devices apart or reach a MIM plate.
     - medium
     - Each device's role comes from the cell description, and the checker traces every layer of the tech module's table up to TopMetal1 and Vmim.
     - The three planted patches on a pair, a mirror, a capacitor array and a ladder, and a checker test on a gate reached only through Metal3.
     - Not built yet. The checker is step 4 of the plan's order of work.
   * - R9
     - The open_reference fault. A cut at the capacitor or the label stub leaves enough capacitance on REF for one pulse per cycle.
     - medium
     - The patch cuts the wire between the comparator's REF gate and the filter node.
     - The fault run at tt.
     - Not built yet, with the slicer's layout in step 5.
   * - R10
     - CI over 60 minutes once every row runs at three corners with mismatch.
     - medium
     - The study measures a time table of every bench on 2 cores, benches start REF at its mean, and each fault names one row.
     - ``signoff run`` of each configuration timed on 2 cores, with the table in the README.
     - Run. doc/slicer_study.rst, section "Time on 2 cores", gives each bench point's time and the README the whole run's. The benches start REF near its periodic level, count one cycle, and put the noise only in windows around the edges.
   * - R11
     - offset_dc at ff_hot. The simulator's default ABSTOL of 1 pA and GMIN of 1e-12 S each move REF by about 1 mV.
     - high
     - Every simulation sets abstol and gmin to 1e-15 or below.
     - The [spice] options of signoff/primitives.toml and signoff/slicer.toml, and the devices bench's and stimulus decks' own options. offset_dc at ff_hot at these tolerances and ten times tighter, within 0.1 mV.
     - Options set in every deck that the project runs. On the built filter REF - IN at ff_hot agrees within 0.0015 mV at 1e-15 and 1e-16, at 0.4 V and 0.8 V. offset_dc not built yet.
   * - R12
     - settle from 0.8 V to 0.9 V at ss_cold. A five-transistor follower's REF-side device has gate and drain on REF and needs a tail above VDD.
     - high
     - No device has both gate and drain on REF. The candidates are symmetric OTAs.
     - The headroom table, and settle at ss_cold from 0.8 V to 0.9 V on the schematic.
     - Run and passing. No device of the built filter has gate and drain on REF, and settle from 0.8 V to 0.9 V at ss_cold holds at 40.2 ms.
   * - R13
     - offset_dc at tt. Long nmos load stacks draw more gate current than the picoampere node carries.
     - high
     - Long stacks are struck, every gate and diffusion on a picoampere node is budgeted, and no signal-path nmos runs at picoamperes with its source on VSS.
     - The filter's leakage table, with gate and junction currents from the devices bench.
     - Run. The built filter's tables of REF and R come from python/filter_study.py leakage. Its sink and replica are four long nmos in series each with sources on VSS, at about 300 pA at ff_hot with the standing currents. They are Vds-matched by cascodes, so both stacks see the same gate, source and drain voltages, and their gate sits at 0.05 V to 0.24 V over the corners. The tables of the other picoampere nodes are not built.
   * - R14
     - offset_dc at ff_hot. A signal-path mirror at five times its Vgs = 0 current shifts REF by about 4 mV, against 0.5 mV budgeted. The area line did not add up.
     - high
     - Five times for bias mirrors only, twenty-five times or Vds-matched for signal-path mirrors. The area budget is 7200 um2.
     - Sizing tests at 4.9, 5.1, 24.9 and 25.1 times, and slicer.area_um2 once laid out.
     - Sizing tests run and passing. In the chosen filter every bias mirror keeps 5x, the least 8.29x on the nmos tail, and every signal-path mirror is Vds-matched or a twin (``lassotile size slicer``). Area not built yet, step 5.
   * - R15
     - The pmos probe at ff_hot. Its load carried far more than its tail, which the plan's rules did not explain.
     - low
     - The probe senses each well, tail and load current. Junction leakage of the pair's wells became a process fact.
     - The junction figures of the devices bench, per um2 of p+ diffusion in a well at VDD and of n+ diffusion in the substrate, at three corners.
     - Run, figures in doc/process_facts.md.
   * - R16
     - The crossing of ss, -40 C and bcs passives. tau falls under its floor when n drops at -40 C.
     - medium
     - tau near 6.5 ms at tt, fixed after the devices bench measures n at -40 C and 85 C.
     - The devices bench's n at three temperatures and three processes. ``lassotile size slicer`` prints tau at the three corners and both crossings from it and refuses one outside 2.2 ms to 14 ms. tau measured on the schematic later.
     - Run. tau on the built filter is 4.7 ms to 5.2 ms at tt, 5.4 ms to 10.9 ms at ss_cold and 3.7 ms at ff_hot, from 4.4 ms to 8.9 ms at the crossing with bcs passives and 4.5 ms to 4.6 ms at the crossing of ff with wcs passives (doc/filter_study.rst).

Sizing of the starting point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``lassotile size slicer`` sizes the plan's first filter candidate and the two-stage comparator from the facts file of the devices bench (doc/process_facts.md). It is the starting point of the filter study, not a chosen design. The figures below come from that command on this tree.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Note
   * - gm_eff for 8 pF and 6.5 ms
     - 1.231 nS
     - C / tau
   * - n of the pmos input at tt, 27 C
     - 1.259
     - the plan assumed about 1.4
   * - branch current of a plain OTA
     - 40.1 pA
     - 44.6 pA at the plan's n of 1.4
   * - tau at ss -40 C with bcs passives, and at ff 85 C with wcs
     - 4.49 ms and 8.64 ms
     - inside 2.2 ms to 14 ms, with the bias currents fixed
   * - predicted sigma of the filter, the comparator and the slicer
     - 0.961, 1.058 and 1.430 mV
     - every pair drawn at the area its share needs
   * - tightest mirror under a margin rule
     - filter_upper_in, 29.5 times
     - the divided pmos copy at 40 pA, against 25 times
   * - leakage on REF at ff_hot
     - 3.75 pA
     - refused, over the 1.0 pA budget

The command refuses this starting point for one rule. The divided pmos copy MP5 has its p+ drain on REF in a well at VDD, and at 16 pA per um2 its 0.17 um2 of drain alone passes 2.7 pA. The two gates on REF add 0.96 pA, so even without the drain the sum sits at the budget. Choosing how current enters REF is therefore the first question of study step 2. Study step 2 answered it with a replica that takes every leak on REF from REF again, and the starting point is no longer the design, so its refusal has left signoff/pending. ``lassotile size slicer --candidate starting_point`` still prints it, and a Rust test fails if any other rule of it breaks.

Two more results bear on step 2.

- The nmos mirrors of the filter carry 0.4 nA, only 0.38 times their own Vgs = 0 current at ff 85 C. No drawable nmos reaches the 25 times of a signal-path mirror at nanoamperes, because the nmos current per square at Vgs = 0 rises with L at every width. We therefore mark these mirrors Vds-matched, and a simulation at ff_hot must show their ratio. A diode this close to its Vgs = 0 current sits near zero Vds, so step 2 must also raise their current or their length. Step 2 runs them at 1 nA in twin pairs instead, whose common ratio error moves only gm_eff (doc/filter_study.rst, section "Sizing of the candidates").
- The comparator's nmos load is marked Vds-matched, since both load nodes sit at one voltage at the trip point. The comparator step must show that at ff_hot.

Filter of study step 2
~~~~~~~~~~~~~~~~~~~~~~

We chose the candidate with complementary input pairs and a replica that follows IN, among three that were simulated at tt, ss_cold and ff_hot. Its sink on REF and a replica share gate and source, matched cascodes hold their drains at one voltage, and a loop with its own complementary pair holds the replica node at IN, so that the leakage of REF's devices is cancelled by identical devices on the replica node. It settles within 40.2 ms at every point of the settle row, holds REF - IN within 0.47 mV at the three corners, and keeps the net leakage on REF within 1.0 pA. At 0.6 V and tt its offset over the 39 of 40 samples that converge has a mean of -0.22 mV and a sigma of 2.08 mV, twice the plan's share for the filter. It draws 16.4 nA at tt with IBF and has 4638 um2 of gate area. doc/filter_study.rst holds the figures of all three candidates and the reasons for the choice. The tau floor of 2.2 ms from R22 holds with a least tau of 3.58 ms at ff_hot.

Comparator of study step 3
~~~~~~~~~~~~~~~~~~~~~~~~~~

The comparator has its own complementary input pairs, each draining onto a diode, a ratioed pmos latch with alpha = 1.2, a second stage and a current-limited output inverter (doc/comparator_study.rst). The plan's third review round numbers the cases C1 to C5 below R17 to R21, so C2 is R18, C4 is R20 and C5 is R21. R23 has no row of its own here, and its state is this.

- R23, a fixed ratio gives a hysteresis that follows n UT. Run. The trip bench gives 10.9 mV at tt, 8.5 mV at ss_cold and 12.5 mV at ff_hot, 0.79 and 1.15 times the value at tt, and the floor of R21 holds at ss_cold with a least sample of 3.79 mV. The hysteresis is larger than the plan's 4 mV, so the slicing budget takes half of 12.5 mV at ff_hot instead of half of 4.7 mV. The sawtooth at 200 Hz still gives 17.6 mV of IN - REF at the least tau.

Cases from the second reading of the plan
-----------------------------------------

Five cases were filed from a second reading of the plan and the specification, without simulation. We checked each one against the plan, the locked limits and the temporal-frequency imager thesis. Nothing of the slicer exists yet, so every rule below is a requirement on the part when it is built. None of them changes a limit.

Each number says where it comes from.

- (hand) is a hand calculation.
- (script) is a cycle average or a first-order filter response from a short Python script with no circuit in it.
- (run) is the ngspice device run listed at the end of this section.

We use the plan's time constants at the three corners, 6.5 ms at tt, 5.6 ms at ss_cold (6.5 x 0.78 x 1.1) and 7.0 ms at ff_hot (6.5 x 1.19 x 0.9) (hand). UT is 20.1 mV at -40 C, 25.9 mV at 27 C and 30.9 mV at 85 C, and n is 1.4 unless stated.

.. list-table::
   :header-rows: 1
   :widths: 6 30 24 20 20

   * - Case
     - Bench and rows
     - Holds for the plan
     - State
     - Pending key
   * - C1
     - pulses, rows pulse_count and pulse_count_python, at 10 kHz
     - yes at 10 kHz, weaker at 1 kHz, example mechanism corrected
     - run, REF's drift over the counted cycle within 0.5 mV at every point of the locked rows
     - none, the row is closed
   * - C2
     - input range, comparator and filter pairs, settle and pulses at 0.3 V and 0.9 V, flash taps
     - yes, and the gap is larger than filed
     - run for the filter and the comparator, pulses at 0.3 V and 0.9 V count every edge at three corners
     - none, the row is closed
   * - C3
     - settle, row settle
     - yes
     - run, the bench takes the final value from an operating point and fails an unsettled REF
     - none, the row is closed
   * - C4
     - OUT port, comparator, every slicer bench
     - yes, one figure depends on an undefined measuring point
     - run, 50 fF from the plan's port table, t_switch_us within 4.21 us at three corners
     - none, the row is closed
   * - C5
     - pulse_count_mismatch, offset_dc hyst_mv
     - yes, with "likely" weakened to "possible"
     - run, 0.4 mV rms noise from the plan, floor of 2.5 mV held by 120 samples
     - none, the row is closed

C1. The pulse count closes before REF reaches its level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failing case.** At 10 kHz the pulses bench (rows pulse_count and pulse_count_python, every shape, level and corner) ends its count while REF is still near the computed mean where it started. A filter whose REF settles well above that mean under a 10 kHz input passes both rows. In use the positive peak of IN then no longer crosses REF and the pulses stop.

**Check.**

- One cycle of wait and ten counted cycles end at 1.1 ms. The plan does not fix the count, and ten is the case's figure. That is 0.16 tau at ff_hot to 0.20 tau at ss_cold, so REF covers 15 % to 18 % of its way to its own level (hand). A level 30 mV above the mean shows as 4.4 mV to 5.3 mV, and the count passes.
- With the 20 mV-peak wave that the pulses bench drives, the sine's positive peak lies 17.3 mV above its cycle mean, the sawtooth's 16.4 mV and the square's 20.0 mV (python/stimulus.py). With the plan's 6 mV offset and half of 4 mV hysteresis, the sine's pulses stop once REF sits more than 9.3 mV above the mean (hand).
- At 1 kHz the count ends at 11 ms, which is 1.6 to 2.0 tau, and REF covers 79 % to 86 % of its way (hand). A 30 mV shift is then seen. Only a shift between the margin and about 1.3 times it, 9.3 mV to 11.8 mV for the sine, passes. The 1 kHz part of the case is therefore much weaker than the 10 kHz part. At 200 Hz the count ends after about 8 tau or more and sees any shift.
- The ideal tanh law of a subthreshold OTA moves REF's level very little. For the sine REF balances 0.4 mV above the mean at tt, 0.6 mV at ss_cold and 0.3 mV at ff_hot, and for the sawtooth 0.2 mV to 0.4 mV (script). The square balances exactly at its mean, since a two-level wave does so under any odd law. A large shift needs a slow internal node.
- The case's example is right as arithmetic. 50 fF at 2 pi x 10 kHz x 35 mV takes 110 pA, more than a 100 pA tail (hand). It describes the probe followers, though, not the plan's candidates, whose pair runs at nanoamperes, where 110 pA is a few percent of the tail. The nodes to watch in the candidates are the nanoampere diodes, the picoampere copies and the loop that holds the sink's replica at REF's voltage. The plan's first review round puts the internal poles above 0.5 kHz, far below 10 kHz, so the 40 mV peak-to-peak input drives these nodes in large signal. How far REF moves is unknown until the filter is simulated.
- A filter with no output current passes every pulse row at every frequency, since REF starts at the mean and stays there. Only the settle bench, with the rule of C3, is certain to see such a filter.

**Rule.** The pulses bench opens its counting window only after REF's cycle average has settled to within 1 mV of its periodic level, the level at which REF's net drift over one cycle is zero. The bench finds that level by a short search started from the computed mean, or else waits five time constants of the corner before counting. It prints the periodic level minus the computed mean, so that a shift shows even where the count passes.

**State.** Run and passing on the schematic. benches/slicer/pulses.sp starts REF at its operating point with IN held at the cycle mean, measures REF's drift over one cycle, and where it drifted by 0.5 mV or more holds REF twice at the level that a first-order step and then a secant give. It prints REF's cycle average and its drift over the counted cycle. The project row pulse_ref_drift holds that drift within 0.5 mV at all 54 points of the locked rows, and the worst is -0.45 mV at 200 Hz at ss_cold. REF's average at 200 Hz at tt lies 0.47 mV above the linear hand figure, the cycle mean plus the DC offset (doc/slicer_study.rst, section "REF's periodic level").

**Pending key** ``slicer-review:c1-pulses-periodic-ref``, removed once the pulses bench held REF's drift within 0.5 mV a cycle at three corners.

C2. The input pairs are sized for a narrower range than IN's port
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failing case.** The port table allows IN a DC level of 0.3 V to 0.9 V, and the settle row steps from 0.4 V to 0.3 V and from 0.8 V to 0.9 V. The plan's Input range section sizes the pairs for 0.35 V to 0.92 V only, and it states only the pmos pair's ceiling and the nmos pair's floor. A comparator or a filter sized from it can stop working near 0.3 V at ff_hot. No row would show it, since the pulse rows run only at 0.4 V and 0.8 V and the settle row reads only REF. The 4-bit flash reuses the same comparator at its taps.

**Check.**

- With the excursion of +14.7 mV and -25.3 mV of the 20 mV-peak wave that the pulses bench drives, the port's levels take IN from 0.275 V to 0.915 V (hand). The settle row alone already reaches 0.3 V. The plan's lower end of 0.35 V misses both, although its own sentence names the 100 mV steps.
- The 4-bit flash covers 0.2 V to 1.0 V in 50 mV steps, so its taps lie at 0.25 V to 0.95 V (hand).
- A pmos pair has a floor as well as a ceiling. Its drains sit on the nmos load, whose Vgs at ff_hot is n UT ln 5 = 70 mV at the five-times rule, and n UT ln 25 = 139 mV at the twenty-five-times rule that the plan asks of mirrors that move the trip point (hand). With 4 UT = 123 mV across the pair device, its source must stay above 193 mV. Vsg may then fall to -157 mV at IN = 0.35 V but only to -57 mV at 0.25 V. With a 25x load the limits are -88 mV and +12 mV (hand). The case's figures hold.
- The ceiling at ss_cold is Vsg <= 1.08 - 0.92 - 0.080 = 80 mV (hand).
- The run sets these side by side for one pmos of 10/1 um fingers with its well on its source, at 2.5 nA, our guess for a comparator pair device. At ss_cold its Vsg is 287, 231, 175 and 118 mV for 1, 10, 100 and 1000 fingers, about 56 mV less for each tenfold width, so 80 mV needs about 5000 fingers (run). At ff_hot the same current gives +25, -68, -193 and -362 mV (run). The floor allows about 50 fingers at 0.35 V and about 8 at 0.25 V. At the width the ceiling needs, the source at ff_hot sits at least 0.36 V below IN, under the load's drain voltage even at 0.35 V.
- A plain pmos pair of one width therefore cannot meet both the ss_cold ceiling at 0.92 V and the ff_hot floor, not even over the plan's own 0.35 V to 0.92 V. The case is right and understates the gap. The same applies to a plain pmos pair in the filter, which the settle row takes to 0.3 V.
- A hand estimate from the plan's process-facts table gave a narrow window at 0.35 V instead. The run shows why it misleads. At ss -40 C the table's 0.35 pA per square for a 10/10 um pmos at Vsg = 0 equals that device's gate current, 0.355 pA against 0.354 pA of drain current (run). It is tunnelling through the 100 um2 gate, not channel current, so a subthreshold slope drawn from it puts Vsg at ss_cold about 100 mV too low.

**Rule.**

- The headroom table covers IN from 0.25 V to 0.92 V for the slicer, and to 0.95 V for the flash taps, at ss_cold, at ff_hot and at ff 85 C with 1.08 V.
- It states both sides of each pair. A pmos pair keeps IN + Vsg + 4 UT <= VDD where Vsg is largest and IN + Vsg >= Vload + 4 UT where Vsg is smallest. An nmos pair keeps IN - Vgs >= 4 UT where Vgs is largest and IN - Vgs + 4 UT <= VDD - Vload where Vgs is smallest. Vload is the load's gate voltage under the mirror rule that applies to it.
- The comparator's topology is chosen from that table before the comparator is sized, and so is the filter's pair. A complementary pair or a level shift may be needed.
- Project tests run the pulses bench at DC levels 0.3 V and 0.9 V at all three corners. The square wave is among their shapes, since it holds IN at 0.275 V and 0.915 V for half of each cycle. Their time goes into the CI time table.

**State.** Run for the filter. python/filter_study.py headroom sweeps IN from 0.25 V to 0.92 V at ss_cold and at ff 85 C with 1.08 V. The filter's complementary pairs keep 4 UT on every input device, and on at least one tail at every level (doc/filter_study.rst). python/comparator_study.py headroom does the same for the comparator, whose complementary pairs keep 4 UT on every input device over the span, with one full pair at every level. A pmos pair alone stops at 0.62 V at ss_cold and an nmos pair alone starts at 0.31 V (doc/comparator_study.rst, section "Input range"). The pulse rows at 0.3 V and 0.9 V, pulse_count_range_200 and pulse_count_range_10k, count every edge at all 24 of their points at three corners (doc/slicer_study.rst). The flash release checks its own taps.

**Pending key** none, the row is closed. The flash's taps up to 0.95 V wait for release 0.3 under its own pending rows.

C3. A far too slow filter can pass the settling row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failing case.** The settle bench (row settle) times REF until it stays within 5 mV of "its final value", and neither the plan nor the row says where that value comes from. Read as the last point of the run, it lets a filter that is far too slow pass. The worst case is ss_cold after the step from 0.8 V to 0.9 V, where the tail has least headroom.

**Check.**

- A starved tail there is what the plan's own pmos probe showed at ss_cold with IN at 0.92 V, 1.8 pA against 105 pA. That would raise tau about 58 times, to near 0.4 s (hand).
- With tau = 500 ms and a 60 ms run, REF moves 11.3 mV for a linear filter and 6.3 mV under the tanh law at -40 C (script). It stays within 5 mV of the run's last point from 32.6 ms or from 12.5 ms, so the bench prints a time under the 50 ms limit and passes. The case's 8 mV and 20 ms lie between these. True settling to 5 mV takes 1.5 s for the linear filter and 1.7 s under the tanh law (script).
- A REF that does not move at all prints zero.
- The case is right that the other rows do not see tau. offset_dc works at DC, the offset ramp averages over both halves of its triangle so that the lag cancels, and the pulse rows start REF at the mean.
- The plan does not fix the run length either. A run shorter than 50 ms could never fail the row.

**Rule.** The settle bench takes the final value from a separate operating point at the stepped IN, at the same corner, sample and tolerances. It runs the transient for a stated time beyond 50 ms, prints the time after which REF stays within 5 mV of that value, and fails if REF is not within 5 mV of it at the end of the run. The operating point leaves the comparator near its trip point, and the comparator's state changes the gate current of its REF device by part of the 1.0 pA budget. The two values may therefore differ by up to about 1 mV, which the 5 mV band absorbs.

**State.** Run and passing. benches/slicer/settle.sp takes the final value from an operating point at the stepped IN, runs 80 ms after the step and prints the word failed when REF ends more than 5 mV from that value. It also fails a REF that never leaves the band. python/tests/test_settle.py feeds the same measure a trace that moves 8 mV in 60 ms toward a value 100 mV away, which fails, and a tanh-law trace that agrees with the hand integral. The pending row of this case is gone. The row settle itself stays open for the filter's own misses.

**Pending key** ``slicer-review:c3-settle-final-value``. The settle bench is not built, and its final value must come from an operating point at the stepped IN, not from the end of the run.

C4. OUT has no stated load
~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failing case.** The port table promises a rail-to-rail OUT up to 10 kHz but gives no load, and no bench connects one or measures the comparator's 5 us switching time. Every row can pass with OUT open. The imager group then loses pulses at 10 kHz once it connects the block to its column wiring.

**Check.**

- The plan gives the comparator 25 nA and does not split it. With the case's 10 nA in the current-source side of the second stage, a full 1.2 V edge takes C V / I = 6 us into 50 fF and 60 us into 0.5 pF (hand). To half the supply it takes 3 us and 30 us.
- Whether 50 fF already misses the 5 us depends on where the switching time is read, which the plan does not say. That part of the case is open, not shown.
- At 10 kHz the sine keeps IN above its mean for 57 us and below it for 43 us of each cycle (hand). An edge of 60 us reaches neither rail, so with 0.5 pF OUT no longer swings rail to rail.
- Moving 0.5 pF through half the supply in 5 us needs 60 nA, and through the full supply 120 nA (hand), against 25 nA for the whole comparator in the plan's budget. The load also draws C VDD f = 6 nA from VDD at 10 kHz (hand), which row 3 must include.
- The plan lets the output stage's off device leak up to 10 nA at ff 85 C, the same order as the case's 10 nA current source. A current source that does not clearly exceed that leak cannot pull OUT to its rail at ff_hot.

**Rule.**

- The port table states OUT's largest load, agreed with the imager group.
- Every slicer bench connects that load to OUT, the current bench included.
- A comparator bench measures the switching time with that load at each corner, for the plan's 20 mV, 10 kHz sine, from IN crossing the trip point that offset_dc finds for the same sample to OUT crossing half the supply, and fails above 5 us. We start at the trip point because, counted from IN crossing REF, the offset and half the hysteresis alone would take 1.6 us to 6.4 us of it (2 mV to 8 mV at 1.26 mV/us) (hand).
- The same bench fails if OUT does not come within 10 % of the supply of each rail in each half cycle.
- The output stage, with a buffer if it needs one, is sized for that load, and its current source is stated against its off device's leakage at ff_hot.

**State.** Run and passing for the comparator. The plan's port table now gives OUT a load of at most 50 fF, a gate in the pixel and its wire. benches/slicer/trip.sp loads OUT with 50 fF and measures t_switch_us, the 10% to 90% time of OUT under a 20 mV, 10 kHz sine, which needs OUT to pass both 10% and 90% of the supply. It is 1.86 us at tt, 1.49 us at ss_cold and 4.21 us at ff_hot (python/comparator_study.py corners). The settle bench loads OUT as well, and so do the pulses and current benches. The row pulse_switch_10k holds the same time on the slicer's own 10 kHz edges within 5 us, with 4.43 us at most at ff_hot. The pending row of this case is gone.

**Pending key** ``slicer-review:c4-out-load``, removed once the trip bench measured the switching time at three corners.

C5. The chatter row has no noise figure and the hysteresis no floor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failing case.** Row pulse_count_mismatch adds noise at IN, but neither the plan nor the row gives its rms value or bandwidth. The no_hysteresis fault only forces the noise high enough to make a comparator without hysteresis chatter. A corner or mismatch sample whose hysteresis has shrunk to 1.5 mV can then pass, although about 4 mV is mandatory, because offset_dc prints hyst_mv without a limit.

**Check.**

- At 200 Hz the sine crosses its mean at 0.039 mV/us, 0.2 mV in 5 us (hand). A few tenths of a millivolt of noise within the comparator's bandwidth makes a comparator without hysteresis switch back, so the fault can fail at a noise that 1.5 mV of hysteresis still rejects. The case holds.
- The hysteresis is n UT ln(alpha1 alpha2). About 4 mV at tt needs ln(alpha1 alpha2) = 0.11, a ratio near 1.056 per side (hand). With the ratio fixed, the same devices give 3.1 mV at ss_cold and 4.7 mV at ff_hot (hand), so a floor must hold at each corner.
- The case's ff_hot arithmetic holds. A diode at the five-times rule sits at n UT ln 5 = 2.25 UT, and exp(-2.25), about 10 % of its current, is lost to its low Vds (hand). That is more than the 5.6 % the ratio rests on. The plan, however, already asks twenty-five times, or a Vds-matched mirror shown at ff_hot, of any mirror that moves the trip point, so a load at five times breaks the plan's own rule.
- The loss remains possible. At the trip point the feedback device drains onto the other branch's diode node, which then carries almost no current and sits low, so that device's ratio depends on its Vds at any current density. Only a simulation at ff_hot shows how much hysteresis is left. "Likely" is not shown, "possible" is.
- The temporal-frequency imager thesis, section 4.6, measured the two sides of its comparator's hysteresis at about 5 mV and 22.5 mV at the lower bias, against equal ratios on both sides, and names current mismatch at subthreshold bias as a possible cause. This supports the case's point that more than designed mismatch moves the hysteresis.

**Rule.**

- The pulse_count_mismatch bench states the noise's rms value and bandwidth once, derived from the photoreceptor, and sets the trrandom step from that bandwidth and the comparator's.
- The no_hysteresis fault must fail at that noise, not at a noise raised until it fails.
- A project test reads hyst_mv from offset_dc at every corner for each of the 40 samples and fails any below a stated minimum derived from the noise figure. It also prints the largest value, since the plan's slicing budget counts half of 4 mV.
- The comparator step shows the feedback ratio at the trip point by simulation at ff_hot, as the plan's mirror rule asks.

**State.** Run and passing for the floor. The plan now sets the noise at 0.4 mV rms in 5 us steps and the floor at 2.5 mV. python/comparator_study.py floor runs the trip bench for 40 fixed seeds at tt, ss_cold and ff_hot and fails any sample under 2.5 mV. The least is 3.79 mV at ss_cold, and the greatest 14.79 mV at ff_hot. At the trip point the feedback device drains onto the other branch's diode node, and at ff_hot a latch with wide diodes lost most of its ratio there, so the feedback ratio is set by device lengths with narrow diodes (doc/comparator_study.rst). The pulses bench adds the noise in mismatch samples, and the 80 samples of pulse_count_mismatch count every edge (doc/slicer_study.rst). The pending row of this case is gone.

**Pending key** ``slicer-review:c5-noise-hysteresis-floor``, removed once the floor test held at three corners.

Runs and scripts
~~~~~~~~~~~~~~~~

We ran two small device decks with ngspice 45 and the kit's models, in a scratch folder with the kit's .spiceinit beside them and abstol and gmin at 1e-15. They were study runs and are not kept in the repository. The devices bench of the slicer study's first step measures the same device figures by a committed command. No slicer circuit was simulated.

.. list-table::
   :header-rows: 1
   :widths: 24 36 40

   * - Deck
     - Command
     - Result used
   * - multiplier_ss.sp, multiplier_ff.sp
     - ``PDK=ihp-sg13g2 ngspice -b multiplier_ss.sp``, and the same for ff
     - Vsg of a pmos with 10/1 um fingers, well on source, gate at 0.5 V, drain at 0 V, 2.5 nA, for 1, 10, 100 and 1000 fingers, at ss -40 C and ff 85 C (C2)
   * - leak_ss.sp
     - ``PDK=ihp-sg13g2 ngspice -b leak_ss.sp``
     - drain and gate current of a 10/10 um pmos at Vsg = 0 and 0.6 V across it, at ss -40 C (C2)

The same leak deck at tt and ff did not finish within two minutes and was stopped, so we have no figure for those corners. The short Python scripts behind the figures marked (script), a cycle average of the log-law wave under the tanh law (C1) and the first-order and tanh responses of a 500 ms filter (C3), were kept in the same scratch folder and are not in the repository either. The stimulus code of the study's first step computes the cycle means again, with tests against hand values.

Findings of the plan's fourth review round
------------------------------------------

The plan's fourth review round, on the area of the slicer, adds R25 to R29. The release 0.1 step of pmos and long-channel rows answers R25 and the row part of R28. The others wait for the area step and the offset benches.

- R25, no finger longer than the capacitor fits in the block. Run and passing. The stacked row style draws a longer device as series segments, each a device of the netlist (README, section "Long-channel stacks"). The test ``router::tests::long_stacks_keep_their_pitch_span_and_centroid`` holds mirror_long and pair_long_pmos within 70 um, and ``router::tests::row_longer_than_the_span_is_refused`` refuses a stack of 70.005 um.
- R28, in part. Run and passing for the rows. The first test above asserts a row pitch of at most 1.2 um and the longest row on the tiled geometry, and the drawn pitch is 1.03 um. The area and share checks wait for the area step.

Findings of the plan's sixth review round, first repair of the pulses bench
---------------------------------------------------------------------------

The plan's sixth review round adds R35 to R49. The first repair of the pulses bench answers R38, R40, R41 and R42, and writes R43 and R49 as cases outside CI with their misses on signoff/pending. The second repair answers R39 and R47, and the others come with the stacks' repair, the area step and the resizes. Every figure below comes from ``signoff run signoff/slicer.toml`` on this tree unless it names another command.

- R38, a runt on OUT was not counted. Run and passing. Both counters count rising and falling edges at 10%, 50% and 90% of VDD, each of the six counts must equal the cycles, and miscount adds every difference and every narrow pulse at each level. The case decks runt_low.sp (a 2 us runt to 0.55 V) and runt_middle.sp (to 0.66 V) give miscount 3 and 6 through both counters, where a count at the middle level alone gives 0 and 9. Every pulse, drift and switching item that held before still holds at every corner with the three-level count, with the same figures as before (doc/slicer_study.rst, section "Figures at three corners").
- R39, REF's drift rule did not scale with frequency. Run and passing. The bench holds REF through a conductance of 1 mS at its operating point for one cycle, 2 ms after the release once the replica loop has settled, and takes REF's periodic level as the level at which the current into that source would average zero. The slope comes from two operating points with REF forced 1 mV either side, and a second settled cycle gives a secant where the estimate lies more than 1 mV away. REF is released at that level. The project row pulse_ref_distance holds REF's window average within 0.5 mV of the level at every point of pulse_ref_drift, and pulse_ref_drift stays as it was. At 10 kHz and tt the 0.4 V sine from phases 0, 0.5 and 0.75 gives window averages within 0.138 mV of each other (doc/slicer_study.rst, section "REF's periodic level").
- R40, the Python count was never held on the noisy samples. Run and passing. The project row pulse_count_python_mismatch holds miscount_py over the 80 samples of pulse_count_mismatch, from the same runs, and all 80 count every edge.
- R41, the counter tests could not fail on a wrong window or narrow limit. Run and passing. late.sp puts a glitch before a window that opens at 2.0 ms, long_narrow.sp and long_wide.sp put 200 us and 300 us pulses on a 5 ms period. python/tests/test_pulses.py runs all twelve case decks through both counters, which agree on every deck.
- R42, the hand check compared REF with itself. Run and passing. The hand figure solves the two input pairs' tanh laws over one cycle of the wave, with n from the process facts and the tails and the DC offset from an operating point with IN at the level. A free run of 10 cycles with nothing held, 10.6 tau at tt, is the second simulation. At the 200 Hz sine at 0.4 V at tt the bench's periodic level is 397.313 mV, the hand figure 397.327 mV and the free run 397.295 mV. The periodic level lies within half the rectification shift, 0.032 mV, of the hand figure, and the window average within 0.1 mV of the hand figure and of the free run. ``make test`` runs the check after the sign-off run, and it fails on a missing or garbled figure (doc/slicer_study.rst, section "REF's periodic level").
- R43, pulses under mismatch at ss_cold lose whole cycles. Run and failing, listed. ``make pulses-ss-cold`` runs the 10 kHz sine at 0.8 V at ss_cold over CI's 40 seeds outside CI. 7 of the 40 samples lose the counted cycle, miscount 6 from both counters, as the review found. The case stands on signoff/pending until the filter's rebuild and the comparator's fit.
- R47, the distance rule at 10 kHz asked for more than the bench resolved. Run and passing. No figure takes tau_ms, which the bench no longer prints. At the review's point, the 10 kHz square at 0.9 V at ss_cold, the distance moved by 0.0004 mV, from +0.0432 mV to +0.0436 mV, with reltol, chgtol and trtol ten times tighter, within the 0.1 mV that the review asks. abstol stayed at 10 fA, because 1 fA stopped the run 28 ns in. REF's level itself moved by 0.32 mV there, from 892.366 mV to 892.047 mV, and trtol 7 moved the levels of the 10 kHz square and sawtooth by up to 0.54 mV, so the bench keeps trtol 1 (doc/slicer_study.rst, section "Numerics").
- R49, OUT's switching time was held on the nominal sample only. Run and failing, listed. ``make pulses-ff-hot`` runs the 10 kHz sawtooth at 0.8 V at ff_hot over CI's 40 seeds outside CI. t_switch_us reaches 5.03 us there, and 5.14 us over 40 samples from seed 6363, the review's draw (``signoff sim`` with ``--seed 6363``). The same run found a miss that the review's draw did not have. Sample 30 of CI's seeds never brings OUT above 0.6 V and makes a runt at each fall of the wave, miscount 5. Both cases stand on signoff/pending until the comparator's fit.

Findings of our own runs
------------------------

- F1, at ff, -40 C and 1.08 V the replica loop lost R, and OUT never rose at 0.8 V. Run and passing. The loop mirror's copy into G is twice its diode, and row pulse_count_ff_cold holds the point.
- F2, at 10 kHz with a 20 mV-peak wave the latch turned too late in slicers with some offset. Run and failing in one sample at ss_cold. Shorter low mirrors, a 4 nA nmos tail and pulse_count_mismatch_10k.
- F3, the slicer misses row 2 at ss_cold with IN at 0.4 V, by hand. Listed. Over 40 samples the filter's REF - IN spreads twice as wide as at tt, and the offset benches are not built.
