Slicer study, step 2: the filter
================================

The filter of the slicer is an OTA-C unity-gain follower. REF follows IN through an 8 pF cap_cmim, and tau = C / gm_eff lies between 2.2 ms and 14 ms wherever we measured it, at tt, ss_cold and ff_hot and at the two crossings that section "Figures at three corners" computes from them. At ss_cold with IN at 0.9 V the operating point does not converge, and tau is not measured there. The filter study's commands do not measure the crossing of ff transistors with -40 C and 1.08 V. ``make pulses-crossings`` runs the slicer at that crossing and every other, and the slicer counts every edge of the 1 kHz sine at 0.4 V and 0.8 V there (doc/slicer_study.rst, section "Crossings"). This note describes the filter we built as the slicer cell and gives its figures at tt, ss_cold and ff_hot. It then compares it with two rival candidates, and ends with the choice.

Every figure names the command that made it. The commands run from the project's root after ``make``. FS stands for ``python3 python/filter_study.py build/spice/slicer.spice --cell slicer --ibf 2e-9``, which measures the slicer cell with 2 nA drawn from IBF. The slicer cell also holds the comparator, and FS draws 1 nA from IBC for it, so the supply currents and the terminals on REF and R below include the comparator's. The rivals are measured with the same tool on their own files, named in the section "Candidates".

The design
----------

We started from the two plain followers of the plan's probes, which ``python3 ../shared/probes/run.py`` reruns. The pmos follower lost its tail at ss_cold with IN at 0.92 V, and at ff_hot its pair's wells added 20 pA to 50 pA each through their junctions, so that its load carried about 185 pA against a tail of 105 pA. The nmos follower's REF-side device sat in its linear region with gate and drain on REF. The filter below answers each of these. A second pair covers the top of IN's range, no device has gate and drain on REF, and every gate and diffusion on REF has a partner on a replica node, so that their leakage cancels instead of adding.

cells/slicer.rs describes the slicer as a block of matched groups and two capacitors, and ``lassotile build slicer`` netlists it into build/spice/slicer.spice. Every group is a row that the tiler can draw, with fingers of at least 0.3 um and an even count of each device in each row.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices, W/L per finger in um, fingers
     - Role
   * - bias
     - pmos 0.5/20, four fingers each: the IBF diode and its copies into TAIL, NBIAS and LOOPTAIL
     - the tails of both input pairs and of the loop, each equal to IBF
   * - cascode_bias
     - pmos 0.5/100, two fingers into GC
     - bias of the cascode gate
   * - standing
     - pmos 0.3/120, four fingers into REF and four into R, in two rows
     - equal standing currents into REF and the replica node R
   * - pmos_pair
     - pmos 0.3/12, two fingers a side, well at VDD
     - input pair for the lower part of IN's range
   * - nmos_pair, nmos_tail, loop_nmos_tail
     - nmos 0.3/20 pair, two fingers a side, and nmos 0.3/200 tail mirror
     - input pair for the upper part of IN's range
   * - lower_in, lower_ref
     - nmos 0.3/100, diode and copy of two fingers each
     - turn the pmos pair's branch currents up to the pmos diodes
   * - upper
     - pmos 2/10, two fingers a side
     - pmos diodes U1 and U2, where both pairs' branch currents meet
   * - divided
     - pmos 0.3/160, four fingers into REF and four into R, in two rows
     - the branch currents divided by about 53
   * - sink_top, sink_bottom, replica_top, replica_bottom
     - nmos 0.3/200, four devices of two fingers in series for each stack
     - the sink on REF and its replica on R, one gate G, sources on VSS
   * - cascode_ref, cascode_replica
     - nmos 0.75/2.5, two fingers each, gate GC
     - hold the sink's drain X at the replica's drain R2
   * - loop_pmos, loop_nmos, loop_return, diodes
     - pmos 0.3/12 and nmos 0.3/20 pairs on R and IN, pmos 1/10 diode on the loop's return branch, nmos 0.3/200 diodes on G and GC
     - the replica loop, which sets G
   * - loop_mirror
     - pmos 1/10, diode of two fingers and copy of four fingers into G
     - puts twice the loop nmos half's branch current into G's diode, because at ff, -40 C and low supply only that half works at the top of IN's range and G's diode needs more than its whole tail
   * - CREF, CR
     - cap_cmim 73 x 73 um and 26 x 26 um
     - 8 pF from REF to VSS and 1 pF from R to VSS

In normal operation the two input pairs compare IN with REF. The pmos pair's branch currents reach the pmos diodes U1 and U2 through the nmos mirrors, and the nmos pair's drains sit on U1 and U2 directly. One divided copy pushes U2's current into REF and the other pushes U1's current into R. The sink on REF and its replica share gate and source, and the matched cascodes hold their drains at one voltage. The sink therefore pulls from REF what the replica takes from R.

- The loop compares R with IN through its own complementary pair and moves G until the replica takes all that R receives. R then sits 12 mV to 19 mV below REF at tt and ff_hot with IN at 0.4 V and 0.8 V (FS leakage, with and without --net r), so every gate and diffusion on REF has an identical partner on R at nearly the same voltages, and their leakage cancels (section "REF leakage").
- The standing currents keep the sink and its replica well above their Vgs = 0 current at ff 85 C.
- The pmos pair works from 0.25 V up, and the nmos pair to 0.92 V. The pmos pair's tail runs out of headroom near the top of IN's range at ss_cold, and the nmos pair's tail near the bottom (section "Input range").
- CR keeps the loop stable. Without it, a transient with a 5 mV step at tt and 0.6 V left G swinging 114 mV and REF 8.8 mV peak to peak from 20 ms to 30 ms after the step, and with it G and REF stayed within 0.02 mV and 0.09 mV. With CR the same step at ss_cold and ff_hot left G within 0.03 mV and REF within 0.14 mV, and showed no oscillation. These runs use the deck of FS tau with peak-to-peak measures of G and REF added, and the run without CR takes CR out of a copy of the netlist.
- No device has both its gate and its drain on REF.

``lassotile build slicer`` reports 169 devices with dummies, 7075 um2 of gate area with dummies, and 6005 um2 of capacitor for the filter and the comparator together. The filter's part, summed over its devices in build/spice/slicer.spice, is 91 devices with dummies and 4638 um2 of gate area. The bench draws 2 nA from IBF.

Figures at three corners
------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Command
   * - tau from a 5 mV step at 0.3, 0.6 and 0.9 V (ms)
     - 4.68, 4.64, 5.39
     - 5.47, 5.36, failed
     - 3.63, 3.60, 3.58
     - FS tau --level 0.3, 0.6, 0.9
   * - REF - IN at 0.3, 0.4, 0.8 and 0.9 V (mV)
     - -0.21, -0.18, -0.07, -0.02
     - -0.29, -0.28, 0.11, 0.13
     - -0.33, -0.33, -0.38, -0.44
     - FS dc --levels 0.3,0.4,0.8,0.9
   * - REF - IN over 68 levels from 0.25 V to 0.92 V (mV)
     - -0.23 to 0.02
     - -0.30 to 0.16 at 66 levels, 2 failed
     - -0.46 to -0.32
     - FS dc with those levels
   * - supply current of the slicer at 0.4 V, IBF and IBC included (nA)
     - 41.1
     - 39.5
     - 48.4
     - FS dc
   * - t_settle, 0.4 V up and down, 0.8 V up and down (ms)
     - 16.8, 16.8, 18.4, 16.6
     - 20.4, 20.2, 40.2, 28.9
     - 12.6, 12.6, 12.4, 12.4
     - signoff run signoff/slicer.toml
   * - net leakage into REF at 0.4 and 0.8 V (pA)
     - 0.02, 0.07
     - not run
     - -0.49, -0.62
     - FS leakage, with and without --net r

Of the 40 mismatch samples at tt and 0.6 V, 39 converge. The sample with seed 6 finds its operating point only through the transient fallback, and FS counts it failed. The 39 give a mean REF - IN of -0.22 mV and a sigma of 2.08 mV, so abs(mean) + 3 sigma is 6.46 mV (FS mismatch --samples 40 --seed 1 --level 0.6). FS mismatch runs at tt only. At ss_cold with IN at 0.4 V the sign-off run of pulse_count_mismatch_10k puts REF - IN over its window between -8.09 mV and 9.57 mV in 40 samples, twice as wide as the same row's -5.17 mV to 3.41 mV at tt. A sigma near twice the 2.08 mV above puts 3 sigma alone over 8 mV, so by hand the slicer as built already misses row 2 at ss_cold with IN at 0.4 V.

tau stays inside the window of 2.2 ms to 14 ms wherever FS tau converges. Its least value is 3.58 ms at ff_hot and its greatest 5.47 ms at ss_cold with IN at 0.3 V. At ss_cold with IN at 0.9 V, where only the nmos pair works, FS tau finds no operating point without the transient fallback and gives no value, so the window is not shown there. The crossings follow from the measured tau and the capacitor's 10%.

- ss, -40 C with bcs passives is tau at ss_cold times 0.9 over 1.1, 4.39 ms and 4.48 ms at 0.6 V and 0.3 V. It has no value at 0.9 V.
- ff, 85 C with wcs passives is tau at ff_hot times 1.1 over 0.9, from 4.37 ms to 4.44 ms.

The settle bench takes its final value from an operating point at the stepped IN and fails when REF ends more than 5 mV from it. Its worst case is 40.2 ms, from 0.8 V to 0.9 V at ss_cold, within the limit of 50 ms. By hand, the tanh law gives 3.36 tau to come within 5 mV of a 100 mV step at 27 C. With tau of 4.7 ms at tt that is 15.8 ms, and the bench gives 16.8 ms from 0.4 V to 0.5 V. python/tests/test_settle.py feeds the same measure a trace that moves 8 mV in 60 ms toward a final value 100 mV away, and the measure fails it.

FS settle runs the bench's own control script and measure on any filter file, so it can measure the rivals too. On the slicer it agrees with signoff within 0.01 ms at nine of the twelve points. At tt from 0.8 V down, at ss_cold from 0.8 V up and at ff_hot from 0.4 V down, ngspice stops with a time step too small and FS settle gives no value. Its deck takes the bench's parameters and control script, but not the bench's 1 kohm in series with IN or its options for gear integration.

REF leakage
-----------

FS leakage lists every terminal on REF with its area, its device's voltages and its current into REF from the model's operating point. The gate current comes from a zero-volt source on the gate. Each drain current is split into channel, junction and gate overlap parts with the model's own currents, and the channel part is not counted as leakage. ``--net r`` lists the same for the replica node R.

At ff_hot with IN at 0.4 V the terminals on REF and their partners on R are these, in pA into the node.

.. list-table::
   :header-rows: 1

   * - Terminal on REF
     - Area (um2)
     - Into REF
     - Partner on R
     - Into R
   * - standing copy, junction and overlap
     - 0.41
     - 5.90, 0.08
     - standing copy into R
     - 5.97, 0.14
   * - divided copy, junction and overlap
     - 0.41
     - 5.90, 1.07
     - divided copy into R
     - 5.97, 1.14
   * - pmos pair gate, drain at 0.05 V
     - 7.2
     - 0.41
     - loop pmos gate, drain at VSS
     - 0.44
   * - nmos pair gate, drain at 1.18 V
     - 12.0
     - 0.79
     - loop nmos gate, drain at 1.20 V
     - 0.99
   * - cascode, junction and overlap
     - 0.51
     - -0.04, -0.31
     - replica cascode
     - -0.04, -0.29
   * - comparator pmos pair gate, drain at 0.07 V
     - 14.4
     - 0.36
     - comparator pmos partner gate, drain at 0.06 V
     - 0.39
   * - comparator nmos pair gate, drain at 1.18 V
     - 24.0
     - -0.62
     - comparator nmos partner gate, drain at 1.18 V
     - -0.73
   * - sum of magnitudes on REF
     -
     - 15.47
     - sum of magnitudes on R
     - 16.11
   * - signed sum
     -
     - 13.51
     - signed sum
     - 14.00

R is the only other picoampere node of the signal path. X and R2 are the sources of the cascodes, and G is held by its diode. The replica sinks all that reaches R, leakage included, and the sink copies it from REF. What moves REF is therefore the signed sum on REF minus the signed sum on R. It is -0.49 pA at 0.4 V and -0.62 pA at 0.8 V at ff_hot, and 0.02 pA and 0.07 pA at tt, all within the budget of 1.0 pA. The sum of magnitudes on REF alone is 15.3 pA at ff_hot. It would break the budget if R did not follow REF, which is the fault of the rival with a fixed R below.

By hand, gm_eff at ff_hot is 7.2 pF over 3.60 ms, 2.00 nS. The net -0.49 pA moves REF by -0.24 mV at 0.4 V, and -0.62 pA by -0.31 mV at 0.8 V. FS dc gives -0.33 mV and -0.38 mV. The signs agree, and the rest is the OTA's own systematic offset, which reads -0.18 mV and -0.07 mV at tt at the same levels, where the net leakage is near zero.

The cancellation rests on partners that leak alike. The kit's mismatch models vary thresholds and not junction or tunnelling currents, so no sample here tests it. A 10% difference between partners would leave about 1.5 pA at ff_hot.

Tolerances
----------

FS tolerance --corner ff_hot gives REF - IN of -0.3657 mV at abstol and gmin of 1e-15 and -0.3689 mV at 1e-16 with IN at 0.4 V, 0.0032 mV apart. At 0.8 V (--level 0.8) it gives -0.4213 mV and -0.4258 mV, 0.0045 mV apart. Both agree within 0.1 mV.

Input range
-----------

FS headroom sweeps IN from 0.25 V to 0.92 V in 10 mV steps at ss_cold and at ff 85 C with 1.08 V, and gives the least abs(Vds) of each input and tail device. At ss_cold its sweep fails, because part of it finds an operating point only through the transient fallback. The ss_cold column therefore comes from one operating point at each of the 68 levels, with the same deck and measure. 65 of them converge, and IN at 0.57 V, 0.76 V and 0.90 V do not.

.. list-table::
   :header-rows: 1

   * - Device
     - ss_cold, least Vds (UT) at IN
     - ff 85 C with 1.08 V, least Vds (UT) at IN
   * - pmos pair, IN side and REF side
     - 23.2 and 23.2 at 0.25 V
     - 14.8 and 14.8 at 0.25 V
   * - nmos pair, IN side and REF side
     - 5.9 and 5.9 at 0.92 V
     - 4.2 and 4.2 at 0.92 V
   * - pmos tail
     - 0.0 from 0.83 V up
     - 0.7 at 0.92 V
   * - nmos tail
     - 2.1 at 0.25 V
     - 7.5 at 0.25 V

Every input device keeps at least 4 UT over the whole span, at ss_cold over the 65 levels that converge. The tails do not, because each pair hands over to the other at one end. Operating points on the same 68 levels show where each tail keeps 4 UT. At ss_cold the pmos tail does so from 0.25 V to 0.60 V and the nmos tail from 0.30 V to 0.92 V, and at ff 85 C with 1.08 V from 0.25 V to 0.77 V and over the whole span. Every level therefore has at least one pair with a full tail. REF - IN stays within 0.72 mV over the span at ff 85 C with 1.08 V, and within 0.32 mV at the 65 levels that converge at ss_cold (FS dc). A tail below 4 UT is the handover of a complementary pair, and the plan's rule of 4 UT for every tail cannot hold for one. It stands as a listed case on signoff/pending.

Convergence
-----------

Operating points of this filter need care.

- The settle bench sets ngspice's transient fallback to run 200 ms, over 20 tau at every corner, where the default 10 us would leave REF far from its level. In the settle run above all twelve points found their operating points without the fallback.
- FS dc ran 816 operating points without the fallback, 68 levels at tt, ss_cold, ff_hot and ff 85 C with 1.08 V, each with IBF at 1.9, 2.0 and 2.1 nA. 806 converged. The other ten are at ss_cold and found their operating point only through the fallback, which FS counts as failed. They are IN at 0.35, 0.72 and 0.90 V with 1.9 nA, at 0.57, 0.76 and 0.90 V with 2.0 nA, and at 0.67, 0.74, 0.77 and 0.90 V with 2.1 nA.
- FS decks keep ngspice's default fallback. At ss_cold and 0.90 V it ends with G, GC and R within 35 mV of VSS, far from the filter's working state, so a point that needs it gives no figure. The same failure leaves FS tau and FS headroom without a value at ss_cold and drops one sample of FS mismatch.
- Earlier sizes of the same topology failed on one to four of those levels. The pair length and the loop's diode moved those failures in ways we could not predict, so a later change of size must rerun that grid.

Candidates
----------

We compared three candidates. The plan's first candidate is the pmos pair with a loop-driven sink. The plan's third candidate, complementary input pairs, came in two forms, with a fixed replica voltage and with a replica that follows IN.

- pmos_pair is the first attempt of this step, in benches/slicer/study/pmos_pair.spice (subcircuit pmos_pair_filter, IBF 3.4 nA). It has a pmos pair only, long narrow sink devices and a loop that holds R at a fixed VR.
- fixed_replica is in benches/slicer/study/fixed_replica.spice (subcircuit fixed_replica_filter, IBF 2 nA). It has the complementary pairs, the standing currents and the cascoded sink of the chosen filter, with a loop that holds R at a fixed VR.
- tracking_replica is the slicer cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - pmos_pair
     - fixed_replica
     - tracking_replica
   * - tau at 0.6 V, tt, ss_cold, ff_hot (ms)
     - 6.51, 7.18, 11.66 with REF near VSS
     - 5.31, 6.18, 3.71
     - 4.64, 5.36, 3.60
   * - REF - IN at 0.3 V to 0.9 V, tt (mV)
     - -0.8 to -6.7
     - +2.3 to -4.8
     - -0.24 to -0.10
   * - REF - IN at 0.3 V to 0.9 V, ss_cold (mV)
     - +0.05 to -26.9
     - +5.9 to -10.6
     - -0.30 to +0.02, no value at 0.9 V
   * - REF - IN at 0.3 V to 0.9 V, ff_hot (mV)
     - -232 to -831
     - +2.7 to -9.3
     - -0.49 to -0.36
   * - offset at tt, 40 samples, mean and sigma (mV)
     - -3.08 and 1.20, 36 samples converged
     - -1.60 and 2.27
     - -0.22 and 2.08, 39 samples converged
   * - t_settle, worst of 12 points (ms)
     - 26.6, with ss_cold from 0.8 V up aborted and no value at ff_hot
     - 46.7
     - 40.2 from signoff, where FS settle gives no value at three points
   * - supply current at tt and 0.4 V (nA)
     - 15.6
     - 16.0
     - 41.1 with the comparator
   * - gate area with dummies (um2)
     - 2740
     - 4211
     - 4638
   * - net leakage into REF at ff_hot, 0.4 and 0.8 V (pA)
     - -15.9, with REF near VSS
     - 0.58, -11.1
     - -0.49, -0.62

Each rival's figures come from python/filter_study.py on its file with the subcommands dc, tau --level 0.6, mismatch, settle and leakage, as for the slicer, whose settling figure comes from signoff. The gate areas are sums of W L over the netlists.

- pmos_pair fails at ff_hot, where its sink at 40 pA passes more than the divided copies with G at 0 V and REF falls to about 0.07 V. It also fails at the top of IN's range at ss_cold, where its pmos pair loses its tail.
- fixed_replica works at every corner, but its REF - IN moves by 7 mV to 16 mV over IN's range. R sits at a fixed VR while REF follows IN, so the partners' junction and overlap currents differ and leave 11 pA on REF at 0.8 V at ff_hot. Its settling reaches 46.7 ms at ss_cold, close to the limit of 50 ms.
- tracking_replica holds REF - IN within 0.47 mV at tt, ss_cold and ff_hot at every level where FS dc converges, 202 of 204, and keeps the net leakage within 1.0 pA. It costs the loop's second pair, two mirrors and about 430 um2 of gate area.

Sizing of the candidates
------------------------

``lassotile size slicer --candidate NAME`` describes each candidate's devices from its netlist, takes its currents from IBF and its leakage from the facts file, and applies the plan's rules. Two readings of the rules were added for this step, each used only where its condition holds.

- A mirror in the signal path may name a twin, a mirror of identical devices in the other branch at the same terminal voltages. A ratio error common to both then moves gm_eff and not REF, so the twin carries no margin rule and simulation must show the ratio at ff_hot. The nmos branch mirrors run 1.48 times their drawn ratio at ff_hot, and the two differ by under 1.0% at 0.4 V and 0.8 V. In tracking_replica the copies into REF and into R are twins as well, because R follows REF.
- A leak on REF may name an identical partner on R. It is listed and counts zero toward the budget, because the replica takes it from REF again. FS leakage measures what is left.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Mirror rules
     - REF leakage in the sizing code
     - Pair shares
     - Verdict
   * - pmos_pair
     - kept
     - 5.92 pA, over 1.0 pA
     - five pairs over their shares
     - dropped, REF leakage and its failures at ff_hot and ss_cold
   * - fixed_replica
     - nmos tail 2.37x against 5x, copies into REF and R 18.0x against 25x
     - 14.08 pA, over 1.0 pA
     - six pairs over their shares
     - dropped, mirror rules and REF leakage
   * - tracking_replica
     - kept, the least margin 8.29x on the nmos tail against 5x
     - 0.48 pA, of which the pmos pair's gate is the only unpartnered leak
     - six pairs over their shares
     - chosen

Every candidate is refused for its pair shares. The sizing code predicts a filter sigma of 2.43 mV for tracking_replica, and the 39 mismatch samples that converge give 2.08 mV (FS mismatch). The sink and standing pairs weigh most, because the standing current of 200 pA passes them and multiplies their mismatch at REF about five times. The offset rows and their pair sizes come with the comparator, and the refusal stands on signoff/pending until then.

The sizing code predicts tau of 6.85 ms at tt, where 4.64 ms is measured at 0.6 V. At tt and 0.6 V the divided copies carry 1/45.1 of the pmos diodes' current against 1/53.3 from their drawn squares, and the nmos branch mirrors copy 1.13 times their drawn ratio. Both raise gm_eff above the prediction.

Known limits
------------

- The input pairs are small, 7.2 um2 and 12 um2 a device, and the filter's offset sigma of 2.08 mV is twice the plan's share of 1.0 mV. Larger pairs add gate leakage on REF and IN, and sizes near these ones moved the convergence failures above. The offset rows come with the comparator, and the pairs will be sized for them then.
- tau at tt is 4.64 ms at 0.6 V, 29% under the plan's 6.5 ms. A smaller IBF would lengthen tau at every corner, and tau at ss_cold with IN at 0.9 V, where only the nmos pair works, is not measured now.
- The gate area is 4638 um2 against the plan's 1700 um2 for devices and rings beside the MIM. Most of it is long devices of 0.3 um fingers and their dummies, and the layout step must find room for it under the capacitors or shrink it.
- The plan gives 15 nA to the filter and its bias. FS dc gives 41.1 nA at tt for the slicer with IBF and IBC, filter and comparator together, and does not measure the filter's part alone.

Choice
------

We choose tracking_replica and keep it as the slicer cell.

- It is the only candidate whose REF - IN stays within 0.47 mV at tt, ss_cold and ff_hot at every level from 0.25 V to 0.92 V where FS dc converges.
- It is the only one whose net leakage on REF stays within 1.0 pA at ff_hot at both levels.
- It settles within 40.2 ms at every point of the settle row.
- Its operating points converge on the grid above except at ten points at ss_cold, listed in section "Convergence".
- Its costs are the second loop pair, the area and the small input pairs.
